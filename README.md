# MELVA

MELVA is a two-sensor analog classifier front end on SKY130 for a battery-powered IoT node. It reads two resistive sensors and raises exactly one of four class lines, so the node's microcontroller and radio can sleep until the class changes. It works in weak inversion from one supply of 1.62 to 1.98 V over 0 to 70 C and draws about 4 uW at the typical corner.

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

Every figure below comes from one `signoff run signoff/melva.toml`, on the schematic of every block with estimated wire loads, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C). The bump array is not drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

| Row of the MELVA specification | Limit | Worst | Where | Testbench |
|---|---|---|---|---|
| Agreement with the float classifier, 40 points, typical | at least 95 % | 95 % | tt | `agree40` |
| Agreement with the float classifier, 40 points, every corner | at least 90 % | 95 % | every corner | `agree40` |
| Settled one-hot output after a step across a class boundary | at most 50 us | 46.0 us | ss_cold | `step` |
| Bump peak-position offset, sigma | at most 6 mV | 2.41 mV | tt, 30 samples | `offset` |
| Buffer phase margin with its bump-array load | at least 55 deg | 83.7 deg | ss_cold | `pm` |
| Power from all supply current | at most 10 uW | 4.02 uW | tt | `power` |
| Model agreement over 2,000 points | at least 92 % | not built | | `model` |
| Model class-cell current error | at most 10 % of peak | not built | | `model` |
| Buffer input noise, 1 Hz to 100 kHz (stretch, .noise estimate) | at most 1 mV | 0.141 mV | ff_hot | `noise` |

Both agreement misses are the two points of the 40-point set that lead their runner-up by 1 % in the float classifier, and they miss at every corner. The closest calls are therefore timed apart from the settling row (`tie_settle_us`), and those two do not settle on the float class within 100 us.

| Design figure | Value | Testbench |
|---|---|---|
| Natural bump width (vw = vfw, vr = 300 mV) | 50.6 mV at tt, 48.6 to 55.2 mV over the corners | `widthlaw` |
| Widest width reachable at every vr (vw = 1.62 V) | 92.1 mV at tt | `widthlaw` |
| Bump peak gain over the legal vw and vr ranges | 0.986 to 1.031, spread 0.026 % | `widthlaw` |
| Float classifier accuracy against the true labels | 72.7 % on the 2,000-point set | `make train` (Python) |
| WTA and drivers alone, 1.36 nA difference at 9.5 nA | 9.7 us at ss_cold | `wtastep` |
| Lowest reference node voltage | 0.61 V at ss_cold | `bias` |

![Width law](doc/widthlaw.png) ![Classes](doc/classes.png)

The width law (left) is the `widthlaw` run at tt on the schematic, and the class map (right) is the float classifier from `make train`.

## Use

The project needs the sign-off command `signoff`, installed on the design machines, with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which says plainly what is not met or not built yet.

| Command | What it does |
|---|---|
| `make test` | pytest, then `signoff run` on every configuration in `signoff/`, then the pending list. This is the test command. |
| `make classify R1=600k R2=400k CORNER=ss TEMP=0` | Transistor transient of the whole circuit. The sensors start at the class mean farthest from the point and step to R1 and R2 after power-up. Prints the winning line and its settling time. |
| `make bump CELL=3 CORNER=ff TEMP=70` | DC sweep of one bump cell with its template. Prints peak, mean and width. |
| `make deps` | Installs the Python packages pinned in `requirements.txt`. |

`make classify` takes R1 and R2 from 300k to 900k, CORNER as tt, ss or ff (the corners of the specification, with their supplies), and TEMP from 0 to 70 C. `make bump` takes CELL from 0 to 7, where cell = 2 × class + sensor. Anything else gets a one-line error and runs nothing. `make budget`, `make layout pex`, `make model` and `make datasheet` are not built yet and say so.

The generated files are remade in this order, each by its own target: `make widthlaw` (the bump's width law at tt, `model/widthlaw.json`), `make train` (the classifier and the data sets in `tests/cases/`), `make templates` (`benches/templates.spice`), `make sequences` (the sensor sequences of the system testbenches) and `make plots` (`doc/widthlaw.png` and `doc/classes.png`, drawn from the width law and the classifier). After `signoff run`, `make templates-check` compares the committed width law with the one just simulated, so the templates always match the current bump.

## Layout of the repository

| Path | Holds |
|---|---|
| `ip/` | One SPICE subcircuit a block (`bias`, `buffer`, `bump`, `bump_array`, `wta`, `outdrv`) and the top level `melva.spice` |
| `benches/` | ngspice testbenches, the template DAC and the generated sequences |
| `model/` | Training, width law, pin mapping, sequences and waveform measurements |
| `signoff/` | The locked limits, the configuration `melva.toml` and the pending list |
| `tests/` | pytest files, generated data in `cases/`, planted faults in `faults/` |
| `doc/` | Design review, design notes |
