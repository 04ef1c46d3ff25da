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

Figures of the last CI run on a clean clone of 2026-12-24 (`make test`: `signoff run
signoff/arrayramp.toml` and `signoff run signoff/ota_core.toml`, both ending in SIGNOFF PASS).
`ota_core` is drawn, and every bench simulates its extracted netlist (capacitance only, parallel
fingers merged); the other blocks are hand-written transistor netlists with junction areas and
estimated wire loads, and the logic runs in d_cosim. The "View" column says which. The only
open row is the stretch row noise, in `signoff/pending`. The datasheet has the same table with
the user's view of each figure.

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| function_tt: worst channel against the ideal, typical | ≤ 15 % | 5.26 % | convert, tt | extracted ota_core, rest schematic | met |
| function: the same at every corner | ≤ 30 % | 14.9 % | convert, slow | extracted ota_core, rest schematic | met |
| power during conversion | ≤ 220 µW | 132 µW | convert, tt | extracted ota_core, rest schematic | met |
| inl, 350 k to 800 k, 6 µs, gain 3 | ≤ 0.3 % of span | 0.037 % | inl, slow | extracted ota_core, rest schematic | met |
| offset_cal, after calibration | ≤ 0.5 mV | 0.270 mV | cal, slow, 8 samples a corner | extracted ota_core, rest schematic | met |
| offset_untrimmed, sigma | reported | 1.16 mV | cal, tt, 8 samples | extracted ota_core, rest schematic | reported |
| cal_time | ≤ 60 µs | 48.0 µs | cal, every corner | extracted ota_core, rest schematic | met |
| trim_cover, sigma | ≤ 0.25 | 0.125 | trim, slow, 30 samples | extracted ota_core, rest schematic | met |
| settling, 0.5 V step at gain 10 | ≤ 1000 ns | 731 ns | settle, slow | extracted ota_core in the PGA | met |
| pm_diff, gain 3 | ≥ 55° | 86.9° | loop, fast | extracted ota_core in the PGA | met |
| pm_cm, gain 3 | ≥ 55° | 86.1° | loop, slow | extracted ota_core in the PGA | met |
| integ_pm | ≥ 55° | 62.7° | integ, slow | schematic | met |
| startup, 1 and 100 µs ramps | ≤ 10 µs | 1.74 µs | startup, slow | schematic | met |
| gain_error, 3 sigma | reported | −3.0 % | integ, tt, 30 samples | schematic | reported |
| noise at gain 10 (stretch) | ≤ 0.3 mV rms | 2.21 mV | noise, fast | extracted ota_core, rest schematic, estimate | missed |
| model_agree: model against the transistors on the inl points | ≤ 1 % of span | 0.165 % | model, slow | model against extracted ota_core, rest schematic | met |
| logic_bench: calibration logic around the model | 0 failures | 0 | logic, Icarus | RTL with the model | met |
| logic_reset | 0 | 0 | logic, Icarus | RTL | met |
| flow_drc: routing violations | 0 | 0 | flow | routed logic | met |
| flow_setup, slow and fast, 5 % derate | ≥ 0 ns | 47.6 ns | flow, slow | routed logic, extracted parasitics | met |
| flow_hold, slow and fast, 5 % derate | ≥ 0 ns | 0.128 ns | flow, fast | routed logic, extracted parasitics | met |

`signoff/ota_core.toml` ends in SIGNOFF PASS: the kit's KLayout DRC deck finds no error, LVS
matches, and settling, pm_diff and pm_cm hold at every corner on the extracted block inside the
PGA (the same figures as above). The block is 85.9 × 108.1 µm (9281 µm²) with 734 fF of
extracted wiring. `make lvs-kit` matches it with the kit's own LVS deck too.

![ota_core layout](doc/ota_core_layout.png)

That whole CI run took 167.3 CPU minutes (user 9962.0 s plus system 75.1 s, measured with
`/usr/bin/time -v bash .ci/run` on a clean clone of commit ef30436 with an empty HOME) and
25 minutes 14 s on 8 cores, so about 84 minutes on a 2-core machine, inside the 190 CPU minutes
allowed. The run before it, on commit 2f81e25, gave the same figures in 168.0 CPU minutes. The time
of each bench is in the design notes.

The planted faults of `signoff run` are a start-up slip in the bias cell (caught by startup), a
Miller capacitor of half its size in the integrator op-amp (caught by integ_pm, and it doubles
the model's GBW_AMP), a missing gate via in the drawn `ota_core` (caught by LVS) and a logic that
takes the channel and gain at every clock edge (caught by logic_bench).

![routed control logic](doc/ctrl_layout.png)

Runs outside CI, recorded in `records/`: `make seeds` (cal and trim on seeds 1 and 2 at the slow
and fast corners), `make cal30` (30 samples of cal at the fast corner) and `make crossings`
(each block's shortest bench at the crossings of the ranges). Every run of them finishes and
meets its rows: offset_cal at most 0.242 mV on seed 1 and 0.206 mV on seed 2, and every row at
every crossing. Of the 30 cal samples at the fast corner one reads 0.359 mV, above the 0.35 mV
aimed at for margin though under the specification's 0.5 mV. The design notes have the details.

`make cal-supply` (records/cal_supply.txt) calibrates at one end of the supply range and converts
once there and once after the supply has moved to the other end, with the OTA changed since the
CI run above. The offset after the move is at most 0.359 mV (fast corner, calibrated at 1.08 V),
and the move itself shifts it by at most 0.063 mV.

Noise is an estimate from `.noise` (ngspice has no periodic noise analysis) plus the sampled
kT/C terms. The whole list of open items, with the reason for each, is `signoff/pending`.

![convert bench at typical](doc/convert_tt.png)

The picture is the `convert` bench at the typical corner (extracted `ota_core`, the other
blocks schematic, the run of `make convert` of 2026-12-24), drawn by
`scripts/plot_convert.py`, the script that `make convert` runs:
calibration while the host toggles `rst` and `intg`, then 20 kΩ at gain 3 and 0.4 µs and
100 k, 350 k and 800 k at gain 10.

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

Other targets:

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
| `make plots` | runs settle, loop, cal and model at the typical corner and draws the datasheet's curves into `doc/` |
| `make linearity` | the channel model over 20 k to 800 k at every gain, into `records/linearity.txt` |
| `make model-params` | the model bench at tt, slow and fast, into the parameter files `model/params/tt.svh`, `slow.svh` and `fast.svh` and `records/model_params.txt` |
| `make calibration` | the logic around the channel model over 1000 offsets with each corner's parameters, into `records/calibration_tt.txt`, `calibration_slow.txt` and `calibration_fast.txt` |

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
