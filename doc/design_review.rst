Design review
=============

The plan was read before design work by reviewers who had only the requirements and the plan, and a second reading of the plan and the specification followed later. Each finding is listed with its severity, the fix that the design carries, and the test or run that covers it. A case marked open has no covering run yet and stands in ``signoff/pending``.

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
     - Four W 24 L 1 nfet_01v8_lvt fingers a side in weak inversion, res_high_po loads of 28.9 kohm (W 1.41 L 124), and a StrongARM offset near 3 mV.
     - ``benches/blocks/preamp_gain.sp`` at tt, ss_cold and ff_hot (gain 6.92 to 10.37 on the schematic, ``signoff sim benches/blocks/blocks.toml preamp_gain``, recorded in the README), and model_missing_codes and model_dnl over five samples at three corners (largest \|DNL\| 0.532 LSB, no missing code, clean-clone CI run of commit a3c05b0).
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
     - ``tests/servo`` on the 8-bit chain (latency 0 and 2 must fail), the servo's own latency check at the start of every servo run on the transistors (``benches/ripple.py``, ``benches/servo_levels.sp``, ``benches/agree.py``), and model_agreement at tt (0.056 LSB, clean-clone CI run of commit a3c05b0).
   * - R5
     - One integrator under a 10 MHz ripple at 40 MS/s settles between the two supply states and reports a small shift, so the ripple row cannot fail.
     - serious
     - Ripple locked to clk/4, one integrator per ripple phase, figure is the largest distance of the four levels from the ripple-free level.
     - The phase-dependent chain case in ``tests/servo`` and ripple_shift at every corner.
   * - R6
     - A beta multiplier that never starts leaves every latch holding, so wake and start-up benches that compare with their own final value read near zero and pass.
     - serious
     - The wake bench requires ten conversions at a known code first and prints the whole run if the code never settles; the start-up bench prints the whole run if the tail-line current ends under half its design value.
     - wake_settle, bias_startup, and the planted fault ``tests/faults/startup_injector_open.patch``, which must fail bias_startup.
   * - R7
     - An nfet ladder switch at refn is barely on at ss_cold, and the supply ripple on its gate swings its resistance by -40 to +95%.
     - serious
     - pfet_01v8 switch at refp, gate on pd (at vssa when active), n-well at its source, W 480 L 0.15.
     - ``benches/blocks/ladder_dc.sp`` (switch resistance and span, README) and ripple_shift at ss_cold.
   * - R8
     - Faults rerun their rows at every corner and sample, so a fault on a ramp or a ten-sample model row would take CI to 45 to 75 minutes.
     - moderate
     - Five fixed-seed samples, faults on short rows only (bias_startup, and model_dnl for the ladder short), and CPU time logged by every bench.
     - CI wall time in the README.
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
     - The ten conversions before power-down are at the centre of code 5 and must read 5. The input moves to the centre of code 32 while pd is high.
     - wake_settle at every corner (``benches/wake.sp``).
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
     - With the core drawn, a ladder short patched into the schematic alone changes nothing and only fails LVS. Offsets measured against each slice's own tap read near zero across a shorted unit, so the model would give that code a full LSB.
     - serious
     - Each comparator's offset in the model is its threshold (preamp crossing plus latch offset over gain) less the model's own tap from the resistance scale and the switch resistance, never a slice's own tap. The ladder-short fault (``tests/faults/ladder_unit_short.patch``) draws a metal2 strap across unit 32 in ``layout/core.tcl`` and types the same short into ``scripts/netlists.py`` and ``circuits/core.sp``; ``make reduced`` rebuilds and extracts it, and LVS still matches. With taps 31 and 32 on one net, the bubble filter gives code 31 to the input between the two slices' crossed thresholds, so code 31 keeps their offset difference as its width and is never missing; the fault is therefore aimed at model_dnl, not at model_missing_codes as planned.
     - The fault ``ladder_unit_short`` on model_dnl in ``signoff run signoff/agamo.toml`` (clean-clone CI run of commit a3c05b0): the model's worst DNL was 0.74 to 0.96 LSB over the 15 runs, two of them beyond 0.9 LSB, and no code was missing. ``tests/test_thresholds.py`` (a shorted unit gives a missing threshold against the model's taps and none against the slices' own) and ``tests/test_model.py`` (comparator 32 on the tap of 31 with no offset difference loses code 31).
   * - D2
     - The first landing's CI took 162 CPU minutes, and the drawn core, the model and its fault would take a two-core machine past CI's 120 minutes.
     - serious
     - Every transient states its maximum step, and the converter decks keep ngspice's default trtol under the XSPICE bridges. The ripple searches are shortened. The benches simulate the extracted core with its shorted dummies dropped and its parallel fingers merged. CI is budgeted at 150 CPU minutes.
     - ``make step-check`` (ramp codes and servo levels with a 1 ns cap and ngspice's default trtol, against a 250 ps cap and the trtol of 1 that the XSPICE bridges set), the extracted core reduced to the schematic's device count by ``scripts/reduce_core.py`` (``tests/test_reduce.py``), and the CPU time of every bench and of the whole CI in the README: 143.3 CPU minutes in the clean-clone CI run of commit a3c05b0, with the model, its ladder fault and the agreement bench.
   * - D3
     - A tap equation that scales the measured span again by s counts the resistance twice, and at ss_cold the servo misses codes 21 to 63.
     - serious
     - The model's taps come from s, r_sw and the two 50 ohm sources alone (``model/agamo_model.sv``), and the threshold bench computes its reference taps by the same rule. Measured tap voltages are not given to the model.
     - ``tests/test_model.py``: the SystemVerilog model's taps at s = 1.12 and r_sw = 15.3 ohm equal a nodal solution of the chain within 10 nV, and the span scaled twice would put tap 63 more than 50 mV higher. The model rows at ss_cold (s = 1.12 there) find every code.
   * - D4
     - A delay equal in every slice only shifts a coherent sine, so a model with one delay cannot see the preamp, and the spread along a 1 um metal2 vin spine is lost by a capacitance-only extraction.
     - moderate
     - vin and ck are wide upper-metal spines fed at the middle of the row, 5 ohm or less to the farthest slice. The model holds a delay for each comparator, set from one slice's delay at the 27 mV/ns slope of the near-Nyquist sine (the mean of rising and falling). The transistor sines showed an error that offsets, hysteresis and delays cannot give: the moving input drags the taps through the pairs' gate capacitance, and the ladder's 5 pF tap capacitors and 2 kohm line return them over about 70 ns. The model therefore holds the taps' drag as the ladder's first six modes, fitted at every corner and sample from the taps' response to a fast ramp in the threshold sweep.
     - The spine calculation in ``layout/spines.md`` (vin 3.6 ohm, ck 3.0 ohm, typical). ``make model-compare`` compares the model with the transistor sines code by code at three corners (``doc/model_compare.rst``, outside CI). The per-slice delays are equal, so their spread (about 30 ps along the spines by calculation) is not in the model.
   * - D5
     - Dummies with gates tied to sources keep their devices after LVS reduction, so the end units and the pair's dummy fingers fail LVS.
     - moderate
     - Every dummy device has drain, gate and source (a dummy resistor, both ends) on one rail.
     - The core's LVS in ``signoff run signoff/core.toml`` (match, with the dummies of both end units and the pair's dummy fingers dropped as shorted), and ``scripts/reduce_core.py``, which drops the same shorted dummies from the netlist that the converter benches simulate.
