MELVA classification of one sensor pair after a step
.include ip/melva.spice
.include ip/bump_array.spice
.include benches/world.spice

.param r1=600k r2=400k r1start=900k r2start=900k
* the step waits out the power-up of about 150 us
vr1ctl r1ctl 0 pwl(0 {r1start} 200u {r1start} 201u {r1})
vr2ctl r2ctl 0 pwl(0 {r2start} 200u {r2start} 201u {r2})

xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi cls0 cls1 cls2 cls3 fault melva

.tran 0.5u 300u

.control
run
set wr_singlescale
set wr_vecnames
wrdata classify.txt v(cls0) v(cls1) v(cls2) v(cls3) v(fault)
rusage time
.endc
