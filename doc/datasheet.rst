Agamo: 6-bit 40 MS/s flash ADC for SKY130
==========================================

Agamo is a 6-bit, 40 MS/s flash analog-to-digital converter, delivered as a hard macro for the receive channel of a wearable ultrasound bladder monitor. It converts the echo signal beside the beamforming logic and is powered down between pulse-echo frames. Every code is present at 40 MS/s over process, supply and temperature with offsets untrimmed; the macro has no trim. It uses the kit's 1.8 V devices only.

The input is compared with the 63 taps of a resistor ladder at once. Each tap feeds a slice of a resistor-loaded preamplifier with a common-centroid nfet_01v8_lvt pair in weak inversion, a StrongARM latch and a NAND SR latch. A bubble-suppressing fat-tree encoder, synthesised to sky130_fd_sc_hd, turns the 63-line thermometer code into the output code. A beta-multiplier reference with a start-up circuit biases the preamplifier tails through a tail line of its own. One pin powers the ladder, the preamplifiers, the bias and the comparator clock down.

Block diagram
-------------

::

    refp -50R- pfet switch (pd) -+
                                 |  ladder, 64 res_generic_po units, 5 pF MIM capacitor at each tap
    refn -50R--------------------+
                   tap k --> slice k (k = 1..63): preamp -> StrongARM -> SR latch --> t[k]
                     ^ vin spine                       ^ ck spine                 ^ nbias tail line
    clk --> clock driver (gated by pd)                       bias: beta multiplier, pd-gated start-up
    t[63:1] --> encoder: falling-edge register, bubble suppression, fat tree, rising-edge register --> code[5:0]

The ladder and the 63 slices form the drawn core (``layout/core.tcl``). The bias block and the clock driver are hand-written SPICE placed beside it, and the encoder is SystemVerilog taken through the kit's stock OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdda, vssa
     - supply
     - analog supply, 1.62 to 1.98 V, and its ground
   * - dvdd, dvss
     - supply
     - encoder supply and its ground
   * - vin
     - input
     - analog input, 0.812 to 1.288 V full scale, driven through 50 ohm or less
   * - refp, refn
     - input
     - ladder ends, 1.3 V and 0.8 V through 50 ohm each
   * - clk
     - input
     - sample clock, 40 MHz, 50% duty, dvdd levels
   * - pd
     - input
     - power-down, active high; clears the encoder registers asynchronously
   * - code[5:0]
     - output
     - code of the sample taken at rising clk edge n, valid from rising edge n+1

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - analog supply vdda
     - 1.62 to 1.98 V
   * - temperature
     - -20 to 85 C
   * - references
     - 1.3 V (refp) and 0.8 V (refn), each through 50 ohm
   * - input range
     - 0.812 to 1.288 V (the ladder's end taps), one LSB about 7.4 mV
   * - sample rate
     - 40 MS/s

The corners of the results below are tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, -20 C, high resistance and capacitance) and ff_hot (fast, 1.98 V, 85 C, low resistance and capacitance).

Timing
------

The StrongARM latches decide on rising clk edge n. The SR latches hold the decision through the reset phase, the encoder registers the thermometer code on the falling edge 12.5 ns later, and code[5:0] is loaded on rising edge n+1, so the latency is one period. A latch that has not resolved when ck falls keeps its last decision, which the bubble suppression treats as one bubble. pd clears both encoder registers at once and holds code at 0. After pd is released, every code equals its settled value within the wake-up time below.

Results
-------

Every figure comes from ``signoff run signoff/agamo.toml`` and ``signoff run signoff/core.toml`` as ``.ci/run`` ran them on a fresh clone of commit 10c12aa (the run of commit 56bdebe gave the same figures). The transistor benches simulate the drawn core's extraction (capacitance only) with the bias block, the clock driver, the estimated wiring outside the core and the kit buffers as schematics, and the encoder's gate netlist in Icarus. The model's rows run the real-number model with parameters from block benches on the same extraction. Rows marked with samples hold over five fixed-seed mismatch samples at each corner; the worst is shown.

.. list-table::
   :header-rows: 1

   * - row (source)
     - limit
     - tt
     - ss_cold
     - ff_hot
     - margin
   * - missing codes, 5 samples (model)
     - 0
     - 0
     - 0
     - 0
     - met
   * - largest \|DNL\|, 5 samples (model)
     - 0.9 LSB
     - 0.560
     - 0.569
     - 0.526
     - 0.331 LSB
   * - largest end-point \|INL\|, 5 samples (model)
     - 1.0 LSB
     - 0.481
     - 0.490
     - 0.483
     - 0.510 LSB
   * - SNDR of a 18.13 MHz full-scale sine, 4096 codes, 5 samples (model, stretch)
     - 35 dB
     - 34.66
     - 35.16
     - 34.11
     - missed by 0.89 dB
   * - largest \|DNL\| without mismatch, the ladder fault's row (model)
     - 0.9 LSB
     - 0.016
     -
     -
     - 0.884 LSB
   * - model against transistors, eight servo levels (model and extracted)
     - 0.3 LSB
     - 0.067
     -
     -
     - 0.233 LSB
   * - 128-conversion ramp: missing codes, decreases, largest step (extracted)
     - 0, 0, 2
     - 0, 0, 1
     - 0, 0, 1
     - 0, 0, 1
     - 1 code
   * - transistor thresholds: largest \|DNL\|, 5 samples (extracted)
     - 0.9 LSB
     - 0.539
     - 0.551
     - 0.535
     - 0.349 LSB
   * - transistor thresholds: largest end-point \|INL\|, 5 samples (extracted)
     - 1.0 LSB
     - 0.475
     - 0.488
     - 0.497
     - 0.503 LSB
   * - mid-scale shift under a 50 mV, 10 MHz square supply ripple (extracted)
     - 3.7 mV
     - 0.717
     - 0.717
     - 0.771
     - 2.93 mV
   * - wake-up after pd release (extracted)
     - 500 ns
     - 379.9
     - 454.9
     - 329.9
     - 45.1 ns
   * - bias start-up (schematic)
     - 500 ns
     - 89.6
     - 119.7
     - 73.3
     - 380 ns
   * - active power at 40 MS/s, ladder included (extracted)
     - 10 mW
     - 6.865
     -
     -
     - 3.13 mW
   * - analog supply current in power-down (extracted)
     - 10 uA
     -
     -
     - 5.83
     - 4.17 uA
   * - SNDR of a 3.125 MHz full-scale sine, 64 codes (extracted)
     - 35 dB
     - 36.7
     -
     -
     - 1.7 dB
   * - staircase of 64 code centres on the core alone, thermometer errors (extracted)
     - 0
     - 0
     - 0
     - 0
     - met

Empty cells were not run: the specification holds active power at tt and power-down current at ff_hot, and the 3.125 MHz sine row and the model's DNL without mismatch are the project's own at tt. The model's near-Nyquist SNDR is a stretch row and is missed (below). The transistor sine near Nyquist is run outside CI by ``make model-compare``: 35.14, 36.63 and 35.01 dB at tt, ss_cold and ff_hot, 64 codes without mismatch, against 37.9 dB for an ideal 6-bit quantiser.

.. image:: datasheet_transfer.png
   :width: 75%

The ramp of the sign-off run at the three corners: code against the input at each sampling edge, transistors with the extracted core.

.. image:: datasheet_linearity.png
   :width: 75%

DNL and end-point INL of the model over every code, five mismatch samples at each corner (model bench of the sign-off run; the dashed lines are the specification's limits).

.. image:: datasheet_spectrum.png
   :width: 75%

Spectra of a full-scale sine near Nyquist: the model (4096 codes, tt, mismatch sample 1 of the sign-off run) and the transistors (64 codes, tt, no mismatch, sine bench of ``make model-compare``).

Power and wake-up
-----------------

The converter draws 6.865 mW at 40 MS/s at tt and 1.8 V with a full-scale 1 MHz sine, the references' share of the ladder included. Most of it is the 63 preamplifier tails. With pd high and clk running, the analog supply draws 5.83 uA at ff_hot, 85 C. After pd falls, the beta multiplier and the tail line settle within 120 ns, and every code equals its settled value within 455 ns at ss_cold, the slowest corner, where the ladder's tap capacitors recharge last.


Real-number model
-----------------

``model/agamo_model.sv`` models the converter for records too long for the transistors. Its parameters come from block simulations of the same corner and mismatch sample, run by the model bench (``benches/model.py``) in every sign-off run:

* The ladder is 64 units of s x 31.3 ohm between the two 50 ohm sources, with the switch resistance r_sw at the refp end. s and r_sw come from the operating point of the core's ladder, and tap k sits at 0.8 V + i (50 ohm + k s 31.3 ohm) with i = 0.5 V / (64 s 31.3 ohm + 100 ohm + r_sw).
* Comparator k decides on vin(t - tau_k) - tap_k(t) - os_k + h (d_k[n-1] - 1/2) > 0. Its offset os_k is its threshold on the extracted core (the preamp's zero crossing in a slow sweep of vin, plus the latch offset over the preamp gain) less the model's own tap_k, so ladder errors reach the model. The latch offsets come from 63 StrongARM and SR latch cells in a deck of their own, each behind a stand-in for its preamp. They share the sample's seed but not the devices of the core's latches, so latch k's offset is a draw of the same statistics, not the offset of the core's latch k.
* The hysteresis h comes from one slice, from a slow ramp up and down, and is the same for every comparator. The delay tau_k is that slice's delay plus the difference of slice k's lag from the mean lag. The slice's delay is a bisection of the crossing time of a full-scale 18.13 MHz sine (27 mV/ns), the mean of rising and falling, counted from the clk pin's edge. The lags come from fast ramps of vin up and down across the extracted core at 27 mV/ns. Each preamp's zero crossing is timed against its own tap's voltage at that instant, so the tap's drag, which the model holds on its own, is not counted as lag, and the mean of the two ramps cancels static offsets.
* The threshold sweep and the slice bench bias the tails from the bias block and clock through the clock driver, as in the converter. The slice's ck also carries the other 62 StrongARMs' clocked gates and the extracted core's ck wiring.
* The moving input drags the taps. While vin is above a tap, that pair's tail follows vin and its gate capacitance pulls the tap; the 5 pF tap capacitors and the 2 kohm line return the taps over about 70 ns. The model holds the ladder's first six modes, driven by the share of the input's motion that each pair passes on. The drag above and below a tap, the share's width and the tap capacitance are fitted at every corner and sample to the taps' response to a fast ramp of vin in the threshold sweep.
* The 63 decisions go to the encoder RTL itself, so latency and bubble handling are those of the macro.

Agreement with the transistors: the agreement bench at tt locates eight transition levels (codes 4 to 60) with the servo, 8 updates each, on the model and on the transistor converter with the extracted core. The largest difference is 0.067 LSB, at code 28 (sign-off run of commit 56bdebe).

The model's sine was compared code by code with the transistor sines of 64 codes at three corners (``make model-compare``, doc/model_compare.rst, outside CI, both without mismatch). The model's sampling instants are first shifted together by the shift that gives the fewest differing codes (-0.40 to -1.56 ns), which stands for the kit buffer on clk and the input's 50 ohm into the whole array, and the counts are after that shift. At 3.125 MHz one to three codes of 64 differ, by one, and the model's SNDR is within 0.12 dB of the transistors'. Near Nyquist 26 to 29 codes differ by one or two, and the model's SNDR over those 64 codes is 34.86 to 36.09 dB against 35.01 to 36.63 dB on the transistors. Without the shift, 22 to 39 codes differ at 3.125 MHz and 53 to 59 near Nyquist. The model therefore holds the static figures and the slow dynamic error of the taps' drag, and the near-Nyquist SNDR of 64 codes to within 0.95 dB, but not every fast error of the slices. The shift that fits best is 0.2 to 0.7 ns longer at 3.125 MHz than near Nyquist, which no delay fixed in time gives.

The model's SNDR near Nyquist over five samples at three corners is 34.11 to 35.49 dB, under the specification's 35 dB stretch row in nine of 15 runs (the sign-off run above). The taps' drag by the moving input costs the model 1.7 to 2.2 dB there at three corners without mismatch (``make model-compare``, drags set to zero), and the transistor sines near Nyquist without mismatch reach only 35.0 to 36.6 dB.

Encoder
-------

The encoder registers the 63 thermometer lines on the falling clk edge, suppresses any lone bubble by a three-input majority, finds the one transition, encodes it through a fat OR tree and registers the code on the rising edge. pd clears both registers asynchronously, because the clock may be stopped between frames.

It is synthesised to sky130_fd_sc_hd and placed and routed by the kit's stock OpenROAD flow (``make encoder-flow``), on a 100 x 100 um die with 386 cells besides the tap and fill cells, 69 of them flip-flops. The routed design is timed one corner at a time with a 5% derate, at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, against a 25 ns clock, thermometer lines arriving 0.5 to 3.0 ns after the rising edge and the code read 5 ns before the next one.

.. list-table::
   :header-rows: 1

   * - corner
     - setup slack
     - hold slack
   * - slow (ss, 100 C, 1.60 V, maximum RC)
     - 3.426 ns
     - 1.903 ns
   * - fast (ff, -40 C, 1.95 V, minimum RC)
     - 4.346 ns
     - 0.318 ns

Slacks of the flow bench in the CI run above, on the routed gate netlist with its extracted wiring RC. The worst setup path is pd to the clear pins of the thermometer registers, bounded at 5 ns; the worst hold paths are the code outputs. The routed encoder has no routing, DRC or antenna violation.

The same RTL runs inside the model, and its gate netlist runs in every transistor bench through ngspice's d_cosim.

Layout
------

The core (the ladder and the 63 slices) is drawn by ``layout/core.tcl`` in Magic from the kit's device generators as one row of 63 units, each a slice with the ladder unit of its tap, with a dummy unit at each end. It measures 1285.0 x 292.8 um (3.7551e5 um2). The vin spine (metal4, 8 um) and the ck spine (metal5, 6 um) are fed at the middle of the row, 3.6 and 3.0 ohm typical to the farthest slice. The t[k] outputs leave at one long edge at the 19.2 um unit pitch. The core passes the kit's DRC and matches its schematic in LVS (``signoff run signoff/core.toml``), and every converter figure above comes from its extraction (capacitance only).

.. image:: core_layout.png
   :width: 100%

The whole row, drawn from build/layout/core.gds by ``make layout-picture``.

.. image:: core_layout_end.png
   :width: 40%

The refn end of the row: the dummy unit and the first four units.

Verification
------------

``signoff run signoff/agamo.toml`` and ``signoff run signoff/core.toml`` are the sign-off; ``.ci/run`` calls them through ``make test`` on every landing. Only a run whose last line is SIGNOFF PASS is signed off. Planted faults check that the rows can fail: a start-up injector left unconnected (bias_startup), ladder unit 32 drawn at a third of its width in the layout and the schematic (model_dnl_nominal, one model run at tt without mismatch; code 31 spans three units), a bubble filter that repeats its lower pair of taps (encoder_bench) and a tap via left out of the layout (the core's LVS).

Open items
----------

``signoff/pending`` lists what is not met:

* The model's SNDR near Nyquist, a stretch row, is missed at 34.39 dB (ff_hot, mismatch sample 5). No design change has been tried yet; a larger tap capacitor would lower the drag but slow the wake-up, which has 45 ns to spare at ss_cold.
* Two rows of the project's block configuration (``benches/blocks/blocks.toml``, outside CI, schematic) are listed misses: the slice offset sigma of 1.17 mV at ff_hot against its own 1.1 mV line, and the StrongARM offset sigma of 3.04 and 3.09 mV at tt and ss_cold against its own 3 mV line. The converter's threshold and model rows above hold with them.
