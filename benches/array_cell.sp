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

* sensor buffers, the first ramped across the template, the second held on it
vsensor1 sensor1 0 pwl(0 {vr - 0.15} 300m {vr + 0.15})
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

* a transient ramp rather than a dc sweep, which ngspice solves afresh at every point under hspice compatibility
* and then takes gmin stepping at almost every point
* a corner every 5 mV and 5 ms makes every sample a solved point that follows the last, and at 1 V/s the
* correlator gates lag by a few uV, so one direction is enough
.control
set num_threads=1
let steps = 60
let corners = vector(2 * (steps + 1))
let n = 0
while n <= steps
  let corners[2 * n] = n * 5m
  let corners[2 * n + 1] = @vdacr[dc] - 0.15 + n * 5m
  let n = n + 1
end
alter @vsensor1[pwl] = corners
save v(x1) i(vmeasout) i(vmeasin)
tran 5m 300m 0 5m
let peak = vecmax(i(vmeasout))
let level = 0.6065 * peak
meas tran summit max_at i(vmeasout)
meas tran left find v(x1) when i(vmeasout)=$&level rise=last to=$&summit
meas tran right find v(x1) when i(vmeasout)=$&level fall=1 from=$&summit
meas tran input find i(vmeasin) at=$&summit
let peak_na = peak * 1e9
let offset_mv = ((left + right) / 2 - @vdacr[dc]) * 1000
let width_mv = (right - left) / 2 * 1000
let class_gain = peak / input
print peak_na offset_mv width_mv class_gain
rusage time
.endc
.end
