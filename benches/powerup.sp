MELVA outputs from the start of a supply ramp
.include ip/melva.spice
.include ip/bump_array.spice
.param case=0
.include benches/powerup_seq.spice

* supply ramp, with a cut to 0 V for 20 us in the cut case
vsupply vdd 0 pwl(0 0 {tramp} {vdd} {tcut} {vdd} {tcut+1u} 0 {tcut+21u} 0 {tcut+31u} {vdd})

* off-chip 0.5 uA reference, a sink that needs about 0.1 V of compliance, so it follows the supply up
biref iref 0 i=0.5u*tanh(max(v(iref), 0)/50m)

.include benches/board.spice

xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi cls0 cls1 cls2 cls3 fault melva

.tran 0.5u {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(cls0) v(cls1) v(cls2) v(cls3) v(fault) v(vdd)
rusage time
.endc
