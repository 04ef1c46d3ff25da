* Gain-stage OTA references

.subckt ota_bias vdd vss ib vcp vtail vbpref vcm vcmi iref

* input diode, cascoded like the sinks
xnbc ib vcn nb vss sg13_lv_nmos w=6.4u l=1u ng=1 $ cascode density of the core, so nb sits at the folding-node voltage
xnb nb ib vss vss sg13_lv_nmos w=6u l=2.4u ng=2 $ 2 uA, two 3 um fingers like every mirror here, since narrow-width shifts spoil the ratios in weak inversion at slow

* tail reference, 2 uA
xnt nt ib vss vss sg13_lv_nmos w=6u l=2.4u ng=2
xntc vtail vcn nt vss sg13_lv_nmos w=6.4u l=1u ng=1
xpt vtail vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* nMOS cascode bias, 1 uA
xpn vcn vtail vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xvcn vcn vcn vss vss sg13_lv_nmos w=0.5u l=3u ng=1 $ holds the mirror drains near the folding-node voltage

* pMOS cascode bias, 1 uA
xnp np ib vss vss sg13_lv_nmos w=3u l=2.4u ng=1
xnpc vcp vcn np vss sg13_lv_nmos w=3.2u l=1u ng=1
xvcp vcp vcp vdd vdd sg13_lv_pmos w=0.7u l=2u ng=1

* top source reference for the CMFB, 2 uA
xnr nr ib vss vss sg13_lv_nmos w=6u l=2.4u ng=2
xnrc vbpref vcn nr vss sg13_lv_nmos w=6.4u l=1u ng=1
xprc vbpref vcp qr vdd sg13_lv_pmos w=9.6u l=1u ng=1
xpr qr vbpref vdd vdd sg13_lv_pmos w=7u l=1.2u ng=2 $ 2 uA, 7/12 of a top source for its 3.4 uA

* trim DAC reference, 1 uA
xnd nd ib vss vss sg13_lv_nmos w=3u l=2.4u ng=1
xndc iref vcn nd vss sg13_lv_nmos w=3.2u l=1u ng=1

* input common mode, 2 uA
* The level stands on ground. Taken from VDD, it moved the pair's drains
* by the whole supply step, and the pair's output conductance then moved the
* calibrated offset when the supply changed after calibration.
xpm vcmi vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ copy of the tail reference
xnm vcmi vcmi vss vss sg13_lv_nmos w=2u l=1u ng=1 $ diode, vcmi 0.35 V at slow and 0.26 V at fast at any supply, the tail keeps over 0.3 V
xcm vcmi vss cap_cmim w=25u l=25u

* output common-mode reference, VDD/2
xh1 vcm vcm vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
xh2 vss vss vcm vcm sg13_lv_pmos w=0.5u l=4u ng=1 $ own well at its source, so both diodes see the same bias

* wire loads, with the lines into ota_core
xcw1 vcmi vss cparasitic c=10f
xcw2 vcm vss cparasitic c=10f
xcw3 vbpref vss cparasitic c=10f
xcw4 vcp vss cparasitic c=10f
xcw5 vtail vss cparasitic c=10f
xcw6 iref vss cparasitic c=10f
xcw7 ib vss cparasitic c=10f

.ends ota_bias
