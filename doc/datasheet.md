# MELVA datasheet

MELVA is a two-sensor analog classifier front end on SKY130. It excites two resistive sensors, compares the pair of sensor voltages with four trained classes and raises exactly one of four class lines, the line of the class that fits best. Each class is a Gaussian radial basis function of the two sensor voltages, built as the product of two bump circuits that run in weak inversion. The mean and the width of every bump are set by analog template pins, so a new classifier is loaded by changing voltages, not by a new layout.

## Function

```
               iref
                │
              bias ──── 0.5 uA ──► s1 ──► buffer ──► x1 ──┐      vr0..vr7, vw0..vw7, vfw
                │ ───── 0.5 uA ──► s2 ──► buffer ──► x2 ──┤               │
                │             │     (clamped on vhi)      ▼               ▼
                ├── rails ───────────────────────► bump array: class cells 0 to 3, two bumps each
                │             │                           │ ic0..ic3, class currents
                │             │                           ▼
                │             │       winner-take-all ──► line drivers ──► cls0..cls3
                │             ▼                                 ▲ inhibit
                └──► window: s1, s2 against vlo, vhi            │
                              │ outside                         │
                              ▼                                 │
                      hold: supply detector, ───────────────────┴──► fault
                      power-up and class timers
```

The bias block mirrors the 0.5 uA reference into both sensor pins, so each sensor node sits at 0.5 uA times its resistance, and it sets the rails of every other block. A unity-gain buffer copies each sensor node to the array (x1, x2), so the array does not load the sensor.

The bump array holds four class cells of two bumps each. The first bump of a class compares x1 with its mean pin and the second compares x2 with its own, and the first bump's output current is the second bump's input current, so the class current is the product of the two bump shapes. A bump is a doublet of differential pairs whose wells sit at vw and at the shared fixed well vfw, and its width follows vw minus vfw through the body effect. Bump cell numbers follow cell = 2 × class + sensor, so cells 0, 2, 4 and 6 read sensor 1 and cells 1, 3, 5 and 7 read sensor 2. Each first bump is fed 40 nA, which is the class current at both peaks.

The winner-take-all mirrors the four class currents into a Lazzaro core and passes the whole core bias to the largest. Each line driver compares its share of that bias with a fixed threshold and drives its class line to vdd or vss. With a clear winner exactly one line is high. Two classes that lead each other by less than the dead band split the core bias below the drivers' threshold, and then no line is high (``dead_band`` row, at most 1 % of the class peak).

### Fault line and power-up hold

Four subthreshold comparators in the window block compare s1 and s2 with vlo and vhi. An open sensor pulls its node toward vdd and a shorted one toward vss, and either raises the fault line within about 2.5 us. While fault is high every class line is held low through the drivers' inhibit input, and fault itself is taken from the inhibit net, which starts the class lines' fall, so at the pins the fault line can rise through half the supply just before the class line has fallen through it. The comparators have about 6 mV of hysteresis, so the fault clears about 6 mV inside the window. The fault line's delay after an open and the class line's return after a break grow with the sensor pin's capacitance.

The hold block contains a supply detector, a power-up timer and a class timer, each timer a kit MIM capacitor charged by a unit current from the bias rails and discharged while it is reset. The detector trips at about 1.42 to 1.51 V on a rising supply. On a falling supply it is a level comparator on the unit rails, which gives way at 1.15 to 1.35 V on a slow fall, below the 1.62 V of the lowest supply, and takes every line low within about a microsecond of a fast fall through 1.10 V. Its trip starts the power-up timer (about 120 to 130 us), whose end releases the fault line and starts the class timer (about 31 to 32 us). These figures come from the ``ready`` testbench at the three corners, on the schematic (``hold_trip``, ``hold_time`` and ``class_timer`` rows of the table below). The class timer is reset while fault is high, so after a sensor returns into range the class lines stay low for about 32 us, long enough for the chain to settle on the new class, and the class that the broken sensor left behind never shows. Until the detector has tripped and the timers have run out every line is low, also after a short cut of the supply and after a dip of any depth below the falling trip (``powerup`` and ``supply_dip`` rows). Lines are defined for supplies of 0.7 V and above: below 0.7 V a line may follow the supply, because a 5 pF line drains only through its pull-up's junction and no pull-down takes it under half the supply in time. The hold draws at most 50 nA with the fault line low or high (``hold_current`` row).

While its sensor is open, each buffer holds its output near 0.7 to 0.9 V through a long device beside its input pair whose gate is on vhi, so the chain restarts from near the range when the sensor returns.

| State | Class lines | fault |
|---|---|---|
| Both sensors in range, settled | the winning class high | low |
| A sensor open or shorted | all low | high |
| Power-up, until the hold ends | all low | low |
| A sensor back in range, until the class timer ends | all low | low |
| A tie inside the dead band | all low | low |

The model in `model/melva_model.py` describes a class current as I = H g1 g2 + P g2 + F, where g1 and g2 are the doublet shapes of the two bumps (each 1 at its peak), H is the class height, P the first bump's floor passed on by the second, and F the floor on the class node (leakage and what the doublet leaves of the far tails). Its parameters are fitted per class and corner to transistor sweeps of the class chain (bias, buffers, array and winner-take-all), its mismatch to seeded runs of the same blocks, and its noise to a `.noise` run of the buffer. One whole-circuit run at the held point checks the chain's class currents against the whole circuit.

## Pins

The ports are those of `.subckt melva` in the top-level netlist.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | Supply, 1.62 to 1.98 V |
| vss | supply | Ground |
| iref | input | Reference. An off-chip sink draws 0.5 uA out of this pin. |
| s1, s2 | analog output | Sensor excitation, 0.5 uA into a sensor resistor to vss. The pin voltage is the classifier's input. |
| vr0 to vr7 | analog input | Template mean of bump cell 0 to 7, in volts on the sensor node |
| vw0 to vw7 | analog input | Template width of bump cell 0 to 7, a well voltage between vfw and 1.62 V |
| vfw | analog input | Fixed well shared by all eight bumps, 1.28 V |
| vlo | analog input | Lower window edge on the sensor nodes, 120 mV |
| vhi | analog input | Upper window edge on the sensor nodes, 480 mV, also the buffers' clamp level |
| cls0 to cls3 | digital output | Class lines, high for the winning class |
| fault | digital output | High while a sensor node lies outside vlo to vhi (an open or shorted sensor) |

The template pins drive transistor gates and n-wells, so they draw only leakage. Every testbench drives them through 20 kΩ and 1 pF, the model of the template DAC.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference current drawn from iref | | 0.5 | | uA |
| Sensor resistance | 300 | | 900 | kΩ |
| Sensor node voltage (0.5 uA times the resistance) | 150 | | 450 | mV |
| Template mean vr | 150 | | 450 | mV |
| Template well vw | vfw | | 1.62 | V |
| Fixed well vfw | | 1.28 | | V |
| Class and fault line load (as characterised) | | 5 | | pF |
| Sensor pin capacitance (as characterised) | | 2 | | pF |
| Window pins vlo, vhi | | 0.12, 0.48 | | V |

The sign-off corners tie process to supply and temperature.

| Corner | Process | vdd (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss_cold | ss | 1.62 | 0 |
| ff_hot | ff | 1.98 | 70 |

Every line is low from the start of a supply ramp until the hold has ended. The first settled output comes within 300 us of the supply reaching 1.62 V, after a 10 us or a 1 ms ramp, after a return from a 20 us cut, and with a sensor open or shorted at power-up (``powerup_time`` row). The hold's supply detector trips at about 1.42 to 1.51 V on a rising supply and releases at 1.15 to 1.35 V on a slow fall (``ready`` testbench, schematic), so a supply that steps inside 1.62 to 1.98 V never restarts the hold (``supply_step`` row). A dip below the falling trip, from 1 us to 1 ms long and down to any depth, takes every line low within a few microseconds while the supply is at 0.7 V or more, and the held output returns within 300 us of the supply's return with no line high before it (``supply_dip`` rows). Lines are judged only while the supply is at 0.7 V or more.

## Template programming

A class is trained as a mean and a width (sigma) on each sensor, in volts on the sensor node. The mean goes to the vr pin of its bump cell as it is. The width is set through the width law, the measured bump width as a function of the mean and of vw minus vfw, which `make widthlaw` stores in `stimulus/widthlaw.json` from the `widthlaw` testbench at tt on the schematic. The law is tabulated at means of 150 to 450 mV in steps of 75 mV and at six well offsets from 0 to 340 mV, the whole window from vfw = 1.28 V to 1.62 V.

`stimulus/pins.py` interpolates the law between the two nearest tabulated means to get a width curve for the cell's own mean, and inverts that curve for the trained width. The result is the well offset, and vw = vfw + offset. A trained width outside the curve at its mean is refused, as is a mean outside 150 to 450 mV. In the committed law the natural width (vw = vfw, vr = 300 mV) is 51.3 mV, and the widest width that every mean can reach (vw = 1.62 V) is 90.5 mV. The training recipe keeps every trained width between 1.1 times the natural width and 0.9 times the widest, 56.5 to 81.4 mV.

vw must never exceed 1.62 V, the lowest supply, at any corner. vfw is fixed at the bottom of the legal well window, which is set at ss_cold. The width depends on vw minus vfw only, so both must come from the same reference.

The templates of the committed classifier, made by `make templates` into `benches/templates.spice`, are these.

| Cell | Class | Sensor | Trained mean (mV) | Trained sigma (mV) | vr (V) | vw (V) |
|---|---|---|---|---|---|---|
| 0 | 0 | 1 | 250.7 | 62.9 | 0.25073 | 1.44416 |
| 1 | 0 | 2 | 247.1 | 68.3 | 0.24706 | 1.48466 |
| 2 | 1 | 1 | 370.6 | 57.1 | 0.37059 | 1.38533 |
| 3 | 1 | 2 | 233.2 | 58.6 | 0.23324 | 1.41228 |
| 4 | 2 | 1 | 233.0 | 57.9 | 0.23298 | 1.40320 |
| 5 | 2 | 2 | 371.4 | 57.5 | 0.37139 | 1.38971 |
| 6 | 3 | 1 | 357.7 | 59.1 | 0.35771 | 1.40790 |
| 7 | 3 | 2 | 379.1 | 57.8 | 0.37909 | 1.39237 |

After every sign-off run, `make templates-check` compares the committed width law with the one just simulated at tt, so the templates always match the current bump.

## Electrical characteristics

The table below is written by `make datasheet` (`reports/datasheet.py`) from the last whole `signoff run signoff/melva.toml`. The run below is the one that `.ci/run` made on a fresh clone, copied into `build/signoff/melva`. The run must be complete, with a figure for every row and the model testbench at every corner, or nothing is written. It holds every row of the sign-off configuration, the locked rows of the MELVA specification included, and the figures that the model testbench prints beyond its two rows.

Min and max are taken over the corners, or over the mismatch samples for a row judged on samples, or over the corners and the cases for a row run over cases. Typ is the tt value, or the median of the tt samples, and is left blank for a row run over cases. A row run at tt alone has a single value unless it is judged on samples.

The netlist column says what each figure was simulated on. A testbench that holds the bump array simulates it from its extracted layout (capacitance only) and every other block from its schematic, with estimated wire loads between blocks. Testbenches without the array are schematic only, the model's figures come from the fitted model, and the area is measured on the drawn layout. The value list that signoff writes (`spec/values.csv` in the run folder) marks every testbench figure as schematic whatever its deck holds, so the netlist column is read from the decks instead.

<!-- generated by reports/datasheet.py from build/signoff/melva: begin -->
From build/signoff/melva/report.json (2026-12-23 16:19 UTC, verdict PASS). Every figure below comes from that run.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Testbench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Agreement with the float classifier, fixed 40-point set, typical (`agreement_tt`) | tt | 95 | 95 | 95 | % | at least 95 | `agree40` | extracted array, other blocks schematic |
| Agreement with the float classifier, fixed 40-point set, every corner, extracted bump array (`agreement_corners`) | ss_cold, tt, ff_hot | 95 | 95 | 95 | % | at least 90 | `agree40` | extracted array, other blocks schematic |
| Settled one-hot output after a sensor step across a class boundary (`settle`) | ss_cold, tt, ff_hot | 25.07 | 27.9 | 31.04 | us | at most 50 | `step` | extracted array, other blocks schematic |
| Bump peak-position offset, untrimmed, referred to the sensor node, extracted array (`bump_offset`) | tt, sigma of 30 samples | 3.976 | 3.976 | 3.976 | mV | at most 6 | `offset` | extracted array, other blocks schematic |
| Buffer phase margin with its bump-array load (`buffer_pm`) | ss_cold, tt, ff_hot | 81.91 | 82.22 | 82.52 | deg | at least 55 | `pm` | extracted array, other blocks schematic |
| Power from all supply current, sensor excitation included (`power_tt`) | tt | 4.633 | 4.633 | 4.633 | uW | at most 10 | `power` | extracted array, other blocks schematic |
| Class agreement over 2,000 points with mismatch and noise, on the model (`model_agreement`) | ss_cold, tt, ff_hot | 97.4 | 97.45 | 97.45 | % | at least 92 | `model` | model |
| Model class-cell current against the transistors' across the input sweep (`model_fit`) | ss_cold, tt, ff_hot | 2.774 | 3.121 | 3.257 | % of peak | at most 10 | `model` | model |
| Buffer input noise, 1 Hz to 100 kHz, estimate from .noise (`buffer_noise`) | ss_cold, tt, ff_hot | 0.1179 | 0.1276 | 0.1406 | mV | at most 1 (stretch) | `noise` | extracted array, other blocks schematic |
| Bump array area (`bump_array_area`) | the bounding box of bump_array | 42,994 | 42,994 | 42,994 | um2 | none | `bump_array` | drawn layout |
| Bump peak gain within 3 % of its mean over the legal vw and vr ranges (`gain_spread`) | ss_cold, tt, ff_hot | 0.01382 | 0.01481 | 0.0166 | % | at most 3 | `widthlaw` | schematic |
| Bump peak gain iout/iin over the legal vw and vr ranges, lower bound (`bump_gain_low`) | ss_cold, tt, ff_hot | 0.9969 | 1.018 | 1.038 |  | at least 0.9 | `widthlaw` | schematic |
| Bump peak gain iout/iin over the legal vw and vr ranges, upper bound (`bump_gain_high`) | ss_cold, tt, ff_hot | 0.9972 | 1.018 | 1.038 |  | at most 1.1 | `widthlaw` | schematic |
| Bump peak gain iout/iin at the natural width and 300 mV, class node at 1 V, a short check beside bump_gain_low (`corr_peak_gain`) | ss_cold, tt, ff_hot | 1.021 | 1.023 | 1.026 |  | at least 0.9 | `corr_edge` | schematic |
| Winner loop overshoot after a step of the winner's class current to 1.5 times peak (`wta_overshoot`) | ss_cold, tt, ff_hot | 6.218 | 6.832 | 7.044 | % | at most 25 | `wtastep` | schematic |
| Time with two or more class lines high after a near tie of 0.5 or 1 % (`wta_two_lines`) | ss_cold, tt, ff_hot | 0 | 0 | 0 | us | at most 0 | `wtastep` | schematic |
| Drain voltage of the winner's common-node device (`wta_headroom`) | ss_cold, tt, ff_hot | 634.7 | 1,002 | 1,416 | mV | at least 100 | `wtastep` | schematic |
| WTA and drivers alone, a difference of 6.8 % of the class peak at about 0.475 of it (`wta_close_call`) | ss_cold, tt, ff_hot | 6.042 | 6.986 | 7.238 | us | at most 25 | `wtastep` | schematic |
| Lowest class node after power-up, above the second bump's correlator saturation edge (`class_node_headroom`) | ss_cold, tt, ff_hot | 0.5919 | 0.8327 | 1.104 | V | at least 0.2 | `step` | extracted array, other blocks schematic |
| Reference node voltage, the compliance left to the off-chip sink (`iref_headroom`) | ss_cold, tt, ff_hot | 0.6119 | 0.8559 | 1.13 | V | at least 0.5 | `bias` | schematic |
| With mismatch, at least one class line high at every held point (`onehot_none`) | tt, 10 samples | 1 | 1 | 1 | lines | at least 1 | `onehot` | extracted array, other blocks schematic |
| With mismatch, at most one line high for 1 us or longer, the fault line included, through held points, breaks and returns (`onehot_many`) | tt, 10 samples | 1 | 1 | 1 | lines | at most 1 | `onehot` | extracted array, other blocks schematic |
| Fault line high and every class line low after a sensor opens (1 GOhm) while a class is held, and held while open (`fault_open`) | ss_cold, tt, ff_hot | 2.075 | 2.089 | 2.111 | us | at most 50 | `faults` | extracted array, other blocks schematic |
| Fault line high and every class line low after a sensor shorts (1 kOhm) while a class is held, and held while shorted (`fault_short`) | ss_cold, tt, ff_hot | 2.367 | 2.367 | 2.387 | us | at most 50 | `faults` | extracted array, other blocks schematic |
| Settled class line after an opened or shorted sensor returns into range (`fault_return`) | ss_cold, tt, ff_hot | 38.1 | 38.23 | 38.83 | us | at most 50 | `faults` | extracted array, other blocks schematic |
| Lines that rise through a sensor's break and return other than the held class, the fault line and the next class (`fault_stray`) | ss_cold, tt, ff_hot | 0 | 0 | 0 | lines | at most 0 | `faults` | extracted array, other blocks schematic |
| Lines high together for 1 us or longer through the breaks and returns, the fault line included (`fault_onehot`) | ss_cold, tt, ff_hot | 1 | 1 | 1 | lines | at most 1 | `faults` | extracted array, other blocks schematic |
| Fault line low with the sensors at 300k and 900k, high with either at 220k or 1.1 MOhm (`fault_window`) | ss_cold, tt, ff_hot | 0 | 0 | 0 | holds | at most 0 | `fault_window` | extracted array, other blocks schematic |
| Settled class line after a sensor broken for 1 ms returns onto the settling bench's low-current points (`fault_clear`) | ss_cold, tt, ff_hot | 34.06 | 34.94 | 37.24 | us | at most 50 | `fault_clear` | extracted array, other blocks schematic |
| Lines that rise after a 1 ms break other than the held class, the fault line and the returning class (`fault_clear_stray`) | ss_cold, tt, ff_hot | 0 | 0 | 0 | lines | at most 0 | `fault_clear` | extracted array, other blocks schematic |
| Any line high before the first settled output: 10 us and 1 ms ramps, a 20 us cut, sensor 1 open and shorted (`powerup_quiet`) | ss_cold, tt, ff_hot, case 0 1 2 3 4 | 0 |  | 0 | lines | at most 0 | `powerup` | extracted array, other blocks schematic |
| First settled output (the fault line for a broken sensor) after the supply reaches 1.62 V (`powerup_time`) | ss_cold, tt, ff_hot, case 0 1 2 3 4 | 11.61 |  | 199.8 | us | at most 300 | `powerup` | extracted array, other blocks schematic |
| Line changes through 1 us supply steps between 1.62 and 1.98 V with a point that leads by 19 % held (`supply_step`) | ss_cold, tt, ff_hot | 0 | 0 | 0 | changes | at most 0 | `supply_step` | extracted array, other blocks schematic |
| Every line low after the supply falls below the falling trip, worst dip (`supply_dip`) | ss_cold, tt, ff_hot, case 0 1 2 | 0 |  | 0.733 | us | at most 5 | `supply_dip` | extracted array, other blocks schematic |
| Lines other than the held class high as a dip falls, and any line high after the clearing before the next settled output (`supply_dip_quiet`) | ss_cold, tt, ff_hot, case 0 1 2 | 0 |  | 0 | lines | at most 0 | `supply_dip` | extracted array, other blocks schematic |
| Settled held class after the supply returns through 1.62 V, worst dip, within the power-up row's time (`supply_dip_return`) | ss_cold, tt, ff_hot, case 0 1 2 | 129 |  | 156.6 | us | at most 300 | `supply_dip` | extracted array, other blocks schematic |
| Lines high together for 1 us or longer through the dips, the fault line included (`supply_dip_onehot`) | ss_cold, tt, ff_hot, case 0 1 2 | 1 |  | 1 | lines | at most 1 | `supply_dip` | extracted array, other blocks schematic |
| Dips that start without the held class settled, so that the run judges each dip from a held output (`supply_dip_held`) | ss_cold, tt, ff_hot, case 0 1 2 | 0 |  | 0 | dips | at most 0 | `supply_dip` | extracted array, other blocks schematic |
| Quiet current of the ready block, the larger of the fault line low and high, at the corner's supply (`hold_current`) | ss_cold, tt, ff_hot | 28.04 | 28.56 | 43.16 | nA | at most 50 | `ready` | schematic |
| WTA and drivers alone, the smallest lead at half the class peak that gives one settled class line within 50 us (`dead_band`) | ss_cold, tt, ff_hot | 0.25 | 0.25 | 0.25 | % of peak | at most 1 | `dead_band` | schematic |
| With mismatch, lines that rise through a sensor's break and return other than the held class, fault and the next class (`onehot_stray`) | tt, 10 samples | 0 | 0 | 0 | lines | at most 0 | `onehot` | extracted array, other blocks schematic |
| Lower of the two sensors' falling edges below which the fault line rises, every sample (`window_low_trip`) | tt, 30 samples | 113.7 | 118.3 | 120.9 | mV | at least 110 | `window` | schematic |
| Higher of the two sensors' rising edges above which the fault line clears again, every sample (`window_low_clear`) | tt, 30 samples | 123.1 | 127.1 | 130.2 | mV | at most 150 | `window` | schematic |
| Higher of the two sensors' rising edges above which the fault line rises, every sample (`window_high_trip`) | tt, 30 samples | 478.8 | 482.1 | 489.2 | mV | at most 550 | `window` | schematic |
| Lower of the two sensors' falling edges below which the fault line clears again, every sample (`window_high_clear`) | tt, 30 samples | 466.7 | 472 | 475.8 | mV | at least 450 | `window` | schematic |
| Model agreement over 2,000 points with this corner's sensor excitation from the bias block, the rest from the committed typical fit (`model_excitation`) | ss_cold, tt, ff_hot | 97.45 | 97.45 | 97.45 | % | at least 92 | `model_excitation` | model |
| Power from all supply current, sensor excitation included, at every corner beside the typical-corner row (`power_corners`) | ss_cold, tt, ff_hot | 4.145 | 4.633 | 5.266 | uW | none | `power` | extracted array, other blocks schematic |
| Supply current at the class mean that draws the most (`supply_current`) | ss_cold, tt, ff_hot | 2.559 | 2.574 | 2.66 | uA | none | `power` | extracted array, other blocks schematic |
| Highest buffer output while its sensor is open, held by the clamp device on vhi (`buffer_clamp`) | ss_cold, tt, ff_hot | 0.6987 | 0.8199 | 0.871 | V | none | `faults` | extracted array, other blocks schematic |
| Natural bump width at vw = vfw and vr = 300 mV (`sigma_nat`) | ss_cold, tt, ff_hot | 49.49 | 51.33 | 55.57 | mV | none | `widthlaw` | schematic |
| Widest bump width reachable at every vr (`sigma_max`) | ss_cold, tt, ff_hot | 89.95 | 90.48 | 92.87 | mV | none | `widthlaw` | schematic |
| Lowest class-current node voltage held by the WTA input diodes (`wta_ic_level`) | ss_cold, tt, ff_hot | 0.5702 | 0.8112 | 1.082 | V | none | `wtastep` | schematic |
| Class node below which the second bump's output falls 1 % under its saturated line, at its peak input (`correlator_edge`) | ss_cold, tt, ff_hot | 0.1422 | 0.1447 | 0.15 | V | none | `corr_edge` | schematic |
| Sensor node below which the fault line rises, window comparators alone, against vlo = 120 mV (`window_edge_low`) | ss_cold, tt, ff_hot | 118.8 | 118.9 | 119.1 | mV | none | `window` | schematic |
| Sensor node above which the fault line rises, window comparators alone, against vhi = 480 mV (`window_edge_high`) | ss_cold, tt, ff_hot | 481 | 481.1 | 481.2 | mV | none | `window` | schematic |
| Supply at which the hold's supply detector trips on a 10 us ramp (`hold_trip`) | ss_cold, tt, ff_hot | 1.418 | 1.463 | 1.511 | V | none | `ready` | schematic |
| Power-up timer, from the supply detector's trip to the release of the fault line (`hold_time`) | ss_cold, tt, ff_hot | 119.6 | 125.5 | 130.4 | us | none | `ready` | schematic |
| Class timer, from the fall of outside to the release of the class lines (`class_timer`) | ss_cold, tt, ff_hot | 30.99 | 31.23 | 32.14 | us | none | `ready` | schematic |
| Sensor excitation current error against the 0.5 uA reference (`excitation_error`) | ss_cold, tt, ff_hot | 0.02893 | 0.03813 | 0.0456 | % | none | `bias` | schematic |
| Bump's own peak-position offset from the seeded runs, sigma (`offset_sigma_mv`) | ss_cold, tt, ff_hot | 1.805 | 1.864 | 1.931 | mV | none | `model` | model |
| Offset that a buffer gives its four bumps, from the seeded runs, sigma (`buffer_sigma_mv`) | ss_cold, tt, ff_hot | 3.489 | 3.526 | 3.531 | mV | none | `model` | model |
| Class height from the seeded runs, sigma (`height_sigma_pct`) | ss_cold, tt, ff_hot | 5.571 | 6.2 | 6.739 | % | none | `model` | model |
| Sensor 2 excitation over the 0.5 uA reference (`excitation2_ratio`) | ss_cold, tt, ff_hot | 1.00021 | 1.00032 | 1.00041 |  | none | `model` | model |
| WTA dead band, the smallest lead one-hot within 50 us, counted as a miss below it (`dead_band_pct`) | ss_cold, tt, ff_hot | 0.25 | 0.25 | 0.25 | % of peak | none | `model` | model |

Power by block at tt, in the model testbench's whole-circuit run with both sensors held at 300 mV (the bias block includes the 0.5 uA reference and both sensor excitations). The `power` testbench reads 4.633 uW at tt, the largest over the four class means.

| Block | Power (uW) |
|---|---|
| bias, reference and excitations | 2.884 |
| buffers | 0.294 |
| bump array | 0.930 |
| WTA | 0.350 |
| line drivers | 0.228 |
| window | 0.074 |
| hold | 0.069 |
| all | 4.828 |

The slowest step at ss_cold (third mean 2 to close call 36 between 0 and 1, lead 1 %) is one-hot after 31.0 us. The model agrees least at ff_hot, 97.40 % over the 2,000-point set.
<!-- generated: end -->

## Plots

Every plot below except the layout is generated by `reports/datasheet.py` from the same run as the table. `make datasheet` also redraws the layout picture.

![Bump family](bump_family.png)

The bump family is drawn from the nominal sweeps of the model testbench, transistors as markers and the fitted model as lines. At tt the x1 sweep crosses the four first bumps and the x2 sweep the four second bumps, each on its own template, and every class current is divided by its fitted height. The right panel shows cell 1, the widest template, at the three corners.

![Class map](class_map.png)

The class map shows the 2,000-point set in the sensor plane, coloured by the class that the model decides with its fitted mismatch and noise drawn, at the corner where it agrees least with the float classifier. Crosses mark the points where it differs.

![Settling](settling.png)

The class lines of the `step` testbench at ss_cold, around the step that took longest to settle. The dashed line is the settling time, and the dotted lines are 10 % and 90 % of vdd, between which no line may sit once settled.

![Outputs through a supply cut and broken sensors](states.png)

The left panel is the `powerup` testbench at tt with a 20 us cut of the supply to 0 V after the first output: every line stays low through the ramp, the cut and the hold, and the class line comes back once the timers have run out. The right panel is the `faults` testbench at tt: sensor 1 and then sensor 2 are opened (1 GOhm), then each in turn is shorted (1 kOhm), while a class is held, and each break returns onto another class. The fault line rises while a sensor is broken, with every class line low, and after each return every line stays low for the class timer before the new class shows.

![Power by block](power_blocks.png)

Power by block at tt is the supply current of each block in the nominal run of the model testbench, averaged over the last 50 us of its power-up hold with both sensors at 300 mV, times 1.8 V.

![Bump array](bump_array.png)

The drawn bump array, from the layout that `make layout` builds, drawn by `layout/png.py`.

## Error budget

`make budget` runs the error terms of each block at each corner in its own testbenches and prints them as a share of the class peak. In the run recorded in the MELVA README (Error budget), the root sum of squares of the terms is 7.32 to 8.25 % of peak, and the lead error between two classes, 1.41 times that, is 11.7 % at ss_cold. That is more than the 6.47 % lead that 95 % of the 2,000-point set exceeds, so the budget does not close by its worst case. Drawn as random class currents, the same spread still gives 95.9 % float agreement at ss_cold. The model's agreement row judges the circuit with mismatch and noise taken from the circuit itself, and reads 97.35 % at ff_hot, its worst corner, in the model runs recorded in the MELVA README (Results).

## Model records

Records too long for CI are `make model` options, run outside CI at one corner in `build/model/`. Both below come from one run at tt (37 minutes on 8 cores), `make model CORNER=tt MODEL_OPTIONS="--seeds 200 --jobs 8 --plane 301"`, on the extracted array with the other blocks from their schematics.

| Figure (model, tt) | 200 seeds | 4 seeds in the sign-off run |
|---|---|---|
| Agreement over the 2,000-point set with mismatch and noise | 97.75 % | 97.65 % |
| Agreement over the whole input plane with mismatch and noise | 97.59 % | not run |
| Each bump's own peak offset, sigma | 1.69 mV | 1.62 mV |
| Buffer offset shared by its four bumps, sigma | 2.99 mV | 3.18 mV |
| Class height at the array, sigma | 6.42 % | 6.86 % |
| Class height at the WTA input, sigma | 4.18 % | 4.67 % |
| Sensor excitation over the 0.5 uA reference, sigma | 0.49 % | 0.51 % |
| Largest class-current error over the nominal sweeps | 3.14 % of peak | 3.14 % of peak |

The whole-plane figure compares the model's decision, with mismatch and noise drawn, against the float classifier's on a 301 by 301 grid of sensor node voltages from 150 to 450 mV, where the 2,000-point set holds the four clusters only. The spreads of the 200-seed run lie within 15 % of the four-seed figures of the sign-off run, and both agreements stay more than 5 points above the 92 % row.

The first attempt of this record stopped at signoff's 30-minute limit for one run, with the seeded sweeps done and the WTA balance runs unfinished, so it printed no figure. The model testbench now allows 60 minutes a run.

## Crossings

The sign-off corners tie process to supply and temperature. `make crossings` runs each block's shortest testbench once at the crossings of the ranges (ss at 1.62 V and 0 C, ff at 1.62 V and 70 C, ss at 1.98 V and 0 C, tt at 0 C and at 70 C) with `signoff sim`. In the runs recorded in the Crossings document, of the circuit with the redesigned hold, every block worked and met every row at every crossing, the window, the hold with one supply-dip case, the clamp and the inhibit input included. The model is fitted at the three sign-off corners only.

## Limitations

**Exact ties.** At an exact tie the core bias splits evenly, each share stays below the line driver's turnover, and no line goes high. The ``dead_band`` row measures the smallest lead at half the class peak that still gives one settled class line within 50 us, and mismatch can put a point that leads by 1 % in the float classifier inside that dead band. No tie-break is built, because the one measured held a winner by up to 21 % and would cost agreement on changing inputs (Design review, R4-1). The model reads the dead band of its corner and counts a point whose lead falls below it as a miss.

**Close calls in the 40-point set.** The two points of the 40-point set that lead their runner-up by 1 % in the float classifier were the two misses of `agree40` at every corner in the run recorded in the MELVA README (Results). The slowest settling step is the close call onto one of them.

**Follower error.** Each buffer follows 2.3 to 2.6 mV high at a 150 mV sensor node (`budget_buffer`, every corner, schematic) and under 0.6 mV at 450 mV. The error shifts every template at the low end alike. It is kept, and costs 0.7 to 0.8 % of float agreement over the 2,000-point set (`make budget`).

**Width over temperature.** The width law and the templates are made at tt. The bump width at 70 C is 1.13 times its width at 0 C for the natural width and 1.07 times for the widest (`make budget`, MELVA README, Error budget), and the templates are not corrected for it.

**Class height spread.** The class height at the array has a sigma of 6.42 % in the 200-seed model record at tt, wider than the 5 % first planned, with single classes up to +21 % in 800 fitted heights. The WTA input adds 4.18 %. The model draws both, and its agreement stays at 97.75 % there.

**Layout.** Only the bump array is drawn. The bias, buffers, winner-take-all, line drivers, window comparators and hold are simulated from their schematics with estimated wire loads, and the buffer noise row is an estimate from `.noise`.

**Window edges with mismatch.** The window edges are run with mismatch at tt only, 30 samples of the ``window`` testbench (``window_low_trip``, ``window_low_clear``, ``window_high_trip`` and ``window_high_clear`` rows); at ss_cold and ff_hot they are measured nominal (``window_edge_low`` and ``window_edge_high`` rows).

