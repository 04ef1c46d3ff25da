arrayramp trim DAC coverage, ota_core offset at codes 0, 31, 32 and 63, and the half-step unit
.include ../cells/bias.spice
.include ../cells/ota_bias.spice
.include ../cells/ota_core.spice
.include ../cells/comparator.spice

.param vdd=1.2
.param code=32 hv=0

* supply
vdd vdd 0 pwl(0 0 2u {vdd})

* bias with its other outputs loaded
xbias vdd 0 ib_int ib_ota ib_dly bias
xmd1 ib_int ib_int 0 0 sg13_lv_nmos w=2u l=2u ng=1
xmd2 ib_dly ib_dly 0 0 sg13_lv_nmos w=2u l=4u ng=1

* CMFB phases, 1 MHz, 10 ns apart, stopped with c2 high after two cycles
* to save time steps. The output common mode is then still about 80 mV
* high, which moves the end codes by about 0.05 mV and mid-scale by 1 uV.
vp1 p1 0 pulse(0 {vdd} 1u 2n 2n 486n 1u)
vp2 p2 0 pulse(0 {vdd} 1.5u 2n 2n 486n 1u)
bc1 c1s 0 v=(time < 3.5u) ? v(p1) : 0
bc2 c2s 0 v=(time < 3.5u) ? v(p2) : {vdd}
rc1 c1s c1 1k
rc2 c2s c2 1k

* trim code, half-unit off
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
vt0 t0s 0 {vdd*b0}
rt0 t0s t0 1k
vt1 t1s 0 {vdd*b1}
rt1 t1s t1 1k
vt2 t2s 0 {vdd*b2}
rt2 t2s t2 1k
vt3 t3s 0 {vdd*b3}
rt3 t3s t3 1k
vt4 t4s 0 {vdd*b4}
rt4 t4s t4 1k
vt5 t5s 0 {vdd*b5}
rt5 t5s t5 1k
* half-step unit, off except in the last run
vhalf halfs 0 {vdd*hv}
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
.options method=gear reltol=1e-4

.control
set num_threads=1

* run each code on the same mismatch draw
foreach c 0 31 32 63
  alterparam code=$c
  reset
  tran 2n 4.5u 0 25n
  meas tran dbg_dn avg v(dn) from=4u to=4.5u
  let vos_code = -dbg_dn*1000
  set vos_$c = "$&vos_code"
  echo "dbg_vos_code_$c = $&vos_code"
end

* code 32 again with the half-step unit on, which must move the offset by
* half a step against the code
alterparam code=32
alterparam hv=1
reset
tran 2n 4.5u 0 25n
meas tran dbg_dn avg v(dn) from=4u to=4.5u
let vos_half = -dbg_dn*1000
echo "dbg_vos_half_32 = $&vos_half"

* figures
let vos_mv = ($vos_31 + $vos_32)/2
let step_mv = $vos_32 - $vos_31
let half_span_mv = ($vos_63 - $vos_0)/2
let cover_ratio = vos_mv/half_span_mv
print vos_mv
print step_mv
print cover_ratio
let half_ratio = ($vos_32 - vos_half)/step_mv
print half_ratio
echo "dbg_half_span_mv = $&half_span_mv"
quit
.endc
.end
