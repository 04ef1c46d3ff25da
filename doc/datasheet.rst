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
0.6 V. With the board references at 0.6 V and 0.5 V, 100 mV lies across the sensor, so
T_INT = 0.25 to 0.4 µs reads 20 kΩ and 6 µs reads 350 to 800 kΩ at gain 3.

C_INT is a MIM capacitor of the kit, so its process spread scales the output (about 11 pF at the
slow cap corner and 9 pF at the fast one). The integrator's finite gain-bandwidth adds about
1.2 kΩ in series with the sensor, which reads 20 kΩ about 6 % low and 800 kΩ 0.15 % low (the
model's parameters at typical). The function rows below include both, and the convert bench of
the same CI run reads 20 kΩ 5.3 % low at typical. The supply current during conversion is
110 µA at 1.2 V and 27 °C (131.7 µW in that convert bench, transistors).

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
              ``intg`` = 1       sample a delay D (about 200 ns) after ``rst`` falls
   Hold       ``intg`` = 0       the PGA takes its second sample D after ``intg`` falls and
                                 holds the output; the sensor goes to ``vdump``
   ========== ================== =========================================================

   Raise ``intg`` no later than you lower ``rst``. Give the reset phase at least 2 µs and read
   the output at least 1 µs after ``intg`` falls. The output stays held while you set up the
   next channel and gain, and is released only at the next rise of ``rst``. T_INT is set by
   your edges and is not quantised by the IP, because both sample delays come from matched
   delay cells.

Offset calibration
------------------

The PGA's OTA carries a 6-bit binary current DAC in its folded branches. At power-up the logic
searches the trim code from the most significant bit down, one bit in each of six steps of 16
clock cycles. In each step the trial code is applied with the OTA outputs shorted for 2 cycles,
the OTA then runs open loop with both inputs at its input common mode for 13 cycles, and the
StrongARM comparator decides once in the last cycle. One extra half-step unit is steered against
the trial code during the search, so the search rounds to the nearest code instead of truncating.
The code is kept until the next release of ``rst_n``.

The trim step is 0.25 mV at the OTA input at typical (0.22 mV at the slow corner and 0.31 mV at
the fast corner, from the model bench's block runs) and the half-span 6.4 to 10.5 mV over the
mismatch samples of the trim bench, which covers at least 4 sigma of the untrimmed offset. Both
come from the CI run of the results below, with ota_core extracted. An offset beyond the trim range leaves the code at 0 or 63.

.. image:: cal_search_tt.png
   :alt: trim code and open-loop OTA output during the calibration search, typical

The picture shows the search at the typical corner without mismatch (``make plots``, cal bench,
extracted ota_core with the other blocks as schematic). Each step ends with the open-loop output
running away from zero, and the comparator reads its sign.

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
C_INT        10.00 pF     11.00 pF     9.01 pF      integrating capacitor at the cap corner
VOS_INT      -54 uV       -51 uV       -73 uV       integrator op-amp offset
GBW_INT      5.48 MHz     4.13 MHz     7.25 MHz     integrate loop crossover
GBW_AMP      13.6 MHz     9.8 MHz      18.7 MHz     integrator op-amp gain-bandwidth product
I_LEAK       -0.06 nA     -0.02 nA     0.25 nA      leakage out of the summing node
D_SAMPLE     211 ns       206 ns       255 ns       sample delay after rst and intg fall
GAIN0        2.9984       2.9980       2.9974       PGA gain at code 0 (code 7: 9.984, 9.980,
                                                    9.977)
VOS_OTA      0.121 mV     0.104 mV     0.153 mV     OTA offset at code 32, half unit off
TRIM_STEP    0.249 mV     0.216 mV     0.314 mV     trim step at the OTA input
TRIM_HALF    0.124 mV     0.108 mV     0.157 mV     half-step unit
A_OPEN       686          566          848          OTA open-loop gain at the comparator's decision
VOS_CMP      0.00 mV      0.05 mV      -0.05 mV     comparator offset, resolved to 0.1 mV
VOUT_MAX     0.92 V       0.79 V       0.95 V       largest held output within 1 % of its line
============ ============ ============ ============ ================================================

The values are those of ``model/params/tt.svh``, ``slow.svh`` and ``fast.svh``, which
``make model-params`` writes from the ``model`` bench's short block runs at each corner (ota_core
extracted, the other blocks schematic, no mismatch, summarised in records/model_params.txt). In
that run the same bench converts the five linearity points on the transistors and through the
model, and the two agree within 0.271 % of span at every corner against the specification's 1 %.
To simulate a corner, include its file and pass each ``P_`` value to the model's parameter of the
same name, as ``tests/logic/channel_harness.svh`` does. The defaults in the model's file are round
values near typical.

.. image:: conductance_tt.png
   :alt: output against sensor conductance, transistors and model, typical

The integrator's finite gain-bandwidth acts as a resistance R_LAG = 1/(2π·GBW_AMP·C_INT) of about
1.2 kΩ in series with the sensor. It costs 5.9 % of gain at 20 kΩ and 0.15 % at 800 kΩ, and it is
the main term of the function error at 20 kΩ. ``make linearity`` runs the model over 20 kΩ to
800 kΩ at every gain with T_INT set for 0.57 V of ideal output, and gives an INL of 0.90 % of span
and a gain error of -5.7 % over that range, against the 0.3 % that the specification sets for
350 kΩ to 800 kΩ only (records/linearity.txt). On the specification's own points the model gives
0.023 %.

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
DAC's unit fingers are interleaved. It passes the kit's KLayout DRC deck and the LVS of
``signoff``, and the kit's own LVS deck matches it too (``make lvs-kit``). Every bench of the channel
simulates its extracted netlist with capacitance only.

.. image:: ota_core_layout.png
   :alt: layout of ota_core

The control logic is synthesised and routed by the kit's OpenROAD flow (``make flow``). In the run
of 2026-12-24 the block is 119.6 × 119.6 µm with its power ring and has 187 standard cells besides
fill.

.. image:: ctrl_layout.png
   :alt: routed control logic

Results
-------

Every figure comes from the last CI run on a clean clone of 2026-12-24 (``make test``, which runs
``signoff run`` on ``signoff/arrayramp.toml`` and ``signoff/ota_core.toml``; both end in
SIGNOFF PASS). The corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, 0 °C, worst-case
passives) and fast (ff, 1.32 V, 85 °C, best-case passives). In every transistor bench ota_core is
its extracted layout with capacitance, and the other blocks are schematics with junction areas
and estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 30 13 12 17 28

   * - Row
     - Limit
     - Worst
     - Where
     - View and run
   * - function_tt, worst channel against the ideal (20 k to 800 k), typical
     - ≤ 15 %
     - 5.26 %
     - tt
     - transistors with the logic in d_cosim, ``convert``
   * - function, the same at every corner, C_INT spread included
     - ≤ 30 %
     - 14.9 %
     - slow
     - transistors, ``convert``
   * - power during conversion
     - ≤ 220 µW
     - 131.7 µW
     - tt
     - transistors, ``convert``
   * - inl, 350 k to 800 k, 6 µs, gain 3
     - ≤ 0.3 % of span
     - 0.037 %
     - slow
     - transistors, ``inl``
   * - offset_cal, after calibration, comparator included
     - ≤ 0.5 mV
     - 0.270 mV
     - slow, 8 samples a corner
     - transistors, ``cal``
   * - cal_time, reset release to ``cal_done``
     - ≤ 60 µs
     - 48.0 µs
     - every corner
     - transistors, ``cal``
   * - trim_cover, untrimmed offset over half-span, sigma
     - ≤ 0.25
     - 0.125
     - slow, 30 samples
     - transistors, ``trim``
   * - settling, 0.5 V step at gain 10 to 0.2 %
     - ≤ 1000 ns
     - 731 ns
     - slow
     - extracted ota_core in the PGA, ``settle``
   * - pm_diff, gain 3
     - ≥ 55°
     - 86.9°
     - fast
     - extracted ota_core in the PGA, ``loop``
   * - pm_cm, gain 3
     - ≥ 55°
     - 86.1°
     - slow
     - extracted ota_core in the PGA, ``loop``
   * - integ_pm, reset, integrate and hold
     - ≥ 55°
     - 62.7°
     - slow
     - schematic, ``integ``
   * - startup, 1 and 100 µs supply ramps
     - ≤ 10 µs
     - 1.74 µs
     - slow, 1 µs ramp
     - schematic, ``startup``
   * - model_agree, model against transistors on the inl points
     - ≤ 1 % of span
     - 0.165 %
     - slow
     - model against transistors, ``model``
   * - logic_bench, logic around the model
     - 0 failures
     - 0
     - Icarus
     - RTL with the model, ``logic``
   * - logic_reset, outputs unknown after reset
     - 0
     - 0
     - Icarus
     - RTL, ``logic``
   * - flow_drc, routing violations
     - 0
     - 0
     - flow
     - routed logic, ``flow``
   * - flow_setup, slow and fast, 5 % derate
     - ≥ 0 ns
     - 47.6 ns
     - slow
     - routed logic with its parasitics, ``flow``
   * - flow_hold, slow and fast, 5 % derate
     - ≥ 0 ns
     - 0.128 ns
     - fast
     - routed logic with its parasitics, ``flow``

Two more figures are reported without a limit, and the stretch row noise is not met.

.. list-table::
   :header-rows: 1
   :widths: 30 13 12 17 28

   * - Row
     - Aim
     - Figure
     - Where
     - View and run
   * - offset_untrimmed, sigma
     - reported
     - 1.16 mV
     - tt, 8 samples
     - transistors, ``cal``
   * - gain_error from the integrator offset, 3 sigma
     - reported
     - -3.0 %
     - tt, 30 samples
     - schematic, ``integ``
   * - noise at gain 10, an estimate from ``.noise`` (stretch)
     - ≤ 0.3 mV rms
     - 2.21 mV rms, not met
     - fast (2.14 at tt, 2.01 at slow)
     - extracted ota_core with the rest schematic, ``noise``

The noise is not met. Of the 2.0 to 2.2 mV rms, 1.9 to 2.1 mV is the integrator op-amp's broadband
noise times the noise gain that the 10 pF sensor pad gives it. ngspice has no periodic noise
analysis, so the figure is an estimate from ``.noise`` of the integrate configuration plus the
sampled kT/C terms. Chopping the integrator is later work.

Records outside CI
------------------

Runs too long for every landing are make targets, and their summaries are committed in
``records/``, each written by its target.

.. list-table::
   :header-rows: 1
   :widths: 18 47 35

   * - Target
     - Run
     - Result
   * - ``make seeds``
     - cal and trim on two more draws of the mismatch samples at the slow and fast corners
       (extracted ota_core, the other blocks schematic)
     - offset_cal at most 0.242 mV (seed 1) and 0.206 mV (seed 2), every run finished
   * - ``make cal30``
     - 30 mismatch samples of cal at the fast corner
     - offset_cal 0.359 mV at worst, one sample above 0.35 mV and none above 0.5 mV
   * - ``make crossings``
     - each block's shortest bench at ss, 0 °C and 1.32 V, at ff, 85 °C and 1.08 V, and with the
       passives against the transistors
     - every row met, integ_pm 59.2° at worst
   * - ``make linearity``
     - the channel model over 20 kΩ to 800 kΩ at every gain, parameters from the model bench at
       typical
     - INL 0.90 % of span and gain error -5.7 % over the whole range, from R_LAG
   * - ``make model-params``
     - the ``model`` bench at tt, slow and fast, its parameters into ``model/params``
     - model_agree 0.074, 0.271 and 0.029 % of span at tt, slow and fast
   * - ``make calibration``
     - the logic around the channel model over 1000 offsets with each corner's parameters, one
       record a corner
     - worst residual inside the trim range 0.124, 0.108 and 0.157 mV at tt, slow and fast,
       each within half a step plus the half unit's distance from it, every offset beyond the
       range at an end code, cal_done 48.0 to 48.5 µs after the release of ``rst_n``
