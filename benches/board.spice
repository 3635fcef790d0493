* sensors, template DAC and line loads around one MELVA

* resistive sensors, value set by r1ctl and r2ctl in ohms
bsensor1 s1 0 i=v(s1)/v(r1ctl)
bsensor2 s2 0 i=v(s2)/v(r2ctl)
csensor1 s1 0 2p
csensor2 s2 0 2p

* template DAC
.include benches/templates.spice
xtemplates vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi templates

* class and fault lines
cline0 cls0 0 5p
cline1 cls1 0 5p
cline2 cls2 0 5p
cline3 cls3 0 5p
cfault fault 0 5p
