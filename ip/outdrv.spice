.subckt outdrv vdd vss w cls vbp vcp vbn vcn inhibit
* the w diode and its copies are pfet_01v8_lvt because a regular pfet diode drops about 1 V at 70 nA at ss_cold,
* which leaves the winning follower in the wta too little drain voltage above the common node
* eight diodes and four copies return 35 nA for the whole 70 nA core bias, so the line turns over near 40 nA,
* above half the bias, and two lines sharing the bias can never both be high
* the copies are cascoded on vcp to hold their drains near the diode voltage, because an uncascoded l=2 lvt copy
* gained about 45 % at ff_hot through drain-induced barrier lowering
xdiode1 w w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 w w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode3 w w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode4 w w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode5 w w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode6 w w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode7 w w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode8 w w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy1 copy1 w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy2 copy2 w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy3 copy3 w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy4 copy4 w vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopycas1 mirror vcp copy1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopycas2 mirror vcp copy2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopycas3 mirror vcp copy3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopycas4 mirror vcp copy4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* return mirror
xreturn mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreturnout pull mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreturncas compare vcn pull vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 20 nA threshold
xthreshold1 threshold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthreshold2 threshold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthresholdcas1 compare vcp threshold vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthresholdcas2 compare vcp threshold vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* a minimum first inverter keeps the compare node light, so it swings in well under a microsecond
xinv1p stage1 compare vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1n stage1 compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 5 pF class line, a nor of stage2 and inhibit
* the pull-ups are l=0.35, where l=0.15 leaked about 0.2 uA on each low line at ff 70 C, and w=22 in series keeps
* the rising edge on 5 pF; the lvt inhibit pull-down takes the line under half the supply at a 0.7 V supply
xinv3p_inhibit pullup inhibit vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
xinv3p cls stage2 pullup vdd sky130_fd_pr__pfet_01v8 w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
xinv3n cls stage2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv3n_inhibit cls inhibit vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
