arrayramp quiet rail: level, start-up, load steps and supply rejection
.include ../cells/bias.spice
.include ../cells/quiet_rail.spice
.include ../cells/sensor_mux.spice

.param vdd=1.2
.param thold=20u tfree=24u

* supply ramped in 1 us, with an AC source for the rejection
vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})

* board reference and sensors, channel 0 selected
vdp vdp0 0 0.6
rdp vdp0 vdump 50
cddp vdump ddp 1n
rddp ddp 0 1
vfc force 0 0.6
rs0 sens0 vdump 800k
rs1 sens1 vdump 20k
rs2 sens2 vdump 20k
rs3 sens3 vdump 20k
cp0 sens0 0 10p
cp1 sens1 0 10p
cp2 sens2 0 10p
cp3 sens3 0 10p
vsel sel00 0 {vdd}
rsel0 sel00 sel0 1k
rsel1 0 sel1 1k
rsel2 0 sel2 1k
rsel3 0 sel3 1k

* hold in the PGA's timing: every switch turns over, which draws the
* largest gate charge from the rail
vhold hold0 0 pwl(0 0 {thold} 0 {thold+1n} {vdd} {tfree} {vdd} {tfree+1n} 0)
rhold hold0 hold 1k

* bias, rail and its real load
xbias vdd 0 ib_int ib_ota ib_rail ib_ref bias
xmi ib_int ib_int 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmo ib_ota ib_ota 0 0 sg13_lv_nmos w=6u l=2.4u ng=1
xrail vdd 0 ib_rail ib_ref vq quiet_rail
xmux vdd 0 vq sens0 sens1 sens2 sens3 vdump force sense sel0 sel1 sel2 sel3 hold sensor_mux

.save v(vdd) v(vq)

.control
set num_threads=1

* reject the supply
op
ac dec 20 1k 100meg
let psrr = mag(v(vq))
meas ac psrr_100k find psrr at=100k
meas ac psrr_1m find psrr at=1meg
meas ac psrr_13m find psrr at=13.56meg

* start up, then turn every switch over at 20 us (thold)
tran 1n 28u 0 20n
meas tran vq_v find v(vq) at=19.9u
let vsupply = v(vdd)[length(time) - 1]
let headroom_v = vsupply - vq_v
let margin_v = vq_v - 0.6
print headroom_v margin_v
let vdd90 = 0.9 * vsupply
meas tran dbg_t90 when v(vdd)=$&vdd90 rise=1
let vlow = 0.98 * vq_v
meas tran dbg_tup when v(vq)=$&vlow rise=1
let settle_us = (dbg_tup - dbg_t90) * 1e6
print settle_us

* the rail's dip at hold and its recovery to within 1 mV
meas tran dbg_vmin min v(vq) from=20u to=24u
let droop_mv = (vq_v - dbg_vmin) * 1000
let vback = vq_v - 1m
meas tran dbg_tback when v(vq)=$&vback rise=last from=20u to=24u
let recover_ns = (dbg_tback - 20u) * 1e9
print droop_mv recover_ns
quit
.endc

.end
