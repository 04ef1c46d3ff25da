arrayramp whole channel: power-up, calibration and four conversions
.include ../cells/arrayramp.spice

.param vdd=1.2

.param trstn=12u tcal1=20u tcal2=40u
.param t1=62u tint1=0.35u
.param t2=67.4u tint2=0.5u
.param t3=72.9u tint3=1.75u
.param t4=79.65u tint4=4u
.param treset=3u thold=2u tlead=0.5u
.param tend={t4+treset+tint4+thold+0.2u}

* supply and board references, decoupled at the pins by 1 nF with 1 Ohm of ESR
vdd vdd 0 pwl(0 0 2u {vdd})
vcm vcm0 0 0.6
rcm vcm0 vcmint 50
cdcm vcmint dcm 1n
rdcm dcm 0 1
vsn vsn0 0 0.5
rsn vsn0 vsense 50
cdsn vsense dsn 1n
rdsn dsn 0 1
vdp vdp0 0 0.57
rdp vdp0 vdump 50
cddp vdump ddp 1n
rddp ddp 0 1

* sensors with their lead capacitance
rs0 sens0 vsense 20k
rs1 sens1 vsense 100k
rs2 sens2 vsense 350k
rs3 sens3 vsense 800k
cp0 sens0 0 10p
cp1 sens1 0 10p
cp2 sens2 0 10p
cp3 sens3 0 10p

* clock from the end of the supply ramp, and start-up reset
* A clock that swings above a supply still ramping drives the gates past
* their rails, which no pad allows, and stopped the run with "timestep too
* small" at the clk node.
vclk clk0 0 pulse(0 {vdd} 2u 2n 2n 248n 500n)
rclk clk0 clk 1k
vrn rstn0 0 pwl(0 0 {trstn} 0 {trstn+2n} {vdd})
rrn rstn0 rst_n 1k

* host phases; the pulses during calibration must be ignored
vrst rst0 0 pwl(0 0 {tcal1} 0 {tcal1+2n} {vdd} {tcal1+2u} {vdd} {tcal1+2u+2n} 0
+ {tcal2} 0 {tcal2+2n} {vdd} {tcal2+1u} {vdd} {tcal2+1u+2n} 0
+ {t1} 0 {t1+2n} {vdd} {t1+treset} {vdd} {t1+treset+2n} 0
+ {t2} 0 {t2+2n} {vdd} {t2+treset} {vdd} {t2+treset+2n} 0
+ {t3} 0 {t3+2n} {vdd} {t3+treset} {vdd} {t3+treset+2n} 0
+ {t4} 0 {t4+2n} {vdd} {t4+treset} {vdd} {t4+treset+2n} 0)
rrst rst0 rst 1k
vintg intg0 0 pwl(0 0 {tcal1+1u} 0 {tcal1+1u+2n} {vdd} {tcal1+3u} {vdd} {tcal1+3u+2n} 0
+ {t1+treset-tlead} 0 {t1+treset-tlead+2n} {vdd} {t1+treset+tint1} {vdd} {t1+treset+tint1+2n} 0
+ {t2+treset-tlead} 0 {t2+treset-tlead+2n} {vdd} {t2+treset+tint2} {vdd} {t2+treset+tint2+2n} 0
+ {t3+treset-tlead} 0 {t3+treset-tlead+2n} {vdd} {t3+treset+tint3} {vdd} {t3+treset+tint3+2n} 0
+ {t4+treset-tlead} 0 {t4+treset-tlead+2n} {vdd} {t4+treset+tint4} {vdd} {t4+treset+tint4+2n} 0)
rintg intg0 intg 1k

* channel and gain code, set ahead of each reset
vch0 ch00 0 pwl(0 0 {t2-0.2u} 0 {t2-0.2u+2n} {vdd} {t3-0.2u} {vdd} {t3-0.2u+2n} 0
+ {t4-0.2u} 0 {t4-0.2u+2n} {vdd})
rch0 ch00 ch0 1k
vch1 ch10 0 pwl(0 0 {t3-0.2u} 0 {t3-0.2u+2n} {vdd})
rch1 ch10 ch1 1k
vgn gn0 0 pwl(0 0 {t2-0.2u} 0 {t2-0.2u+2n} {vdd})
rg0 gn0 gain0 1k
rg1 gn0 gain1 1k
rg2 gn0 gain2 1k

* device under test, with the ADC's input on each output
xdut vdd 0 sens0 sens1 sens2 sens3 vcmint vdump clk rst_n rst intg ch0 ch1 gain0 gain1 gain2
+ outp outn cal_done arrayramp
cop outp 0 1p
con outn 0 1p

.save v(outp) v(outn) v(xdut.vint) v(cal_done) v(rst) v(intg) v(rst_n) i(vdd)
* Steps of at most 10 ns. At 20 ns a few runs stopped with "timestep too
* small" at a second sample, where the C1 banks, virtual grounds and top
* plates become one floating capacitor network within 3 ns.
.tran 2n {tend} 0 10n

* calibration time
.meas tran tdone when v(cal_done)={vdd/2} rise=1
.meas tran done_us param='(tdone-trstn)*1e6'

* held outputs, read just before the next reset
.meas tran vout1_p find v(outp) at={t2-50n}
.meas tran vout1_n find v(outn) at={t2-50n}
.meas tran vout1 param='vout1_p-vout1_n'
.meas tran vout2_p find v(outp) at={t3-50n}
.meas tran vout2_n find v(outn) at={t3-50n}
.meas tran vout2 param='vout2_p-vout2_n'
.meas tran vout3_p find v(outp) at={t4-50n}
.meas tran vout3_n find v(outn) at={t4-50n}
.meas tran vout3 param='vout3_p-vout3_n'
.meas tran vout4_p find v(outp) at={tend-50n}
.meas tran vout4_n find v(outn) at={tend-50n}
.meas tran vout4 param='vout4_p-vout4_n'
.meas tran videal1 param='3*0.1*tint1/(20e3*10e-12)'
.meas tran videal2 param='10*0.1*tint2/(100e3*10e-12)'
.meas tran videal3 param='10*0.1*tint3/(350e3*10e-12)'
.meas tran videal4 param='10*0.1*tint4/(800e3*10e-12)'

* supply power over the first conversion cycle
.meas tran isup avg i(vdd) from={t1} to={t2}
.meas tran power_uw param='-isup*vdd*1e6'

.control
set num_threads=1
run
wrdata convert_waves.txt v(outp) v(outn) v(xdut.vint) v(cal_done) v(rst) v(intg)
quit
.endc
.end
