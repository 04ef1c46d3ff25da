arrayramp supply step and ripple during conversion, 800 k, gain 10, 4 us
.include ../cells/bias.spice
.include ../cells/quiet_rail.spice
.include ../cells/sensor_mux.spice
.include ../cells/integrator.spice
.include ../cells/pga.spice
.include ../cells/comparator.spice

* Five conversions from a fixed trim code, without the calibration. The
* second has a supply step in its integration and the fourth a sine ripple
* through the whole conversion; each is read against the mean of the clean
* conversions on either side of it.
.param tstart=6u treset=1u tint=4u thold=1.6u tsel=0.25u
.param tconv={treset+tint+thold}
.param tend={tstart+5*tconv}
.param gain=10

* step of 10 mV with a 100 ns edge, placed as a share of the integration
.param dstep=10m tedge=100n step_at=0.5
.param tstep={tstart+tconv+treset+step_at*(tint-tedge)}

* ripple of 20 mV amplitude from the fourth reset to the fourth reading
.param ripple=20m frq=13.56meg phase=0
.param ton={tstart+3*tconv} toff={tstart+4*tconv-20n}

* supply, ramped at start-up
bvdd vdd 0 v={vdd}*min(time/1u,1)+{dstep}*min(max((time-{tstep})/{tedge},0),1)
+ +((time>{ton} && time<{toff}) ? {ripple}*sin(6.283185307*{frq}*(time-{ton})+{phase}) : 0)

* board references, decoupled at the pins by 1 nF with 1 Ohm of ESR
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

* sensor on channel 0, the others at 20 k, with their lead capacitance
rs0 sens0 vsense 800k
rs1 sens1 vsense 20k
rs2 sens2 vsense 20k
rs3 sens3 vsense 20k
cp0 sens0 0 10p
cp1 sens1 0 10p
cp2 sens2 0 10p
cp3 sens3 0 10p

* host clock from the end of the supply ramp
vclk clk0 0 pulse(0 {vdd} 1u 2n 2n 248n 500n)
rclk clk0 clk 1k
cclk clk 0 200f

* Control lines as the logic drives them in conversion, 1 ns edges through
* 1 kOhm, at the fixed supply level of the logic's bridges.
vpark park0 0 pwl(0 {vdd} {tstart+tsel} {vdd} {tstart+tsel+1n} 0)
rpark park0 park 1k
vrst rst0 0 pulse({vdd} 0 {tstart+treset} 1n 1n {tint+thold-1n} {tconv} 5)
rrst rst0 int_rst 1k
va1 a10 0 pulse(0 {vdd} {tstart+treset} 1n 1n {tint+thold-1n} {tconv} 5)
ra1 a10 a1 1k
va2 a20 0 pulse(0 {vdd} {tstart+treset+tint} 1n 1n {thold-1n} {tconv} 5)
ra2 a20 a2 1k
vsel0 sel00 0 pwl(0 0 {tstart+tsel} 0 {tstart+tsel+1n} {vdd})
rsel0 sel00 sel0 1k
rsel1 0 sel1 1k
rsel2 0 sel2 1k
rsel3 0 sel3 1k

* gain code 7, output short enabled, comparator idle, trim code 32
vhigh high 0 {vdd}
rg0 high g0 1k
rg1 high g1 1k
rg2 high g2 1k
rps high pshort 1k
rcc 0 cmp_clk 1k
rt5 high t5 1k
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

.save v(outp) v(outn) v(vint) v(vdd) v(vq)
.tran 2n {tend} 0 10n

* held outputs, read just before each next reset
.meas tran vout1_p find v(outp) at={tstart+1*tconv-50n}
.meas tran vout1_n find v(outn) at={tstart+1*tconv-50n}
.meas tran vout2_p find v(outp) at={tstart+2*tconv-50n}
.meas tran vout2_n find v(outn) at={tstart+2*tconv-50n}
.meas tran vout3_p find v(outp) at={tstart+3*tconv-50n}
.meas tran vout3_n find v(outn) at={tstart+3*tconv-50n}
.meas tran vout4_p find v(outp) at={tstart+4*tconv-50n}
.meas tran vout4_n find v(outn) at={tstart+4*tconv-50n}
.meas tran vout5_p find v(outp) at={tstart+5*tconv-50n}
.meas tran vout5_n find v(outn) at={tstart+5*tconv-50n}
.meas tran dbg_vout1 param='vout1_p-vout1_n'
.meas tran dbg_vout2 param='vout2_p-vout2_n'
.meas tran dbg_vout3 param='vout3_p-vout3_n'
.meas tran dbg_vout4 param='vout4_p-vout4_n'
.meas tran dbg_vout5 param='vout5_p-vout5_n'

* input-referred errors of the disturbed conversions, in mV
.meas tran step_error_mv param='(dbg_vout2-(dbg_vout1+dbg_vout3)/2)/gain*1000'
.meas tran ripple_error_mv param='(dbg_vout4-(dbg_vout3+dbg_vout5)/2)/gain*1000'
.meas tran step_mv param='abs(step_error_mv)'
.meas tran ripple_mv param='abs(ripple_error_mv)'

* quiet rail during the clean conversions
.meas tran dbg_vq avg v(vq) from={tstart} to={tstart+tconv}

.control
set num_threads=1
run
quit
.endc
.end
