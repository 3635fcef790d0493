MELVA class-cell sweeps for the model, whole circuit with every class current metered
.include ip/bias.spice
.include ip/buffer.spice
.include ip/bump_array.spice
.include ip/bump.spice
.include ip/wta.spice
.include ip/outdrv.spice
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

* the class chain of ip/melva.spice, with a meter on each class node and on each block's supply
vsup_bias vdd vdd_bias 0
vsup_buffers vdd vdd_buffers 0
vsup_array vdd vdd_array 0
vsup_wta vdd vdd_wta 0
vsup_drivers vdd vdd_drivers 0
vsup_window vdd vdd_window 0
vsup_ready vdd vdd_ready 0
xbias vdd_bias 0 iref s1 s2 vbp vcp vbn vcn bias
xbuf1 vdd_buffers 0 vbp s1 x1 x1 vhi buffer
xbuf2 vdd_buffers 0 vbp s2 x2 x2 vhi buffer
xarray vdd_array 0 x1 x2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vbn vcn vcp
+ ic0 ic1 ic2 ic3 bump_array
vmeas0 ic0 wta0 0
vmeas1 ic1 wta1 0
vmeas2 ic2 wta2 0
vmeas3 ic3 wta3 0
xwta vdd_wta 0 wta0 wta1 wta2 wta3 w0 w1 w2 w3 vbp vcp vbn vcn wta
xdrv0 vdd_drivers 0 w0 cls0 vbp vcp vbn vcn 0 outdrv
xdrv1 vdd_drivers 0 w1 cls1 vbp vcp vbn vcn 0 outdrv
xdrv2 vdd_drivers 0 w2 cls2 vbp vcp vbn vcn 0 outdrv
xdrv3 vdd_drivers 0 w3 cls3 vbp vcp vbn vcn 0 outdrv
* the window and the hold draw from the same rails; the drivers' inhibit stays low so the class lines show
xwindow vdd_window 0 s1 s2 vlo vhi vbp vcp vbn vcn outside window
xready vdd_ready 0 vbp vcp vbn vcn outside fault inhibit ready
cwire_outside outside 0 10f
cwire_inhibit inhibit 0 20f
cline_fault fault 0 5p
cwire_ic0 ic0 0 15f
cwire_ic1 ic1 0 15f
cwire_ic2 ic2 0 15f
cwire_ic3 ic3 0 15f
cwire_w0 w0 0 5f
cwire_w1 w1 0 5f
cwire_w2 w2 0 5f
cwire_w3 w3 0 5f
cwire_vbp vbp 0 30f
cwire_vcp vcp 0 30f
cwire_vbn vbn 0 30f
cwire_vcn vcn 0 30f
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p

.save v(s1) v(s2) v(r1ctl) v(r2ctl) v(vr0) v(vr1) v(vr2) v(vr3) v(vr4) v(vr5) v(vr6) v(vr7)
+ i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
+ i(vsup_bias) i(vsup_buffers) i(vsup_array) i(vsup_wta) i(vsup_drivers) i(vsup_window) i(vsup_ready)
.tran 0.5u {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata model_sweep.txt v(s1) v(s2) v(r1ctl) v(r2ctl) v(vr0) v(vr1) v(vr2) v(vr3) v(vr4) v(vr5) v(vr6) v(vr7)
+ i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
+ i(vsup_bias) i(vsup_buffers) i(vsup_array) i(vsup_wta) i(vsup_drivers) i(vsup_window) i(vsup_ready)
.endc
.end
