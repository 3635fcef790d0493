MELVA correlator saturation edge of a bump at its peak input

.param vfw=1.28
.param vr=0.3

* supply and bias
vsupply vdd 0 {vdd}
iref iref 0 0.5u
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 600k
rs2 s2 0 600k

* input on the template mean, natural width
vsensor vin 0 {vr}
vdacr vr 0 {vr}
vdacw vw 0 {vfw}
vdacf vfw 0 {vfw}

* input current from a class sink, the first bump's output at its peak
.include benches/bump_fixture.spice
xsink sinkin vbn vcn class_sink
vmeasin iin sinkin 0
xdut vdd 0 vin vr vw vfw iin iout vcp bump

* class node held by the sweep in place of the wta input diode
vclass class 0 1
vmeasout class iout 0

.control
set num_threads=1
dc vclass 0 1.2 5m
let iout = i(vmeasout)

* the edge is taken against the straight line through the currents at 0.5 and 1.0 V, so the
* output conductance (about 0.1 % per 20 mV) is not counted as a loss of saturation
meas dc i_low find i(vmeasout) at=0.5
meas dc i_high find i(vmeasout) at=1.0
let line = i_low + (v(class) - 0.5) * (i_high - i_low) / 0.5
let ratio = iout / line
meas dc edge_v when ratio=0.99 rise=last
meas dc i_in find i(vmeasin) at=1.0
let class_na = i_high * 1e9
let peak_gain = i_high / i_in
print edge_v class_na peak_gain
.endc
.end
