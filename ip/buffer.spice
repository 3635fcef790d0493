.subckt buffer vdd vss vbp inp inn out vclamp

* tail, eight unit sources for 80 nA, so the follower slews its 1.5 pF bump-array load at 50 mV/us
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 16 um2 each for about 2.1 mV of the offset sigma
* the wells sit on the tail to avoid body effect, which keeps the tail source saturated at 450 mV and 1.62 V
xinp mir inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn out inn tail tail sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output clamp for a broken sensor, a long device beside inp with its gate on vclamp (vhi)
* at W/L 0.01 it takes the tail only once inp passes vclamp, holding out near vclamp + nUT ln 100, about 0.65 V,
* and moves the output by about 0.2 mV at 450 mV
xclamp1 mir vclamp clamp1 tail sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp2 clamp1 vclamp clamp2 tail sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp3 clamp2 vclamp clamp3 tail sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp4 clamp3 vclamp clamp4 tail sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp5 clamp4 vclamp tail tail sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load, 12 um2 each for about 1.4 mV of the offset sigma and a mirror pole far above the unity-gain frequency
xmird mir mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiro out mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
