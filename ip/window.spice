.subckt window vdd vss s1 s2 vlo vhi vbp vcp vbn vcn outside
* vcp, vbn and vcn are not used, the pins keep the rail set of the other blocks
* each comparator is a pmos pair on a unit tail with an nmos mirror and a common-source stage,
* and its ok node is low while its sensor lies beyond the threshold
* the tails are not cascoded because a vhi pair at ss_cold sits only 0.2 V below the supply
* each vhi pair has its own n-well on its common source, which removes the body effect from that headroom
* the vlo pairs have the room for their wells on vdd, and must: a well on the common source takes the sensor gate's
* swing from an open back into range through the gate-to-well capacitance, and the unit tail then needs about 17 us
* to recharge it, during which the pair flagged a false fault at ff_hot
* in a fault the fault node switches the extra device in beside the mirror diode, so the copy drops by
* about a tenth and the fault clears about 6 mV inside the window, while the fault edge stays on vlo or vhi

* sensor 1 below vlo
xtaillo1 commonlo1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 24 um2 a pair device, 1.2 mV of threshold sigma each, narrow so the compare node stays light
xsensorlo1 comparelo1 s1 commonlo1 vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthresholdlo1 diodelo1 vlo commonlo1 vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 12 um2 a mirror device, up to 1.4 mV each at the input, which keeps the diode node quick on a return
xdiodelo1 diodelo1 diodelo1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopylo1 comparelo1 diodelo1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about a tenth of the diode current, for 5.5 to 6.6 mV of static hysteresis over the corners
xextralo1 extralo1 diodelo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitchlo1 diodelo1 faultlo1 extralo1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a small gate on the compare node, and a load of about one unit that only draws in a fault
xgainlo1 oklo1 comparelo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadlo1 oklo1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the gates are l=0.5 because a minimum-length pfet leaks about 2 nA at ff_hot
xinvertplo1 faultlo1 oklo1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvertnlo1 faultlo1 oklo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sensor 1 above vhi
xtailhi1 commonhi1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensorhi1 diodehi1 s1 commonhi1 commonhi1 sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthresholdhi1 comparehi1 vhi commonhi1 commonhi1 sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodehi1 diodehi1 diodehi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopyhi1 comparehi1 diodehi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xextrahi1 extrahi1 diodehi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitchhi1 diodehi1 faulthi1 extrahi1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgainhi1 okhi1 comparehi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadhi1 okhi1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvertphi1 faulthi1 okhi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvertnhi1 faulthi1 okhi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sensor 2 below vlo
xtaillo2 commonlo2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensorlo2 comparelo2 s2 commonlo2 vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthresholdlo2 diodelo2 vlo commonlo2 vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodelo2 diodelo2 diodelo2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopylo2 comparelo2 diodelo2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xextralo2 extralo2 diodelo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitchlo2 diodelo2 faultlo2 extralo2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgainlo2 oklo2 comparelo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadlo2 oklo2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvertplo2 faultlo2 oklo2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvertnlo2 faultlo2 oklo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sensor 2 above vhi
xtailhi2 commonhi2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensorhi2 diodehi2 s2 commonhi2 commonhi2 sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthresholdhi2 comparehi2 vhi commonhi2 commonhi2 sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodehi2 diodehi2 diodehi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopyhi2 comparehi2 diodehi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xextrahi2 extrahi2 diodehi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitchhi2 diodehi2 faulthi2 extrahi2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgainhi2 okhi2 comparehi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadhi2 okhi2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvertphi2 faulthi2 okhi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvertnhi2 faulthi2 okhi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outside, nand of the ok nodes
xnandp1 outside oklo1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandp2 outside okhi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandp3 outside oklo2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandp4 outside okhi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn1 outside oklo1 nand1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn2 nand1 okhi1 nand2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn3 nand2 oklo2 nand3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn4 nand3 okhi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends window
