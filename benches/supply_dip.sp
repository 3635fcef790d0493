MELVA outputs through supply dips below the falling trip
.include ip/melva.spice
.include ip/bump_array.spice
.param case=0
.include benches/supply_dip_seq.spice

* off-chip 0.5 uA reference, a sink that needs about 0.1 V of compliance, so it collapses with a deep dip
biref iref 0 i=0.5u*tanh(max(v(iref), 0)/50m)

.include benches/board.spice

xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi cls0 cls1 cls2 cls3 fault melva

.tran 0.5u {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata supply_dip.txt v(cls0) v(cls1) v(cls2) v(cls3) v(fault) v(vdd)
rusage time
.endc
