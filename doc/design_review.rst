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
     - ``model_agreement`` (not built yet, listed in the pending list)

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
     - ``model_fit`` (model not built yet, listed in the pending list)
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

Status as landed
----------------

The covering runs below are from one ``signoff run signoff/melva.toml`` on the schematic of every block, at tt, ss_cold and ff_hot. The bump array is not drawn and the model is not built, so the cases that name them are open on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Case
     - Result
   * - DR-1
     - ``agree40`` 95 % and ``step`` 46.0 us at ss_cold; the class nodes sit at 0.61 V or more at every corner (``wtastep``).
   * - DR-2
     - iref_headroom met, 0.61 V at ss_cold.
   * - DR-3, DR-6
     - Natural width 50.6 mV and widest width 92.1 mV at tt; ``bump_offset`` 2.41 mV sigma over 30 samples at tt, on the schematic. The mapping test refuses templates outside the measured range.
   * - DR-4
     - Peak gain 0.986 to 1.031 over the legal ranges at every corner, spread 0.026 %.
   * - DR-5
     - Trained widths 57.1 to 68.3 mV inside 55.7 to 82.9 mV; float accuracy 72.7 %.
   * - DR-7, S-2, R2-1
     - ``settle`` met at every corner (worst 46.0 us at ss_cold). The two closest calls (1 % lead) do not settle on the float class within 100 us at any corner and are reported as tie_settle_us.
   * - DR-8
     - wta_overshoot 0.55 % at most.
   * - DR-9, R2-7
     - Open: the model is not built.
   * - S-1, R2-3
     - One line high at every held point in 10 mismatch samples at tt (``onehot``); no time with two lines high in the near ties at any corner (``wtastep``).
   * - S-3, R2-9
     - vfw = 1.28 V from the template source; the width law at ss_cold and ff_hot spans 48.6 to 55.2 mV natural and 91.8 to 93.9 mV widest.
   * - R2-2
     - The core has no clamp. Its cascoded copies keep the vote nodes light, and the 1.36 nA close call resolves in 9.7 us at ss_cold (wta_close_call row).
   * - R2-4
     - lvt w diode; 636 mV of drain voltage at ss_cold (wta_headroom row).
   * - R2-5, R2-10
     - Gain 2; 4.02 uW in all at tt.
   * - R2-8
     - Grouping in the netlist as described; the common-centroid layout is open with the bump array.
   * - R2-6
     - The half tails were later made smaller for speed (about 3 % sigma each); the offset row still holds at 2.41 mV.
   * - R2-11
     - Far points are the two clearest corners of the plane.
