Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases by hand and reported only faults that they could show. A second set of cases came from a later reading of the plan, and the changes made for them were reviewed again in the same way before work on them started. Severity is high where a row of the MELVA specification would fail, medium where a margin or a check would be lost, and low otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - A Lazzaro WTA that takes the class sinks directly puts its input two pfet_01v8 gate drops below vdd, about -0.26 V at ss_cold, so no winner forms.
     - high
     - A PMOS diode at each class input mirrors the current into an NMOS Lazzaro core, which holds the class nodes near 0.75 V.
     - ``agree40`` and ``step`` at ss_cold, ``wtastep`` (ic_v_min at every corner)
   * - DR-2
     - A stacked PMOS cascode reference leaves the iref node at -0.28 V at ss_cold, where the off-chip sink has no compliance.
     - high
     - Low-voltage cascode reference with the cascode gate from its own branch; no branch stacks two pfet_01v8 gate drops.
     - ``bias``, project row iref_headroom (iref_v at least 0.5 V) at every corner
   * - DR-3
     - The input-pair device sets both the offset row and the width range. An lvt pair of 7.6 um² gives 6.6 mV against 6 mV.
     - high
     - pfet_01v8 pair, legal well window stated from ss_cold, and ``widthlaw`` prints the reachable range before templates are made.
     - ``widthlaw`` (sigma_nat, sigma_max), ``bump_offset``, the pin-mapping test that refuses a template outside the measured range
   * - DR-4
     - A width control that moves the peak gain moves the class heights and costs agreement at tt.
     - high
     - Peak gain 0.9 to 1.1 and within 3 % of its mean over the legal vw and vr ranges at each corner.
     - ``widthlaw``, project row gain_spread, ``agreement_tt``
   * - DR-5
     - Trained widths below the natural bump width cannot be made, and the old accuracy window could not be reached with reachable widths.
     - medium
     - The training recipe follows the measured width range, with a float accuracy of 70 to 85 %.
     - the training test on the generated data sets
   * - DR-6
     - Widening lowers the slope of the pair, so offset grows with template width, and the bench swept one arbitrary cell.
     - high
     - The offset budget is set at the widest template, and ``offset`` sweeps the cell with the widest template on its own sensor.
     - ``bump_offset`` (30 samples)
   * - DR-7
     - Steps between class means end at full current, the fastest case, while low-current end points need about 80 us at ss_cold.
     - high
     - ``step`` adds steps onto the three lowest-current points of the 40-point set with a 100 us window, and ``agree40`` holds each point 150 us in an order that changes class at every point.
     - ``settle``, ``agreement_corners``
   * - DR-8
     - The Lazzaro winner loop has about 31 degrees of phase margin when the bias equals the class current.
     - medium
     - WTA bias of at least 1.5 times the largest class current, and a WTA step bench.
     - ``wtastep``, project row wta_overshoot (at most 25 %) at every corner
   * - DR-9
     - WTA mismatch at the seed paper's device size is about 11 % of class current, and a model that draws mismatch from the array alone reports the budget, not the circuit.
     - high
     - WTA devices sized for a height error of 5 % or less, and the model draws offsets, heights and the excitation ratio from seeded mismatch runs of the whole circuit.
     - ``model_agreement``

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S-1
     - The Lazzaro core sinks its bias through the w pins, but each w was fed only by a 20 nA PMOS threshold. The common node then falls until a runner-up carries the rest, and with mismatch two lines go high far from any boundary.
     - high
     - Each w is loaded by a PMOS diode that carries the whole core bias. Its copy is compared against the threshold.
     - ``onehot`` with seeded mismatch (project rows onehot_none and onehot_many), ``wtastep`` (two_high_us)
   * - S-2
     - The settling bench ended only at class means and low-current points. A step from the runner-up's mean onto a close call charges the new winner's node with the difference current only.
     - high
     - ``step`` adds steps from the runner-up's class mean onto close calls of the 40-point set (see R2-1 for which ones gate), and the WTA clamps its loser nodes (R2-2).
     - ``settle``, ``wtastep`` (tie_settle_*)
   * - S-3
     - A fixed well at vdd moves the width by three quarters of its range between corners, and a well at the pair's source follows process, temperature and vin.
     - high
     - New pin vfw on bump, bump_array and melva, driven by the template source at one constant voltage. The differential block is a doublet whose width follows vw - vfw only.
     - ``widthlaw`` at every corner, ``agreement_corners``

Review of the changed plan
--------------------------

The doublet, the new pin, the output driver, the WTA gain, the added steps and the one-hot row were reviewed before work on them started. The reviewer read only the requirements and the changed plan and ran small single-threaded ngspice decks on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2-1
     - The three closest calls of a typical 40-point set lead by 4, 10 and 18 %, inside the class-height error, so the transistors can settle on the other class and the step never reads a correct output.
     - high
     - Close calls that lead by 25 % or more gate the settling row. The three closest calls below that are timed and printed as tie_settle_us, which gates nothing.
     - ``step`` (settle_us, tie_settle_us), sequence tests
   * - R2-2
     - At ss_cold the WTA alone takes 73 us to resolve a 0.34 nA difference, because the loser's node slews about 1.2 V on the difference current.
     - high
     - The loser nodes' swing is clamped in the WTA core, and the core is sized on close calls.
     - ``wtastep`` (tie_settle_a_us to tie_settle_c_us), ``step`` at ss_cold
   * - R2-3
     - With the core bias at 40 G nA and a fixed 20 nA threshold, a 1 % tie holds two lines high for about 200 us.
     - high
     - The winner's copy is scaled so that the threshold sits at about half of it.
     - ``wtastep`` (two_high_us), ``onehot``
   * - R2-4
     - A pfet_01v8 diode at w over the NMOS gate drop of the common node leaves the winner's common-node device 43 mV of drain voltage at ss_cold.
     - medium
     - pfet_01v8_lvt for the w diode and its copy, or a scaled copy, with w minus the common node printed.
     - ``wtastep`` (t2_vds_mv at every corner)
   * - R2-5
     - An input-mirror gain above 4 buys no speed on close calls and costs headroom and power.
     - medium
     - Gain of 4 or less.
     - ``wtastep``, ``power``
   * - R2-6
     - Half-tail mismatch shifts the doublet's peak by about 64 mV times the relative mismatch at the widest template, which was outside the offset budget.
     - medium
     - Half tails sized for 1.7 % or less, and the term added to the offset budget.
     - ``bump_offset``
   * - R2-7
     - One bump shape scaled by a width cannot fit the doublet, whose top flattens as it widens (up to 12.7 % of peak error on a class cell).
     - medium
     - The model uses the doublet's own closed form, two shifted logistic curves, fitted per bump and corner.
     - ``model_fit``
   * - R2-8
     - Pair A's vin and vr devices sit in wells at different potentials, so they cannot be interdigitated in one well.
     - medium
     - The vw well holds pair A's vin device and pair B's vr device, which form an input pair in its own well driven by the width voltage. The fixed well holds the other two. The doublet's offset is the mean of the two within-well differences, so common centroid inside each well cancels gradients.
     - ``bump_offset``, layout and LVS of the bump array (not drawn yet)
   * - R2-9
     - The pair's source rises about 0.2 V per volt of the lower well, and the position of vfw sets the tail's headroom.
     - low
     - vfw at the bottom of the legal window, computed at ss_cold.
     - ``widthlaw`` at ss_cold, ``bump`` operating point
   * - R2-10
     - The WTA and driver power line assumed a gain of 1.
     - low
     - Scaled copy, and the budget restated from the ``power`` run.
     - ``power_tt``
   * - R2-11
     - Points between clusters are near ties, not far points, and the one-hot row costs CPU time.
     - low
     - The far points are the two corners of the sensor plane where the winner leads by most, and the row runs 10 samples at tt.
     - ``onehot``, CI time

Reading of the landed circuit
-----------------------------

After the first landing the circuit was read block by block and its step waveforms were probed at tt. A fresh reviewer then read the requirements, the landed design and the plans for the corners, the layout and the model. R3-7 and R3-8 belong to the model and stay open with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3-1
     - ``settle`` was 46.0 us at ss_cold and 42.7 us at tt against 50 us. The time is node capacitance over current along the chain (sensor and buffer, the second bump's input, the WTA class nodes, the WTA and the driver), not the WTA at the slow corner.
     - high
     - Each first-bump sink carries 40 nA rather than 20 nA. The WTA input mirror is gain 1 with a w=4 l=4 diode and one copy. The bump's NMOS loads and correlator units have a quarter of their gate area at a higher W/L, and the pair units are l=0.5 to hold the natural width at the higher current.
     - ``settle`` at every corner on the extracted array, ``power_tt``, ``bump_offset``, ``make budget``
   * - R3-2
     - Close calls under a 25 % lead started from the runner-up's mean, and the two 1 % steps kept the runner-up's line high at every corner, so timing them on whichever line wins would read 0 us.
     - high
     - Those steps start from the mean of a third class and are timed to a settled one-hot output on either line of the pair. Every step gates ``settle``.
     - ``settle``, a sequence test that rejects a close call starting on either class of its pair, measurement tests
   * - R3-3
     - ``widthlaw`` preset its crossings to 0, so a missed crossing gave a wrong width with no error.
     - medium
     - The peak position is found first and each crossing is looked for on its own side of it, with no preset. A missed crossing or a peak at the sweep's edge fails a measure that later lines use, which voids the run.
     - ``widthlaw``, ``bump``, the measurement test of a peak at the sweep's edge
   * - R3-4
     - ``widthlaw`` and ``bump`` loaded the bump with six w=2 l=8 units, not the next stage's w=1 l=4 input diode.
     - low
     - One include holds the array's 40 nA class sink and the next bump's input diode, and both testbenches use it.
     - ``widthlaw``, ``bump``
   * - R3-5
     - The buffer follows 2.3 to 2.6 mV high at 150 mV at every corner, which shifts every template at the low end by the same amount.
     - medium
     - Kept. An lvt mirror that lowers the diode-side drain voltage made the error larger (3.4 mV at tt), so the error is shown in ``make budget`` instead, as its cost in float agreement over the 2,000-point set.
     - ``make budget`` (follower error and its agreement)
   * - R3-6
     - The speed-up lowers the class nodes by about 22 mV per doubling of current, and only a stretch row from an ideal-source testbench watched them.
     - medium
     - Binding project row ``class_node_headroom`` on the lowest class node in ``step`` at every corner, at least 0.2 V, which is the correlator's measured saturation edge (at most 0.15 V) plus 50 mV. ``wtastep`` drives fractions of the measured class peak.
     - ``class_node_headroom``, ``correlator_edge``, ``wtastep``
   * - R3-7
     - Halving one class height costs only 3 to 6 points of model agreement and would not be caught by the 92 % row.
     - medium
     - The second circuit fault is chosen with the model, at least 5 points below the bar.
     - ``faults`` (``excitation2_short``)
   * - R3-8
     - Eight cell sweeps and eight offset ramps a seed would take about half an hour a corner in the model testbench.
     - medium
     - Two ramps a seed with every class line loaded, pooled offsets, about 8 minutes a corner.
     - ``model``

Review of the speed changes
---------------------------

The array current, the gain-1 mirror, the new close-call steps, the headroom row, the testbench loads and the extracted array were reviewed before the work on them was kept. The reviewer read only the requirements and the changed plan and ran small single-threaded ngspice decks of its own on the kit's models, with bias rails of its own choosing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R4-1
     - At an exact tie the core bias splits evenly, each w carries about 34 nA against the 41 to 45 nA turnover of the output driver, and no line goes high. A lead under about 0.5 % resolves in more than 30 us, and mismatch can put a 1 % lead of the float classifier inside that band.
     - high
     - None yet. Both 1 % close calls of the 40-point set settle on a line of their pair within the settling row at every corner on the nominal circuit. A tie-break by positive feedback was measured by the reviewer to hold a winner by up to 21 % at 10 nA, which would cost agreement on the class-changing order of ``agree40``, so it was not added. The model will count points that fall in the dead band.
     - ``settle``, ``wtastep`` (near ties), ``model_agreement`` (open)
   * - R4-2
     - A w=4 l=2 gain-1 mirror gives 5.2 % class-height sigma at tt and 5.6 % at ss_cold, against the 5 % target.
     - medium
     - Diode and copy are w=4 l=4, about 4 % at ss_cold. The step time barely changed (25.6 to 25.7 us at ss_cold on the schematic).
     - ``make budget`` (class height), ``settle``
   * - R4-3
     - ``agree40`` at tt sits exactly at its 95 % limit, and the templates had not been regenerated for the new bump.
     - medium
     - The width law and templates were regenerated for the final bump, and ``agree40`` was run on the extracted array.
     - ``agreement_tt``, ``agreement_corners``
   * - R4-4
     - The second bump of a class drives the WTA diode, not a bump input diode, in the real circuit.
     - low
     - None. The correlator's output conductance turns the 50 mV difference in drain voltage into about 0.25 % of gain, and the extracted array's own testbench ``array_cell`` drives the WTA and its drivers.
     - ``class_gain`` in the bump array's configuration
   * - R4-5
     - The plan's power table and class-node level were out of date.
     - low
     - Restated from the ``power`` and ``step`` runs in the README.
     - ``power_tt``, ``class_node_headroom``
   * - R4-6
     - No maximum time step is fixed for the long runs, and at 20 ns three corners of ``agree40`` would take about 45 minutes.
     - low
     - The system testbenches give a 0.5 us step to ``.tran``, which ngspice also takes as the largest time step, and the CI time of the whole sign-off is recorded at each landing.
     - CI wall time

Review of the signed-off circuit for states beyond the held point
------------------------------------------------------------------

The signed-off circuit was read block by block, run on a fresh clone and probed outside its normal state: at power-up, with a sensor opened or shorted, through supply steps and in the winner-take-all's dead band. A fresh reviewer then read the requirements, the plan for defined outputs and the landed circuit, and each of its cases was checked against the netlists and testbenches before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R5-1
     - Training refused four other seeds of its own cluster recipe (777, 2718, 9001, 31337), because one trained width fell 0.2 to 4.6 mV under the reachable 56.5 mV.
     - medium
     - Each trained width is bounded to the reachable range of the measured width law, and training prints the float accuracy that the bound costs (between -0.35 and +0.15 % for those seeds). The committed data set did not change.
     - a pytest that trains those four seeds, ``make templates-check``
   * - R5-2
     - ``make classify R1=600k R2=400k`` on a fresh clone stopped with "No module named scipy", because only the CI script made the Python environment.
     - medium
     - The Makefile makes ``build/venv`` from ``requirements.txt`` on first use.
     - ``make classify`` on a fresh clone with an empty HOME, ``.ci/run``
   * - R5-3
     - After a 10 us supply ramp all four class lines were high together, and two or more until 54 us at tt.
     - high
     - The hold block keeps every line low until its supply detector has tripped and its power-up and class timers have run out. The class-line drivers end in a NOR with inhibit.
     - ``powerup_quiet``, ``powerup_time`` at every corner
   * - R5-4
     - Sensor 1 opened (1 GOhm) or shorted (1 kOhm) with sensor 2 at class 0's mean left class 0's line high and steady.
     - high
     - Window comparators on s1 and s2 against vlo and vhi raise the fault line and inhibit every class line.
     - ``fault_open``, ``fault_short``, ``fault_window`` at every corner
   * - R5-5
     - The model decided by a plain argmax and so counted points inside the winner-take-all's dead band as hits.
     - medium
     - The ``dead_band`` testbench measures the band at each corner, the model testbench runs the same deck in its own runs, and the model counts a point whose drawn lead falls below the band as a miss.
     - ``dead_band``, ``model_agreement``
   * - R5-6
     - A sensor returning after an open showed the class that the broken one held, and the buffer output slewed back from near vdd, so the new class came late.
     - high
     - A class timer restarted by every return keeps the class lines low until the chain has settled, and each buffer has a clamp device on vhi beside its input pair, which holds its output near 0.7 to 0.9 V during an open.
     - ``fault_clear`` (1 ms open onto the settling testbench's low-current points), ``fault_return``, ``buffer_pm``, ``bump_offset``
   * - R5-7
     - A delay alone expires before a 1 ms ramp is in range, a winner detector never fires with a broken sensor, and a short supply cut leaves a delay capacitor charged.
     - high
     - A supply detector starts the power-up timer, both timer capacitors are discharged while it reads low, and the release is gated by it, so stored charge alone releases nothing. The class lines are released by a timer rather than a winner detector (R6-1).
     - ``powerup_quiet``, ``powerup_time`` (10 us and 1 ms ramps, a 20 us cut, sensor 1 open and shorted), ``supply_step``
   * - R5-8
     - The extended one-hot row could not fail, because its held points stayed inside the window and the lines were sampled only at the end of each window.
     - medium
     - ``onehot`` adds an open and a short with their returns, and every testbench with events judges all five lines at every time point, with overlaps shorter than 1 us (a driver's transition) not counted.
     - ``onehot_many``, ``onehot_stray`` (10 mismatch samples), ``fault_onehot``, ``fault_stray``
   * - R5-9
     - The configuration's scripts took the first python3 on PATH, and ``make classify`` did not build the layout that the configuration simulates.
     - medium
     - Every recipe runs with ``build/venv/bin`` first on PATH, and ``classify``, ``bump`` and ``model`` depend on the environment and on ``layout``. The CI script keeps no Python environment of its own.
     - ``make classify`` on a fresh clone, ``.ci/run``

Review of the changed plan for defined outputs
----------------------------------------------

The plan that released the class lines by a class timer instead of a winner detector, and left the buffer clamp out of its first cut, was reviewed before work on the hold started. The reviewer read only the requirements and the changed plan and ran small single-threaded ngspice decks of its own on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R6-1
     - A class timer window of 30 to 42 us did not fit at either end. A return to 900 kOhm at ff_hot crosses vhi 7.2 us after the return, which leaves under 1 us of the 50 us at 42 us, and the slowest end points settle in more than the 18.8 to 23.0 us measured on class means. An inverter threshold moves by a ratio of 1.22 over the corners.
     - high
     - The buffer clamp was added, the return was measured onto the low-current end points at every corner, and the class timer compares its capacitor with device thresholds rather than an inverter's, which holds it at about 33 us at every corner.
     - ``fault_clear``, ``fault_return`` at every corner
   * - R6-2
     - A fault line driven straight from the window rises before the class line has fallen, so both are high for a few nanoseconds.
     - high
     - The fault line is taken from the inhibit net after the class drivers' inhibit has been asserted.
     - ``fault_onehot``, ``onehot_many``. These rows count overlaps of 1 us or more, so they do not show the few-nanosecond overlap at the pins, which remains.
   * - R6-3
     - A MIM timer capacitor keeps 0.36 to 0.42 V through a 20 us cut to 0 V, which ends the next hold early, and inhibit read from it would let the lines follow the supply for about 1.8 us.
     - medium
     - Both timer capacitors are discharged while the supply detector reads low, and every release is gated by the detector. Lines are judged against half the supply at each moment from 0.5 V of supply.
     - ``powerup_quiet`` and ``powerup_time`` with the 20 us cut
   * - R6-4
     - The low test point of the window row, 110 mV, sits 10 mV outside vlo, about 2.5 times the comparator's offset sigma with the excitation mismatch added.
     - medium
     - The test points stay as the plan gives them (220 kOhm and 1.1 MOhm). The pairs are 24 um2 and the mirrors 12 um2, for an offset sigma of 2.4 to 2.6 mV by hand from the kit's mismatch constants. No mismatch run of the window edges was made, because a 30-sample run of the window testbench costs about 30 minutes of CPU.
     - ``fault_window`` (nominal, every corner), ``window_edge_low`` and ``window_edge_high`` (reported)
   * - R6-5
     - The dead-band row's bar was to be set after its run, and the row had no result when no lead settled.
     - medium
     - The bar is 1 % of the class peak, set before the run because the 40-point set holds two points that lead by 1 % and the settling testbench must resolve them. The testbench fails when no lead in its list settles.
     - ``dead_band``
   * - R6-6
     - The power claim left out the window pins, which would draw 1.8 uW if they were made by 0.5 uA into resistors from MELVA's supply.
     - low
     - None needed. vlo and vhi drive gates only and come from the template source like the other template pins, so no current flows from MELVA's supply into them.
     - ``power_tt``

Review of the circuit with defined outputs and of the run-cost plan
-------------------------------------------------------------------

The circuit with the window, the hold and the fault line was run on a fresh clone, its run folders were timed, and it was probed through supply events and reseeded data sets outside its testbenches. A fresh reviewer then read the requirements, the run-cost and supply-event plan and the landed circuit, and ran small single-threaded decks of its own. Each of its cases was checked against the netlists and run folders.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R7-1
     - ``.ci/run`` took 58 to 93 minutes on 8 cores (400 CPU-minutes), two to three times the 30 minutes of the MELVA specification, Sign-off. reltol cannot be loosened, because at 1e-3 the settling testbench's close call 12 took 94 us instead of 13 us at tt.
     - high
     - Every window is sized to its row (60 us settling windows, 1.2 times the 50 us bar, and 370 us after the supply's last pass through 1.62 V for power-up), the settling steps between class means run as one closed walk, the one-hot testbench no longer runs its transient twice, the DC sweeps became slow ramps that carry each point from the last, the offset runs on the blocks that set and load it, and the model runs as in R7-5. Every row, limit and sample count is kept.
     - a timed ``.ci/run`` on a fresh clone, the README's run-cost table (``python3 -m reports.runcost``)
   * - R7-2
     - A short supply dip well below the falling trip left two class lines following the supply together for 16 to 34 us at tt and ss_cold, and a fault pulse followed the return. The falling comparator worked on 9 to 17 pA at ss_cold.
     - high
     - The falling trip is a level comparator on the unit rails: one and a half unit sinks against three hvt pfets with five sixths of the supply on their gates, which give way at 1.15 to 1.35 V on a slow fall. A legal 1.98 to 1.62 V step sags the unit current, which only weakens the sink. ok and a unit-current monitor drive inhibit and the fault gate directly, and ok falling resets the power-up timer, so a dip that collapses the reference is caught on the return. The restart stage still clears the hold after a cut to 0 V.
     - ``supply_dip`` at every corner: dips to 1.07, 1.0, 0.8, 0.5 and 0 V, 1 us to 1 ms long, with 1 to 100 us edges (five rows); ``supply_step``; ``powerup``
   * - R7-3
     - A 5 pF line cannot follow a collapsed supply down, because it drains through its pull-up's junction. At 0.5 V at ss_cold the inhibit pull-down takes 237 us to bring it below half the supply.
     - medium
     - Lines are defined for supplies of 0.7 V and above, and the datasheet says so. The inhibit pull-downs of the line drivers and the fault line's pull-down are lvt w=4 l=0.5, and the ``ready`` testbench drops its supply to 0.7 V in 1 us: inhibit rises 0.75 to 1.17 us and the fault line falls 0.79 to 1.32 us after the supply passes 1.10 V. The power-up, supply-step and supply-dip figures judge a line only while the supply is at 0.7 V or more; the power-up figure judged from 0.5 V before, which the earlier drivers met by 4 mV at ss_cold after the 20 us cut, and the longer pull-ups leave 0.317 V on a line there (Design notes).
     - ``supply_dip`` judged from 0.7 V of supply; the ``ready`` testbench's dip to 0.7 V (reported figures)
   * - R7-4
     - The hold's 307 nA at ff_hot came from the fault line's pull-up (pfet_01v8 w=8 l=0.15, 198 nA at 1.98 V and 70 C while the line is low), and the class-line pull-ups of the same size leaked about 0.2 uA on each low line. The design note had put it on the comparator.
     - medium
     - Every output pull-up is w=22 l=0.35, which keeps the fault line's 5 pF edge at 8.8 ns at ss_cold (9.0 ns before); the hold's other lvt pull-ups are l=2 and its divider w=0.5 l=4. The ``ready`` testbench reads the hold's current with the fault line low and with it high. The design note puts the current on the pull-ups. ``power_corners`` reports the power at every corner.
     - ``hold_current`` at every corner, both fault states; ``power_corners`` (reported)
   * - R7-5
     - The run-cost plan counted wall times inflated by shared cores, and the model testbench with its fault rerun took about 128 CPU-minutes, one 11-minute run a corner.
     - high
     - CPU is counted from the simulators' own logs (``rusage time`` in every deck). The model's sweeps and seeded runs hold only the bias, buffers, array and WTA, run one at a time, and are checked against one whole-circuit run at the held point. The excitation slip is caught by ``model_excitation``, the model's agreement with the excitation ratios of a 0.5 s run of the bias block and the committed typical fit.
     - ``model``, ``model_excitation``, the ``excitation2_short`` fault, the run-cost table
   * - R7-6
     - The window edges were never run with mismatch. R6-4 left their sigma at 2.4 to 2.6 mV by hand, because a 30-sample run cost about 30 CPU-minutes.
     - medium
     - The window testbench crosses opposite edges on the two sensors at once and reads each comparator on its own node, which cut a run from 51 s to 11 s at tt. Four gating rows hold every sample's edges between the sensor range ends (150, 450 mV) and the fault row's test points (110, 550 mV).
     - ``window_low_trip``, ``window_low_clear``, ``window_high_trip``, ``window_high_clear`` (30 samples at tt)
   * - R7-7
     - The window, the hold, the buffer clamp and the inhibit were never run at the crossings.
     - medium
     - ``make crossings`` runs the ``window``, ``ready`` and ``faults`` testbenches (the clamp level and the inhibit through sensor breaks) at the five crossings with the other blocks.
     - ``make crossings``, recorded in the crossings document
   * - R7-8
     - ``model/`` held 14 files, of which three were the model.
     - low
     - The float classifier (``classifier/``), the testbench stimulus (``stimulus/``), the post-processing (``measure/``), the reports (``reports/``) and the user commands (``commands/``) have their own folders, and every script runs as a module from the project root.
     - the README's layout of the repository, pytest, every make target

Status as landed
----------------

The covering runs below are from the ``signoff run signoff/melva.toml`` and ``signoff run signoff/bump_array.toml`` that ``.ci/run`` made on a fresh clone of commit 1b16c8a, at tt, ss_cold and ff_hot, with the bump array simulated from its extracted layout and the other blocks from their schematics. The model's figures come from the Python model fitted at each corner to the ``model`` testbench's own runs in the same sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Case
     - Result
   * - DR-1
     - ``agree40`` 95 % and ``step`` 31.0 us at ss_cold. The class nodes sit at 0.59 V or more at every corner (``step``, class_node_headroom row).
   * - DR-2
     - iref_headroom met, 0.61 V at ss_cold.
   * - DR-3, DR-6
     - Natural width 51.3 mV and widest width 90.5 mV at tt. ``bump_offset`` 3.98 mV sigma over 30 samples at tt on the extracted array. The mapping test refuses templates outside the measured range.
   * - DR-4
     - Peak gain 0.997 to 1.038 over the legal ranges at every corner, spread 0.017 %.
   * - DR-5
     - Trained widths 57.1 to 68.3 mV inside 56.5 to 81.4 mV. Float accuracy 72.7 %.
   * - DR-7, S-2, R2-1, R3-2
     - ``settle`` met at every corner (31.0 us at ss_cold, 27.9 us at tt, 25.1 us at ff_hot), with every step gating, the close calls included.
   * - DR-8
     - wta_overshoot 7.0 % at most.
   * - DR-9, R2-7, R3-7, R3-8
     - The model fits the doublet's closed form per bump and corner, with the largest class-current error 3.24 % of peak at ss_cold (``model_fit``). It draws offsets, class heights, WTA balances and excitation ratios from four seeded whole-circuit runs at each corner and agrees 97.40 % at ff_hot, its worst corner (``model_agreement``). Its mismatch comes from seeded runs of the bias, buffers, array and WTA. Sensor 2's excitation built from 44 of 50 units is caught by ``model_excitation`` at every corner. One corner costs about 3.4 CPU-minutes.
   * - S-1, R2-3
     - One line high at every held point in 10 mismatch samples at tt (``onehot``). No time with two lines high in the near ties at any corner (``wtastep``).
   * - S-3, R2-9
     - vfw = 1.28 V from the template source. The width law spans 49.5 to 55.6 mV natural and 89.9 to 92.9 mV widest over the corners.
   * - R2-2
     - The core has no clamp. The close call of 6.8 % of the class peak resolves in 7.2 us at ss_cold (wta_close_call row).
   * - R2-4
     - lvt w diode, 635 mV of drain voltage at ss_cold (wta_headroom row).
   * - R2-5, R2-10, R3-1
     - Gain 1 with a 40 nA class peak, 4.61 uW in all at tt with the window and the hold.
   * - R2-8
     - Each doublet well is drawn in common centroid with dummies, and the array passes DRC and LVS in its own configuration.
   * - R2-6
     - The half tails match to about 3 % sigma each. The offset row holds at 3.98 mV.
   * - R2-11
     - Far points are the two clearest corners of the plane.
   * - R3-3, R3-4, R3-5, R3-6
     - As in their rows above. ``make budget`` shows the follower error's cost, 0.7 to 0.8 % of float agreement.
   * - R4-1, R5-5
     - ``dead_band`` 0.25 % of peak at every corner, under its 1 % bar. The model reads it and leaves 2 to 3 of the 2,000 points without a class, and agrees 97.45 % at tt.
   * - R5-1
     - Training bounds each width to 56.5 to 81.4 mV; the four other seeds train, at -0.35 to +0.15 % of float accuracy (pytest). ``make templates-check`` passes and the committed data set is unchanged.
   * - R5-2, R5-9
     - The Makefile makes ``build/venv`` on first use and puts it first on PATH; the CI script calls ``make test`` alone.
   * - R5-3, R5-7, R6-3
     - ``powerup_quiet`` 0 lines at every corner and case (10 us and 1 ms ramps, 20 us cut, sensor 1 open or shorted), ``powerup_time`` 202 us at most (ss_cold, 10 us ramp). ``supply_step`` 0 changes at every corner.
   * - R5-4, R6-4
     - ``fault_open`` 2.09 us and ``fault_short`` 2.37 us at most, ``fault_window`` 0 wrong holds at every corner. Window edges 118.8 to 119.1 mV and 480.9 to 481.2 mV, nominal.
   * - R5-6, R6-1
     - ``fault_return`` 40.3 us and ``fault_clear`` 38.6 us at most (ss_cold), with no stray line. The class timer reads 32.2 to 33.4 us.
   * - R5-8, R6-2
     - ``fault_onehot`` at most 1 line for 1 us or longer, ``fault_stray`` 0 at every corner, ``onehot_stray`` 0 and ``onehot_many`` 1 in all 10 samples at tt. These rows count overlaps of 1 us or more, so they do not show the few-nanosecond overlap at the pins at a sensor break, which remains.
   * - R6-5
     - ``dead_band`` as above, its bar set before the run.
   * - R6-6
     - ``power_tt`` 4.61 uW with the window pins driven by the template source.
   * - R4-2
     - Class height from the WTA mirror and core 3.0 to 3.4 % sigma (``make budget``).
   * - R7-1, R7-5
     - CI took 15.0 minutes and 96 CPU-minutes on 8 cores, its longest run 3.5 minutes, on commit 1b16c8a, 16.6 minutes and 124 CPU-minutes, its longest run 4.7 minutes, on commit 471a900 with the supply-dip testbench (the README's run-cost table), and 22.4 minutes and 168 CPU-minutes, its longest run 6.3 minutes, on commit b31b1ac with the same netlists and decks. Every row is met.
   * - R7-2, R7-3, R7-4
     - Met in the CI run of 471a900: every line low within 0.73 us of the supply passing 1.10 V and the held class back within 157 us, no early line, at every corner and dip case (``supply_dip``); the hold draws at most 43.2 nA (``hold_current``, ff_hot); ``supply_step`` 0 changes; ``powerup`` 200 us at worst with no early line. ``power_corners`` reads 4.14, 4.63 and 5.27 uW at ss_cold, tt and ff_hot, where it read 6.92 uW at ff_hot with the short pull-ups.
   * - R7-6
     - Every one of 30 samples at tt keeps its edges inside the bars: worst trip 113.7 and 489.2 mV, worst clear 130.2 and 466.7 mV.
   * - R7-7
     - ``make crossings`` ran the window, the hold (``ready``) and the clamp and inhibit (``faults``) at all five crossings with no miss (45 runs in all, commit 1ab22a7), and again after the hold's redesign with one ``supply_dip`` case added (50 runs, no miss, commit 0542357).
   * - R7-8
     - The folders of the README's layout of the repository; pytest passes (198).
