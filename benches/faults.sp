MELVA fault line with each sensor opened and shorted while a class is held
.include ip/melva.spice
.include ip/bump_array.spice
.include benches/faults_seq.spice
.include benches/world.spice

xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi cls0 cls1 cls2 cls3 fault melva

.tran 0.5u {tstop}

.csparam open1_from={end0+5u}
.csparam open1_to={end1}
.csparam open2_from={end2+5u}
.csparam open2_to={end3}

.control
run
set wr_singlescale
set wr_vecnames
wrdata faults.txt v(cls0) v(cls1) v(cls2) v(cls3) v(fault)

* buffer outputs on their clamps while sensor 1 (window 1) and then sensor 2 (window 3) is open
meas tran clamp1_v max v(xdut.x1) from=$&open1_from to=$&open1_to
meas tran clamp2_v max v(xdut.x2) from=$&open2_from to=$&open2_to
let clamp_v = clamp1_v
if clamp2_v > clamp1_v
  let clamp_v = clamp2_v
end
print clamp_v
rusage time
.endc
