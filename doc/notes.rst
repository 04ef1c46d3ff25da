Design notes
============

Each entry names what failed while the circuit was built and closed over corners, mismatch and
layout, its cause and the fix. Figures come from schematic simulations at the typical corner
unless another corner or the extracted layout is named: from the bench that the entry names, or
else from the block's own bench (startup, integ, trim, loop, settle) while the block was being
built.

Bias
----

Start-up held the core current 40 % high
   The single long pull-up of the start-up branch passed about 370 nA and overpowered the sense
   device once the core's nMOS was widened. It was replaced by four long pMOS in series (90 nA)
   and a sense nMOS that sinks about 3 uA, so the kick stops once the core runs.

Core current moved 8 % over the supply range
   The drain of the 4x nMOS followed VDD. An nMOS cascode on that drain, with its gate from a weak
   diode at about 0.42 V, brought the supply dependence to 1.3 %.

Current spread over corners
   The constant-gm current is 25 % low at the slow corner and 49 % high at the fast corner, more
   than the 25 % first assumed for the receivers. Moving the core deeper into weak inversion did
   not change it. The receivers were checked at that spread instead (see the OTA and delay cell
   entries).

Switches and quiet rail
-----------------------

Supply steps reached the summing node through the switch gates
   At tt, 800 kOhm, gain 10 and 4 us, a 10 mV supply step in the middle of integration moved the
   held output by -0.43 mV at the PGA input (scratch deck of the channel without the logic,
   schematic with ota_core extracted), the whole of the 0.5 mV offset that the calibration wins.
   In AC the supply reached the integrator output with 0.050 V/V at 100 kHz. The selected
   channel's force and sense switches had their nMOS gates at VDD, about 0.4 pF from VDD to the
   summing node, so each supply change put its charge on C_INT, and the pMOS wells at VDD added
   the rest. Every switch on the force, sense and pad nodes is now a pMOS whose on level is vss
   and whose off level and well are a quiet rail (``quiet_rail``), so no gate or well that
   follows VDD touches those nodes. The same AC run then gives 0.0148 V/V at 100 kHz, and the
   step moves the output by 0.084 mV at the PGA input (supply bench at tt, with the first op-amp);
   what remains is the integrator op-amp's own supply rejection (see the op-amp entries).

Summing-node leakage of 5.7 nA at the fast corner
   The model bench's I_LEAK read 5.7 nA at ff, 1.32 V and 85 C, which reads 800 kOhm 4.6 % low
   and moves with temperature. An operating point of the integrator with every device's terminal
   currents showed that it was gate tunnelling, not junction leakage: the selected channel's nMOS
   force switch (24u/1u) passed 3.96 nA and its sense switch 1.32 nA from the gate at VDD into
   the channel at 0.6 V, across 2.15 nm of oxide, while every junction on those nodes leaked
   under 0.1 nA. The pMOS switches tunnel about six times less for their area with 0.6 V across
   the oxide, and at L = 0.2 um (whose threshold at ss, 0 C is within 20 mV of 1 um's) the same
   resistance takes a quarter of the gate area of L = 0.5 um. I_LEAK is now 0.33 nA at the fast
   corner against the aim of 0.6 nA (model bench, schematic, before the op-amp change).

Integrator reset switch above the rail
   The convert bench stopped with "timestep too small" at the second sample of the 20 kOhm
   conversion (65.64 us, tt). The integrator output was passing 0.885 V, the level of the quiet
   rail, which was the reset switch's well and off level, so the off switch was starting to
   conduct from the output into the summing node, and its drain junction would forward-bias at
   the slow corner. The reset switch is now an nMOS with its off level at vss (24u/0.5u,
   0.83 kOhm at ss, 1.08 V, 0 C). It is off through every integration, so its gate at VDD
   during reset puts no supply charge into a conversion.

Integrator loop gain read a false crossing
   With the sense switch at kilohms, a voltage injection between the op-amp input and the sense
   node read the loop gain back above 0 dB near 200 to 500 MHz, so the integ bench took its
   margin at a false last crossing (-113 degrees) and the model bench read GBW_INT as 535 MHz.
   Both benches now combine a voltage and a current injection at that break, as the loop bench
   does for the PGA, and take the last crossing of the combined loop gain.

Hold loop at 50 degrees with the new op-amp
   With the folded-cascode op-amp (see the op-amp entries) and the pMOS hold switch, the integ
   bench's hold state crossed at 56 MHz with 49.8 degrees at the fast corner. In hold the op-amp
   follows itself through C_INT, and the zero resistor leaves a gain of about gm1 Rz above the
   Miller pole, so the loop crosses where only parasitic poles roll it off. The reset
   capacitance switched in during hold as well gave 53.9 degrees; a larger hold switch gave 2
   degrees more. 1 pF at the op-amp input, behind the hold and sense switches, gives 61.1 degrees
   in hold and costs the integrate state about 2 degrees (59.4 degrees at slow, integ bench).

Supply reached the samples through the bottom-plate switches
   With the new op-amp the supply bench at tt still read up to 0.31 mV at the PGA input for
   20 mV of 13.56 MHz ripple over four phases. With the two bottom-plate drivers on an ideal
   quiet source the worst phase fell to 0.18 mV: the nMOS sampling switches kept a channel
   charge that followed VDD at each bank's sample. They are now pMOS, on at vss and off at the
   quiet rail, so the charge follows vref instead. Their wells first sat on the rail, and the
   model bench at tt and the supply bench at the fast corner then stopped with "timestep too
   small" at a second sample. With the wells at vref they pass.

Quiet rail referred through a second mirror
   The first rail copied the bias current through its own nMOS and pMOS mirrors into the
   reference resistor, and its level moved 0.18 V/V with the supply at 100 kHz (rail bench, tt).
   The mirror's pMOS gate tracked VDD only to 3 %. The bias cell now feeds the reference
   resistor from an output of its own (``ib_ref``), and the rail moves 0.053 V/V at 100 kHz and
   0.007 V/V at 13.56 MHz. The rail reaches the integrator output with 0.0075 V/V, so this adds
   0.0004 V/V there.

Integrator op-amp
-----------------

Open-loop gain only 52 dB
   The low-voltage nMOS has a gm/gds of 25 to 31 even at L = 1 to 2 um, which limited both
   stages. Cascoding the input pair and the output sink gave 81 to 86 dB.

Input pair in triode at the fast corner
   The pair's cascode gate came from a diode stack that did not track the pair, which left 27 mV
   across it (A0 60 dB, GBW 2.5 MHz). The cascode gate now comes from a small dense diode on the
   tail node, which keeps about 0.14 V across the pair at every corner.

Reset phase margin 37 to 42 degrees
   As the design review predicted (R1), the pad pole behind the reset and force switches sits
   under the crossover. The extra Miller capacitance (4.9 pF) switched in during reset fixed it,
   and a 4.2 kOhm zero resistor raised the integrate margin from 60 to 66 degrees.

Systematic offset of 0.6 mV
   The mirror load and the output pMOS ran at different current densities. Matching them brought
   the systematic offset to about 50 uV.

Flicker noise
   A 0.5 um pMOS load gave 96 nV/rtHz at 10 kHz. A 48/1 um load and pair gave 51 nV/rtHz at 10 kHz
   and 17.8 nV/rtHz at 1 MHz.

The entries above describe the first op-amp, whose output device was a pMOS with its source on
VDD. The entries below describe the op-amp that replaced it.

Supply ripple reached the integrator output
   The wirelessly powered supply carries steps and ripple at 100 kHz, 1 MHz and 13.56 MHz, and the
   PGA samples the integrator output twice. A scratch testbench measures the magnitude of
   v(out)/v(vdd) on the integ bench's integrate copies at 20 kOhm and 800 kOhm with an AC source on
   VDD, while the multiplexer's and the integrator switches' drivers and pMOS wells sit on an ideal
   quiet source, so the figure belongs to the op-amp and the bias cell alone. The first op-amp gave
   0.046 to 0.071 at 100 kHz, 0.12 to 0.20 at 1 MHz and 0.53 to 0.76 at 13.56 MHz. Its output pMOS
   had its source on VDD, and above the crossover the Miller capacitor holds its gate to its drain,
   so VDD reached the output through it.

   The op-amp is now a folded cascode behind the cascoded nMOS pair, with an nMOS low-voltage
   cascode mirror, so the first stage output n1 is referred to VSS. It drives an nMOS common-source
   output device whose pMOS load xm8 has its gate held to VDD by 8 pF behind a 357 kOhm filter, so
   only the load's output conductance and drain junction reach the output. The bias input is
   filtered (357 kOhm and 1.95 pF), because the bias cell's output current follows VDD. The pMOS
   cascode gate is held to VDD by 0.49 pF, and the Miller capacitor with its zero resistor and the
   switched reset capacitor are kept. The reset capacitor's switch is now an nMOS at nz, between
   the zero resistor and the Miller capacitor, so no pMOS well touches the output. The table gives
   the larger of the 20 kOhm and 800 kOhm figures for the new op-amp and for the first one (scratch
   testbench, schematic).

   ======== ======= ======= ========= ============== ============ ===============
   Corner   100 kHz 1 MHz   13.56 MHz first, 100 kHz first, 1 MHz first, 13.56 MHz
   ======== ======= ======= ========= ============== ============ ===============
   tt       0.00073 0.0016  0.0024    0.057          0.157        0.647
   slow     0.00088 0.0023  0.0022    0.071          0.203        0.533
   fast     0.00066 0.0012  0.0027    0.046          0.123        0.757
   ======== ======= ======= ========= ============== ============ ===============

   At the four crossings of ``sweeps/crossings.toml`` the figures stay under 0.0019 at 100 kHz,
   0.0021 at 1 MHz and 0.0033 at 13.56 MHz (ss with bcs passives). The largest remaining paths at
   13.56 MHz are the load device and the top current sources with the fold nodes, which follow VDD
   through the pMOS cascode gate.

   The other figures of the op-amp, against the first one, are in the next table. Supply current,
   open-loop gain at 0.55 V, systematic offset and input noise come from a scratch testbench of the
   op-amp alone, with its bias from the bias cell, a unity-gain follower for offset, current and
   noise, and a loop closed only at DC for the gain against the output level. The phase margin and
   crossover are the integ bench's, GBW_AMP is the model bench's, the gain error is the integ bench
   with 30 samples and the output noise is the noise bench (extracted ota_core, the rest
   schematic).

   =============================================== ======================= =======================
   Figure (tt, slow, fast)                         First op-amp            This op-amp
   =============================================== ======================= =======================
   Supply current into vdd                         55.1, 37.9, 89.1 uA     63.9, 47.2, 95.4 uA
   Open-loop gain at 0.55 V                        86.4, 86.7, 84.0 dB     92.7, 92.6, 91.3 dB
   Output where the gain is 6 dB under its peak    0.845 V at slow         0.951 V at slow
   Systematic offset, follower at 0.6 V            -54, -51, -73 uV        30, 27, 62 uV
   Input noise at 10 kHz and 1 MHz, tt             51.1 and 17.8 nV/rtHz   47.3 and 16.3 nV/rtHz
   GBW_AMP (model bench)                           13.6, 9.8, 18.7 MHz     14.6, 10.8, 19.8 MHz
   Integrate crossover at 800 kOhm (integ)         5.37, 4.03, 7.07 MHz    4.41, 3.45, 5.53 MHz
   integ_pm, worst state                           66.2, 62.7, 67.4 deg    66.1, 64.0, 62.9 deg
   Output noise at gain 10 (noise bench)           2.14, 2.01, 2.21 mV     1.64, 1.54, 1.66 mV
   Gain error at tt, mean less and plus 3 sigma    -2.97 and 2.48 %        -2.94 and 3.13 %
   =============================================== ======================= =======================

   The lowest integ_pm at the crossings is 57.8 degrees (ss with bcs passives, integrate at 800
   kOhm). model_agree is 0.54 % of span at tt, 0.54 % at slow and 0.66 % at fast (model bench,
   extracted ota_core with the rest schematic), and the parameters of the datasheet's model table
   change with it (VOS_INT 30, 27 and 63 uV, GBW_INT and GBW_AMP as above). The datasheet and
   README now give the figures of the CI run with this op-amp and the later changes.

Open-loop gain of 70 dB or less with a plain mirror
   With a plain nMOS mirror under n1 the first stage gain was the mirror's gm/gds, 24 to 30 at any
   length, and the open-loop gain was 61 to 76 dB over the sizes tried and 70 dB or less at the
   fast corner. A low-voltage cascode needs n1 at 0.3 V or more at the fast corner, where a wide
   output device in weak inversion sat at 0.19 V. The output device is now 5/1 um in moderate
   inversion (n1 0.34 to 0.40 V), and the mirror devices (3/2 um) keep nd above the drain of their
   cascode.

Cascode current spread over the corners
   The cascode branch is the difference of the top current and half the tail. With the top diode's
   sink at a different drain voltage from the tail source, that difference spread from 0.48 uA
   (slow) to 2.5 uA (fast). Every nMOS sink is now cascoded from vcn at the density of the tail
   source, and the branch carries 2.0 to 3.5 uA.

First conversion wrong after power-up
   The model bench starts converting 3 us after the supply starts to rise, and at the slow corner
   the bias cell's current settles only about 2.8 us after it. With the filters and the 8 pF load
   decoupling, the op-amp was still settling in the first reset, and the first held output missed
   the model's by 35.9 % of span at tt. Two changes made it settle within that reset. The filter
   resistors are bypassed while rst is high, and the load diode gets three times its current from a
   branch of the same density, which is cut off at the fall of rst, so the bias nodes do not move
   when the integrator leaves reset. A 1 pF decoupling capacitor on the top sources' gate delayed
   them and was dropped, which also lowered the 13.56 MHz figure at the fast corner. A boost of the
   output pull-up during reset was tried and removed, because switching it off at every fall of rst
   moved every held output at the slow corner by 9 to 10 mV.

OTA and trim DAC
----------------

Open-loop gain only 37 dB
   The nMOS gm/gds of 25 to 35 and folding sinks in triode at 0.13 V limited the first folded
   cascode. Gain-boosted nMOS cascodes with a level-shift device, 2.4 um sinks in moderate
   inversion and a 3 uA output branch gave 73 dB at the full swing at the typical corner.

Output common mode 90 mV low in the loop testbench
   Gate leakage of the top sources flowed through the testbench's 1 GOhm DC path. The path was
   lowered to 20 MOhm, still far above the capacitors' impedance at the crossover.

Settling never met with the CMFB clock running
   Each rising edge of the CMFB phase c2 kicks the outputs by their difference times the CMFB
   capacitors (about 15 mV at full scale), so the held output never stayed within 1 mV. The PGA
   now clocks the CMFB only while its outputs are shorted, and the clock stops with c2 high.

Trim step and half-span over corners
   The half-span at the slow corner was halved by narrow-width threshold shifts between 3 um and
   6 um mirror fingers in weak inversion; every mirror and sink now uses 3 um fingers. The step
   still varies 1.8 times between the slow and the fast corner, not the 1.31 times of n kT/q,
   because the constant-gm current doubles from slow to fast and moves the pair between weak and
   moderate inversion.

Calibration rounded the wrong way at the fast corner
   The cal bench left -1.4 to -1.7 mV at the output after calibration at the fast corner (0.45 to
   0.56 mV at the input, against 0.5 mV), and both samples at every corner lay on the negative
   side. A scan of fixed codes in the same sample showed that the search kept code 28 while code
   29 left only -0.1 mV. The half-step unit, two unit fingers in series, carried half a unit's
   current into foldp, but a code bit moves a whole unit from foldp to foldn, two units of
   difference, so the unit moved the offset by a quarter step and the search mostly truncated.
   The half-step unit is now one unit finger, and the trim bench reads its shift against the
   step (half_ratio, 0.48 to 0.56 at the fast corner over two samples).

Calibrated offset moved with the supply
   The trim bench at the typical corner with 8 samples and the code held at 32 moved the offset of
   sample 3 from -1.798 to -1.646 mV at the OTA input between 1.08 and 1.32 V (schematic), about
   0.2 mV at the PGA input at gain 3. A part that is calibrated at one supply and converts at
   another carries that shift on top of its residual.

   A scratch deck kept that sample's drawn device parameters in one group of devices at a time and
   left the rest nominal. The boosters (xa1, xa2) gave 0.058 mV of the shift, their loads (xl1,
   xl2) 0.046 mV, the sinks 0.018 mV and the input pair 0.007 mV. The trim DAC's units, reference
   and switches, the references in ota_bias and the bias cell gave 0.001 mV each, as much as the
   nominal circuit moves. A booster or load mismatch sets the two folding nodes apart, and the
   sinks turn that difference into a current through their output conductance. The sinks sat under
   their VDSAT (0.115 V against 0.127 V at 1.08 V, typical), where that conductance is large, and
   it fell 9 % as the folding nodes rose 4 mV with the supply, because xvs then passes 3 % more
   current, most of it into the level device. The fast corner adds a second path. vcmi was a diode
   from VDD, so the pair's drains followed the supply, and at 1.08 V the pair had only 0.31 V
   across it and loaded the folding nodes with its own output conductance. With the level device
   lengthened to 2 um and vcmi held by an ideal source in the same sample, the shift at the fast
   corner fell from 0.096 to 0.026 mV.

   The table gives the worst shift at each sample's calibrated code, from trim runs at 1.08 and
   1.32 V with 8 samples (schematic). The offset is taken as linear in the code between code 0,
   code 32 with the half-step unit and code 63, at the code where the 1.08 V offset crosses zero.

   ===================================== ========== ========== ==========
   Circuit                               tt (mV)    slow (mV)  fast (mV)
   ===================================== ========== ========== ==========
   Before                                0.138      0.144      0.130
   vcmi from ground alone                not run    0.145      0.097
   Level device of 2 um alone            0.050      0.047      0.096
   Both, level device of 2 um            0.032      0.039      0.024
   Both, level device of 1.4 um (built)  0.052      0.068      0.036
   ===================================== ========== ========== ==========

   Both causes are mended. The level device xlv is 1.4 um long instead of 1 um, which saturates the
   sinks (see the next entry), and vcmi now stands on ground: a 2/1 um nMOS diode fed by a copy of
   the tail reference. It sits at 0.35 V (slow), 0.31 V (typical) and 0.26 V (fast) and moves by at
   most 2 mV over the supply range, which keeps at least 0.35 V across the pair and 0.31 V across
   the tail at 1.08 V. The trim DAC does not need a change. Its half-span shrinks by 0.5 % (fast)
   to 1.7 % (slow) from 1.08 to 1.32 V, which matters only far from mid-scale.

   The cal_supply bench calibrates at one supply, converts once, moves the supply to the other end
   of the range over 5 us and converts again. ``make cal-supply`` runs it both ways at the slow and
   fast corners with 8 samples (records/cal_supply.txt, extracted ota_core, the other blocks
   schematic). The figures are input-referred at gain 3. The first run of it, with this OTA but
   before the quiet rail and the pMOS sampling switches, gave at most 0.359 mV after the move and
   shifts of at most 0.063 mV. The run of commit 7180332, with the channel as it stands, gives:

   ======================== ================== ================== ====================
   Corner, supply           Worst before move  Worst after move   Shift
   ======================== ================== ================== ====================
   slow, 1.08 to 1.32 V     0.167 mV           0.150 mV           -0.063 to 0.098 mV
   fast, 1.08 to 1.32 V     0.261 mV           0.341 mV           -0.080 to 0.019 mV
   slow, 1.32 to 1.08 V     0.151 mV           0.167 mV           -0.097 to 0.064 mV
   fast, 1.32 to 1.08 V     0.342 mV           0.260 mV           -0.019 to 0.081 mV
   ======================== ================== ================== ====================

   Every sample stays under the specification's 0.5 mV after the move, and under the 0.35 mV
   aimed at for margin. The shifts are larger than in the first run, up to 0.098 mV; the cause
   was not taken apart.

   The cal bench with 8 samples a corner (extracted ota_core, the other blocks schematic) now gives
   at most 0.247 mV (typical), 0.194 mV (slow) and 0.354 mV (fast, sample 7, again just above the
   aim), with cal_done at 48.0 us. The extracted block's mismatch samples are new draws after the
   layout change, because Magic numbers the extracted devices in an order that follows the layout.
   On the schematic, where the order is fixed, the same 30 samples give an untrimmed sigma of
   1.01 mV before the change and 0.98 mV after it, with a correlation of 0.98 between the two. The
   trim_cover row reads 0.161 at the slow corner on the new draw (30 samples), against 0.125 on the
   old one.

Half-step unit read 0.40 of a step at the slow corner
   The model bench read TRIM_HALF = 0.086 mV against TRIM_STEP = 0.216 mV at the slow corner. An
   operating point at the slow corner with the CMFB loop replaced by a servo showed the unit at its
   intended size: one unit of 21.3 nA moves the offset by 0.104 mV at mid-scale, the half-step unit
   by 0.108 mV and the step from code 31 to 32 by 0.208 mV, a ratio of 0.52. The low reading came
   from the benches. The trim bench and the model's trim block read code 32 in their first window,
   from 4 to 4.5 us, but at the slow corner the references of ota_bias settle only after about
   3.6 us, and the CMFB clock had run from 1 us while the OTA was still unbiased. Code 32 read
   0.082 mV there against 0.104 mV once settled.

   The size is kept. Both decks now clock the CMFB from 4 us and read from 7 us, and the trim bench
   steps at most 10 ns, because with 25 ns two of 30 schematic samples at the slow corner stopped
   with "timestep too small" as the references came up. Without mismatch half_ratio is now 0.515
   (typical), 0.518 (slow) and 0.513 (fast), and over 30 samples its mean is 0.54, 0.55 and 0.53
   (trim bench, extracted ota_core). The model bench gives TRIM_HALF = 0.1089 mV against
   TRIM_STEP = 0.2180 mV at the slow corner, a ratio of 0.50, and model_agree is at most 0.139 % of
   span.

Folding sinks under their VDSAT
   The sinks xn1 and xn2 sat at 0.100, 0.117 and 0.154 V against a VDSAT of 0.113, 0.127 and
   0.158 V (slow, typical and fast, each at its own supply), while their comment gave 0.15 V. The
   folding nodes are set by the level device xlv less a booster's source-gate voltage. They have a
   narrow window. The sinks need their VDSAT, and at full swing one output is 0.3 V under VDD/2,
   where its nMOS cascode still needs its own VDSAT above the folding node. At the slow corner and
   1.08 V that leaves 0.113 to about 0.14 V. A level device of 2 um put the folding nodes at 0.16
   to 0.25 V and cut the gain at full swing to 68 dB at the slow corner and to 34 dB at the fast
   corner at 1.08 V. The level device is now 1.4 um long, which puts the folding nodes at 0.127,
   0.150 and 0.198 V, 14 to 40 mV above the sinks' VDSAT.

   The table gives the open-loop gain from operating points at neighbouring differential outputs
   (schematic, CMFB loop replaced by a servo). Full swing is 0.6 V differential.

   ============================ ===================== =====================
   Corner, supply               Before, mid and full  After, mid and full
   ============================ ===================== =====================
   slow, 1.08 V                 76.0 and 71.4 dB      78.9 and 71.4 dB
   typical, 1.2 V               76.3 and 73.6 dB      78.8 and 75.3 dB
   fast, 1.32 V                 75.3 and 71.9 dB      76.7 and 72.6 dB
   fast, 1.08 V                 72.7 and 55.1 dB      74.8 and 50.9 dB
   ============================ ===================== =====================

   The last line is a crossing of the ranges, where the cascode at full swing leaves saturation
   with either level. Saturated sinks carry 13.8 uA instead of 13.4 uA at the typical corner, so
   each output branch now takes 3.4 uA instead of 3.0 uA. The CMFB reference xpr is 7 um wide
   instead of 8 um, so that the top sources carry that current at vbpref and the CMFB holds the
   output common mode where it did (cmctl 1.9 mV above vbpref at the typical corner against 2.0 mV
   before). The OTA and its references draw 0.7 uA more at the typical corner, and the convert
   bench at the typical corner reads 132.5 uW and a worst channel error of 5.25 % (132 uW and
   5.26 % in the last CI run).

   Settling at gain 10 takes at most 770.6 ns (slow, 731 ns before), and pm_diff and pm_cm are at
   least 88.4 and 85.7 degrees (settle and loop benches, extracted ota_core at every corner).
   ``signoff run signoff/ota_core.toml`` ends in SIGNOFF PASS. The block keeps its 85.9 x 108.1 um.
   At the fast corner the loop bench now finds its operating point on the extracted block only
   through ngspice's transient fallback after source stepping fails. Its margins there (88.46 and
   85.74 degrees) agree with the schematic run (88.25 and 85.83 degrees).

PGA
---

Top-plate switch resistance changed the gain by 1.5 %
   The lag of 5 pF behind the ramp through the top-plate switch is sampled at two levels 0.2 V
   apart, where a small transmission gate has different resistance. A 150 Ohm transmission gate
   made the lag small and flat.

Sample delay 111 ns instead of 200 ns
   The delay cell's sink was as wide as the shared bias diode and so carried the full 1 uA. Half
   the width gave 0.5 uA and a delay of 240 ns at the typical corner.

Gain 6 % high with the real integrator
   Opening the top-plate switch injects charge into a floating island made of the top plate, the
   bottom plates and their parasitic capacitance, which moves the island by about 0.2 V. The
   bottom plates' parasitic charge then differed between the two sides when they reached the OTA.
   The top plates are now joined a few ns before any bottom plate is switched onto the OTA, so
   both islands sit at one level and only a gain term of Cb/Cu (about 1.4 %) remains.

Offset after calibration up to 0.36 mV at the fast corner
   Another draw of the cal samples (seed 1) reached 0.358 mV at the fast corner, against 0.5 mV
   and a wanted margin to 0.35 mV. Fixed codes next to the searched one, in the same samples,
   showed two causes. The search itself is right: in a plain run at the fast corner the open-loop
   zero that the comparator finds lies at code 31.51, where the trim bench puts the OTA's static
   zero at 31.50, and the open loop reaches a gain of about 870 in its 13 cycles, so neither the
   comparator nor the settling limits it. The conversion adds its own offset: with the OTA
   balanced (code 32 with the half-step unit) one conversion read -0.19 mV at the PGA input,
   -0.005 mV when both banks sampled at the same instant, and -0.19 to -0.21 mV for
   integration times of 0.2 to 4 us. The bottom-plate switches of the two banks open at
   different times into different source impedances, so their channel charge splits
   differently. Over eight samples the closed-loop zero lay 0.35 of a step above the searched
   code on average, which turns the rounding search into a near truncation. The second cause
   is the step: 0.52 mV at the PGA input at the fast corner (0.35 mV at the OTA, referred by
   1.49), with the mid-scale carry step between 0.45 and 0.61 mV. The bottom-plate switches are
   now 1/0.5 um a unit instead of 2/1 um (a quarter of the channel charge, the same resistance,
   since 0.5 um keeps the low threshold of 1 um), which leaves -0.034 mV, and the trim reference
   has 35 unit fingers instead of 31, 11 % less step. The same two draws then gave 0.234 mV
   (seed 0) and 0.256 mV (seed 1) at the fast corner (cal bench, schematic).

   With ota_core extracted and the benches of that time, the sign-off draw gave at most 0.270 mV
   (slow), seed 1 0.242 mV (fast) and seed 2 0.206 mV (slow), and 30 samples at the fast corner
   (``make cal30``) 0.359 mV at worst, in sample 10, whose searched code lay next to the DAC's
   mid-scale carry, where the step is widest. That step error is not mended. With the channel of
   commit 7180332 (the later OTA, the quiet rail and the pMOS sampling switches) the sign-off
   draw gives 0.344 mV (fast, sample 7), seed 1 0.215 mV (fast) and seed 2 0.208 mV (fast)
   (``make seeds``, records/seeds.txt), and the 30 samples at the fast corner 0.344 mV at worst,
   again sample 7 (records/cal30.txt), so none of them now lies above the 0.35 mV aimed at for
   margin, with 6 uV to spare.

Sample delays mismatched by 7.5 ns sigma
   The difference D2 - D1 of the two sample delays adds to the integration time, so it is a gain
   error of (D2 - D1)/T_INT. With the cells as they were, 30 samples gave a sigma of 7.45 ns,
   from -13.2 to +15.0 ns, which is 1.9 % at 0.4 us (delay bench, 30 samples at tt,
   schematic). The 1/4 um sink ran at 0.5 uA in weak inversion, where its gm/Id is 15 /V, and
   only the trip inverter had been sized for matching. Without mismatch, D2 also came out
   1.09 ns longer than D1 at T_INT = 0.4 us, against 0.08 ns shorter at 0.8 us. As the first
   cell's ramp reached ground during the second delay, its sink left saturation and drew gate
   charge from the shared bias line.

   A mirrored sink large enough to match could not be used (copies of the delay bench,
   schematic). A 1/24 um sink at 1 uA, still behind its series switch, made D2 16.5 ns longer
   than D1 at tt by the same gate charge. With the
   sinks steered into VDD between conversions, so that they stayed in saturation, a 2/48 um
   stack still left 1.33 ns sigma, and its gates loaded the bias line so heavily that D1 read
   531 ns instead of 338 ns at the slow corner when a1 rose 3 us after the start of a 1 us
   supply ramp. The settle bench and the model's PGA block take their first samples that early.

   The ramp is now discharged by a 3/72 um stack of six segments whose gate is driven to VDD
   (gm/Id 1.3 /V at tt). The cell no longer uses the bias, so ib_dly is left open in the PGA. The
   trip inverter has 72 um2 of gate, the stage behind it is 1 um long, and a driver of its own
   switches the stack gates. The delay bench, 30 samples at tt on the schematic, gives a sigma
   of 0.259 ns, from -0.58 to +0.40 ns, which is 0.065 % at 0.4 us. The shares in the table come
   from a copy of the bench whose cells keep mismatch in one part only, 30 samples at tt each.
   The inverters from gates.spice keep their mismatch in every run and give 0.030 ns alone,
   which is taken out in quadrature.

   ==================================== ====================
   Part                                 sigma(D2 - D1) (ns)
   ==================================== ====================
   trip inverter                        0.15
   discharge stack                      0.13
   stack gate driver                    0.03
   stage behind the trip inverter       0.03
   MIM capacitor                        0.02
   ==================================== ====================

   D now follows the stack's drive instead of the bias current, so it hardly moves between the
   slow and typical corners and is longest at the fast corner. Without mismatch (delay bench,
   schematic) the cells give the figures below, and D2 - D1 stays within 0.05 ns for T_INT of
   0.2, 0.25, 0.4 and 1 us at tt.

   ============== ========== ============== ================== =====================
   Corner         D (ns)     D2 - D1 (ns)   s falls after a    Charge per conversion
   ============== ========== ============== ================== =====================
   tt             210.9      -0.04          2.1 ns             15.1 pC
   slow           205.6      0.01           2.8 ns             9.6 pC
   fast           254.9      -0.01          1.8 ns             27.7 pC
   ss_cold_high   170.2      0.04           2.0 ns             14.5 pC
   ff_hot_low     302.9      -0.04          2.3 ns             18.6 pC
   ============== ========== ============== ================== =====================

   The charge is drawn from VDD by both cells with their input gates and loads, from 10 ns
   before a1 rises to 150 ns after both inputs fall. Between conversions the same circuit draws
   45 nA at tt and 0.54 uA at the fast corner, which is leakage, and the bias cell's ib_dly
   output is no longer loaded.

   With ota_core extracted and the rest schematic, the settle bench still gives 730.5 ns at the
   slow corner, and the model bench reads D_SAMPLE 211.1 ns and model_agree 0.065 % of span at
   tt. The convert bench at tt (no mismatch) reads channel 0 (20 kOhm, 0.4 us) 5.53 % low,
   against 5.26 % for the old cells in the same kind of run, since their 1.09 ns of extra
   integration time had made up 0.27 % of its error.

Integrator still ringing at the first sample
   With the new op-amp and the 211 ns delays, the model bench read 0.89 % of span at the slow
   corner and 0.74 % at fast, against 0.24 % at tt, as a nearly constant offset of 2.3 mV at the
   output. The integrator output, fitted to its ramp, was still 0.57 mV above the line 200 ns
   after reset at slow and rang through zero near 270 ns, so the first sample caught part of the
   reset transient that the second does not see. A 0.86 pF ramp capacitor sets D to 300 ns at
   tt, 313 ns at slow and 343 ns at fast (delay bench), and the model bench then reads 0.39 % at
   slow and 0.15 % at fast. sigma(D2 - D1) is 0.39 ns over 30 samples at tt.

Sample delay follows the supply
   The stack's gate is at VDD, so D falls by 0.157 ns for each millivolt of supply (delay bench,
   fast corner, 1.31 to 1.33 V, cells with the 8 um ramp capacitor). A 10 mV step between the
   samples shortens T_INT by about 1.6 ns, 0.04 % at 4 us, which is about half of the supply
   step's error at the fast corner with the first delay cells. With the 0.86 pF capacitor the
   same run gives 0.22 ns per millivolt (344.8 ns at 1.31 V, 340.4 ns at 1.33 V, commit
   c582223), 2.2 ns or 0.056 % at 4 us for a 10 mV step; the supply rows include it.

Integrator rings into the first sample
   The validation run of commit 94ce676 (the loop bench with its nodesets, extracted ota_core, the
   rest schematic) met every row, but model_agree read 0.58 % of span at tt, against 0.42 % at
   slow and 0.15 % at fast, as a nearly constant 1.5 mV between the transistors and the model at
   every point (0.2267 against 0.2252 V at 800 kOhm). A scratch run of the model's channel deck at
   tt, with the integrator output fitted to its ramp from 1 to 5.5 us after the reset opens,
   puts the integrator 2.2 mV below its ramp as the reset opens, 3.5 mV above it 100 ns later,
   0.5 mV below it from 250 to 300 ns and within 0.05 mV from 350 ns on. The first sample, D =
   300 ns after the fall of rst, catches that 0.5 mV, and the second does not, so 0.5 mV of every
   integrator step is lost, 1 % of the smallest 50 mV step. The size of the first kick fits the
   reset switch's channel charge (about 20 fC into C_INT); that and the op-amp leaving its reset
   mode at the same edge were not taken apart.

   Longer delays, by the ramp capacitor of the delay cells (model and delay benches, no mismatch):

   ================= ====================== ========================================
   Capacitor         D at tt, slow, fast    Transistors less model at 800 kOhm
   ================= ====================== ========================================
   24 x 24 um (kept) 300, 313, 343 ns       +1.49 mV tt; model_agree 0.58, 0.42, 0.15 %
   30 x 30 um        354, 377, 396 ns       +0.61 mV tt, +0.86 mV slow
   40 x 40 um        470, 514, 510 ns       -0.22 mV tt, +0.25 mV slow; model_agree 0.05 to 0.26 %
   ================= ====================== ========================================

   The 40 um capacitor removes the error, but the integrator runs on through D after the fall of
   intg, so its output at the second sample is S (T_INT + D) above its start. At 20 kOhm (S = 0.5
   V/us) and T_INT = 0.35 us, D = 470 ns takes it to about 1.01 V at tt, past the swing where
   its gain holds (about 0.95 V), and T_INT would have to fall to about 0.2 us, which reads
   20 kOhm high at the slow corner (see the datasheet's transfer function). The 24 um capacitor
   is kept, and the error stands in ``signoff/pending`` (first_sample_ringing) until the reset
   transient itself is mended with the integrator op-amp. The model's PGA block now steps its
   input 0.5 us after a1 instead of 0.38 us: with the 30 um capacitor the step came before the
   first sample at the fast corner and read GAIN0 as 2.83.

Logic
-----

First conversion read with the next conversion's gain
   The convert bench sets up the next channel and gain code while the output is held, as a host
   would. The logic decoded both straight from the pins, so the PGA's segment enables changed
   under the held output and the first channel read wrong. Channel and gain are now taken while
   ``rst`` is high and held from its fall; the Icarus search test checks it.

Layout of ota_core
------------------

Input pair without its own well
   The script's first check of the drawn fingers against the schematic failed on the input pair,
   whose body is its own source (tail). The pair rows now sit in an N-well of their own, tied to
   tail.

Metal1 area and notch errors
   The first DRC run found 22 Metal1 area errors (M1.d, 0.09 um2) on one-contact gate bars only
   0.29 um long, which are now at least 0.42 um, and a 25 nm Metal1 notch (M1.b) where the DAC
   dummies' straps stopped short of the drain pad. The straps now cover the pad.

Wires off the grid
   Metal3, Via3 and Metal4 landed off the 5 nm grid where a pair of trunk columns was placed at
   half an odd distance. Every computed coordinate is snapped to 5 nm. A Metal4 area error (M4.d)
   where a capacitor's column met its first track within 0.3 um was fixed with columns of at
   least 0.8 um.

Block too tall
   The first floorplan, with a track for every net in every channel and the capacitors in a band
   of their own, was 86 x 165 um. Packed tracks, trunks assigned by row span and the capacitors
   beside the CMFB rows brought it to 85.9 x 108.1 um (9281 um2).

Folding nodes unequal and coupled
   The first extraction gave foldp and foldn 87 and 73 fF with 19 fF between them, from parallel
   tracks over the 84 um sink row and trunks 0.6 um apart. Trunks 3.8 um apart, each pair's
   tracks mirrored about a supply track, centred steering cells and alternating cascodes gave 70
   and 76 fF with 2.2 fF between them. The rest of the difference is the half-step unit, which
   feeds foldp alone.

Kit LVS deck kept the dummies
   The kit's own LVS deck keeps shorted dummies, which signoff's LVS drops, so it reported the
   row-end dummies of the input quad, the sinks, the top sources and the DAC mirror as unmatched.
   The dummies are now devices of the schematic too (xdm, xdn, xdp in ota, xdr in trim_dac), so
   both decks match and the simulation carries their junctions.

Notch case of the wide-line space rule
   ``scripts/rules.py`` said that, as in the kit's deck, two arms of one polygon were no case of
   Mn.e, yet its separation check runs with shielding off and does find them. A U-shaped
   Metal2 polygon with 0.5 um arms 0.2 um apart over 3 um reads 0.200 um and fails M2.e there.
   The kit's KLayout deck (its ``metaln`` and ``metal1`` tables, run on small layouts drawn with
   klayout.db) reports that U only under M2.b, the 0.21 um space or notch rule. Under M2.e it
   reports neither U-shapes with arms 0.20 to 0.23 um apart (0.5 um arms, or one 0.5 um and one
   0.25 um arm) nor two separate 0.5 um lines 0.23 um apart, and only a 0.5 um line against a
   0.2 um one. Metal1 behaves the same under M1.e. The deck's shielding hides each metal edge
   behind its own wide part. The script keeps reading a notch between wide arms as two lines,
   which is stricter than the deck, and its comment now says so. ``tests/test_rules.py`` has U
   shapes at 0.2 and 0.23 um that fail, at 0.24 and 0.3 um that pass, and a short and a narrow
   one that are no case.

Simulation
----------

Whole-channel runs took 15 s per simulated microsecond
   ngspice sets trtol to 1 for the whole circuit once an XSPICE device (the d_cosim logic) is
   present. ``set xtrtol=7`` restored the analog default and cut a 3 us stretch of the convert
   bench from 39.6 s to 13.9 s, but the time step then collapsed at the clock edges of the
   calibration, so it was dropped again. Saving only the probed nodes is what remains of the
   speed-up; the CPU time of each bench is listed below.

Every bench simulated twice and d_cosim failed on the second run
   A deck with a ``.tran`` card and ``run`` in its control block runs the analysis once from the
   control block and once more in batch mode. The Icarus co-simulation does not survive the
   second run ("timestep too small" at once). Every bench's control block now ends with
   ``quit``.

d_cosim cannot run a second analysis
   After ``alterparam`` and ``reset`` the Icarus co-simulation reports mismatched port counts and
   the second transient fails. The linearity bench therefore takes its fifth resistor from a board
   relay that puts a second resistor in parallel with channel 0 during one run.

Timestep too small in the whole-channel benches
   The whole-channel benches stopped at random corners with "timestep too small": convert at the
   slow corner at 28.5 us in the calibration and at 65.73 us in the first conversion, inl at the
   slow and fast corners, each time while the second sample delay cell was tripping. A failure
   was repeatable for a given deck, but any small change (a time-step limit, a start time for
   the output) moved it to another corner or instant. Raising the Newton iteration limit
   (itl4=50) or gmin left it at the same instant. Three changes together gave clean runs at all
   three corners: rshunt=1e12 in the sign-off options, which gives the floating bottom-plate
   islands between the sample and the transfer a DC path of 1 TOhm (under 1 pA, far below the
   switches' junction leakage); a largest time step of 20 ns instead of 50 ns in convert, inl and
   cal; and reltol=1e-4 in convert and inl, as the offset benches already had. The tighter
   tolerance about doubles the CPU time of those two benches.

Timestep too small on other draws of the samples
   With reltol=1e-4, another draw of the cal samples stopped 2 of 16 runs at the slow and fast
   corners. At the default tolerance the same failures came more often, which made them easy
   to take apart. Four nodes were to blame, none of them a tolerance:

   * The board decoupling of ``vcmint`` was an ideal 1 nF capacitor behind 50 Ohm. Three of 16
     cal runs of seed 1 stopped at the second sample of the untrimmed conversion (7.14 and
     7.15 us, fast, "trouble with node vcmint") or at 3.50 us (slow). Removing the capacitor or
     giving it 1 Ohm of ESR let both finish; 100 pF without ESR and a larger gmin did not. Every
     board decoupling capacitor of the benches now has 1 Ohm of ESR.
   * The bench clock swung 0 to 1.08 V from time zero while the supply was still ramping, so it
     drove the clock gates past their rails. One of 40 short runs (slow, seed 112) stopped at
     0.81 us with "trouble with node clk". The clock now starts at the end of the supply ramp,
     at 2 us, on the same phase as before.
   * The sample delay cells discharge their capacitor at about 3 V/us, and one 20 ns step took
     the trip inverter through its whole gain region, since its output node carried no wire
     load. One run of seed 1 at the fast corner stopped at the second sample (7.150 us) with
     the delay cell ``xd2`` mid-trip, and the linearity bench did the same at its fourth second
     sample (104.155 us, fast). A 5 fF wire load on the trip node let both finish at 20 ns
     steps, but three more runs stopped at a second sample (convert at 71.13 us, tt; inl at
     104.34 us, slow; cal of seed 2 at 64.15 us, fast), where the C1 banks, the virtual grounds
     and the joined top plates become one floating network of capacitors within 3 ns. Steps of
     at most 10 ns in cal, convert and inl let all of them finish, for about 5 % more CPU time
     (179 s against 167 s for the cal run of seed 2). A shunt of 100 GOhm on every node and the
     trapezoidal method also let them finish and were not taken: the shunt would drain the
     floating islands by tens of millivolts, and the trapezoidal method moved that run's offset
     by 0.017 mV.
   * The logic's input bridges read the pins straight through their 1 kOhm source, with one
     threshold and no gate of their own. With the three fixes above, one run of seed 1 at the
     slow corner still stopped at 64.75 us as a falling clock edge crossed that threshold. A
     pair of kit inverters in front of each bridge, as the logic's own input gates, fixed that
     run, but with nothing behind them two runs of seed 2 stopped at a clock edge (11.75 us,
     slow, "trouble with node clk") and at the comparator's first decision (19.50 us, fast).
     The buffered nets now carry the load of the logic behind them (50 fF on the clock for its
     tree, 10 fF on the others), and both runs finish. The linearity bench still stopped once at
     a clock edge (96.25 us, tt, "trouble with node clk") while the clock pin carried only
     20 fF. It now carries 200 fF, the line that runs across the logic and the PGA.

   With these four the whole-channel benches (cal, convert, inl) run at the default reltol,
   which halves their CPU time (217 s against 113 s for one cal run at the fast corner) and
   moves the offsets by under 1 uV. On two more draws (``make seeds``, seeds 1 and 2, cal and
   trim at the slow and fast corners) all 32 cal runs and 120 trim runs finish. An earlier run
   of seed 2, with 20 ns steps across the second sample, stopped at 64.15 us (fast, sample
   20004), which is the failure that brought the 10 ns step into cal.

Loop bench found no operating point at tt
   With the quiet rail in the PGA, the CI run of commit 4c4626e stopped the ``loop`` bench of
   ``ota_core`` at tt with "Transient op failed, timestep too small" after 8 minutes of source
   stepping, while slow and fast passed. The bench holds two frozen copies of the PGA with their
   own bias and rail, and each copy alone found its operating point by source stepping in under
   a minute, but the two together did not, nor with gmin stepping, more source steps or more
   iterations. Nodesets on the two bias voltages of each copy's bias cell (0.2 V and 0.72 V)
   let source stepping finish at every corner, and the loop gains are those of the copies run
   alone (pm_diff 87.8 to 93.5 degrees, pm_cm 85.7 to 86.1 degrees, extracted ota_core).

Crossings
   Each block's shortest bench (startup, integ, comparator, trim, settle, loop, cal without
   mismatch and delay) runs once at four crossings of the ranges: ss at 0 C and 1.32 V, ff at
   85 C and 1.08 V, ss transistors with bcs passives and ff transistors with wcs passives
   (``make crossings``, records/crossings.txt, ota_core extracted, the rest schematic). With the
   first op-amp every row was met there, integ_pm at 59.2 degrees at worst.

   The run of commit 7180332, with the folded-cascode op-amp, the quiet rail and the 0.86 pF
   delay cells, misses integ_pm at one crossing: 52.9 degrees in the integrate state at 800 kOhm
   with ss transistors and bcs passives (crossover 4.37 MHz), where the slow corner of the
   specification gives 59.4 degrees. The other states there give 59.5 degrees or more, and the
   other crossings 58.5 degrees or more. The bcs passives shrink the op-amp's MIM Miller
   capacitor while the ss transistors keep the parasitic poles low, which is the likely cause;
   it was not taken apart. It stands in ``signoff/pending``
   (crossing_integ_pm) until the op-amp's compensation is revisited with its noise, since a
   larger Miller capacitor also narrows the noise band and damps the ringing after reset.
   Everything else is met: settling 700 ns at worst (ss, 0 C, 1.32 V), pm_diff 88.4 and pm_cm
   85.7 degrees, startup 2.33 us (ss with bcs passives, 1 us ramp), offsets after calibration
   of 0.15 to 0.22 mV without mismatch and cal_done at 48.0 us. D is 253 ns at ss, 0 C, 1.32 V
   and 412 ns at ff, 85 C, 1.08 V, with D2 - D1 within 0.11 ns without mismatch.

Noise bench aborted
   The ``.noise`` analyses named sources with no AC value, so ngspice aborted them. The
   reference and input sources now carry ``ac 1``.

CPU time of each bench
   The first CI run on a clean clone took 195 CPU minutes. The trim bench then stepped its codes
   through one run, the integrator's loop sweep ran only in each corner's plain run, the
   whole-channel benches ran at the default tolerance, and the extracted ota_core was simulated
   with its parallel fingers merged, which brought the run to 136 CPU minutes before the model,
   logic and flow benches came, and to 167 to 168 CPU minutes with them (commits 2f81e25 and
   ef30436).

   The table gives the time of each run of the CI run on a clean clone of commit fc62a15
   (ota_core extracted, the other blocks schematic), taken from the start and end of each run's
   deck and log with one run a core, so close to its CPU time.

   ==================== ====== ============ =============
   Bench                Runs   Each (s)     Total (min)
   ==================== ====== ============ =============
   cal                  24     204.1        81.6
   convert              3      434.8        21.7
   model                3      372.0        18.6
   inl                  3      270.8        13.5
   integ                93     7.6          11.8
   supply               3      220.7        11.0
   trim                 90     5.1          7.6
   settle               3      41.5         2.1
   settle (ota_core)    3      35.0         1.8
   delay                30     2.9          1.5
   flow                 1      77.8         1.3
   loop (ota_core)      3      13.2         0.7
   loop                 3      13.2         0.7
   noise                3      5.9          0.3
   startup              6      2.3          0.2
   rail                 3      1.6          0.1
   ==================== ====== ============ =============

   The model and flow rows are the CPU seconds that those benches print (``dbg_cpu_s``), the
   others the span of each run's deck and log. The whole of ``.ci/run`` took 177.9 CPU minutes
   (10602.8 s user and 70.8 s system) and 27 minutes 0 s on 8 cores, against the 190 CPU minutes
   allowed; the benches above make 174.5 minutes of it, and the script tests, the layout, its
   extraction and the rule and kit LVS checks most of the rest.

Logic flow
----------

``make flow`` takes ``rtl/arrayramp_ctrl.sv`` through the kit's OpenROAD-flow-scripts flow on
ihp-sg13g2 into ``build/flow`` and draws ``doc/ctrl_layout.png`` from the final GDS. The ``flow``
bench of ``signoff/arrayramp.toml`` runs the same script, ``flow/run_flow.py``, in its own folder.
After the flow the script times the routed block in two OpenSTA sessions, one with the slow
Liberty (``sg13g2_stdcell_slow_1p08V_125C``) and one with the fast Liberty
(``sg13g2_stdcell_fast_1p32V_m40C``), each with the parasitics that the flow extracted, propagated
clocks and a derate of 0.95 early and 1.05 late. The constraints in ``flow/constraint.sdc`` budget
the pins as the analog side uses them:

   ========================== ================================= ==========================================
   Pins                       Constraint                        Use
   ========================== ================================= ==========================================
   clk                        500 ns period                     host clock, 2 MHz
   rst_n, rst, intg, ch, gain input delay 0 to 50 ns            host pins, changed from the same clock
   cmp                        input delay 0 to 250 ns           comparator decision, read at the next edge
   every output               settled 100 ns after the edge     switches, trim DAC and comparator clock
   ========================== ================================= ==========================================

The outputs' 100 ns is an output delay of 400 ns, and each output is loaded with 20 fF, the buffer
of an analog switch or DAC bit with its line.

These flow settings mattered:

* ``CORNERS = slow fast`` with a hold margin of 0.1 ns, so that the flow repairs setup and hold at
  both Liberty corners. Hold repair placed 15 delay cells, 9 of them behind the input pins, whose
  earliest change the budget puts at the clock edge itself.
* Clock tree clusters of at most 8 sinks and 100 um between buffers, because Liberty limits every
  cell's fanout to 8. The tree has 9 buffers in two levels for 32 registers.
* Routing tracks on the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5) and a
  global-routing layer adjustment of 0.3.
* Pins on the north and south edges only (see the entry below).
* Fill cells without decap cells. A run with decap cells in the fill gave the same KLayout results.
* The slang front end, which reads the SystemVerilog as it stands.

The figures below come from the routed block with its extracted parasitics (the flow bench of
the CI run of commit fc62a15, the same flow as ``make flow``).

   ============================================ ========== ==========
   Figure                                       Slow       Fast
   ============================================ ========== ==========
   Worst setup slack (ns)                       47.623     48.430
   Worst hold slack (ns)                        0.372      0.128
   Slew, capacitance and fanout violators       0          0
   ============================================ ========== ==========

The bench prints the violators of each kind as ``slew_violations``, ``cap_violations`` and
``fanout_violations``, the larger count of the two corners, with each corner's count as a debug
figure. No row judges them. Before, the script printed only one debug count a corner for all
three kinds together. The flow bench after that change (``signoff sim signoff/arrayramp.toml
flow``) gives 0 of each kind at both corners, with the slacks of the table.

Detailed routing ends with no violation in its fourth pass. The block has 187 cells besides fill
with 3106 um2 of cell area. The run before that change had 186 (32 registers, 9 clock buffers,
53 buffers from port buffering and timing repair, 15 inverters and 77 other gates) with
3086 um2, 44 % of its 6985 um2 core. With the stock power ring
the die is 119.6 x 119.6 um. The worst setup slack belongs to the phase paths: rst to a2 has the
50 ns between the host's latest change and the outputs' settling, and the gates take about 1.3 ns
of it. The worst hold slack is the state register's path to itself at the fast corner.

int_rst, a1 and a2 follow rst and intg through 0.4 ns (fast) to 1.3 ns (slow) of gates, the hold
delay cells included, and the rst and intg paths differ by up to 0.25 ns (OpenSTA, without the
derate). The whole-channel benches simulate the logic in d_cosim with no delay, so they leave this
out. It is about 0.07 % of the shortest integration time (0.35 us, at 20 kOhm).

The script takes 76 to 94 CPU seconds (user plus system time of its child processes, in four
runs) and about 75 s on two threads. The flow's own LVS target fails as installed, so the routed
block has no LVS. The platform's minimal and maximal KLayout DRC decks, run on the final GDS
outside the script, report 15 errors, all of them minimum-density rules (Activ, GatPoly, Metal1 to
Metal5, TopMetal1 and TopMetal2), which an unfilled block of this size cannot meet. The flow_drc
row counts the detailed router's violations.

Detailed routing took 19 passes
   With pins on all four edges, the router's last violation was a Metal3 spacing between clk and
   VDD at the clk pin on the east edge, beside the Metal3 pads of the ring's via stacks that join
   every row's rails to TopMetal1. It cleared only in the 19th pass, and the whole flow took
   248 CPU seconds, 180 of them in detailed routing. The ring has no such stacks on the north and
   south edges, so the pins are now placed there (``-exclude left:* -exclude right:*``), and
   routing is clean after three passes.

Logic testbench
---------------

The channel testbench (``tests/logic/channel_tb.sv``) runs ``arrayramp_ctrl`` around the
real-number channel model in Icarus. The 2 MHz clock starts at an odd phase and the host pins move
at instants of the host's own, so edges fall anywhere in a clock cycle. ``scripts/logic_bench.py``
runs the reset test and then this testbench once with the model parameters of each corner, the
files ``model/params/tt.svh``, ``slow.svh`` and ``fast.svh`` that ``make model-params`` writes. The
``logic`` bench prints ``reset_unknowns`` (row logic_reset) and the sum of the three corners'
``failures`` (row logic_bench), with each corner's count as ``dbg_failures_tt`` and so on. You can
run it alone with ``signoff sim signoff/arrayramp.toml logic``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Checks
   * - Calibration
     - 55 searches: offsets 0.02 of a step on each side of six code boundaries, at and beyond the
       end codes, at 10 and 25 mV of each sign, 24 from a fixed-seed spread (normal with 1.5 mV
       sigma, uniform to 12 mV of each sign), and three with rst, intg, ch and gain moving during
       the search. The trial code at every decision, the final code against a rounding reference
       search, a residual inside the trim range of at most half a step plus the half unit's
       distance from half a step and the comparator's offset, and cal_done within 60 us and only
       after the sixth decision are checked.
   * - Conversions
     - Every channel (50, 120, 350 and 800 kOhm) at every gain code, integrated to about 0.4 V.
       The held output must equal G (V_CM,INT - V_SENSE) T_INT / (R C_INT) plus (1 + G) times
       the trimmed offset within 0.2 % plus 0.1 mV, and stay unchanged through hold. sel, g,
       int_rst, a1 and a2 must follow reset, integration and hold.
   * - First conversion
     - No conversion while rst stays high from the search on, and a conversion at the first rise
       of rst after cal_done, also when it rises 200 ns after cal_done.
   * - Channel and gain moves
     - ch and gain move 30 to 50 ns after the fall of rst, during integration and during hold.
       sel, g and the held output must not change until the next reset, which takes the new
       values.
   * - rst_n during integration
     - Reset outputs at once, the model's output and integrator at their reset level, a new
       search with rst held high, and no conversion before a new rise of rst.

Before the two fixes below, the testbench printed ``failures = 104`` on the clean logic and
model. With both fixed it prints ``failures = 0``, and logic_bench is met.

A rise of rst in the first clock cycle after cal_done was lost
   The logic started to look for rst low at the first clock edge after cal_done. If rst was low
   when cal_done rose and rose within the next 500 ns, the logic never saw it low, and the first
   conversion waited for the following rise (2 failed checks). The search state now records rst
   at every edge as well (``rst_low_next = !rst``), and the channel testbench prints
   failures = 0 with the reset and search tests clean.

Held output with the model's ramp error
   Once the model gained its series term R_LAG and its summing-node leakage (see the channel model
   below), the testbench's expected outputs still used the bare ideal, and 24 conversions read up
   to 2.4 % low (channel 0, 50 kOhm). The expected output now takes the sensor current as the
   model does, (V_CM,INT + vos_int - V_SENSE)/(R + R_LAG) - I_LEAK, and every held output lies
   within the tolerance of 0.2 % plus 0.1 mV. The model's own fault on the edge of a2, which the
   testbench found first, is under the channel model below.

Testbenches built the model with its round defaults
   The channel and calibration testbenches instantiated ``arrayramp_model`` without parameters,
   so the logic was checked against the defaults in the model's file (a 0.25 mV trim step, a
   0.125 mV half unit, an open-loop gain of 300) and never against a corner's. With the slow
   corner's parameters 94 of the 1000 calibration offsets lie beyond the trim range, where the
   defaults left 71. The shared harness now includes one corner's file from ``model/params``,
   which the scripts name in ``MODEL_PARAMS``, and passes every parameter on. The files are
   written by ``make model-params`` from the model bench at each corner, and each begins with a
   line that names that target. With them the channel testbench prints failures = 0 at tt, slow
   and fast (``python3 scripts/logic_bench.py``, parameters of the ``make model-params`` run below).

Planted errors
   ``tests/test_logic.py`` applies each patch in ``tests/faults/logic`` to a copy of the RTL and
   runs the reset test, the search test and the channel testbench on it. The channel testbench
   counts as catching an error when a case misses more checks than on the clean logic.

   ============================== =============================
   Patch                          Caught by
   ============================== =============================
   cal_done_without_reset         reset, search, channel
   first_conversion_on_level      reset, search, channel
   comparator_inverted            search, channel
   half_unit_off                  search, channel
   a2_ignores_intg                search, channel
   sel_not_parked                 search, channel
   channel_not_held               search, channel
   channel_taken_after_rst_fall   search, channel
   cmp_clk_early                  search
   pshort_early                   search
   rst_low_without_reset          none, a listed miss
   ============================== =============================

   Only the channel testbench restarts from a conversion with rst held high, so before the fix
   above only it caught rst_low_without_reset. Since the search now writes that flag at every
   step, its missing reset shows at no output, and no bench catches it. It stays in
   ``tests/test_logic.py`` as a listed miss (an expected failure with that reason). The sign-off
   fault is channel_not_held, a return of the first logic bug, which the channel testbench
   catches.

Calibration over 1000 offsets
   ``make calibration`` calibrates the logic around the model at 800 offsets from a normal
   distribution with 1.5 mV sigma and 200 uniform to 12 mV of each sign, with fixed seeds, once
   with each corner's parameters, and writes ``records/calibration_tt.txt``,
   ``calibration_slow.txt`` and ``calibration_fast.txt`` (42 s of CPU for the three). The first
   record, written with the model's defaults, said that no residual exceeded half a step. That
   holds only while the half unit is exactly half a step. The search rounds where the half unit
   puts the code boundary, so a residual inside the trim range may reach half a step plus the
   half unit's distance from half a step, plus the comparator's offset referred to the OTA
   input. Each record checks its residuals against that limit, taken from its own corner's step,
   half unit and comparator offset.

   The records of commit 7180332, with each corner's parameters from ``make model-params`` on the
   same commit:

   =========================== ========== ========== ==========
   Figure                      tt         slow       fast
   =========================== ========== ========== ==========
   Trim step (mV)              0.2490     0.2180     0.3163
   Half unit (mV)              0.1244     0.1089     0.1580
   Residual limit (mV)         0.1246     0.1092     0.1584
   Offsets inside the range    928        906        961
   Worst residual (mV)         0.1246     0.1089     0.1583
   Above half a step           1          0          2
   Offsets beyond the range    72         94         39
   =========================== ========== ========== ==========

   The residuals above half a step stay under each corner's limit, which lies 0.1 to 0.4 uV
   above half a step. Every offset beyond the range ends at code 0 or 63, cal_done rises 48.00
   to 48.50 us after the release of rst_n at every corner, and no code differs from the
   reference search (``Misses: 0`` in each record).

Channel model
-------------

The model bench (``model``, ``model/model_bench.py``) checks the real-number model
``model/arrayramp_model.sv`` against the transistors at each corner. Four short block runs give
the model's parameters. The channel's analog blocks (bias, sensor_mux, integrator, pga and the
comparator as a load, without the logic) then convert the five INL points (350 k to 800 k, 6 us,
gain 3), driven with the control lines that the logic makes in conversion through 1 kOhm, at trim
code 32 with the half-step unit off. The 48 us of calibration is not simulated. The same five
conversions run through the model in Icarus, and ``error_pct_span`` is the worst difference in %
of the span of the transistor outputs. You can read every parameter as a ``param_`` figure of the
run, and the run folder keeps them in ``model_params.svh``. ``make model-params`` runs the bench
at tt, slow and fast and copies each corner's file to ``model/params``, where the logic
testbenches read them, and summarises the run in ``records/model_params.txt``.

==================== ===================================================================
Deck                 Parameters
==================== ===================================================================
``integ_block``      VOS_INT, GBW_INT (loop crossover), GBW_AMP, I_LEAK, C_INT
``trim_block``       VOS_OTA (code 32), TRIM_STEP (codes 0 to 63), TRIM_HALF
``comparator_block`` VOS_CMP
``pga_block``        A_OPEN, D_SAMPLE (a1 to ``s1`` and a2 to ``s2``), GAIN0 to GAIN7,
                     VOUT_MAX
``channel``          the five held outputs of the transistor half
==================== ===================================================================

The PGA block steps its input by 0.45 V/G between the samples at each code and solves
Vout = G dv + (1 + G) VOS_OTA for G. Before the conversions it runs two calibration steps as the
logic drives the first trial (code 32, half unit on, gain code 0, virtual grounds tied to vcmi,
outputs shorted for two clock cycles and then released). The second step adds 0.2 mV across the
OTA inputs at the release, and A_OPEN is the difference of the two outputs at the comparator's
decision, 13 cycles (6.5 us) later, over 0.2 mV. After the eight codes it converts 0.75, 0.95 and
1.15 V at code 7, and VOUT_MAX is the held output at which the output falls 1 % under
G dv + (1 + G) VOS_OTA, interpolated between the last level inside 1 % and the first outside. The
comparator block takes the comparator bench's method on a 10 ns clock: ramps of the input
difference up and down by 2 mV a cycle, then by 0.1 mV a cycle around the coarse result, so
VOS_CMP is resolved to 0.1 mV. ``make linearity`` runs the bench at the typical corner and puts
its parameters through the model over 20 k to 800 k at every gain, into
``records/linearity.txt``.

The fault ``tests/faults/integ_miller_half.patch`` sizes the op-amp's Miller capacitor at half its
2.17 pF. At tt it moves GBW_AMP from 14.6 to 28.9 MHz and the integrate crossover from 4.41 to
6.16 MHz, and the integ bench's margin falls to 46.4 to 48.8 degrees against 62.9 to 66.1 degrees
clean (schematic).

Model 0.36 % too steep at the typical corner
   The first comparison met the row (0.55 % of span) but the model's slope was 0.36 % above the
   transistors'. An integrator-only ramp showed the pad 130 uV (800 k) to 320 uV (350 k) below
   the offset that the operating point gives. While the output ramps at S the op-amp needs an
   input of S/(2 pi GBW_AMP), which acts as 1/(2 pi GBW_AMP C_INT) in series with the sensor,
   about 1.2 kOhm at tt: 0.15 % at 800 k, 0.35 % at 350 k and 6 % at 20 k. The model now has
   GBW_AMP, the op-amp's gain at 100 kHz times 100 kHz, and this series term. The loop
   crossover GBW_INT still sets the lag after reset.

Ramp 4.9 % slow at the fast corner
   The same ramp at ff, 1.32 V, 85 C was 4.9 % slow at 800 k and 2.5 % at 350 k, a nearly
   constant current of 5.7 nA into the summing node (0.24 nA at tt). It is junction leakage of
   the switches on the pad and force nodes and gate current of the input pair, and it opposes
   the sensor current. The model now subtracts I_LEAK, which the integ block reads at its
   operating point from a copy with no sensor, where the leakage can only leave through
   10 MOhm across C_INT. With C_INT, GBW_AMP and I_LEAK the model's ramp slope is within
   0.025 % of the transistors' at 800 k and 350 k at every corner.

C_INT read 0.17 % high
   C_INT first came from the magnitude of Vout/Iin at 1 kHz with the 800 k sensor on the pad.
   There the sensor sets the feedback factor, so the loop gain was only about 400. The integ
   block now takes the susceptance of the copy without a sensor, 10.0025 pF at tt, where the
   kit's area and perimeter terms give 10.001 pF.

Model never held an output
   The model took its second sample D after a2 fell, which in conversion happens together with
   a1, so no output was ever held. The second sample is now taken D after a2 rises (intg
   falls). The model's output also followed the ramp after the first sample, while the PGA
   keeps its outputs shorted until the second sample. It now stays at zero until then, and the
   model's integrator holds its level from the second sample on, as the hold switch does.

High-code gains low at the slow corner
   With each code read 0.9 us after a2, GAIN7 came out 9.878 at the slow corner, where D is
   341 ns and the transfer left only 0.54 us to settle. The PGA block now reads each code
   1.45 us after a2 (GAIN7 9.986).

Open-loop gain, comparator offset and output swing were fixed
   A_OPEN (300), VOS_CMP (0) and VOUT_MAX (0.9 V) were constants in the model that no block run
   measured. They are now measured as described above and written with the other parameters.
   The ``make model-params`` run (ota_core extracted, the other blocks schematic, no mismatch)
   gives the figures below, with model_agree at 0.074, 0.271 and 0.029 % of span.

   ======== ======== ============ ==============
   Corner   A_OPEN   VOS_CMP (mV) VOUT_MAX (V)
   ======== ======== ============ ==============
   tt       685.6    0.00         0.919
   slow     565.8    0.05         0.787
   fast     848.1    -0.05        0.954
   ======== ======== ============ ==============

   The comparator's offset is within the 0.1 mV resolution at every corner, so it moves the
   search by under 0.1 uV at the OTA input. Without the added input the step leaves -2.4 to
   -3.5 mV at the decision, an OTA offset with the half unit on of -3.6 uV (tt), -4.3 uV (slow)
   and -4.1 uV (fast), where the trim block reads -3.6, -3.8 and -4.1 uV. With it the output
   reaches 0.11 to 0.17 V, far inside the swing. The error of the levels grows faster than
   their output, so the interpolation between levels 0.2 V apart puts VOUT_MAX a little low.
   The two steps and the three levels add about 4800 time points to the PGA block.

TRIM_HALF 0.013 mV at the slow corner
   The first run of ``make model-params`` gave TRIM_HALF 0.013 mV and VOS_OTA 0.010 mV at the
   slow corner against a 0.216 mV step, and GAIN0 3.0005. The trim block's first window, at
   code 32, ended 1 us after its CMFB clock stops, and at the slow corner the offset was still
   moving there (+0.04 mV at 4.0 us, -0.04 mV at 4.5 us, +0.08 mV at 5.0 us, and within 0.2 uV
   of +0.104 mV from 6 us on), so the window read code 32 and the half unit wrong and the PGA
   block's gains were solved with that offset. Every window now starts 2 us later. The slow
   corner then reads VOS_OTA 0.104 mV and TRIM_HALF 0.108 mV, half of the 0.216 mV step, and the
   tt offset at code 32 moves by 3 uV. The slow figures of the CI run that the datasheet gave
   before, VOS_OTA 0.082 mV and TRIM_HALF 0.086 mV, put the half-unit window at -0.004 mV as this
   run does, so they most likely came from the same unsettled window. ``benches/trim.sp`` has
   the same window times, and its half_ratio at the slow corner was not rerun here.

CPU time
   Most of it is the transistor channel, whose 40 us carry a clock edge every 250 ns
   (the CMFB clock runs while the outputs are shorted), each of them taking about 80 time
   steps at the sign-off options. The PGA block clocks its CMFB only while its outputs are
   shorted before a release, for the same reason. The bench runs one simulation at a time and
   prints its own CPU time (``dbg_cpu_s``). The first table is from
   ``signoff sim signoff/arrayramp.toml model -j 2``, two corners side by side on a lightly
   loaded machine, before the open-loop, comparator and swing measurements:

   ======== =========== =========== ========= ========= ========
   Corner   integ_block trim_block  pga_block channel   Total
   ======== =========== =========== ========= ========= ========
   tt       3.1 s       4.1 s       49 s      214 s     271 s
   slow     4.2 s       3.5 s       50 s      222 s     279 s
   fast     3.5 s       4.3 s       51 s      195 s     254 s
   ======== =========== =========== ========= ========= ========

   The per-deck times are wall times of single-threaded runs, so close to their CPU time. The
   first timing, with a reset of 1 us and a start-up of 3.5 us, took 312 s at the fast corner,
   and a shorter PGA block, with 0.75 us from a2 to the reading, left GAIN7 0.5 % low at tt.

   The second table is from the second ``make model-params`` run, with every deck as it stands,
   on a machine that three other jobs shared:

   ======== =========== ========== ================ ========= ========= ========
   Corner   integ_block trim_block comparator_block pga_block channel   Total
   ======== =========== ========== ================ ========= ========= ========
   tt       6.2 s       5.4 s      9.0 s            90 s      231 s     341 s
   slow     5.0 s       4.5 s      8.0 s            93 s      220 s     331 s
   fast     4.6 s       3.8 s      8.2 s            99 s      194 s     310 s
   ======== =========== ========== ================ ========= ========= ========

   On the same shared machine the decks as they were before took 283 s at tt (pga_block 65 s,
   channel 207 s), and the channel deck alone varied by 11 % between the two runs. The new
   measurements add about 25 s to the PGA block and 8 s for the comparator block, so the bench
   now takes 5.2 to 5.7 CPU minutes a corner on the shared machine, a little over the 5 minutes
   it had.
