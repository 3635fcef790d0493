MELVA supply power at each class mean
.include ip/melva.spice
.include ip/bump_array.spice
.include benches/power_seq.spice
.include benches/world.spice

xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi cls0 cls1 cls2 cls3 fault melva

.tran 0.5u {tstop}

* mean supply power over the last 50 us of each hold, in uW
.meas tran power0 avg par('-1e6*v(vdd)*i(vsupply)') from={end0-50u} to={end0}
.meas tran power1 avg par('-1e6*v(vdd)*i(vsupply)') from={end1-50u} to={end1}
.meas tran power2 avg par('-1e6*v(vdd)*i(vsupply)') from={end2-50u} to={end2}
.meas tran power3 avg par('-1e6*v(vdd)*i(vsupply)') from={end3-50u} to={end3}
.meas tran power_uw param='max(max(power0, power1), max(power2, power3))'
.meas tran supply_ua param='power_uw/vdd'
