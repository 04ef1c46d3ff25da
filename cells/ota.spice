* Folded-cascode OTA with switched-capacitor CMFB

.include gates.spice

.subckt ota vdd vss inp inn outp outn foldp foldn cmfb cmctl c1 c2 vcm vbpref vtail vbn vcp

* input pair, drawn as a common-centroid quad
xtail tail vtail vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 20 uA, ten times the reference diode
xm1a foldp inp tail tail sg13_lv_pmos w=24u l=0.4u ng=4 $ weak inversion for gm/Id near 24 at 10 uA, 19 um2 a side for 0.5 mV sigma
xm1b foldp inp tail tail sg13_lv_pmos w=24u l=0.4u ng=4
xm2a foldn inn tail tail sg13_lv_pmos w=24u l=0.4u ng=4
xm2b foldn inn tail tail sg13_lv_pmos w=24u l=0.4u ng=4
xdm tail tail tail tail sg13_lv_pmos w=24u l=0.4u ng=4 $ row-end dummies of the quad, one finger at each end of both rows

* folding sinks
xn1 foldp vbn vss vss sg13_lv_nmos w=42u l=2.4u ng=14 $ 14 uA in moderate inversion with a VDSAT of 0.11 to 0.16 V, 100 um2 for 0.4 mV sigma
xn2 foldn vbn vss vss sg13_lv_nmos w=42u l=2.4u ng=14
xdn vss vss vss vss sg13_lv_nmos w=6u l=2.4u ng=2 $ row-end dummies of the sinks

* nMOS cascodes, gain-boosted
xn3 outn gcp foldp vss sg13_lv_nmos w=16u l=1u ng=4 $ weak inversion at 3.4 uA, saturated above 0.11 V
xn4 outp gcn foldn vss sg13_lv_nmos w=16u l=1u ng=4

* boosters
xa1 gcp foldp vsb vsb sg13_lv_pmos w=1u l=1u ng=1 $ common source at 0.5 uA, gain near 20
xa2 gcn foldn vsb vsb sg13_lv_pmos w=1u l=1u ng=1
xl1 gcp vbn vss vss sg13_lv_nmos w=1.5u l=2.4u ng=1 $ 0.5 uA load
xl2 gcn vbn vss vss sg13_lv_nmos w=1.5u l=2.4u ng=1

* booster source level
* The folding nodes sit 14 to 40 mV above the sinks' VDSAT over the corners.
* They cannot go much higher, because at full swing one output is 0.3 V
* under VDD/2 and its cascode needs its own VDSAT above the folding node.
xvs vsb vtail vdd vdd sg13_lv_pmos w=3u l=1u ng=1 $ 3 uA, 2 uA left for the level device
xlv vss vss vsb vsb sg13_lv_pmos w=1u l=1.4u ng=1 $ strong inversion, folding nodes at 0.13 V (slow) to 0.2 V (fast)

* pMOS cascodes
xp3 outn vcp topp vdd sg13_lv_pmos w=24u l=1u ng=4 $ weak inversion at 3.4 uA
xp4 outp vcp topn vdd sg13_lv_pmos w=24u l=1u ng=4

* top sources under common-mode control
xp1 topp cmctl vdd vdd sg13_lv_pmos w=12u l=1.2u ng=4 $ 3.4 uA in moderate inversion, gm a quarter of the pair's
xp2 topn cmctl vdd vdd sg13_lv_pmos w=12u l=1.2u ng=4
xdp vdd vdd vdd vdd sg13_lv_pmos w=6u l=1.2u ng=2 $ row-end dummies of the top sources

* phase buffers
xb1 c1 p1 p1b vdd vss buf2
xb2 c2 p2 p2b vdd vss buf2

* sensing capacitors
xcc1 outp cmfb cap_cmim w=10u l=10u $ 150 fF
xcc2 outn cmfb cap_cmim w=10u l=10u

* switched capacitors
xcs1 sp1 sp2 cap_cmim w=10u l=10u
xcs2 sn1 sn2 cap_cmim w=10u l=10u

* refresh from the references while c1 is high
xs1n sp1 p1 vcm vss sg13_lv_nmos w=0.5u l=1u ng=1 $ gate pair 35 kOhm at 0.54 V, ss, 1.08 V, 0 C, long L for the low overdrive
xs1p sp1 p1b vcm vdd sg13_lv_pmos w=0.5u l=1u ng=1
xs2n sp2 p1 vbpref vss sg13_lv_nmos w=0.5u l=1u ng=1 $ 50 kOhm at 0.6 V, ss, 1.08 V, 0 C
xs2p sp2 p1b vbpref vdd sg13_lv_pmos w=0.5u l=1u ng=1
xs3n sn1 p1 vcm vss sg13_lv_nmos w=0.5u l=1u ng=1
xs3p sn1 p1b vcm vdd sg13_lv_pmos w=0.5u l=1u ng=1
xs4n sn2 p1 vbpref vss sg13_lv_nmos w=0.5u l=1u ng=1
xs4p sn2 p1b vbpref vdd sg13_lv_pmos w=0.5u l=1u ng=1

* share with the sensing pair while c2 is high
xs5n sp1 p2 outp vss sg13_lv_nmos w=0.5u l=1u ng=1 $ 70 kOhm worst (at 0.68 V) over 0.24 to 0.84 V, ss, 1.08 V, 0 C; 10 ns with Cs
xs5p sp1 p2b outp vdd sg13_lv_pmos w=0.5u l=1u ng=1
xs6n sp2 p2 cmfb vss sg13_lv_nmos w=0.5u l=1u ng=1
xs6p sp2 p2b cmfb vdd sg13_lv_pmos w=0.5u l=1u ng=1
xs7n sn1 p2 outn vss sg13_lv_nmos w=0.5u l=1u ng=1
xs7p sn1 p2b outn vdd sg13_lv_pmos w=0.5u l=1u ng=1
xs8n sn2 p2 cmfb vss sg13_lv_nmos w=0.5u l=1u ng=1
xs8p sn2 p2b cmfb vdd sg13_lv_pmos w=0.5u l=1u ng=1

.ends ota
