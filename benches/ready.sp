ready block: supply detector, power-up hold, class-line re-arm and fault line

* one rig is the bias block on its own supply, the 0.5 uA off-chip reference and the ready block on a second
* source with the same waveform, so that the block's current can be read alone
* sense is the window comparator's decision before its last inverter, as a fraction of the supply
* inhibit carries the gates of the four line drivers' nor inputs
.subckt rig vdd vr sense fault inhibit
biref iref 0 i=0.5u*tanh(max(v(iref), 0)/50m)
xbias vdd 0 iref s1dummy s2dummy vbp vcp vbn vcn bias
rs1 s1dummy 0 600k
rs2 s2dummy 0 600k
bdrive drive 0 v=v(vdd)*v(sense)
xoutp outside drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutn outside drive 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_outside outside 0 10f
cwire_vbp vbp 0 30f
cwire_vcp vcp 0 30f
cwire_vbn vbn 0 30f
cwire_vcn vcn 0 30f
xdut vr 0 vbp vcp vbn vcn outside fault inhibit ready
cfault fault 0 5p
xgatep0 vdd inhibit vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
xgatep1 vdd inhibit vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
xgatep2 vdd inhibit vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
xgatep3 vdd inhibit vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
xgaten0 0 inhibit 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgaten1 0 inhibit 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgaten2 0 inhibit 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgaten3 0 inhibit 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_inhibit inhibit 0 20f
.ends

* rig a: 10 us ramp, outside pulses of 20 us and 2 us, supply steps, a 20 us cut, then a dip to 0.7 V
* the steps go 1.62, 1.98, 1.62 V and back to the corner's supply, each in 1 us
* the dip falls in 1 us and holds 0.7 V for 20 us, so the chain from the detector to inhibit runs at 0.7 V
.param tcut=650u
.param tdip=900u
vsupa vdda 0 pwl(0 0 10u {vdd} 450u {vdd} 451u 1.62 480u 1.62 481u 1.98 510u 1.98 511u 1.62 540u 1.62 541u {vdd}
+ {tcut} {vdd} {tcut+1u} 0 {tcut+21u} 0 {tcut+31u} {vdd} {tdip} {vdd} {tdip+1u} 0.7 {tdip+21u} 0.7 {tdip+22u} {vdd})
vreadya vra 0 pwl(0 0 10u {vdd} 450u {vdd} 451u 1.62 480u 1.62 481u 1.98 510u 1.98 511u 1.62 540u 1.62 541u {vdd}
+ {tcut} {vdd} {tcut+1u} 0 {tcut+21u} 0 {tcut+31u} {vdd} {tdip} {vdd} {tdip+1u} 0.7 {tdip+21u} 0.7 {tdip+22u} {vdd})
vsensea sensea 0 pwl(0 1 250u 1 250.02u 0 270u 0 270.02u 1 330u 1 330.02u 0 332u 0 332.02u 1)
xa vdda vra sensea faulta inhibita rig

* rig b: a sensor broken from the start, outside high throughout, then the same dip to 0.7 V
.param tdipb=400u
vsupb vddb 0 pwl(0 0 10u {vdd} {tdipb} {vdd} {tdipb+1u} 0.7 {tdipb+21u} 0.7 {tdipb+22u} {vdd})
vreadyb vrb 0 pwl(0 0 10u {vdd} {tdipb} {vdd} {tdipb+1u} 0.7 {tdipb+21u} 0.7 {tdipb+22u} {vdd})
vsenseb senseb 0 0
xb vddb vrb senseb faultb inhibitb rig

* rig c: 1 ms ramp, then a fall to 1 V over 300 us for the falling trip
* near its trip the detector's node moves at about 1 V/us, so the 2 mV/us fall reads it within a few millivolts
vsupc vddc 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.5m 1)
vreadyc vrc 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.5m 1)
vsensec sensec 0 1
xc vddc vrc sensec faultc inhibitc rig

.tran 0.1u 1.5m 0 0.5u uic

.control
set num_threads=1
run
* rig a, power-up from the 10 us ramp
meas tran t_ok find time when v(xa.xdut.ok)=0.7 rise=1
meas tran trip_rise_v find v(vra) when v(xa.xdut.ok)=0.7 rise=1
meas tran t_released when v(xa.xdut.released)=0.8 rise=1
meas tran t_armed when v(inhibita)=0.8 fall=1
let t_hold_us = (t_released - t_ok)*1e6
let t_class_us = (t_armed - t_released)*1e6
meas tran fault_early_max_v max v(faulta) from=0 to=100u
let inhibit_drop_a = v(vra) - v(inhibita)
meas tran inhibit_early_drop_v max inhibit_drop_a from=4u to=100u

* rig a, 20 us outside pulse
meas tran t_out_rise when v(xa.outside)=0.8 rise=1
meas tran t_inhibit_rise when v(inhibita)=0.8 rise=1 from=240u
meas tran t_fault_rise when v(faulta)=0.8 rise=1 from=240u
meas tran t_out_fall when v(xa.outside)=0.8 fall=1
meas tran t_fault_fall when v(faulta)=0.8 fall=1 from=240u
meas tran t_rearm when v(inhibita)=0.8 fall=1 from=265u
let t_rearm_us = (t_rearm - t_out_fall)*1e6
let fault_rise_ns = (t_fault_rise - t_out_rise)*1e9
let fault_lag_ns = (t_fault_rise - t_inhibit_rise)*1e9
let fault_fall_ns = (t_fault_fall - t_out_fall)*1e9
meas tran fault_edge_ns trig v(faulta) val=0.2 rise=1 td=240u targ v(faulta) val=1.4 rise=1 td=240u
let fault_edge_ns = fault_edge_ns*1e9

* rig a, 2 us outside pulse
meas tran t_out_fall2 when v(xa.outside)=0.8 fall=2
meas tran t_rearm2 when v(inhibita)=0.8 fall=1 from=325u
let t_rearm_short_us = (t_rearm2 - t_out_fall2)*1e6

* quiet current with the fault line low (rig a) and high (rig b)
meas tran i_fault_low avg i(vreadya) from=400u to=440u
meas tran i_fault_high avg i(vreadyb) from=340u to=380u
let i_quiet_low_na = -i_fault_low*1e9
let i_quiet_high_na = -i_fault_high*1e9
let i_quiet_na = i_quiet_low_na + (i_quiet_high_na - i_quiet_low_na)*(i_quiet_high_na gt i_quiet_low_na)

* rig a, supply steps
meas tran ok_step_min_v min v(xa.xdut.ok) from=445u to=600u
meas tran fault_step_max_v max v(faulta) from=445u to=600u
meas tran inhibit_step_max_v max v(inhibita) from=445u to=600u

* rig a, 20 us cut
let ok_live_a = v(xa.xdut.ok)*(v(vra) ge 0.7)
meas tran ok_cut_max_v max ok_live_a from=651u to=676u
meas tran t_ok_cut find time when v(xa.xdut.ok)=0.7 rise=1 from=651u
meas tran t_released_cut when v(xa.xdut.released)=0.8 rise=1 from=651u
let inhibit_live_a = (v(vra)/2 - v(inhibita))*(v(vra) ge 0.7)
meas tran inhibit_cut_low_v max inhibit_live_a from=651u to=750u
let released_live_a = v(xa.xdut.released)*(v(vra) ge 0.7)
meas tran released_cut_max_v max released_live_a from=651u to=676u
let t_hold_cut_us = (t_released_cut - t_ok_cut)*1e6

* rig a and rig b, dip to 0.7 V: from the supply passing 1.10 V to inhibit high and the fault line low
meas tran t_dip_a when v(vra)=1.1 fall=1 from=900u
meas tran t_dip_inhibit when v(inhibita)=0.35 rise=1 from=900u
let dip_inhibit_us = (t_dip_inhibit - t_dip_a)*1e6
meas tran t_dip_b when v(vrb)=1.1 fall=1 from=400u
meas tran t_dip_fault when v(faultb)=0.35 fall=1 from=400u
let dip_fault_us = (t_dip_fault - t_dip_b)*1e6

* rig b, sensor broken from power-up
meas tran t_released_b when v(xb.xdut.released)=0.8 rise=1
meas tran t_fault_b when v(faultb)=0.8 rise=1
let inhibit_drop_b = v(vrb) - v(inhibitb)
meas tran inhibit_b_drop_v max inhibit_drop_b from=4u to=390u
let fault_at_release_us = (t_fault_b - t_released_b)*1e6

* rig c, 1 ms ramp and the fall
meas tran t_ok_slow find time when v(xc.xdut.ok)=0.7 rise=1
meas tran trip_rise_slow_v find v(vrc) when v(xc.xdut.ok)=0.7 rise=1
meas tran t_released_slow when v(xc.xdut.released)=0.8 rise=1
meas tran t_armed_slow when v(inhibitc)=0.8 fall=1
let t_hold_slow_us = (t_released_slow - t_ok_slow)*1e6
let t_class_slow_us = (t_armed_slow - t_released_slow)*1e6
meas tran trip_fall_v find v(vrc) when v(xc.xdut.ok)=0.7 fall=1 from=1.2m

print trip_rise_v t_hold_us t_class_us fault_early_max_v inhibit_early_drop_v
print t_rearm_us t_rearm_short_us fault_rise_ns fault_lag_ns fault_fall_ns fault_edge_ns
print i_quiet_na i_quiet_low_na i_quiet_high_na ok_step_min_v fault_step_max_v inhibit_step_max_v
print ok_cut_max_v released_cut_max_v t_hold_cut_us inhibit_cut_low_v
print dip_inhibit_us dip_fault_us fault_at_release_us inhibit_b_drop_v
print trip_rise_slow_v t_hold_slow_us t_class_slow_us trip_fall_v
rusage time
.endc
.end
