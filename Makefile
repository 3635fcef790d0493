PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

R1 ?= 600k
R2 ?= 400k
CORNER ?= tt
TEMP ?=
CELL ?= 0

.PHONY: deps widthlaw train templates sequences plots classify bump pytest signoff templates-check test budget layout pex model datasheet

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# generated data, in order: width law, classifier and data sets, template pins, bench sequences
widthlaw:
	$(PYTHON) model/widthlaw.py --corner tt

train:
	$(PYTHON) model/train.py

templates:
	$(PYTHON) model/pins.py

sequences:
	$(PYTHON) model/sequences.py

plots:
	$(PYTHON) model/plots.py

classify:
	@$(PYTHON) model/user.py classify --r1 $(R1) --r2 $(R2) --corner $(CORNER) --temp "$(TEMP)"

bump:
	@$(PYTHON) model/user.py bump --cell $(CELL) --corner $(CORNER) --temp "$(TEMP)"

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# the committed width law, and so the templates, must match the bump that signoff just simulated
templates-check:
	$(PYTHON) model/widthlaw.py --log build/signoff/melva/spec/widthlaw/tt/run.log --check

test: pytest signoff templates-check
	@echo "signoff/pending:"; cat signoff/pending

budget layout pex model datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2; exit 1
