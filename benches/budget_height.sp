MELVA class heights with every class cell at its peak
.include ip/bump_array.spice
.include benches/templates.spice

vsupply vdd 0 {vdd}
iref iref 0 0.5u
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 600k
rs2 s2 0 600k

* every mean pin and both sensor nodes at 300 mV, so that each class cell sits on its peak
* the widths come from the template DAC, whose mean outputs are left on their own capacitors
.param level=0.3
xtemplates unused0 unused1 unused2 unused3 unused4 unused5 unused6 unused7
+ vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw unused_vlo unused_vhi templates
vlevel level 0 {level}
rx1 level x1 20k
rx2 level x2 20k
cx1 x1 0 1p
cx2 x2 0 1p
rvr0 level vr0 20k
rvr1 level vr1 20k
rvr2 level vr2 20k
rvr3 level vr3 20k
rvr4 level vr4 20k
rvr5 level vr5 20k
rvr6 level vr6 20k
rvr7 level vr7 20k

xarray vdd 0 x1 x2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vbn vcn vcp
+ ic0 ic1 ic2 ic3 bump_array

* the wta and its drivers load the class nodes, metered
vmeas0 load0 ic0 0
vmeas1 load1 ic1 0
vmeas2 load2 ic2 0
vmeas3 load3 ic3 0
xwta vdd 0 load0 load1 load2 load3 w0 w1 w2 w3 vbp vcp vbn vcn wta
xdrv0 vdd 0 w0 cls0 vbp vcp vbn vcn 0 outdrv
xdrv1 vdd 0 w1 cls1 vbp vcp vbn vcn 0 outdrv
xdrv2 vdd 0 w2 cls2 vbp vcp vbn vcn 0 outdrv
xdrv3 vdd 0 w3 cls3 vbp vcp vbn vcn 0 outdrv
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p

.op

.control
set num_threads=1
run
let i0 = i(vmeas0)
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
let height0_na = i0*1e9
let height1_na = i1*1e9
let height2_na = i2*1e9
let height3_na = i3*1e9
print height0_na height1_na height2_na height3_na
.endc
.end
