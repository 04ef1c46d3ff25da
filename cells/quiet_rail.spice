* Quiet rail for the switch drivers and wells

.subckt quiet_rail vdd vss ib ibref vq

* mirror the bias current
xmn ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 $ 2 uA diode, long L for the ratio over the supply
xmn1 pg ib vss vss sg13_lv_nmos w=2u l=4u ng=1 $ copy of xmn into the pMOS diode
xmp pg pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 $ 2 uA diode, its gate follows VDD
xcpg pg vdd cap_cmim w=10u l=10u $ 150 fF holds pg to VDD above the mirror's own bandwidth

* reference
* The bias current is PTAT over the bias resistor, so its drop across a
* resistor of the same type rises with temperature and cancels the
* follower's falling Vsg. The rail then stays within about 0.1 V of 0.9 V.
* The bias cell's own output feeds the resistor, because a second mirror
* here carried its error across the supply into the reference.
xrr ibref vss vss rppd w=0.5u l=515u $ about 295 kOhm, 0.59 V at tt
xcr ibref vss cap_cmim w=20u l=20u $ 0.6 pF, filters the reference with the resistor near 1 MHz

* follower
xmu vq pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ 4 uA pull-up, saturated down to 0.2 V below VDD
xmf vss ibref vq vq sg13_lv_pmos w=20u l=0.5u ng=4 $ weak inversion, 8.5 kOhm at 4 uA, own well at the rail

* decoupling
xmc vq vss vq vq sg13_lv_pmos w=30u l=10u ng=3 $ 5 pF, a driver's gate charge moves the rail under 20 mV for about 40 ns

* wire load
xcw1 vq vss cparasitic c=50f
.ends quiet_rail
