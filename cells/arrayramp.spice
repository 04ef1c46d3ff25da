* arrayramp top level

.include bias.spice
.include quiet_rail.spice
.include sensor_mux.spice
.include integrator.spice
.include pga.spice
.include comparator.spice
.include ctrl.spice

.subckt arrayramp vdd vss sens0 sens1 sens2 sens3 vcmint vdump clk rst_n rst intg
+ ch0 ch1 gain0 gain1 gain2 outp outn cal_done

* bias currents and the quiet rail
xbias vdd vss ib_int ib_ota ib_rail ib_ref bias
xrail vdd vss ib_rail ib_ref vq quiet_rail

* sensor multiplexer and integrator
xmux vdd vss vq sens0 sens1 sens2 sens3 vdump force fb sel0 sel1 sel2 sel3 hold sensor_mux
xint vdd vss vq vcmint force fb fb vint ib_int int_rst hold park integrator

* gain stage with its trim and calibration comparator
xpga vdd vss vq vint vcmint outp outn vgp vgn vgp vgn cmfb cmfb ib_ota
+ clk a1 a2 g0 g1 g2 pshort t0 t1 t2 t3 t4 t5 half hold pga
xcmp vdd vss outp outn cmp_clk cmp comparator

* control logic; its cal output (search running) drives no analog block, since
* park and int_rst already carry the calibration state
xctl vdd vss clk rst_n rst intg ch0 ch1 gain0 gain1 gain2 cmp int_rst park cal
+ sel0 sel1 sel2 sel3 a1 a2 g0 g1 g2 pshort cmp_clk t0 t1 t2 t3 t4 t5 half cal_done ctrl

* wire loads
xcw1 vint vss cparasitic c=50f
xcw2 fb vss cparasitic c=20f
xcw3 force vss cparasitic c=30f
.ends arrayramp
