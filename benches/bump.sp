MELVA single bump across the sensor range

.param vfw=1.28
.param vr=0.3
.param vw={vfw}

* supply and bias
vsupply vdd 0 {vdd}
iref iref 0 0.5u
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 600k
rs2 s2 0 600k

* sensor buffer and template DAC outputs
vsensor sensor 0 pwl(0 -0.01 610m 0.6)
rsensor sensor vin 20k
csensor vin 0 1p
vdacr dacr 0 {vr}
rdacr dacr vr 20k
cdacr vr 0 1p
vdacw dacw 0 {vw}
rdacw dacw vw 20k
cdacw vw 0 1p
vdacf dacf 0 {vfw}
rdacf dacf vfw 20k
cdacf vfw 0 1p

xdut vdd 0 vin vr vw vfw iin iout vcp bump

* class sink and next stage
.include benches/bump_fixture.spice
xsink sinkd vbn vcn class_sink
vmeasin iin sinkd 0
vmeasout load iout 0
xnext load vdd vcp next_stage

* the ramp runs past the 150 to 450 mV sensor range, so both crossings of a wide bump at either end are found

.include benches/bump_measure.spice
