MELVA bump peak-position offset referred to the sensor node
.include ip/melva.spice
.include ip/bump_array.spice
.include benches/templates.spice
.include benches/offset_seq.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
iref iref 0 pwl(0 0 10u 0.5u)
xtemplates vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi templates
xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi cls0 cls1 cls2 cls3 fault melva
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p
cfault fault 0 5p

* a slow ramp up and down rather than a dc sweep, which needs gmin stepping at almost every point
.tran 0.5u 800u

.control
run
* the class current peaks where its WTA input diode voltage is lowest
meas tran lowest_up min v(probe) from=200u to=500u
meas tran lowest_down min v(probe) from=500u to=800u
let level_up = lowest_up + 0.010
let level_down = lowest_down + 0.010
meas tran left_up find v(sensor) when v(probe)=$&level_up fall=1 from=200u to=500u
meas tran right_up find v(sensor) when v(probe)=$&level_up rise=1 from=200u to=500u
meas tran right_down find v(sensor) when v(probe)=$&level_down fall=1 from=500u to=800u
meas tran left_down find v(sensor) when v(probe)=$&level_down rise=1 from=500u to=800u
meas tran template find v(mean) at=500u

* the two ramps lag in opposite directions, so their mean cancels the lag
let peak_up = (left_up + right_up) / 2
let peak_down = (left_down + right_down) / 2
let lag_mv = (peak_up - peak_down) / 2 * 1000
let offset_mv = ((peak_up + peak_down) / 2 - template) * 1000
print lag_mv offset_mv
.endc
