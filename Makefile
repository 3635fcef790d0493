PYTHON := python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the project's own python environment, made from requirements.txt on first use
# it goes first on PATH for every recipe, because signoff's post and command scripts call python3 by name
VENV := build/venv
ENVIRONMENT := $(VENV)/requirements.stamp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

R1 ?= 600k
R2 ?= 400k
CORNER ?= tt
TEMP ?=
CELL ?= 0

.PHONY: deps widthlaw train templates sequences plots classify bump pytest signoff templates-check test budget crossings layout pex layout-png model datasheet

deps: $(ENVIRONMENT)

$(ENVIRONMENT): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# generated data, in order: width law, classifier and data sets, template pins, bench sequences
widthlaw: $(ENVIRONMENT)
	$(PYTHON) -m stimulus.widthlaw --corner tt

train: $(ENVIRONMENT)
	$(PYTHON) -m classifier.train

templates: $(ENVIRONMENT)
	$(PYTHON) -m stimulus.pins

sequences: $(ENVIRONMENT)
	$(PYTHON) -m stimulus.sequences

plots: $(ENVIRONMENT)
	$(PYTHON) -m reports.plots

classify: $(ENVIRONMENT) layout
	@$(PYTHON) -m commands.user classify --r1 $(R1) --r2 $(R2) --corner $(CORNER) --temp "$(TEMP)"

bump: $(ENVIRONMENT) layout
	@$(PYTHON) -m commands.user bump --cell $(CELL) --corner $(CORNER) --temp "$(TEMP)"

pytest: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests

signoff: $(ENVIRONMENT) layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# the committed width law, and so the templates, must match the bump that signoff just simulated
templates-check: $(ENVIRONMENT)
	$(PYTHON) -m stimulus.widthlaw --log build/signoff/melva/spec/widthlaw/tt/run.log --check

test: pytest signoff templates-check
	@echo "signoff/pending:"; cat signoff/pending

# error budget per block at each corner, and each block's shortest testbench at the crossings of the ranges
budget: $(ENVIRONMENT)
	$(PYTHON) -m reports.budget

crossings: $(ENVIRONMENT)
	$(PYTHON) -m reports.crossings

# the model bench at one corner (tt, ss or ff), for example MODEL_OPTIONS="--seeds 200 --jobs 6" or "--plane 301"
MODEL_OPTIONS ?=
MODEL_CORNER = $(patsubst ss,ss_cold,$(patsubst ff,ff_hot,$(CORNER)))

model: $(ENVIRONMENT) layout
	@mkdir -p build/model
	@$(SIGNOFF) sim signoff/melva.toml model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER) \
		-D model_options="$(MODEL_OPTIONS)" > build/model/$(MODEL_CORNER).log 2>&1; status=$$?; \
		grep -h "" build/model/$(MODEL_CORNER)/spec/model/*/command.log 2>/dev/null; \
		cat build/model/$(MODEL_CORNER).log; exit $$status

# doc/datasheet.md's generated part and its plots, from the last whole signoff run of melva
datasheet: $(ENVIRONMENT)
	$(PYTHON) -m reports.datasheet

# the drawn bump array, from the kit's Magic device generators into build/layout
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/bump_array.tcl < /dev/null > magic.log 2>&1; \
		grep "^bump_array:" magic.log || { cat magic.log; exit 1; }

# its sign-off: DRC, netgen LVS, extraction and the row on the array alone
pex: $(ENVIRONMENT) layout
	@$(SIGNOFF) run signoff/bump_array.toml -v > build/layout/signoff.log; status=$$?; \
		grep -E "^(PASS|FAIL|ERROR|OPEN) +(drc|lvs|pex) |^ +(pass|fail|error) bump_array|^figures:|^SIGNOFF" build/layout/signoff.log; \
		awk '/^(PASS|FAIL) +drc /{ran = 1} /^ +fail bump_array\//{sub(":", "", $$3); count[$$3] += $$4} \
			END {if (ran) printf "drc markers: KLayout %d, Magic %d\n", count["KLayout"], count["Magic"]}' build/layout/signoff.log; \
		echo "full log: build/layout/signoff.log"; exit $$status

# doc/bump_array.png, drawn by layout/png.py from the built layout
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/bump_array.gds -rd png=doc/bump_array.png
