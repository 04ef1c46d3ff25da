arrayramp channel blocks in conversion, five sensors 350 k to 800 k, 6 us, gain 3

* The model bench puts the corner's header, the sign-off cells and the
* project's own sub-blocks in front of this deck.

.param tstart=6u tint=6u treset=0.6u thold=1.2u tsel=0.25u
.param tconv={treset+tint+thold}
.param tend={tstart+5*tconv}

* supply and board references, decoupled at the pins by 1 nF with 1 Ohm of ESR
vdd vdd 0 pwl(0 0 1u {vdd})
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

* host clock from the end of the supply ramp
vclk clk0 0 pulse(0 {vdd} 1u 2n 2n 248n 500n)
rclk clk0 clk 1k
cclk clk 0 200f

* Control lines as the logic drives them in conversion, 1 ns edges through
* 1 kOhm. park falls at the first clock edge of the first reset, and each
* select changes at the first clock edge of its reset, where the logic takes
* the channel from the host.
vpark park0 0 pwl(0 {vdd} {tstart+tsel} {vdd} {tstart+tsel+1n} 0)
rpark park0 park 1k
vrst rst0 0 pulse({vdd} 0 {tstart+treset} 1n 1n {tint+thold-1n} {tconv} 5)
rrst rst0 int_rst 1k
va1 a10 0 pulse(0 {vdd} {tstart+treset} 1n 1n {tint+thold-1n} {tconv} 5)
ra1 a10 a1 1k
va2 a20 0 pulse(0 {vdd} {tstart+treset+tint} 1n 1n {thold-1n} {tconv} 5)
ra2 a20 a2 1k

* channel select 0, 1, 2, 3, 0
vsel0 sel00 0 pwl(0 0 {tstart+tsel} 0 {tstart+tsel+1n} {vdd} {tstart+tconv+tsel} {vdd}
+ {tstart+tconv+tsel+1n} 0 {tstart+4*tconv+tsel} 0 {tstart+4*tconv+tsel+1n} {vdd})
rsel0 sel00 sel0 1k
vsel1 sel10 0 pwl(0 0 {tstart+tconv+tsel} 0 {tstart+tconv+tsel+1n} {vdd}
+ {tstart+2*tconv+tsel} {vdd} {tstart+2*tconv+tsel+1n} 0)
rsel1 sel10 sel1 1k
vsel2 sel20 0 pwl(0 0 {tstart+2*tconv+tsel} 0 {tstart+2*tconv+tsel+1n} {vdd}
+ {tstart+3*tconv+tsel} {vdd} {tstart+3*tconv+tsel+1n} 0)
rsel2 sel20 sel2 1k
vsel3 sel30 0 pwl(0 0 {tstart+3*tconv+tsel} 0 {tstart+3*tconv+tsel+1n} {vdd}
+ {tstart+4*tconv+tsel} {vdd} {tstart+4*tconv+tsel+1n} 0)
rsel3 sel30 sel3 1k

* gain code 0, output short enabled, comparator idle, trim code 32, half-step unit off
rg0 0 g0 1k
rg1 0 g1 1k
rg2 0 g2 1k
rps vdd pshort 1k
rcc 0 cmp_clk 1k
rt5 vdd t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
rhalf 0 half 1k

* the channel's analog blocks, wired as in the top level without the logic
xbias vdd 0 ib_int ib_ota ib_rail ib_ref bias
xrail vdd 0 ib_rail ib_ref vq quiet_rail
xmux vdd 0 vq sens0 sens1 sens2 sens3 vdump force fb sel0 sel1 sel2 sel3 hold sensor_mux
xint vdd 0 vq vcmint force fb fb vint ib_int int_rst hold park integrator
xpga vdd 0 vq vint vcmint outp outn vgp vgn vgp vgn cmfb cmfb ib_ota
+ clk a1 a2 g0 g1 g2 pshort t0 t1 t2 t3 t4 t5 half hold pga
xcmp vdd 0 outp outn cmp_clk cmp comparator
xcw1 vint 0 cparasitic c=50f
xcw2 fb 0 cparasitic c=20f
xcw3 force 0 cparasitic c=30f

* ADC input
cop outp 0 1p
con outn 0 1p

.save v(outp) v(outn) v(vint)
* Steps of at most 10 ns across the second sample, as in the linearity bench.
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

.control
set num_threads=1
run
quit
.endc
.end
