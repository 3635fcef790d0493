MELVA bump peak-position offset referred to the sensor node
.include ip/melva.spice
.include ip/bump_array.spice
.include benches/templates.spice
.include benches/offset_seq.spice

vsupply vdd 0 {vdd}
iref iref 0 0.5u
xtemplates vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw templates
xdut vdd 0 iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw cls0 cls1 cls2 cls3 melva
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p

.control
run
* the class current peaks where its WTA input diode voltage is lowest
meas dc lowest min v(probe)
let level = lowest + 0.010
meas dc left find v(sensor) when v(probe)=$&level cross=1
meas dc right find v(sensor) when v(probe)=$&level cross=2
meas dc template max v(mean)
let offset_mv = ((left + right) / 2 - template) * 1000
print offset_mv
.endc
