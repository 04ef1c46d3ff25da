arrayramp integrator for the model: loop crossover, op-amp GBW, offset, leakage and effective C_INT

* supplies and references
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vcm vcmint 0 0.6
vdump vdump 0 0.57

* Each copy integrates with no operating point of its own, so rdc spans C_INT.
vsi vsense_int 0 0.6

* One integrating channel: bias, integrator, mux with its sensor and 10 pF
* lead, and one C1 bank behind 2 kOhm of switch resistance. The selected
* pad's sensor returns to 0.6 V, so that only the offset drives it.
.subckt model_case vdd vss vcmint vsense vdump rsens=800k rdc=1meg loop_ac=0 inject_ac=0
xbias vdd vss ib ib_ota ib_rail ib_ref bias
xrail vdd vss ib_rail ib_ref vq quiet_rail
xmo ib_ota ib_ota vss vss sg13_lv_nmos w=6u l=2.4u ng=1
xint vdd vss vq vcmint force fb ninv out ib vss vss vss integrator
xmux vdd vss vq pad0 pad1 pad2 pad3 vdump force fb vdd vss vss vss vss sensor_mux
vtest ninv fb dc 0 ac {loop_ac}
itest vss ninv dc 0 ac 0
iinject vss pad0 dc 0 ac {inject_ac}
rdc out force {rdc}
xrpga out pga vss rppd w=1u l=7.7u
xcpga pga vcmint cap_cmim w=57.7u l=57.7u
r0 pad0 vsense {rsens}
r1 pad1 vsense 20k
r2 pad2 vsense 20k
r3 pad3 vsense 20k
c0 pad0 vss 10p
c1 pad1 vss 10p
c2 pad2 vss 10p
c3 pad3 vss 10p
.ends model_case

* Break the loop in one copy, with an 800 k sensor. Leave the other's pad
* without a sensor and drive it with a test current: its leakage then flows
* through rdc alone, and its admittance, less that of rdc, is C_INT's.
xloop vdd 0 vcmint vsense_int vdump model_case rsens=800k rdc=1meg loop_ac=1
xcap vdd 0 vcmint vsense_int vdump model_case rsens=1e15 rdc=10meg inject_ac=1

.control
set num_threads=1

* read the offset at the pad and the summing node's leakage
op
let vos_int = v(xloop.ninv) - v(vcmint)
let i_leak = (v(xcap.force) - v(xcap.out)) / 10meg
let dbg_vos_int_uv = vos_int * 1e6
let dbg_i_leak_pa = i_leak * 1e12
print vos_int i_leak dbg_vos_int_uv dbg_i_leak_pa

* op-amp gain-bandwidth product from its open-loop gain at 100 kHz
ac dec 40 100 1g
set vplot = $curplot
let amp_gain = mag(v(xloop.out) / v(xloop.ninv))
meas ac dbg_amp_gain_100k find amp_gain at=100k
let gbw_amp = dbg_amp_gain_100k * 100k
print gbw_amp

* effective integrating capacitance from the imaginary part of the admittance at 1 kHz
let admittance = -1 / v(xcap.out)
let susceptance = imag(admittance)
meas ac dbg_b_1k find susceptance at=1k
let c_int = dbg_b_1k / (2 * pi * 1k)
print c_int

* loop crossover and margin, from a voltage and a current injection
* The sense switch leaves the break at kilohms, so a voltage injection alone
* reads a false crossing near 500 MHz.
let tv = -v(xloop.fb) / v(xloop.ninv)
reset
alter @v.xloop.vtest[acmag] = 0
alter @i.xloop.itest[acmag] = 1
ac dec 40 100 1g
let iy = i(v.xloop.vtest)
let ti = iy / (1 - iy)
let tvv = {$vplot}.tv
let loop = (tvv * ti - 1) / (tvv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gbw_int when loop_db=0 cross=last
meas ac dbg_phase find loop_deg at=gbw_int
let margin = 180 + dbg_phase
let dbg_pm_deg = margin - 360 * floor((margin + 180) / 360)
print dbg_pm_deg
quit
.endc

.end
