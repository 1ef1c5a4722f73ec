Integration benches
===================

The input pin drives the gates of 63 preamplifier pairs, and every clock edge kicks charge back into it
through the pairs. The references feed the ladder, about 0.5 V across 64 units of 31.3 ohm, and in
power-down only the two rest strings. The configuration ``benches/integration.toml`` holds the benches
that give an integrator these loads, at the sign-off corners tt, ss_cold and ff_hot of the datasheet and
without mismatch. It runs outside CI::

    signoff sim benches/integration.toml input_cap input_cap_kick5 input_cap_kick32 input_cap_kick58 supplies --corner tt,ss_cold,ff_hot -j 2 --out build/dev/integration/runs

The figures are from that run, on the netlists of commit aa32089, unless they name a copy of a bench.
signoff simulated the reduced extractions of the core, the bias block and the clock driver
(``build/reduced/core.spice``, ``bias.spice`` and ``clkdrv.spice``, one ``[[cell]]`` entry each in the
configuration) and the schematics of the wiring outside the core, the kit buffers and the copy of the
ladder. The references are 1.3 V and 0.8 V, and the input and each reference have a 50 ohm source, as in
every converter bench.

Input capacitance
-----------------

The bench ``input_cap`` (``benches/input_cap.sp``, figures by ``benches/input_cap.py ac``) runs the
converter without the encoder (``benches/converter_core.sp``) with pd low and clk at its dc level, low,
so every StrongARM is in reset. The input sits at the centre of code 5, 32 or 58 as that corner's ladder
places it, read from a copy of the ladder on its own 50 ohm sources (``benches/copy_ladder.sp``).
An ac run at 10 MHz, the model bench's frequency, gives the pin's voltage from a 1 V source through
50 ohm, and ``agamo_measure/input.py`` turns it into a capacitance.

With clk held high the operating point converges, but every StrongARM sits at its balance point (both
outputs near 0.77 V at tt) and every SR latch output near 1.7 V, which is no latched state. Nodesets on
the StrongARM outputs made no difference, and ngspice's transient operating point (optran) left the bias
block and the ladder far from settled after 20 ns. The latched figure is therefore measured in the
kickback benches below. There the clock stays high after its rise at 645 ns, so every slice holds that
conversion latched, and a 2 mV 10 MHz sine is added to the source from 700 ns. The pin's response is
fitted over 800 to 1000 ns on the run's own time points and goes through the same
``input_capacitance``. A copy of ``input_cap_kick32`` at tt with the clock ending low gave 21.430 pF
this way, against 21.428 pF from the ac run.

.. list-table:: Input capacitance at 10 MHz (build/dev/integration/runs)
   :header-rows: 1

   * - code
     - corner
     - input (V)
     - clk low, ac (pF)
     - clk high, latched (pF)
   * - 5
     - tt
     - 0.8533
     - 22.66
     - 22.64
   * - 5
     - ss_cold
     - 0.8560
     - 21.50
     - 21.48
   * - 5
     - ff_hot
     - 0.8540
     - 24.05
     - 24.04
   * - 32
     - tt
     - 1.0528
     - 21.43
     - 21.41
   * - 32
     - ss_cold
     - 1.0546
     - 20.49
     - 20.47
   * - 32
     - ff_hot
     - 1.0528
     - 22.63
     - 22.61
   * - 58
     - tt
     - 1.2449
     - 16.19
     - 16.16
   * - 58
     - ss_cold
     - 1.2459
     - 14.83
     - 14.82
   * - 58
     - ff_hot
     - 1.2443
     - 22.91
     - 22.86

The latched phase loads the input within 0.3% of the reset phase. The capacitance falls towards the top
of the range at tt and ss_cold, to 14.8 pF at code 58, and stays above 22.6 pF over the range at ff_hot.

Kickback
--------

The benches ``input_cap_kick5``, ``input_cap_kick32`` and ``input_cap_kick58``
(``benches/input_cap_kick5.sp`` and its two twins, which share ``benches/input_cap_kick.sp``, figures by
``benches/input_cap.py kick CODE``) start at the operating point with pd high, the state after a long
power-down, and release pd at 100 ns. The input source holds the centre of the code through 50 ohm and
the clock runs at 40 MHz, rising at 20 ns and every 25 ns after. Eight conversions are measured after the
wake, from 444 to 644 ns, each from 1 ns before the clock source rises. The post script fails the run
unless every measured conversion and the held one read the code with every slice output at a rail.

.. list-table:: Figures of the kickback benches
   :header-rows: 1

   * - figure
     - definition
   * - kick (mV)
     - the largest difference between the pin and the source within a conversion, over the eight
   * - edge error (mV)
     - the difference between the pin and the source as the clk pin rises through dvdd/2, the largest of the eight
   * - charge (pC)
     - the integral of the source current while it flows into the pin, over one conversion, mean of the eight

.. list-table:: Kickback through a 50 ohm source at 40 MS/s (build/dev/integration/runs)
   :header-rows: 1

   * - code
     - corner
     - kick (mV)
     - edge error (mV)
     - charge (pC)
   * - 5
     - tt
     - 28.60
     - 0.119
     - 0.635
   * - 5
     - ss_cold
     - 19.92
     - 0.145
     - 0.517
   * - 5
     - ff_hot
     - 35.94
     - 0.102
     - 0.729
   * - 32
     - tt
     - 24.38
     - 0.083
     - 0.518
   * - 32
     - ss_cold
     - 17.26
     - 0.095
     - 0.424
   * - 32
     - ff_hot
     - 30.76
     - 0.081
     - 0.594
   * - 58
     - tt
     - 24.18
     - 0.061
     - 0.496
   * - 58
     - ss_cold
     - 16.85
     - 0.043
     - 0.381
   * - 58
     - ff_hot
     - 33.96
     - 0.251
     - 0.644

When ck rises and the StrongARMs evaluate, the pin dips by 3.9 to 10.7 mV. When ck falls and they
reset, the pin rises by 16.8 to 35.9 mV, the kick in the table. Through 50 ohm the pin is back within
0.26 mV (0.03 LSB) of the source when clk next rises, so the slices decide on a settled input. About the
same charge flows back out of the pin in each conversion, and the net stays under 7 fC. A driver with
more output impedance than 50 ohm sees a larger and slower kick, and must settle it within the 12.5 ns
between the falling and the rising edge.

A copy of ``input_cap_kick32`` at tt with a maximum step of 100 ps (``tran 25p 1000n 0 100p``) gave
24.39 mV, 0.089 mV, 0.512 pC and 21.400 pF latched, against 24.38 mV, 0.083 mV, 0.518 pC and 21.407 pF
with 1 ns. It took 235.1 s of analysis against 63.2 s.

Supply and reference currents
-----------------------------

The bench ``supplies`` (``benches/supplies.sp``) runs the converter with the encoder in Icarus
(``benches/converter.sp``), as the sign-off power bench does, so dvdd carries no encoder current and is
left out. It starts at the operating point with pd high and the clock running from 20 ns, releases pd
at 300 ns, converts one period of a full-scale 1 MHz sine (1.05 V and 0.238 V amplitude) from 645 to
1645 ns and raises pd at 1650 ns. The input rests at 1.05 V before and after the sine, because a sine
left running moved up to 4 uA in and out of vdda in power-down at tt. The currents are averages over
three windows:

* settled power-down, 120 to 295 ns. The operating point can leave an SR latch between its levels
  (slice 49 at ff_hot, 44.9 uA from vdda) until the first clock edges resolve it, so the window starts
  after four of them.
* active, 645 to 1645 ns, the 40 conversions of the sine.
* after power-down, 200 to 300 ns after pd rises, the window of ``benches/powerdown.sp``.

Active power is the power that the three sources deliver (vdda, and refp and refn through their 50 ohm),
as the sign-off power bench defines it. Reference current is the current into refp and out of refn.

.. list-table:: Supply and reference currents (build/dev/integration/runs)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - vdda current, active (mA)
     - 3.769
     - 2.828
     - 5.089
   * - refp current, active (uA)
     - 234.2
     - 209.7
     - 254.4
   * - refn current, active (uA)
     - 232.8
     - 208.6
     - 253.0
   * - active power, references included (mW)
     - 6.902
     - 4.687
     - 10.21
   * - vdda current, settled power-down (uA)
     - 0.0081
     - 0.0029
     - 0.961
   * - refp current, settled power-down (uA)
     - 1.018
     - 0.944
     - 1.117
   * - refn current, settled power-down (uA)
     - 1.018
     - 0.944
     - 1.117
   * - vdda current, 200 to 300 ns after pd (uA)
     - 2.294
     - 1.891
     - 3.831
   * - refp current, 200 to 300 ns after pd (uA)
     - 0.943
     - 0.848
     - 1.040
   * - refn current, 200 to 300 ns after pd (uA)
     - 0.969
     - 0.857
     - 1.111

The active power is held by the specification at tt only. At ff_hot and 1.98 V it is 10.21 mW. The
refp and refn currents differ by 1.1 to 1.4 uA in the active window, which these runs do not resolve.

After pd rises, the currents approach their settled values slowly. A copy of the bench at tt that runs
on to 3 us after pd rises (``tran 250p 4650n 0 1n``, 318.2 s of analysis) read these averages over 100 ns:

.. list-table:: Currents after pd rises at tt, copy of the supplies bench
   :header-rows: 1

   * - from pd rising
     - vdda (uA)
     - refp (uA)
     - refn (uA)
   * - 0.2 us
     - 2.298
     - 0.943
     - 0.969
   * - 0.5 us
     - 1.029
     - 0.984
     - 1.043
   * - 1 us
     - 0.529
     - 0.987
     - 1.049
   * - 2 us
     - 0.262
     - 0.986
     - 1.049
   * - 2.9 us
     - 0.176
     - 0.986
     - 1.049
   * - settled
     - 0.0081
     - 1.018
     - 1.018

The reference currents follow the floating ladder, which reaches its rest only after a millisecond or
more (doc/wake.rst). The source of the slow fall in the vdda current was not traced. The sign-off row
powerdown_current reads the same window after four conversions (``benches/powerdown.sp``), so its figure
holds part of this fall.

Run time
--------

The CPU time is ngspice's analysis time in each run's log (``scripts/cpu_report.py
build/dev/integration/runs``), 20.6 minutes for the 15 runs. Each ``signoff sim`` also extracts the core,
the bias block and the clock driver and compares them with their schematics first, one to two minutes
that the table leaves out.

.. list-table:: Analysis time of each run (s)
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - input_cap
     - 8.2
     - 8.0
     - 5.2
   * - input_cap_kick5
     - 76.2
     - 81.4
     - 58.5
   * - input_cap_kick32
     - 63.2
     - 73.8
     - 77.7
   * - input_cap_kick58
     - 84.1
     - 79.2
     - 82.9
   * - supplies
     - 185.0
     - 172.9
     - 181.5
