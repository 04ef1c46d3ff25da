arrayramp PGA for the model: sample delays and closed-loop gain at the eight gain codes

.param tsup=1u tclk=3u tfirst=3.5u tcyc=2.35u thigh=2.05u tsamp=0.6u tstep=0.38u
.param tend={tfirst+8*tcyc}

* input step of each code, for about 0.45 V at the output
.param dv0={0.45/3} dv1={0.45/4} dv2={0.45/5} dv3={0.45/6}
.param dv4={0.45/7} dv5={0.45/8} dv6={0.45/9} dv7={0.45/10}

* supply and reference, decoupled by 1 nF with 1 Ohm of ESR
vdd vdd 0 pwl(0 0 {tsup} {vdd})
vref vref0 0 pwl(0 0 {tsup} 0.6)
rref vref0 vref 50
cref vref dref 1n
rdref dref 0 1

* Input at 0.6 V for the first sample, then one step of dv between the
* samples, back to 0.6 V in the next reset. Each code has its own source in
* the chain.
vin0 in0 0 pwl(0 0 {tsup} 0.6)
vstep0 in1 in0 pulse(0 {dv0} {tfirst+0*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep1 in2 in1 pulse(0 {dv1} {tfirst+1*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep2 in3 in2 pulse(0 {dv2} {tfirst+2*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep3 in4 in3 pulse(0 {dv3} {tfirst+3*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep4 in5 in4 pulse(0 {dv4} {tfirst+4*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep5 in6 in5 pulse(0 {dv5} {tfirst+5*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep6 in7 in6 pulse(0 {dv6} {tfirst+6*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep7 in8 in7 pulse(0 {dv7} {tfirst+7*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
rin in8 vin 200

* Clock the CMFB from the end of the supply ramp, then hold the clock low,
* which leaves c2 high as the PGA's own gate does. Clock edges cost most of
* the time steps: with the clock running throughout, the held outputs moved
* by 0.004 % at code 0 and 0.04 % at code 7 (tt) for 70 % more CPU time.
vclk clk0 0 pulse(0 {vdd} {tsup} 2n 2n 248n 500n {(tclk-tsup)/500n})
rclk clk0 clk 1k

* one conversion for each code: reset, first sample, second sample and hold
va1 a10 0 pulse(0 {vdd} {tfirst} 1n 1n {thigh-1n} {tcyc} 8)
ra1 a10 a1 1k
va2 a20 0 pulse(0 {vdd} {tfirst+tsamp} 1n 1n {thigh-tsamp-1n} {tcyc} 8)
ra2 a20 a2 1k

* gain codes 0 to 7, each set during its reset
vg0 g00 0 pulse(0 {vdd} {tfirst+tcyc-0.2u} 1n 1n {tcyc-1n} {2*tcyc})
rg0 g00 g0 1k
vg1 g10 0 pulse(0 {vdd} {tfirst+2*tcyc-0.2u} 1n 1n {2*tcyc-1n} {4*tcyc})
rg1 g10 g1 1k
vg2 g20 0 pulse(0 {vdd} {tfirst+4*tcyc-0.2u} 1n 1n {4*tcyc-1n} {8*tcyc})
rg2 g20 g2 1k

* output short enabled, trim code 32, half-step unit off
rps vdd pshort 1k
rt5 vdd t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
rhalf 0 half 1k

* bias the PGA and load the integrator output
xbias vdd 0 ib_int ib_ota ib_dly ib_rail ib_ref bias
xmrail ib_rail ib_rail 0 0 sg13_lv_nmos w=2u l=4u ng=1
xmref ib_ref ib_ref 0 0 sg13_lv_nmos w=2u l=4u ng=1
xmload ib_int ib_int 0 0 sg13_lv_nmos w=2u l=2u ng=1

* PGA loaded by the ADC and the comparator
xpga vdd 0 vin vref outp outn vgp vgn vgp vgn cmfb cmfb ib_ota ib_dly
+ clk a1 a2 g0 g1 g2 pshort t0 t1 t2 t3 t4 t5 half hold pga
cop outp 0 1p
con outn 0 1p
xcmp vdd 0 outp outn cmp_clk cmp comparator
rcc 0 cmp_clk 1k

.save v(outp) v(outn) v(a1) v(a2) v(xpga.sampp) v(xpga.sampn)
.tran 2n {tend} 0 10n

* sample delays of the first conversion, from each phase edge to its bottom plates opening
.meas tran d_sample1 trig v(a1) val={vdd/2} td={tfirst-50n} rise=1 targ v(xpga.sampp) val={vdd/2} td={tfirst-50n} fall=1
.meas tran d_sample2 trig v(a2) val={vdd/2} td={tfirst-50n} rise=1 targ v(xpga.sampn) val={vdd/2} td={tfirst-50n} fall=1

.csparam tfirst={tfirst} tcyc={tcyc} thigh={thigh}
.csparam dv0={dv0} dv1={dv1} dv2={dv2} dv3={dv3} dv4={dv4} dv5={dv5} dv6={dv6} dv7={dv7}

.control
set num_threads=1
run

* held output of each code, just before its reset, and its input step
let vd = v(outp) - v(outn)
foreach code 0 1 2 3 4 5 6 7
  let tread = tfirst + {$code} * tcyc + thigh - 20n
  meas tran vout_{$code} find vd at=$&tread
  let step_{$code} = dv{$code}
  print step_{$code}
end
quit
.endc

.end
