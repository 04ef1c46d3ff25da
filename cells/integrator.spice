* Switched-current integrator

.subckt integrator vdd vss vq vcmint force fb ninv out ib int_rst hold park
.include opamp_int.spice
.include gates.spice

xamp vdd vss vcmint ninv out ib int_rst opamp_int

* integration capacitor
xcint out force cap_cmim w=81.6u l=81.6u $ 10 pF

* reset switch
* pMOS on the quiet rail as in the multiplexer. Its driver takes a gate
* charge from the rail as rst falls, which the rail recovers within about
* 40 ns, well before the first sample.
xrst int_rst rstoff vq vss inv4
xmr out rstoff force vq sg13_lv_pmos w=32u l=0.2u ng=8 $ 1.0 kOhm at ss, 1.08 V, 0 C

* hold switch
xhold hold park holdoff vq vss nor2
xmh force holdoff fb vq sg13_lv_pmos w=6u l=0.2u ng=2 $ drives only the op-amp gate, 5 kOhm at ss, 1.08 V, 0 C

* wire loads
xcw1 out vss cparasitic c=40f
xcw2 force vss cparasitic c=40f
xcw3 ninv vss cparasitic c=20f

.ends integrator
