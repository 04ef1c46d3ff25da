Design review
=============

The plan was reviewed twice before and during the first build, and the first circuit once
after it. A later review of the complete channel asked whether it keeps its accuracy when its
supply, its parts and its temperature move. The last section holds the faults that the model
bench and the logic testbench found in the model and the logic. Each finding works a concrete
case through the plan, and names its failing case, its severity, the
fix in the design, and the run that covers it. Runs are ``signoff run signoff/arrayramp.toml``
rows unless stated otherwise; a row that is still unmet is listed in ``signoff/pending`` with its
best figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Integrator in reset at the slow corner. The 10 pF pad sits in the loop behind the reset
       and force switches, a pole near 3.2 MHz under an 8 MHz crossover, about 20 degrees of
       phase margin.
     - breaks integ_pm
     - Extra Miller capacitance in ``opamp_int`` is switched in while ``int_rst`` is high, so
       the reset crossover stays under a third of the pad pole.
     - ``integ`` in reset with the pad, the real switches and the PGA load, every corner
   * - R2
     - Integrator in integrate with a 10 kOhm force switch. The pad pole at 3.1 MHz sits near the
       2.9 MHz crossover, 47 degrees or less.
     - breaks integ_pm
     - Force switch at most 1 kOhm at ss, 1.08 V, 0 C (long channel, resistance written in
       ``sensor_mux``).
     - ``integ`` in integrate and hold at 20 k and 800 k, every corner
   * - R3
     - 20 kOhm, gain 3, 0.4 us at typical. The pad's ramp error, its lead charge, the force-switch
       drop and the ordered release add to 16.5 % against 15 %.
     - breaks function_tt and function
     - Both samples are taken on the running ramp, each a delay D after its host edge, from two
       matched transistor delay cells, so these terms cancel.
     - ``convert``, 20 k at gain 3, every corner
   * - R4
     - Fast corner, a residual just below a code boundary. A sign-only 6-step search truncates,
       so the residual reaches a full step (0.57 to 0.64 mV at gain 3).
     - breaks offset_cal
     - A half-step unit is steered against the trial code during the search, so the result
       rounds. It is one unit finger into one folding node, since a code bit moves a unit from
       one node to the other (see the design notes).
     - ``cal`` at the fast corner, 8 samples; ``trim`` prints the unit's shift against the step
       (half_ratio)
   * - R5
     - The trim step follows n kT/q and is 31 % larger at 85 C than at 0 C, so a DAC sized for
       5 sigma at 0 C breaks the step at 85 C.
     - degrades offset_cal and trim_cover
     - Step at most 0.35 mV at 85 C and half-span at least 5 sigma at 0 C.
     - ``trim`` prints the mid-scale step at every corner with 30 samples, but no row bounds it:
       at the fast corner it reaches 0.380 mV (CI run of commit fc62a15), above the
       0.35 mV aimed at. The residual that the step leaves is bounded by offset_cal (``cal`` at
       every corner) and trim_cover bounds the half-span.
   * - R6
     - The comparator's offset was referred with A0 = 2000, but the open loop reaches only about
       600 in 13 cycles, and C2 feeding back through the virtual-ground ties lowers it further.
     - degrades offset_cal
     - Budget with a gain of 600; virtual-ground ties with 2 pi GBW R C2 under 0.2.
     - ``cal``
   * - R7
     - Output short as a short-channel transmission gate at 0.54 V, ss, 1.08 V, 0 C: 20 to
       40 kOhm, so the outputs leave reset at gm R V_os, up to 1.1 mV at the PGA input.
     - breaks offset_cal at slow
     - Long-channel nMOS switches at every node between 0.54 and 0.6 V, at most 1 kOhm at the
       slow corner, with the resistance written in each cell.
     - ``cal`` at the slow corner
   * - R8
     - 800 kOhm at ff, 85 C, with ``vdump`` 30 mV below ``vcmint``: seven off switches were
       estimated to leak 34 nA against 125 nA.
     - checked, no row at risk
     - Off switches have their gates at the rails, so the subthreshold current is suppressed.
       The PGA holds by itself after the second sample.
     - ``convert`` at the fast corner, with ``vdump`` 30 mV low
   * - R9
     - The host runs a conversion during the search. The ramp's current through C1 would put
       0.7 mV on an OTA input and steer the search.
     - breaks offset_cal
     - While calibrating, the integrator is parked in reset with every sensor on ``vdump``,
       and ``rst``, ``intg`` and ``ch`` are ignored. The first conversion starts at the first
       ``rst`` rise after ``cal_done``, and ``rst_n`` low restarts the calibration.
     - ``convert`` toggles ``rst`` and ``intg`` during calibration; the Icarus search test and
       the ``logic`` channel testbench
   * - R10
     - The controller orders the release edges on the 2 MHz clock, 0.5 us apart, longer than a
       20 kOhm integration.
     - breaks function if done
     - The controller decodes levels only. The sample delays and every edge order come from
       transistor delay cells and switch drivers in the PGA.
     - ``convert`` at 20 k
   * - R11
     - GBW raised by brute force to fix R1 to R3: 198 to 277 uW against 220 uW.
     - breaks power
     - OTA GBW taken from the settling row, the integrator kept at 8 MHz, reset bandwidth cut by
       R1.
     - ``convert`` at typical (power row)
   * - R12
     - Noise at gain 10. The integrator op-amp's noise was budgeted at 0.1 mV, and a 2 pF unit
       capacitor still gives 0.88 mV.
     - degrades the stretch row
     - Noise budget corrected to about 0.8 mV, remedy withdrawn, the stretch row stays printed as
       unmet. The noise bench now reads 1.63 to 2.04 mV, of which the sampled kT/C is 0.39 to
       0.50 mV; the floor and the budget are the work of the open issue on output noise.
     - ``noise``
   * - R13
     - ``rst_n`` released before the bias has settled, so the search ends near 58 us.
     - degrades cal_time
     - ``rst_n`` is released at least 10 us after VDD is up (ports table and datasheet).
     - ``cal`` and ``startup``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan's PGA tracks the ramp in closed loop and opens the C1 switches at the second
       sample. At 20 kOhm, gain 3 and 0.4 us the OTA's virtual ground lags by
       G slope / (2 pi GBW), about 15 mV, and the charge C1 times that lag never reaches C2, so the
       output reads about 8.5 % low. With the integrator's 9 % this exceeds 15 %.
     - breaks function_tt
     - Passive double sampling. Each side's C1 bank samples the running ramp on its bottom
       plates against ``vcmint``, the p side at the first sample and the n side at the second.
       The top plates are then joined and the bottom plates switched onto the OTA, which settles
       in hold instead of tracking.
     - ``convert``, 20 k at gain 3
   * - S2
     - Settling and the common-mode phase margin are judged only on the schematic, so layout
       capacitance at the outputs and folding nodes could push settling past 1 us at slow
       without any row failing.
     - breaks settling after layout
     - When ``ota_core`` is drawn, ``signoff/ota_core.toml`` carries settling, pm_diff and pm_cm
       at every corner, with the extracted block placed in the PGA's capacitors, switches and
       load.
     - ``signoff run signoff/ota_core.toml``: ``settle`` and ``loop`` on the extracted block,
       every corner
   * - S3
     - The plan measures the OTA's phase margins in the amplify phase only, while its hold phase
       (C1 disconnected, feedback factor 0.63) is less stable and is the state the ADC reads.
     - breaks pm_diff in the plan
     - With passive sampling the OTA holds with C1 still connected, so hold and amplify are one
       state (feedback factor 0.22 at gain 3). The loop bench takes the smaller margin of hold
       and of the calibration state.
     - ``loop``, every corner

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - CI on a 2-core machine. One CI run took 195 CPU minutes (cal 156 s a sample over 24
       samples, trim 18 s over 90 runs, integ 14 s over 93, inl 636 s and convert 422 s a
       corner), about 100 minutes on two cores before the extracted block arrived.
     - breaks CI's time
     - The trim bench steps its five codes through one run at the default tolerance (3.8 s
       against 24 s). The integrator's loop-gain sweep runs only in each corner's plain run,
       not in the 90 mismatch samples of the gain error. The whole-channel benches run at the
       default tolerance once their unclean nodes were mended (C2). The extracted ota_core is
       simulated with its parallel fingers merged (271 fingers into 95 devices, every
       capacitor kept). No row or sample count was dropped.
     - ``time .ci/run`` on a clean clone (README); the CPU time of each bench is in the design
       notes
   * - C2
     - Another draw of the mismatch samples stopped 2 of 16 cal runs at the slow and fast
       corners with "timestep too small".
     - breaks sign-off on a new seed
     - Board decoupling with its ESR instead of an ideal 1 nF at the reference pins, the bench
       clock started at the end of the supply ramp instead of driving gates past a ramping
       rail, a wire load on the sample delay cells' trip node, the logic's inputs read
       through input gates with the load of the logic behind them and of the clock line, and
       steps of at most 10 ns across the second sample.
     - ``make seeds`` (cal and trim, seeds 1 and 2, slow and fast), ``records/seeds.txt``
   * - C3
     - The fast corner reached 0.498 mV on another draw, against 0.5 mV. Half a trim step was
       0.26 mV at the PGA input, and the conversion's own offset of -0.19 mV (unequal charge of
       the bottom-plate switches at the two samples) moved the rounding point of the search by
       0.35 of a step.
     - no margin on offset_cal
     - Bottom-plate switches of a quarter of the channel charge at the same resistance
       (-0.034 mV left), and a 35-finger trim reference for an 11 % smaller step.
     - ``cal`` at every corner, ``make cal30`` (``records/cal30.txt``) and ``make seeds``
   * - C4
     - The settle bench closed the loop with ideal switches standing in for the PGA's, and the
       loop bench omitted them, so the switch resistance in the loop was never simulated.
     - breaks the rule that no ideal element stands in the IP
     - Both benches are built around the real ``pga``. Settling is timed from the PGA's own
       transfer edge at gain 10 with a sampled 50 mV difference. The loop gains are broken at
       ``vgp``/``ainp`` and ``cmfb``/``cmctl`` with the switches frozen in hold and in
       calibration, with voltage and current injection combined, since a gate on the far side
       of a capacitive node makes voltage injection alone read the common-mode margin about
       22 degrees high.
     - ``settle`` and ``loop``, every corner, in both configurations
   * - C5
     - The cal bench ORed its own sample triggers onto ``a1`` and ``a2`` with behavioural
       ``max()`` sources, an ideal element driving the PGA.
     - breaks the rule that no ideal element stands in the IP
     - A kit-transistor NOR and inverter do the OR.
     - ``cal``, every corner

Review of supply, matching and leakage
--------------------------------------

The complete channel met every row with nothing around it moving. This review ran short
simulations at one corner each with the supply, the sample delays' mismatch and the temperature
moved.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - tt, 800 kOhm, gain 10, 4 us. A 10 mV supply step in mid-integration moved the held output
       by -4.18 mV, -0.42 mV at the PGA input, and the supply reached the integrator output
       with 0.048 V/V from 10 to 125 kHz, 0.16 at 1 MHz and 0.64 at 13.56 MHz. The selected
       channel's nMOS switch gates at VDD coupled 0.4 pF into the summing node, and above
       100 kHz the op-amp's pMOS output device followed VDD.
     - the whole offset budget on a wirelessly powered supply
     - Every switch on the summing network is a pMOS whose off level and well are a quiet rail
       (``quiet_rail``, a PTAT reference with a follower) and whose on level is vss. The reset
       switch is an nMOS off at vss. The op-amp has a folded-cascode first stage into an nMOS
       output stage whose load gate follows VDD, with filtered bias inputs. The PGA's
       bottom-plate sampling switches are pMOS on at vss and off at the rail.
     - ``supply`` (rows supply_step and supply_ripple), every corner; ``supply_ac``; ``make
       supply`` (``records/supply.txt``)
   * - S2
     - tt, 8 samples, code held. The residual at the calibrated code moved by up to 0.163 mV at
       the OTA input between 1.08 and 1.32 V, about 0.22 mV at the PGA input, on top of the
       0.27 to 0.36 mV left by the calibration.
     - breaks offset_cal after a supply change
     - The folding sinks were under their VDSAT, so the boosters' mismatch followed the supply,
       and ``vcmi`` stood on VDD. A longer level device saturates the sinks and ``vcmi`` stands
       on ground.
     - ``make cal-supply`` (``records/cal_supply.txt``), slow and fast, 8 samples, both ways
   * - S3
     - 30 samples of the two sample delay cells at tt gave sigma(D2 - D1) = 7.4 ns from the
       1/4 um sink at 0.5 uA, a gain error of 1.9 % sigma at 20 kOhm and 0.4 us.
     - gain error at short T_INT
     - The ramp is discharged by a 3/72 um stack gated at VDD into a 0.86 pF ramp capacitor,
       with a 72 um2 trip inverter: D = 300 ns at tt and sigma(D2 - D1) = 0.39 ns, a gain error
       of 0.39 ns / T_INT sigma (0.11 % at 0.35 us).
     - ``delay`` (row delay_match, 30 samples at tt)
   * - S4
     - The model bench read 5.7 nA of summing-node leakage at the fast corner, which reads
       800 kOhm 4.6 % low and moves with temperature.
     - gain error over temperature
     - It was gate tunnelling of the selected channel's nMOS force and sense switches. The pMOS
       switches of S1 at L = 0.2 um tunnel about six times less for their area. I_LEAK is now
       -55 pA (tt), -17 pA (slow) and 0.25 to 0.31 nA (fast).
     - ``model`` (row leakage, at most 0.6 nA, every corner)
   * - S5
     - The read time of 1 us after ``intg`` falls left 1.85 mV at the slow corner, 0.4 us at
       20 kOhm and gain 3 gave 0.634 V at the fast corner, the integrator bent above 0.9 V at
       20 kOhm at the slow corner, and the OTA's folding sinks sat under their VDSAT.
     - misleads the host
     - The convert bench prints the time from the fall of ``intg`` to the end of settling at
       every corner, and the datasheet states the read time from it. The recommended T_INT at
       20 kOhm and gain 3 is at most 0.35 us, which the convert bench uses. The new op-amp's
       gain stays within 6 dB to 0.95 V at 1.08 V. The sinks are saturated (S2).
     - ``convert`` (read_ns), every corner
   * - S6
     - The calibration record and the logic testbenches used the model's round defaults, and
       A_OPEN, VOS_CMP and VOUT_MAX came from no block run. The half unit read 0.40 of a step at
       the slow corner. ``scripts/rules.py`` called two arms of one polygon no case, yet a U of
       Metal2 with arms 0.2 um apart failed. The flow bench printed its slew, capacitance and
       fanout violators only as a debug line.
     - leaves the corners out of the logic's checks
     - See M3 to M5 for the model. The half unit is 0.50 of a step once the trim bench reads it
       after the references settle (design notes). The rule script's comment says that it reads
       such a notch as two lines, stricter than the kit's deck, with known-answer tests. The
       violators are printed figures.
     - ``logic``, ``model``, ``make calibration``, ``tests/test_rules.py``, ``flow``
   * - S7
     - Found while closing this review: the integrator rings after its reset opens and is 0.5 mV
       off its ramp at the first sample (D = 300 ns, tt), a fixed loss of 0.5 mV of every
       integrator step; model_agree reads 0.58 % of span at tt.
     - 1 % of the smallest step
     - Open. A D of 470 ns removes it but takes the integrator past its swing at 20 kOhm; the
       reset transient is to be mended with the integrator op-amp (``signoff/pending``).
     - ``model`` (model_agree)
   * - S8
     - Found while closing this review: ``make crossings`` gives integ_pm 52.9 degrees in the
       integrate state at 800 kOhm with ss transistors and bcs passives (0 C, 1.08 V), a
       crossing outside the specification's corners, where the slow corner gives 59.4 degrees.
     - margin at a crossing
     - Open, with the op-amp's compensation in the issue on output noise
       (``signoff/pending``).
     - ``make crossings`` (records/crossings.txt)
   * - S9
     - 20 kOhm, slow corner: a T_INT under 0.35 us reads high; the integrator lags its ramp at
       the first sample while both C1 banks load it.
     - false datasheet guidance
     - Datasheet keeps 0.35 us at 20 kOhm.
     - ``convert``, at 0.35 us only

Model and logic
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The first model read 0.55 % of span at typical against the transistors, its slope 0.36 %
       too steep, and its ramp 4.9 % fast at the fast corner. The integrator op-amp needs an
       input of S/(2 pi GBW) while its output ramps at S, which acts as about 1.2 kOhm in series
       with the sensor, and 5.7 nA leaves the summing node at 85 C (gate tunnelling of the
       selected channel's nMOS switches, see S4).
     - model_agree without margin
     - The model has the op-amp's gain-bandwidth product (GBW_AMP) and the summing-node leakage
       (I_LEAK) as parameters, both from the integrator's block run at each corner.
     - ``model``, every corner
   * - M2
     - The model took its second sample after a2 fell. a2 rises when intg falls and falls only
       at the next rise of rst, so the model never held an output.
     - breaks the logic bench
     - The second sample follows the rise of a2, D later, and the output is held from there.
     - ``logic`` (channel testbench)
   * - M3
     - The channel and calibration testbenches built the model with the round defaults of its
       file, so the logic never met a corner's trim step, half unit or open-loop gain. With the
       slow corner's 0.216 mV step, 94 of the 1000 calibration offsets lie beyond the trim
       range, not 71.
     - leaves the corners out of logic_bench
     - ``make model-params`` writes each corner's parameters into ``model/params``. The logic
       bench runs the channel testbench with each of them and sums the failures, and
       ``make calibration`` writes one record a corner.
     - ``logic`` (channel testbench at tt, slow and fast), ``make calibration``
   * - M4
     - A_OPEN, VOS_CMP and VOUT_MAX were constants of the model that no block run measured.
     - leaves the search and the clipping unchecked against the transistors
     - The PGA block measures A_OPEN on two calibration steps and VOUT_MAX on three levels at
       code 7, and a comparator block measures VOS_CMP.
     - ``model``, every corner
   * - M5
     - The trim block read code 32 in a window that ended 1 us after its CMFB clock stopped,
       while the offset at the slow corner was still settling, so TRIM_HALF read 0.013 mV
       against a 0.216 mV step.
     - corrupts the slow corner's parameters
     - The trim block starts its CMFB clock at 4 us and reads every window from 7 us, as the
       trim bench does, and TRIM_HALF reads 0.109 mV against a 0.218 mV step.
     - ``model``, slow corner
   * - L1
     - A host that keeps rst low across cal_done and raises it within the next 500 ns. The logic
       began to look for rst low only at the first edge after cal_done, so it missed that rise
       and the first conversion waited for the next one.
     - breaks the first conversion after calibration
     - The search state records rst at every edge as well, so the rise is seen.
     - ``logic`` (channel testbench, case "rst rises 200 ns after cal_done")
