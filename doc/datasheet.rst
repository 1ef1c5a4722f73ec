Agamo: 6-bit 40 MS/s flash ADC for SKY130
==========================================

Agamo is a 6-bit, 40 MS/s flash analog-to-digital converter, delivered as a hard macro for the receive channel of a wearable ultrasound bladder monitor. It converts the echo signal beside the beamforming logic and is powered down between pulse-echo frames. Every code is present at 40 MS/s over process, supply and temperature with offsets untrimmed; the macro has no trim. It uses the kit's 1.8 V devices only.

The input is compared with the 63 taps of a resistor ladder at once. Each tap holds about 8.5 pF of MIM capacitance, two capacitors stacked in one area, which keeps the moving input from dragging it, and feeds a slice of a resistor-loaded preamplifier with a common-centroid nfet_01v8_lvt pair in weak inversion, a StrongARM latch and a NAND SR latch. A bubble-suppressing fat-tree encoder, synthesised to sky130_fd_sc_hd, turns the 63-line thermometer code into the output code. A beta-multiplier reference with a start-up circuit biases the preamplifier tails through a tail line of its own. One pin powers the ladder, the preamplifiers, the bias and the comparator clock down. In power-down both ends of the ladder open, and two strings of about 270 kohm hold it between the references, so every tap rests near mid-scale and the ladder recovers quickly at release.

The core (the ladder and the 63 slices), the bias block and the clock driver are drawn, and every converter figure comes from their extractions. The macro, those three blocks and the routed encoder in one GDS and LEF, is not assembled yet (Open items, below).

Block diagram
-------------

::

    refp -50R- pfet switch (pd) --+   a 270 kohm rest string beside each switch
                                  |  ladder, 64 res_generic_po units, 8.5 pF of stacked MIM at each tap
    refn -50R- nfet switch (pdb) -+
                   tap k --> slice k (k = 1..63): preamp -> StrongARM -> SR latch --> t[k]
                     ^ vin spine                       ^ ck spine                 ^ nbias tail line
    clk --> clock driver (gated by pd)                       bias: beta multiplier, pd-gated start-up
    t[63:1] --> encoder: falling-edge register, bubble suppression, fat tree, rising-edge register --> code[5:0]

The ladder and the 63 slices form the drawn core (``layout/core.tcl``). The encoder is SystemVerilog taken through the kit's stock OpenROAD flow.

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

Every figure comes from ``signoff run`` on signoff/agamo.toml, core.toml, bias.toml and clkdrv.toml as ``.ci/run`` ran them on a fresh clone of commit 94ef992, unless it names another run. The transistor benches simulate the extractions of the drawn core, bias block and clock driver (capacitance only), with the estimated wiring between the blocks and the kit buffers as schematics, and the encoder's gate netlist in Icarus. The model's rows run the real-number model with parameters from block benches on the same extraction. Rows marked with samples hold over five fixed-seed mismatch samples at each corner; the worst is shown.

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
     - 0.457
     - 0.465
     - 0.466
     - 0.434 LSB
   * - largest end-point \|INL\|, 5 samples (model)
     - 1.0 LSB
     - 0.488
     - 0.488
     - 0.482
     - 0.512 LSB
   * - SNDR of a 18.13 MHz full-scale sine, 4096 codes, 5 samples (model, stretch)
     - 35 dB
     - 35.64
     - 35.74
     - 35.56
     - 0.56 dB
   * - largest \|DNL\| without mismatch, the ladder fault's row (model)
     - 0.9 LSB
     - 0.045
     -
     -
     - 0.855 LSB
   * - model against transistors, eight servo levels (model without noise, and extracted)
     - 0.3 LSB
     - 0.063
     -
     -
     - 0.237 LSB
   * - 128-conversion ramp: missing codes, decreases, largest step (extracted)
     - 0, 0, 2
     - 0, 0, 1
     - 0, 0, 1
     - 0, 0, 1
     - 1 code
   * - transistor thresholds: largest \|DNL\|, 5 samples (extracted)
     - 0.9 LSB
     - 0.436
     - 0.457
     - 0.428
     - 0.443 LSB
   * - transistor thresholds: largest end-point \|INL\|, 5 samples (extracted)
     - 1.0 LSB
     - 0.494
     - 0.492
     - 0.500
     - 0.500 LSB
   * - comparator noise, rms, an estimate from .noise (schematic slice, extracted wiring)
     - 0.4 mV
     - 0.114
     - 0.102
     - 0.131
     - 0.269 mV
   * - mid-scale shift under a 50 mV, 10 MHz square supply ripple (extracted)
     - 3.7 mV
     - 0.717
     - 0.717
     - 0.717
     - 2.98 mV
   * - wake-up after pd release, from the settled power-down (extracted)
     - 500 ns
     - 194.9
     - 169.9
     - 194.9
     - 305 ns
   * - bias start-up, tail line loaded as extracted (extracted bias block)
     - 500 ns
     - 108.3
     - 147.9
     - 87.4
     - 352 ns
   * - active power at 40 MS/s, ladder included (extracted)
     - 10 mW
     - 6.902
     -
     -
     - 3.10 mW
   * - analog supply current in power-down (extracted)
     - 10 uA
     -
     -
     - 3.82
     - 6.18 uA
   * - SNDR of a 3.125 MHz full-scale sine, 64 codes (extracted)
     - 35 dB
     - 37.5
     -
     -
     - 2.5 dB
   * - staircase of 64 code centres on the core alone, thermometer errors (extracted)
     - 0
     - 0
     - 0
     - 0
     - met
   * - bias block alone, start-up from a supply ramp and a pd release (extracted)
     - 500 ns
     - 104.2
     - 143.8
     - 83.0
     - 356 ns
   * - clock driver gating errors over 40 periods, the core's ck load (extracted)
     - 0
     - 0
     - 0
     - 0
     - met

Empty cells were not run: the specification holds active power at tt and power-down current at ff_hot, and the 3.125 MHz sine row and the model's DNL without mismatch are the project's own at tt, as is the comparator noise row. The model's near-Nyquist SNDR is a stretch row, met in every run since the second tap capacitor. The transistor figures are noiseless, because ngspice's devices are silent in a transient, and the model's rows hold the comparator's noise as an estimate from .noise (Comparator noise, below). The transistor sine near Nyquist is run outside CI by ``make model-compare``: 34.45, 34.48 and 36.69 dB at tt, ss_cold and ff_hot, 64 codes without mismatch (code of commit 0a77073), against 37.9 dB for an ideal 6-bit quantiser.

The wake-up row starts from the settled power-down, the operating point with pd high, in which both ladder switches are open and the rest strings hold every tap near mid-scale. It is the state after a power-down of a millisecond or more (doc/wake.rst). From a power-down of only 2 us, with the input at the centre of code 5, 32 or 58, every code settled within 205 ns of release at three corners without mismatch (``signoff sim benches/wake.toml wake_code5 wake_code32 wake_code58``, outside CI). Under mismatch at ss_cold the settled power-down woke in 144.9 to 169.9 ns over four samples, and the 2 us power-down at code 32 in 129.9, 529.9, 129.9 and 254.9 ns (doc/wake.rst). A power-down of a few microseconds can therefore wake later than the specification's 500 ns in some mismatch samples, so the wake-up time is shown only after a power-down of a millisecond or more, and power-downs between 2 us and 1 ms were not run.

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

The converter draws 6.902 mW at 40 MS/s at tt and 1.8 V with a full-scale 1 MHz sine, the references' share of the ladder included. Most of it is the 63 preamplifier tails. With pd high and clk running, the analog supply draws 3.82 uA at ff_hot, 85 C, 200 to 300 ns after pd rises, and each reference about 1.05 uA through the rest strings (Integration, below, gives the settled figures). After pd falls, the beta multiplier and the tail line settle within 148 ns at ss_cold, with the tail line loaded as extracted, and the tails are on 33 to 72 ns after release. The ladder then recovers from the tails' kick, and every code is right 170 to 195 ns after release from the settled power-down (Results, above).

Integration
-----------

The figures below come from the runs that each names, on the reduced extractions of the core, the bias block and the clock driver, with the schematics of the wiring outside the core and of the benches' kit buffers, at tt, ss_cold and ff_hot and without mismatch. ``benches/integration.toml`` holds the input and supply benches, outside CI (doc/integration_runs.rst)::

    signoff sim benches/integration.toml input_cap input_cap_kick5 input_cap_kick32 input_cap_kick58 supplies --corner tt,ss_cold,ff_hot -j 2 --out build/dev/integration/runs

Input
~~~~~

vin drives the gates of the 63 preamplifier pairs and the vin spine. Every figure of this datasheet assumes a 50 ohm source, which with the input capacitance gives an RC of about 1.1 ns, and a source of lower impedance can only lessen the kickback below. At tt and ss_cold the capacitance falls towards the top of the range, and at ff_hot it stays near 23 pF, as in the model bench's ac runs (Model parameters).

.. list-table:: Input capacitance at 10 MHz, clk low (ac analysis, every StrongARM in reset) and clk high after a conversion (a 2 mV sine in a transient)
   :header-rows: 1

   * - input at the centre of
     - tt
     - ss_cold
     - ff_hot
   * - code 5 (about 0.854 V)
     - 22.66 / 22.64 pF
     - 21.50 / 21.48 pF
     - 24.05 / 24.04 pF
   * - code 32 (about 1.053 V)
     - 21.43 / 21.41 pF
     - 20.49 / 20.47 pF
     - 22.63 / 22.61 pF
   * - code 58 (about 1.245 V)
     - 16.19 / 16.16 pF
     - 14.83 / 14.82 pF
     - 22.91 / 22.86 pF

Over a conversion the capacitance hardly changes between the two phases, but the StrongARMs' reset, when ck falls, kicks charge back through the pairs into the pin. With vin at DC through 50 ohm the pin moves by up to the peak below and has recovered to within 0.04 to 0.25 mV when clk next rises (benches ``input_cap_kick5``, ``input_cap_kick32`` and ``input_cap_kick58``):

.. list-table:: Kickback at the vin pin through 50 ohm: peak excursion and charge drawn per conversion
   :header-rows: 1

   * - input at the centre of
     - tt
     - ss_cold
     - ff_hot
   * - code 5
     - 28.6 mV, 0.64 pC
     - 19.9 mV, 0.52 pC
     - 35.9 mV, 0.73 pC
   * - code 32
     - 24.4 mV, 0.52 pC
     - 17.3 mV, 0.42 pC
     - 30.8 mV, 0.59 pC
   * - code 58
     - 24.2 mV, 0.50 pC
     - 16.9 mV, 0.38 pC
     - 34.0 mV, 0.64 pC

A driver of higher output impedance, or a filter capacitor at the pin, must settle this kick within the half period before the next rising clk edge.

References and supplies
~~~~~~~~~~~~~~~~~~~~~~~

The references feed the ladder, 0.5 V across about 2.1 kohm with the two 50 ohm sources, and in power-down only the two rest strings. vdda carries the preamplifiers, latches, bias block and clock driver (bench ``supplies``: active at 40 MS/s with a full-scale 1 MHz sine, power-down settled from the operating point with pd high and clk running).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - vdda current, active
     - 3.769 mA
     - 2.828 mA
     - 5.089 mA
   * - current into refp / out of refn, active
     - 234.2 / 232.8 uA
     - 209.7 / 208.6 uA
     - 254.4 / 253.0 uA
   * - active power, vdda and both references
     - 6.90 mW
     - 4.69 mW
     - 10.21 mW
   * - vdda current, settled power-down
     - 0.008 uA
     - 0.003 uA
     - 0.96 uA
   * - vdda current, 200 to 300 ns after pd rises
     - 2.29 uA
     - 1.89 uA
     - 3.83 uA
   * - current into refp / out of refn, power-down
     - 1.02 / 1.02 uA
     - 0.94 / 0.94 uA
     - 1.12 / 1.12 uA

The specification holds active power at tt, where it is met. At ff_hot (1.98 V, 85 C) the converter draws 10.21 mW, over the 10 mW of the tt row. The power-down row (powerdown bench) reads vdda 200 to 300 ns after pd rises, while the current still falls towards its settled value over microseconds. After pd is released the tail line overshoots for about 30 ns, to about 10 mA at tt and 11.9 mA at ff_hot, before it settles (``signoff run signoff/bias.toml``, bias block alone).

The encoder's dvdd current comes from the routed encoder's Liberty power model with its extracted wiring (``make encoder-integration``), not from a transistor run. The thermometer lines toggle about 0.9 times a period for a full-scale input near Nyquist and 0.05 times for a 1 MHz sine. pd gates only the converter's clock, so with clk running in power-down the encoder's clock tree and registers still draw most of their active current. Stopping clk during power-down leaves leakage alone.

.. list-table:: dvdd current of the encoder at 40 MHz (Liberty model)
   :header-rows: 1

   * - Liberty corner
     - full-scale input near Nyquist
     - 1 MHz sine
     - power-down, clk running
     - leakage, clk stopped
   * - tt, 25 C, 1.80 V
     - 446 uA
     - 158 uA
     - 141 uA
     - under 0.01 uA
   * - ss, -40 C, 1.60 V
     - 390 uA
     - 137 uA
     - 122 uA
     - under 0.01 uA
   * - ff, 100 C, 1.95 V
     - 494 uA
     - 179 uA
     - 160 uA
     - 2.7 uA

Every converter bench runs dvdd equal to vdda, 1.62 to 1.98 V. The clk pin drives the clock driver's gate on vdda and the t lines reach the encoder at vdda levels, so dvdd should follow vdda, and other combinations were not simulated. The encoder alone meets its timing down to 1.44 V at -40 C (setup slack 1.13 ns) and 1.40 V at 100 C (2.87 ns), and misses it at 1.40 V and -40 C (-0.74 ns).

Timing at the pins
~~~~~~~~~~~~~~~~~~

.. list-table:: The routed encoder's delays with its extracted wiring and a 5% derate (``make encoder-integration``)
   :header-rows: 1

   * - Liberty corner
     - rising clk to code, earliest to latest
     - pd rising to code 0
   * - tt, 25 C, 1.80 V
     - 1.34 to 1.57 ns
     - 1.68 ns
   * - ss, -40 C, 1.60 V
     - 2.65 to 3.19 ns
     - 3.21 ns
   * - ss, 100 C, 1.60 V
     - 2.54 to 3.08 ns
     - 3.31 ns
   * - ff, -40 C, 1.95 V
     - 0.90 to 1.02 ns
     - 1.12 ns
   * - ff, 100 C, 1.95 V
     - 0.93 to 1.07 ns
     - 1.19 ns

The code of the sample taken at rising clk edge n is therefore valid from 3.2 ns after edge n+1 until 0.90 ns after edge n+2. A receiver that registers code on a rising clk edge needs a hold time under 0.90 ns, and its setup time and wiring must fit in the remaining 21.8 ns.

pd is asynchronous. When it rises, the clock gate forces ck low within the clock driver's delay, the StrongARMs reset, the SR latches keep their last decisions and both encoder registers clear, so a conversion in flight is lost and code reads 0 within the delays above. When pd falls, the bias block starts, the tails turn on and the ladder recovers, and every code loaded from 170 to 195 ns after release is right from the settled power-down (Results). A receiver should discard the codes loaded in the first 500 ns after pd falls, the specification's wake limit, because a power-down of only a few microseconds can take longer (Power and wake-up). A release close to a clk edge only delays the first code, because both registers restart from zero.

Area
~~~~

.. list-table::
   :header-rows: 1

   * - block
     - size
     - area
   * - core (ladder and 63 slices)
     - 1332.88 x 297.27 um
     - 0.3962 mm2
   * - bias block
     - 42.28 x 49.80 um
     - 2106 um2
   * - clock driver
     - 41.80 x 11.90 um
     - 497 um2
   * - encoder, 400 cells and 440 tap cells
     - 1240 x 43.52 um
     - 0.0540 mm2

The macro is not assembled yet. With the encoder's strip under the core's t edge and the bias block and clock driver beside the middle of the row, where the core's ck and nbias spines are fed, its outline would be about 1.34 x 0.40 mm (about 0.54 mm2). That is an estimate from the block sizes above, not a drawn outline.

Real-number model
-----------------

``model/agamo_model.sv`` models the converter for records too long for the transistors. Its parameters come from block simulations of the same corner and mismatch sample, run by the model bench (``benches/model.py``) in every sign-off run:

* The ladder is 64 units of s x 31.3 ohm between the two 50 ohm sources, with the switch resistances r_sw at the refp end and r_swn at the refn end. s, r_sw and r_swn come from the operating point of the core's ladder, and tap k sits at 0.8 V + i (50 ohm + r_swn + k s 31.3 ohm) with i = 0.5 V / (64 s 31.3 ohm + 100 ohm + r_sw + r_swn).
* The input reaches the comparators through the source's 50 ohm into the array's input capacitance C_in at mid-scale, from an ac run of the extracted core with every comparator in reset.
* Comparator k decides at rising clk edge n on v_in(t_n - tau_k) - tap_k(t_n - tau_k) - os_k + h (d_k[n-1] - 1/2) + e_k[n] > 0, where v_in is the vin pin and tap_k(t) holds the taps' drag (below). Its offset os_k is its threshold on the extracted core (the preamp's zero crossing in a slow sweep of vin, plus the latch offset over the preamp gain) less the model's own tap_k, so ladder errors reach the model. The latch offsets come from 63 StrongARM and SR latch cells in a deck of their own, each behind a stand-in for its preamp, with the core's ck wiring. They share the sample's seed but not the devices of the core's latches, so latch k's offset is a draw of the same statistics, not the offset of the core's latch k.
* The hysteresis h comes from one slice, from a slow ramp up and down, and is the same for every comparator.
* The delay tau_k is the slice's delay plus the difference of slice k's lag from slice 32's. The slice's delay is a bisection of the decision on a full-scale sine, timed from the instant at which vin passes the slice's own tap to the clk pin's edge, the mean of rising and falling. It is bisected at the 27 mV/ns of the 18.13 MHz sine and again at the 4.7 mV/ns of the 3.125 MHz sine, and each comparator's delay moves along the line through those two points with the input's slope at its sampling instant, since a preamp that leaves saturation closer to the crossing decides earlier. The timed slice carries the extracted wiring of slice 32's preamp outputs, its ck the other 62 StrongARMs' clocked gates and the core's ck wiring, and its clock passes the kit buffer of the converter benches. The lags come from fast ramps of vin up and down across the extracted core at 27 mV/ns. Each preamp's zero crossing is timed against its own tap's voltage at that instant, so the tap's drag, which the model holds on its own, is not counted as lag, and the mean of the two ramps cancels static offsets. Slice 32 is the reference because the end slices' preamps are saturated when a fast ramp reaches them.
* e_k[n] is a seeded Gaussian draw of the comparator's noise sigma_n (Comparator noise, below), drawn for every decision near its threshold. The agreement bench runs the model without it, since the transistors are silent in transient.
* The moving input drags the taps. While vin is above a tap, that pair's tail follows vin and its gate capacitance pulls the tap. The 8.5 pF tap capacitors and the 2 kohm line return the taps over about 120 ns. The model holds the ladder's first six modes, driven by the share of the input's motion that each pair passes on. The drag above and below a tap, the share's width and the tap capacitance are fitted at every corner and sample to the taps' response to a fast ramp of vin in the threshold sweep.
* The threshold sweep, the latch offsets, the slice timing and the noise bench bias the tails from the bias block and clock through the clock driver, as in the converter.
* The 63 decisions go to the encoder RTL itself, so latency and bubble handling are those of the macro.

Agreement with the transistors: the agreement bench at tt locates eight transition levels (codes 4 to 60) with the servo, 8 updates each, on the model without its noise and on the transistor converter with the extracted core. The largest difference is 0.067 LSB, at code 28 (run above).

The model's sine was compared code by code with the transistor sines of 64 codes at three corners, both without mismatch and the model without its noise (``make model-compare`` on the code of commit 0a77073, doc/model_compare.rst, outside CI). The model's clock rises at the clk pin's edge, behind the kit buffer of the transistor benches, and its input passes 50 ohm into the array's input capacitance, so no shift is fitted:

.. list-table::
   :header-rows: 1

   * - corner
     - sine
     - codes differing (largest difference)
     - transistor SNDR
     - model SNDR
     - shift of the model's clock with the fewest differing codes
   * - tt
     - 3.125 MHz
     - 14 of 64 (1)
     - 37.10 dB
     - 36.55 dB
     - 0.60 ns (2 of 64)
   * - tt
     - 18.125 MHz
     - 57 of 64 (3)
     - 34.45 dB
     - 35.30 dB
     - 0.56 ns (22 of 64)
   * - ss_cold
     - 3.125 MHz
     - 17 of 64 (1)
     - 36.42 dB
     - 37.02 dB
     - 0.92 ns (5 of 64)
   * - ss_cold
     - 18.125 MHz
     - 57 of 64 (4)
     - 34.48 dB
     - 39.32 dB
     - 1.08 ns (24 of 64)
   * - ff_hot
     - 3.125 MHz
     - 7 of 64 (1)
     - 37.16 dB
     - 36.13 dB
     - 0.32 ns (1 of 64)
   * - ff_hot
     - 18.125 MHz
     - 54 of 64 (3)
     - 36.69 dB
     - 36.96 dB
     - 0.56 ns (20 of 64)

The model's SNDR over those 64 codes is within 1.1 dB of the transistors' at 3.125 MHz, and near Nyquist within 0.9 dB at tt and ff_hot and 4.8 dB above them at ss_cold. Near Nyquist the model still decides 0.56 to 1.08 ns too early: its clock must be moved that much later for its codes to meet the transistors'. The bisection of the aperture on the converter itself (``signoff sim signoff/agamo.toml aperture --corner tt`` on the code of commit 951776d, before the second tap capacitor) gave slice 32 deciding on the vin pin as it was 1.13 ns before the clk pin's edge at 18.125 MHz and 1.36 ns at 3.125 MHz, against 1.41 and 1.60 ns for the model's timed slice, and the pin lagging the source by 1.17 ns there against the model's 1.06 ns. The rest of the shift is not found (doc/failures.rst).

Aperture delay, from the clk pin's edge to the instant at which the transistors sample the vin pin, taken as slice 32's sampling instant in the model at the shift with the fewest differing codes (negative: before the edge):

.. list-table::
   :header-rows: 1

   * - sine
     - tt
     - ss_cold
     - ff_hot
   * - 3.125 MHz
     - -1.03 ns
     - -0.90 ns
     - -1.00 ns
   * - 18.125 MHz
     - -0.89 ns
     - -0.44 ns
     - -0.63 ns

The model's SNDR near Nyquist over five samples at three corners is 35.51 to 35.97 dB, over the specification's 35 dB stretch row in every run (the run above). The taps' drag by the moving input costs the model 1.29, 0.41 and 1.36 dB there at tt, ss_cold and ff_hot without mismatch (``make model-compare`` on the code of commit 0a77073, drags set to zero: 37.42, 36.66 and 37.43 dB against 36.13, 36.25 and 36.07 dB with them), against 2.5 to 3.1 dB before the second tap capacitor (the same comparison on the code of commit 951776d). The transistor sines of 64 codes near Nyquist without mismatch gave 34.45, 34.48 and 36.69 dB in the same run, against 35.14, 36.63 and 35.01 dB at commit 951776d. The specification holds the near-Nyquist SNDR on the model over 4096 codes, and these 64-code transistor runs serve the comparison with the model. The fall at tt and ss_cold, where the model's 64-code SNDR did not fall, was not traced.

Comparator noise
----------------

ngspice's devices are silent in a transient, so every transistor figure above (ramp, ripple, wake, the 3.125 MHz sine and the transistor thresholds) is noiseless. The comparator's noise is an estimate from .noise (``benches/noise.py`` with ``benches/blocks/slice_noise.sp``, row comparator_noise of the run above, schematic slice with the extracted output wiring). The preamp of slice 32 sits on tap 32 of the schematic ladder with all 63 tap capacitors, biased by the bias block, with the extracted wiring on its outputs and its StrongARM in reset as the load. Its output noise is referred to the input by its gain and integrated from 10 kHz up, since slower noise stays still over a record of 4096 conversions. The StrongARM's share is estimated from .noise at the start of its evaluation (ck high, outputs and pair drains at vdda): its input density, integrated up to 1/(2 t_int), the noise bandwidth of an integration over t_int, where t_int runs from ck's rise until an output has fallen by a pfet threshold (at most half the supply) in a short transient of the same latch, and divided by the preamp's gain. The 50 ohm input and reference resistors are the bench's and are left out of the sum.

.. list-table::
   :header-rows: 1

   * - corner
     - sigma_n (rms)
     - preamp
     - StrongARM
     - preamp gain, noise bandwidth
     - density at the pair
     - pair, loads, ladder, tail (rms)
   * - tt
     - 0.116 mV
     - 0.112 mV
     - 0.027 mV
     - 9.33, 131 MHz
     - 9.8 nV/sqrt(Hz)
     - 0.108, 0.028, 0.011, 0.003 mV
   * - ss_cold
     - 0.103 mV
     - 0.100 mV
     - 0.025 mV
     - 8.55, 112 MHz
     - 9.5 nV/sqrt(Hz)
     - 0.096, 0.027, 0.010, 0.002 mV
   * - ff_hot
     - 0.133 mV
     - 0.128 mV
     - 0.035 mV
     - 9.89, 155 MHz
     - 10.3 nV/sqrt(Hz)
     - 0.124, 0.029, 0.013, 0.003 mV

The pair runs 24 uA a side at tt with a gm of 0.54 mS, in moderate inversion, and the kit's channel-noise model gives each finger about 1.7 times 2qI, which together give its 9.5 to 10.3 nV/sqrt(Hz). sigma_n is 0.014 to 0.018 LSB. The real-number model draws it in every decision near a threshold, so the model's rows (missing codes, DNL, INL and SNDR) hold it; the agreement bench runs the model without it.

Characterisation
----------------

Comparator thresholds
~~~~~~~~~~~~~~~~~~~~~

The model bench (``benches/model.py``) finds the 63 thresholds of one mismatch sample on the extracted core, biased by the bias block with the clock driver holding every comparator in reset. A slow transient ramp of vin up and down across the ladder (0.2 mV/ns) gives each preamp's crossing, and a bisection of short transients of 63 StrongARM and SR latch cells (four steps over 16 mV either way) gives each latch's offset, referred to the input by that preamp's gain. Offsets are measured against the taps that the ladder's resistance scale and switch resistance give. Five fixed-seed samples at each corner (rows thresholds_missing_codes, thresholds_dnl and thresholds_inl of the run above):

.. list-table::
   :header-rows: 1

   * - corner
     - input-referred offset sigma, per sample
     - pooled sigma
     - worst offset of any slice
     - latch offset sigma (at the latch)
     - lowest preamp gain
   * - tt
     - 0.881 to 1.148 mV
     - 1.01 mV
     - 3.34 mV
     - 2.63 to 3.46 mV
     - 8.82
   * - ss_cold
     - 0.869 to 1.152 mV
     - 1.01 mV
     - 3.32 mV
     - 2.60 to 3.50 mV
     - 7.93
   * - ff_hot
     - 0.890 to 1.149 mV
     - 1.01 mV
     - 3.35 mV
     - 2.80 to 3.61 mV
     - 9.51

The pooled sigma is the root mean square of the five samples' sigmas.

Model parameters
~~~~~~~~~~~~~~~~

Parameters found by the model bench in the run above, ranges over the five samples of each corner. Delays are counted from the clk pin's edge.

.. list-table::
   :header-rows: 1

   * - corner
     - resistance scale s, refp switch r_sw, refn switch r_swn
     - slice delay at 27 mV/ns, rising / falling
     - slice delay at 4.7 mV/ns
     - spread of the 63 lags
     - delays tau_k at 27 mV/ns
     - hysteresis
     - drag above / below a tap
     - tap capacitance, share width (misfit)
     - input capacitance at 1.05 V
     - best-straight-line INL
     - SFDR
   * - tt
     - 1.000 to 1.014, 12.0 ohm, 4.3 ohm
     - 1.31 to 1.44 / 1.36 to 1.44 ns
     - 1.56 to 1.63 ns
     - 198 to 207 ps
     - 1.30 to 1.54 ns
     - 0.007 to 0.21 mV
     - 0.026 / 0.006
     - 8.8 to 8.9 pF, 35 to 40 mV (0.50 to 0.52 mV)
     - 21.2 to 21.6 pF
     - 0.33 to 0.35 LSB
     - 41.9 to 44.1 dB
   * - ss_cold
     - 1.112 to 1.127, 15.3 ohm, 24.9 to 25.3 ohm
     - 1.34 to 1.49 / 1.42 to 1.50 ns
     - 1.69 to 1.78 ns
     - 168 to 180 ps
     - 1.33 to 1.56 ns
     - 0.010 to 0.011 mV
     - 0.021 / 0.005
     - 9.8 to 9.9 pF, 25 to 30 mV (0.44 to 0.46 mV)
     - 20.3 to 20.7 pF
     - 0.32 to 0.36 LSB
     - 41.6 to 43.2 dB
   * - ff_hot
     - 0.918 to 0.931, 9.9 ohm, 3.0 ohm
     - 1.08 to 1.20 / 1.12 to 1.20 ns
     - 1.26 to 1.30 ns
     - 149 to 168 ps
     - 1.08 to 1.28 ns
     - 0.006 to 0.007 mV
     - 0.031 to 0.032 / 0.007 to 0.009
     - 7.8 to 7.9 pF, 55 mV (0.55 to 0.56 mV)
     - 22.4 to 22.8 pF
     - 0.34 to 0.39 LSB
     - 41.6 to 44.5 dB

The clk pin's edge lags the clock source by the kit buffer's 99 to 106 ps at tt, 146 to 155 ps at ss_cold and 77 to 82 ps at ff_hot. The end slices, whose preamps leave saturation as the fast ramps pass their taps, make up the rest of the spread. The hysteresis is at most about one step of the slice's slow ramp (0.2 mV) at every corner, so the ramp resolves none. The input capacitance is 20.2 to 23.1 pF at 0.812 V and 13.0 to 27.8 pF at 1.288 V, where it follows the offsets of the slices whose taps lie near the input.

Supply ripple
~~~~~~~~~~~~~

The ripple figure is the largest distance of the four phase levels from the level located without ripple, over supply edges 0.5, 1, 2, 4 and 12 ns ahead of a sampling edge at the clk pin (``signoff sim signoff/agamo.toml ripple --corner tt,ss_cold,ff_hot``, extracted core; each search's levels move last by 0.032 LSB, 0.24 mV).

.. list-table::
   :header-rows: 1

   * - corner
     - 0.5 ns
     - 1 ns
     - 2 ns
     - 4 ns
     - 12 ns
     - CPU, reference and rippled runs
   * - tt
     - 0.568 mV
     - 0.717 mV
     - 0.235 mV
     - 0.235 mV
     - 0.235 mV
     - 1.80 + 6.34 min
   * - ss_cold
     - 0.717 mV
     - 0.717 mV
     - 0.717 mV
     - 0.235 mV
     - 0.235 mV
     - 1.86 + 6.31 min
   * - ff_hot
     - 0.717 mV
     - 0.717 mV
     - 0.717 mV
     - 0.235 mV
     - 0.235 mV
     - 1.86 + 6.46 min

Transition levels on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Eight levels located by the servo at tt on the extracted core (``signoff sim signoff/agamo.toml servo_levels --corner tt``, the bench of ``make servo-levels``). The end-point LSB between codes 4 and 60 is 7.400 mV and the largest end-point INL of the eight is +0.016 LSB at code 36. The run took 11.05 CPU minutes; it is outside CI.

.. list-table::
   :header-rows: 1

   * - code
     - 4
     - 12
     - 20
     - 28
     - 36
     - 44
     - 52
     - 60
   * - level (V)
     - 0.84148
     - 0.90068
     - 0.95992
     - 1.01914
     - 1.07839
     - 1.13747
     - 1.19670
     - 1.25587

Preamplifier gain and bandwidth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff sim benches/blocks/blocks.toml preamp_gain --corner tt,ss_cold,ff_hot`` (benches/blocks/preamp_gain.sp, schematic, run into build/sim/crossings3/blocks), with the StrongARM as load and the tail mirrored from a bench 100 uA into the W 40 L 1 diode. Each load is four res_high_po segments in series as drawn, 20.0 kohm with their end terms.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at tap 0.812 / 1.05 / 1.288 V
     - -3 dB bandwidth
     - tail current
   * - tt
     - 8.82 / 9.07 / 9.25
     - 122 MHz
     - 42.9 uA
   * - ss_cold
     - 10.30 / 10.59 / 10.75
     - 102 MHz
     - 42.1 uA
   * - ff_hot
     - 7.20 / 7.40 / 7.56
     - 153 MHz
     - 43.5 uA

Slice
~~~~~

From ``signoff sim benches/blocks/blocks.toml slice_tran slice_threshold slice_delay --corner tt,ss_cold,ff_hot`` (schematic). The delay is from the clock edge to the SR latch output at small and large overdrive (slice_tran), and from the input's crossing of the tap to the output's change for a sine of 27 mV/ns (slice_delay).

.. list-table::
   :header-rows: 1

   * - corner
     - decision errors, late-step errors
     - clock to output, small / large overdrive
     - threshold offset, hysteresis
     - delay at 27 mV/ns rising / falling
     - slice power
   * - tt
     - 0, 0
     - 1.13 / 1.02 ns
     - 0.025 mV, 0
     - 1.27 / 1.33 ns
     - 89 uW
   * - ss_cold
     - 0, 0
     - 1.63 / 1.47 ns
     - -0.025 mV, 0
     - 1.29 / 1.38 ns
     - 77 uW
   * - ff_hot
     - 0, 0
     - 0.92 / 0.80 ns
     - 0.025 mV, 0
     - 1.17 / 1.23 ns
     - 101 uW

The block configuration's mismatch rows, eight fixed-seed samples (``signoff sim benches/blocks/blocks.toml slice_offset strongarm_offset --corner tt,ss_cold,ff_hot --samples 8``, schematic): input-referred slice offset sigma 1.07, 1.08 and 1.17 mV against the row's own 1.1 mV line, and StrongARM with SR latch offset sigma 3.04, 3.09 and 2.89 mV against its own 3 mV line, at tt, ss_cold and ff_hot. Both misses are listed in signoff/pending (see doc/failures.rst); the converter's threshold rows above hold.

Ladder
~~~~~~

From ``signoff sim benches/blocks/blocks.toml ladder_dc --corner tt,ss_cold,ff_hot`` (schematic, operating point). With pd high both switches open and the references drive only the two rest strings, which hold tap 32 at 1.050 V with the 63 taps spread over 2.0 to 2.1 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - refp switch
     - refn switch
     - unit
     - LSB
     - span
     - ladder power
     - reference current with pd high
   * - tt
     - 12.0 ohm
     - 4.3 ohm
     - 31.6 ohm
     - 7.388 mV
     - 0.8127 to 1.2855 V
     - 0.117 mW
     - 1.02 uA
   * - ss_cold
     - 15.3 ohm
     - 24.4 ohm
     - 35.2 ohm
     - 7.356 mV
     - 0.8156 to 1.2863 V
     - 0.105 mW
     - 0.94 uA
   * - ff_hot
     - 9.9 ohm
     - 3.0 ohm
     - 29.0 ohm
     - 7.365 mV
     - 0.8135 to 1.2848 V
     - 0.127 mW
     - 1.12 uA

The refn switch narrows the span by 1.0, 5.0 and 0.8 mV at its low end against the ladder without it (0.8117, 0.8106 and 0.8127 V), which is 0.13 to 0.68 LSB of offset and no change of linearity, since the switch sits outside the units.

doc/crossings.rst gives the blocks at three more corners that the specification's ranges allow (fast and hot at 1.62 V, and the passives against the transistors).

Drawn core
~~~~~~~~~~

The core's extraction holds 29,652 fF of wiring capacitance (figure core.wiring_fF of ``signoff run signoff/core.toml``). Summed from the capacitors of Magic's extraction (build/extracted/core.spice), against the estimates that circuits/wires.sp held before the core was drawn:

.. list-table::
   :header-rows: 1

   * - net
     - extracted
     - former estimate
   * - vin
     - 2356 fF
     - 100 fF
   * - ck
     - 864 fF
     - 120 fF
   * - nbias
     - 494 fF
     - 100 fF
   * - each ladder tap (besides its two capacitors)
     - 346 to 349 fF
     - none
   * - each preamp output
     - 37 to 38 fF
     - none
   * - each t[k] inside the core
     - 12.1 fF
     - 15 fF (now for the wire to the encoder alone)

Magic's extraction holds 2,243 transistor fingers, 318 of them shorted dummies, and 18 shorted dummy resistors. ``scripts/reduce_extraction.py`` merges the parallel fingers into one instance each (``m`` and ``mult``, so the kit's mismatch scales as for the fingers) and drops the shorted dummies, which leaves 1,390 transistors and every capacitor and net. The schematic has 1,768 transistors, because it gives each of the pair's four fingers a side an instance of its own; with those fingers merged too it has the same 1,390. signoff matches the reduced netlist with the schematic and holds its capacitance to Magic's. The ramp took 881 against 1,245 s of analysis at tt with it, with the same codes (doc/failures.rst).

Encoder
-------

The encoder registers the 63 thermometer lines on the falling clk edge, suppresses any lone bubble by a three-input majority, finds the one transition, encodes it through a fat OR tree and registers the code on the rising edge. pd clears both registers asynchronously, because the clock may be stopped between frames.

It is synthesised to sky130_fd_sc_hd and placed and routed by the kit's stock OpenROAD flow (``make encoder-flow``), as a strip of 1240 x 43.52 um to lie under the core's row, with 400 cells besides the 440 tap cells and the fill, 69 of them flip-flops. Its 63 thermometer pins lie on the top edge at the core's 19.2 um pitch and in its order, each under its t output (``flow/encoder/io.tcl``), and clk, pd and code[5:0] on the bottom edge. The supply is met1 rails under metal4 straps across the strip at a 27.14 um pitch, which carry its supply pins (``flow/encoder/pdn.tcl``), since the kit platform's metal5 straps need more height than the strip has. The routed design is timed one corner at a time with a 5% derate, at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, against a 25 ns clock, thermometer lines arriving 0.5 to 3.0 ns after the rising edge and the code read 5 ns before the next one.

.. list-table::
   :header-rows: 1

   * - corner
     - setup slack
     - hold slack
   * - slow (ss, 100 C, 1.60 V, maximum RC)
     - 3.493 ns
     - 1.987 ns
   * - fast (ff, -40 C, 1.95 V, minimum RC)
     - 4.392 ns
     - 0.349 ns

Slacks of the flow bench in the CI run above, on the routed gate netlist with its extracted wiring RC. The worst setup path is pd to the clear pins of the registers, bounded at 5 ns; the worst hold paths are the code outputs. The routed encoder has no routing, DRC or antenna violation.

The same RTL runs inside the model, and its gate netlist runs in every transistor bench through ngspice's d_cosim.

Layout
------

The core (the ladder and the 63 slices) is drawn by ``layout/core.tcl`` in Magic from the kit's device generators as one row of 63 units, each a slice with the ladder unit of its tap, with a dummy unit at each end. Each unit carries its tap's capacitors above the ladder: a MIM capacitor on metal3 (16 x 155 um) and a second on metal4 stacked over it (11 x 155 um), whose top plate reaches vssa beyond the top edge. The refn end holds the nfet switch with its gate inverter and one rest string, and the refp end holds the 64th unit, the pfet switch and the other rest string; pd runs along the top edge from its pin at the refp end to the inverter. The bounding box is 1332.88 x 297.27 um (3.9623e5 um2, figure core.area_um2). The vin spine (metal4, 8 um) and the ck spine (metal5, 6 um) are fed at the middle of the row, 3.5 and 2.9 ohm typical to the farthest slice (layout/spines.md). The t[k] outputs leave at one long edge at the 19.2 um unit pitch. The core passes the kit's DRC and matches its schematic in LVS (``signoff run signoff/core.toml``), and every transistor figure above comes from its extraction (capacitance only), except the bias start-up, which runs the schematic ladder and preamps with the tail line loaded as extracted.

.. image:: core_layout.png
   :width: 100%

The whole row, drawn from build/layout/core.gds by ``make layout-picture``.

.. image:: core_layout_end.png
   :width: 40%

The refn end of the row: the refn switch with its gate inverter and rest string, the dummy unit and the first two units.

The bias block (``layout/bias.tcl``, 42.28 x 49.80 um, 2105.5 um2) holds mn1 and mn2 as ten units of two 24 um fingers in the order k k a k k k k a k k (a for mn1, k for mn2), so both share one centroid, since the unit current moves almost one for one with their ratio. mp1, mp2 and the five tail-line legs lie in one pfet row in the order c c mp1 c mp2 c c (c for a leg), the beta multiplier's resistor between two dummy bars, and the start-up, the pd inverter and the clamps below. Every dummy has all its terminals on one rail. vdda and vssa are metal4 rails along the top and bottom edges, pd a metal2 pin on the left edge and nbias a metal3 pin on the right edge (layout/bias.md).

The clock driver (``layout/clkdrv.tcl``, 41.80 x 11.90 um, 497.4 um2) is one row: the pd inverter, the NAND gate and the three taper stages. The last stage's 54 pfet and 50 nfet fingers run along the ck plate, and ck leaves on metal5 at the right edge. vdda and vssa are straps of metal3 and metal4 over the whole width, 4.05 and 2.30 um wide, sized for a 34.5 mA peak (vssa, ff_hot) with at most 9.7 mV of drop (layout/clkdrv.md). Into the core's ck load the extracted driver gives ck edges of 110 and 95 ps (rise and fall) at tt, 155 and 113 ps at ss_cold and 157 and 87 ps at ff_hot, and a clk-to-ck delay of 369, 526 and 337 ps rising, against 306, 428 and 292 ps for the schematic (``benches/gating.sp`` with a 10 ps step, run outside the sign-off).

Both blocks pass the kit's DRC, match their schematics in LVS and hold their rows alone in ``signoff run signoff/bias.toml`` and ``signoff run signoff/clkdrv.toml``, and every converter bench simulates their extractions, reduced like the core's (16 transistors in the bias block, 12 in the clock driver).

.. image:: bias_layout.png
   :width: 45%

.. image:: clkdrv_layout.png
   :width: 60%

The bias block and the clock driver, drawn from build/layout by ``make layout-picture``.

Verification
------------

``signoff run`` on signoff/agamo.toml, core.toml, bias.toml and clkdrv.toml is the sign-off; ``.ci/run`` calls the four at once through ``make test`` on every landing. Only a run whose last line is SIGNOFF PASS is signed off. Planted faults check that the rows can fail: a start-up injector left unconnected (bias_startup), ladder unit 32 drawn at a third of its width in the layout and the schematic (model_dnl_nominal, one model run at tt without mismatch; code 31 spans three units), a bubble filter that repeats its lower pair of taps (encoder_bench), and a via left out of each drawn block, a tap's in the core, one at the beta multiplier's resistor in the bias block and one at the clock driver's last stage (each block's LVS). The model's own terms each have a unit test that fails on a copy of the model without the term (``tests/test_model.py`` and ``tests/test_hysteresis.py``).

Open items
----------

``signoff/pending`` lists every row and part that is not met or not built yet:

* From a power-down of only 2 us at ss_cold, with the input at the nominal centre of code 32, mismatch sample 2 settled 529.9 ns after release and sample 4 254.9 ns, because the taps still sit about 10 mV above their rest then (doc/wake.rst). The wake row, which starts from the settled power-down, holds under the same samples. It is a listed miss of the project's configuration benches/wake.toml, outside CI (wake:spec:wake_code32_mismatch).
* The macro is not assembled: no GDS or LEF holds the core, the bias block, the clock driver and the routed encoder together, and its configuration with the locked row macro_codes is not built (macro).
* Two rows of the project's block configuration (benches/blocks/blocks.toml, outside CI, schematic) are listed misses: the slice offset sigma of 1.17 mV at ff_hot against its own 1.1 mV line, and the StrongARM offset sigma of 3.04 and 3.09 mV at tt and ss_cold against its own 3 mV line (agamo_blocks:spec:slice_offset_sigma, agamo_blocks:spec:strongarm_offset_sigma). The converter's threshold and model rows hold with them.
