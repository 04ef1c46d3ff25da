Integrator loop gain and offset
.include ../cells/bias.spice
.include ../cells/quiet_rail.spice
.include ../cells/integrator.spice
.include ../cells/sensor_mux.spice

.param vdd=1.2
.option reltol=1e-4

* supplies and references
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vss vss 0 0
vcm vcmint 0 0.6
vdump vdump 0 0.57
vsn vsense 0 0.5

* An integrator has no operating point while it integrates or holds, so rdc spans C_INT in every
* copy and the integrate copies return their sensors to 0.6 V instead of vsense. Both act below
* 20 kHz, far under the 2 to 20 MHz crossovers.
vsi vsense_int 0 0.6

* One copy of the channel: bias, quiet rail, integrator, mux, four sensors with their 10 pF leads
* (off-chip, so ideal elements), and the PGA's C1 load behind 2 kOhm of switch resistance. The
* loop is broken between the op-amp input and the sense node, which the sense switch leaves at
* kilohms, so a voltage and a current injection there are combined.
.subckt loop_case vdd vss vcmint vsense vdump rst hold rsens=20k cpga=10p
xbias vdd vss ib ib_ota ib_rail ib_ref bias
xrail vdd vss ib_rail ib_ref vq quiet_rail
xmo ib_ota ib_ota vss vss sg13_lv_nmos w=6u l=2.4u ng=1
xint vdd vss vq vcmint force fb ninv out ib rst hold vss integrator
xmux vdd vss vq pad0 pad1 pad2 pad3 vdump force fb vdd vss vss vss hold sensor_mux
vtest ninv fb dc 0 ac 1
itest vss ninv dc 0 ac 0
rdc out force 1meg
xrpga out pga vss rppd w=1u l=7.7u
xcpga pga vcmint cap_cmim w={sqrt(cpga/1.5e-15)*1u} l={sqrt(cpga/1.5e-15)*1u}
r0 pad0 vsense {rsens}
r1 pad1 vsense 20k
r2 pad2 vsense 20k
r3 pad3 vsense 20k
c0 pad0 vss 10p
c1 pad1 vss 10p
c2 pad2 vss 10p
c3 pad3 vss 10p
.ends loop_case

* six states
xrst20 vdd vss vcmint vsense vdump vdd vss loop_case rsens=20k cpga=10p
xrst800 vdd vss vcmint vsense vdump vdd vss loop_case rsens=800k cpga=10p
xint20 vdd vss vcmint vsense_int vdump vss vss loop_case rsens=20k cpga=5p
xint800 vdd vss vcmint vsense_int vdump vss vss loop_case rsens=800k cpga=5p
xhld20 vdd vss vcmint vsense vdump vss vdd loop_case rsens=20k cpga=0.5p
xhld800 vdd vss vcmint vsense vdump vss vdd loop_case rsens=800k cpga=0.5p

.control
set num_threads=1

* check the bias and read the offset
op
let dbg_ibias_ua = @n.xint800.xbias.xm8.nsg13_lv_pmos[ids] * 1e6
let vos = v(xint800.ninv) - v(vcmint)
let gain_error_pct = 100 * vos / (v(vcmint) - v(vsense))
let dbg_vos_uv = vos * 1e6
print dbg_ibias_ua dbg_vos_uv gain_error_pct

* Measure the loop gains only in a run without mismatch. The phase margin is
* judged at each corner's plain run, and the 30 mismatch samples of the gain
* error would repeat the same sweep to no use.
let mismatch = abs(@n.xint800.xmo.nsg13_lv_nmos[delvto])
echo "dbg_mismatch_delvto = $&mismatch"
if mismatch > 0
  quit
end

* inject voltage, then current, into every state
ac dec 40 10 1g
set tvplot = $curplot
foreach case rst20 rst800 int20 int800 hld20 hld800
  let tv_{$case} = -v(x{$case}.fb) / v(x{$case}.ninv)
end
reset
foreach case rst20 rst800 int20 int800 hld20 hld800
  alter @v.x{$case}.vtest[acmag] = 0
  alter @i.x{$case}.itest[acmag] = 1
end
ac dec 40 10 1g
foreach case rst20 rst800 int20 int800 hld20 hld800
  let iy = i(v.x{$case}.vtest)
  let ti_{$case} = iy / (1 - iy)
end

* combine the injections and read each margin
foreach case rst20 rst800 int20 int800 hld20 hld800
  let tv = {$tvplot}.tv_{$case}
  let loop = (tv * ti_{$case} - 1) / (tv + ti_{$case} + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac dbg_fc_{$case} when loop_db=0 cross=last
  meas ac dbg_phase_{$case} find loop_deg at=dbg_fc_{$case}
  let margin = 180 + dbg_phase_{$case}
  let dbg_pm_{$case} = margin - 360 * floor((margin + 180) / 360)
end
print dbg_pm_rst20 dbg_pm_rst800 dbg_pm_int20 dbg_pm_int800 dbg_pm_hld20 dbg_pm_hld800

* take the smallest margin
let pm_deg = dbg_pm_rst20
foreach case rst800 int20 int800 hld20 hld800
  let margin = dbg_pm_{$case}
  if margin < pm_deg
    let pm_deg = margin
  end
end
print pm_deg
quit
.endc

.end
