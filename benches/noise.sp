buffer input noise in unity gain

vsup vdd 0 {vdd}
iref iref 0 0.5u
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 300k
rs2 s2 0 900k

* sensor node at mid range, seen through its 600k
vsens sens 0 dc 0.3 ac 1
rsens sens inp 600k
xbuf vdd 0 vbp inp out out buffer

* 1 pF stands in for the bump array gates until the real array is placed, plus 20 fF of wire
cload out 0 1p
cwire out 0 20f

.noise v(out) vsens dec 20 1 100k

.control
set num_threads=1
run
setplot noise2
let vn_mv = inoise_total*1e3
print vn_mv
.endc
.end
