arrayramp trim DAC for the model: ota_core offset at codes 32, 31, 0 and 63, and the half-step unit

* supply
vdd vdd 0 pwl(0 0 2u {vdd})

* bias with its other outputs loaded
xbias vdd 0 ib_int ib_ota ib_rail ib_ref bias
xmrail ib_rail ib_rail 0 0 sg13_lv_nmos w=2u l=4u ng=1
xmref ib_ref ib_ref 0 0 sg13_lv_nmos w=2u l=4u ng=1
xmd1 ib_int ib_int 0 0 sg13_lv_nmos w=2u l=2u ng=1

* CMFB phases, 1 MHz, stopped with c2 high after two cycles, from 4 us as in
* the trim bench, so that every window reads settled references
vp1 p1 0 pulse(0 {vdd} 4u 2n 2n 486n 1u)
vp2 p2 0 pulse(0 {vdd} 4.5u 2n 2n 486n 1u)
bc1 c1s 0 v=(time < 6.5u) ? v(p1) : 0
bc2 c2s 0 v=(time < 6.5u) ? v(p2) : {vdd}
rc1 c1s c1 1k
rc2 c2s c2 1k

* trim codes in five windows of one run: 32, 31, 0, 63, then 32 with the half-step unit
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

* unity differential feedback around vcmi, so the input difference is minus the offset
einp inp vcmi dn 0 0.5
einn inn vcmi dn 0 -0.5
edn dn 0 outn outp 1

.save v(dn) v(outp) v(outn)
.tran 2n {tend} 0 10n

.control
set num_threads=1
run

* offset in each window after 0.5 us of settling, in mV
meas tran dn32 avg v(dn) from=7u to=7.5u
meas tran dn31 avg v(dn) from=8u to=8.5u
meas tran dn0 avg v(dn) from=9u to=9.5u
meas tran dn63 avg v(dn) from=10u to=10.5u
meas tran dnhalf avg v(dn) from=11u to=11.5u
let vos_32_mv = -dn32 * 1000
let vos_31_mv = -dn31 * 1000
let vos_0_mv = -dn0 * 1000
let vos_63_mv = -dn63 * 1000
let vos_half_mv = -dnhalf * 1000
print vos_32_mv vos_31_mv vos_0_mv vos_63_mv vos_half_mv
quit
.endc

.end
