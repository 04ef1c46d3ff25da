* Constant-gm bias

.subckt bias vdd vss ib_int ib_ota ib_rail ib_ref

* core
xm1 vbn vbn vss vss sg13_lv_nmos w=20u l=2u ng=4 $ W/L of 10 keeps the core in weak inversion at 2 uA
xm2 d2 vbn ns vss sg13_lv_nmos w=80u l=2u ng=16 $ four times xm1, 42 mV across xr1 at tt
xm2c vbp vc d2 vss sg13_lv_nmos w=20u l=1u ng=4 $ holds d2 near vbn, cuts the supply dependence to 0.6 %/100 mV
xr1 ns vss vss rppd w=1u l=84u $ about 22 kOhm, 2.0 uA at tt
xm3 vbn vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ long channel for mirror accuracy over the supply range
xm4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ same as xm3

* cascode gate
xm11 vc vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 $ half of xm4, 1 uA
xm12 vc vc vss vss sg13_lv_nmos w=1u l=8u ng=1 $ weak diode, vc about 0.42 V at every corner

* start-up
xm5a sx vss su1 vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ stack of four, pull-up of about 90 nA
xm5b su1 vss su2 vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ part of the pull-up stack
xm5c su2 vss su3 vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ part of the pull-up stack
xm5d su3 vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ part of the pull-up stack
xm6 sx vbn vss vss sg13_lv_nmos w=16u l=1u ng=4 $ sinks about 3 uA once the core runs, so sx stays under 5 mV
xm7 vbp sx vbn vss sg13_lv_nmos w=1u l=1u ng=1 $ kicks current into vbn while sx is high

* outputs
xm8 ib_int vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ copy of xm4, 2 uA
xm9 ib_ota vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ copy of xm4, 2 uA
xm13 ib_rail vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ copy of xm4, 2 uA
xm14 ib_ref vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ copy of xm4, 2 uA

* wire loads
xcw1 vbp vss cparasitic c=30f
xcw2 vbn vss cparasitic c=10f

.ends bias
