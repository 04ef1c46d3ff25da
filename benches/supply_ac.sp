arrayramp supply to integrator output, integrate phase
.include ../cells/bias.spice
.include ../cells/quiet_rail.spice
.include ../cells/integrator.spice
.include ../cells/sensor_mux.spice

.param vdd=1.2

* supply with the AC source, board references
vdd vdd 0 dc {vdd} ac 1
vcm vcmint 0 0.6
vdump vdump 0 0.6

* Channel 0 integrating from an 800 k sensor, as in the integ bench: the
* sensor returns to 0.6 V and 1 MOhm spans C_INT, so the integrator has an
* operating point. The PGA's C1 bank loads the output behind 2 kOhm.
xbias vdd 0 ib ib_ota ib_rail ib_ref bias
xmo ib_ota ib_ota 0 0 sg13_lv_nmos w=6u l=2.4u ng=1
xrail vdd 0 ib_rail ib_ref vq quiet_rail
xint vdd 0 vq vcmint force fb fb out ib 0 0 0 integrator
xmux vdd 0 vq pad0 pad1 pad2 pad3 vdump force fb vdd 0 0 0 0 sensor_mux
rdc out force 1meg
xrpga out pga 0 rppd w=1u l=7.7u
xcpga pga vcmint cap_cmim w=57.7u l=57.7u
r0 pad0 vcmint 800k
r1 pad1 vdump 20k
r2 pad2 vdump 20k
r3 pad3 vdump 20k
c0 pad0 0 10p
c1 pad1 0 10p
c2 pad2 0 10p
c3 pad3 0 10p

.control
set num_threads=1
op
ac dec 20 1k 100meg
let transfer = mag(v(out))
meas ac out_per_vdd_10k find transfer at=10k
meas ac out_per_vdd_100k find transfer at=100k
meas ac out_per_vdd_1m find transfer at=1meg
meas ac out_per_vdd_13m find transfer at=13.56meg
let rail = mag(v(vq))
meas ac dbg_rail_per_vdd_100k find rail at=100k
wrdata supply_ac.txt transfer rail
quit
.endc

.end
