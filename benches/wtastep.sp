wta and output drivers, class current steps

* supplies, bias block on its own source so the wta current can be read alone
vsupply vdd 0 pwl(0 0 1u {vdd})
vcore vddcore 0 pwl(0 0 1u {vdd})
iref iref 0 pwl(0 0 1u 0.5u)
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 600k
rs2 s2 0 600k

xwta vddcore 0 ic0 ic1 ic2 ic3 w0 w1 w2 w3 vbp vcp vbn vcn wta
xout0 vddcore 0 w0 cls0 vbp vcp vbn vcn 0 outdrv
xout1 vddcore 0 w1 cls1 vbp vcp vbn vcn 0 outdrv
xout2 vddcore 0 w2 cls2 vbp vcp vbn vcn 0 outdrv
xout3 vddcore 0 w3 cls3 vbp vcp vbn vcn 0 outdrv
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p

* class currents stand for the bump array, as fractions of the class peak, 1 us edges, 20 fF of wire each
* the peak is the class current at its own class mean on the whole circuit with the extracted array, read through
* a 0 V probe in each class line at tt (41.7 nA, 40.0 nA at ss_cold and 43.3 nA at ff_hot)
* 60 us step: class 0 at the peak hands over to class 1 at 0.25
* 200 us step: winner from the peak to 1.5 times the peak, others at 0.25
* 280, 470, 660 and 850 us steps: close calls of 5, 1.7, 4.05 and 6.8 % of the peak about 0.475
* 1040 and 1280 us steps: near ties of 0.5 % and 1 % at 0.3
.param peak=41.7n
iclass0 ic0 0 pwl(0 0 1u {peak} 60u {peak} 61u {0.05*peak} 160u {0.05*peak} 161u {0.25*peak} 240u {0.25*peak}
+ 241u {0.1*peak} 660u {0.1*peak} 661u {0.49525*peak} 810u {0.49525*peak} 811u {peak} 850u {peak} 851u {0.441*peak}
+ 1000u {0.441*peak} 1001u {0.1*peak})
iclass1 ic1 0 pwl(0 0 1u {0.1*peak} 60u {0.1*peak} 61u {0.25*peak} 160u {0.25*peak} 161u {peak} 200u {peak}
+ 201u {1.5*peak} 240u {1.5*peak} 241u {peak} 280u {peak} 281u {0.45*peak} 430u {0.45*peak} 431u {0.1*peak}
+ 850u {0.1*peak} 851u {0.509*peak} 1000u {0.509*peak} 1001u {peak} 1040u {peak} 1041u {0.29925*peak}
+ 1240u {0.29925*peak} 1241u {0.1*peak})
iclass2 ic2 0 pwl(0 0 1u {0.1*peak} 160u {0.1*peak} 161u {0.25*peak} 240u {0.25*peak} 241u {0.1*peak} 280u {0.1*peak}
+ 281u {0.5*peak} 430u {0.5*peak} 431u {peak} 470u {peak} 471u {0.4665*peak} 620u {0.4665*peak} 621u {0.1*peak}
+ 1040u {0.1*peak} 1041u {0.30075*peak} 1240u {0.30075*peak} 1241u {peak} 1280u {peak} 1281u {0.2985*peak})
iclass3 ic3 0 pwl(0 0 1u {0.1*peak} 160u {0.1*peak} 161u {0.25*peak} 240u {0.25*peak} 241u {0.1*peak} 470u {0.1*peak}
+ 471u {0.4835*peak} 620u {0.4835*peak} 621u {peak} 660u {peak} 661u {0.45475*peak} 810u {0.45475*peak}
+ 811u {0.1*peak} 1280u {0.1*peak} 1281u {0.3015*peak})
cwire0 ic0 0 20f
cwire1 ic1 0 20f
cwire2 ic2 0 20f
cwire3 ic3 0 20f

.tran 20n 1480u 0 200n

.control
set num_threads=1
run

* supply current with class 0 at the peak and the others at 0.1
meas tran icore avg i(vcore) from=50u to=60u
let wta_ua = -icore*1e6

* input node range once the bias block has settled
meas tran ic0min min v(ic0) from=45u to=1480u
meas tran ic1min min v(ic1) from=45u to=1480u
meas tran ic2min min v(ic2) from=45u to=1480u
meas tran ic3min min v(ic3) from=45u to=1480u
meas tran ic0max max v(ic0) from=45u to=1480u
meas tran ic1max max v(ic1) from=45u to=1480u
meas tran ic2max max v(ic2) from=45u to=1480u
meas tran ic3max max v(ic3) from=45u to=1480u
let ic_v_min = ic0min
if ic1min < ic_v_min
  let ic_v_min = ic1min
end
if ic2min < ic_v_min
  let ic_v_min = ic2min
end
if ic3min < ic_v_min
  let ic_v_min = ic3min
end
let ic_v_max = ic0max
if ic1max > ic_v_max
  let ic_v_max = ic1max
end
if ic2max > ic_v_max
  let ic_v_max = ic2max
end
if ic3max > ic_v_max
  let ic_v_max = ic3max
end

* winning follower drain to common node, at the peak and at 1.5 times the peak
let drop0 = v(w0) - v(xwta.common)
let drop1 = v(w1) - v(xwta.common)
meas tran vds_peak min drop0 from=50u to=60u
meas tran vds_high min drop1 from=230u to=240u
let t2_vds_mv = 1000*vds_peak
if vds_high < vds_peak
  let t2_vds_mv = 1000*vds_high
end

* winner loop overshoot, common node and the winner's vote node
meas tran cm_before avg v(xwta.common) from=195u to=200u
meas tran cm_after avg v(xwta.common) from=235u to=240u
meas tran cm_peak max v(xwta.common) from=200u to=240u
meas tran vote_before avg v(xwta.vote1) from=195u to=200u
meas tran vote_after avg v(xwta.vote1) from=235u to=240u
meas tran vote_peak max v(xwta.vote1) from=200u to=240u
let os_cm = 100*(cm_peak - cm_after)/(cm_after - cm_before)
let os_vote = 100*(vote_peak - vote_after)/(vote_after - vote_before)
let overshoot_pct = os_cm
if os_vote > overshoot_pct
  let overshoot_pct = os_vote
end

* settling, wrong lines counted against the new winner
let high0 = v(cls0) gt 0.9*v(vddcore)
let high1 = v(cls1) gt 0.9*v(vddcore)
let high2 = v(cls2) gt 0.9*v(vddcore)
let high3 = v(cls3) gt 0.9*v(vddcore)
let low0 = v(cls0) lt 0.1*v(vddcore)
let low1 = v(cls1) lt 0.1*v(vddcore)
let low2 = v(cls2) lt 0.1*v(vddcore)
let low3 = v(cls3) lt 0.1*v(vddcore)
let wrong1 = 1 - high1*low0*low2*low3
let wrong2 = 1 - high2*low0*low1*low3
let wrong3 = 1 - high3*low0*low1*low2
let wrong0 = 1 - high0*low1*low2*low3

* a window still wrong at its end reports its whole length
meas tran s_end find wrong1 at=159.9u
meas tran s_last when wrong1=0.5 fall=last from=60u to=160u
let settle_us = (s_last - 60u)*1e6
if s_end > 0.5
  let settle_us = 100
end
meas tran t_end find wrong2 at=429.9u
meas tran t_last when wrong2=0.5 fall=last from=280u to=430u
let tie_settle_us = (t_last - 280u)*1e6
if t_end > 0.5
  let tie_settle_us = 150
end
meas tran a_end find wrong3 at=619.9u
meas tran a_last when wrong3=0.5 fall=last from=470u to=620u
let tie_settle_a_us = (a_last - 470u)*1e6
if a_end > 0.5
  let tie_settle_a_us = 150
end
meas tran b_end find wrong0 at=809.9u
meas tran b_last when wrong0=0.5 fall=last from=660u to=810u
let tie_settle_b_us = (b_last - 660u)*1e6
if b_end > 0.5
  let tie_settle_b_us = 150
end
meas tran c_end find wrong1 at=999.9u
meas tran c_last when wrong1=0.5 fall=last from=850u to=1000u
let tie_settle_c_us = (c_last - 850u)*1e6
if c_end > 0.5
  let tie_settle_c_us = 150
end
meas tran tie05_end find wrong2 at=1239.9u
meas tran tie10_end find wrong3 at=1479.9u
let near_tie_open = tie05_end + tie10_end

* two or more lines above half the supply, from 2 us after every step
let many = ((v(cls0) gt 0.5*v(vddcore)) + (v(cls1) gt 0.5*v(vddcore)) + (v(cls2) gt 0.5*v(vddcore)) + (v(cls3) gt 0.5*v(vddcore))) gt 1.5
let two_high_us = 0
let starts = vector(16)
compose starts values 45u 62u 162u 202u 242u 282u 432u 472u 622u 662u 812u 852u 1002u 1042u 1242u 1282u
compose stops values 60u 160u 200u 240u 280u 430u 470u 620u 660u 810u 850u 1000u 1040u 1240u 1280u 1480u
let k = 0
while k < 16
  let t1 = starts[k]
  let t2 = stops[k]
  meas tran part integ many from=$&t1 to=$&t2
  let two_high_us = two_high_us + part*1e6
  let k = k + 1
end

print wta_ua ic_v_min ic_v_max t2_vds_mv overshoot_pct settle_us tie_settle_us tie_settle_a_us tie_settle_b_us tie_settle_c_us two_high_us near_tie_open
rusage time
.endc
.end
