bias block with both sensor extremes and unit loads

* supply and reference ramp up together
vsup vdd 0 pwl(0 0 1u {vdd})
vsupa vdda 0 pwl(0 0 1u {vdd})
vsupb vddb 0 pwl(0 0 1u {vdd})
irefa irefa 0 pwl(0 0 1u 0.5u)
irefb irefb 0 pwl(0 0 1u 0.5u)

* 300k on s1 and 900k on s2, then swapped
xbiasa vdda 0 irefa s1a s2a vbpa vcpa vbna vcna bias
rs1a s1a 0 300k
rs2a s2a 0 900k
xbiasb vddb 0 irefb s1b s2b vbpb vcpb vbnb vcnb bias
rs1b s1b 0 900k
rs2b s2b 0 300k

* ten unit sources and ten unit sinks on each rail set, one of each metered
vloadp loadp 0 {vdd/2}
vloadn loadn 0 {vdd/2}
.subckt unitload vdd vbp vcp vbn vcn loadp loadn
xsrc psrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrccas loadp vcp psrc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnk nsnk vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnkcas loadn vcn nsnk 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xla1 vdd vbpa vcpa vbna vcna loadpa1 loadna1 unitload
vmpa loadpa1 loadp 0
vmna loadn loadna1 0
xla2 vdd vbpa vcpa vbna vcna loadp loadn unitload
xla3 vdd vbpa vcpa vbna vcna loadp loadn unitload
xla4 vdd vbpa vcpa vbna vcna loadp loadn unitload
xla5 vdd vbpa vcpa vbna vcna loadp loadn unitload
xla6 vdd vbpa vcpa vbna vcna loadp loadn unitload
xla7 vdd vbpa vcpa vbna vcna loadp loadn unitload
xla8 vdd vbpa vcpa vbna vcna loadp loadn unitload
xla9 vdd vbpa vcpa vbna vcna loadp loadn unitload
xla10 vdd vbpa vcpa vbna vcna loadp loadn unitload
xlb1 vdd vbpb vcpb vbnb vcnb loadp loadn unitload
xlb2 vdd vbpb vcpb vbnb vcnb loadp loadn unitload
xlb3 vdd vbpb vcpb vbnb vcnb loadp loadn unitload
xlb4 vdd vbpb vcpb vbnb vcnb loadp loadn unitload
xlb5 vdd vbpb vcpb vbnb vcnb loadp loadn unitload
xlb6 vdd vbpb vcpb vbnb vcnb loadp loadn unitload
xlb7 vdd vbpb vcpb vbnb vcnb loadp loadn unitload
xlb8 vdd vbpb vcpb vbnb vcnb loadp loadn unitload
xlb9 vdd vbpb vcpb vbnb vcnb loadp loadn unitload
xlb10 vdd vbpb vcpb vbnb vcnb loadp loadn unitload

* the 0.5 uA reference needs about 40 us to slew the reference gates and bring up vcp
.tran 10n 60u

.control
set num_threads=1
run
meas tran iref_a avg v(irefa) from=50u to=60u
meas tran iref_b avg v(irefb) from=50u to=60u
meas tran s1a_v avg v(s1a) from=50u to=60u
meas tran s2a_v avg v(s2a) from=50u to=60u
meas tran s1b_v avg v(s1b) from=50u to=60u
meas tran s2b_v avg v(s2b) from=50u to=60u
meas tran ip avg i(vmpa) from=50u to=60u
meas tran in avg i(vmna) from=50u to=60u
meas tran isup avg i(vsupa) from=50u to=60u
let iref_v = min(iref_a, iref_b)
let e1 = 100*(s1a_v/300k/0.5u - 1)
let e2 = 100*(s2a_v/900k/0.5u - 1)
let e3 = 100*(s1b_v/900k/0.5u - 1)
let e4 = 100*(s2b_v/300k/0.5u - 1)
let exc_err_pct = e1
if abs(e2) > abs(exc_err_pct)
  let exc_err_pct = e2
end
if abs(e3) > abs(exc_err_pct)
  let exc_err_pct = e3
end
if abs(e4) > abs(exc_err_pct)
  let exc_err_pct = e4
end
let unit_p_na = ip*1e9
let unit_n_na = in*1e9
let bias_ua = (-isup - s1a_v/300k - s2a_v/900k)*1e6
print iref_v exc_err_pct unit_p_na unit_n_na bias_ua
rusage time
.endc
.end
