# arrayramp

arrayramp is transistor-level IP on IHP SG13G2: a four-channel resistance-to-voltage front end
for implantable silicon-nanowire pressure and flow sensors. A switched-current integrator ramps
at a rate set by the selected sensor's conductance; a fully differential switched-capacitor PGA
samples the running ramp twice, passively on its two C1 banks, and amplifies the difference by
3 to 10 into a held differential output for an external ADC. At power-up a successive-
approximation search trims the PGA's OTA through a 6-bit current DAC to 0.5 mV input-referred
offset. It runs from 1.08 to 1.32 V over 0 to 85 °C.

```
 sens0..3 ──► sensor_mux ──► integrator ──► pga (ota_core, C1 banks, C2) ──► outp/outn
 (R, 10 pF   force, Kelvin    opamp_int,       ▲ trim[5:0], half   │
  pad)       sense, dump      C_INT 10 pF      │                   ▼
 bias (constant gm) ─ currents to every block  arrayramp_ctrl ◄── comparator
 clk 2 MHz, rst_n, rst, intg, ch[1:0], gain[2:0] ──► arrayramp_ctrl ──► cal_done
```

The ideal output is `Vout = G·(V_CM,INT − V_SENSE)·T_INT/(R·C_INT)` with `G = 3 + gain` and
C_INT = 10 pF. Full scale is 0.6 V differential around VDD/2.

## Results

Figures of the last CI run on a clean clone of commit fc62a15 (`make test`: `signoff run
signoff/arrayramp.toml` and `signoff run signoff/ota_core.toml`, both ending in SIGNOFF PASS).
`ota_core` is drawn, and every bench simulates its extracted netlist (capacitance only, parallel
fingers merged); the other blocks are hand-written transistor netlists with junction areas and
estimated wire loads, and the logic runs in d_cosim. The "View" column says which. The only
open row of the specification is the stretch row noise; `signoff/pending` lists it with the other
open items. The datasheet has the same table with the user's view of each figure.

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| function_tt: worst channel against the ideal, typical | ≤ 15 % | 4.57 % | convert, tt | extracted ota_core, rest schematic | met |
| function: the same at every corner | ≤ 30 % | 10.45 % | convert, fast | extracted ota_core, rest schematic | met |
| power during conversion, typical | ≤ 220 µW | 170.9 µW | convert, tt | extracted ota_core, rest schematic | met |
| inl, 350 k to 800 k, 6 µs, gain 3 | ≤ 0.3 % of span | 0.045 % | inl, tt | extracted ota_core, rest schematic | met |
| offset_cal, after calibration | ≤ 0.5 mV | 0.344 mV | cal, 8 samples a corner, fast | extracted ota_core, rest schematic | met |
| offset_untrimmed, sigma | reported | 1.32 mV | cal, 8 samples, fast | extracted ota_core, rest schematic | reported |
| cal_time | ≤ 60 µs | 48.0 µs | cal, slow | extracted ota_core, rest schematic | met |
| trim_cover, sigma | ≤ 0.25 | 0.106 | trim, 30 samples, slow | extracted ota_core, rest schematic | met |
| settling, 0.5 V step at gain 10 | ≤ 1000 ns | 771 ns | settle, slow | extracted ota_core in the PGA | met |
| pm_diff, gain 3 | ≥ 55° | 87.8° | loop, fast | extracted ota_core in the PGA | met |
| pm_cm, gain 3 | ≥ 55° | 85.7° | loop, slow | extracted ota_core in the PGA | met |
| integ_pm | ≥ 55° | 59.4° | integ, slow | schematic | met |
| startup, 1 and 100 µs ramps | ≤ 10 µs | 2.33 µs | startup, slow | schematic | met |
| gain_error, 3 sigma | reported | +2.9 % | integ, 30 samples, slow | schematic | reported |
| noise at gain 10 (stretch) | ≤ 0.3 mV rms | 2.04 mV | noise, fast | extracted ota_core, rest schematic, estimate | missed |
| model_agree: model against the transistors on the inl points | ≤ 1 % of span | 0.581 % | model, tt | model against extracted ota_core, rest schematic | met |
| logic_bench: calibration logic around the model | 0 failures | 0 | logic, Icarus | RTL with the model | met |
| logic_reset | 0 | 0 | logic, Icarus | RTL | met |
| flow_drc: routing violations | 0 | 0 | flow | routed logic | met |
| flow_setup, slow and fast, 5 % derate | ≥ 0 ns | 47.6 ns | flow, slow | routed logic, extracted parasitics | met |
| flow_hold, slow and fast, 5 % derate | ≥ 0 ns | 0.128 ns | flow, fast | routed logic, extracted parasitics | met |
| supply_step: 10 mV step in mid-integration, at the PGA input | ≤ 0.05 mV | 0.038 mV | supply, tt | extracted ota_core, rest schematic | met |
| supply_ripple: 20 mV at 13.56 MHz, at the PGA input | ≤ 0.25 mV | 0.083 mV | supply, tt | extracted ota_core, rest schematic | met |
| rail_headroom: VDD less the quiet rail | ≥ 0.15 V | 0.234 V | rail, slow | schematic | met |
| rail_margin: quiet rail over 0.6 V | ≥ 0.2 V | 0.246 V | rail, slow | schematic | met |
| rail_startup, 1 µs supply ramp | ≤ 10 µs | 2.75 µs | rail, slow | schematic | met |
| leakage at the summing node (I_LEAK) | ≤ 600 pA | 309 pA | model, fast | schematic | met |
| delay_match: sigma of D2 − D1 | ≤ 1 ns | 0.39 ns | delay, 30 samples, tt | schematic | met |

The last seven rows are the project's own, for a part that is wirelessly powered: a 10 mV supply
step and 20 mV of 13.56 MHz ripple during a conversion at 800 kΩ, gain 10 and T_INT = 4 µs
(`supply`), the quiet rail that the switches stand on (`rail`), the summing-node leakage that the
model bench measures (`model`) and the mismatch of the two sample delays (`delay`, 30 samples).

Two findings of the review of supply, matching and leakage are open as well, each in
`signoff/pending`: the integrator still rings 0.5 mV off its ramp at the first sample at
typical, which loses 0.5 mV of every integrator step (model_agree reads it as 0.58 % of span,
inside its 1 %), and integ_pm is 52.9° at one crossing of the ranges outside the
specification's corners (ss transistors with bcs passives).

`signoff/ota_core.toml` ends in SIGNOFF PASS: the kit's KLayout DRC deck finds no error in the
rule groups that the run checks (density rules are not run on this block and antenna rules are
not run at all, as the run's notes say), LVS matches, and settling, pm_diff and pm_cm hold at
every corner on the extracted block inside the PGA (the same figures as above). The block is
85.9 × 108.1 µm (9281 µm²). `make lvs-kit` matches it with the kit's own LVS deck too.

![ota_core layout](doc/ota_core_layout.png)

That whole CI run took 177.9 CPU minutes (user 10602.8 s plus system 70.8 s, measured with
`/usr/bin/time -v bash .ci/run` on a clean clone of commit fc62a15 with an empty HOME) and
27 minutes 0 s on 8 cores, so about 89 minutes on a 2-core machine, inside the 190 CPU minutes
allowed. The time of each bench is in the design notes. The CI run on a clean clone of commit
d3f3767, whose benches and figures are the same (the commits between change documents only),
took 200.2 CPU minutes (user 11927.9 s plus system 82.0 s) and 30 minutes 46 s on 8 cores, over
those 190 minutes: each of its 24 calibration runs took 238 s against 204 s. On a 2-core machine
that is about 100 minutes, inside CI's 120.

The planted faults of `signoff run` are a start-up slip in the bias cell (caught by startup), a
Miller capacitor of half its size in the integrator op-amp (caught by integ_pm, and it doubles
the model's GBW_AMP), a missing gate via in the drawn `ota_core` (caught by LVS) and a logic that
takes the channel and gain at every clock edge (caught by logic_bench).

![routed control logic](doc/ctrl_layout.png)

Runs outside CI, recorded in `records/` by their make targets (ota_core extracted, the other
blocks schematic), each on commit 7180332:

| Target | Result |
|---|---|
| `make supply` | a 10 mV supply step anywhere in integration moves the reading by at most 0.044 mV at the PGA input, and 20 mV of ripple at 100 kHz, 1 MHz or 13.56 MHz in any of four phases by at most 0.147 mV (aims 0.05 and 0.25 mV, every corner) |
| `make cal-supply` | calibrated at one end of the supply range and converted at the other, both ways, 8 samples at slow and fast: at most 0.341 mV after the move, which shifts the offset by at most 0.098 mV |
| `make hold` | the held output drifts 1.3 µV (slow) and 9.8 µV (fast) in 100 µs |
| `make model-params` | model_agree 0.58, 0.42 and 0.15 % of span at tt, slow and fast, and the parameter files of the logic benches |
| `make calibration` | worst residual inside the trim range 0.125, 0.109 and 0.158 mV at tt, slow and fast, every offset beyond it at an end code |
| `make linearity` | INL 0.84 % of span and gain error −5.3 % over 20 k to 800 k at every gain, from R_LAG |
| `make seeds` | offset_cal at most 0.215 mV (seed 1) and 0.208 mV (seed 2), trim_cover at most 0.165, every run finished |
| `make cal30` | offset_cal 0.344 mV at worst (sample 7), none above the 0.35 mV aimed at for margin; untrimmed sigma 1.46 mV |
| `make crossings` | every row met at the four crossings but integ_pm, 52.9° in the integrate state with ss transistors and bcs passives (open in `signoff/pending`); D from 253 to 412 ns |

Noise is an estimate from `.noise` (ngspice has no periodic noise analysis) plus the sampled
kT/C terms. The whole list of open items, with the reason for each, is `signoff/pending`.

Two decks run in no row: `benches/comparator.sp` (offset and decision time of the comparator)
runs in `make crossings` only, and `benches/ctrl_smoke.sp` (the logic in d_cosim with a
stand-in comparator) is run by hand while the logic changes. The benches `supply_ac` and
`cal_supply` run in `make supply`, `make plots` and `make cal-supply`.

![convert bench at typical](doc/convert_tt.png)

The picture is the `convert` bench at the typical corner (extracted `ota_core`, the other
blocks schematic, `make convert` on commit 7180332), drawn by `scripts/plot_convert.py`,
the script that `make convert` runs: calibration while the host toggles `rst` and `intg`, then
20 kΩ at gain 3 and 0.35 µs and 100 k, 350 k and 800 k at gain 10.

## Use

The project needs these tools on the path: `signoff` (the sign-off command, installed on the
design machine), `ngspice` with XSPICE and d_cosim, Icarus Verilog (`iverilog`, `vvp`), KLayout's
Python module (in `$PYTHON_EXE` or from pip), OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD, Yosys (with its built-in slang reader) and OpenSTA, GNU make, `patch`, Python 3 with
pip, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run of `signoff` whose last line is
`SIGNOFF PASS` is signed off.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the IP for its user: pins, host
timing, transfer function, calibration, the channel model and every figure.

Run the main job, the `convert` bench at the typical corner; it prints the four channel outputs
against their ideal values and writes `build/convert.png`:

    make convert

Run the tests (the script and logic tests, the layout of `ota_core` with its rule and kit LVS
checks, then `signoff run` on every configuration in `signoff/`, then the open list):

    make test

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the open list, `signoff/pending`.

Other targets (the long ones run `JOBS` simulations side by side, 2 unless set: `make JOBS=8 supply`):

| Target | What it does |
|---|---|
| `make layout` | draws `ota_core` into `build/gds/ota_core.gds` and `doc/ota_core_layout.png` |
| `make rules` | measures LU.b and the wide-line spaces on the drawn block (`scripts/rules.py`) |
| `make lvs-kit` | runs the kit's own KLayout LVS deck on the drawn block |
| `make cal30` | 30 mismatch samples of `cal` at the fast corner, into `records/cal30.txt` |
| `make cal-supply` | `cal_supply` calibrated at 1.08 V and converted at 1.32 V and the reverse, 8 samples at the slow and fast corners, into `records/cal_supply.txt` |
| `make seeds` | `cal` and `trim` on two more draws at the slow and fast corners, into `records/seeds.txt` |
| `make crossings` | each block's shortest bench at the crossings of the ranges, into `records/crossings.txt` |
| `make flow` | takes the logic through the kit's OpenROAD flow into `build/flow` and draws `doc/ctrl_layout.png` |
| `make plots` | runs settle, loop, cal, model and supply_ac at the typical corner and draws the datasheet's curves into `doc/` |
| `make linearity` | the channel model over 20 k to 800 k at every gain, into `records/linearity.txt` |
| `make model-params` | the model bench at tt, slow and fast, into the parameter files `model/params/tt.svh`, `slow.svh` and `fast.svh` and `records/model_params.txt` |
| `make calibration` | the logic around the channel model over 1000 offsets with each corner's parameters, into `records/calibration_tt.txt`, `calibration_slow.txt` and `calibration_fast.txt` |
| `make supply` | `supply` with the step at the start, middle and end of integration and each ripple at four phases, and `supply_ac`, at every corner, into `records/supply.txt` |
| `make hold` | the settle bench held for 100 µs at the slow and fast corners, into `records/hold.txt` |

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | one block a file, hand-written SPICE, the reason for each size beside the device |
| `rtl/` | `arrayramp_ctrl.sv` (search, phases, channel and gain decode) and its d_cosim wrapper |
| `benches/` | plain ngspice decks, one per bench of the specification's verification table |
| `layout/` | klayout.db script that draws `ota_core`, and the run of the kit's LVS deck |
| `model/` | real-number SystemVerilog model of the channel, its bench, the block decks that give its parameters and the parameters of each corner (`params/`) |
| `flow/` | OpenROAD flow configuration of the logic, its script and the corner timing |
| `scripts/` | measurement scripts (numpy, scipy), the layout rule script and the Icarus logic runs |
| `tests/` | script tests, the logic testbenches and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the open list |
| `sweeps/` | configuration of the crossing corners, for runs outside CI |
| `records/` | summaries written by the long runs outside CI |
| `doc/` | datasheet, design review table, design notes and the pictures |
