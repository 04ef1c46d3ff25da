arrayramp trim DAC coverage, ota_core offset at codes 0, 31, 32 and 63, and the half-step unit
.include ../cells/bias.spice
.include ../cells/ota_bias.spice
.include ../cells/ota_core.spice
.include ../cells/comparator.spice

.param vdd=1.2

* supply
vdd vdd 0 pwl(0 0 2u {vdd})

* bias with its other outputs loaded
xbias vdd 0 ib_int ib_ota ib_rail ib_ref bias
xmrail ib_rail ib_rail 0 0 sg13_lv_nmos w=2u l=4u ng=1
xmref ib_ref ib_ref 0 0 sg13_lv_nmos w=2u l=4u ng=1
xmd1 ib_int ib_int 0 0 sg13_lv_nmos w=2u l=2u ng=1

* CMFB phases, 1 MHz, 10 ns apart, stopped with c2 high after two cycles
* to save time steps
* The clock starts at 4 us because the references of ota_bias settle only
* after about 3.6 us at the slow corner. With the clock from 1 us, the first
* window read code 32 about 0.02 mV short of its settled value there, and
* the half-step unit seemed to move the offset by 0.47 of a step. The output
* common mode then lies within 20 mV of VDD/2 at every corner.
vp1 p1 0 pulse(0 {vdd} 4u 2n 2n 486n 1u)
vp2 p2 0 pulse(0 {vdd} 4.5u 2n 2n 486n 1u)
bc1 c1s 0 v=(time < 6.5u) ? v(p1) : 0
bc2 c2s 0 v=(time < 6.5u) ? v(p2) : {vdd}
rc1 c1s c1 1k
rc2 c2s c2 1k

* trim codes in five windows of one run: 32, 31, 0, 63, then 32 with the
* half-step unit, which must move the offset by half a step against the code
.param tw1=7.5u tw2=8.5u tw3=9.5u tw4=10.5u tend=11.5u
vt5 t5s 0 pwl(0 {vdd} {tw1} {vdd} {tw1+2n} 0 {tw3} 0 {tw3+2n} {vdd})
vtl tls 0 pwl(0 0 {tw1} 0 {tw1+2n} {vdd} {tw2} {vdd} {tw2+2n} 0 {tw3} 0 {tw3+2n} {vdd} {tw4} {vdd} {tw4+2n} 0)
vhalf halfs 0 pwl(0 0 {tw4} 0 {tw4+2n} {vdd})
rt5 t5s t5 1k
rt4 tls t4 1k
rt3 tls t3 1k
rt2 tls t2 1k
rt1 tls t1 1k
rt0 tls t0 1k
rhalf halfs half 1k

* OTA core, loaded by the ADC and the comparator, CMFB loop closed
xref vdd 0 ib_ota vcp vtail vbpref vcm vcmi iref ota_bias
xdut vdd 0 inp inn outp outn c1 c2 cmfb cmfb t0 t1 t2 t3 t4 t5 half
+ ib_ota vcp vtail vbpref vcm iref ota_core
cop outp 0 1p
con outn 0 1p
xcmp vdd 0 outp outn cmpclk cmp comparator
rclk 0 cmpclk 1k

* Bench servo: unity differential feedback from the outputs to the inputs,
* around vcmi. The outputs then sit within Vos/A0 of balance and the input
* difference is minus the offset.
einp inp vcmi dn 0 0.5
einn inn vcmi dn 0 -0.5
edn dn 0 outn outp 1

.save v(dn) v(outp) v(outn)
.options method=gear

* Steps of at most 10 ns. With 25 ns, two of 30 schematic samples at the
* slow corner stopped with "timestep too small" as the references came up.
.tran 2n {tend} 0 10n

.control
set num_threads=1
run

* offset in each window, after 0.5 us of settling
meas tran dbg_dn32 avg v(dn) from=7u to=7.5u
meas tran dbg_dn31 avg v(dn) from=8u to=8.5u
meas tran dbg_dn0 avg v(dn) from=9u to=9.5u
meas tran dbg_dn63 avg v(dn) from=10u to=10.5u
meas tran dbg_dnhalf avg v(dn) from=11u to=11.5u
let vos_32 = -dbg_dn32*1000
let vos_31 = -dbg_dn31*1000
let vos_0 = -dbg_dn0*1000
let vos_63 = -dbg_dn63*1000
let vos_half = -dbg_dnhalf*1000
echo "dbg_vos_code_0 = $&vos_0"
echo "dbg_vos_code_31 = $&vos_31"
echo "dbg_vos_code_32 = $&vos_32"
echo "dbg_vos_code_63 = $&vos_63"
echo "dbg_vos_half_32 = $&vos_half"

* figures
let vos_mv = (vos_31 + vos_32)/2
let step_mv = vos_32 - vos_31
let half_span_mv = (vos_63 - vos_0)/2
let cover_ratio = vos_mv/half_span_mv
print vos_mv
print step_mv
print cover_ratio
let half_ratio = (vos_32 - vos_half)/step_mv
print half_ratio
echo "dbg_half_span_mv = $&half_span_mv"
quit
.endc
.end
