arrayramp gain-stage loop gains at gain 3, differential and common mode, hold and calibration
.include ../cells/bias.spice
.include ../cells/ota_bias.spice
.include ../cells/ota_core.spice
.include ../cells/comparator.spice

.param vdd=1.2

* supply, at its final value for the operating point
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})

* CMFB held in the phase that puts the switched capacitors on the outputs
rc1 0 c1 1k
rc2 vdd c2 1k

* trim at mid-scale, half-unit off
rt5 vdd t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
rhalf 0 half 1k

* hold state: C2 across, three units of Cs to the joined top plates
xbh vdd 0 hib_int hib_ota hib_dly bias
xhm1 hib_int hib_int 0 0 sg13_lv_nmos w=2u l=2u ng=1
xhm2 hib_dly hib_dly 0 0 sg13_lv_nmos w=2u l=4u ng=1
xhr vdd 0 hib_ota hvcp hvtail hvbpref hvcm hvcmi hiref ota_bias
xh vdd 0 hinp hinn houtp houtn c1 c2 hcmfb hcmctl t0 t1 t2 t3 t4 t5 half
+ hib_ota hvcp hvtail hvbpref hvcm hiref ota_core
vhdp hinp hnp dc 0 ac 0.5
vhdn hinn hnn dc 0 ac 0.5 180
vhcm hcmctl hcmfb dc 0 ac 0
xhc2p houtp hnn cap_cmim w=18.25u l=18.25u
xhc2n houtn hnp cap_cmim w=18.25u l=18.25u
xhs1 hnp hx cap_cmim w=18.25u l=18.25u
xhs2 hnp hx cap_cmim w=18.25u l=18.25u
xhs3 hnp hx cap_cmim w=18.25u l=18.25u
xhs4 hnn hx cap_cmim w=18.25u l=18.25u
xhs5 hnn hx cap_cmim w=18.25u l=18.25u
xhs6 hnn hx cap_cmim w=18.25u l=18.25u
chop houtp 0 1p
chon houtn 0 1p
xhcmp vdd 0 houtp houtn 0 hcmp comparator

* calibration state: inputs tied to vcmi through 2 kOhm, C2 still across
xbc vdd 0 cib_int cib_ota cib_dly bias
xcm1 cib_int cib_int 0 0 sg13_lv_nmos w=2u l=2u ng=1
xcm2 cib_dly cib_dly 0 0 sg13_lv_nmos w=2u l=4u ng=1
xcr vdd 0 cib_ota cvcp cvtail cvbpref cvcm cvcmi ciref ota_bias
xc vdd 0 cinp cinn coutp coutn c1 c2 ccmfb ccmctl t0 t1 t2 t3 t4 t5 half
+ cib_ota cvcp cvtail cvbpref cvcm ciref ota_core
vcdp cinp cnp dc 0 ac 0.5
vcdn cinn cnn dc 0 ac 0.5 180
vccm ccmctl ccmfb dc 0 ac 0
xcc2p coutp cnn cap_cmim w=18.25u l=18.25u
xcc2n coutn cnp cap_cmim w=18.25u l=18.25u
rctp cnp ctp 2k
rctn cnn ctn 2k
ccop coutp 0 1p
ccon coutn 0 1p
xccmp vdd 0 coutp coutn 0 ccmp comparator

* Bench DC paths. The switched-capacitor nodes have no DC path of their own,
* so each gets one through 20 MOhm or more, at least 100 times the impedance
* of its capacitors at the crossovers. The common-mode path holds the charge
* that the CMFB capacitors keep in steady state.
bhfp hfp 0 v=v(hvcmi)+0.5*(v(houtn)-v(houtp))
bhfn hfn 0 v=v(hvcmi)+0.5*(v(houtp)-v(houtn))
rhfp hfp hnp 100meg
rhfn hfn hnn 100meg
rhx hx hvcmi 100meg
bhcm hcmdc 0 v=0.5*(v(houtp)+v(houtn))-v(hvcm)+v(hvbpref)
rhcm hcmdc hcmfb 20meg
bccm ccmdc 0 v=0.5*(v(coutp)+v(coutn))-v(cvcm)+v(cvbpref)
rccm ccmdc ccmfb 20meg

* The calibration state is open loop at DC, so a servo through 1 TH brings
* its outputs to balance. It is open at every frequency of the sweep.
bcsv csvs 0 v=-(v(coutp)-v(coutn))
lcsv csvs csv 1t
ccsv csv 0 1
ectp ctp cvcmi csv 0 0.5
ectn ctn cvcmi csv 0 -0.5

.options method=gear reltol=1e-4

.control
set num_threads=1

* differential loops
ac dec 40 100k 1g
let th = -(v(hnp)-v(hnn))/(v(hinp)-v(hinn))
let tc = -(v(cnp)-v(cnn))/(v(cinp)-v(cinn))
let th_db = db(th)
let tc_db = db(tc)
let th_ph = 180/pi*cph(th)
let tc_ph = 180/pi*cph(tc)
meas ac dbg_fc_diff_hold when th_db=0 fall=1
meas ac dbg_ph_diff_hold find th_ph at=dbg_fc_diff_hold
let pm_hold = 180+dbg_ph_diff_hold
echo "dbg_pm_diff_hold = $&pm_hold"

* the calibration loop never reaches unity when 2 pi GBW R C2 is small
let pm_diff = pm_hold
meas ac dbg_peak_diff_cal max tc_db
if dbg_peak_diff_cal > 0
  meas ac dbg_fc_diff_cal when tc_db=0 fall=1
  meas ac dbg_ph_diff_cal find tc_ph at=dbg_fc_diff_cal
  let pm_cal = 180+dbg_ph_diff_cal
  echo "dbg_pm_diff_cal = $&pm_cal"
  if pm_cal < pm_hold
    let pm_diff = pm_cal
  end
end
set pm_diff_value = "$&pm_diff"

* common-mode loops
alter @vhdp[acmag] = 0
alter @vhdn[acmag] = 0
alter @vcdp[acmag] = 0
alter @vcdn[acmag] = 0
alter @vhcm[acmag] = 1
alter @vccm[acmag] = 1
ac dec 40 100k 1g
let mh = -v(hcmfb)/v(hcmctl)
let mc = -v(ccmfb)/v(ccmctl)
let mh_db = db(mh)
let mc_db = db(mc)
let mh_ph = 180/pi*cph(mh)
let mc_ph = 180/pi*cph(mc)
meas ac dbg_fc_cm_hold when mh_db=0 fall=1
meas ac dbg_ph_cm_hold find mh_ph at=dbg_fc_cm_hold
meas ac dbg_fc_cm_cal when mc_db=0 fall=1
meas ac dbg_ph_cm_cal find mc_ph at=dbg_fc_cm_cal
let pm_cm_hold = 180+dbg_ph_cm_hold
let pm_cm_cal = 180+dbg_ph_cm_cal
echo "dbg_pm_cm_hold = $&pm_cm_hold"
echo "dbg_pm_cm_cal = $&pm_cm_cal"
let pm_cm_deg = pm_cm_hold
if pm_cm_cal < pm_cm_hold
  let pm_cm_deg = pm_cm_cal
end

* figures
let pm_diff_deg = $pm_diff_value
print pm_diff_deg
print pm_cm_deg
quit
.endc
.end
