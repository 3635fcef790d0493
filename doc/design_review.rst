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
