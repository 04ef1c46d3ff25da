* Switched-current integrator

.subckt integrator vdd vss vq vcmint force fb ninv out ib int_rst hold park
.include opamp_int.spice
.include gates.spice

xamp vdd vss vcmint ninv out ib int_rst opamp_int

* integration capacitor
xcint out force cap_cmim w=81.6u l=81.6u $ 10 pF

* reset switch
* An nMOS with its off level at vss, because the output side swings to
* 0.95 V, above the quiet rail that the pMOS switches stand on. It is off
* through every integration, so its gate at VDD in reset is harmless.
xrst int_rst rston rstoff vdd vss buf2
xmr out rston force vss sg13_lv_nmos w=24u l=0.5u ng=6 $ 0.83 kOhm at ss, 1.08 V, 0 C; 0.5 um keeps the low threshold of 1 um

* hold switch
xhold hold park holdoff vq vss nor2
xmh force holdoff fb vq sg13_lv_pmos w=16u l=0.2u ng=4 $ 1.9 kOhm at ss, 1.08 V, 0 C, in the hold loop with the op-amp input; off through integration

* input capacitance for the hold loop
* In hold the op-amp follows itself through C_INT, and its zero resistor
* leaves a gain plateau that crossed near 55 MHz at the fast corner with
* 50 to 54 degrees. 1 pF at the input rolls the loop off behind the hold
* and sense switches and costs the integrate margin about 2 degrees.
xcin ninv vss cap_cmim w=26u l=26u $ 1.0 pF

* wire loads
xcw1 out vss cparasitic c=40f
xcw2 force vss cparasitic c=40f
xcw3 ninv vss cparasitic c=20f

.ends integrator
