MELVA whole circuit at the model's held point, every block's supply and every class current metered
.include benches/templates.spice

* supply, reference and both sensors at 600k, so both nodes sit at 300 mV
vsupply vdd 0 pwl(0 0 10u {vdd})
iref iref 0 pwl(0 0 10u 0.5u)
rsensor1 s1 0 600k
rsensor2 s2 0 600k
csensor1 s1 0 2p
csensor2 s2 0 2p

* width pins from the template DAC, mean pins from the model testbench as at the start of model_sweep.sp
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

* the model testbench adds the body of ip/melva.spice, with a meter on each block's supply and each class node
* and the drivers' inhibit held low, so the winning line shows during the hold as well
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p
cline_fault fault 0 5p

.save v(s1) v(s2) i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
+ i(vsup_bias) i(vsup_buffers) i(vsup_array) i(vsup_wta) i(vsup_drivers) i(vsup_window) i(vsup_ready)
.tran 0.5u {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata model_held.txt v(s1) v(s2) i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
+ i(vsup_bias) i(vsup_buffers) i(vsup_array) i(vsup_wta) i(vsup_drivers) i(vsup_window) i(vsup_ready)
rusage time
.endc
.end
