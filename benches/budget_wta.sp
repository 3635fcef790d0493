MELVA wta balance point between two class currents

vsupply vdd 0 pwl(0 0 1u {vdd})
vcore vddcore 0 pwl(0 0 1u {vdd})
iref iref 0 pwl(0 0 1u 0.5u)
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 600k
rs2 s2 0 600k

* the winner's share of the core bias is read at the drivers
xwta vddcore 0 ic0 ic1 ic2 ic3 w0 w1 w2 w3 vbp vcp vbn vcn wta
vmeas0 w0 d0 0
vmeas1 w1 d1 0
xout0 vddcore 0 d0 cls0 vbp vcp vbn vcn 0 outdrv
xout1 vddcore 0 d1 cls1 vbp vcp vbn vcn 0 outdrv
xout2 vddcore 0 w2 cls2 vbp vcp vbn vcn 0 outdrv
xout3 vddcore 0 w3 cls3 vbp vcp vbn vcn 0 outdrv
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p

* class 1 ramps from 40 % below class 0 to 40 % above and back, the others idle at a tenth
* the ramps lag in opposite directions, so the mean of the two balance points cancels the lag
.param level=20n
iclass0 ic0 0 pwl(0 0 1u {level})
iclass1 ic1 0 pwl(0 0 1u {0.6*level} 120u {0.6*level} 240u {1.4*level} 360u {0.6*level})
iclass2 ic2 0 pwl(0 0 1u {0.1*level})
iclass3 ic3 0 pwl(0 0 1u {0.1*level})
cwire0 ic0 0 20f
cwire1 ic1 0 20f
cwire2 ic2 0 20f
cwire3 ic3 0 20f

.tran 0.2u 360u 0 1u

.control
set num_threads=1
run
let share = i(vmeas1) - i(vmeas0)
meas tran t_up when share=0 cross=1 from=120u to=240u
meas tran t_down when share=0 cross=1 from=240u to=360u
let ratio_up = 0.6 + 0.8*(t_up - 120u)/120u
let ratio_down = 1.4 - 0.8*(t_down - 240u)/120u
let balance_pct = 100*((ratio_up + ratio_down)/2 - 1)
let lag_pct = 100*(ratio_up - ratio_down)/2
print balance_pct lag_pct
.endc
.end
