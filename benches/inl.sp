arrayramp linearity against sensor conductance, 350 k to 800 k, 6 us, gain 3
.include ../cells/arrayramp.spice

.param vdd=1.2

.param trstn=12u tstart=62u tint=6u treset=2u thold=2u tlead=0.5u
.param tconv={treset+tint+thold}
.param tend={tstart+5*tconv+0.2u}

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
vdp vdp0 0 0.6
rdp vdp0 vdump 50
cddp vdump ddp 1n
rddp ddp 0 1

* five sensors equally spaced in conductance; the fifth is channel 0 with a
* second resistor relayed in parallel on the test board
rs0 sens0 vsense 800k
rs1 sens1 vsense 605.405k
rs2 sens2 vsense 486.957k
rs3 sens3 vsense 407.273k
rs4 relay vsense 622.222k
srel sens0 relay relayon 0 boardrelay
.model boardrelay sw vt=0.6 vh=0.1 ron=1 roff=1e14
vrel relayon 0 pwl(0 0 {tstart+4*tconv-1u} 0 {tstart+4*tconv-1u+10n} 1.2)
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

* host phases: five conversions of tint
vrst rst0 0 pulse(0 {vdd} {tstart} 2n 2n {treset} {tconv} 5)
rrst rst0 rst 1k
vintg intg0 0 pulse(0 {vdd} {tstart+treset-tlead} 2n 2n {tlead+tint} {tconv} 5)
rintg intg0 intg 1k

* channel select 0, 1, 2, 3, 0; gain code 0
vch0 ch00 0 pwl(0 0 {tstart+tconv-0.2u} 0 {tstart+tconv-0.2u+2n} {vdd} {tstart+2*tconv-0.2u} {vdd}
+ {tstart+2*tconv-0.2u+2n} 0 {tstart+3*tconv-0.2u} 0 {tstart+3*tconv-0.2u+2n} {vdd}
+ {tstart+4*tconv-0.2u} {vdd} {tstart+4*tconv-0.2u+2n} 0)
rch0 ch00 ch0 1k
vch1 ch10 0 pwl(0 0 {tstart+2*tconv-0.2u} 0 {tstart+2*tconv-0.2u+2n} {vdd}
+ {tstart+4*tconv-0.2u} {vdd} {tstart+4*tconv-0.2u+2n} 0)
rch1 ch10 ch1 1k
rg0 0 gain0 1k
rg1 0 gain1 1k
rg2 0 gain2 1k

* device under test
xdut vdd 0 sens0 sens1 sens2 sens3 vcmint vdump clk rst_n rst intg ch0 ch1 gain0 gain1 gain2
+ outp outn cal_done arrayramp
cop outp 0 1p
con outn 0 1p

.save v(outp) v(outn) v(cal_done)
* Steps of at most 10 ns. At 20 ns a few runs stopped with "timestep too
* small" at a second sample, where the C1 banks, virtual grounds and top
* plates become one floating capacitor network within 3 ns.
.tran 2n {tend} 0 10n

* held outputs, read just before each next reset
.meas tran vout1_p find v(outp) at={tstart+1*tconv-50n}
.meas tran vout1_n find v(outn) at={tstart+1*tconv-50n}
.meas tran vout1 param='vout1_p-vout1_n'
.meas tran vout2_p find v(outp) at={tstart+2*tconv-50n}
.meas tran vout2_n find v(outn) at={tstart+2*tconv-50n}
.meas tran vout2 param='vout2_p-vout2_n'
.meas tran vout3_p find v(outp) at={tstart+3*tconv-50n}
.meas tran vout3_n find v(outn) at={tstart+3*tconv-50n}
.meas tran vout3 param='vout3_p-vout3_n'
.meas tran vout4_p find v(outp) at={tstart+4*tconv-50n}
.meas tran vout4_n find v(outn) at={tstart+4*tconv-50n}
.meas tran vout4 param='vout4_p-vout4_n'
.meas tran vout5_p find v(outp) at={tstart+5*tconv-50n}
.meas tran vout5_n find v(outn) at={tstart+5*tconv-50n}
.meas tran vout5 param='vout5_p-vout5_n'
.meas tran gsens1 param='1e6/800e3'
.meas tran gsens2 param='1e6/605.405e3'
.meas tran gsens3 param='1e6/486.957e3'
.meas tran gsens4 param='1e6/407.273e3'
.meas tran gsens5 param='1e6/800e3+1e6/622.222e3'

.control
set num_threads=1
run
quit
.endc
.end
