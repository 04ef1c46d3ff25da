Bias start-up after a supply ramp
.include ../cells/bias.spice

.param vdd=1.2
.param ramp_us=1

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vss vss 0 0
xbias vdd vss ib_int ib_ota ib_rail ib_ref bias

* receivers, sized as in opamp_int, ota_core, the delay cells and the quiet rail
vref ib_int load_int 0
xmint load_int load_int vss vss sg13_lv_nmos w=2u l=1u ng=1
xmota ib_ota ib_ota vss vss sg13_lv_nmos w=6u l=2.4u ng=1
xmrail ib_rail ib_rail vss vss sg13_lv_nmos w=2u l=4u ng=1
xrref ib_ref vss vss rppd w=0.5u l=515u
xcw1 ib_int vss cparasitic c=50f
xcw2 ib_ota vss cparasitic c=50f
xcw4 ib_rail vss cparasitic c=50f
xcw5 ib_ref vss cparasitic c=50f

.tran 10n {ramp_us*1u + 40u}

.control
set num_threads=1
run

* find the 90 % point and the settled current
let tend = time[length(time) - 1]
let v90 = 0.9 * v(vdd)[length(time) - 1]
let twindow = tend - 5u
meas tran dbg_t90 when v(vdd)=$&v90 rise=1
meas tran dbg_ifinal avg i(vref) from=$&twindow to=$&tend

* A current that never reaches 1 uA, half the design value, fails this measure and voids the figure.
meas tran dbg_thalf when i(vref)=1u rise=1

* find the last exit from the 5 % band
let error = abs(i(vref) / dbg_ifinal - 1)
meas tran dbg_tin when error=0.05 cross=last
let late = dbg_tin - dbg_t90 + 0 * dbg_thalf
if late < 0
  let late = 0 * dbg_thalf
end
let settle_us = late * 1e6
print settle_us
quit
.endc

.end
