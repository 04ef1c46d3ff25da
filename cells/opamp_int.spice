* Integrator op-amp

.subckt opamp_int vdd vss inp inn out ib rst
.include gates.spice

* bias input filter
xmb ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 $ diode for the 2 uA from the bias cell
xrf ib nb vss rhigh w=0.5u l=110u $ 357 kOhm at tt, with xcf a pole near 0.23 MHz on the supply current in ib
xcf nb vss cap_cmim w=36u l=36u $ 1.95 pF

* current sinks
xmt st nb vss vss sg13_lv_nmos w=22.8u l=1u ng=8 $ 18.8 uA tail at tt
xmtc tail vcn st vss sg13_lv_nmos w=22.8u l=1u ng=8 $ cascode at the density of xmt, so every sink has the same drain voltage and the top current tracks the tail
xm20 s20 nb vss vss sg13_lv_nmos w=4u l=1u ng=1 $ 3.8 uA into the top diode
xm20c vbp vcn s20 vss sg13_lv_nmos w=4u l=1u ng=1 $ cascode at the density of xmtc
xm22 s22 nb vss vss sg13_lv_nmos w=10u l=1u ng=2 $ 10 uA into the load diode, fast enough to charge xcl
xm22c vld vcn s22 vss sg13_lv_nmos w=10u l=1u ng=2 $ cascode at the density of xmtc

* top and load gates
xm21 vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 $ diode for xm3 and xm4
xm23 vld vld vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ diode for xm8 at two thirds of its width
xrl vld vbl vss rhigh w=0.5u l=110u $ 357 kOhm at tt, with xcl a pole near 56 kHz
xcl vbl vdd cap_cmim w=73u l=73u $ 8 pF, holds the load gate to VDD against the gate-drain overlap of xm8

* Speed up the load gate while rst is high. The branch has the current
* density of xm23, so vld does not move when it is cut off at the fall of rst.
xm32 s32 nb vss vss sg13_lv_nmos w=30u l=1u ng=6 $ three times xm22
xm32c q32 vcn s32 vss sg13_lv_nmos w=30u l=1u ng=6 $ cascode at the density of xm22c
xsn vlr rston q32 vss sg13_lv_nmos w=4u l=0.13u ng=1 $ cuts the branch current in integrate and hold
xm33 vlr vlr vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 $ three times xm23
xsr vlr rstb vld vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ joins the branch to vld in reset

* cascode gates
xm24 vcp nb vss vss sg13_lv_nmos w=4u l=1u ng=1 $ 5.1 uA, sets the settling time of vcp after power-up
xm25 vcp vcp vdd vdd sg13_lv_pmos w=2u l=3u ng=1 $ dense diode, fold nodes 0.25 to 0.41 V under VDD over the corners
xcvp vcp vdd cap_cmim w=18u l=18u $ 0.49 pF, holds vcp to VDD at high frequency
xm26 vcn vcp vdd vdd sg13_lv_pmos w=2u l=3u ng=1 $ copy of xm25, 5.1 uA
xm27 vcn vcn vss vss sg13_lv_nmos w=1.6u l=1u ng=1 $ dense diode, 0.07 to 0.17 V across every cascoded sink
xcvn vcn vss cap_cmim w=18u l=18u $ 0.49 pF
xm28 vci vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ half of xm21, 1.9 uA
xm29 vci vci tail vss sg13_lv_nmos w=0.5u l=3u ng=1 $ dense diode on the tail, 0.16 to 0.27 V across xm1 and xm2

* input pair
xm1 d1 inp tail vss sg13_lv_nmos w=48u l=1u ng=8 $ weak inversion, 226 uS at tt, large area against 1/f noise and offset
xm2 d2 inn tail vss sg13_lv_nmos w=48u l=1u ng=8 $ same as xm1
xm1c fa vci d1 vss sg13_lv_nmos w=12u l=0.5u ng=2 $ keeps the fold node off the pair drain and its gate overlap
xm2c fb vci d2 vss sg13_lv_nmos w=12u l=0.5u ng=2 $ same as xm1c

* folded cascode
xm3 fa vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=2 $ 11 uA at tt, 2.6 uA above the pair current, long channel for low gm and noise
xm4 fb vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=2 $ same as xm3
xm3c n1 vcp fa vdd sg13_lv_pmos w=6u l=0.5u ng=1 $ cascode, 2.0 to 3.5 uA over the corners
xm4c nd vcp fb vdd sg13_lv_pmos w=6u l=0.5u ng=1 $ same as xm3c
xm5c nd vcn s5 vss sg13_lv_nmos w=8u l=1u ng=1 $ low-voltage cascode, the plain nMOS mirror held the gain to about 70 dB
xm6c n1 vcn s6 vss sg13_lv_nmos w=8u l=1u ng=1 $ same as xm5c
xm5 s5 nd vss vss sg13_lv_nmos w=3u l=2u ng=1 $ moderate inversion keeps nd above the drain of xm5c at the fast corner
xm6 s6 nd vss vss sg13_lv_nmos w=3u l=2u ng=1 $ same as xm5

* output stage
xm7 out n1 vss vss sg13_lv_nmos w=5u l=1u ng=2 $ narrow, so n1 sits at 0.34 V or more, the headroom of the cascoded mirror
xm8 out vbl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 $ 16 uA at tt, gate held to VDD, gain within 6 dB up to 0.95 V at 1.08 V

* compensation
xrz n1 nz vss rppd w=1u l=63u $ 16 kOhm at tt, balances the integrate margin against the hold margin
xcc nz out cap_cmim w=38u l=38u $ 2.17 pF, GBW_AMP 14.6 MHz at tt

* reset compensation
xrb rst rston rstb vdd vss buf2
xcx out cx cap_cmim w=57u l=57u $ 4.9 pF, cuts the reset crossover under the pad pole
xmx cx rston nz vss sg13_lv_nmos w=8u l=1u ng=2 $ switch on the nz side near 0.4 V, where an nMOS alone conducts and no pMOS well touches out

* Bypass the filter resistors while rst is high, so the bias settles within the
* first reset after power-up. Both ends are at the same voltage when they open.
xsf ib rston nb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ across xrf
xsl vld rstb vbl vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ across xrl, wide because it charges xcl after power-up

* wire loads
xcw1 n1 vss cparasitic c=10f
xcw2 nd vss cparasitic c=10f
xcw3 nz vss cparasitic c=10f
xcw4 fa vss cparasitic c=5f
xcw5 fb vss cparasitic c=5f

.ends opamp_int
