.subckt melva vdd vss iref s1 s2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vlo vhi cls0 cls1 cls2 cls3 fault

* reference, excitation and rails
xbias vdd vss iref s1 s2 vbp vcp vbn vcn bias

* sensor buffers, unity gain
xbuf1 vdd vss vbp s1 x1 x1 vhi buffer
xbuf2 vdd vss vbp s2 x2 x2 vhi buffer

* class cells
xarray vdd vss x1 x2 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vfw vbn vcn vcp ic0 ic1 ic2 ic3 bump_array

* winner-take-all and line drivers
xwta vdd vss ic0 ic1 ic2 ic3 w0 w1 w2 w3 vbp vcp vbn vcn wta
xdrv0 vdd vss w0 cls0 vbp vcp vbn vcn inhibit outdrv
xdrv1 vdd vss w1 cls1 vbp vcp vbn vcn inhibit outdrv
xdrv2 vdd vss w2 cls2 vbp vcp vbn vcn inhibit outdrv
xdrv3 vdd vss w3 cls3 vbp vcp vbn vcn inhibit outdrv

* sensor window, power-up hold and the fault line
xwindow vdd vss s1 s2 vlo vhi vbp vcp vbn vcn outside window
xready vdd vss vbp vcp vbn vcn outside fault inhibit ready

* estimated wire loads between blocks, the array's own wiring comes from its extracted layout
cwire_ic0 ic0 vss 15f
cwire_ic1 ic1 vss 15f
cwire_ic2 ic2 vss 15f
cwire_ic3 ic3 vss 15f
cwire_w0 w0 vss 5f
cwire_w1 w1 vss 5f
cwire_w2 w2 vss 5f
cwire_w3 w3 vss 5f
cwire_vbp vbp vss 30f
cwire_vcp vcp vss 30f
cwire_vbn vbn vss 30f
cwire_vcn vcn vss 30f
cwire_outside outside vss 10f
cwire_inhibit inhibit vss 20f
.ends melva
