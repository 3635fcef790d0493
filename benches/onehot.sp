MELVA one-hot output at class means and far points
.include ip/melva.spice
.include ip/bump_array.spice
.include benches/onehot_seq.spice
.include benches/world.spice

xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi cls0 cls1 cls2 cls3 fault melva

.tran 0.5u {tstop}

* a dot .meas beside the control section makes ngspice run the transient a second time in batch mode,
* so every measurement sits in the control section and reads its times through .csparam
.csparam end0={end0}

.control
run
* an analog node beside the line count, so the mismatch samples can be told apart
meas tran winner_node_v find v(xdut.ic0) at=$&end0
set wr_singlescale
set wr_vecnames
wrdata onehot.txt v(cls0) v(cls1) v(cls2) v(cls3) v(fault)
rusage time
.endc
