Design review
=============

The plan was read before design work by reviewers who had only the requirements and the plan, and the plan and the design as built were read again at each stage since. Each finding is listed with its severity, the fix that the design carries, and the test or run that covers it. A case marked open has no covering run yet and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A W 6 L 4 preamp pair at 15 uA a side sits in moderate inversion, with a gain of 3.2 to 3.9 into 20 kohm, so the StrongARM offset dominates and model_dnl fails.
     - serious
     - Four W 24 L 1 nfet_01v8_lvt fingers a side in weak inversion, res_high_po loads, and a StrongARM offset near 3 mV. The loads were first 28.9 kohm (W 1.41 L 124) and are now 19.3 kohm (W 1.41 L 82.6) with a 45 uA tail, since the drawn output wiring slowed the 28.9 kohm preamp at ss_cold (doc/failures.rst).
     - ``benches/blocks/preamp_gain.sp`` at tt, ss_cold and ff_hot (gain 6.92 to 10.37 on the schematic, ``signoff sim benches/blocks/blocks.toml preamp_gain``, recorded in the README), and model_missing_codes and model_dnl over five samples at three corners (largest \|DNL\| 0.569 LSB, no missing code, clean-clone CI run of commit 56bdebe).
   * - R2
     - The 63 tails put 4 to 8 pF on nbias, which a beta multiplier charges only with its branch difference, so the restart takes 0.35 to 0.7 us.
     - serious
     - The tail line has its own 100 uA PMOS mirror leg into a W 40 L 1 diode outside the loop.
     - bias_startup (``benches/startup.sp``) and wake_settle (``benches/wake.sp``) at every corner.
   * - R3
     - A start-up that injects while the loop is at zero injects into the power-down clamps the whole time, about 30 uA at ff_hot.
     - serious
     - pd opens the injector (series nfet gated by pd inverted) and holds the detector node low with its pull-up off.
     - powerdown_current at ff_hot (``benches/powerdown.sp``) and bias_startup after release.
   * - R4
     - Two latencies in the plan, and a servo that steers on the previous sample's code, end up to 0.86 LSB off.
     - serious
     - One latency (code loaded one period after its sample). The servo updates once per two periods on the code of its own sample and measures the latency with a step first, failing on any value but one.
     - ``tests/servo`` on the 8-bit chain (latency 0 and 2 must fail), the servo's own latency check at the start of every servo run on the transistors (``benches/ripple.py``, ``benches/servo_levels.sp``, ``benches/agree.py``), and model_agreement at tt (0.067 LSB, clean-clone CI run of commit 56bdebe).
   * - R5
     - One integrator under a 10 MHz ripple at 40 MS/s settles between the two supply states and reports a small shift, so the ripple row cannot fail.
     - serious
     - Ripple locked to clk/4, one integrator per ripple phase, figure is the largest distance of the four levels from the ripple-free level.
     - The phase-dependent chain case in ``tests/servo`` and ripple_shift at every corner.
   * - R6
     - A beta multiplier that never starts leaves every latch holding, so wake and start-up benches that compare with their own final value read near zero and pass.
     - serious
     - The wake bench starts in power-down, where every StrongARM is in reset and every SR latch holds the same state, so a converter that never converts again reads code 0 or 63, never code 32, and it prints the whole run if the code never settles. It fails if nbias never reaches its final value after release. The start-up bench prints the whole run if the tail-line current ends under half its design value.
     - wake_settle, bias_startup, and the planted fault ``tests/faults/startup_injector_open.patch``, which must fail bias_startup.
   * - R7
     - An nfet ladder switch at refn is barely on at ss_cold, and the supply ripple on its gate swings its resistance by -40 to +95%.
     - serious
     - pfet_01v8 switch at refp, gate on pd (at vssa when active), n-well at its source, W 480 L 0.15. The refn switch that came with the ladder's rest at mid-scale is an nfet_01v8_lvt of W 480 L 0.15 (4.3 ohm at tt), whose resistance sets a smaller share of the ladder's current than the refp switch's.
     - ``benches/blocks/ladder_dc.sp`` (both switches' resistance and the span) and ripple_shift at every corner.
   * - R8
     - Faults rerun their rows at every corner and sample, so a fault on a ramp or a ten-sample model row would take CI to 45 to 75 minutes.
     - moderate
     - Five fixed-seed samples, faults on short rows only (bias_startup, and one nominal model run for the ladder fault), and CPU time logged by every bench.
     - The CI run's wall and CPU time as measured, and each bench's CPU time, in the README.
   * - R9
     - A code file cut at a line boundary is still well formed line by line.
     - moderate
     - The code file has a header with the number of codes and a closing line, and the reader checks both.
     - ``tests/test_measure.py`` with ``tests/cases/codes_cut_boundary.txt``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - After ten conversions at code 32 the SR latches hold that pattern through power-down. A clock gate that never restarts would still give code 32 after release, so the wake bench passes a converter that no longer converts.
     - serious
     - The sign-off wake bench now starts from the operating point with pd high, in which every slice's latch holds the same state, so a clock that never restarts reads 0 or 63. The project's wake runs at codes 5, 32 and 58 (``benches/wake.toml``) keep ten conversions at a far code before power-down, which must read that code.
     - wake_settle at every corner (``benches/wake.sp``) and the project's wake runs (doc/wake.rst).
   * - S2
     - With the ripple edges midway between samples only the static supply shift is measured, while an edge 1 to 3 ns before a sample couples some millivolts through the preamp gate-drain capacitance into the ladder and the input.
     - serious
     - The ripple search is repeated with the supply edge 0.5, 1, 2, 4 and 12 ns before a sampling edge, and the largest shift is the figure.
     - ripple_shift at every corner (``benches/ripple.sp``).
   * - S3
     - Servo steps scaled by the code distance overshoot next to a narrow code. A code 0.05 LSB wide then measures 0.19 LSB wide, so a DNL of -0.95 reads as -0.81 and passes.
     - serious
     - The integrator moves by exactly one step up or down, whatever the code.
     - The narrow-code case (code 40 of the 8-bit chain) in ``tests/servo``.
   * - S4
     - The datasheet advised power-downs of tens of microseconds between frames, a length never run.
     - moderate
     - Wake-up shown only after 1 ms of power-down; 2 us to 1 ms stated as not run.
     - No run; a change to the documents.

Review of the drawn core and the model
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With the core drawn, a ladder fault patched into the schematic alone changes nothing and only fails LVS. Offsets measured against each slice's own tap read near zero across a shorted unit, so the model would give that code a full LSB.
     - serious
     - Each comparator's offset in the model is its threshold (preamp crossing plus latch offset over gain) less the model's own tap from the resistance scale and the switch resistance, never a slice's own tap. The ladder fault is drawn in ``layout/core.tcl`` and typed into ``scripts/netlists.py`` and ``circuits/core.sp`` in one patch, so ``make reduced`` rebuilds and extracts it and LVS still matches. The first such fault, a metal2 strap across unit 32, left code 31 with the two slices' offset difference as its width and was caught only in some draws (E4), so it was replaced by unit 32 drawn at a third of its width, three times its resistance (``tests/faults/ladder_unit_narrow.patch``).
     - The fault ``ladder_unit_narrow`` on model_dnl_nominal in ``signoff run signoff/agamo.toml``. ``tests/test_thresholds.py`` (a shorted unit gives a missing threshold against the model's taps and none against the slices' own) and ``tests/test_model.py`` (comparator 32 on the tap of 31 with no offset difference loses code 31, and a unit of three times the resistance gives a DNL over 0.9 LSB with an offset difference of 2 mV either way).
   * - D2
     - The first landing's CI took 162 CPU minutes, and the drawn core, the model and its fault would take a two-core machine past CI's 120 minutes.
     - serious
     - Every transient states its maximum step, and the converter decks keep ngspice's default trtol under the XSPICE bridges. The ripple searches are shortened. The benches simulate the extracted core with its shorted dummies dropped and its parallel fingers merged. CI is budgeted at 150 CPU minutes.
     - ``make step-check`` (ramp codes and servo levels with a 1 ns cap and ngspice's default trtol, against a 250 ps cap and the trtol of 1 that the XSPICE bridges set), the extracted core reduced to the schematic's device count by ``scripts/reduce_extraction.py`` (``tests/test_reduce.py``), and the CPU time of every bench and of the whole CI in the README: 143.3 CPU minutes in the clean-clone CI run of commit a3c05b0, with the model, its ladder fault and the agreement bench.
   * - D3
     - A tap equation that scales the measured span again by s counts the resistance twice, and at ss_cold the servo misses codes 21 to 63.
     - serious
     - The model's taps come from s, r_sw and the two 50 ohm sources alone (``model/agamo_model.sv``), and the threshold bench computes its reference taps by the same rule. Measured tap voltages are not given to the model.
     - ``tests/test_model.py``: the SystemVerilog model's taps at s = 1.12 and r_sw = 15.3 ohm equal a nodal solution of the chain within 10 nV, and the span scaled twice would put tap 63 more than 50 mV higher. The model rows at ss_cold (s = 1.12 there) find every code.
   * - D4
     - A delay equal in every slice only shifts a coherent sine, so a model with one delay cannot see the preamp, and the spread along a 1 um metal2 vin spine is lost by a capacitance-only extraction.
     - moderate
     - vin and ck are wide upper-metal spines fed at the middle of the row, 5 ohm or less to the farthest slice. The model holds a delay for each comparator, set from one slice's delay at the 27 mV/ns slope of the near-Nyquist sine (the mean of rising and falling). The transistor sines showed an error that offsets, hysteresis and delays cannot give: the moving input drags the taps through the pairs' gate capacitance, and the ladder's 5 pF tap capacitors and 2 kohm line return them over about 70 ns. The model therefore holds the taps' drag as the ladder's first six modes, fitted at every corner and sample from the taps' response to a fast ramp in the threshold sweep.
     - The spine calculation in ``layout/spines.md`` (vin 3.6 ohm, ck 3.0 ohm, typical). ``make model-compare`` compares the model with the transistor sines code by code at three corners (``doc/model_compare.rst``, outside CI). Each comparator's delay now carries its own slice's lag from fast ramps on the extracted core (E3). The spines' resistance is not in a capacitance-only extraction, so its share of the spread (about 30 ps by calculation) is still not in the model.
   * - D5
     - Dummies with gates tied to sources keep their devices after LVS reduction, so the end units and the pair's dummy fingers fail LVS.
     - moderate
     - Every dummy device has drain, gate and source (a dummy resistor, both ends) on one rail.
     - The core's LVS in ``signoff run signoff/core.toml`` (match, with the dummies of both end units and the pair's dummy fingers dropped as shorted), and ``scripts/reduce_extraction.py``, which drops the same shorted dummies from the netlist that the converter benches simulate.

Review of the signed-off converter
----------------------------------

The converter as signed off with its drawn core and model was read again on its circuits and layout, its model and measurements, and its documents, and the wake was rerun from a settled power-down on the extracted core at three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The wake bench releases pd 200 ns after it rises, before the taps with their 5 pF have fallen to refn. From a 2 us power-down at ss_cold every code was right only 480 ns after release with the input at the centre of code 32, and with mismatch the settling reached 555 ns.
     - serious
     - The ladder rests at mid-scale in power-down, and the wake bench starts from a settled power-down at each corner's centre of code 32, repeated at codes 5 and 58.
     - wake_settle at every corner from the operating point with pd high (the state after a power-down of 1 ms or more): 194.9, 144.9 and 194.9 ns at tt, ss_cold and ff_hot in the clean-clone CI run of commit 7c18b1a. The project's wake runs at codes 5, 32 and 58 from a power-down of 2 us settled within 205 ns at three corners (doc/wake.rst), with the taps' spread at release. Under mismatch at ss_cold the 2 us power-down at code 32 took up to 529.9 ns, a listed miss (wake:spec:wake_code32_mismatch). The refn switch, the rest strings and a second tap capacitor are drawn in ``layout/core.tcl``.
   * - E2
     - The model's parameter benches fed the tail line from a bench 100 uA and clocked the slice from an ideal pulse, so every model parameter came from another operating point than the converter's (34.8 to 66.6 uA a tail from the bias block against 43.5 to 44.6 uA).
     - serious
     - The threshold sweep (``benches/blocks/threshold_sweep.sp``) and the slice timing (``benches/blocks/slice_timing.sp``) bias from the bias block and clock through the clock driver, as the latch offsets (``benches/blocks/latch_offsets.sp``) already did. The slice timing's ck carries the other 62 StrongARMs' gates and the extracted core's ck wiring.
     - The model rows at three corners over five samples in ``signoff run signoff/agamo.toml``, and ``make model-compare`` at three corners (``doc/model_compare.rst``).
   * - E3
     - One delay and one hysteresis from a standalone slice stood for all 63 comparators, so the model lacked the spread of the slices' delays.
     - serious
     - Comparator k's delay is the slice's measured delay plus the difference of slice k's lag from slice 32's (``comparator_delays`` in ``agamo_measure/lags.py``), with the lags from fast ramps of vin up and down across the extracted core at 27 mV/ns. The hysteresis stays common, from one slice.
     - ``tests/test_model.py::test_sine_codes_take_each_comparators_own_delay``, which fails on a copy of the model whose comparators all take delay[1], and ``tests/test_lags.py`` (unequal lags recovered through static offsets, and each comparator's delay from unequal lags in both orders).
   * - E4
     - A shorted ladder unit gives code 31 the width of the two slices' offset difference, so model_dnl caught it in about 43% of draws, two of 15 runs in one CI run, and its tests set the difference to zero.
     - serious
     - The ladder fault draws unit 32 at a third of its width in ``layout/core.tcl`` and in the typed-out schematic (``tests/faults/ladder_unit_narrow.patch``). Code 31 then spans three units, a DNL of 1.91 LSB without mismatch, and the offset difference of slices 32 and 31 (about 0.2 LSB in spread) cannot bring it under 0.9 LSB. It is aimed at model_dnl_nominal, one model run at tt without mismatch. Twice the length was tried first: its DNL of 0.97 LSB sits 0.07 LSB over the limit, so an offset difference under -0.5 mV, about a third of draws, would hide it.
     - The fault ``ladder_unit_narrow`` in ``signoff run signoff/agamo.toml``, and ``tests/test_model.py`` (a unit of three times the resistance gives a DNL over 0.9 LSB with an offset difference of 2 mV either way).
   * - E5
     - The model's hysteresis term could change sign and every test still passed. The SNDR command accepted a 64-code record cut by one line and printed 0.21 dB.
     - serious
     - A model test with h of +4 and -4 mV on one comparator and a slow ramp up and down. The SNDR reader takes the number of samples and fails on a record of any other length or one cut inside a line. The spectrum counts its Nyquist bin once.
     - ``tests/test_hysteresis.py`` (fails with the term's sign flipped in a copy of the model), ``tests/test_sndr.py`` and ``tests/test_spectrum.py`` (fail on the former reader and spectrum).
   * - E6
     - CI took 45 to 47 minutes of wall time and 143 to 150 CPU minutes, against the specification's 30 minutes, and the README did not say so.
     - moderate
     - The cheaper ladder fault now, and the configurations run at once with the costly runs made cheaper.
     - CI's wall and CPU time in the README. The clean-clone CI run of commit 94ef992, with the four configurations at once, took 1472 s of wall time and 125.0 CPU minutes on 8 cores, within the 30 minutes and the plan's 130 CPU minutes (README, CPU time); the run of commit 7c18b1a took 1728 s and 137.0 minutes, so the same work moves by about 10% with the machine's load. The ramp is over its per-run budget.
   * - E7
     - The datasheet gives no input capacitance, reference current, dvdd range or current, clock-to-code delay, pd timing or macro area.
     - moderate
     - The datasheet's integration section, from runs on the extracted core with the drawn blocks.
     - The datasheet's Integration section: input capacitance at codes 5, 32 and 58 in both clock phases and the kickback (``benches/integration.toml``, doc/integration_runs.rst), reference and vdda currents in each mode at three corners (bench ``supplies``), dvdd range, current and the encoder's clk-to-code and pd-to-code delays (``make encoder-integration``), pd timing, and each block's area. The macro's outline is an estimate until the macro is assembled.

Review of the plan for the wake, the model's parameters and the drawn macro
----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The per-bench budgets, the whole macro's staircase and a ladder fault that reruns 15 model runs would take CI to 165 to 180 CPU minutes and about 65 minutes of wall time.
     - serious
     - The ladder fault fails a nominal model row at tt, one run, and the configurations run at once.
     - The fault ``ladder_unit_narrow`` runs one model bench, about 4.3 minutes of wall time against about 19 for the former ladder short (clean-clone CI run of commit 56bdebe, README). The configurations run at once since commit 76e8c16 (README).
   * - F2
     - The core's vssa and the encoder's dvss share one substrate, the flow's final netlist holds port and clock-tree buffers that the synthesis netlist lacks, and pins on 0.46 um tracks miss straight straps on a 19.2 um grid.
     - serious
     - The encoder's substrate marked as its own or dvss joined to vssa, the macro's schematic from the flow's final netlist, and each strap from its pin's position in the LEF.
     - In part. The encoder is routed as a strip whose 63 thermometer pins are placed at the core's 19.2 um pitch, each under its t output (``flow/encoder/io.tcl``, ``make encoder-flow``), so the straps can run straight. The substrate, the macro's schematic and its LVS are open, with the assembled macro.
   * - F3
     - The wake budget's parts add to 270 ns, not 250, and the tails turning on kick the taps, which recover through the ladder's slowest odd mode.
     - moderate
     - A wake budget of about 300 ns at ss_cold, counted from the tails turning on, and the taps' mean error printed at that moment.
     - The wake bench and the project's wake runs print the taps' mean error when nbias reaches 90% of its final value (wake_settle at three corners, doc/wake.rst).
   * - F4
     - A fast ramp drags tap 32 by about 3 mV before vin reaches it, which reads as about 110 ps of lag, and the model adds the drag again through its tap modes.
     - moderate
     - Each slice's crossing is timed against its own tap's voltage at that instant.
     - ``tests/test_lags.py`` (a dragged tap is not counted as lag, where timing against a static tap is over 100 ps off).

Review of the model's parameters at the converter's operating point
--------------------------------------------------------------------

The model biased by the bias block and clocked by the clock driver, with a delay per slice, the narrow ladder unit and their tests were read again on the model and its measurements and on the documents, and the model was run against transistor sines at two frequencies that the project does not run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - A copy of the model in which every comparator takes delay[1] passed every model test, and the line that formed each comparator's delay from the lags was tested by nothing.
     - serious
     - The delay formula is ``comparator_delays`` in ``agamo_measure/lags.py``, and the model's tests write a delay for each comparator.
     - ``tests/test_model.py::test_sine_codes_take_each_comparators_own_delay`` (slice 10 at 0.3 ns and slice 32 at 3.3 ns among delays of 1.3 ns, 256 samples of 115 cycles checked code by code against the per-slice equation through the encoder's majority rule) fails on a copy of the model whose comparators all take delay[1]. ``tests/test_lags.py`` (unequal lags in both orders) fails with the lag's sign flipped and with the mean lag as the reference. Each mutation was run once on a copy outside the project.
   * - G2
     - The slice's common delay was bisected against the 1.05 V source while its pair dragged its tap by 1 to 3 mV, the lags were referred to the mean of all 63, whose end slices saturate, and the latch offset bench lacked the core's ck wiring.
     - moderate
     - The slice timing (``benches/blocks/slice_timing.sp``) counts its delay from the instant at which v(vin) passes v(vref) in each bisection run, carries the extracted wiring of slice 32's preamp outputs and clocks through the kit buffer as the converter benches do. Each comparator's delay is the slice's delay plus its lag less slice 32's. The latch offset bench carries the core's ck wiring.
     - The model rows at three corners over five samples in ``signoff run signoff/agamo.toml``. The rising and falling delays are printed: 1.39 to 1.43 ns rising and 1.39 to 1.46 ns falling at tt, 1.46 to 1.51 and 1.48 to 1.55 ns at ss_cold, 1.14 to 1.18 and 1.13 to 1.19 ns at ff_hot over five samples (clean-clone CI run of commit 951776d), where the former bench's rising and falling delays differed by up to 0.1 ns.
   * - G3
     - No bench gave the comparator's noise, and no document said that every SNDR, DNL and INL figure comes from a noiseless transient.
     - serious
     - A .noise bench of one slice (``benches/noise.py``, ``benches/blocks/slice_noise.sp``): the preamp on tap 32 of the ladder, biased by the bias block and loaded by its StrongARM, with every resistor's share, and the StrongARM's share estimated at the start of its evaluation. The model adds a seeded Gaussian draw of that sigma to each decision, and the agreement bench runs it without.
     - The project's row comparator_noise at three corners (0.116, 0.103 and 0.133 mV at tt, ss_cold and ff_hot against its 0.4 mV line, clean-clone CI run of commit 951776d), the model rows, which now hold the noise, and ``tests/test_noise.py`` and ``tests/test_model.py::test_noise_spreads_decisions_by_its_sigma`` (fails with the noise doubled in a copy of the model).
   * - G4
     - The datasheet gave the wake row with 45 ns of margin from a 200 ns power-down, and the README's and the datasheet's open items named three of the nine pending rows.
     - serious
     - The wake row says beside it how it was run and what a settled power-down gives, and both documents list every row of ``signoff/pending``, including the parts not drawn yet. The start-up bench takes its design current from the circuit files and loads the tail line as extracted.
     - The open items of README.md and doc/datasheet.rst against ``signoff/pending``, ``tests/test_startup.py``, and bias_startup at three corners (90.0, 120.3 and 73.7 ns, clean-clone CI run of commit 951776d).
   * - G5
     - The slice bench decided near-balance inputs numerically at ss_cold with a 1 ns cap, and the step check had run at tt only.
     - moderate
     - The step check takes a corner.
     - ``make step-check STEP_CORNER=ss_cold`` (extracted core): the 128 ramp codes equal and the eight servo levels within 0.0022 LSB of the 250 ps, trtol 1 run, so the converter benches keep the 1 ns cap.
   * - G6
     - Against the transistor sines, the model's codes differed in 22 to 59 of 64 without a fitted common shift of its sampling instants, and the shift moved with frequency.
     - moderate
     - The model's input passes 50 ohm into the array's input capacitance from an ac run of the extracted core, its clock rises at the clk pin's edge behind the bench's kit buffer, and each delay grows as the input's slope falls, from a second bisection of the slice at the slope of the 3.125 MHz sine.
     - ``make model-compare`` (unshifted, 4, 23 and 3 of 64 codes differ at 3.125 MHz and 54, 58 and 54 near Nyquist at tt, ss_cold and ff_hot, where 39, 22 and 37 and 56, 53 and 59 differed before. The shift with the fewest differing codes is 0.56 and 0.60 ns at tt, 0.76 and 1.00 ns at ss_cold and 0.28 and 0.60 ns at ff_hot, at 3.125 MHz and near Nyquist, where it was -1.56 and -0.84 ns, -0.96 and -0.40 ns and -1.20 and -0.96 ns), and ``tests/test_model.py`` (the input's RC and the slope's delay each checked code by code, each failing on a copy of the model without it). The common offset that remains is recorded in ``doc/failures.rst``.
