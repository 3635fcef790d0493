# Design notes

Failures met while designing MELVA, each with its cause and fix. Figures name the bench and corner that made them, on the schematic unless stated.

## Bias

**Excitation error of +569 % after 20 us.** The first bias testbench read the currents 20 us after the supply ramp, before the block had started. The 0.5 uA reference must slew about 5 pF of reference and excitation gates, and the 150 cascode gates then on vcp were pulled down by about 10 nA. The cascodes were cut to 10 per branch, and the testbench now runs 60 us and averages from 50 to 60 us. Start-up takes 30 to 40 us at every corner.

**BSIM fatal error at ss.** nfet_01v8 and pfet_01v8 at w = 0.42 um, l = 20 um stop the ss simulation with a parameter fatal (negative Pclm on the nfet, bin 41 on the pfet). The long devices of the cascode-rail stacks use w = 1 um (nfet) and w = 2 um (pfet) instead.

**Narrow diodes do not set a cascode rail.** Narrowing a pfet_01v8 from w = 2 to 0.6 um at l = 20 um raised its Vsg by only about 9 mV, because of the narrow-width effect. The vcp and vcn rails are set by stacks of long devices instead.

## Buffer

**Follower error of +2.2 to +2.7 mV at 150 mV (open).** At the low end of the input range the output sits 2.2 to 2.7 mV above the input (``pm`` bench, every corner, DC loop gain about 37 dB); at 450 mV the error is under 0.5 mV. The cause is the NMOS mirror's drain-voltage mismatch, with the output near 0.15 V against about 0.5 V on the diode side. Longer pair or mirror devices did not help, because drain conductance in weak inversion barely falls with L in this model. It enters the offset row as a systematic shift.
