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

* 20 nA input sink from two cascoded unit sinks
xsink1 sinkc vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 sinkc vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkcas1 sinkd vcn sinkc 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkcas2 sinkd vcn sinkc 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeasin iin sinkd 0

* sensor buffer and template DAC outputs
vsensor sensor 0 {vr}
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

* next stage, a copy of a bump input diode
vmeasout load iout 0
xnext1 nextc load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext2 nextc load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext3 nextc load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext4 nextc load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext5 nextc load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext6 nextc load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnextcas1 load vcp nextc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnextcas2 load vcp nextc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the sweep runs past the 150 to 450 mV sensor range, so both crossings of a wide bump at either end are found
.dc vsensor 0 0.6 5m

.include benches/bump_measure.spice
