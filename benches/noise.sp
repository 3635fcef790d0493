buffer input noise in unity gain with its bump-array load
.include ip/bump_array.spice
.include benches/templates.spice
.include benches/array_load.spice

vsup vdd 0 {vdd}
iref iref 0 0.5u
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 300k
rs2 s2 0 900k

* sensor node at mid range, seen through its 600k
vsens sens 0 dc 0.3 ac 1
rsens sens inp 600k
xbuf vdd 0 vbp inp out out vhi buffer

xtemplates vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw unused_vlo vhi templates
xload vdd out vbp vcp vbn vcn vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw array_load

.noise v(out) vsens dec 20 1 100k

.control
set num_threads=1
run
setplot noise2
let vn_mv = inoise_total*1e3
print vn_mv
rusage time
.endc
.end
