.subckt bump vdd vss vin vr vw vfw iin iout vcp

* input diode, same unit as the half tails
* the gate is taken from the cascode drain, so vcp must leave the unit sources about 0.15 V of drain headroom
xinput1 inputc iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput2 inputc iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput3 inputc iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput4 inputc iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput5 inputc iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput6 inputc iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinputcas1 iin vcp inputc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinputcas2 iin vcp inputc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half tails, each half the input current
* small units keep the input node light, because it settles on the first bump's output current, down to a nA
* the half tails then match to about 3 % sigma, which moves the peak of the widest template by about 2 mV
* one cascode a side runs near unit density, to leave it the headroom under the high pair source
xtaila1 tailac iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaila2 tailac iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaila3 tailac iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailacas sourcea vcp tailac vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailb1 tailbc iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb2 tailbc iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb3 tailbc iin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailbcas sourceb vcp tailbc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* doublet, pair a on sourcea and pair b on sourceb
* the vw well holds pair a's vin device and pair b's vr device, and the vfw well holds the other two
* each well is laid out in common centroid, so the doublet offset is the mean of the two in-well differences
* four w=16 l=0.5 units a device keep the pair deep in weak inversion at the 40 nA input, which holds the natural bump
* near 51 mV (l=1 gave 53.4 mV there, too wide for the training recipe), and hold the source low enough for a 340 mV
* well window under 1.62 V
xwell_w_in1 load_in vin sourcea vw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_w_in2 load_in vin sourcea vw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_w_in3 load_in vin sourcea vw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_w_in4 load_in vin sourcea vw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_w_r1 load_r vr sourceb vw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_w_r2 load_r vr sourceb vw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_w_r3 load_r vr sourceb vw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_w_r4 load_r vr sourceb vw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_f_in1 load_in vin sourceb vfw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_f_in2 load_in vin sourceb vfw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_f_in3 load_in vin sourceb vfw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_f_in4 load_in vin sourceb vfw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_f_r1 load_r vr sourcea vfw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_f_r2 load_r vr sourcea vfw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_f_r3 load_r vr sourcea vfw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwell_f_r4 load_r vr sourcea vfw sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* diode loads
* 6.25 um2 each, a quarter of the first cut, because the load and correlator gates of a second bump that starts near
* zero current set the slowest node of a step. W/L = 1 keeps them in weak inversion at 40 nA.
xload_in load_in load_in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload_r load_r load_r vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* correlator, gates in swapped order in the two branches
* two w=2.5 l=3 units a device make k = 1.67 rather than 2, because the short stacks deliver about 20 % over the ideal k/2 gain
xcorr1_bottom1 stack1 load_in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcorr1_bottom2 stack1 load_in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcorr1_top1 iout load_r stack1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcorr1_top2 iout load_r stack1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcorr2_bottom1 stack2 load_r vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcorr2_bottom2 stack2 load_r vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcorr2_top1 iout load_in stack2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcorr2_top2 iout load_in stack2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends
