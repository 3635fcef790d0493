MELVA class 0 cell from its peak out to the far corner of the sensor plane
.include ip/bump_array.spice
.include benches/templates.spice

* class 0 means and the range ends farther from them
.param mean1=0.25073 mean2=0.24706 far1=0.45 far2=0.45

vsupply vdd 0 {vdd}
iref iref 0 0.5u
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 600k
rs2 s2 0 600k

* both sensor nodes move together along the line from the class 0 peak (path 0) to the far corner (path 1)
vpath path 0 0
vmean1 mean1 0 {mean1}
vmean2 mean2 0 {mean2}
vfar1 far1 0 {far1}
vfar2 far2 0 {far2}
bx1 sensor1 0 v=v(mean1) + v(path)*(v(far1) - v(mean1))
bx2 sensor2 0 v=v(mean2) + v(path)*(v(far2) - v(mean2))
rx1 sensor1 x1 20k
rx2 sensor2 x2 20k
cx1 x1 0 40f
cx2 x2 0 40f

xtemplates vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw unused_vlo unused_vhi templates
xarray vdd 0 x1 x2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vbn vcn vcp
+ ic0 ic1 ic2 ic3 bump_array

* a copy of the wta input diode loads each class node, metered on class 0
vmeas0 load0 ic0 0
xload0 load0 load0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1 ic1 ic1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ic2 ic2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ic3 ic3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
* the input current of each bump is the drain current of its input cascodes, read by device name
save i(vmeas0)
save @m.xarray.xbump0.xinputcas1.msky130_fd_pr__pfet_01v8[id] @m.xarray.xbump0.xinputcas2.msky130_fd_pr__pfet_01v8[id]
save @m.xarray.xbump1.xinputcas1.msky130_fd_pr__pfet_01v8[id] @m.xarray.xbump1.xinputcas2.msky130_fd_pr__pfet_01v8[id]
dc vpath 0 1 0.2
let class = i(vmeas0)
let first = @m.xarray.xbump0.xinputcas1.msky130_fd_pr__pfet_01v8[id] + @m.xarray.xbump0.xinputcas2.msky130_fd_pr__pfet_01v8[id]
let second = @m.xarray.xbump1.xinputcas1.msky130_fd_pr__pfet_01v8[id] + @m.xarray.xbump1.xinputcas2.msky130_fd_pr__pfet_01v8[id]
let peak_na = class[0]*1e9
let bias_na = first[0]*1e9
let floor_pa = class[5]*1e12
let floor_pct = 100*class[5]/class[0]
let second_pa = second[5]*1e12
let second_pct = 100*second[5]/first[5]
print class second
print peak_na bias_na floor_pa floor_pct second_pa second_pct
.endc
.end
