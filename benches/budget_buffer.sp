MELVA buffer follower error in unity gain at both ends and the middle of the sensor range

vsupply vdd 0 pwl(0 0 10u {vdd})
iref iref 0 pwl(0 0 10u 0.5u)
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 300k
rs2 s2 0 900k
csensor1 s1 0 2p
csensor2 s2 0 2p

* the middle of the range through a 600k source, as a sensor at mid range would be
vmid middle 0 0.3
rmid middle s3 600k
csensor3 s3 0 2p

* the clamp pin on vhi, as the template DAC drives it
vclamp vhi 0 0.48
xbuflow vdd 0 vbp s1 low low vhi buffer
xbufhigh vdd 0 vbp s2 high high vhi buffer
xbufmid vdd 0 vbp s3 mid mid vhi buffer
cwirelow low 0 1.5p
cwirehigh high 0 1.5p
cwiremid mid 0 1.5p

.tran 0.5u 100u

.control
set num_threads=1
run
meas tran low_in avg v(s1) from=80u to=100u
meas tran low_out avg v(low) from=80u to=100u
meas tran high_in avg v(s2) from=80u to=100u
meas tran high_out avg v(high) from=80u to=100u
meas tran mid_in avg v(s3) from=80u to=100u
meas tran mid_out avg v(mid) from=80u to=100u
let low_mv = (low_out - low_in)*1000
let high_mv = (high_out - high_in)*1000
let mid_mv = (mid_out - mid_in)*1000
let low_in_mv = low_in*1000
print low_in_mv low_mv mid_mv high_mv
.endc
.end
