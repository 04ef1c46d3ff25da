* Sensor multiplexer

.subckt sensor_mux vdd vss vq sens0 sens1 sens2 sens3 vdump force sense sel0 sel1 sel2 sel3 hold
.include gates.spice

* Every switch is a pMOS with its well and its off level on the quiet rail vq
* and its on level at vss, so no level that follows VDD reaches the force and
* sense nodes through a gate or a well. An nMOS half would need its gate at
* VDD, and its gate current (about 4 nA at the fast corner for 24u/1u) flowed
* into the summing node.
.subckt mux_channel vq vss pad vdump force sense sel enable

* decode
xnand sel enable offn vq vss nand2
xon offn on vq vss inv4
xoff on off vq vss inv4

* switches
xmf pad off force vq sg13_lv_pmos w=24u l=0.2u ng=6 $ 1.3 kOhm at ss, 1.08 V, 0 C; L=0.2 gives the least gate area and leakage for it
xms pad off sense vq sg13_lv_pmos w=12u l=0.2u ng=3 $ carries no current, 2.5 kOhm at ss, 1.08 V, 0 C, whose noise sits at the op-amp input
xmd pad on vdump vq sg13_lv_pmos w=12u l=0.2u ng=3 $ 2.5 kOhm at ss, 1.08 V, 0 C, 12 mV drop at 20 kOhm

xcw1 pad vss cparasitic c=20f
.ends mux_channel

* hold overrides every select
xhold hold enable vq vss inv

xch0 vq vss sens0 vdump force sense sel0 enable mux_channel
xch1 vq vss sens1 vdump force sense sel1 enable mux_channel
xch2 vq vss sens2 vdump force sense sel2 enable mux_channel
xch3 vq vss sens3 vdump force sense sel3 enable mux_channel

* wire loads
xcw1 force vss cparasitic c=60f
xcw2 sense vss cparasitic c=40f

.ends sensor_mux
