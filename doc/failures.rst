Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that showed them. Every circuit figure here comes from the schematic (hand-written SPICE with estimated wire loads) unless it says extracted or model.

Ladder switch too resistive
---------------------------

The first power-down switch (pfet_01v8, W 200 L 0.15) measured 29 ohm at tt and 37 ohm at ss, -20 C in ``benches/blocks/ladder_dc.sp``, against the 16 ohm aimed for. Its width had been estimated from square-law numbers. The switch is now W 480 L 0.15 in 48 fingers, which measured 15.3 ohm at ss, -20 C.

Preamp gain short at ff_hot
---------------------------

With res_high_po loads of W 1.41 L 94 (21.8 kohm) the preamp gain at ff_hot was 5.5 to 5.7 in ``benches/blocks/preamp_gain.sp``, under the 7 that the offset budget needs. Weak-inversion gm/ID falls as temperature rises. The loads are now L 124 (28.9 kohm), which gives 7.14 at the lowest tap at ff_hot.

StrongARM kickback decided the comparison
-----------------------------------------

The first StrongARM (tail W 4 L 0.15) pulled the 29 kohm preamp outputs down by 100 to 200 mV of common mode at the clock edge. Through the 500 ohm tap against the 50 ohm input this became several millivolts of differential, so +1 mV at vin was decided low in ``benches/blocks/slice_tran.sp``. A weak tail (W 0.7 L 0.7) keeps the input pair saturated while it decides. W 1 L 0.5 still gave 0.45 mV of offset, and W 0.7 L 0.7 gives 0.175 mV (``benches/blocks/slice_threshold.sp``, tt).

SR latch hysteresis
-------------------

The NAND input that is about to switch loaded its StrongARM output more than its twin did. With 1 um devices and the input at the top of the stack this gave 0.6 mV of hysteresis. The latch now uses minimum-width devices with sb and rb at the bottom of each stack, and the hysteresis is below the 0.05 mV step of ``benches/blocks/slice_threshold.sp``.

Overload recovery at ss_cold in half a period
---------------------------------------------

After vin at 1.32 V against the 0.812 V tap, a -1 mV input that arrived 12.5 ns before the decision was decided high at ss_cold (``late_step_errors = 1`` in ``benches/blocks/slice_tran.sp``). The first preamp, with 28.9 kohm loads, had a time constant of about 2.3 ns there and did not recover from the overload in half a period. With the 5 pF tap capacitor (below) the case failed at tt too, because the bench's 500 ohm tap source and the capacitor recover with 2.7 ns. The preamp of the drawn core (19.3 kohm loads and a 45 uA tail, below) recovers in time: ``signoff sim benches/blocks/blocks.toml slice_tran --corner tt,ss_cold,ff_hot`` gives ``late_step_errors = 0`` at every corner (schematic). No converter bench steps the input by full scale half a period before a sample, since the servo moves the input by at most one LSB at a time.

Input step during the decision
------------------------------

At ss_cold a 270 mV, 100 ps vin step 1 ns after the clock edge reversed a 1 mV decision, because the step couples through the pair's gate-drain capacitance into the preamp output. The block benches move vin at least 5 ns after the rising ck edge, and the servo moves it on the falling edge.

Encoder bubble suppression
--------------------------

The three-input form ``t[k-1] & t[k] & ~t[k+1]`` rejects only bubbles above the transition. A zero bubble below it gives a second hot line and the OR tree reads a wild code (code 32 with a zero at 16 read 47, and the encoder bench counted 2828 failures). A three-input majority filter now runs ahead of the two-input one-hot decode, which keeps every single bubble within 1 LSB.

Encoder port width in co-simulation
-----------------------------------

ngspice's Icarus interface holds each port in one 32-bit word, so ``therm[62:0]`` could not cross it. The wrapper ``rtl/agamo_encoder_cosim.sv`` gives the gate netlist scalar ports.

Two Icarus instances in one run
-------------------------------

A servo bench with the servo and the encoder in separate d_cosim instances stopped with "This VVP simulation has already run and can not be reused" and then crashed. The servo and the encoder netlist are compiled into one top, ``servo/agamo_servo_cosim.sv``.

d_cosim vector bit order
------------------------

d_cosim connects the first node of a vector port to its most significant bit, which a probe deck showed. The co-simulation tops use scalar ports (``dac0`` to ``dac19``, ``code0`` to ``code5``).

Narrow-code servo test too weak
-------------------------------

The first narrow-code servo test, at code 100 of the 8-bit chain, passed even with the code-distance-scaled update. The narrow code was moved to code 40, where the scaled rule ends about 0.1 LSB off and the test fails it.

Icarus end of file
------------------

Icarus ``$fscanf`` returns 0, not -1, at the end of a file with trailing white space, and reads ``x`` as a number. The first target reader therefore rejected every good file. It now checks ``$feof`` and ``$isunknown``.

Clock driver leakage in power-down
----------------------------------

``benches/powerdown.sp`` read 9.59 uA at ff_hot against the 10 uA limit. Supplying the blocks from separate sources showed 8.5 uA in the clock driver alone, from the 180 um pfet of its last stage, which is off in power-down. That pull-up is now a pfet_01v8_hvt of W 270, which leaks 0.13 uA at ff_hot and still gives a 137 ps rising edge into 1.3 pF at ss_cold.

Wake bench read a cleared code
------------------------------

The first wake bench raised pd at the clock edge that loads the tenth code, so the encoder was cleared before that code was read and the bench counted nine of ten conversions at code 5. Power-down now starts 20 ns after that edge.

Ripple searches in one transient
--------------------------------

The ripple bench was first written as one transient with code 32 repeated in the targets file. The servo fails a repeated target at time zero, and one ngspice process can run d_cosim only once, so the six searches (one without ripple and five supply-edge leads) are six ngspice runs of the command bench ``benches/ripple.py``. Each run pays its own start-up and latency check, so the bench took 29 to 34 CPU minutes a corner against a budget of 8 (``signoff sim signoff/agamo.toml ripple``, schematic).

A 1 ns maximum step alone saved little, because most time points lie within a nanosecond of the clock edges. The searches were then shortened. Each run holds the input low for 4 periods before its latency step, not 8. Each rippled search starts at the level located without ripple, with a quarter-LSB step and six updates (0.019 LSB, reach 0.6 LSB), where it had started at the ideal transition with 1 LSB and ten updates. A rippled run now takes 32 periods against 52. At tt the bench took 21.7 CPU minutes on a machine loaded with seven other runs, against 30 for the old searches on the same loaded machine. The shift read 0.71 mV. The CPU time of the whole bench in CI is in the README.

On the extracted core, with trtol 7, the six runs took 13.6 to 13.8 CPU minutes a corner (``signoff run
signoff/agamo.toml`` with eight runs at once), against 10. About a third of each rippled run was its own
operating point, the 150 ns before the clock and the seven periods of its hold and latency step. The five
rippled searches are now one ngspice run. The servo accepts one code repeated in its targets when a start
file is given, starts every search at the start level, and prints the time at which each search begins.
``benches/ripple.py`` writes the supply as a PWL whose edges lie each search's lead before the clk pin
edges of that search's samples (a search of four phases takes 4 x updates + 1 periods), and refuses the
run when a search begins away from its planned falling edge or a supply edge lies more than 30 ps from
its planned lead. Each search now takes five updates from a quarter-LSB step (last move 0.032 LSB,
reach 0.58 LSB, beyond the row's 0.5 LSB). ``tests/servo`` holds three searches of one code from a start
file, and ``tests/test_measure.py`` the reader of repeated searches. The bench then took 9.41, 9.52 and
9.42 CPU minutes at tt, ss_cold and ff_hot (``signoff sim signoff/agamo.toml ripple --corner
tt,ss_cold,ff_hot``, extracted core, four runs at once), and read 0.717, 0.717 and 0.771 mV, against 0.713,
0.424 and 0.713 mV from the six separate runs with six updates.

Ripple edges placed against the clock source
--------------------------------------------

Supply edges placed against ``clk_source`` lay 0.28 to 0.54 ns further from the real sampling edge, because of the kit clock buffer, so the 0.5 ns case was really about 0.8 ns. The run without ripple now measures the buffer delay, the edges are placed against the clk pin, and every run checks its measured lead to within 30 ps.

Maximum step of the transients
------------------------------

The first landing's transients named no maximum step, so ``tran 250p T`` capped every internal step at 250 ps. Every transient now states its maximum step, 1 ns in the converter benches. ``make step-check`` runs the ramp and the eight servo levels at tt with 1 ns and with 250 ps. The 128 ramp codes were equal and the levels agreed within 0.0134 LSB (schematic, before the tap capacitor). The saving was smaller than expected, 830 against 985 s of analysis time for the ramp and 1075 against 1372 s for the servo levels on a loaded machine, because the steps are set by the clock edges more than by the cap.

Moving input dragged the ladder taps
------------------------------------

A 64-sample coherent full-scale sine at 18.125 MHz gave 22.8 dB SNDR at tt (``benches/sine.sp``), against about 37.9 dB for a full-scale sine through an ideal 6-bit quantiser (6.02 N + 1.76 dB, ``tests/test_sndr.py`` on a long record). A single slice lags its input by only 1.8 to 2.3 ns, and that lag changes by 0.49 ns between 3 and 45 mV/ns (``benches/blocks/slice_delay.sp``), so the preamp's speed was not the cause. The kit model gives each pair finger 33 to 88 fF from gate to tail, even in weak inversion, so every pair couples the moving vin into its tap. The mid-ladder taps, about 500 ohm, moved 225 mV peak to peak at 18 MHz. The codes therefore lagged and their amplitude was compressed, which looked like sampling 4.3 ns early.

Each slice now holds a 5 pF sky130_fd_pr__cap_mim_m3_1 (W 16 L 155) from its tap to vssa. The attempts, at 18.125 MHz and tt:

.. list-table::
   :header-rows: 1

   * - slice
     - mid-tap motion, peak to peak
     - SNDR
     - kept
   * - no tap capacitor
     - 225 mV
     - 22.8 dB
     - no
   * - 2 pF tap capacitor
     - 47 mV
     - 30.8 dB
     - no
   * - 5 pF tap capacitor
     - 18.5 mV
     - 35.1 dB (36.5 dB at 3.125 MHz)
     - yes
   * - 8 pF tap capacitor
     - 11.6 mV
     - 37.5 dB
     - no, wake at ss_cold over 500 ns by estimate
   * - 5 pF and a 45 uA preamp tail with loads of L 88 (gain 9.0, 116 MHz, about 1.7 mW more)
     - 19.4 mV
     - 35.06 dB
     - no, no gain

The capacitor size is bounded by the wake row. The ladder's 315 pF now recovers from power-down more slowly, and ``benches/wake.sp`` gave 454.9 ns at ss_cold against the 500 ns limit, where it had given 129.9 ns.

DC sweep of the mismatched array
--------------------------------

The first threshold sweep was a DC sweep of vin across the core with ck low. With mismatch every point of the 63-slice array needed dynamic gmin stepping, about 2.5 s a point and over 20 minutes a run, with KLU or Sparse and every tolerance tried. With 32 slices it converged. The sweep is now a slow transient ramp up and down at 0.1 mV/ns, and the mean of the two crossings cancels the preamp's lag. Around slice 32 it agreed with a DC sweep within 8 uV.

Command bench without the start-up file
---------------------------------------

A command bench's own ngspice run in its run folder read no start-up file, so it ran without ``num_threads=1`` and without the hsa compatibility mode that the sign-off runs have. ``benches/model.py`` writes its own ``.spiceinit`` in the run folder.

Latch common modes cut at element 33
------------------------------------

The 63 latch common-mode values were first set with one ``compose`` line in the control section. Values past element 33 were dropped with only warnings, so latches 34 to 63 read past the vector's end. The common modes are now sources in the netlist.

Latch bisection too slow
------------------------

The first latch bisection ran four 25 ns conversions a step with preset decisions and took 250 CPU s. Each step now restarts from the operating point, with every StrongARM in reset and every SR latch balanced, so one 8 ns conversion a step carries no memory. It took 52 CPU s with the same latch sigma (2.57 against 2.59 mV at tt).

StrongARM offset slightly over its budget
-----------------------------------------

``signoff sim benches/blocks/blocks.toml strongarm_offset --corner tt --samples 8`` gave a sigma of 3.04 mV against the 3 mV budget line of its own row. The whole slice met its 1.1 mV input-referred budget with the former preamp (``slice_offset``, 1.077 mV at tt over 8 samples). With the preamp of the drawn core it reads 1.17 mV at ff_hot, over that budget (see below), and the threshold rows hold over five samples at three corners. The StrongARM was not resized, and the miss stays a listed row of the block configuration.

Preamp too slow on the extracted core at ss_cold
------------------------------------------------

The first drawn core passed DRC and LVS, but its staircase bench (``signoff run signoff/core.toml``,
extracted, capacitance only) gave 24 thermometer errors at ss_cold: slices 19 to 47, at the conversion
where vin first lies half an LSB above their tap, decided low. tt and ff_hot gave none, and the schematic
gave none at ss_cold (``signoff sim signoff/core.toml staircase --corner ss_cold --schematic``).

Saving slice 30's nodes in a copy of both ss_cold decks showed the cause. The extraction puts about 39 fF
of wiring on each preamp output (13.5 fF to vssa, 8.3 fF to the pair's tail, 6.2 fF to the tap and 3.9 fF
to vin, from the long routes of the common-centroid pair and the load resistors to the StrongARM), which
the schematic did not have. With the 28.9 kohm loads this lengthened the preamp's time constant from about
2.3 ns to about 3.5 ns at ss_cold. The input steps one LSB 8 ns before the clock edge, and at the edge the
preamp's differential output had reached +6.9 mV on the extraction against +16.5 mV on the schematic, with
vin 2.15 mV above the tap (the taps had drifted up 1.2 mV during the rising staircase on both netlists).
The slower clock edge of the extracted ck spine (858 fF of wiring) did not decide it.

Fix: res_high_po loads of W 1.41 L 82.6 (19.3 kohm) and a tail of W 18 L 1 (45 uA), which keep the gain
and the output common mode and take the time constant back to the schematic's. The same change typed into
a copy of the extracted netlist gave +15.6 mV at the edge and correct decisions of slices 20, 30 and 40
before the layout was redrawn. Each preamp now draws 1.5 times its former current.

Slice offset over its own budget at ff_hot
------------------------------------------

With the preamp of the drawn core (19.3 kohm loads, 45 uA tail) the input-referred slice offset of
``signoff sim benches/blocks/blocks.toml slice_offset --corner tt,ss_cold,ff_hot --samples 8`` read a sigma
of 1.07 mV at tt, 1.08 mV at ss_cold and 1.17 mV at ff_hot (schematic), against the 1.1 mV line of the
block configuration's own row. The preamp's gain at ff_hot fell from 7.14 to 6.92 at the lowest tap,
because the pair at 1.5 times its former current sits nearer moderate inversion, where its gm/ID is
lower, while the load fell by the same 1.5 times. The converter's rows on the
thresholds hold (see the README), so the slice was not resized again, and the ff_hot figure stays a listed
miss of the block configuration in ``signoff/pending``.

Extracted pair fingers named from the wrong end
-----------------------------------------------

The threshold bench (``benches/model.py``) finds each slice in the netlist by its input pair. On the
first extraction it stopped with "input pair on tail ...: drains [...]": Magic names either end of a
finger its drain, and some of the pair's fingers came out with the tail as their drain, and the pair's
dummy fingers had drain and source on one rail. The bench now takes as each finger's tail the end that
more pair fingers share, leaves out fingers with drain and source on one net, and stops on a tie
(``tests/test_thresholds.py`` with ``tests/cases/core_flat_swapped_finger.sp``).

Simulation time on the extracted core
-------------------------------------

Magic's extraction of the core holds 2,193 transistor fingers, 318 of them shorted dummies, and
7,450 capacitors. With it the ramp took 1,245 s of analysis at tt (``signoff sim`` of a copy of the
configuration without the ``extracted`` key), against a budget of 6 CPU minutes a corner, and the whole CI
would have come to about 230 CPU minutes. ngspice spent about three quarters of the time loading the
matrix, that is evaluating the transistors.

Two changes, each measured on the first 500 ns of the ramp deck at tt (copies of the deck in a debug
folder, one ngspice thread each):

* ``scripts/reduce_extraction.py`` drops the shorted dummies and merges the parallel fingers of each device
  into one instance with ``m`` and ``mult`` (the kit scales mismatch by the square root of ``mult``), and
  keeps every capacitor and net. The core then holds 1,387 transistors, as many as the schematic. The
  whole ramp took 881 s of analysis at tt, against 1,245 s, with the same codes. ``signoff run
  signoff/core.toml`` matches it with the schematic and its capacitance with Magic's (``extracted``
  key, ``make reduced``). The first ``make reduced`` after the key was set stopped with "X3: already
  multiplied": with the key set, ``signoff extract`` writes the project's own netlist, so the script was
  handed its own output. The key now reads the variable ``extracted_core``, and ``make reduced`` extracts
  with ``-D extracted_core=`` to get Magic's netlist.
* The encoder's XSPICE bridges make ngspice lower its truncation-error tolerance trtol from 7 to 1 for
  the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), which set the time step of the
  analog part too. ``set xtrtol=7`` before each transient keeps ngspice's default: 1,553 time points and
  59.7 s against 3,241 and 107 s. ``.option trtol`` has no effect there, and reltol 2e-3 (47 s with
  trtol 7) was not taken, because it loosens every node's Newton tolerance.

Two more settings were tried and left out, because they moved figures by the step check's tolerance or
more: trtol 14 (47.6 s on the 500 ns deck) moved the ripple bench's reference level at tt by 0.15 mV
(0.020 LSB) from the trtol 7 run (``signoff sim signoff/agamo.toml ripple --corner tt`` at both), and
``.option bypass=1`` (53.7 against 60.1 s) changed two of the 128 ramp codes at tt by one code against
the 250 ps, trtol 1 run (``scripts/step_check.py`` with bypass in both converter decks).

``make step-check`` runs the ramp and the servo's eight levels at tt as the benches run them (1 ns cap,
trtol 7) and with a 250 ps cap and trtol 1, on the reduced extracted core. The 128 ramp codes were equal
and the eight levels equal to the printed 0.0001 LSB. The ramp took 8.07 against 18.71 CPU minutes, the
servo levels 10.62 against 25.84, on a machine loaded with eight runs.

Latch offset bisection too costly for the model's budget
--------------------------------------------------------

With the slice bench and the real-number model added, one run of the model bench took 66 CPU seconds at tt, of which the bisection of the 63 latch offsets (eight steps over 20 mV either way) took 37 s. Each step is an operating point of the 63 latches (about 1.9 s, with gmin stepping) and an 8 ns transient (about 2.9 s, 289 Newton iterations of 7,260 equations for 54 time points). The bisection now takes six steps over 16 mV either way (0.5 mV at the latch, about 0.06 mV at the preamp input), which ran in 25.8 s. One transient that stops after each conversion, alters the inputs and resumes took 33.7 s against 35.5 s for eight separate runs and moved offsets by up to 0.47 mV, because each SR latch then carries its last decision into the next one, so it was not taken. Measured on copies of the tt sample 1 deck, one ngspice thread. The first clean-clone CI run with the model and its ladder fault took 149.9 CPU minutes, at the 150-minute budget, so the bisection was cut again to four steps over the same range (2 mV at the latch, 0.2 to 0.3 mV at the preamp input), and the threshold sweep's fast ramp keeps fewer pieces. The agreement bench's servo was also tried searching two codes at a time on alternate conversions, which halves its run. Each conversion then follows a jump of 8 LSB from the other code's level, and the taps' drag from that jump moved the located levels by up to 1.9 mV on the transistors and less on the model, so the agreement read 0.229 LSB against 0.056 LSB searching one code at a time (``signoff sim signoff/agamo.toml agree --corner tt``). The levels were then no longer the converter's static ones, so the bench searches one code at a time.

Slice ramp read by the direction of the input
---------------------------------------------

The model bench's first hysteresis reading split the slice's slow ramp into its rising and falling halves by the sign of the input's change between clock edges. At ff_hot the kickback of each decision moves vin through its 50 ohm by a few microvolts, which near the top of the ramp is more than the ramp's own step, so edges of the rising half were counted as falling and the reading failed (``signoff sim signoff/agamo.toml model --corner ff_hot --samples 0``). The halves are now split at the ramp's turning time, and ``tests/test_model.py`` holds a ramp with such noise.

Encoder port buffers
--------------------

The stock flow's ``buffer_ports`` placed the delay cell clkdlybuf4s15_1 on all 70 ports of the encoder. OpenROAD picks the buffer cell itself. The flow configuration names sky130_fd_sc_hd__buf_2 (``BUFFER_PORTS_ARGS``).

Model without the taps' drag
----------------------------

The first model held offsets, hysteresis and one delay for each comparator. Compared code by code with the transistor sines (``make model-compare``, nominal, extracted core), 11 to 17 of 64 codes differed at 3.125 MHz after the best common shift of the sampling instants, and at 18.125 MHz 40 to 46 differed, by up to three codes. The transistors' fitted amplitude near Nyquist was 30.7 LSB against the model's 32.0, and the best common shift was 0.4 ns at 18 MHz but more than 1.6 ns at 3 MHz, which no fixed delay gives. The cause is the taps' drag: while vin is above a tap, that pair's tail follows vin and its gate capacitance pulls the tap, and the 5 pF tap capacitors and the 2 kohm ladder return the taps over about 70 ns. A fast ramp in the threshold sweep showed tap 32 moving 16 mV for a 0.52 V step of vin. The model now holds the ladder's first six modes, driven by each pair's share of the input's motion, with the drags, the share's width and the tap capacitance fitted to that ramp (0.6 to 0.7 mV rms misfit over five taps). After it, 1 to 4 codes differ at 3.125 MHz and the model's SNDR there agrees within 0.12 dB; near Nyquist 29 to 34 codes still differ by one or two (doc/model_compare.rst, from the nominal runs of commit a3c05b0).

With the drag in it, the model's SNDR near Nyquist over five samples at three corners is 34.39 to 35.62 dB (clean-clone CI run of commit a3c05b0), and eight of the 15 runs miss the specification's 35 dB stretch row. The transistor sines without mismatch give 35.0 (ff_hot) to 36.6 dB. A larger tap capacitor would lower the drag but slow the ladder's recovery from power-down, which the wake row holds at 455 ns of its 500 ns at ss_cold (extracted). No design change had been tried then, so the row stood in signoff/pending. Once the ladder rested at mid-scale in power-down and the wake had time to spare, a second MIM capacitor was stacked over each tap's first (8.5 pF a tap in all), which cut the drag's cost near Nyquist to 0.4 to 1.4 dB at three corners without mismatch (``make model-compare`` on the code of commit 0a77073), and the 15 runs of the clean-clone CI run of commit 7c18b1a gave 35.51 to 35.97 dB, so the row is met.

Ladder short not seen as a missing code
---------------------------------------

The planted strap across ladder unit 32 was aimed at model_missing_codes. In its first check (the clean-clone CI run of commit b37bf05) the model found no missing code in any of the 15 runs, while the threshold rows found code 31 missing in each. With taps 31 and 32 on one net, the two slices' thresholds differ by their offsets only and cross in about half the samples. The bubble filter's majority then makes t31 high for the input between them, so the output steps 30, 31, 32 and code 31 keeps the offset difference as its width: the model's DNL at code 31 was -0.74 to -0.94 LSB. The threshold rows read the crossed thresholds without the encoder and call the code missing. The fault was then aimed at model_dnl: in the clean-clone CI run of commit a3c05b0 the model's worst DNL under the fault was 0.74 to 0.96 LSB, and two of the 15 runs missed the 0.9 LSB limit. Code 31's width is the offset difference, so the DNL passes 0.9 LSB only where that difference is under 0.1 LSB, about 43% of draws, and the fault was caught by those two runs alone. Unit 32 drawn at twice its length was tried next and gave a model DNL of 0.970 LSB at tt without mismatch (0.028 LSB without the fault, ``signoff sim signoff/agamo.toml model --corner tt --samples 0`` on the patched copy), only 0.07 LSB over the limit, so an offset difference under -0.5 mV would hide it in about a third of draws. The fault is now unit 32 drawn at a third of its width (``tests/faults/ladder_unit_narrow.patch``), three times its resistance, which gave a model DNL of 1.948 LSB in the same run, about 1 LSB over the limit against an offset difference of about 0.2 LSB in spread. It is aimed at one model run at tt without mismatch (model_dnl_nominal).

Encoder fault read as a crash
-----------------------------

The encoder bench ended with ``$fatal`` when a vector failed. Under the planted bubble-filter fault the sign-off read that as a bench that stopped, not as a failing row, and the fault did not count as caught. The benches now print their counts and end normally, ``make encoder-test`` fails on any count but zero, and ``make encoder-bench`` (the sign-off's logic bench) fails only when a bench stops before its result line.

Tap drag fit at the end of its grid
-----------------------------------

The first fit of the taps' drag took its share width from 2 to 40 mV. At ff_hot sample 1 the best width was the grid's 40 mV end, and the model bench stopped there (``signoff sim signoff/agamo.toml model --corner ff_hot --samples 2``). The ramp then held eleven pieces, too few points for the width to be found well: fits of the same tt run gave 6 mV with dense points and 20 mV with sparse ones. The ramp now has twenty pieces and the grid runs to 100 mV; the fits of the CI run of commit a3c05b0 lie between 25 and 35 mV, and a width at either end of the grid still stops the bench.

CI time at its budget
---------------------

The whole of ``.ci/run`` on a fresh clone took 143.3 CPU minutes and 2685 s of wall time on 8 cores at commit a3c05b0, and 150.0 CPU minutes (8841 s user, 160 s system) and 2846 s at commit 288baeb, whose benches were the same (110.0 against 106.8 CPU minutes of benches), so the same work varies by about 5% with the machine's load. Both missed the specification's 30 minutes of wall time. The run before them (commit b37bf05) took 149.9 CPU minutes, so the latch bisection of the model bench was cut to four steps, the tap-drag ramp of its threshold sweep to fewer pieces, and the model's comparators sum the taps' drag only near their thresholds. The 18.125 MHz transistor sine left CI for ``make model-compare`` to save its CPU time, so no transistor sine near Nyquist runs in CI. The 37 minutes beyond the benches were the builds, the core's extraction in ``make reduced`` and in the sign-off run, the core's DRC, LVS and extraction checks, the four faults (the ladder short's layout rebuild, extraction and 15 model runs, about 19 minutes, the start-up injector's three runs, the encoder fault's logic bench, and the tap via's layout rebuild and LVS) and the unit tests. With the narrow ladder fault in place of the short, the run of commit 6fbd4da took 118.5 CPU minutes and 1889 s.

Tap drag fit weighted by the simulator's steps
----------------------------------------------

When the threshold sweep gained its fast ramps for the slices' lags, given in pieces of 100 ps, the drag fit of the same tt run (``signoff sim signoff/agamo.toml model --corner tt --samples 0``, extracted core) moved from about 5.2 pF to 3.6 pF of tap capacitance. The simulator took 852 of its 915 time points in the 19.2 ns ramp, and the fit weighed every point alike, so it fitted the ramp and hardly the ladder's recovery after it. The record is now read on evenly spaced points, 192 in the ramp and 192 in the 250 ns hold after it. On the same record, 48, 96, 192 and 384 points in the hold gave 4.8, 5.1, 5.3 and 5.4 pF, and one even grid of 0.5 ns over the whole window put the share width at the end of its grid.

Lag of a saturated preamp read outside its window
-------------------------------------------------

With the fast ramps in 20 pieces, the lag of slice 1 on the ramp down could not be read (``signoff sim signoff/agamo.toml model --corner tt --samples 0``, extracted core). Its preamp, held 490 mV above its tap before the ramp, left saturation and crossed zero more than 5 ns after the ramp's end, where the simulator's steps had grown to 2.6 ns. Each lag is now read over its ramp and the 10 ns after it, and the ramps and those 10 ns are given in 40 and 20 pieces. The sweep then took 13.6 to 20.7 s of analysis, against 45.1 s with pieces of 100 ps, and the lags of slices 8 to 57 were within 0.3 ps of those of the 100 ps run. The end slices differ by up to 70 ps, because their preamps leave saturation between sparse points in both runs. Their taps lie near or beyond the model sine's peaks, where the input moves at half its greatest slope or less.

At ss_cold the same bench then stopped with "vin does not rise along its ramp" (``signoff sim signoff/agamo.toml model --corner tt,ss_cold,ff_hot --samples 0``, extracted core). Each lag window holds the 10 ns after its ramp, and there vin overshot the ramp's end by about 1 mV and settled back in steps of up to 21 uV, which the check, written to allow no fall at all beyond 1 uV, read as a turn. The check now allows vin to fall back by up to 1% of the ramp's span within its window, which a turn of the ramp would exceed many times over, and ``tests/test_lags.py`` holds such an overshoot.

Slice hysteresis read from numerical decisions
----------------------------------------------

With the slice biased from the bias block and clocked through the clock driver, the model bench read a hysteresis of -2.39 and -1.99 mV at ss_cold samples 1 and 4 (clean-clone CI run of commit 6fbd4da), against -0.37 to 0.03 mV in every other run (extracted core). The slice's decisions along the slow ramp ran 0, 1, 0, 1 over 2.4 mV of input while its preamp output rose smoothly. The ramp run had a maximum step of 1 ns, and the simulator took steps of 250 to 330 ps through the StrongARM's regeneration, which decided the inputs near the latch's balance numerically. The same deck with a 50 ps maximum step switched once each way and read 0.007 mV. The ramp now has the 50 ps cap of the delay runs, which costs about 13 s of analysis a run. The latch offsets of the same sample with a 50 ps cap in place of 1 ns moved one latch of 63 by one bisection step (2 mV at the latch), so their 1 ns cap was kept. The converter benches keep their 1 ns cap. ``make step-check`` compares them with 250 ps at tt only, and has not been run at ss_cold.

Slice delay timed against its source
------------------------------------

The slice timing bisected the crossing time of its 1.05 V source, while the slice's own pair dragged its 500 ohm, 5 pF tap by 1 to 3 mV in the crossing, and its preamp outputs carried none of the extracted core's wiring. It read 0.87 to 0.95 ns rising and 0.92 to 1.03 ns falling at tt (clean-clone CI run of commit 10c12aa), the difference being mostly the drag. Each bisection run now times the instant at which v(vin) passes v(vref), the preamp outputs carry the wiring of slice 32's outputs in the extraction (38.3 fF each), and the clock reaches the clk pin through the kit buffer as in the converter benches. The delay then reads 1.40 ns rising and 1.43 ns falling at tt (``signoff sim signoff/agamo.toml model --corner tt --samples 0``, extracted core).

Model without the input's source resistance
-------------------------------------------

The model saw the input as the source gave it, while the converter's vin pin sits behind 50 ohm and the whole array. An ac run of the extracted core with every comparator in reset gives 21.6, 21.3 and 16.3 pF at 0.812, 1.05 and 1.288 V (tt), so the pin lags the source by about 1.06 ns at mid-scale, and the threshold sweep's fast ramp shows a lag of 0.96 to 1.14 ns along its way. Before this and the delay above were mended, the model needed a common shift of -1.56 ns at 3.125 MHz and -0.84 ns near Nyquist to meet the transistor sines at tt (doc/model_compare.rst of commit 56bdebe). The model's input now passes 50 ohm into the mid-scale capacitance of its own bench's ac run.

Slice delay that depends on the input's slope
---------------------------------------------

With the input's RC and the delay above, the model still needed its clock 0.40 ns later at 3.125 MHz and 0.68 ns later near Nyquist at tt (``scripts/model_compare.py`` on that model bench), so the error still moved with frequency. The slice timing rerun at other slopes gave 1.60, 1.41 and 1.24 ns from the clk pin at 4.7, 27 and 59 mV/ns (sines of 3.125, 18.13 and 40 MHz, tt, schematic slice): a preamp that leaves saturation closer to the crossing decides earlier. The slice bench now bisects its delay at the 3.125 MHz sine's slope too, and the model moves each comparator's delay along the line through the two points by the input's slope at the sampling instant. Both frequencies then need the same shift, 0.60 ns at tt.

Model clock 0.6 ns early
------------------------

The common shift that remains is not found. ``benches/aperture.sp`` bisects slice 32's own decision on the extracted converter (``signoff sim signoff/agamo.toml aperture --corner tt``): it decided on the vin pin as it was 1.13 ns before the clk pin's edge at 18.125 MHz and 1.36 ns at 3.125 MHz, against 1.41 and 1.60 ns for the standalone timing slice, whose preamp lag in a fast ramp (2.08 ns) is within 0.07 ns of slice 32's in the core (2.01 ns). The pin lagged the source by 1.17 and 1.18 ns there, against the model's 1.06 ns. Slice 32 alone would need a shift of 0.12 to 0.17 ns, so the rest of the 0.60 ns at tt comes from the other comparators or from the taps' drag. The three attempts were the input's RC with the delay timed against its own tap, the slope's delay, and the bisection of slice 32 on the converter; the counts that remain are in doc/model_compare.rst.

StrongARM integration time at ss_cold
-------------------------------------

The noise bench takes the StrongARM's integration time as the time from ck's rise until its outputs have fallen by a pfet threshold. At ss_cold the balanced outputs settle at 0.645 V of 1.62 V and never fall by the threshold of 1.02 V, so the first run stopped (``signoff sim signoff/agamo.toml noise --corner ss_cold``). The fall is now the smaller of the threshold and half the supply. The StrongARM adds 3 to 4% to the comparator's noise, so the choice moves the total little. The time was then read from the mean of the two outputs, and under a mismatch draw the StrongARM decides: one output falls to ground and the other recovers to the supply, so the mean stopped at half the supply and the model bench failed at tt samples 3 and 5 (``make test`` on the working tree before commit 951776d). The time is now read from the lower output, which falls with the mean while the latch integrates.

Ladder recovery from a settled power-down
-----------------------------------------

In power-down the pfet at refp opened and every tap, with its 5 pF, fell to refn. The wake bench released pd after only 200 ns, before the taps had fallen, and gave 380 to 455 ns. With pd held 2 us the extracted core settled 405, 480 and 355 ns after release at tt, ss_cold and ff_hot, and 480 to 555 ns at ss_cold under mismatch seeds 21 to 24 (the wake deck of commit 72841bf), because the mid-scale taps came back 0.25 V through the ladder's slowest mode. The ladder now rests at mid-scale: an nfet_01v8_lvt switch opens the refn end as well, and two res_high_po strings of about 270 kohm bridge the two switches, so every tap rests within 2 mV of tap 32's voltage and only the even modes recover at release. The wake bench starts from the operating point with pd high and gives 169.9, 144.9 and 169.9 ns (``signoff sim signoff/agamo.toml wake --corner tt,ss_cold,ff_hot``, extracted core, one 5 pF capacitor a tap).

Refn switch device
------------------

The refn switch sees 0.8 V on its source. An nfet_01v8 of W 100 L 0.15 measured 756 ohm at ss, -20 C and 1.62 V on its gate, and a pfet_01v8_lvt of W 100 L 0.35 with its gate at vssa 213 ohm, against 119 ohm for an nfet_01v8_lvt of the same width (operating points of the kit's models, body at vssa). The switch is an nfet_01v8_lvt of W 480 in 48 fingers, 4.3 ohm at tt (``benches/blocks/ladder_dc.sp``) and about 25 ohm at ss_cold.

Stacked tap capacitor
---------------------

The first drawing of the second MIM capacitor over the first failed LVS with every tap on vssa, because its metal4 plate, with the kit's contact strip on its right, covered the first capacitor's bottom-plate strip on metal4. Turned by 180 degrees it passed LVS, but Magic's rule cap2m.8 refused it where the second capacitor's edge crossed the first one's contact array. The first capacitor now has its contacts on the left fifth of its plate and the second (11 um wide) lies to their right with its own contacts on its right side. Its top plate on metal5 first missed the strap that takes it down to vssa by 0.17 um, since the generator places the contacts of the turned cell elsewhere than its width suggested, so the strap is now placed from the contacts' measured position.

Staircase centres without the refn switch
-----------------------------------------

The core's staircase computes each code's centre from a unit resistor and a copy of the refp switch at the ladder's current. With the refn switch added it missed that switch's 24 ohm at ss_cold, which lifts the taps by about 5.7 mV, so its inputs sat near the transitions of the low codes and it counted 41 thermometer errors at ss_cold (clean-clone CI run of commit 8771ec4, 0 at tt and ff_hot). The bench now holds a copy of the refn switch as well, and gives 0 errors at ss_cold and tt (``signoff sim signoff/core.toml staircase --corner ss_cold,tt``).

Wake-up from a short power-down under mismatch
----------------------------------------------

From a power-down of 2 us at ss_cold, with the input at the nominal centre of code 32, mismatch samples 1 to 4 settled 129.9, 529.9, 129.9 and 254.9 ns after release (``signoff sim benches/wake.toml wake wake_code32 --corner ss_cold --samples 4``, extracted core of commit 8771ec4), against 144.9 to 169.9 ns from the settled power-down with the same samples. When pd rises the preamp tails turn off and the pairs' gate charge lifts the floating taps by about 10 mV, which the rest strings remove only over tens of microseconds (doc/wake.rst). At release that uniform error decays through the ladder's slowest mode, about 120 ns at ss_cold with the stacked tap capacitors, and a sample whose transition lies within a millivolt or two of the input waits for it. The wake row, which starts from the settled state, holds, and the project's row for the 2 us case stands as a listed miss. Holding the ladder on its references for the first microseconds of power-down, so that they absorb the tails' charge, has not been tried yet.

Bias block fault not caught over a stale view
---------------------------------------------

The bias block's fault, a via1 left out at the top of the beta multiplier's resistor, first passed LVS. Magic loaded the bias.mag that an earlier run had left in build/layout and the generators drew over it, so the via was still there. ``make layout`` now removes every .mag view before each cell's script, and the fault fails LVS as it must (``signoff run signoff/bias.toml``).

Clock driver slower once drawn
------------------------------

The schematic's last stage was sized for ck edges under 150 ps into the core's 1.3 pF at ss_cold, and gave 141 ps. Drawn and extracted, the rising edge takes 155 ps at ss_cold and 157 ps at ff_hot, and the clk-to-ck delay grows by 45 to 110 ps (``benches/gating.sp`` with a 10 ps step, extracted against schematic). The schematic with the extracted wiring capacitances added gave 46 ps of the 63 ps at tt; the largest of them is about 57 fF on the second stage's output. No row holds the edge time, the gating row holds at three corners, and the converter's rows were run on the extraction, so the stage was left as drawn and its comment gives the extracted edges.

Start-up fault on a schematic that no bench simulates
-----------------------------------------------------

The start-up fault left the injector's drain open in circuits/bias.sp alone. Once the converter benches simulated the drawn bias block's extraction, the patched schematic no longer matched it, so every run of bias_startup stopped with an error instead of failing, and the clean-clone CI run of commit d42926f failed its faults check. The fault now draws the injector's drain onto its own source in layout/bias.tcl and in the schematic alike, so LVS still matches, the extraction carries the fault and bias_startup reads the run's length (1300 ns at tt, ``signoff sim signoff/agamo.toml startup --corner tt`` on a patched copy). The bias block's own configuration holds the same fault on bias_alone_startup.

Encoder strip without room for the kit's metal5 straps
------------------------------------------------------

The encoder was reshaped into a strip of 1240 x 43.52 um to lie under the core's row. The kit platform's power grid stopped the flow at its first step (PDN-0185): its metal5 straps, at a 27.2 um pitch with a 13.6 um offset, need more than the strip's 21.76 um of rows. The strip now has a grid of its own (``flow/encoder/pdn.tcl``) with the met1 rails and the platform's metal4 straps, which carry the supply pins. The thermometer pins were first placed with their centres on the die's top edge, so half of each lay outside the die; they now lie inside it, with their top on the edge. The flow then met its rows (``make encoder-flow``: setup slack 3.493 ns, hold slack 0.349 ns, no routing or DRC violation).
