arrayramp offset after calibration at one supply and conversion at another, gain 3
.include ../cells/bias.spice
.include ../cells/quiet_rail.spice
.include ../cells/pga.spice
.include ../cells/comparator.spice
.include ../cells/ctrl.spice

.param vdd=1.2 vdd_convert=1.2
.param tu1=6u tu2=7u tu3=10u trstn=12u
.param treset=2u tint=1u thold=2u tlead=0.5u
.param tconv1=61u tmove=67u tramp=5u tconv2=74u
.param tread1={tconv1+treset+tint+thold} tend={tconv2+treset+tint+thold}

* supply, moved slowly from vdd to vdd_convert after calibration
vdd vdd 0 pwl(0 0 2u {vdd} {tmove} {vdd} {tmove+tramp} {vdd_convert})

* reference decoupled by 1 nF with 1 Ohm of ESR, and a still integrator output
vcm vcm0 0 0.6
rcm vcm0 vcmint 50
cdcm vcmint dcm 1n
rdcm dcm 0 1
vin vin0 0 0.6
rin vin0 vin 200

* host levels follow the supply
* Each host pin is a unit waveform scaled by the supply, so that no pin
* stands above the supply once it has moved down. The logic's output bridges
* keep vdd as their high level, and every one of them drives a kit gate on
* the moving supply, which restores the level.
vclku clku 0 pulse(0 1 2u 2n 2n 248n 500n)
bclk clk0 0 v=v(clku)*v(vdd)
rclk clk0 clk 1k
vrnu rstnu 0 pwl(0 0 {trstn} 0 {trstn+2n} 1)
brn rstn0 0 v=v(rstnu)*v(vdd)
rrn rstn0 rst_n 1k

* one conversion before the supply moves and one after
vrstu rstu 0 pwl(0 0 {tconv1} 0 {tconv1+2n} 1 {tconv1+treset} 1 {tconv1+treset+2n} 0
+ {tconv2} 0 {tconv2+2n} 1 {tconv2+treset} 1 {tconv2+treset+2n} 0)
brst rst0 0 v=v(rstu)*v(vdd)
rrst rst0 rst 1k
vintgu intgu 0 pwl(0 0 {tconv1+treset-tlead} 0 {tconv1+treset-tlead+2n} 1
+ {tconv1+treset+tint} 1 {tconv1+treset+tint+2n} 0
+ {tconv2+treset-tlead} 0 {tconv2+treset-tlead+2n} 1
+ {tconv2+treset+tint} 1 {tconv2+treset+tint+2n} 0)
bintg intg0 0 v=v(intgu)*v(vdd)
rintg intg0 intg 1k
rc0 0 ch0 1k
rc1 0 ch1 1k
rg0 0 gain0 1k
rg1 0 gain1 1k
rg2 0 gain2 1k

* sample once with the trim at its reset code, before rst_n is released
va1u a1u 0 pwl(0 0 {tu1} 0 {tu1+2n} 1 {tu3} 1 {tu3+2n} 0)
ba1 a1t0 0 v=v(a1u)*v(vdd)
ra1 a1t0 a1t 1k
va2u a2u 0 pwl(0 0 {tu2} 0 {tu2+2n} 1 {tu3} 1 {tu3+2n} 0)
ba2 a2t0 0 v=v(a2u)*v(vdd)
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

.save v(outp) v(outn) v(cal_done) v(vdd)
* Steps of at most 10 ns, as in the cal bench
.tran 2n {tend} 0 10n

* untrimmed, calibrated at vdd, then converted at vdd_convert
.meas tran vuntrim_p find v(outp) at={tu3-50n}
.meas tran vuntrim_n find v(outn) at={tu3-50n}
.meas tran vuntrim param='vuntrim_p-vuntrim_n'
.meas tran offset_untrimmed_mv param='vuntrim/3*1000'
.meas tran tdone when v(cal_done)={vdd/2} rise=1
.meas tran done_us param='(tdone-trstn)*1e6'
.meas tran vcal_p find v(outp) at={tread1-50n}
.meas tran vcal_n find v(outn) at={tread1-50n}
.meas tran vcal param='vcal_p-vcal_n'
.meas tran offset_before_mv param='abs(vcal)/3*1000'
.meas tran vmoved_p find v(outp) at={tend-50n}
.meas tran vmoved_n find v(outn) at={tend-50n}
.meas tran vmoved param='vmoved_p-vmoved_n'
.meas tran offset_mv param='abs(vmoved)/3*1000'
.meas tran shift_mv param='(vmoved-vcal)/3*1000'
.meas tran vdd_moved find v(vdd) at={tend-50n}

.control
set num_threads=1
run
quit
.endc
.end
