MELVA winner-take-all balance points for the model, two pairs of class currents
.include ip/bias.spice
.include ip/wta.spice
.include ip/outdrv.spice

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
vmeas2 w2 d2 0
vmeas3 w3 d3 0
xout0 vddcore 0 d0 cls0 vbp vcp vbn vcn 0 outdrv
xout1 vddcore 0 d1 cls1 vbp vcp vbn vcn 0 outdrv
xout2 vddcore 0 d2 cls2 vbp vcp vbn vcn 0 outdrv
xout3 vddcore 0 d3 cls3 vbp vcp vbn vcn 0 outdrv
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p

* class 1 ramps across class 0 and back, then class 3 across class 2, the idle pair at a tenth
* the ramps lag in opposite directions, so the mean of each pair's two balance points cancels the lag
iclass0 ic0 0 pwl(0 0 1u {level} 360u {level} 361u {0.1*level})
iclass1 ic1 0 pwl(0 0 1u {0.6*level} 120u {0.6*level} 240u {1.4*level} 360u {0.6*level} 361u {0.1*level})
iclass2 ic2 0 pwl(0 0 1u {0.1*level} 360u {0.1*level} 361u {level})
iclass3 ic3 0 pwl(0 0 1u {0.1*level} 360u {0.1*level} 361u {0.6*level} 480u {0.6*level} 600u {1.4*level} 720u {0.6*level})
cwire0 ic0 0 20f
cwire1 ic1 0 20f
cwire2 ic2 0 20f
cwire3 ic3 0 20f

.tran 0.2u 720u 0 1u

.control
set num_threads=1
run
let share01 = i(vmeas1) - i(vmeas0)
let share23 = i(vmeas3) - i(vmeas2)
meas tran up01 when share01=0 cross=1 from=120u to=240u
meas tran down01 when share01=0 cross=1 from=240u to=360u
meas tran up23 when share23=0 cross=1 from=480u to=600u
meas tran down23 when share23=0 cross=1 from=600u to=720u
let balance01_pct = 100*((0.6 + 0.8*(up01 - 120u)/120u + 1.4 - 0.8*(down01 - 240u)/120u)/2 - 1)
let balance23_pct = 100*((0.6 + 0.8*(up23 - 480u)/120u + 1.4 - 0.8*(down23 - 600u)/120u)/2 - 1)
print balance01_pct balance23_pct
rusage time
.endc
.end
