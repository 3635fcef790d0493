# MELVA

MELVA is a two-sensor analog classifier front end on SKY130 for a battery-powered IoT node. It reads two resistive sensors and raises exactly one of four class lines, so the node's microcontroller and radio can sleep until the class changes. It works in weak inversion from one supply of 1.62 to 1.98 V over 0 to 70 C and draws about 4.5 uW at the typical corner.

Each class is a Gaussian radial basis function of the two sensor voltages. A class cell is the product of two bulk-controlled bump circuits, one per sensor, and a winner-take-all picks the largest class current. The width of each bump is set by the voltage between two n-wells, vw and the shared fixed well vfw, through the body effect of a doublet of differential pairs. That is the technique that sets this design apart.

```
iref ─► bias ─┬─ 0.5 uA ─► s1 ─► buffer ─► x1 ──┐          vr0..7, vw0..7, vfw
   (0.5 uA)   ├─ 0.5 uA ─► s2 ─► buffer ─► x2 ──┤               │
              │                                 ▼               ▼
              ├─ vbn, vcn, vbp, vcp ─────► bump_array: 4 class cells, 2 bumps each
              │                                 │ ic0..3 (sink currents)
              │                                 ▼
              └─────────────► wta: PMOS input mirrors, NMOS Lazzaro core ─► outdrv ×4 ─► cls0..3
```

## Results

Every figure in the first two tables comes from one `signoff run signoff/melva.toml` (through `make signoff`, 29 minutes on 8 shared cores) at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C). The bump array is simulated from its extracted layout (capacitance only) in every testbench that holds it, and the other blocks from their schematics with estimated wire loads between blocks. The testbenches `widthlaw`, `corr_edge`, `bias` and `wtastep` hold no array, so their figures are schematic only. The model does not exist yet.

| Row of the MELVA specification | Limit | Worst | Where | Testbench |
|---|---|---|---|---|
| Agreement with the float classifier, 40 points, typical | at least 95 % | 95 % | tt | `agree40` |
| Agreement with the float classifier, 40 points, every corner | at least 90 % | 95 % | every corner | `agree40` |
| Settled one-hot output after a step across a class boundary | at most 50 us | 30.4 us | ss_cold (27.6 us at tt, 24.9 us at ff_hot) | `step` |
| Bump peak-position offset, sigma | at most 6 mV | 3.22 mV | tt, 30 samples | `offset` |
| Buffer phase margin with its bump-array load | at least 55 deg | 81.7 deg | ss_cold | `pm` |
| Power from all supply current | at most 10 uW | 4.53 uW | tt | `power` |
| Model agreement over 2,000 points | at least 92 % | not built | | `model` |
| Model class-cell current error | at most 10 % of peak | not built | | `model` |
| Buffer input noise, 1 Hz to 100 kHz (stretch, .noise estimate) | at most 1 mV | 0.141 mV | ff_hot | `noise` |
| Bump array area (reported) | none | 42,994 um2 | layout | `bump_array` |

Both agreement misses are the two points of the 40-point set that lead their runner-up by 1 % in the float classifier, and they miss at every corner. The slowest step is the close call onto one of them, which starts from a third class's mean and is timed to a one-hot output on either line of its pair.

| Design figure | Value | Testbench |
|---|---|---|
| Natural bump width (vw = vfw, vr = 300 mV) | 51.3 mV at tt, 49.5 to 55.6 mV over the corners | `widthlaw` |
| Widest width reachable at every vr (vw = 1.62 V) | 90.5 mV at tt | `widthlaw` |
| Bump peak gain over the legal vw and vr ranges | 0.997 to 1.038, spread 0.017 % | `widthlaw` |
| Class gain of the extracted array alone (class current over sink current) | 0.987 to 1.071 | `array_cell` in `signoff/bump_array.toml` |
| Float classifier accuracy against the true labels | 72.7 % on the 2,000-point set | `make train` (Python) |
| WTA and drivers alone, 6.8 % difference at 0.475 of the class peak | 7.2 us at ss_cold | `wtastep` |
| Lowest class node, against the correlator's saturation edge | 0.59 V at ss_cold, edge 0.14 to 0.15 V | `step`, `corr_edge` |
| Lowest reference node voltage | 0.61 V at ss_cold | `bias` |

![Width law](doc/widthlaw.png) ![Classes](doc/classes.png)

The width law (left) is the `widthlaw` run at tt on the schematic, and the class map (right) is the float classifier from `make train`.

### Bump array layout

The drawn core is the eight-bump array, built by `layout/bump_array.tcl` from the kit's Magic device generators. Each input pair sits in its own n-well in common centroid (dummy, AA, BB, BB, AA, dummy), the input-diode and half-tail units share one interleaved row, the correlator units are interleaved, and every row has its own tap ring. It measures 258.6 um by 166.2 um (42,994 um2). `signoff run signoff/bump_array.toml` ends SIGNOFF PASS with no DRC violation in KLayout or Magic, an LVS match of 368 devices and 28 ports, and its planted layout fault caught by LVS.

![Bump array](doc/bump_array.png)

The picture is drawn by `make layout-png` (`layout/png.py`) from the layout that `make layout` builds.

### Error budget

`make budget` (18 minutes on 2 cores, its own runs under `build/budget/`) prints the error terms per block at each corner. Mismatch terms are seeded runs, with the extracted array in `offset` and `budget_height`. Millivolts are converted to % of class peak on the steepest flank of the widest template (1 % of peak is 1.126 mV).

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bump peak offset, sigma, buffer included (6 samples) | 3.79 mV | 3.91 mV | 3.63 mV |
| Class height from the class cell, sigma between classes (6 samples) | 5.29 % | 5.71 % | 4.80 % |
| Class height from the WTA mirror and core, sigma (8 samples) | 3.22 % | 3.43 % | 3.03 % |
| Class floor far from both templates (hot leakage) | 0.135 % | 0.112 % | 0.284 % |
| Buffer input noise referred to the sensor node | 0.13 mV | 0.12 mV | 0.14 mV |
| Width ratio 70 C over 0 C, natural and widest (kT/q gives 1.256) | 1.130, 1.069 | 1.130, 1.069 | 1.129, 1.069 |
| Width drift between templates, worst point | 2.53 % | 2.48 % | 2.55 % |
| Buffer follower error at 150 mV, systematic | 2.49 mV | 2.62 mV | 2.32 mV |
| Float agreement with the inputs moved by the follower error | 99.2 % | 99.2 % | 99.3 % |
| Root sum of squares | 7.81 % | 8.25 % | 7.32 % |
| Lead error between two classes (1.41 times the root sum of squares) | 11.0 % | 11.7 % | 10.4 % |
| Margin: the lead that 95 % of the 2,000-point set exceeds | 6.47 % | 6.47 % | 6.47 % |
| Float agreement with every class current moved by the root sum of squares (20 seeded draws) | 96.2 % | 95.9 % | 96.5 % |

The budget does not close against that margin. The lead error between two classes is 11.7 % of peak at ss_cold against 6.47 %, so more than 5 % of the 2,000 points lie inside the mismatch spread. Drawn as random class currents the same spread still leaves 95.9 % agreement, above the 92 % model row, which the model will judge once it is built. The follower error is kept and costs 0.7 to 0.8 % of float agreement.

### Crossings

Each block's shortest testbench was run once at the crossings of the specification's ranges (ss at 1.62 V and 0 C, ff at 1.62 V and 70 C, ss at 1.98 V and 0 C, tt at 0 C and at 70 C) by `make crossings`, outside CI. Every block worked and met every row there. `doc/crossings.md` holds every figure with the command that made it.

## Use

The project needs the sign-off command `signoff`, installed on the design machines, with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which says plainly what is not met or not built yet.

| Command | What it does |
|---|---|
| `make test` | pytest, then the bump array's layout from its script, then `signoff run` on every configuration in `signoff/`, then the pending list. This is the test command. |
| `make classify R1=600k R2=400k CORNER=ss TEMP=0` | Transistor transient of the whole circuit. The sensors start at the class mean farthest from the point and step to R1 and R2 after power-up. Prints the winning line and its settling time. |
| `make bump CELL=3 CORNER=ff TEMP=70` | DC sweep of one bump cell with its template. Prints peak, mean and width. |
| `make budget` | The error budget per block at each corner, from its own simulations in `build/budget/`. |
| `make layout pex` | Draws the bump array into `build/layout/`, then runs its DRC, netgen LVS and extraction through `signoff run signoff/bump_array.toml` and prints the results and the area. |
| `make crossings` | Each block's shortest testbench at the crossings of the ranges, written to `doc/crossings.md`. |
| `make deps` | Installs the Python packages pinned in `requirements.txt`. |

`make classify` takes R1 and R2 from 300k to 900k, CORNER as tt, ss or ff (the corners of the specification, with their supplies), and TEMP from 0 to 70 C. `make bump` takes CELL from 0 to 7, where cell = 2 × class + sensor. Anything else gets a one-line error and runs nothing. `make model` and `make datasheet` are not built yet and say so.

The generated files are remade in this order, each by its own target: `make widthlaw` (the bump's width law at tt, `model/widthlaw.json`), `make train` (the classifier and the data sets in `tests/cases/`), `make templates` (`benches/templates.spice`), `make sequences` (the sensor sequences of the system testbenches) and `make plots` (`doc/widthlaw.png` and `doc/classes.png`, drawn from the width law and the classifier). After `signoff run`, `make templates-check` compares the committed width law with the one just simulated, so the templates always match the current bump.

## Layout of the repository

| Path | Holds |
|---|---|
| `ip/` | One SPICE subcircuit a block (`bias`, `buffer`, `bump`, `bump_array`, `wta`, `outdrv`) and the top level `melva.spice` |
| `layout/` | The Magic script of the bump array and its picture generator |
| `benches/` | ngspice testbenches, the template DAC and the generated sequences |
| `model/` | Training, width law, pin mapping, sequences, waveform measurements, the error budget and the crossing runs |
| `signoff/` | The locked limits, the configurations `melva.toml` and `bump_array.toml`, and the pending list |
| `tests/` | pytest files, generated data in `cases/`, planted faults in `faults/` |
| `doc/` | Design review, design notes, crossings, plots and the layout picture |
