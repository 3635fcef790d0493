.subckt ready vdd vss vbp vcp vbn vcn outside fault inhibit

* supply divider
* each nfet sits in its own p-well (deep n-well) with body on source, so all six split vdd equally
* the dc chain only carries picoamps, so the mim pairs set the taps during ramps and steps,
* each pair sized in the tap's ratio less the gate load on that tap
xdiv1 tap1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiv2 tap2 tap2 tap1 tap1 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiv3 tap3 tap3 tap2 tap2 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiv4 tap4 tap4 tap3 tap3 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiv5 tap5 tap5 tap4 tap4 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiv6 vdd vdd tap5 tap5 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap1up vdd tap1 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xtap1down tap1 vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xtap2up vdd tap2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xtap2down tap2 vss sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xtap3up vdd tap3 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xtap3down tap3 vss sky130_fd_pr__cap_mim_m3_1 w=12.69 l=12.69

* rising trip, powered only while ok is low
* a w=2 l=2 chain holds tap2 at vdd/3 against its gate load while the rising comparison is live
xriseswitch risetop okd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise3 risetop risetop risemiddle risemiddle sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise2 risemiddle risemiddle tap2 tap2 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise1 tap2 tap2 risebottom vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrisebottom risebottom okn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rising comparison, 2/3 vdd on the pfets against 1/3 vdd on the nfets
* seven nfets against four pfets put the trip near 1.44 V, and the pair's ptat term cancels most of the threshold
* spread between ss at 0 C and ff at 70 C; the switches sit on the compare side
* so that the disabled pair adds no load to compare, and l=1 keeps their leakage off it
xpullupswitch compare okd pullup vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpullup1 pullup tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpullup2 pullup tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpullup3 pullup tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpullup4 pullup tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulldownswitch compare okn pulldown vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulldown1 pulldown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulldown2 pulldown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulldown3 pulldown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulldown4 pulldown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulldown5 pulldown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulldown6 pulldown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulldown7 pulldown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* falling comparison, 1/2 vdd on the pfet against 1/6 vdd on the nfet, tens of picoamps at the trip
* cascodes on tap3 and tap2 give compare enough gain to swing within a few tens of millivolts of supply
xhold holdhigh tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdcas compare tap3 holdhigh vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreleasecas compare tap2 releaselow vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrelease1 releaselow tap1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrelease2 releaselow tap1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ok and okn
xverdictp verdict compare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xverdictn verdict compare vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokp1 okpull verdict vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokp2 ok restart okpull vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokn1 ok verdict vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokn2 ok restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokcap ok vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xoknp okn ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoknn okn ok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokdp okd okn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokdn okd okn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restart hold
* a cut of vdd leaves about 0.4 V on compare, which would read as ok while the supply returns.
* settle is charged only once vdd passes a pfet threshold and is drained into the collapsed supply,
* so restart holds ok low and clears compare, the hold latch and released while vdd comes back
xsettlecharge settle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettledrain settle settle vdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsettlecap settle vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrestartp restart settle vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrestartn restart settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear compare restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdclear holdmark restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreleasedclear released restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rails formed
* a unit source lifts railsup against the tap1 keeper only once the bias rails are up, and the hold timer
* stays in reset until then, so charge coupled onto it while the rails form cannot end the hold
xrailssrc railssrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrailssrccas railsup vcp railssrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrailskeeper railsup tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrailscap railsup vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* high threshold
xrailslowp railslow railsup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrailslown railslow railsup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xformedp formed railslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xformedn formed railslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold reset, while ok is low or the rails are not formed
xholdresetp1 holdreset okd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdresetp2 holdreset formed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdresetn1 holdreset okd holdresetn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdresetn2 holdresetn formed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-up timer
* the unit source charges holdcap through a wide diode, and holdsense takes over the current once
* holdtop reaches a pfet threshold above the diode, so the threshold is a pfet less an nfet voltage.
* the w=0.42 l=20 sense device leans the threshold up at ff 70 C and down at ss 0 C,
* which offsets most of the mim corner (+11.5 % at ss, -11 % at ff)
xholdsrc holdsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdsrccas holdtop vcp holdsrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholddiode holdtop holdtop holdcap vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* sets the hold time
xholdc holdcap vss sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8
xholdreset holdcap holdreset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdsense holdmark vss holdtop holdtop sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half a unit, so the mark rises while the capacitor still ramps, and unit mismatch cannot hold it low
xholdsink holdsink vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdsinkcas holdsinkc vcn holdsink vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdsinkswitch holdmark holdcount holdsinkc vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdkeeper holdmark tap1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdmarkreset holdmark holdreset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holdmark only rises to holdtop until the latch takes it to vdd, so the count inverter is skewed low.
* the keeper on tap1 holds holdmark down with picoamps while the rails are not formed
xholdcountp holdcount holdmark vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdcountn holdcount holdmark vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdlatch holdmark holdcount vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdendp holdend holdcount vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdendn holdend holdcount vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* released, the hold end gated with ok
xreleasedbp1 releasedb holdend vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreleasedbp2 releasedb okd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreleasedbn1 releasedb holdend releasedbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreleasedbn2 releasedbn okd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreleasedp released releasedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreleasedn released releasedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outside
xinsidep inside outside vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinsiden inside outside vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* class timer reset, while released is low or outside is high
xrearmp1 rearm released vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearmp2 rearm inside vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearmn1 rearm released rearmn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrearmn2 rearmn inside vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* class timer, the same circuit as the power-up timer
xclasssrc classsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclasssrccas classtop vcp classsrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclassdiode classtop classtop classcap vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* sets the class re-arm time
xclassc classcap vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xclassreset classcap rearm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclasssense classmark vss classtop classtop sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclasssink classsink vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclasssinkcas classsinkc vcn classsink vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclasssinkswitch classmark classcount classsinkc vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclasskeeper classmark tap1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclassmarkreset classmark rearm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclasscountp classcount classmark vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclasscountn classcount classmark vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclasslatch classmark classcount vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclassendp classend classcount vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclassendn classend classcount vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inhibit, a nand of the class end, released and inside
xinhibitp1 inhibit classend vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinhibitp2 inhibit released vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinhibitp3 inhibit inside vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinhibitn1 inhibit classend inhibitn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xinhibitn2 inhibitn1 released inhibitn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xinhibitn3 inhibitn2 inside vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84

* fault, outside and released and inhibit, taken from the inhibit net itself
xfaultbp1 faultb outside vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfaultbp2 faultb released vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfaultbp3 faultb inhibit vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfaultbn1 faultb outside faultbn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xfaultbn2 faultbn1 released faultbn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xfaultbn3 faultbn2 inhibit vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
* 5 pF line, sized like the class line drivers
xfaultp fault faultb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfaultn fault faultb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ready
