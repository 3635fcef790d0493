MELVA class 0 cell of the bump array across the first sensor

.param vfw=1.28
.param vr=0.3

* supply and bias
.include ip/bias.spice
vsupply vdd 0 {vdd}
iref iref 0 0.5u
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 600k
rs2 s2 0 600k

* sensor buffers, the first ramped across the template and back, the second held on it
vsensor1 sensor1 0 pwl(0 {vr - 0.15} 1m {vr + 0.15} 2m {vr - 0.15})
rsensor1 sensor1 x1 20k
vsensor2 sensor2 0 {vr}
rsensor2 sensor2 x2 20k

* template DAC outputs, every bump at the natural width
vdacr dacr 0 {vr}
vdacw dacw 0 {vfw}
rdacf dacw vfw 20k
rdacr0 dacr vr0 20k
rdacr1 dacr vr1 20k
rdacr2 dacr vr2 20k
rdacr3 dacr vr3 20k
rdacr4 dacr vr4 20k
rdacr5 dacr vr5 20k
rdacr6 dacr vr6 20k
rdacr7 dacr vr7 20k
rdacw0 dacw vw0 20k
rdacw1 dacw vw1 20k
rdacw2 dacw vw2 20k
rdacw3 dacw vw3 20k
rdacw4 dacw vw4 20k
rdacw5 dacw vw5 20k
rdacw6 dacw vw6 20k
rdacw7 dacw vw7 20k

xdut vdd 0 x1 x2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vbn vcn vcp ic0 ic1 ic2 ic3 bump_array

* the winner-take-all and its line drivers as the load of the class lines
.include ip/wta.spice
.include ip/outdrv.spice
vmeasout wta0 ic0 0
xwta vdd 0 wta0 ic1 ic2 ic3 w0 w1 w2 w3 vbp vcp vbn vcn wta
xdrv0 vdd 0 w0 cls0 vbp vcp vbn vcn 0 outdrv
xdrv1 vdd 0 w1 cls1 vbp vcp vbn vcn 0 outdrv
xdrv2 vdd 0 w2 cls2 vbp vcp vbn vcn 0 outdrv
xdrv3 vdd 0 w3 cls3 vbp vcp vbn vcn 0 outdrv
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p

* a copy of a class sink into a bump input diode, for the input current
.include benches/bump_fixture.spice
xsink sinkd vbn vcn class_sink
vmeasin sinkload sinkd 0
xsinkload sinkload vdd vcp next_stage

* a slow ramp rather than a dc sweep, which falls back to gmin stepping at every point in hspice compatibility mode
* the correlator gates lag the ramp by about 3 us, so the crossings of both directions are averaged
.control
set num_threads=1
tran 2u 2m
let peak = vecmax(i(vmeasout))
let level = 0.6065 * peak
meas tran rising max_at i(vmeasout) to=1m
meas tran falling max_at i(vmeasout) from=1m
meas tran left_up find v(x1) when i(vmeasout)=$&level rise=last to=$&rising
meas tran right_up find v(x1) when i(vmeasout)=$&level fall=1 from=$&rising
meas tran right_down find v(x1) when i(vmeasout)=$&level rise=last from=1m to=$&falling
meas tran left_down find v(x1) when i(vmeasout)=$&level fall=1 from=$&falling
meas tran input find i(vmeasin) at=$&rising
let peak_na = peak * 1e9
let offset_mv = ((left_up + right_up + left_down + right_down) / 4 - @vdacr[dc]) * 1000
let width_mv = (right_up - left_up + right_down - left_down) / 4 * 1000
let class_gain = peak / input
print peak_na offset_mv width_mv class_gain
.endc
.end
