MELVA bump width at its natural setting and at the widest template

.param vfw=1.28
.param vrwide=0.25
.param vwwide=1.48

vsupply vdd 0 {vdd}
iref iref 0 0.5u
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 600k
rs2 s2 0 600k

* sensor and template DAC outputs
vcenter center 0 0.3
vsweep sensor center pwl(0 -0.15 300m 0.15)
rsensor sensor vin 20k
csensor vin 0 1p
vdacr dacr 0 0.3
rdacr dacr vr 20k
cdacr vr 0 1p
vdacw dacw 0 {vfw}
rdacw dacw vw 20k
cdacw vw 0 1p
vdacf dacf 0 {vfw}
rdacf dacf vfw 20k
cdacf vfw 0 1p

xdut vdd 0 vin vr vw vfw iin iout vcp bump

* the widest template's pins, read by the control section
vwidemean widemean 0 {vrwide}
rwidemean widemean 0 1meg
vwidewell widewell 0 {vwwide}
rwidewell widewell 0 1meg

* class sink and next stage, as in the bump array
.include benches/bump_fixture.spice
xsink sinkd vbn vcn class_sink
vmeasin iin sinkd 0
vmeasout load iout 0
xnext load vdd vcp next_stage

.control
set num_threads=1

* natural width at 300 mV, then the widest template at its own mean
* each ramp runs 150 mV either side with a corner every 10 mV and 10 ms, one on the mean, and linearize keeps the
* corners; a dc sweep under hspice compatibility is solved afresh at every point and falls back on gmin stepping
let steps = 30
let corners = vector(2 * (steps + 1))
let n = 0
while n <= steps
  let corners[2 * n] = n * 10m
  let corners[2 * n + 1] = -0.15 + n * 10m
  let n = n + 1
end
alter @vsweep[pwl] = corners
save v(sensor) i(vmeasout)

tran 10m 300m 0 10m
linearize
let out = i(vmeasout)
let level = 0.6065 * vecmax(out)
meas tran left find v(sensor) when i(vmeasout)=$&level rise=1
meas tran right find v(sensor) when i(vmeasout)=$&level fall=1
let natural_mv = (right - left) / 2 * 1000
let natural_mean_mv = (right + left) / 2 * 1000
print natural_mv natural_mean_mv
destroy all

let vr_wide = @vwidemean[dc]
let vw_wide = @vwidewell[dc]
alter vdacr dc = $&vr_wide
alter vdacw dc = $&vw_wide
alter vcenter dc = $&vr_wide
tran 10m 300m 0 10m
linearize
let out = i(vmeasout)
let level = 0.6065 * vecmax(out)
meas tran left find v(sensor) when i(vmeasout)=$&level rise=1
meas tran right find v(sensor) when i(vmeasout)=$&level fall=1
let wide_mv = (right - left) / 2 * 1000
let wide_mean_mv = (right + left) / 2 * 1000
print wide_mv wide_mean_mv
rusage time
.endc
.end
