MELVA bump peak-position offset referred to the sensor node
.include ip/bias.spice
.include ip/buffer.spice
.include ip/bump_array.spice
.include ip/wta.spice
.include ip/outdrv.spice
.include benches/templates.spice
.include benches/offset_seq.spice

vsupply vdd 0 {vdd}
iref iref 0 0.5u
xtemplates vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi templates

* the blocks that set the offset and load the class node, without the window and the hold
* they stand in the whole circuit's order, so that a seed draws the same mismatch for them as there
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
xbuf1 vdd 0 vbp s1 x1 x1 vhi buffer
xbuf2 vdd 0 vbp s2 x2 x2 vhi buffer
xarray vdd 0 x1 x2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vbn vcn vcp ic0 ic1 ic2 ic3 bump_array
xwta vdd 0 ic0 ic1 ic2 ic3 w0 w1 w2 w3 vbp vcp vbn vcn wta
xdrv0 vdd 0 w0 cls0 vbp vcp vbn vcn 0 outdrv
xdrv1 vdd 0 w1 cls1 vbp vcp vbn vcn 0 outdrv
xdrv2 vdd 0 w2 cls2 vbp vcp vbn vcn 0 outdrv
xdrv3 vdd 0 w3 cls3 vbp vcp vbn vcn 0 outdrv
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p

* a slow ramp with a corner at each sample stands in for a dc sweep, which ngspice solves afresh at every point
* under hspice compatibility and then takes gmin stepping at almost every point
.control
set num_threads=1
save v(probe) v(sensor) v(mean)
tran 1m 256m 0 2m

* the class current peaks where its WTA input diode voltage is lowest
meas tran lowest_up min v(probe) from=0 to=128m
meas tran lowest_down min v(probe) from=128m to=256m
let level_up = lowest_up + 0.010
let level_down = lowest_down + 0.010
meas tran left_up find v(sensor) when v(probe)=$&level_up fall=1 from=0 to=128m
meas tran right_up find v(sensor) when v(probe)=$&level_up rise=1 from=0 to=128m
meas tran right_down find v(sensor) when v(probe)=$&level_down fall=1 from=128m to=256m
meas tran left_down find v(sensor) when v(probe)=$&level_down rise=1 from=128m to=256m
meas tran template find v(mean) at=128m

* what lag is left falls out of the mean of the two directions
let peak_up = (left_up + right_up) / 2
let peak_down = (left_down + right_down) / 2
let lag_mv = (peak_up - peak_down) / 2 * 1000
let offset_mv = ((peak_up + peak_down) / 2 - template) * 1000
print lag_mv offset_mv
rusage time
.endc
.end
