# MELVA

MELVA is a two-sensor analog classifier front end on SKY130 for a battery-powered IoT node. It reads two resistive sensors and raises exactly one of four class lines, so the node's microcontroller and radio can sleep until the class changes. A fifth line, fault, is raised instead when a sensor is open or shorted. It works in weak inversion from one supply of 1.62 to 1.98 V over 0 to 70 C and draws about 4.6 uW at the typical corner.

Each class is a Gaussian radial basis function of the two sensor voltages. A class cell is the product of two bulk-controlled bump circuits, one per sensor, and a winner-take-all picks the largest class current. The width of each bump is set by the voltage between two n-wells, vw and the shared fixed well vfw, through the body effect of a doublet of differential pairs. That is the technique that sets this design apart.

```
iref ─► bias ─┬─ 0.5 uA ─► s1 ─► buffer ─► x1 ──┐          vr0..7, vw0..7, vfw
   (0.5 uA)   ├─ 0.5 uA ─► s2 ─► buffer ─► x2 ──┤               │
              │          │  (clamped on vhi)    ▼               ▼
              ├─ vbn, vcn, vbp, vcp ─────► bump_array: 4 class cells, 2 bumps each
              │          │                      │ ic0..3 (sink currents)
              │          │                      ▼
              │          │            wta: PMOS input mirrors, NMOS Lazzaro core ─► outdrv ×4 ─► cls0..3
              │          │                                                              ▲ inhibit
              │          ▼                                                              │
              └─► window: s1, s2 against vlo, vhi ─► outside ─► ready: supply detector, ─┴─► fault
                                                                 power-up and class timers
```

### Outputs in every state

Apart from overlaps shorter than 1 us while lines change, exactly one of these holds at any moment: one class line is high, the fault line is high with every class line low, or every line is low. Two lines are never high together for 1 us or longer. At a sensor break the fault line can rise through half the supply just before the held class line has fallen through it.

| State | Class lines | fault |
|---|---|---|
| Both sensors in range, settled | the winning class high | low |
| A sensor open or shorted (its node outside vlo to vhi) | all low | high |
| Power-up, until the hold ends | all low | low |
| A sensor back in range, until the class timer ends | all low | low |
| A tie inside the winner-take-all's dead band | all low | low |

The window comparators (`window`) compare both sensor nodes with vlo (120 mV) and vhi (480 mV), 30 mV outside the sensor range, with about 6 mV of hysteresis. The hold (`ready`) contains a supply detector that trips at 1.42 to 1.51 V on a rising supply and, as a level comparator on the unit rails, at 1.15 to 1.35 V on a falling one, a power-up timer of 120 to 130 us started by it, and a class timer of 31 to 32 us (`ready` testbench, every corner, schematic), restarted by the end of the power-up hold and by every return of a sensor into range. The fault line follows the window once the power-up hold has ended. The class lines are released when the class timer has run out, so a returning sensor never shows the class that the broken one left behind. Each buffer has a long clamp device beside its input on vhi, which holds its output near 0.7 to 0.9 V while its sensor is open, so the chain restarts from a nearby level when the sensor returns.

## Results

Every figure in the tables of this section comes from the `signoff run signoff/melva.toml` that `.ci/run` made through `make test` on a fresh clone with an empty HOME of commit 471a900 (all of CI took 16.6 minutes and 124 CPU-minutes by `time` on 8 cores, the melva sign-off 954 s of its rows and 3 s of its planted faults) at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C). The bump array is simulated from its extracted layout (capacitance only) in every testbench that holds it, and the other blocks from their schematics with estimated wire loads between blocks. The testbenches `widthlaw`, `corr_edge`, `bias`, `wtastep`, `dead_band`, `window`, `ready` and `model_excitation` hold no array, so their figures are schematic only. The model rows are figures of the Python model, fitted at each corner to the `model` testbench's own runs of that corner (extracted array, other blocks schematic).

| Row of the MELVA specification | Limit | Worst | Where | Testbench |
|---|---|---|---|---|
| Agreement with the float classifier, 40 points, typical | at least 95 % | 95 % | tt | `agree40` |
| Agreement with the float classifier, 40 points, every corner | at least 90 % | 95 % | every corner | `agree40` |
| Settled one-hot output after a step across a class boundary | at most 50 us | 31.0 us | ss_cold (27.9 us at tt, 25.1 us at ff_hot) | `step` |
| Bump peak-position offset, sigma | at most 6 mV | 3.98 mV | tt, 30 samples | `offset` |
| Buffer phase margin with its bump-array load | at least 55 deg | 81.9 deg | ss_cold | `pm` |
| Power from all supply current | at most 10 uW | 4.63 uW | tt | `power` |
| Model agreement over 2,000 points, mismatch and noise | at least 92 % | 97.40 % | ff_hot (97.45 % at tt and at ss_cold) | `model` (model) |
| Model class-cell current error | at most 10 % of peak | 3.26 % of peak | ss_cold (3.12 % at tt, 2.77 % at ff_hot) | `model` (model) |
| Buffer input noise, 1 Hz to 100 kHz (stretch, .noise estimate) | at most 1 mV | 0.141 mV | ff_hot | `noise` |
| Bump array area (reported) | none | 42,994 um2 | layout | `bump_array` |

| Row of `signoff/melva.toml` for the outputs in every state | Bar | Worst | Where | Testbench |
|---|---|---|---|---|
| Fault line high, every class line low, after sensor 1 or 2 opens (1 GOhm) | at most 50 us | 2.11 us | ss_cold | `faults` |
| The same after a short (1 kOhm) | at most 50 us | 2.39 us | ss_cold | `faults` |
| Class line back after the sensor returns | at most 50 us | 38.8 us | ss_cold (38.2 us at tt, 38.1 us at ff_hot) | `faults` |
| Lines high other than the expected after a break or return | 0 | 0 | every corner | `faults` |
| Most lines high together for 1 us or longer | at most 1 | 1 | every corner | `faults` |
| Holds with the fault line wrong: low with the sensors at 300k and 900k, high with either at 220k or 1.1 MOhm | 0 | 0 | every corner | `fault_window` |
| Class line after a 1 ms open returns onto a low-current end point | at most 50 us | 37.2 us | ss_cold (34.9 us at tt, 34.1 us at ff_hot) | `fault_clear` |
| Lines high before the first settled output, 10 us and 1 ms ramps, 20 us cut, sensor 1 open or shorted at power-up, judged from 0.7 V of supply | 0 | 0 | every corner, every case | `powerup` |
| First settled output after the supply reaches 1.62 V (or returns through it) | at most 300 us | 200 us | ss_cold, 10 us ramp | `powerup` |
| Line changes through supply steps between 1.62 and 1.98 V in 1 us, lead 19.4 % | 0 | 0 | every corner | `supply_step` |
| Every line low after the supply falls through 1.10 V, below the falling trip: dips to 1.07, 1.0, 0.8, 0.5 and 0 V, 1 us to 1 ms long, 1 to 100 us edges | at most 5 us | 0.73 us | ff_hot, 1 us dip to 1.07 V | `supply_dip` |
| Held class back after the supply returns through 1.62 V | at most 300 us | 157 us | tt, case 0 (129 us at the shortest) | `supply_dip` |
| Lines high before the next settled output or other than the held class as a dip falls; lines high together for 1 us or longer; dips not started from a held class | 0; at most 1; 0 | 0; 1; 0 | every corner, every case | `supply_dip` |
| Quiet current of the hold, the larger of the fault line low and high | at most 50 nA | 43.2 nA | ff_hot (28.6 nA at tt, 28.0 nA at ss_cold) | `ready` |
| Winner-take-all dead band, smallest lead that settles one line within 50 us | at most 1 % of peak | 0.25 % | every corner | `dead_band` |
| Stray lines in the one-hot run with breaks, 10 mismatch samples | 0 | 0 | tt | `onehot` |
| Window edges with mismatch, 30 samples: trip above 110 mV and clear below 150 mV on the low side, trip below 550 mV and clear above 450 mV on the high side | every sample | 113.7, 130.2, 489.2 and 466.7 mV at the worst samples | tt | `window` |
| Model agreement with this corner's excitation from a bias-block run and the committed typical fit (catches the excitation slip) | at least 92 % | 97.45 % | every corner | `model_excitation` (model) |

| Figure of the window and the hold (reported, schematic) | Value | Testbench |
|---|---|---|
| Window edges, rising to vhi and falling to vlo | 481.0 to 481.2 mV and 118.8 to 119.1 mV | `window` |
| Buffer output on its clamp while its sensor is open (extracted array, other blocks schematic) | 0.70 (ss_cold) to 0.87 V (ff_hot) | `faults` |
| Power from all supply current, every corner (reported; extracted array, other blocks schematic) | 4.14 uW at ss_cold, 4.63 uW at tt, 5.27 uW at ff_hot | `power` |
| Supply detector trip on a 10 us ramp | 1.42 (ff_hot) to 1.51 V (ss_cold) | `ready` |
| Supply detector release on a 2 mV/us fall (the falling trip) | 1.15 (ff_hot) to 1.35 V (ss_cold) | `ready` |
| Power-up timer, from the trip to the release of the fault line | 120 to 130 us | `ready` |
| Class timer, from a return to the release of the class lines | 31.0 to 32.1 us | `ready` |

Both agreement misses are the two points of the 40-point set that lead their runner-up by 1 % in the float classifier, and they miss at every corner. The slowest step is the close call onto one of them, which starts from a third class's mean and is timed to a one-hot output on either line of its pair.

The datasheet, `doc/datasheet.md`, lists every row with its minimum, typical and maximum over the corners, made from this run by `make datasheet`.

The window, the hold and the clamp raised the offset row from 3.22 to 3.98 mV sigma and the model's buffer offset from 3.18 to 3.53 mV. The clamp device beside each buffer's input adds its own mismatch near the top of the range, and the added devices also change which random draws every device takes, so the 30 samples are new draws; the two causes were not separated.

### Run cost

CI took 16.6 minutes on 8 cores and 124 CPU-minutes (user plus sys, `time bash .ci/run` on a fresh clone of commit 471a900 beside a read-only copy of the shared documents, with an empty HOME). The table below is `python3 -m reports.runcost` on that run's `build/signoff/melva`. It sums the simulators' own analysis times (`rusage time` in every deck), so a run's CPU is counted once however many runs shared the cores. The longest single run took 4.7 minutes (`powerup` at ff_hot, the 1 ms ramp). The `supply_dip` testbench added 10.6 CPU-minutes and the `ready` testbench, whose falling-trip rig now falls over 300 us instead of 10 ms, saved 6.0. The previous CI run, of commit 1b16c8a, took 15.0 minutes and 96 CPU-minutes; against it the long whole-circuit runs took 30 to 50 % more CPU (`agree40` 8.7 to 12.9, `step` 6.2 to 9.5 CPU-minutes), and whether the wider output pull-ups or the load on the machine caused that was not separated. A later CI run, of commit b31b1ac, whose netlists and decks are those of 471a900 (it changed only the post-processing's code, which gives the same figures), took 22.4 minutes and 168 CPU-minutes (user 165.5 plus sys 2.3), 160.6 simulator CPU-minutes with its longest run 6.3 minutes (`powerup` at ff_hot), and met every row; the same simulations thus vary by about 37 % in CPU from one run to the next on this machine. The CI run of commit 40b3183, which changed documents and row descriptions only, took 17.4 minutes and 126 CPU-minutes (user 124.3 plus sys 2.1) on a fresh clone beside a read-only copy of the shared documents, with an empty HOME, and met every row.

| Testbench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| `onehot` | 10 | 15.6 | 1.8 |
| `powerup` | 15 | 13.9 | 4.7 |
| `agree40` | 3 | 12.9 | 4.3 |
| `supply_dip` | 9 | 10.6 | 1.4 |
| `model` | 3 | 9.8 | 3.4 |
| `step` | 3 | 9.5 | 3.2 |
| `fault_clear` | 3 | 9.1 | 3.3 |
| `offset` | 30 | 8.1 | 0.4 |
| `window` | 33 | 5.6 | 0.2 |
| `fault_window` | 3 | 5.3 | 2.1 |
| `faults` | 3 | 4.4 | 1.5 |
| `ready` | 3 | 3.9 | 1.4 |
| `supply_step` | 3 | 2.5 | 0.9 |
| `power` | 3 | 2.0 | 0.8 |
| `wtastep` | 3 | 1.1 | 0.4 |
| `bias` | 3 | 1.0 | 0.3 |
| `widthlaw` | 3 | 0.8 | 0.3 |
| `dead_band` | 3 | 0.6 | 0.2 |
| `pm` | 3 | 0.6 | 0.3 |
| `noise` | 3 | 0.1 | 0.0 |
| `corr_edge` | 3 | 0.1 | 0.0 |
| `corr_edge, fault correlator_single_unit` | 3 | 0.1 | 0.0 |
| `model_excitation, fault excitation2_short` | 3 | 0.0 | 0.0 |
| `model_excitation` | 3 | 0.0 | 0.0 |
| all | 154 | 117.6 | 4.7 |

The cost came out of simulated time and run structure, with reltol = 1e-4 and every row, limit and sample count kept (Design notes, Run cost). Settling windows are 60 us, 1.2 times the 50 us bar, power-up cases end 370 us after the supply's last pass through 1.62 V, the one-hot testbench no longer simulates its transient twice, DC sweeps became slow ramps, the offset and the model run on the blocks that set them, and the excitation slip is caught by a 0.5 s run. The earlier CI took 58 to 93 minutes and 400 CPU-minutes.

### Open items

`signoff/pending` is empty: every part of the current stage is built and every row is met. The hold's falling trip is a level comparator on the unit rails, and the `supply_dip` rows judge every line through dips from 1 us to 1 ms, down to 0 V, with 1 to 100 us edges, at every corner (Design review, R7-2 and R7-3). Every output pull-up is w=22 l=0.35, and the `hold_current` row holds the hold's quiet current to 50 nA with the fault line low and high (R7-4). Lines are defined for supplies of 0.7 V and above, and every supply-event figure judges a line only there. Only the bump array is drawn; the other blocks are simulated from their schematics, and drawing them is the next stage.

| Design figure | Value | Testbench |
|---|---|---|
| Natural bump width (vw = vfw, vr = 300 mV) | 51.3 mV at tt, 49.5 to 55.6 mV over the corners | `widthlaw` |
| Widest width reachable at every vr (vw = 1.62 V) | 90.5 mV at tt | `widthlaw` |
| Bump peak gain over the legal vw and vr ranges | 0.997 to 1.038, spread 0.017 % | `widthlaw` |
| Class gain of the extracted array alone (class current over sink current) | 0.987 to 1.071 | `array_cell` in `signoff/bump_array.toml` |
| Bump peak gain at 300 mV and the natural width, class node at 1 V (corr_peak_gain row) | 1.021 to 1.026 | `corr_edge` |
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

The budget does not close against that margin. The lead error between two classes is 11.7 % of peak at ss_cold against 6.47 %, so more than 5 % of the 2,000 points lie inside the mismatch spread. Drawn as random class currents the same spread still leaves 95.9 % agreement. The model, which draws the circuit's own spreads, gives 97.35 % at its worst corner against the 92 % row (the model runs of the Results section). The follower error is kept and costs 0.7 to 0.8 % of float agreement.

### Model

`model/melva_model.py` describes each class current as I = H g1 g2 + P g2 + F. Each bump shape g is the doublet's closed form: the share p of the tail current on the input side is the mean of two logistic curves of the sensor voltage, moved apart by plus and minus a split through the two wells, and the correlator passes 4 p (1 - p), which is 1 on the peak. Every bump has its own peak offset, split and slope. H is the class height with both bumps on their peaks, P is the first bump's floor passed on by the second bump like its signal, so the second bump's output follows its input current, and F is the floor on the class node, which holds the leakage and what the doublet leaves of the far tails. The winner-take-all is the argmax of the class currents, with no class inside its dead band.

The `model` testbench (`model/model_bench.py`, a command testbench of `signoff/melva.toml`) simulates at each corner, through signoff's kit header and netlist, with the bump array extracted and the other blocks from their schematics:

- A run of the class chain, that is the bias, both buffers, the array and the WTA with each output loaded by a driver's input diode, with every class current metered (`benches/model_sweep.sp`). The sensor resistances ramp x1 up and down across 150 to 450 mV while every second bump's mean pin sits on the held x2 of 300 mV, so each second bump is on its peak, then x2 in the same way, then x2 again with every first bump 1.2 trained sigmas off its peak, so the second bumps run on part of their input current. The up and down ramps are averaged, which cancels the ramp lag of up to 6.5 mV. The line drivers, the window and the hold are left out, because the drivers' 5 pF edges set the time step while they only load the rails.
- Four seeded runs of the same deck with the kit's mismatch switch on (seeds 101 to 104), two ramps each, which give the peak offsets, the class heights and both excitation ratios.
- One whole-circuit run at the held point (`benches/model_held.sp`, written from `.subckt melva` with a meter on every block's supply), which checks the class chain's currents against the whole circuit (`held_error_pct`) and gives the datasheet's power by block.
- WTA balance runs of two class pairs, nominal and under the same seeds (`benches/model_wta.sp`), the `dead_band` deck, and the buffer's `.noise`.

The class parameters are fitted with scipy's `curve_fit` to the nominal sweeps, and each seeded run's heights and offsets with the shapes held. The offsets are split into the part that the four bumps of a sensor share, which is its buffer's offset, and each bump's own part. `agree_pct` draws one chip for every point of the 2,000-point set from those spreads, with noise from `.noise`, by a seeded numpy generator, and compares the decision with the float classifier. The decision is the argmax, or no class when the lead over the runner-up falls below the dead band that the testbench's own `dead_band` run measures at that corner, which counts as a miss. `fit_err_pct` is the largest difference between the model and the transistors over the three nominal sweeps, in % of the class height. The runs go one at a time, because signoff already runs the corners side by side.

The figures below are the `model` testbench's in the same run.

| Figure of the `model` testbench (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Agreement over the 2,000-point set with mismatch and noise (`agree_pct`) | 97.45 % | 97.45 % | 97.35 % |
| Largest class-current error over the nominal sweeps (`fit_err_pct`) | 3.11 % | 3.24 % | 2.76 % |
| Class height H, both bumps on their peaks | 39.8 to 40.0 nA | 38.3 to 38.5 nA | 41.0 to 41.4 nA |
| First bump's floor passed on, P | 0.65 to 1.03 nA | 0.64 to 0.98 nA | 0.69 to 1.23 nA |
| Floor on the class node, F | 0.61 to 0.76 nA | 0.52 to 0.63 nA | 0.74 to 0.99 nA |
| Each bump's own peak offset, sigma | 1.86 mV | 1.93 mV | 1.81 mV |
| Buffer offset shared by its four bumps, sigma | 3.53 mV | 3.53 mV | 3.49 mV |
| Class height at the array, sigma | 6.20 % | 6.74 % | 5.57 % |
| Class height at the WTA input (pair balance over the square root of 2), sigma | 4.67 % | 5.07 % | 4.20 % |
| Sensor excitation over the 0.5 uA reference, nominal and sigma | 1.0004, 0.51 % | 1.0003, 0.55 % | 1.0006, 0.46 % |
| Buffer noise from `.noise`, rms at the sensor node | 0.128 mV | 0.118 mV | 0.141 mV |
| Dead band read from its own `dead_band` run, and points of the 2,000-point set that it leaves without a class | 0.25 %, 3 | 0.25 %, 2 | 0.25 %, 2 |
| Ramp lag cancelled by the up and down average | 5.61 mV | 5.61 mV | 6.54 mV |

A 200-seed run at tt outside CI (`make model CORNER=tt MODEL_OPTIONS="--seeds 200 --jobs 8 --plane 301"`, 37 minutes on 8 cores) gives 97.75 % over the 2,000-point set and 97.59 % over a 301 by 301 grid of the whole input plane, with spreads within 15 % of the four-seed figures. The datasheet records it, and its first attempt, which ran past signoff's 30-minute limit for one run.

### Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| `correlator_single_unit` | The correlator built from one unit a device instead of two, which halves the bump's peak gain | `corr_peak_gain` in `signoff/melva.toml`, a short check of the peak gain at the natural width |
| `excitation2_short` | Sensor 2's excitation built from 44 of its 50 unit cells, so x2 reads 12 % low | `model_excitation` in `signoff/melva.toml`: the model's agreement with the excitation ratios of a short run of the bias block and the committed typical fit |
| `doublet_source_swap` | The vin devices of the fixed well drawn on pair a's source, as if copied from the vw line | LVS in `signoff/bump_array.toml` |

The excitation slip was chosen with the model. The model fitted at tt predicts 85.3 % agreement for it, and a pytest checks that prediction against the 92 % row. MELVA has no digital logic. Its outputs are the comparators' inverters, so the specification's logic checks and its logic fault have nothing to judge.

### Crossings

Each block's shortest testbench was run once at the crossings of the specification's ranges (ss at 1.62 V and 0 C, ff at 1.62 V and 70 C, ss at 1.98 V and 0 C, tt at 0 C and at 70 C) by `make crossings`, outside CI. Every block that was run worked and met every row there. `doc/crossings.md` holds every figure with the command that made it. The window, the hold (`ready`) and the buffer clamp and inhibit (`faults`) were added to those runs on the circuit of commit 1ab22a7 and worked at every crossing. A first run of them recorded no window figure, because it asked for the window's 30 mismatch samples at each crossing, and the runner now asks for the nominal run alone. The recorded runs are of commit 0542357, after the hold's redesign, with the supply-dip case of the dips to 1.07 and 0 V added (50 runs, no miss): the falling trip lies at 1.16 to 1.35 V, every line is low within 0.6 us of the supply passing 1.10 V, and the hold draws at most 40.2 nA (ff at 1.62 V and 70 C).

## Use

The project needs the sign-off command `signoff`, installed on the design machines, with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which says plainly what is not met or not built yet.

| Command | What it does |
|---|---|
| `make test` | Makes the Python environment in `build/venv` from `requirements.txt` on first use, then runs pytest, the bump array's layout from its script, `signoff run` on every configuration in `signoff/`, and prints the pending list. This is the test command, and with the sign-off command, ngspice, Magic, netgen, KLayout and the PDK installed it is the whole set-up. |
| `make classify R1=600k R2=400k CORNER=ss TEMP=0` | Transistor transient of the whole circuit. The sensors start at the class mean farthest from the point and step to R1 and R2 after power-up. Prints the winning line and its settling time, "fault" when a sensor lies outside the window, or "no line". |
| `make bump CELL=3 CORNER=ff TEMP=70` | DC sweep of one bump cell with its template. Prints peak, mean and width. |
| `make budget` | The error budget per block at each corner, from its own simulations in `build/budget/`. |
| `make layout pex` | Draws the bump array into `build/layout/`, then runs its DRC, netgen LVS and extraction through `signoff run signoff/bump_array.toml` and prints the results and the area. |
| `make crossings` | Each block's shortest testbench at the crossings of the ranges, written to `doc/crossings.md`. |
| `make model CORNER=tt` | The `model` testbench at one corner in `build/model/`, then its fit per cell and its figures. `MODEL_OPTIONS` passes longer records, for example `--seeds 200 --jobs 8` or `--plane 301` (agreement over a 301 by 301 grid of the whole input plane). |
| `make datasheet` | The characteristics table of `doc/datasheet.md` and its plots, from the last whole `signoff run` in `build/signoff/melva`. It fails and writes nothing without a complete run. |
| `make deps` | Makes the Python environment in `build/venv` with the packages pinned in `requirements.txt`. Every other target does this on first use. |

`make classify` takes R1 and R2 from 1k (a shorted sensor) to 1g (an open one), of which 300k to 900k is the sensor range, CORNER as tt, ss or ff (the corners of the specification, with their supplies), and TEMP from 0 to 70 C. `make bump` takes CELL from 0 to 7, where cell = 2 × class + sensor. Anything else gets a one-line error and runs nothing.

The generated files are remade in this order, each by its own target: `make widthlaw` (the bump's width law at tt, `stimulus/widthlaw.json`), `make train` (the classifier and the data sets in `tests/cases/`, with each trained width bounded to the reachable range of the width law and the float accuracy that the bound costs printed), `make templates` (`benches/templates.spice`), `make sequences` (the sensor sequences of the system testbenches) and `make plots` (`doc/widthlaw.png` and `doc/classes.png`, drawn from the width law and the classifier). After `signoff run`, `make templates-check` compares the committed width law with the one just simulated, so the templates always match the current bump.

## Layout of the repository

| Path | Holds |
|---|---|
| `ip/` | One SPICE subcircuit a block (`bias`, `buffer`, `bump`, `bump_array`, `wta`, `outdrv`, `window`, `ready`) and the top level `melva.spice` |
| `layout/` | The Magic script of the bump array and its picture generator |
| `benches/` | ngspice testbenches, the template DAC and the generated sequences |
| `model/` | The MELVA model and its command testbench |
| `classifier/` | The float Gaussian RBF classifier and its training, which writes the data sets in `tests/cases/` |
| `stimulus/` | The bump's width law, the template pins and the sensor and supply sequences of the system testbenches |
| `measure/` | Post-processing of testbench runs: waveform judgements and the dead band |
| `reports/` | The datasheet, the error budget, the crossing runs and the document plots |
| `commands/` | The user commands behind `make classify` and `make bump` |
| `signoff/` | The locked limits, the configurations `melva.toml` and `bump_array.toml`, and the pending list |
| `tests/` | pytest files, generated data in `cases/`, planted faults in `faults/` |
| `doc/` | Datasheet, design review, design notes, crossings, plots and the layout picture |
