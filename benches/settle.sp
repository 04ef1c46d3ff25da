arrayramp PGA settling at gain 10, 0.5 V differential output step
.include ../cells/bias.spice
.include ../cells/quiet_rail.spice
.include ../cells/pga.spice
.include ../cells/comparator.spice

.param vdd=1.2
.param tsup=1u ta1=3u tstep=3.6u ta2=4u tend=6u thold=26u

* ramp up the supply and the reference, decoupled by 1 nF with 1 Ohm of ESR,
* then step vin 50 mV between the samples
vdd vdd 0 pwl(0 0 {tsup} {vdd})
vref vref0 0 pwl(0 0 {tsup} 0.6)
rref vref0 vref 50
cref vref dref 1n
rdref dref 0 1
vin vin0 0 pwl(0 0 {tsup} 0.6 {tstep} 0.6 {tstep+5n} 0.65)
rin vin0 vin 200

* run the clock at 2 MHz once the supply is up
vclk clk0 0 pulse(0 {vdd} {tsup} 2n 2n 248n 500n)
rclk clk0 clk 1k

* reset until ta1, then sample at ta1 and ta2
va1 a10 0 pwl(0 0 {ta1} 0 {ta1+2n} {vdd})
ra1 a10 a1 1k
va2 a20 0 pwl(0 0 {ta2} 0 {ta2+2n} {vdd})
ra2 a20 a2 1k

* set gain 10, the output short enabled and the trim at mid-scale
rg0 vdd g0 1k
rg1 vdd g1 1k
rg2 vdd g2 1k
rps vdd pshort 1k
rt5 vdd t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
rhalf 0 half 1k

* bias the PGA and load the integrator output
xbias vdd 0 ib_int ib_ota ib_rail ib_ref bias
xrail vdd 0 ib_rail ib_ref vq quiet_rail
xmload ib_int ib_int 0 0 sg13_lv_nmos w=2u l=2u ng=1

* load the PGA with the ADC and the comparator
xpga vdd 0 vq vin vref outp outn vgp vgn vgp vgn cmfb cmfb ib_ota
+ clk a1 a2 g0 g1 g2 pshort t0 t1 t2 t3 t4 t5 half hold pga
cop outp 0 1p
con outn 0 1p
xcmp vdd 0 outp outn cmp_clk cmp comparator
rcc 0 cmp_clk 1k

.save v(outp) v(outn) v(xpga.xf0) v(vdd) v(vgp) v(vgn)
* Steps of 5 ns move settle_ns by under 1 ns against steps of 1 ns with
* reltol=1e-4.
.tran 1n {thold} 0 5n
.options method=gear

.control
set num_threads=1
run

* find the transfer edge and the settled value over 100 ns at tend
* The transfer enable xf0 can also rise during the supply ramp, so its last
* rise is taken.
let vd = v(outp)-v(outn)
let last = length(time)-1
let vhalf = v(vdd)[last]/2
meas tran dbg_txfer when v(xpga.xf0)=$&vhalf rise=last
meas tran dbg_vfinal avg vd from=5.9u to=6u

* find the last exit from the 1 mV band
let err = abs(vd-dbg_vfinal)-1m
meas tran dbg_tlast when err=0 cross=last from=0 to=6u
let settle_ns = (dbg_tlast-dbg_txfer)*1e9
print settle_ns

* drift of the held output and of the virtual grounds from 6 us to the end
let tlast = time[length(time)-1]
let tlate = tlast-100n
let hold_us = (tlast-6u)*1e6
meas tran dbg_vd_late avg vd from=$&tlate to=$&tlast
let hold_drift_uv_per_us = (dbg_vd_late-dbg_vfinal)/hold_us*1e6
let vgcm = (v(vgp)+v(vgn))/2
meas tran dbg_vg_early avg vgcm from=5.9u to=6u
meas tran dbg_vg_late avg vgcm from=$&tlate to=$&tlast
let vg_drift_mv_per_us = (dbg_vg_late-dbg_vg_early)/hold_us*1000
print hold_us hold_drift_uv_per_us vg_drift_mv_per_us
wrdata settle_waves.txt vd v(xpga.xf0)
quit
.endc
.end
