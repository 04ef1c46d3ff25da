arrayramp gain-stage offset before and after the start-up calibration, gain 3
.include ../cells/bias.spice
.include ../cells/quiet_rail.spice
.include ../cells/pga.spice
.include ../cells/comparator.spice
.include ../cells/ctrl.spice

.param vdd=1.2
.param tu1=6u tu2=7u tu3=10u trstn=12u
.param tconv=61u treset=2u tint=1u thold=2u tlead=0.5u
.param tend={tconv+treset+tint+thold}

* supply, reference decoupled by 1 nF with 1 Ohm of ESR, and a still integrator
* output (zero input change)
vdd vdd 0 pwl(0 0 2u {vdd})
vcm vcm0 0 0.6
rcm vcm0 vcmint 50
cdcm vcmint dcm 1n
rdcm dcm 0 1
vin vin0 0 0.6
rin vin0 vin 200

* clock from the end of the supply ramp, and start-up reset
* A clock that swings above a supply still ramping drives the gates past
* their rails, which no pad allows, and stopped the run with "timestep too
* small" at the clk node.
vclk clk0 0 pulse(0 {vdd} 2u 2n 2n 248n 500n)
rclk clk0 clk 1k
vrn rstn0 0 pwl(0 0 {trstn} 0 {trstn+2n} {vdd})
rrn rstn0 rst_n 1k

* one conversion after calibration
vrst rst0 0 pwl(0 0 {tconv} 0 {tconv+2n} {vdd} {tconv+treset} {vdd} {tconv+treset+2n} 0)
rrst rst0 rst 1k
vintg intg0 0 pwl(0 0 {tconv+treset-tlead} 0 {tconv+treset-tlead+2n} {vdd}
+ {tconv+treset+tint} {vdd} {tconv+treset+tint+2n} 0)
rintg intg0 intg 1k
rc0 0 ch0 1k
rc1 0 ch1 1k
rg0 0 gain0 1k
rg1 0 gain1 1k
rg2 0 gain2 1k

* Sample once with the trim at its reset code, before rst_n is released. The
* logic holds the code at 32 and both sample triggers low in reset, so the
* test fixture ORs its own triggers onto them for this conversion alone,
* through kit-transistor gates.
va1 a1t0 0 pwl(0 0 {tu1} 0 {tu1+2n} {vdd} {tu3} {vdd} {tu3+2n} 0)
ra1 a1t0 a1t 1k
va2 a2t0 0 pwl(0 0 {tu2} 0 {tu2+2n} {vdd} {tu3} {vdd} {tu3+2n} 0)
ra2 a2t0 a2t 1k
xor1 a1l a1t a1n vdd 0 nor2
xor2 a1n a1 vdd 0 inv4
xor3 a2l a2t a2n vdd 0 nor2
xor4 a2n a2 vdd 0 inv4

* bias, gain stage, comparator and logic
xbias vdd 0 ib_int ib_ota ib_rail ib_ref bias
xrail vdd 0 ib_rail ib_ref vq quiet_rail
xmload ib_int ib_int 0 0 sg13_lv_nmos w=2u l=2u ng=1
xpga vdd 0 vq vin vcmint outp outn vgp vgn vgp vgn cmfb cmfb ib_ota
+ clk a1 a2 g0 g1 g2 pshort t0 t1 t2 t3 t4 t5 half hold pga
xcmp vdd 0 outp outn cmp_clk cmp comparator
xctl vdd 0 clk rst_n rst intg ch0 ch1 gain0 gain1 gain2 cmp int_rst park cal
+ sel0 sel1 sel2 sel3 a1l a2l g0 g1 g2 pshort cmp_clk t0 t1 t2 t3 t4 t5 half cal_done ctrl
cop outp 0 1p
con outn 0 1p

.save v(outp) v(outn) v(cal_done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
* Steps of at most 10 ns. At 20 ns a few runs stopped with "timestep too
* small" at a second sample, where the C1 banks, virtual grounds and top
* plates become one floating capacitor network within 3 ns.
.tran 2n {tend} 0 10n

* untrimmed, then calibrated
.meas tran vuntrim_p find v(outp) at={tu3-50n}
.meas tran vuntrim_n find v(outn) at={tu3-50n}
.meas tran vuntrim param='vuntrim_p-vuntrim_n'
.meas tran offset_untrimmed_mv param='vuntrim/3*1000'
.meas tran tdone when v(cal_done)={vdd/2} rise=1
.meas tran done_us param='(tdone-trstn)*1e6'
.meas tran vcal_p find v(outp) at={tend-50n}
.meas tran vcal_n find v(outn) at={tend-50n}
.meas tran vcal param='vcal_p-vcal_n'
.meas tran offset_mv param='abs(vcal)/3*1000'

.control
set num_threads=1
run
wrdata cal_waves.txt v(outp) v(outn) v(cal_done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
quit
.endc
.end
