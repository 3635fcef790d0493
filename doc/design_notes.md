# Design notes

Failures met while designing MELVA, each with its cause and fix. Figures name the bench and corner that made them, on the schematic unless stated.

## Bias

**Excitation error of +569 % after 20 us.** The first bias testbench read the currents 20 us after the supply ramp, before the block had started. The 0.5 uA reference must slew about 5 pF of reference and excitation gates, and the 150 cascode gates then on vcp were pulled down by about 10 nA. The cascodes were cut to 10 per branch, and the testbench now runs 60 us and averages from 50 to 60 us. Start-up takes 30 to 40 us at every corner.

**BSIM fatal error at ss.** nfet_01v8 and pfet_01v8 at w = 0.42 um, l = 20 um stop the ss simulation with a parameter fatal (negative Pclm on the nfet, bin 41 on the pfet). The long devices of the cascode-rail stacks use w = 1 um (nfet) and w = 2 um (pfet) instead.

**Narrow diodes do not set a cascode rail.** Narrowing a pfet_01v8 from w = 2 to 0.6 um at l = 20 um raised its Vsg by only about 9 mV, because of the narrow-width effect. The vcp and vcn rails are set by stacks of long devices instead.

## Buffer

**Follower error of +2.3 to +2.6 mV at 150 mV.** At the low end of the input range the output sits 2.3 to 2.6 mV above the input (``budget_buffer``, every corner, schematic), and at 450 mV the error is under 0.6 mV. The NMOS mirror's drain voltages differ by about 0.35 V there, with the output near 0.15 V and the diode near 0.5 V. Longer pair or mirror devices did not help, because drain conductance in weak inversion barely falls with L in this model. An lvt mirror, which lowers the diode side, made the error larger (3.4 mV at tt, 3.8 mV at ss_cold). The error is kept, and ``make budget`` shows its cost in float agreement over the 2,000-point set.

## Bump

**Natural width of 62.5 mV left no room for the training recipe.** With each pair device made of four w = 4, l = 2 um units, the first bump (``widthlaw`` at tt) measured a natural width of 62.5 mV and a widest width of 83.3 mV. The pair ran at about 1 nA a square, where pfet_01v8 is already in moderate inversion and its slope factor is about 1.65 rather than 1.35. Trained widths of at least 1.1 times the natural width then leave four clusters in the 150 to 450 mV plane with a float accuracy near 55 %, below the 70 % that the recipe asks. Each unit was made w = 16, l = 1 um, four times the W/L at twice the gate area, which brought the natural width to 50.6 mV. The wider pair also lowered the source by about 80 mV at ss_cold, so vfw moved from 1.36 to 1.28 V and the window grew to 340 mV, and the widest width reached 92 mV (1.82 times natural).

**Peak gain of 1.10 to 1.13 at k = 2.** The stacked correlator delivers about 12 % more than the ideal k/2. Correlator devices of two w = 2.5, l = 11.25 um units (k = 1.78) give 0.99 to 1.03 at every corner.

**Slow settling through the second bump's input.** With w = 2, l = 8 um units in the input diode and half tails, steps onto low-current points took up to 47.6 us at tt (``step``), because the second bump's input node settles on the first bump's output current, which can be about a nA. Units of w = 1, l = 4 um, a quarter of the gate area at the same W/L, brought the worst step to 42.7 us at tt and 46.0 us at ss_cold. The half tails now match to about 3 % sigma rather than 1.4 %, which the offset row absorbs (2.41 mV sigma at tt, 30 samples).

**Close calls set by the second bump's loads.** Once close calls started from a third class, the slowest step became the 1 % close call at 43.4 us at ss_cold (``step``, schematic). A probe showed the second bump's load node moving from 0.37 to 0.50 V between 10 and 30 us after the step, because the NMOS load and four correlator units on that node hold about 140 um2 of gate and carry a share of a class current that starts near zero. Load and correlator units of a quarter of the area brought the step to 25.7 us at ss_cold on the schematic. With the final pair and correlator sizes below, ``settle`` is 30.4 us at ss_cold on the extracted array, and the bump offset rose from 2.41 to 3.22 mV sigma (``offset``, tt, 30 samples).

**Natural width of 53.4 mV at 40 nA.** Doubling the input current widened the natural bump from 50.6 to 53.4 mV (``widthlaw``, tt), and the training recipe then needed widths of at least 58.7 mV, above the narrowest trained width of 57.1 mV. Loads and correlators of four times the W/L at the same area took back only 0.5 mV, so the change is in the pair. Pair units of l = 0.5 um at the same width narrowed it to 51.3 mV, and the correlator units went to l = 3 um (k = 1.67) to bring the peak gain back to about 1.0.

**Missed crossings near the range ends.** With vr = 0.2 V at the widest vw, the left 60.65 % point fell below 150 mV and the first ``bump`` testbench lost it. The sweep now runs from 0 to 0.6 V.

**Floor read too close to the peak.** The first ``bump`` testbench read the floor at the end of the sensor range, 150 mV from a mean of 300 mV, and found 8.7 to 9.8 %, which is the bump's own tail rather than leakage. The floor is now read 300 mV from the mean, where it is 0.23 % at tt and 0.47 % at ff_hot. A class cell far from its template multiplies two such tails.

## Winner-take-all and output drivers

**Two lines high in near ties.** The first output driver used uncascoded w = 2, l = 2 um lvt copies of the w diode. Their drains sat near 1.3 V against a diode at 0.2 to 0.4 V, so drain-induced barrier lowering raised the copy by about 45 % at ff_hot and the line turned over at 24 to 32 nA, below half the 70 nA core bias. A 1 % tie then held two lines high for 12.8 us at tt. The copies are now cascoded on vcp and l = 4 um, with eight diodes to four copies, which moved the turnover to 41 to 45 nA and brought the time with two lines high to zero (``wtastep``, every corner).

**Class-node level outside 0.6 to 0.9 V at tt and ff_hot.** The PMOS input diodes hold ic at 0.59 to 0.64 V at ss_cold but near 0.83 V at tt and 1.1 V at ff_hot, because a diode referred to vdd follows the supply and threshold spread. Only the lower bound matters. The second bump's correlator leaves saturation at 0.14 to 0.15 V (``corr_edge``, every corner), not near 0.56 V as first estimated, so the project row ``class_node_headroom`` bounds the lowest class node in ``step`` at 0.2 V.

**Settling held by only 8 %.** ``settle`` was 46.0 us at ss_cold. Each node of the chain settles as its capacitance over its current, so the first-bump sink was doubled to 40 nA, with four cascoded unit sinks, and the WTA mirror went to gain 1 so that the copy stays under two thirds of the 70 nA core bias. The worst step fell to 26.7 us at ss_cold (``step``, schematic). Power rose from 4.02 to 4.51 uW at tt (``power``).

**Gain-1 mirror at w=4 l=2 missed the class-height target.** The first gain-1 mirror used w=4 l=2 units to keep the class node light. Its class-height sigma is 5.2 % at tt and 5.6 % at ss_cold against 5 %, from 400 seeded mismatch runs of the mirror alone on the review's own decks. w=4 l=4 units bring it to about 4 % at ss_cold there, and cost 0.1 us of settling (``step``, ss_cold, schematic).

## Sensor window, power-up hold and outputs

**A broken sensor read as a class.** With sensor 1 opened (1 GOhm, its node pulled to vdd by the excitation) or shorted (1 kOhm) and sensor 2 at class 0's mean, class 0's line was high and steady at tt and ss_cold on the signed-off circuit, and with sensor 1 opened for 300 us class 1's line was high for 55 to 67 us before class 0 came back (scratch testbench, every corner, extracted array). The chain only sees the buffered sensor voltage, and a node at either rail still leaves one class with the largest current. The window comparators now raise the fault line and inhibit every class line while either node lies outside vlo to vhi.

**Every line high at power-up.** After a 10 us supply ramp all four class lines were high together and two or more stayed high until 54 us at tt, because the line drivers' thresholds and the core bias come up with the reference while the inverters already have supply. The class-line drivers now end in a NOR with inhibit, and the hold block keeps inhibit high until its supply detector has tripped and both timers have run out.

**A returning sensor showed the class that the broken one left.** Without a hold, the class line after a return settled 18.8 to 23.0 us after a return onto a class mean, but 34.1 us at tt and 35.2 us at ff_hot after a 1 ms open returning onto the settling testbench's low-current points, and the stale class stayed high until then (``fault_clear`` with the window and hold replaced by stubs, schematic). The open buffer's output sat near vdd minus a PMOS gate drop (1.03 V at tt, 1.28 V at ff_hot) and slewed back at about 50 mV/us. A winner detector cannot tell the old winner from the new, so the class lines are released by a class timer that restarts whenever a sensor returns. Each buffer also has a long clamp device (five w = 1, l = 20 um pfets in series) beside its input, with its gate on vhi, which holds the output at 0.69 V (ss_cold) to 0.87 V (ff_hot) during an open. The return with the clamp settled in 26.5 us at ff_hot, and the clamp moves the follower output at 450 mV by 0.8 to 1.2 mV (scratch follower testbench, every corner, schematic), which the agreement rows absorb (``agree40`` 95 % at tt, ``step`` 30.7 us at ss_cold with the clamp).

**False fault 17 us after a return at ff_hot.** With the first window comparators, sensor 2 returning from a 1 ms open to 152 mV raised the fault line again for 4.2 us, 17 us after the return, which restarted the class timer and put the class line at 50.1 us (``fault_clear``, ff_hot, schematic). Each pair's n-well sat on its common source, so the sensor gate's fall of 1.8 V coupled through the gate-to-well capacitance of the off device and pulled the common node down, and the 10 nA tail needed about 17 us to recharge it, while the vlo pair briefly steered its current to the sensor side. The vlo pairs have headroom for their wells on vdd and now sit there, and the same return gives one clean fault edge and the class line at 29.8 us (``fault_clear``, ff_hot, schematic). The vhi pairs keep their wells on the common source, because at ss_cold their common node sits only 0.2 V below the supply.

**Window edges lagged by several millivolts.** The first window testbench ramped the sensors at 0.5 mV/us, and the edges read 16 to 19 mV of hysteresis against about 6 mV at rest, because a comparator on a 10 nA tail decides slowly near its threshold. The testbench now crosses each edge at 0.04 mV/us, which leaves a lag of 0.8 to 1.7 mV.

**Window current of 56.6 nA at ff_hot.** Minimum-length logic gates in the window leaked about 2 nA each at ff_hot. The gates are l = 0.5 um, and the block draws 40.9 nA at every corner (``window``, schematic).

**A supply cut left the timers charged.** A kit MIM timer capacitor kept 0.36 to 0.42 V through a 20 us cut of the supply to 0 V in the reviewer's own decks (Design review, R6-3), and the first hold's comparison node and latches kept about 0.4 V as well, which would read as supply present and hold ended while the supply came back. The hold now has a restart stage: its settle node charges only once the supply is a pfet threshold up and drains into the collapsed supply, and while it is low it clears the comparison node, both timers and the release latch. Through the ``ready`` testbench's 20 us cut the release node stays below 66 uV at tt and ff_hot and 35 mV at ss_cold (schematic), and ``powerup`` with the cut releases the first line 157 to 172 us after the supply returns (every corner, schematic).

**Hold current of 307 nA at ff_hot.** The ``ready`` testbench read 3.7 nA at tt and 0.6 nA at ss_cold for the hold, but 307 nA at ff_hot (schematic). This note first put the current on the falling-trip comparator. A later check in the design review (R7-4) traced it to the fault line's pull-up, pfet_01v8 w=8 l=0.15, which leaks 198 nA at ff 70 C and 1.98 V while the line is low (3.4 pA at l=0.35), and the class-line pull-ups of the same size leak about 0.2 uA on each low line. Every output pull-up is now w=22 l=0.35, the hold's other lvt pull-ups are l=2, and its supply divider is w=0.5 l=4. The hold draws 18 to 41 nA with the fault line low and 28 to 43 nA with it high over the three corners, and the fault line's 0.2 to 1.4 V edge on 5 pF takes 8.8 ns at ss_cold against 9.0 ns before (``ready``, schematic, `signoff sim` runs of the ready testbench while designing). The whole circuit draws 5.27 uW at ff_hot where it drew 6.92 uW (``power_corners``, CI runs of 471a900 and 1b16c8a, extracted array, other blocks schematic).

**A fast dip left the class lines on.** The first hold compared supply taps on 9 to 17 pA at ss_cold, so its falling trip could not follow a fast fall, and a short dip well below it left two class lines following the supply together (Design review, R7-2). A detector of the size or slope of a drop cannot tell the legal 1 us step from 1.98 to 1.62 V from a dip of the same size lower down, so the falling trip is now a level comparator on the unit rails: one and a half unit sinks against three hvt pfets with five sixths of the supply on their gates, which gives way at 1.15 V (ff_hot) to 1.35 V (ss_cold) on a slow fall. The unit current sags by about a third on the legal step, which only weakens the sink. ok and a unit-current monitor now drive inhibit and the fault gate directly. Every line is low 0.3 to 0.7 us after the supply passes 1.10 V, and the held class is back 129 to 157 us after the return, through dips from 1 us to 1 ms, down to 1.07, 1.0, 0.8, 0.5 and 0 V, with edges of 1 to 100 us (``supply_dip``, every corner, schematic, `signoff sim` runs while designing); ``supply_step`` still changes no line.

**The hold skipped its timer on a 1 ms ramp at ss_cold.** A 2 x 2 um MIM capacitor on the timer's mark node, added while retiming the hold, let ngspice put the mark latch in its set state within one 90 ns time step as ok rose, so released followed ok at once and the first line came 47 us after the supply reached 1.62 V instead of after the hold (``ready`` rig c, ss_cold, schematic; the same run with a 20 ns step cap kept the latch reset). The capacitors on both mark nodes are gone, and the slow-ramp hold reads 99.8 to 110.9 us over the corners (``ready``, schematic).

**A line held 0.32 V through a 20 us cut.** After the cut to 0 V in ``powerup``, a class line kept 0.317 V on its 5 pF at ss_cold with the l=0.35 pull-ups, where the l=0.15 pull-ups had left 0.232 V, and it read high against half the supply while the supply came back between 0.5 and 0.57 V (``powerup`` case 2, ss_cold, schematic). The earlier drivers had passed that case by 4 mV. No pull-down can move 5 pF under a quarter of a volt at a 0.5 V supply at ss_cold within the ramp (Design review, R7-3), so lines are defined for supplies of 0.7 V and above, as the datasheet says: the power-up, supply-step and supply-dip figures now judge a line only where the supply is at 0.7 V or more, where they judged it from 0.5 V before.

## Testbenches

**DC sweeps solved afresh at every point.** A DC sweep of the bump needed dynamic gmin stepping at almost every point, and ``widthlaw`` took 4.5 to 6.3 CPU-minutes a corner. No node is held by leakage alone (the highest node impedance at the peak is 6.5 MOhm, on vcp). Under the HSPICE compatibility mode that the kit needs and signoff sets, ngspice starts each point of a ``.dc`` sweep from the initial junction voltages rather than from the previous point, and from there Newton seldom converges for the bump's weak-inversion diode loads, or at ff_hot for the bias at all. The same 121-point bump sweep took 45,171 iterations in that mode and 388 without it, with identical figures. Every sweep of the bump, the array and the class node is now a slow transient ramp with a PWL corner at each sample, so each sample is solved from the one before. At 1 to 2 V/s the lag is under 20 uV, and the figures match the old sweeps within a few microvolts. ``widthlaw`` now takes about 17 s a corner, ``corr_edge`` at ff_hot 3 s rather than 55 s, and an ``offset`` sample 14.5 s rather than 58 s (schematic and extracted array, ``signoff sim`` at each corner).

**Power-up takes about 110 us.** The bias needs 30 to 40 us to start, and the first winner appears about 110 us after the supply ramp, with all four lines briefly high at power-up. The system testbenches hold their first point 200 us before any measurement, and ``classify`` steps the sensors at 200 us.

**Control-section vectors from dot measures.** ``power`` first computed its figure in the control section from ``.meas`` results, which ngspice does not keep as vectors there, so the run failed. The figure is now a ``.meas`` param of the four window averages.

**Close calls could not fail the settling row.** The close-call steps started from the runner-up's mean, and on the 1 % close calls the runner-up's line simply stayed high, so the step would read 0 us on either line. Those steps now start from a third class's mean and are timed to a one-hot output on either line of the pair.

**A peak at the sweep's edge gave a wrong width.** ``widthlaw`` and ``bump`` preset their crossings to 0. A plainly missed crossing already voided the run, but a peak at the sweep's edge with crossings elsewhere gave a wrong width without error. The peak position is now found first and each crossing is searched on its own side of it.

## Bump array layout

**Straps crossed in shared channels.** Straps that entered a routing channel from both sides crossed, which the script's own net check reported (a vss strap meeting load_in). Every channel now takes straps from one side only, with rows flipped where needed.

**Columns overlapped.** The second column of classes was placed before the bump's local spines were counted, and LVS reported vw0 shorted to vw4. The column pitch is now taken from the drawn bump cell.

**Third-metal spines below minimum area.** Spines that served a single track broke rule m3.6 (16 KLayout and 48 Magic markers). Every spine now runs 0.3 um past its last track.

**DC sweeps of the extracted array fell back to gmin stepping.** Under signoff's simulator settings every point of a DC sweep of the extracted array needed gmin stepping, about 4 minutes a corner. The array's own testbench ramps the sensor slowly up and back down instead, and averages the two directions, because the correlator gates lag the ramp by about 3 us (2.9 mV each way). The cause was the same as for the bump's sweeps (Testbenches). The testbench now takes one slow up ramp with a corner every 5 mV, whose lag is a few microvolts, and costs about 9 s a corner.

## Error budget

**Width testbench fed the old input current.** One ``make budget`` run measured the widest template at 63.9 mV rather than 68.3 mV, because its width testbench still fed the bump 20 nA after the array had moved to 40 nA. It now takes the class sink and the next stage from the include that ``widthlaw`` and ``bump`` share.

**One class height 21 % high in a seeded sample.** In ``budget_height`` on the extracted array, one of the six seeded samples moved a single class height by +21 %, against a sigma of about 5 % over the rest, and its cause was not known. The 200-seed record of the model at tt (`make model CORNER=tt MODEL_OPTIONS="--seeds 200 --jobs 8 --plane 301"`) fitted 800 class heights of the whole circuit. Their sigma is 6.42 %, the largest is +21.1 % (3.3 sigma), and 2 of the 800 lie beyond 3 sigma where a normal spread puts 2.2. The +21 % sample is the tail of a class-height spread that is wider than the 5 % first assumed, not a separate defect. The model draws heights from the measured spread, which keeps 97.75 % agreement at tt.

## Model

**Class nodes that power up with no current.** The first model sweeps powered up with x1 at the low end of its ramp. Classes 1 and 3, whose first-bump means lie near 370 mV, sat at 0.04 nA for the first 80 us of the up ramp and then jumped to the down ramp's curve, which gave a fit error of 6.0 % of peak at ss_cold (`signoff sim ... model --corner ss_cold`, 2 seeds). A class chain that starts with no current charges its nodes from a few picoamperes. The sweeps now power up and change pins with both sensors on 300 mV, where every class conducts, and reach the ramp's end by a 50 us approach. The largest fit error fell to 3.5 % at ss_cold in the same run.

**Sensor node past the ramp's turn.** The sensor node lags its resistance control by about 5 mV at ss_cold and keeps rising for a few microseconds after the ramp turns, so the first analysis refused the sweep as not monotonic. Each ramp is now read from its lowest to its highest sample.

**Every seed drew the same mismatch.** In the first run with six seeds, every seeded sweep and balance run gave the same offsets, heights and balances to four digits. ngspice keeps the first `.option seed` that it reads, and the kit header from signoff already holds `seed=1`, so an own `.option seed=N` after the header does nothing. The model testbench now puts its seed ahead of the header and sets the mismatch switch after it, and a pytest checks the order. With real draws the pooled peak offset at ss_cold rose from 1.65 to 3.15 mV sigma, close to the `offset` row's 3.22 mV at tt.

**Offsets shared by the four bumps of a sensor.** In the seeded runs the eight peak offsets of one seed often share a sign (seed 104 at ss_cold moved all eight by -3 to -7 mV). That part is the buffer's offset, common to the four bumps on its sensor. The model draws it once per sensor (2.84 mV sigma at ss_cold) and each bump's own offset on top (1.57 mV sigma), rather than eight independent offsets.

**A 10 % excitation slip would be caught by only 4 points.** The second circuit fault was first planned as sensor 2's excitation built from 45 of its 50 units. The model fitted at ss_cold with six seeds (`signoff sim ... model --corner ss_cold`) put that slip at 87.9 % agreement over the 2,000-point set, only 4.1 points under the 92 % row. The planted slip loses six units (44 of 50), for which the same model gives 85.5 %, and a pytest checks the prediction of the model fitted at tt.

**The model testbench lost its sweep deck.** After the window and the hold were metered in `benches/model_sweep.sp`, the whole `signoff run` gave no model figure at any corner: ngspice stopped on an unknown subcircuit `window`, because the model testbench's cell list in `signoff/melva.toml` still named only the class chain, so `model_agreement`, `model_fit` and the `excitation2_short` fault failed. The cell list now names every block of `.subckt melva`, and `signoff sim signoff/melva.toml model` gives 97.35 to 97.45 % at the three corners.

**The 200-seed record ran past signoff's run limit.** `make model CORNER=tt MODEL_OPTIONS="--seeds 200 --jobs 8 --plane 301"` stopped after 30 minutes, signoff's default limit for one run, with the 200 seeded sweeps done and the WTA balance runs unfinished, so it printed no figure. The `model` testbench now allows 60 minutes a run, which a corner of the sign-off run (about 10 minutes) leaves well alone.

## Run cost

**The one-hot testbench ran its transient twice.** Each mismatch sample of ``onehot`` simulated its whole sequence twice (two transient solutions in one log, 162 s of analysis where the printed figures came from the first 82 s). The deck held a dot ``.meas`` beside a control section that runs the transient, and in batch mode ngspice then runs the dot analysis again at the end. The measurement now sits in the control section and reads its time through ``.csparam``, and no testbench keeps a dot ``.meas`` beside a control section.

**Windows three times their rows.** The system testbenches held each point for 100 to 150 us against a 50 us settling bar. Each settling window is now 60 us, 1.2 times its bar, so a line that settles late still fails its row. The settling testbench runs its twelve steps between class means as one closed walk, so each starts where the last ended and needs no preset. Supply steps are watched for 50 us, since a held line drops about 15 us after a 1.8 to 1.38 V step, and the power-up cases end 370 us after the supply's last pass through 1.62 V. ``agree40`` still gives 95 % and ``step`` 31.0 us at ss_cold, and the rows of ``faults``, ``fault_clear``, ``powerup`` and ``supply_step`` are met at ss_cold (``signoff sim``, extracted array, other blocks schematic, before the hold was redesigned). The simulated time fell from 6.2 to 2.6 ms for ``agree40``, 4.4 to 2.1 ms for ``step`` and 1.7 to 0.8 ms for each ``onehot`` sample.

**The window testbench crossed one edge at a time under a 200 ns step cap.** A run took 51 s at tt, so 30 mismatch samples would have cost about 25 CPU-minutes. The two sensors now cross opposite edges at the same time, each comparator is read on its own fault node, and the step cap is 1 us. A run takes 11 s and gives the same edges within 0.1 mV.

**Line edges set the model sweep's time step.** A 630 us stretch of the model's whole-circuit sweep took 38.5 s of CPU, 40 s without the window and the hold, and 12 s without the line drivers as well, because the drivers' 5 pF edges force short steps while they only load the rails. The model's sweeps and seeded runs now hold the bias, the buffers, the array and the WTA, and one whole-circuit run at the held point checks them: its class currents lie within 0.06 % of their heights of the block run at every corner (``model``, extracted array).

**An open WTA output rang from step to step.** Without the drivers the WTA outputs carried only 5 fF, and during the flat power-up the class meters swung by 0.4 to 1.1 nA from one time point to the next at ff_hot. The ramps used for the fit stayed clean, but the WTA balance takes the largest class current over the whole run. One lvt diode of the driver's input size on each output cut the swing about tenfold.
