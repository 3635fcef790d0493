MELVA supply power at each class mean
.include ip/melva.spice
.include ip/bump_array.spice
.include benches/power_seq.spice
.include benches/world.spice

xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw cls0 cls1 cls2 cls3 melva

.tran 0.5u {tstop}
.meas tran isupply0 avg i(vsupply) from={end0-50u} to={end0}
.meas tran isupply1 avg i(vsupply) from={end1-50u} to={end1}
.meas tran isupply2 avg i(vsupply) from={end2-50u} to={end2}
.meas tran isupply3 avg i(vsupply) from={end3-50u} to={end3}
.meas tran vsupply find v(vdd) at={end3}

.control
run
let worst = abs(isupply0)
if abs(isupply1) > worst
  let worst = abs(isupply1)
end
if abs(isupply2) > worst
  let worst = abs(isupply2)
end
if abs(isupply3) > worst
  let worst = abs(isupply3)
end
let power_uw = worst * vsupply * 1e6
print power_uw
.endc
