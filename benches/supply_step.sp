MELVA outputs through supply steps between 1.62 and 1.98 V
.include ip/melva.spice
.include ip/bump_array.spice
.include benches/supply_step_seq.spice

* off-chip 0.5 uA reference, enabled with the supply
iref iref 0 pwl(0 0 10u 0.5u)

.include benches/board.spice

xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi cls0 cls1 cls2 cls3 fault melva

.tran 0.2u {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt v(cls0) v(cls1) v(cls2) v(cls3) v(fault) v(vdd)
rusage time
.endc
