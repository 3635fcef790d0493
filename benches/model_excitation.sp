MELVA sensor excitation for the model, bias block with both sensors at the held 600k and their buffers as load
.include ip/bias.spice
.include ip/buffer.spice
.include benches/templates.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
iref iref 0 pwl(0 0 10u 0.5u)
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rsensor1 s1 0 600k
rsensor2 s2 0 600k
csensor1 s1 0 2p
csensor2 s2 0 2p

* the buffers' inputs and clamps are the sensor nodes' own load
xtemplates unused0 unused1 unused2 unused3 unused4 unused5 unused6 unused7
+ vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi templates
xbuf1 vdd 0 vbp s1 x1 x1 vhi buffer
xbuf2 vdd 0 vbp s2 x2 x2 vhi buffer
cload1 x1 0 1.5p
cload2 x2 0 1.5p
cwire_vbp vbp 0 30f
cwire_vcp vcp 0 30f
cwire_vbn vbn 0 30f
cwire_vcn vcn 0 30f

* the reference takes about 40 us to bring up vcp, so the ratios are read over the last 20 us of 80 us
.tran 0.5u 80u

.control
set num_threads=1
run
meas tran s1_v avg v(s1) from=60u to=80u
meas tran s2_v avg v(s2) from=60u to=80u
let excitation1_ratio = s1_v/600k/0.5u
let excitation2_ratio = s2_v/600k/0.5u
print excitation1_ratio excitation2_ratio
rusage time
.endc
.end
