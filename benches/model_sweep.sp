MELVA class-cell sweeps for the model, bias, buffers, bump array and wta with every class current metered
.include ip/bias.spice
.include ip/buffer.spice
.include ip/bump_array.spice
.include ip/bump.spice
.include ip/wta.spice
.include benches/templates.spice

* supply, reference and resistive sensors, as in the application
vsupply vdd 0 pwl(0 0 10u {vdd})
iref iref 0 pwl(0 0 10u 0.5u)
bsensor1 s1 0 i=v(s1)/v(r1ctl)
bsensor2 s2 0 i=v(s2)/v(r2ctl)
csensor1 s1 0 2p
csensor2 s2 0 2p

* the width pins come from the template DAC, the mean pins from the sequence, which moves the
* mean of the bump that is not swept onto the held sensor so that it sits on its peak
xtemplates unused0 unused1 unused2 unused3 unused4 unused5 unused6 unused7
+ vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi templates
rdac_vr0 dac_vr0 vr0 20k
rdac_vr1 dac_vr1 vr1 20k
rdac_vr2 dac_vr2 vr2 20k
rdac_vr3 dac_vr3 vr3 20k
rdac_vr4 dac_vr4 vr4 20k
rdac_vr5 dac_vr5 vr5 20k
rdac_vr6 dac_vr6 vr6 20k
rdac_vr7 dac_vr7 vr7 20k
cdac_vr0 vr0 0 1p
cdac_vr1 vr1 0 1p
cdac_vr2 vr2 0 1p
cdac_vr3 vr3 0 1p
cdac_vr4 vr4 0 1p
cdac_vr5 vr5 0 1p
cdac_vr6 vr6 0 1p
cdac_vr7 vr7 0 1p

* the class chain of ip/melva.spice up to the wta's input mirrors, with a meter on each class node
* the line drivers, the window and the hold are left out, because their line edges set the time step and only
* their gates hang on the rails, and model_held.sp runs the whole circuit at the held point for comparison
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
xbuf1 vdd 0 vbp s1 x1 x1 vhi buffer
xbuf2 vdd 0 vbp s2 x2 x2 vhi buffer
xarray vdd 0 x1 x2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vbn vcn vcp
+ ic0 ic1 ic2 ic3 bump_array
vmeas0 ic0 wta0 0
vmeas1 ic1 wta1 0
vmeas2 ic2 wta2 0
vmeas3 ic3 wta3 0
xwta vdd 0 wta0 wta1 wta2 wta3 w0 w1 w2 w3 vbp vcp vbn vcn wta
cwire_ic0 ic0 0 15f
cwire_ic1 ic1 0 15f
cwire_ic2 ic2 0 15f
cwire_ic3 ic3 0 15f
* each wta output sinks into a diode of the drivers' input size, eight lvt units of w=2 l=4 in one device, because an
* output left open rings from step to step and puts its edges on the class meters
xdriver0 w0 w0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver1 w1 w1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver2 w2 w2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriver3 w3 w3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwire_w0 w0 0 5f
cwire_w1 w1 0 5f
cwire_w2 w2 0 5f
cwire_w3 w3 0 5f
cwire_vbp vbp 0 30f
cwire_vcp vcp 0 30f
cwire_vbn vbn 0 30f
cwire_vcn vcn 0 30f

.save v(s1) v(s2) v(r1ctl) v(r2ctl) v(vr0) v(vr1) v(vr2) v(vr3) v(vr4) v(vr5) v(vr6) v(vr7)
+ i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
.tran 0.5u {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata model_sweep.txt v(s1) v(s2) v(r1ctl) v(r2ctl) v(vr0) v(vr1) v(vr2) v(vr3) v(vr4) v(vr5) v(vr6) v(vr7)
+ i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
rusage time
.endc
.end
