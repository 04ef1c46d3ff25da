arrayramp gain-stage settling at gain 10, 0.5 V differential output step
.include ../cells/bias.spice
.include ../cells/ota_bias.spice
.include ../cells/ota_core.spice
.include ../cells/comparator.spice

.param vdd=1.2
.param tfreeze=6u trel=6.1u tstep=7u tend=8.2u

* supply
vdd vdd 0 pwl(0 0 2u {vdd})

* bias with its other outputs loaded
xbias vdd 0 ib_int ib_ota ib_dly bias
xmd1 ib_int ib_int 0 0 sg13_lv_nmos w=2u l=2u ng=1
xmd2 ib_dly ib_dly 0 0 sg13_lv_nmos w=2u l=4u ng=1

* CMFB phases, 1 MHz, 10 ns apart. They stop with c2 high before the
* release, since every c2 edge with the outputs apart kicks the differential
* output by Cs times the swing.
vp1 p1 0 pulse(0 {vdd} 2u 2n 2n 486n 1u)
vp2 p2 0 pulse(0 {vdd} 2.5u 2n 2n 486n 1u)
bc1 c1s 0 v=(time < tfreeze) ? v(p1) : 0
bc2 c2s 0 v=(time < tfreeze) ? v(p2) : {vdd}
rc1 c1s c1 1k
rc2 c2s c2 1k

* trim at mid-scale, half-unit off
rt5 vdd t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
rhalf 0 half 1k

* OTA core with the ADC and comparator loads
xref vdd 0 ib_ota vcp vtail vbpref vcm vcmi iref ota_bias
xdut vdd 0 inp inn outp outn c1 c2 cmfb cmfb t0 t1 t2 t3 t4 t5 half
+ ib_ota vcp vtail vbpref vcm iref ota_core
cop outp 0 1p
con outn 0 1p
xcmp vdd 0 outp outn 0 cmp comparator

* feedback capacitors
xc2p outp inn cap_cmim w=18.25u l=18.25u
xc2n outn inp cap_cmim w=18.25u l=18.25u

* ten units of Cs a side to the joined top plates, through the step sources
xs1 inp ap cap_cmim w=18.25u l=18.25u
xs2 inp ap cap_cmim w=18.25u l=18.25u
xs3 inp ap cap_cmim w=18.25u l=18.25u
xs4 inp ap cap_cmim w=18.25u l=18.25u
xs5 inp ap cap_cmim w=18.25u l=18.25u
xs6 inp ap cap_cmim w=18.25u l=18.25u
xs7 inp ap cap_cmim w=18.25u l=18.25u
xs8 inp ap cap_cmim w=18.25u l=18.25u
xs9 inp ap cap_cmim w=18.25u l=18.25u
xs10 inp ap cap_cmim w=18.25u l=18.25u
xs11 inn an cap_cmim w=18.25u l=18.25u
xs12 inn an cap_cmim w=18.25u l=18.25u
xs13 inn an cap_cmim w=18.25u l=18.25u
xs14 inn an cap_cmim w=18.25u l=18.25u
xs15 inn an cap_cmim w=18.25u l=18.25u
xs16 inn an cap_cmim w=18.25u l=18.25u
xs17 inn an cap_cmim w=18.25u l=18.25u
xs18 inn an cap_cmim w=18.25u l=18.25u
xs19 inn an cap_cmim w=18.25u l=18.25u
xs20 inn an cap_cmim w=18.25u l=18.25u

* 50 mV differential step in series with the bottom plates, 5 ns edges
vsp asp x pwl(0 0 {tstep} 0 {tstep+5n} 25m)
rsp asp ap 100
vsn asn x pwl(0 0 {tstep} 0 {tstep+5n} -25m)
rsn asn an 100

* Bench reset standing in for the PGA's switches: inputs and the joined
* plates tied to vcmi, outputs shorted, all released at trel. Ideal switches
* are used so that the release leaves no charge of their own.
vrel rel 0 pwl(0 {vdd} {trel} {vdd} {trel+2n} 0)
.model swbench sw vt={vdd/2} vh=0.01 ron=1k roff=1e15
sip inp vcmi rel 0 swbench
sin inn vcmi rel 0 swbench
six x vcmi rel 0 swbench
sout outp outn rel 0 swbench

.save v(outp) v(outn) v(asp) v(x)
.tran 1n {tend} 0 2n
.options method=gear reltol=1e-4

.control
set num_threads=1
run

* settled value over the last 100 ns
let vd = v(outp)-v(outn)
let vstep = v(asp)-v(x)
meas tran dbg_vfinal avg vd from=8.1u to=8.2u
meas tran dbg_t50 when vstep=12.5m rise=1
let err = abs(vd-dbg_vfinal)-1m
meas tran dbg_tlast when err=0 cross=last
let settle_ns = (dbg_tlast-dbg_t50)*1e9
print settle_ns
quit
.endc
.end
