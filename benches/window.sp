sensor window, slow edges and fast sensor faults

* bias block on its own supply, the window on another so its current can be read alone
vsupply vdd 0 pwl(0 0 10u {vdd})
vwindow vddwindow 0 pwl(0 0 10u {vdd})
iref iref 0 pwl(0 0 10u 0.5u)
xbias vdd 0 iref s1dummy s2dummy vbp vcp vbn vcn bias
rdummy1 s1dummy 0 600k
rdummy2 s2dummy 0 600k
cwire_vbp vbp 0 30f
cwire_vcp vcp 0 30f
cwire_vbn vbn 0 30f
cwire_vcn vcn 0 30f

* thresholds
vlodac lodac 0 dc 120m
vhidac hidac 0 dc 480m
rlo lodac vlo 20k
rhi hidac vhi 20k
clo vlo 0 1p
chi vhi 0 1p

* sensors, s2 shorted through power-up, then slow passes through the edges, then opens and shorts
* the slow parts run at 0.04 mV/us over 30 mV about each edge, because the decision near an edge
* takes tens of microseconds and moves the edge by up to about 1.7 mV at this rate
* the two sensors pass opposite edges at the same time, and each comparator is read on its own fault node
* 110 us: s1 down through vlo and s2 up through vhi, 1630 us: s1 up through vhi and s2 down through vlo
* 3200 us: s1 opens and rises at 0.25 V/us, 3240 us: it returns in 1 us
* 3270 us: s1 shorts to 1 mV in 10 ns, 3300 us: it returns in 1 us
* 3330 us and 3400 us: the same for s2
.param topen={(vdd-0.3)/0.25e6}
vsensor1 sensor1 0 pwl(0 0.3 100u 0.3 110u 0.136 860u 0.106 1610u 0.136 1630u 0.464 2380u 0.494 3130u 0.464 3140u 0.3
+ 3200u 0.3 {3200u+topen} {vdd} 3240u {vdd} 3241u 0.3 3270u 0.3 3270.01u 0.001 3300u 0.001 3301u 0.3)
vsensor2 sensor2 0 pwl(0 0.001 60u 0.001 61u 0.3 100u 0.3 110u 0.464 860u 0.494 1610u 0.464 1630u 0.136 2380u 0.106 3130u 0.136 3140u 0.3
+ 3330u 0.3 {3330u+topen} {vdd} 3370u {vdd} 3371u 0.3 3400u 0.3 3400.01u 0.001 3430u 0.001 3431u 0.3)
rsensor1 sensor1 s1 20k
rsensor2 sensor2 s2 20k

xwindow vddwindow 0 s1 s2 vlo vhi vbp vcp vbn vcn outside window

* next block, 10 fF of wire and three gates
cwire_outside outside 0 10f
xloadp1 load1 outside vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn1 load1 outside 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp2 load2 outside vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn2 load2 outside 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp3 load3 outside vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn3 load3 outside 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.tran 0.1u 3460u 0 1u

.control
set num_threads=1
save v(s1) v(s2) v(outside) v(vddwindow) i(vwindow) v(xwindow.faultlo1) v(xwindow.faulthi1) v(xwindow.faultlo2) v(xwindow.faulthi2)
run

meas tran supply find v(vddwindow) at=100u
let half = supply/2

* quiescent current with both sensors at 300 mV
meas tran iwindow avg i(vwindow) from=80u to=100u
let i_window_na = -iwindow*1e9

* input at each slow edge, on its own comparator
meas tran lo1_rise find v(s1) when v(xwindow.faultlo1)=$&half rise=1 from=110u to=860u
meas tran lo1_fall find v(s1) when v(xwindow.faultlo1)=$&half fall=1 from=860u to=1610u
meas tran hi2_rise find v(s2) when v(xwindow.faulthi2)=$&half rise=1 from=110u to=860u
meas tran hi2_fall find v(s2) when v(xwindow.faulthi2)=$&half fall=1 from=860u to=1610u
meas tran hi1_rise find v(s1) when v(xwindow.faulthi1)=$&half rise=1 from=1630u to=2380u
meas tran hi1_fall find v(s1) when v(xwindow.faulthi1)=$&half fall=1 from=2380u to=3130u
meas tran lo2_rise find v(s2) when v(xwindow.faultlo2)=$&half rise=1 from=1630u to=2380u
meas tran lo2_fall find v(s2) when v(xwindow.faultlo2)=$&half fall=1 from=2380u to=3130u

* worst edges against the range ends and the fault row's test points
* a fault must be up at 110 and 550 mV and gone at 150 and 450 mV, so the trip edges face the outer points
* and the clearing edges, 6 mV further in, face the range ends
let lo_trip_mv = min(lo1_rise, lo2_rise)*1e3
let lo_clear_mv = max(lo1_fall, lo2_fall)*1e3
let hi_trip_mv = max(hi1_rise, hi2_rise)*1e3
let hi_clear_mv = min(hi1_fall, hi2_fall)*1e3
let edge_lo_mv = lo_trip_mv
let edge_hi_mv = hi_trip_mv
let edge_lo1_mv = lo1_rise*1e3
let edge_lo2_mv = lo2_rise*1e3
let edge_hi1_mv = hi1_rise*1e3
let edge_hi2_mv = hi2_rise*1e3

* worst hysteresis is the one closest to its band, 3 to 10 mV
let hyst_lo1_mv = (lo1_fall - lo1_rise)*1e3
let hyst_lo2_mv = (lo2_fall - lo2_rise)*1e3
let hyst_hi1_mv = (hi1_rise - hi1_fall)*1e3
let hyst_hi2_mv = (hi2_rise - hi2_fall)*1e3
let hyst_lo_mv = hyst_lo1_mv
if min(hyst_lo2_mv - 3, 10 - hyst_lo2_mv) < min(hyst_lo1_mv - 3, 10 - hyst_lo1_mv)
  let hyst_lo_mv = hyst_lo2_mv
end
let hyst_hi_mv = hyst_hi1_mv
if min(hyst_hi2_mv - 3, 10 - hyst_hi2_mv) < min(hyst_hi1_mv - 3, 10 - hyst_hi1_mv)
  let hyst_hi_mv = hyst_hi2_mv
end

* delays from the open or short, and from the node's return 20 mV inside the window
meas tran open1 when v(outside)=$&half rise=1 from=3200u to=3240u
meas tran open2 when v(outside)=$&half rise=1 from=3330u to=3370u
meas tran short1 when v(outside)=$&half rise=1 from=3270u to=3300u
meas tran short2 when v(outside)=$&half rise=1 from=3400u to=3430u
let t_open_us = max(open1 - 3200u, open2 - 3330u)*1e6
let t_short_us = max(short1 - 3270u, short2 - 3400u)*1e6
meas tran back_open1 when v(s1)=0.46 fall=1 from=3240u to=3270u
meas tran back_short1 when v(s1)=0.14 rise=1 from=3300u to=3330u
meas tran back_open2 when v(s2)=0.46 fall=1 from=3370u to=3400u
meas tran back_short2 when v(s2)=0.14 rise=1 from=3430u to=3460u
meas tran clear_open1 when v(outside)=$&half fall=1 from=3240u to=3270u
meas tran clear_short1 when v(outside)=$&half fall=1 from=3300u to=3330u
meas tran clear_open2 when v(outside)=$&half fall=1 from=3370u to=3400u
meas tran clear_short2 when v(outside)=$&half fall=1 from=3430u to=3460u
let t_return_us = max(max(clear_open1 - back_open1, clear_short1 - back_short1), max(clear_open2 - back_open2, clear_short2 - back_short2))*1e6

* outside level with s2 shorted once the rails have formed, with both sensors at 300 mV, at the rail and at 1 mV
meas tran start_low min v(outside) from=50u to=60u
meas tran ok_start max v(outside) from=80u to=100u
meas tran ok_between max v(outside) from=3180u to=3200u
meas tran ok_end max v(outside) from=3450u to=3460u
meas tran open1_low min v(outside) from=3210u to=3240u
meas tran short1_low min v(outside) from=3275u to=3300u
meas tran open2_low min v(outside) from=3340u to=3370u
meas tran short2_low min v(outside) from=3405u to=3430u
let ok_high_v = max(max(ok_start, ok_between), ok_end)
let fault_low_v = min(min(min(open1_low, short1_low), min(open2_low, short2_low)), start_low)

print lo_trip_mv lo_clear_mv hi_trip_mv hi_clear_mv
print edge_lo_mv edge_hi_mv hyst_lo_mv hyst_hi_mv t_open_us t_short_us t_return_us i_window_na
print edge_lo1_mv edge_lo2_mv edge_hi1_mv edge_hi2_mv hyst_lo1_mv hyst_lo2_mv hyst_hi1_mv hyst_hi2_mv ok_high_v fault_low_v
rusage time
.endc
.end
