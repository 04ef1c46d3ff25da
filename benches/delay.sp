arrayramp sample delay pair, D after a1 and a2 and their difference
.include ../cells/pga.spice

.param vdd=1.2
.param tsup=1u ta1=2u ta2=2.4u tfall=3.2u tend=3.4u

* supply
vdd vdd 0 pwl(0 0 {tsup} {vdd})

* release the reset at ta1, end the integration at ta2, reset both at tfall
va1 a10 0 pwl(0 0 {ta1} 0 {ta1+1n} {vdd} {tfall} {vdd} {tfall+1n} 0)
ra1 a10 a1 1k
va2 a20 0 pwl(0 0 {ta2} 0 {ta2+1n} {vdd} {tfall} {vdd} {tfall+1n} 0)
ra2 a20 a2 1k

* delay pair behind its input gates, as in the pga
xai1 a1 a1b vdd 0 inv
xai2 a1b a1i vdd 0 inv
xai3 a2 a2b vdd 0 inv
xai4 a2b a2i vdd 0 inv
xd1 a1i s1 vdd 0 sdelay
xd2 a2i s2 vdd 0 sdelay

* load each output with its gates in the pga
xe1 s1 s1d vdd 0 dchain
xgp1 s1 sampp vdd 0 inv4
xe2 s2 s2d vdd 0 dchain
xgn1 s2 sampn vdd 0 inv4

.save i(vdd) v(vdd) v(a1) v(a2) v(s1) v(s2)
.tran 0.2n {tend} 0 1n
.csparam ta1={ta1} ta2={ta2} tfall={tfall}
.options method=gear

.control
set num_threads=1
run

* delays from input to output at half the supply
let last = length(time)-1
let vhalf = v(vdd)[last]/2
let from1 = ta1 - 10n
let from2 = ta2 - 10n
let from3 = tfall - 10n
meas tran dbg_d1 trig v(a1) val=$&vhalf td=$&from1 rise=1 targ v(s1) val=$&vhalf td=$&from1 rise=1
meas tran dbg_d2 trig v(a2) val=$&vhalf td=$&from2 rise=1 targ v(s2) val=$&vhalf td=$&from2 rise=1
meas tran dbg_f1 trig v(a1) val=$&vhalf td=$&from3 fall=1 targ v(s1) val=$&vhalf td=$&from3 fall=1
meas tran dbg_f2 trig v(a2) val=$&vhalf td=$&from3 fall=1 targ v(s2) val=$&vhalf td=$&from3 fall=1

* charge drawn from the supply over one conversion
let stop = tfall + 150n
meas tran dbg_charge integ i(vdd) from=$&from1 to=$&stop

* figures
let d1_ns = dbg_d1*1e9
let d2_ns = dbg_d2*1e9
let d_mean_ns = (d1_ns + d2_ns)/2
let d_diff_ns = d2_ns - d1_ns
let fall1_ns = dbg_f1*1e9
let fall2_ns = dbg_f2*1e9
let charge_pc = -dbg_charge*1e12
print d1_ns
print d2_ns
print d_mean_ns
print d_diff_ns
echo "dbg_fall1_ns = $&fall1_ns"
echo "dbg_fall2_ns = $&fall2_ns"
echo "dbg_charge_pc = $&charge_pc"
quit
.endc
.end
