* the bump array, the wta and its drivers behind a buffer output
* x2 sits at mid range through its buffer's 20 kOhm, the template pins come from the DAC
.subckt array_load vdd out vbp vcp vbn vcn vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw
vother other 0 0.3
rother other x2 20k
xarray vdd 0 out x2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vbn vcn vcp ic0 ic1 ic2 ic3 bump_array
xwta vdd 0 ic0 ic1 ic2 ic3 w0 w1 w2 w3 vbp vcp vbn vcn wta
xdrv0 vdd 0 w0 cls0 vbp vcp vbn vcn 0 outdrv
xdrv1 vdd 0 w1 cls1 vbp vcp vbn vcn 0 outdrv
xdrv2 vdd 0 w2 cls2 vbp vcp vbn vcn 0 outdrv
xdrv3 vdd 0 w3 cls3 vbp vcp vbn vcn 0 outdrv
.ends array_load
