.subckt ready vdd vss vbp vcp vbn vcn outside fault inhibit

* supply taps
* each divider nfet sits in its own p-well with body on source, so the six split vdd equally.
* the chain only carries picoamps, and the mim pairs hold the taps through ramps and steps.
* each pair is in its tap's ratio, corrected for the gate load on that tap (tap1 carries the level comparator's gates).
* w=0.5 l=4 passes about a sixteenth of the current of a w=2 l=1 chain into the quiet current
xdiv1 tap1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiv2 tap2 tap2 tap1 tap1 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiv3 tap3 tap3 tap2 tap2 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiv4 tap4 tap4 tap3 tap3 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiv5 tap5 tap5 tap4 tap4 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiv6 vdd vdd tap5 tap5 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtap1up vdd tap1 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xtap1down tap1 vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xtap2up vdd tap2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xtap2down tap2 vss sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27

* rising trip, live only while ok is low
* w=2 l=2 chain, stiff enough to hold tap2 at vdd/3 against the gate load of the comparison
xchainswitch chaintop okdrive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain3 chaintop chaintop chainmiddle chainmiddle sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain2 chainmiddle chainmiddle tap2 tap2 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain1 tap2 tap2 chainbottom vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchainbottom chainbottom okn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/3 vdd on four pfets against 1/3 vdd on seven nfets trips near 1.4 V at every corner.
* the ratio's ptat term cancels the threshold spread between ss at 0 C and ff at 70 C.
* the switches sit on the compare side so that the idle pair adds no load there
xriseupswitch compare okdrive riseup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xriseup1 riseup tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xriseup2 riseup tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xriseup3 riseup tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xriseup4 riseup tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrisedownswitch compare okn risedown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrisedown1 risedown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrisedown2 risedown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrisedown3 risedown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrisedown4 risedown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrisedown5 risedown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrisedown6 risedown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrisedown7 risedown tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* falling trip, a level comparator on the unit rails
* the pull-down is one and a half unit sinks, which hold while the supply drops because vbn is referred to vss,
* and the pull-up is three hvt pfets with five sixths of the supply on their gates, which give way at 1.15 V (ff 70 C)
* to 1.35 V (ss 0 C) on a slow fall. the comparison is of levels, not of the size or slope of a drop: the unit current
* sags by about a third on a 1 us step from 1.98 to 1.62 V, which only weakens the sink, so a legal step cannot trip it.
* compare moves at about 1 V/us here, so the lines are low within about a microsecond of the supply passing 1.10 V.
* the pfets only connect while ok is high, so the rising trip alone decides during power-up
xlevelp1 level1 tap1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevelp2 level2 tap1 level1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevelp3 levelup tap1 level2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevelswitch compare okn levelup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevelsink1 levelsink vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlevelsink2 levelsink vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevelsinkcas1 compare vcn levelsink vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlevelsinkcas2 compare vcn levelsink vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ok
* lvt pull-ups on verdict and okn, and lvt pull-downs from restart, so these nets are driven while a low supply returns
xverdictp verdict compare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xverdictn verdict compare vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokp1 okstack verdict vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokp2 ok restart okstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokn1 ok verdict vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokn2 ok restart vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokc ok vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xoknp okn ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoknn okn ok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokdrivep okdrive okn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokdriven okdrive okn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restart
* a supply cut leaves about 0.4 V on compare and on the latches, which would read as ok and released
* while vdd returns. settle charges only above a pfet threshold and drains into the collapsed supply,
* so restart holds ok low and clears compare, the hold latch and released until then
xsettlecharge settle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* w=4 drains settle below 0.2 V within a 20 us cut at ss 0 C
xsettledrain settle settle vdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsettlecap settle vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* lifts restart from about 0.6 V at ss 0 C with that charge left on settle
xrestartp restart settle vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrestartn restart settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear compare restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdclear holdmark restart vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreleasedclear released restart vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit current present
* starved is pulled up by a quarter-unit source and down by a half-unit sink, so it sits low and fed high while the
* unit current runs. when the sink side stops first, as vbn falls with a collapsing reference, starved rises and fed
* holds inhibit and the fault line off until the unit current is back. in the one supply-dip run whose inner nodes
* were read (ss 0 C, dips of 10 us and 1 us to 0.5 V) ok fell first and fed did not fall
xstarvesrc1 starvesrc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarvesrc2 starvesrc2 vbp starvesrc1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarvesrc3 starvesrc3 vbp starvesrc2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarvesrc4 starvesrc vbp starvesrc3 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarvesrccas starved vcp starvesrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarvesink1 starvesink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarvesink2 starvesink vbn starvesink1 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarvesinkcas starved vcn starvesink vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfedp fed starved vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfedn fed starved vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rails formed
* railsup rises against the tap1 keeper only once the unit source conducts, and the hold timer stays
* reset until then, so charge coupled in while the bias block starts cannot end the hold
xrailssrc railssrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrailssrccas railsup vcp railssrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrailskeeper railsup tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrailscap railsup vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* high threshold
xrailslowp railslow railsup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrailslown railslow railsup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xformedp formed railslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xformedn formed railslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold reset
xholdresetp1 holdreset okdrive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdresetp2 holdreset formed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdresetn1 holdreset okdrive holdresetstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdresetn2 holdresetstack formed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-up timer
* the unit source charges holdcap through the wide diode until holdsense takes its current,
* so the threshold is a pfet voltage less an nfet voltage and does not follow vdd.
* the narrow w=0.42 sense pfet leans that threshold down at ss 0 C and up at ff 70 C,
* against the mim corners (+11.5 % at ss, -11 % at ff)
xholdsrc holdsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdsrccas holdtop vcp holdsrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide and short, so the diode drop stays small next to the sense pfet's
xholddiode holdtop holdtop holdcap vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* sets the hold time
xholdc holdcap vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xholdreset holdcap holdreset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdsense holdmark vss holdtop holdtop sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half a unit, so holdmark rises while holdcap still ramps
xholdsink holdsink vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdsinkcas holdsinkc vcn holdsink vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdsinkswitch holdmark holdcount holdsinkc vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* picoamps from tap1 hold holdmark down until the rails are up
xholdkeeper holdmark tap1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdmarkreset holdmark holdreset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* skewed low, holdmark only reaches holdtop until the latch takes it to vdd
xholdcountp holdcount holdmark vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdcountn holdcount holdmark vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdlatch holdmark holdcount vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdendp holdend holdcount vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdendn holdend holdcount vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* released
xheldp1 held holdend vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xheldp2 held okdrive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xheldn1 held holdend heldstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xheldn2 heldstack okdrive vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreleasedp released held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreleasedn released held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* class timer reset, while released is low or outside is high
xinsidep inside outside vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinsiden inside outside vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearmp1 rearm released vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearmp2 rearm inside vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearmn1 rearm released rearmstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrearmn2 rearmstack inside vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* class timer, as the power-up timer
xclasssrc classsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclasssrccas classtop vcp classsrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclassdiode classtop classtop classcap vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* sets the re-arm time
xclassc classcap vss sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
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
xclassendp classend classcount vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclassendn classend classcount vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inhibit
* ok and fed join the nand, so a fall of the supply detector or of the unit current raises inhibit at once rather
* than through released; their pull-ups are the wide ones, so inhibit rises within about a microsecond at 0.7 V.
* the other pull-ups are l=2 to keep their leakage out of the quiet current at ff 70 C
xinhibitp1 inhibit classend vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinhibitp2 inhibit released vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinhibitp3 inhibit inside vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinhibitp4 inhibit ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinhibitn1 inhibit classend inhibitstack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xinhibitn2 inhibitstack1 released inhibitstack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xinhibitn3 inhibitstack2 inside inhibitstack3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xinhibitp5 inhibit fed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinhibitn5 inhibitstack4 fed vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xinhibitn4 inhibitstack3 ok inhibitstack4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84

* fault, gated by the inhibit net itself so that the class lines are low first
xfaultgatep1 faultgate outside vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfaultgatep2 faultgate released vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfaultgatep3 faultgate inhibit vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfaultgatep4 faultgate ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfaultgaten1 faultgate outside faultstack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xfaultgaten2 faultstack1 released faultstack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xfaultgaten3 faultstack2 inhibit faultstack3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xfaultgatep5 faultgate fed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfaultgaten5 faultstack4 fed vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xfaultgaten4 faultstack3 ok faultstack4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
* 5 pF line, sized like the class line drivers.
* l=0.35 leaks picoamps at ff 70 C while the line is low, where l=0.15 leaked about 198 nA, and w=22 keeps the
* 5 pF edge near 9 ns at ss 0 C; the lvt pull-down takes the line under half the supply at 0.7 V
xfaultp fault faultgate vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
xfaultn fault faultgate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ready
