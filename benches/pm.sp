buffer loop gain with its bump-array load at both ends of the sensor range
.include ip/bump_array.spice
.include benches/templates.spice
.include benches/array_load.spice

vsup vdd 0 {vdd}
iref iref 0 0.5u
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias

* sensors of 300k and 900k put the two inputs at 150 mV and 450 mV
rs1 s1 0 300k
rs2 s2 0 900k

* loop broken for ac only, closed for dc through the inductor
xbufl vdd 0 vbp s1 innl outl vhi buffer
lbrkl outl innl 1e9
cinjl innl injl 1
vinjl injl 0 dc 0 ac 1
xbufh vdd 0 vbp s2 innh outh vhi buffer
lbrkh outh innh 1e9
cinjh innh injh 1
vinjh injh 0 dc 0 ac 1

* each buffer drives its own copy of the bump array
xtemplates vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw unused_vlo vhi templates
xloadl vdd outl vbp vcp vbn vcn vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw array_load
xloadh vdd outh vbp vcp vbn vcn vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw array_load

.ac dec 20 0.1 100meg

.control
set num_threads=1
run
let gainl = -v(outl)/v(innl)
let gainh = -v(outh)/v(innh)
let dbl = db(gainl)
let dbh = db(gainh)
let phl = 180/pi*cph(gainl)
let phh = 180/pi*cph(gainh)
meas ac ugf_l when dbl=0
meas ac ugf_h when dbh=0
meas ac ph_l find phl when dbl=0
meas ac ph_h find phh when dbh=0
meas ac gain_l find dbl at=1
meas ac gain_h find dbh at=1
let pm_l = 180 + ph_l
let pm_h = 180 + ph_h
print pm_l pm_h ugf_l ugf_h gain_l gain_h
let pm_deg = min(pm_l, pm_h)
let ugf_khz = min(ugf_l, ugf_h)/1e3
let gain_db = min(gain_l, gain_h)
print pm_deg ugf_khz gain_db
rusage time
.endc
.end
