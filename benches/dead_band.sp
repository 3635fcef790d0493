MELVA winner-take-all dead band, two class currents a small lead apart near half the peak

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

* class currents stand for the bump array, 1 us edges, 20 fF of wire each
* the peak is the tt class peak that wtastep uses, held at every corner because it lies within 5 % of each corner's own
* each window starts from a third class at the peak (class 2 before class 0 leads, class 3 before class 1 leads)
* and then holds classes 0 and 1 at half the peak plus and minus half the lead for 100 us
* windows start at 60, 200, 340, 480 and 620 us with leads of 0.25, 0.5, 1, 1.5 and 2 % of the peak
.param peak=41.7n
.param lead1=0.25 lead2=0.5 lead3=1 lead4=1.5 lead5=2
iclass0 ic0 0 pwl(0 0 1u {0.1*peak} 60u {0.1*peak} 61u {peak*(0.5+lead1/200)} 160u {peak*(0.5+lead1/200)}
+ 161u {0.1*peak} 200u {0.1*peak} 201u {peak*(0.5-lead2/200)} 300u {peak*(0.5-lead2/200)}
+ 301u {0.1*peak} 340u {0.1*peak} 341u {peak*(0.5+lead3/200)} 440u {peak*(0.5+lead3/200)}
+ 441u {0.1*peak} 480u {0.1*peak} 481u {peak*(0.5-lead4/200)} 580u {peak*(0.5-lead4/200)}
+ 581u {0.1*peak} 620u {0.1*peak} 621u {peak*(0.5+lead5/200)})
iclass1 ic1 0 pwl(0 0 1u {0.1*peak} 60u {0.1*peak} 61u {peak*(0.5-lead1/200)} 160u {peak*(0.5-lead1/200)}
+ 161u {0.1*peak} 200u {0.1*peak} 201u {peak*(0.5+lead2/200)} 300u {peak*(0.5+lead2/200)}
+ 301u {0.1*peak} 340u {0.1*peak} 341u {peak*(0.5-lead3/200)} 440u {peak*(0.5-lead3/200)}
+ 441u {0.1*peak} 480u {0.1*peak} 481u {peak*(0.5+lead4/200)} 580u {peak*(0.5+lead4/200)}
+ 581u {0.1*peak} 620u {0.1*peak} 621u {peak*(0.5-lead5/200)})
iclass2 ic2 0 pwl(0 0 1u {peak} 60u {peak} 61u {0.1*peak} 300u {0.1*peak} 301u {peak} 340u {peak}
+ 341u {0.1*peak} 580u {0.1*peak} 581u {peak} 620u {peak} 621u {0.1*peak})
iclass3 ic3 0 pwl(0 0 1u {0.1*peak} 160u {0.1*peak} 161u {peak} 200u {peak} 201u {0.1*peak} 440u {0.1*peak}
+ 441u {peak} 480u {peak} 481u {0.1*peak})
cwire0 ic0 0 20f
cwire1 ic1 0 20f
cwire2 ic2 0 20f
cwire3 ic3 0 20f

.tran 20n 720u 0 1u

.control
set num_threads=1
save v(cls0) v(cls1) v(cls2) v(cls3) v(vddcore)
run
set wr_singlescale
set wr_vecnames
wrdata dead_band.txt v(cls0) v(cls1) v(cls2) v(cls3) v(vddcore)
rusage time
.endc
.end
