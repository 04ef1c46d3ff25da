arrayramp PGA for the model: open-loop gain in calibration, sample delays, closed-loop gain at the eight gain codes and output swing

.param tsup=1u trel1=3.5u topen=6.5u tshort=1u dstep=0.2m
.param trel2={trel1+topen+tshort} tclk3={trel2+topen}
.param tfirst={tclk3+tshort+0.5u} tcyc=2.55u thigh=2.25u tsamp=0.7u tstep=0.5u
.param tend={tfirst+11*tcyc}

* input step of each code, for about 0.45 V at the output
.param dv0={0.45/3} dv1={0.45/4} dv2={0.45/5} dv3={0.45/6}
.param dv4={0.45/7} dv5={0.45/8} dv6={0.45/9} dv7={0.45/10}

* input steps of three more conversions at code 7, for 0.75, 0.95 and 1.15 V
.param dvl0={0.75/10} dvl1={0.95/10} dvl2={1.15/10}

* supply and reference, decoupled by 1 nF with 1 Ohm of ESR
vdd vdd 0 pwl(0 0 {tsup} {vdd})
vref vref0 0 pwl(0 0 {tsup} 0.6)
rref vref0 vref 50
cref vref dref 1n
rdref dref 0 1

* Input at 0.6 V for the first sample, then one step of dv between the
* samples, back to 0.6 V in the next reset. Each conversion has its own
* source in the chain. The step starts 0.5 us after a1 rises, after the
* first sample (D is 343 ns at fast and 412 ns at 85 C and 1.08 V),
* and ends 50 ns before a2 rises; the output is read about 1.2 us after the
* second sample.
vin0 in0 0 pwl(0 0 {tsup} 0.6)
vstep0 in1 in0 pulse(0 {dv0} {tfirst+0*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep1 in2 in1 pulse(0 {dv1} {tfirst+1*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep2 in3 in2 pulse(0 {dv2} {tfirst+2*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep3 in4 in3 pulse(0 {dv3} {tfirst+3*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep4 in5 in4 pulse(0 {dv4} {tfirst+4*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep5 in6 in5 pulse(0 {dv5} {tfirst+5*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep6 in7 in6 pulse(0 {dv6} {tfirst+6*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vstep7 in8 in7 pulse(0 {dv7} {tfirst+7*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vlevel0 in9 in8 pulse(0 {dvl0} {tfirst+8*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vlevel1 in10 in9 pulse(0 {dvl1} {tfirst+9*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
vlevel2 in11 in10 pulse(0 {dvl2} {tfirst+10*tcyc+tstep} 150n 150n {thigh-tstep-0.15u} {10*tend})
rin in11 vin 200

* Clock the CMFB only while the outputs are shorted: from the end of the
* supply ramp to the first release, and for the two cycles after each open
* loop. Clock edges cost most of the time steps: with the clock running
* throughout, the held outputs moved by 0.004 % at code 0 and 0.04 % at
* code 7 (tt) for 70 % more CPU time.
vclk1 clk1 0 pulse(0 {vdd} {tsup} 2n 2n 248n 500n {(trel1-tsup)/500n})
vclk2 clk2 clk1 pulse(0 {vdd} {trel1+topen} 2n 2n 248n 500n {tshort/500n})
vclk3 clk0 clk2 pulse(0 {vdd} {tclk3} 2n 2n 248n 500n {tshort/500n})
rclk clk0 clk 1k

* Two calibration steps at code 32 with the half-step unit on, the way the
* logic drives the first trial: outputs shorted, then released for the 13
* cycles to the comparator's decision. The second step adds dstep across the
* OTA inputs at its release, so the difference of the two outputs is the
* open-loop gain times dstep.
vps ps0 0 pwl(0 {vdd} {trel1} {vdd} {trel1+1n} 0 {trel1+topen} 0 {trel1+topen+1n} {vdd}
+ {trel2} {vdd} {trel2+1n} 0 {tclk3} 0 {tclk3+1n} {vdd})
rps ps0 pshort 1k
vhalf half0 0 pwl(0 {vdd} {tclk3} {vdd} {tclk3+1n} 0)
rhalf half0 half 1k
vsp ainp vgp pwl(0 0 {trel2} 0 {trel2+1n} {dstep/2} {tclk3} {dstep/2} {tclk3+1n} 0)
vsn vgn ainn pwl(0 0 {trel2} 0 {trel2+1n} {dstep/2} {tclk3} {dstep/2} {tclk3+1n} 0)

* one conversion for each code and level: reset, first sample, second sample and hold
va1 a10 0 pulse(0 {vdd} {tfirst} 1n 1n {thigh-1n} {tcyc} 11)
ra1 a10 a1 1k
va2 a20 0 pulse(0 {vdd} {tfirst+tsamp} 1n 1n {thigh-tsamp-1n} {tcyc} 11)
ra2 a20 a2 1k

* gain codes 0 to 7, each set during its reset, then 7 for the levels
.param tg1={tfirst+1*tcyc-0.2u} tg2={tfirst+2*tcyc-0.2u} tg3={tfirst+3*tcyc-0.2u}
.param tg4={tfirst+4*tcyc-0.2u} tg5={tfirst+5*tcyc-0.2u} tg6={tfirst+6*tcyc-0.2u}
.param tg7={tfirst+7*tcyc-0.2u}
vg0 g00 0 pwl(0 0 {tg1} 0 {tg1+1n} {vdd} {tg2} {vdd} {tg2+1n} 0 {tg3} 0 {tg3+1n} {vdd}
+ {tg4} {vdd} {tg4+1n} 0 {tg5} 0 {tg5+1n} {vdd} {tg6} {vdd} {tg6+1n} 0 {tg7} 0 {tg7+1n} {vdd})
rg0 g00 g0 1k
vg1 g10 0 pwl(0 0 {tg2} 0 {tg2+1n} {vdd} {tg4} {vdd} {tg4+1n} 0 {tg6} 0 {tg6+1n} {vdd})
rg1 g10 g1 1k
vg2 g20 0 pwl(0 0 {tg4} 0 {tg4+1n} {vdd})
rg2 g20 g2 1k

* trim code 32
rt5 vdd t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* bias the PGA and load the integrator output
xbias vdd 0 ib_int ib_ota ib_rail ib_ref bias
xrail vdd 0 ib_rail ib_ref vq quiet_rail
xmload ib_int ib_int 0 0 sg13_lv_nmos w=2u l=2u ng=1

* PGA loaded by the ADC and the comparator
xpga vdd 0 vq vin vref outp outn vgp vgn ainp ainn cmfb cmfb ib_ota
+ clk a1 a2 g0 g1 g2 pshort t0 t1 t2 t3 t4 t5 half hold pga
cop outp 0 1p
con outn 0 1p
xcmp vdd 0 outp outn cmp_clk cmp comparator
rcc 0 cmp_clk 1k

.save v(outp) v(outn) v(a1) v(a2) v(xpga.s1) v(xpga.s2)
.tran 2n {tend} 0 10n

* sample delays of the first conversion, from each phase edge to its delay cell
.meas tran d_sample1 trig v(a1) val={vdd/2} td={tfirst-50n} rise=1 targ v(xpga.s1) val={vdd/2} td={tfirst-50n} rise=1
.meas tran d_sample2 trig v(a2) val={vdd/2} td={tfirst-50n} rise=1 targ v(xpga.s2) val={vdd/2} td={tfirst-50n} rise=1

.csparam tfirst={tfirst} tcyc={tcyc} thigh={thigh} dstep={dstep}
.csparam tdecide1={trel1+topen} tdecide2={trel2+topen}
.csparam dv0={dv0} dv1={dv1} dv2={dv2} dv3={dv3} dv4={dv4} dv5={dv5} dv6={dv6} dv7={dv7}
.csparam dvl0={dvl0} dvl1={dvl1} dvl2={dvl2}

.control
set num_threads=1
run
let vd = v(outp) - v(outn)

* open-loop outputs at the two decisions, and the input step
meas tran open_ref find vd at=$&tdecide1
meas tran open_stepped find vd at=$&tdecide2
let open_step = dstep
print open_step

* held output of each code, just before its reset, and its input step
foreach code 0 1 2 3 4 5 6 7
  let tread = tfirst + {$code} * tcyc + thigh - 20n
  meas tran vout_{$code} find vd at=$&tread
  let step_{$code} = dv{$code}
  print step_{$code}
end

* held output of each level at code 7
foreach level 0 1 2
  let tread = tfirst + (8 + {$level}) * tcyc + thigh - 20n
  meas tran level_{$level} find vd at=$&tread
  let level_step_{$level} = dvl{$level}
  print level_step_{$level}
end
quit
.endc

.end
