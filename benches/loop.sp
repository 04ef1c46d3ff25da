arrayramp PGA loop gains at gain 3, differential and common mode, hold and calibration
.include ../cells/bias.spice
.include ../cells/quiet_rail.spice
.include ../cells/pga.spice
.include ../cells/comparator.spice

.param vdd=1.2

* set the supply
vdd vdd 0 {vdd}

* One PGA at gain 3 with its bias, loads and control lines, frozen by the
* logic levels of a1, a2 and pshort (0 or 1). Each copy has its own sources,
* so the copies share nothing but the supply.
.subckt loop_case vdd vss a1_level=0 a2_level=0 pshort_level=0

* drive the reference and the integrator output
vref vref0 vss 0.6
rref vref0 vref 50
cref vref vss 1n
vin vin0 vss 0.6
rin vin0 vin 200

* hold the clock low, gain 3 and the trim at mid-scale
va1 a10 vss {a1_level*vdd}
ra1 a10 a1 1k
va2 a20 vss {a2_level*vdd}
ra2 a20 a2 1k
vps ps0 vss {pshort_level*vdd}
rps ps0 pshort 1k
rclk vss clk 1k
rg0 vss g0 1k
rg1 vss g1 1k
rg2 vss g2 1k
rt5 vdd t5 1k
rt4 vss t4 1k
rt3 vss t3 1k
rt2 vss t2 1k
rt1 vss t1 1k
rt0 vss t0 1k
rhalf vss half 1k

* bias the PGA and load the integrator output
xbias vdd vss ib_int ib_ota ib_rail ib_ref bias
xrail vdd vss ib_rail ib_ref vq quiet_rail
xmload ib_int ib_int vss vss sg13_lv_nmos w=2u l=2u ng=1

* load the PGA with the ADC and the comparator
xpga vdd vss vq vin vref outp outn vgp vgn ainp ainn cmfb cmctl ib_ota
+ clk a1 a2 g0 g1 g2 pshort t0 t1 t2 t3 t4 t5 half hold pga
cop outp vss 1p
con outn vss 1p
xcmp vdd vss outp outn cmp_clk cmp comparator
rcc vss cmp_clk 1k

* break the loops, with the DC servos in series
* The gates on the far side of each break load it, so a voltage injection
* alone reads the margin high, by about 4 degrees in the differential loop
* and 21 to 27 degrees in the common-mode loop. Each break therefore also
* takes a current injection, and the two are combined.
vdp ainp sp dc 0 ac 0.5
vdn ainn sn dc 0 ac 0.5 180
esp sp vgp servo 0 0.5
esn sn vgn servo 0 -0.5
iip vss ainp dc 0 ac 0
iin vss ainn dc 0 ac 0 180
vcm cmctl sc dc 0 ac 0
esc sc cmfb servo_cm 0 1
iic vss cmctl dc 0 ac 0

* balance the outputs at DC
* Both loops are open at DC in the frozen states. The differential servo
* balances the outputs, and the common-mode servo moves cmctl by the output
* common mode less vcm, as the CMFB capacitors do in steady state. Each acts
* through 1 TH and 1 F, a corner near 0.16 uHz, so it is open at every
* frequency of the sweep.
bsv sv0 vss v=-(v(outp)-v(outn))
lsv sv0 servo 1t
csv servo vss 1
bsc sc0 vss v=0.5*(v(outp)+v(outn))-v(xpga.vcm)
lsc sc0 servo_cm 1t
csc servo_cm vss 1

* give the floating nodes DC paths
* Each node goes to the level that the switches last left on it. The
* crossovers lie between 3.3 and 5.8 MHz, where the virtual grounds see
* about 2 pF (14 to 24 kOhm), cmfb 0.6 pF (46 to 80 kOhm), the joined top
* plates 10 pF (3 to 5 kOhm) and a floating bottom plate at least Cu (55 to
* 96 kOhm), so 20 MOhm is at least 200 times that impedance. In hold nothing
* but switch leakage sets the top plates and the bottom plates of the unused
* segments, so their paths reach into the PGA by hierarchical name, as do
* the paths to its references.
rvgp vgp xpga.vcmi 20meg
rvgn vgn xpga.vcmi 20meg
rcmfb cmfb xpga.vbpref 20meg
rxp xpga.xp vref 20meg
rxn xpga.xn vref 20meg
rbp1 xpga.xbankp.b1 vref 20meg
rbp2 xpga.xbankp.b2 vref 20meg
rbp3 xpga.xbankp.b3 vref 20meg
rbn1 xpga.xbankn.b1 vref 20meg
rbn2 xpga.xbankn.b2 vref 20meg
rbn3 xpga.xbankn.b3 vref 20meg
.ends loop_case

* hold after the second sample: transfer on, ties and output short off
xhold vdd 0 loop_case a1_level=1 a2_level=1 pshort_level=1

* calibration, open-loop phase: ties on, C2 across, output short off
xcal vdd 0 loop_case a1_level=0 a2_level=0 pshort_level=0

* start the bias cells of both copies near their operating point
* Each copy alone finds its operating point by source stepping, but the two
* together failed at tt with the quiet rail in the PGA (loop bench, extracted
* ota_core). The hint is released once the solution is found, so it does not
* change the operating point.
.nodeset v(xhold.xbias.vbn)=0.2 v(xcal.xbias.vbn)=0.2
.nodeset v(xhold.xbias.vbp)=0.72 v(xcal.xbias.vbp)=0.72

* save the probed nodes and break currents
.save v(xhold.vgp) v(xhold.vgn) v(xhold.ainp) v(xhold.ainn)
.save v(xhold.cmfb) v(xhold.cmctl)
.save v(xcal.vgp) v(xcal.vgn) v(xcal.ainp) v(xcal.ainn)
.save v(xcal.cmfb) v(xcal.cmctl)
.save i(v.xhold.vdp) i(v.xhold.vdn) i(v.xhold.vcm)
.save i(v.xcal.vdp) i(v.xcal.vdn) i(v.xcal.vcm)

* Gmin stepping fails at the slow corner and takes two thirds of the run
* before source stepping finds the operating point, so it is left out. Each
* analysis starts from a reset, because source stepping can fail from the
* state that an earlier analysis leaves.
.options method=gear gminsteps=0

.control
set num_threads=1

* inject into the differential loops, voltage then current
ac dec 40 100k 1g
set diff_v = $curplot
let tv_diff_hold = -(v(xhold.vgp)-v(xhold.vgn))/(v(xhold.ainp)-v(xhold.ainn))
let tv_diff_cal = -(v(xcal.vgp)-v(xcal.vgn))/(v(xcal.ainp)-v(xcal.ainn))
reset
foreach case xhold xcal
  alter @v.{$case}.vdp[acmag] = 0
  alter @v.{$case}.vdn[acmag] = 0
  alter @i.{$case}.iip[acmag] = 0.5
  alter @i.{$case}.iin[acmag] = 0.5
end
ac dec 40 100k 1g
set diff_i = $curplot
let iy = i(v.xhold.vdp)-i(v.xhold.vdn)
let ti_diff_hold = iy/(1-iy)
let iy = i(v.xcal.vdp)-i(v.xcal.vdn)
let ti_diff_cal = iy/(1-iy)

* inject into the common-mode loops, voltage then current
reset
foreach case xhold xcal
  alter @v.{$case}.vdp[acmag] = 0
  alter @v.{$case}.vdn[acmag] = 0
  alter @v.{$case}.vcm[acmag] = 1
end
ac dec 40 100k 1g
set cm_v = $curplot
let tv_cm_hold = -v(xhold.cmfb)/v(xhold.cmctl)
let tv_cm_cal = -v(xcal.cmfb)/v(xcal.cmctl)
reset
foreach case xhold xcal
  alter @v.{$case}.vdp[acmag] = 0
  alter @v.{$case}.vdn[acmag] = 0
  alter @i.{$case}.iic[acmag] = 1
end
ac dec 40 100k 1g
let iy = i(v.xhold.vcm)
let ti_cm_hold = iy/(1-iy)
let iy = i(v.xcal.vcm)
let ti_cm_cal = iy/(1-iy)

* combine the injections
let tv_diff_hold = {$diff_v}.tv_diff_hold
let tv_diff_cal = {$diff_v}.tv_diff_cal
let ti_diff_hold = {$diff_i}.ti_diff_hold
let ti_diff_cal = {$diff_i}.ti_diff_cal
let tv_cm_hold = {$cm_v}.tv_cm_hold
let tv_cm_cal = {$cm_v}.tv_cm_cal
foreach loop diff_hold diff_cal cm_hold cm_cal
  let t_{$loop} = (tv_{$loop}*ti_{$loop}-1)/(tv_{$loop}+ti_{$loop}+2)
end

* take the margins
* The calibration state's differential loop never reaches unity while
* 2 pi GBW R C2 is small, so it has no margin to take. Every other loop must
* cross, and a missing crossing fails its measure.
let gain_db = db(t_diff_cal)
meas ac dbg_peak_diff_cal max gain_db
set loops = ( diff_hold cm_hold cm_cal )
if dbg_peak_diff_cal > 0
  set loops = ( $loops diff_cal )
end
foreach loop $loops
  let gain_db = db(t_{$loop})
  let phase = 180/pi*cph(t_{$loop})
  meas ac dbg_fc_{$loop} when gain_db=0 fall=1
  meas ac dbg_ph_{$loop} find phase at=dbg_fc_{$loop}
  let margin = 180+dbg_ph_{$loop}
  let dbg_pm_{$loop} = margin-360*floor((margin+180)/360)
  print dbg_pm_{$loop}
end

* take the voltage injection alone, for comparison
foreach loop diff_hold cm_hold cm_cal
  let gain_db = db(tv_{$loop})
  let phase = 180/pi*cph(tv_{$loop})
  meas ac dbg_fcv_{$loop} when gain_db=0 fall=1
  meas ac dbg_phv_{$loop} find phase at=dbg_fcv_{$loop}
  let margin = 180+dbg_phv_{$loop}
  let dbg_pmv_{$loop} = margin-360*floor((margin+180)/360)
  print dbg_pmv_{$loop}
end

* report the smaller margin of each loop
let pm_diff_deg = dbg_pm_diff_hold
if dbg_peak_diff_cal > 0
  if dbg_pm_diff_cal < pm_diff_deg
    let pm_diff_deg = dbg_pm_diff_cal
  end
end
let pm_cm_deg = dbg_pm_cm_hold
if dbg_pm_cm_cal < pm_cm_deg
  let pm_cm_deg = dbg_pm_cm_cal
end
print pm_diff_deg
print pm_cm_deg

* keep the hold-state loop gains for the datasheet
let diff_db = db(t_diff_hold)
let diff_deg = 180/pi*cph(t_diff_hold)
let cm_db = db(t_cm_hold)
let cm_deg = 180/pi*cph(t_cm_hold)
wrdata loop_gain.txt diff_db diff_deg cm_db cm_deg
quit
.endc
.end
