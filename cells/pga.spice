* Switched-capacitor PGA with passive double sampling

.include gates.spice
.include ota_bias.spice
.include ota_core.spice

* Sample delay cell
* The ramp is precharged while a is low. Once a rises, a long nMOS stack with
* its gate at VDD discharges it, s rises D later as the ramp crosses the trip
* inverter's threshold, and s falls within a few ns of a falling.
* The stack is not mirrored from the bias. A mirror large enough for this
* matching loaded the shared bias line so heavily that it settled for
* microseconds after power-up, and its gate charge moved with the other cell's
* ramp. D therefore follows the stack's drive, not the bias current. The
* sizing comments give each part's share of sigma(D2 - D1) at tt.
.subckt sdelay a s vdd vss

* precharge
xpre ramp a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ recharges the ramp so that s falls 1.8 to 2.8 ns after a

* stack gate driver
x0 a ab vdd vss inv4
xgp gate ab vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ fast edge on the 216 um2 of stack gates, adds 0.03 ns
xgn gate ab vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* discharge stack, 3/72 um in six segments
xsink1 ramp gate k1 vss sg13_lv_nmos w=3u l=12u ng=1 $ gate at VDD, gm/Id 1.3 /V at tt (15 /V in a 1/4 um mirror at 0.5 uA), so 216 um2 add 0.13 ns
xsink2 k1 gate k2 vss sg13_lv_nmos w=3u l=12u ng=1 $ six segments, whose width errors average
xsink3 k2 gate k3 vss sg13_lv_nmos w=3u l=12u ng=1
xsink4 k3 gate k4 vss sg13_lv_nmos w=3u l=12u ng=1
xsink5 k4 gate k5 vss sg13_lv_nmos w=3u l=12u ng=1
xsink6 k5 gate vss vss sg13_lv_nmos w=3u l=12u ng=1
xcap ramp vss cap_cmim w=24u l=24u $ 0.86 pF, D of 300 ns at tt; the integrator still rings 0.5 mV off its ramp there, and a longer D costs its swing at 20 k (notes)

* trip inverter and buffers
xtp1 sn ramp vdd vdd sg13_lv_pmos w=12u l=2u ng=4 $ 72 um2 with xtn1, threshold mismatch over the ramp's 2.8 V/us adds 0.15 ns
xtn1 sn ramp vss vss sg13_lv_nmos w=12u l=4u ng=4
xbp sb sn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ long channel, since sn slews slowly through this threshold, adds 0.03 ns
xbn sb sn vss vss sg13_lv_nmos w=1u l=1u ng=1
x3 sb s vdd vss inv4

* wire loads
* The trip node crosses its threshold with a gain near 50. With 5 or 20 fF on
* it, runs stopped with "timestep too small" about 9 ns before the second
* sample, at 10 ns steps. 100 fF, as the node's run to the next stage with
* the drains of the trip inverter, let them pass.
xcw1 ramp vss cparasitic c=3f
xcw2 sn vss cparasitic c=100f
xcw3 sb vss cparasitic c=30f
.ends sdelay

* Inverter chain of about 1 ns
.subckt dchain a y vdd vss
xp1 n1 a vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long L for delay
xn1 n1 a vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xp2 y n1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xn2 y n1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends dchain

* Non-overlapping CMFB phases
.subckt phgen clk c1 c2 vdd vss
x0 clk clkb vdd vss inv
xn1 clkb d2 n1 vdd vss nor2
xn2 clk d1 n2 vdd vss nor2
xd1a n1 e1 vdd vss dchain
xd1b e1 d1 vdd vss dchain
xd2a n2 e2 vdd vss dchain
xd2b e2 d2 vdd vss dchain
xb1 n1 c1b vdd vss inv
xb2 c1b c1 vdd vss inv4
xb3 n2 c2b vdd vss inv
xb4 c2b c2 vdd vss inv4
.ends phgen

* One side of the C1 bank
* Segments of 3, 1, 2 and 4 unit capacitors. Each segment's switches are as
* many fingers as it has units, so that the injection per unit is the same on
* both sides and at every gain.
.subckt c1side top vref vg samp xfer0 xfer1 xfer2 xfer3 vss
xc0a top b0 cap_cmim w=18.26u l=18.26u $ Cu = 0.5 pF, kT/C at 0.1 mV a side
xc0b top b0 cap_cmim w=18.26u l=18.26u
xc0c top b0 cap_cmim w=18.26u l=18.26u
xc1a top b1 cap_cmim w=18.26u l=18.26u
xc2a top b2 cap_cmim w=18.26u l=18.26u
xc2b top b2 cap_cmim w=18.26u l=18.26u
xc3a top b3 cap_cmim w=18.26u l=18.26u
xc3b top b3 cap_cmim w=18.26u l=18.26u
xc3c top b3 cap_cmim w=18.26u l=18.26u
xc3d top b3 cap_cmim w=18.26u l=18.26u

* bottom-plate sampling switches at vref (0.6 V)
* pMOS on at vss and off at the quiet rail, with their wells at vref, so the
* channel charge that each bank keeps when it opens does not follow VDD.
* nMOS gates at VDD put the supply's value at each sample into the two banks,
* 0.13 mV of the 0.31 mV that a 20 mV ripple at 13.56 MHz left at the input.
* With the wells on the rail instead, the model bench at tt and the supply
* bench at the fast corner stopped with "timestep too small" at a second
* sample. 1/0.5 um a unit has two thirds of the old nMOS's channel charge,
* 29 kOhm a unit at ss, 1.08 V, 0 C, so 15 ns with 0.5 pF.
xs0 b0 samp vref vref sg13_lv_pmos w=3u l=0.5u ng=3
xs1 b1 samp vref vref sg13_lv_pmos w=1u l=0.5u ng=1
xs2 b2 samp vref vref sg13_lv_pmos w=2u l=0.5u ng=2
xs3 b3 samp vref vref sg13_lv_pmos w=4u l=0.5u ng=4

* transfer switches at vcmi (0.35 V)
* 1/0.13 um a unit, 0.7 V of gate drive at the virtual ground; about 3 kOhm a
* unit at ss, 1.08 V, 0 C.
xt0 b0 xfer0 vg vss sg13_lv_nmos w=3u l=0.13u ng=3
xt1 b1 xfer1 vg vss sg13_lv_nmos w=1u l=0.13u ng=1
xt2 b2 xfer2 vg vss sg13_lv_nmos w=2u l=0.13u ng=2
xt3 b3 xfer3 vg vss sg13_lv_nmos w=4u l=0.13u ng=4

* bottom-plate and wiring loads
xcw0 b0 vss cparasitic c=15f
xcw1 b1 vss cparasitic c=5f
xcw2 b2 vss cparasitic c=10f
xcw3 b3 vss cparasitic c=20f
xcw4 top vss cparasitic c=40f
.ends c1side

* Top-plate transmission gate
* Its resistance must stay low and flat over 0.6 to 0.85 V, because the lag of
* 5 pF behind the ramp is sampled at two different levels.
.subckt tgate a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=10u l=0.13u ng=4 $ about 150 Ohm with the pMOS at tt
xp a onb b vdd sg13_lv_pmos w=20u l=0.13u ng=8
.ends tgate

* PGA
.subckt pga vdd vss vq vin vref outp outn vgp vgn ainp ainn cmfb cmctl ib_ota
+ clk a1 a2 g0 g1 g2 pshort t0 t1 t2 t3 t4 t5 half hold

* OTA with trim DAC and its references
xref vdd vss ib_ota vcp vtail vbpref vcm vcmi iref ota_bias
xota vdd vss ainp ainn outp outn c1 c2 cmfb cmctl t0 t1 t2 t3 t4 t5 half
+ ib_ota vcp vtail vbpref vcm iref ota_core

* CMFB phases, refreshed only while the outputs are shorted
* Each c2 edge kicks the outputs by their difference times the CMFB
* capacitors, so the clock stops with c2 high whenever the outputs are apart.
xck1 clk short clkgb vdd vss nand2
xck2 clkgb clkg vdd vss inv
xph clkg c1 c2 vdd vss phgen

* sample delays
xd1 a1i s1 vdd vss sdelay
xd2 a2i s2 vdd vss sdelay
xai1 a1 a1b vdd vss inv
xai2 a1b a1i vdd vss inv
xai3 a2 a2b vdd vss inv
xai4 a2b a2i vdd vss inv

* derived edges
* Top plates open after bottom plates, the ties open and the top plates join
* before any bottom plate reaches the OTA. Joining first leaves both bottom
* islands at one level, so their parasitic charge cannot differ between sides.
xe1 s1 s1d vdd vss dchain
xe2 s2 s2d vdd vss dchain
xe3 s2d s2dd vdd vss dchain
xe4 s2dd s2x vdd vss dchain

* p side: first sample
* The bottom-plate driver stands on the quiet rail, so its high level is the
* off level of the pMOS sampling switches.
xgp1a s1 s1b vdd vss inv
xgp1 s1b sampp vq vss inv4
xgp2 s1d topp vdd vss inv4
xgp3 topp toppbb vdd vss inv4
xtopp vin xp topp toppbb vdd vss tgate

* n side: second sample
xgn1a s2 s2b vdd vss inv
xgn1 s2b sampn vq vss inv4
xgn2 s2d topn vdd vss inv4
xgn3 topn topnbb vdd vss inv4
xtopn vin xn topn topnbb vdd vss tgate

* join top plates
xj1 s2dd joinb vdd vss inv4
xj2 joinb join vdd vss inv4
xjoin xp xn join joinb vdd vss tgate

* segment transfer enables
xx0a s2x xfb vdd vss inv
xx0 xfb xf0 vdd vss inv4
xg0 g0 s2x gn0 vdd vss nand2
xg1 g1 s2x gn1 vdd vss nand2
xg2 g2 s2x gn2 vdd vss nand2
xx1 gn0 xf1 vdd vss inv4
xx2 gn1 xf2 vdd vss inv4
xx3 gn2 xf3 vdd vss inv4

* C1 banks
xbankp xp vref vgp sampp xf0 xf1 xf2 xf3 vss c1side
xbankn xn vref vgn sampn xf0 xf1 xf2 xf3 vss c1side

* C2, across the OTA
xc2p outn vgp cap_cmim w=18.26u l=18.26u $ C2 = Cu sets G = 3 + code
xc2n outp vgn cap_cmim w=18.26u l=18.26u

* virtual-ground ties to vcmi, open from the second sample on
xt1 s2d tie vdd vss inv4
xtiep vgp tie vcmi vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 1.5 kOhm keeps 2 pi GBW R C2 under 0.1
xtien vgn tie vcmi vss sg13_lv_nmos w=2u l=0.13u ng=2

* output short: pshort while not holding
xo1 pshort tie shb vdd vss nand2
xo2 shb short vdd vss inv4
xshort outp short outn vss sg13_lv_nmos w=24u l=1u ng=6 $ long channel at 0.54 V, about 700 Ohm at ss, 1.08 V, 0 C

* hold to the integrator and sensor mux
xh1 s2d holdb vdd vss inv
xh2 holdb hold vdd vss inv4

* wire loads
xcw1 vgp vss cparasitic c=20f
xcw2 vgn vss cparasitic c=20f
xcw3 outp vss cparasitic c=30f
xcw4 outn vss cparasitic c=30f
xcw5 xp vss cparasitic c=20f
xcw6 xn vss cparasitic c=20f
xcw7 vin vss cparasitic c=30f
xcw8 sampp vss cparasitic c=60f
xcw9 sampn vss cparasitic c=60f
.ends pga
