MELVA settling after sensor steps across class boundaries
.include ip/melva.spice
.include ip/bump_array.spice
.include benches/step_seq.spice
.include benches/world.spice

xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi cls0 cls1 cls2 cls3 fault melva

.tran 0.5u {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(cls0) v(cls1) v(cls2) v(cls3) v(fault)

* lowest class node after power-up, the correlator headroom
meas tran ic0_v min v(xdut.ic0) from=200u
meas tran ic1_v min v(xdut.ic1) from=200u
meas tran ic2_v min v(xdut.ic2) from=200u
meas tran ic3_v min v(xdut.ic3) from=200u
let lows = vector(4)
let lows[0] = ic0_v
let lows[1] = ic1_v
let lows[2] = ic2_v
let lows[3] = ic3_v
let ic_min_v = vecmin(lows)
print ic_min_v
rusage time
.endc
