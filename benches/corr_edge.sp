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
vclass class 0 pwl(0 0 1.2 1.2)
vmeasout class iout 0

.control
set num_threads=1

* a transient ramp of the class node rather than a dc sweep, which ngspice solves afresh at every point under
* hspice compatibility and then takes gmin stepping at ff_hot; a corner every 5 mV and 5 ms, kept by linearize,
* gives the samples of the former 5 mV sweep
let steps = 240
let corners = vector(2 * (steps + 1))
let n = 0
while n <= steps
  let corners[2 * n] = n * 5m
  let corners[2 * n + 1] = n * 5m
  let n = n + 1
end
alter @vclass[pwl] = corners
save v(class) i(vmeasout) i(vmeasin)
tran 5m 1.2 0 5m
linearize
let iout = i(vmeasout)

* the edge is taken against the straight line through the currents at 0.5 and 1.0 V, so the
* output conductance (about 0.1 % per 20 mV) is not counted as a loss of saturation
meas tran i_low find i(vmeasout) when v(class)=0.5
meas tran i_high find i(vmeasout) when v(class)=1.0
let line = i_low + (v(class) - 0.5) * (i_high - i_low) / 0.5
let ratio = iout / line
meas tran edge_v find v(class) when ratio=0.99 rise=last
meas tran i_in find i(vmeasin) when v(class)=1.0
let class_na = i_high * 1e9
let peak_gain = i_high / i_in
print edge_v class_na peak_gain
rusage time
.endc
.end
