arrayramp datasheet
===================

arrayramp reads four silicon-nanowire piezoresistive sensors, one at a time, and turns the
selected sensor's conductance into a held differential voltage for an external ADC. It is
transistor-level IP on IHP SG13G2 and runs from one supply of 1.08 to 1.32 V over 0 to 85 °C.

The selected sensor is forced to V_CM,INT by a switched-current integrator, so its current
(V_CM,INT − V_SENSE)/R ramps the integrator's 10 pF capacitor. A fully differential
switched-capacitor PGA samples the running ramp twice, once after reset and once after
integration, and amplifies the difference by 3 to 10. The two samples cancel the integrator's
offset, its reset noise and the force switch's drop. At power-up a successive-approximation
search trims the PGA's OTA through a 6-bit current DAC, so that its input-referred offset after
calibration is under 0.5 mV.

Transfer function
-----------------

The held output is

.. math::

   V_{out} = G \cdot \frac{(V_{CM,INT} - V_{SENSE}) \cdot T_{INT}}{R \cdot C_{INT}},
   \qquad G = 3 + \mathtt{gain}, \quad C_{INT} = 10\ \mathrm{pF}

where T_INT is the time from the fall of ``rst`` to the fall of ``intg``. Full scale is 0.6 V
differential around VDD/2. You must choose T_INT so that the integrator step
ΔV = (V_CM,INT − V_SENSE)·T_INT/(R·C_INT) stays between 50 and 250 mV, and G·ΔV stays under
0.6 V at every corner, with C_INT at its low value of 9.0 pF. The integrator keeps ramping
until the second sample, a delay D after ``intg`` falls (300 ns at typical, 343 ns at fast
and 412 ns at 85 °C and 1.08 V), so its output rises by S·(T_INT + D) in all, where
S = (V_CM,INT − V_SENSE)/(R·C_INT). Keep that under 0.35 V: at 1.08 V the integrator's gain
holds to about 0.95 V, 0.35 V above its start (its open-loop gain is 6 dB under its peak at
0.951 V at the slow corner, a schematic run of the op-amp alone in the design notes). With the
board references at 0.6 V and 0.5 V, 100 mV lies across the sensor, and 6 µs reads 350 to
800 kΩ at gain 3. At 20 kΩ and gain 3, T_INT = 0.35 µs gives 0.56 V at the fast corner (the
convert bench of the CI run of commit fc62a15, which reads 20 kΩ within 6.7 % at every
corner) and, by S·(T_INT + D), an integrator rise of 0.33 V at typical and 0.30 V at slow.
At 20 kΩ, keep T_INT at 0.35 µs. A shorter T_INT reads high, because the integrator's output
lags its ramp at the first sample while both C1 banks load it, and catches up before the second.
At the slow corner 0.2 µs fails. With C_INT at 9 pF at 85 °C and 1.08 V, the rise at 0.35 µs is
above 0.35 V, and no bench has converted there.

C_INT is a MIM capacitor of the kit, so its process spread scales the output (about 11 pF at the
slow cap corner and 9 pF at the fast one). The integrator's finite gain-bandwidth adds about
1.1 kΩ in series with the sensor, which reads 20 kΩ about 5.5 % low and 800 kΩ 0.14 % low (the
model's parameters at typical, ``make model-params`` on commit 7180332). The function rows below include both, and the convert bench of
the same CI run reads its worst channel 4.6 % off at typical.

Power during conversion (convert bench, transistors, the CI run of the results below): 170.9 µW
at typical (142 µA at 1.2 V, 27 °C), 113.5 µW at slow (1.08 V, 0 °C) and 285.0 µW at fast
(1.32 V, 85 °C). The specification's 220 µW holds at typical only; a rectifier sized for the
fast corner must give 216 µA.

The held output carries the PGA's own offset as (1 + G)·V_OS, with V_OS the OTA's input offset
after calibration (at most 0.5 mV, and under 0.35 mV in every run of the results): up to
5.5 mV at gain 10. The integrator's offset cancels in the two samples, but the integrator still
rings after its reset opens, and at the first sample (D after the fall of ``rst``) it is about
0.5 mV off its ramp at typical (less at slow and fast at 800 kΩ, and far more at 20 kΩ at
the slow corner). That 0.5 mV of every integrator step is lost, a fixed error of 1 % of the
smallest 50 mV step, which the model bench reads as 0.58 % of span at typical against the
model; it is open in ``signoff/pending``.

Pinout
------

.. list-table::
   :header-rows: 1
   :widths: 22 13 65

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``sens0`` to ``sens3``
     - analog in
     - sensor terminal, with up to 10 pF of pad and lead; the other end of each sensor goes to
       the board's V_SENSE (0.5 V)
   * - ``vcmint``
     - analog in
     - V_CM,INT reference from the board, 0.6 V
   * - ``vdump``
     - analog in
     - dump node of the unselected sensors, tied to V_CM,INT on the board (30 mV of error
       allowed)
   * - ``clk``
     - in
     - 2 MHz clock
   * - ``rst_n``
     - in
     - start-up reset, active low; the calibration starts at its release
   * - ``rst``
     - in
     - reset phase of a conversion
   * - ``intg``
     - in
     - integration phase of a conversion
   * - ``ch0``, ``ch1``
     - in
     - channel select, taken while ``rst`` is high
   * - ``gain0`` to ``gain2``
     - in
     - gain code (G = 3 + code), taken while ``rst`` is high
   * - ``outp``, ``outn``
     - analog out
     - held differential output around VDD/2, for an ADC load of 1 pF a side
   * - ``cal_done``
     - out
     - calibration finished

Host timing
-----------

Power-up and calibration
   Hold ``rst_n`` low until at least 10 µs after VDD is up, so that the bias has settled. The
   calibration starts at the release of ``rst_n`` and takes 96 clock cycles, so ``cal_done``
   rises 48 µs later (at most 60 µs). During the search the integrator is held in reset with
   every sensor on ``vdump``, and ``rst``, ``intg``, ``ch`` and ``gain`` are ignored, so
   conversion pulses from the host do no harm. Pulling ``rst_n`` low at any time aborts a
   conversion and restarts the calibration.

Conversion
   The first conversion starts at the first rising edge of ``rst`` after ``cal_done``. Each
   conversion has three phases.

   ========== ================== =========================================================
   Phase      Pins               What happens
   ========== ================== =========================================================
   Reset      ``rst`` = 1        the selected sensor is connected, C_INT is shorted, the PGA
                                 is reset and its output is shorted; ``ch`` and ``gain`` are
                                 taken
   Integrate  ``rst`` = 0,       the sensor current ramps C_INT; the PGA takes its first
              ``intg`` = 1       sample a delay D (about 300 ns) after ``rst`` falls
   Hold       ``intg`` = 0       the PGA takes its second sample D after ``intg`` falls and
                                 holds the output; the sensor goes to ``vdump``
   ========== ================== =========================================================

   Raise ``intg`` no later than you lower ``rst``. Give the reset phase at least 2 µs and read
   the output at least 1.3 µs after ``intg`` falls. The convert bench times the fall of
   ``intg`` to the end of settling to 0.2 % at every corner: 911 ns at typical, 1098 ns at slow
   and 832 ns at fast (worst of its four conversions; D is 300, 313 and 343 ns of it), so
   1.3 µs leaves 200 ns of margin at the slow corner. The output stays held while you set up
   the next channel and gain, and is released only at the next rise of ``rst``; hold it at
   most 100 µs. Over 100 µs the held output moves by 1.3 µV at slow and 9.8 µV at fast, while the
   virtual grounds drift in common mode by up to 1.0 mV/µs (fast), which no run has followed
   beyond 100 µs (``make hold``, settle bench held for 100 µs, commit 7180332). T_INT is
   set by your edges and is not quantised by the IP, because both sample delays come from
   matched delay cells.

Offset calibration
------------------

The PGA's OTA carries a 6-bit binary current DAC in its folded branches. At power-up the logic
searches the trim code from the most significant bit down, one bit in each of six steps of 16
clock cycles. In each step the trial code is applied with the OTA outputs shorted for 2 cycles,
the OTA then runs open loop with both inputs at its input common mode for 13 cycles, and the
StrongARM comparator decides once in the last cycle. One extra half-step unit is steered against
the trial code during the search, so the search rounds to the nearest code instead of truncating.
The code is kept until the next release of ``rst_n``.

The trim step is 0.25 mV at the OTA input at typical (0.22 mV at the slow corner and 0.32 mV at
the fast corner) and the half-span 6.9 to 10.3 mV (from the model bench's block runs without
mismatch, ``make model-params`` on commit 7180332, ota_core extracted). Over the trim
bench's 30 mismatch samples the mid-scale step reaches 0.38 mV at the fast corner, and the
untrimmed offset is at most 0.11 of the half-span in sigma (trim_cover), so the range covers
more than 9 sigma. An offset beyond the trim range leaves the code at 0 or 63.

.. image:: cal_search_tt.png
   :alt: trim code and open-loop OTA output during the calibration search, typical

The picture shows the search at the typical corner without mismatch (``make plots``, cal bench,
extracted ota_core with the other blocks as schematic). Each step ends with the open-loop output
running away from zero, and the comparator reads its sign.

Supply, matching and leakage
----------------------------

The part is powered wirelessly, so its supply steps and ripples while it converts. Every switch
on the summing network and the PGA's bottom-plate sampling switches are pMOS devices that are
on at vss and off at a quiet rail (``quiet_rail``: a PTAT reference with a pMOS follower, at
0.85 V at slow, 0.88 V at typical and 0.99 V at fast), so their gate charge does not follow
VDD, and the integrator's op-amp has a folded-cascode first stage into an nMOS output stage.
The rail sits at least 0.23 V under VDD and 0.25 V over the 0.6 V switch nodes, and reaches 2 %
of its level 2.8 µs after a 1 µs supply ramp (``rail`` bench, slow corner); ``rst_n`` is
released at least 10 µs after VDD is up in any case.

The ``supply`` bench converts 800 kΩ at gain 10 with T_INT = 4 µs from a fixed trim code and
gives the change of the reading, referred to the PGA input, against the mean of the
conversions before and after the disturbance. The CI rows take a 10 mV step (100 ns edge) in
mid-integration and 20 mV of 13.56 MHz ripple; ``make supply`` also steps at the start and end
of integration and puts each ripple at four phases against the conversion:

============================== ============ ============ ============
Disturbance                    tt (mV)      slow (mV)    fast (mV)
============================== ============ ============ ============
10 mV step, start of T_INT     0.032        0.019        0.034
10 mV step, mid T_INT (row)    0.038        0.035        0.031
10 mV step, end of T_INT       0.044        0.042        0.034
20 mV at 100 kHz, worst phase  0.147        0.132        0.135
20 mV at 1 MHz, worst phase    0.013        0.024        0.009
20 mV at 13.56 MHz, worst      0.134        0.090        0.092
============================== ============ ============ ============

The aims are 0.05 mV for a step and 0.25 mV for a ripple, at every corner; all are met
(``records/supply.txt``, ``make supply`` on commit 7180332, extracted ota_core, the
other blocks schematic). Before the quiet rail the mid-integration step moved the reading by
0.42 mV at typical.

.. image:: supply_tt.png
   :alt: supply to integrator output transfer against frequency, typical

The curve is the ``supply_ac`` bench (AC run of the integrate phase at 800 kΩ, typical,
``make plots``): the transfer from VDD to the integrator output, which the PGA then samples.
From the same ``make supply`` run, at 10 kHz, 100 kHz, 1 MHz and 13.56 MHz the
transfer is 0.00033, 0.00059, 0.0025 and 0.0025 V/V at typical, and at most 0.00042,
0.00078, 0.0031 and 0.0029 V/V over the three corners, against 0.048, 0.048, 0.16 and 0.64 V/V
before the quiet rail and the new op-amp. Between them it peaks at 0.0068 V/V near 4 MHz at
typical, near the integrator loop's crossover, and above 20 MHz it rises again, to 0.017 V/V at
100 MHz. The rail itself follows VDD with 0.053 to 0.060 V/V at
100 kHz.

Calibration and the supply
   The trim code is found at the supply of the moment. ``make cal-supply`` calibrates at one end
   of the range, converts, moves the supply to the other end over 5 µs and converts again, both
   ways, with 8 mismatch samples at the slow and fast corners. The offset after the move is at most
   0.341 mV (fast corner, calibrated at 1.08 V and read at 1.32 V) against the specification's
   0.5 mV, and the move itself shifts it by at most 0.098 mV either way (``records/cal_supply.txt``,
   commit 7180332, extracted ota_core, the other blocks schematic). A host need not
   calibrate again when the supply moves within 1.08 to 1.32 V. No run has moved the
   temperature after calibration: calibrate again (``rst_n`` low, then 48 µs) whenever the die
   may have warmed or cooled by more than a few kelvin, for instance with each burst of power.

Sample delays and the gain error against T_INT
   The two samples come from two matched delay cells, so T_INT is the host's own interval less
   D2 − D1. Over 30 mismatch samples at typical sigma(D2 − D1) is 0.39 ns (``delay`` bench,
   row delay_match), a gain error of 0.39 ns / T_INT sigma:

   ========= ============ ============
   T_INT     Gain error   3 sigma
   ========= ============ ============
   0.2 µs    0.20 %       0.59 %
   0.25 µs   0.16 %       0.47 %
   0.35 µs   0.11 %       0.33 %
   1 µs      0.039 %      0.12 %
   4 µs      0.010 %      0.029 %
   6 µs      0.0065 %     0.020 %
   ========= ============ ============

   At 20 kΩ, a T_INT under 0.35 µs also moves the gain (see the transfer function).

   The integrator's offset adds a gain error of its own (the gain_error row, ±2.9 % at 3 sigma
   at 100 mV across the sensor), and R_LAG one that grows as R falls (see the channel model).
   Both delays shorten as the supply rises, by 0.22 ns per millivolt (delay bench at the fast
   corner with VDD at 1.31 and 1.33 V, no mismatch, commit c582223), so a 10 mV supply step
   between the two samples shortens T_INT by about 2.2 ns, 0.056 % at 4 µs.

Leakage at the summing node
   The model bench measures the current that leaves the summing node during integration
   (I_LEAK): -55 pA at typical, -17 pA at slow and 309 pA at fast (``make model-params`` on
   commit 7180332). At 800 kΩ, with 125 nA from the sensor, the fast corner's figure reads
   the sensor 0.25 % low; before the pMOS switches it was 5.7 nA, 4.6 %. It grows with temperature, so a calibration at one temperature
   does not take it out. The row leakage bounds it at 0.6 nA (0.5 % at 800 kΩ) at every corner.

Channel model
-------------

``model/arrayramp_model.sv`` is a real-number SystemVerilog model of one channel for system
simulation. It connects to the logic's outputs as the analog blocks do, and gives the
comparator's decision and the held output. It models the sensor current with the integrator's
offset and ramp error, the integrator's loop lag, the two samples a delay D after their host
edges, the PGA's gain at each code and its output swing, the OTA's offset with the trim DAC's step
and half step, the OTA's open-loop gain during calibration, and the comparator with its offset.

============ ============ ============ ============ ================================================
Parameter    tt           slow         fast         Meaning
============ ============ ============ ============ ================================================
C_INT        10.00 pF     11.00 pF     9.00 pF      integrating capacitor at the cap corner
VOS_INT      30 uV        27 uV        62 uV        integrator op-amp offset
GBW_INT      4.31 MHz     3.37 MHz     5.45 MHz     integrate loop crossover
GBW_AMP      14.6 MHz     10.8 MHz     19.8 MHz     integrator op-amp gain-bandwidth product
I_LEAK       -0.055 nA    -0.017 nA    0.309 nA     leakage out of the summing node
D_SAMPLE     301 ns       314 ns       343 ns       sample delay after rst and intg fall
GAIN0        2.9987       2.9985       2.9985       PGA gain at code 0 (code 7: 9.988, 9.986,
                                                    9.985)
VOS_OTA      0.121 mV     0.105 mV     0.154 mV     OTA offset at code 32, half unit off
TRIM_STEP    0.249 mV     0.218 mV     0.316 mV     trim step at the OTA input
TRIM_HALF    0.124 mV     0.109 mV     0.158 mV     half-step unit
A_OPEN       702          546          865          OTA open-loop gain at the comparator's decision
VOS_CMP      0.00 mV      0.05 mV      -0.05 mV     comparator offset, resolved to 0.1 mV
VOUT_MAX     0.82 V       0.77 V       0.85 V       largest held output within 1 % of its line
============ ============ ============ ============ ================================================

The values are those of ``model/params/tt.svh``, ``slow.svh`` and ``fast.svh``, which
``make model-params`` writes from the ``model`` bench's short block runs at each corner (ota_core
extracted, the other blocks schematic, no mismatch, summarised in records/model_params.txt, run
on commit 7180332). In that run the same bench converts the five linearity points on the
transistors and through the model, and the two agree within 0.58 % of span at typical, 0.42 %
at slow and 0.15 % at fast, against the specification's 1 %. Most of the
difference is the integrator's ringing at the first sample, which the model leaves out (see the
transfer function).
To simulate a corner, include its file and pass each ``P_`` value to the model's parameter of the
same name, as ``tests/logic/channel_harness.svh`` does. The defaults in the model's file are round
values near typical.

.. image:: conductance_tt.png
   :alt: output against sensor conductance, transistors and model, typical

The integrator's finite gain-bandwidth acts as a resistance R_LAG = 1/(2π·GBW_AMP·C_INT) of about
1.1 kΩ in series with the sensor. It costs 5.5 % of gain at 20 kΩ and 0.14 % at 800 kΩ, and it is
the main term of the function error at 20 kΩ. ``make linearity`` runs the model over 20 kΩ to
800 kΩ at every gain with T_INT set for 0.57 V of ideal output, and gives an INL of 0.84 % of span
and a gain error of -5.3 % over that range, against the 0.3 % that the specification sets for
350 kΩ to 800 kΩ only (records/linearity.txt, commit 7180332). On the specification's own
points the model gives 0.022 %.

Settling and stability
----------------------

.. image:: settle_tt.png
   :alt: settling of a 0.5 V output step at gain 10, typical

.. image:: loop_gain_tt.png
   :alt: differential and common-mode loop gains of the PGA at gain 3, typical

Both pictures come from ``make plots`` at the typical corner with the extracted ota_core inside the
real PGA: the 0.5 V step at gain 10 is timed from the PGA's own transfer edge, and the loop gains
are broken at the OTA's inputs and at the common-mode feedback with the switches in their hold
state.

Layout
------

``ota_core`` (the folded-cascode OTA with its trim DAC and switched-capacitor common-mode feedback)
is drawn by ``layout/ota_core.py`` with the kit's PCells. It is 85.9 × 108.1 µm. The input pair is
a common-centroid quad with dummies at the row ends, and the folding sinks, the top sources and the
DAC's unit fingers are interleaved. It passes the kit's KLayout DRC deck in the rule groups that
``signoff`` runs (its density rules are not run on this block, and antenna rules are not run at
all) and the LVS of ``signoff``, and the kit's own LVS deck matches it too (``make lvs-kit``). Every bench of the channel
simulates its extracted netlist with capacitance only.

.. image:: ota_core_layout.png
   :alt: layout of ota_core

The control logic is synthesised and routed by the kit's OpenROAD flow (``make flow``, and the
flow bench in CI). In the flow bench of the CI run of commit fc62a15 the block is
119.6 × 119.6 µm with its power ring and has 187 standard cells besides fill.

.. image:: ctrl_layout.png
   :alt: routed control logic

Results
-------

Every figure comes from the last CI run on a clean clone of commit fc62a15 (``make test``,
which runs ``signoff run`` on ``signoff/arrayramp.toml`` and ``signoff/ota_core.toml``; both end
in SIGNOFF PASS). The corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, 0 °C, worst-case
passives) and fast (ff, 1.32 V, 85 °C, best-case passives). In every transistor bench ota_core
is its extracted layout with capacitance, and the other blocks are schematics with junction
areas and estimated wire loads. The last seven rows are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 30 13 12 17 28

   * - Row
     - Limit
     - Worst
     - Where
     - View and run
   * - function_tt: worst channel against the ideal, typical
     - ≤ 15 %
     - 4.57 %
     - tt
     - extracted ota_core, rest schematic, ``convert``
   * - function: the same at every corner
     - ≤ 30 %
     - 10.45 %
     - fast
     - extracted ota_core, rest schematic, ``convert``
   * - power during conversion, typical
     - ≤ 220 µW
     - 170.9 µW
     - tt
     - extracted ota_core, rest schematic, ``convert``
   * - inl, 350 k to 800 k, 6 µs, gain 3
     - ≤ 0.3 % of span
     - 0.045 %
     - tt
     - extracted ota_core, rest schematic, ``inl``
   * - offset_cal, after calibration
     - ≤ 0.5 mV
     - 0.344 mV
     - fast, 8 samples a corner
     - extracted ota_core, rest schematic, ``cal``
   * - offset_untrimmed, sigma
     - reported
     - 1.32 mV
     - fast, 8 samples
     - extracted ota_core, rest schematic, ``cal``
   * - cal_time
     - ≤ 60 µs
     - 48.0 µs
     - slow
     - extracted ota_core, rest schematic, ``cal``
   * - trim_cover, sigma
     - ≤ 0.25
     - 0.106
     - slow, 30 samples
     - extracted ota_core, rest schematic, ``trim``
   * - settling, 0.5 V step at gain 10
     - ≤ 1000 ns
     - 771 ns
     - slow
     - extracted ota_core in the PGA, ``settle``
   * - pm_diff, gain 3
     - ≥ 55°
     - 87.8°
     - fast
     - extracted ota_core in the PGA, ``loop``
   * - pm_cm, gain 3
     - ≥ 55°
     - 85.7°
     - slow
     - extracted ota_core in the PGA, ``loop``
   * - integ_pm
     - ≥ 55°
     - 59.4°
     - slow
     - schematic, ``integ``
   * - startup, 1 and 100 µs ramps
     - ≤ 10 µs
     - 2.33 µs
     - slow
     - schematic, ``startup``
   * - gain_error, 3 sigma
     - reported
     - +2.9 %
     - slow, 30 samples
     - schematic, ``integ``
   * - noise at gain 10 (stretch)
     - ≤ 0.3 mV rms
     - 2.04 mV
     - fast
     - extracted ota_core, rest schematic, estimate, ``noise``
   * - model_agree: model against the transistors on the inl points
     - ≤ 1 % of span
     - 0.581 %
     - tt
     - model against extracted ota_core, rest schematic, ``model``
   * - logic_bench: calibration logic around the model
     - 0 failures
     - 0
     - Icarus
     - RTL with the model, ``logic``
   * - logic_reset
     - 0
     - 0
     - Icarus
     - RTL, ``logic``
   * - flow_drc: routing violations
     - 0
     - 0
     - flow
     - routed logic, ``flow``
   * - flow_setup, slow and fast, 5 % derate
     - ≥ 0 ns
     - 47.6 ns
     - slow
     - routed logic, extracted parasitics, ``flow``
   * - flow_hold, slow and fast, 5 % derate
     - ≥ 0 ns
     - 0.128 ns
     - fast
     - routed logic, extracted parasitics, ``flow``
   * - supply_step: 10 mV step in mid-integration, at the PGA input
     - ≤ 0.05 mV
     - 0.038 mV
     - tt
     - extracted ota_core, rest schematic, ``supply``
   * - supply_ripple: 20 mV at 13.56 MHz, at the PGA input
     - ≤ 0.25 mV
     - 0.083 mV
     - tt
     - extracted ota_core, rest schematic, ``supply``
   * - rail_headroom: VDD less the quiet rail
     - ≥ 0.15 V
     - 0.234 V
     - slow
     - schematic, ``rail``
   * - rail_margin: quiet rail over 0.6 V
     - ≥ 0.2 V
     - 0.246 V
     - slow
     - schematic, ``rail``
   * - rail_startup, 1 µs supply ramp
     - ≤ 10 µs
     - 2.75 µs
     - slow
     - schematic, ``rail``
   * - leakage at the summing node (I_LEAK)
     - ≤ 600 pA
     - 309 pA
     - fast
     - schematic, ``model``
   * - delay_match: sigma of D2 − D1
     - ≤ 1 ns
     - 0.39 ns
     - tt, 30 samples
     - schematic, ``delay``

The noise is not met. Of the 1.63 to 2.04 mV rms, 1.53 to 1.92 mV is the integrator op-amp's
broadband noise times the noise gain that the 10 pF sensor pad gives it, and the sampled kT/C
of the PGA is about 0.4 to 0.5 mV. ngspice has no periodic noise analysis, so the figure is an
estimate from ``.noise`` of the integrate configuration plus the sampled kT/C terms. The noise
bench, its floor and the attempts toward 0.3 mV are the work of the open issue on output noise.

Records outside CI
------------------

Runs too long for every landing are make targets, and their summaries are committed in
``records/``, each written by its target. Every record below comes from commit 7180332,
with ota_core extracted and the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 47 35

   * - Target
     - Run
     - Result
   * - ``make supply``
     - ``supply`` with a 10 mV step at the start, middle and end of integration and 20 mV of
       ripple at 100 kHz, 1 MHz and 13.56 MHz at four phases, and ``supply_ac``, at every corner
     - at most 0.044 mV for a step and 0.147 mV for a ripple at the PGA input (aims 0.05 and
       0.25 mV)
   * - ``make cal-supply``
     - ``cal_supply`` calibrated at 1.08 V and converted at 1.32 V and the reverse, 8 samples at
       the slow and fast corners
     - at most 0.341 mV after the move, shifts of at most 0.098 mV
   * - ``make hold``
     - the settle bench holding its output for 100 µs at the slow and fast corners
     - 1.3 and 9.8 µV of drift in 100 µs; the virtual grounds drift 1.0 mV/µs in common mode at
       fast
   * - ``make seeds``
     - cal and trim on two more draws of the mismatch samples at the slow and fast corners
     - offset_cal at most 0.215 mV (seed 1) and 0.208 mV (seed 2), trim_cover at most 0.165, every run finished
   * - ``make cal30``
     - 30 mismatch samples of cal at the fast corner
     - offset_cal 0.344 mV at worst, none above 0.35 mV; untrimmed sigma 1.46 mV
   * - ``make crossings``
     - each block's shortest bench at ss, 0 °C and 1.32 V, at ff, 85 °C and 1.08 V, and with the
       passives against the transistors
     - every row met but integ_pm, 52.9° in the integrate state with ss transistors and bcs passives (open in ``signoff/pending``); D from 253 to 412 ns
   * - ``make linearity``
     - the channel model over 20 kΩ to 800 kΩ at every gain, parameters from the model bench at
       typical
     - INL 0.84 % of span and gain error -5.3 % over the whole range, from R_LAG
   * - ``make model-params``
     - the ``model`` bench at tt, slow and fast, its parameters into ``model/params``
     - model_agree 0.58, 0.42 and 0.15 % of span at tt, slow and fast; I_LEAK at most 309 pA
   * - ``make calibration``
     - the logic around the channel model over 1000 offsets with each corner's parameters, one
       record a corner
     - worst residual inside the trim range 0.125, 0.109 and 0.158 mV at tt, slow and fast,
       each within half a step plus the half unit's distance from it, every offset beyond the
       range at an end code, cal_done 48.0 to 48.5 µs after the release of ``rst_n``
