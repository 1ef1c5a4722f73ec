Crossing corners
================

The sign-off corners (tt, ss at 1.62 V and -20 C with high resistance and capacitance, and ff at 1.98 V
and 85 C with low resistance and capacitance) pair the slow transistors with the low supply and the fast
ones with the high supply. The specification's ranges of 1.62 to 1.98 V and -20 to 85 C allow other
pairs, and the kit's passives move apart from its transistors. Each block's shortest bench was run once,
outside CI, at three more corners from the configuration ``benches/crossings.toml``.

- ``ff_hot_low`` is ff at 1.62 V and 85 C with low resistance and capacitance. A fast device's larger
  leakage meets the least headroom there, and the preamp's gain is lowest.
- ``ss_cold_rc_low`` is ss at 1.62 V and -20 C with low resistance and capacitance, which sets slow
  transistors against fast passives.
- ``ff_hot_rc_high`` is ff at 1.98 V and 85 C with high resistance and capacitance, which sets fast
  transistors against slow passives.

Slow and cold at 1.62 V with high passives is the sign-off corner ss_cold and is not repeated. The
command, for each corner C, one corner after another::

    signoff sim benches/crossings.toml ladder_dc preamp_gain slice_threshold startup powerdown wake --corner C -j 1 --out build/sim/crossings3/C

All runs are on the schematic, with no mismatch. The power-down and wake benches simulate the converter
with ``circuits/core.sp`` as ``scripts/netlists.py`` types it out, and the start-up bench the bias block
with the same ladder and a row of 63 preamps. The ladder has the pfet switch at refp, the nfet_01v8_lvt
switch at refn and the two rest strings of about 270 kohm, each tap holds two stacked MIM capacitors, and
each preamp load is four res_high_po segments of 20.0 kohm in all, as drawn, over a 45 uA tail. The wake
bench starts from the operating point with pd high, the state that a long power-down leaves, and releases
pd at 100 ns with the input at the centre of code 32. The runs are in ``build/sim/crossings3``, one
folder a corner. The wake, start-up and power-down benches took 79 to 103 s, 25 to 27 s and 23 to 31 s of
ngspice analysis time a corner, 423 s for the nine runs, as ``scripts/cpu_report.py`` reads it from their
logs on a machine shared with other runs. The three block benches log no analysis time, and no corner
took more than 3.5 minutes of wall time.

.. list-table:: Crossing runs (schematic, no mismatch, build/sim/crossings3)
   :header-rows: 1

   * - bench
     - figure
     - limit
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ladder_dc
     - refp switch, refn switch, unit resistance (ohm)
     -
     - 9.91, 8.52, 29.02
     - 15.41, 26.01, 26.62
     - 9.86, 2.98, 38.33
   * - ladder_dc
     - LSB (mV), span (V)
     -
     - 7.344, 0.8148 to 1.2848
     - 7.214, 0.8206 to 1.2823
     - 7.469, 0.8103 to 1.2883
   * - ladder_dc
     - ladder power (mW), reference current with pd high (uA)
     -
     - 0.127, 1.12
     - 0.136, 1.26
     - 0.097, 0.84
   * - ladder_dc
     - tap 32 (V) and spread of the taps (mV) with pd high
     -
     - 1.050, 2.01
     - 1.050, 2.08
     - 1.050, 1.99
   * - preamp_gain
     - gain at the low, mid and high taps
     -
     - 7.19, 7.39, 7.52
     - 7.96, 8.21, 8.37
     - 9.36, 9.62, 9.80
   * - preamp_gain
     - bandwidth at the mid tap (MHz), tail current (uA), tail margin (V)
     -
     - 146, 43.5, 0.182
     - 139, 42.1, 0.127
     - 110, 43.5, 0.184
   * - slice_threshold
     - offset, hysteresis (mV)
     -
     - 0.025, 0
     - 0.025, 0
     - -0.025, 0
   * - startup
     - settle (ns)
     - at most 500
     - 93.6
     - 107.2
     - 86.0
   * - powerdown
     - supply current (uA)
     - at most 10
     - 3.58
     - 2.15
     - 3.64
   * - powerdown
     - reference current into refp, out of refn (uA)
     -
     - 1.03, 1.11
     - 1.19, 1.25
     - 0.73, 0.73
   * - wake
     - settle (ns)
     - at most 500
     - 194.9
     - 119.9
     - 244.9
   * - wake
     - taps at release (V), their spread (mV)
     -
     - 1.050, 1.93
     - 1.050, 2.02
     - 1.050, 1.92
   * - wake
     - tails-on after release (ns), mean and worst tap error there (mV)
     -
     - 38.7, 1.02, 40.96
     - 49.4, 5.38, 32.98
     - 22.7, 0.66, 98.51

Every block works at the three crossings, and every figure that a row of the specification bounds holds.
Of those rows the thinnest margin is the wake-up at ff_hot_rc_high, 244.9 ns against 500 ns, which is
also under the 300 ns that the mismatch rows of ``benches/wake.toml`` allow at ss_cold. The wake time
follows the passives. At ff and 85 C it is 244.9 ns with high resistance and capacitance, two conversions
more than the 194.9 ns with low ones, which ff_hot_low gives here and ff_hot gives on the extracted core
(doc/wake.rst, where ss_cold takes 144.9 ns). Over the same low passives the fast transistors wake more
slowly than the slow ones, 194.9 against 119.9 ns, and in both fast runs the code reads 33 for a few
conversions before it settles at 32.

At every crossing the taps rest at 1.050 V, within about 2 mV of one another, when pd falls. When the
tails turn on, the taps' mean error from the ladder in use is at most 5.4 mV (ss_cold_rc_low). The worst
single tap lies a quarter of the way up the ladder (tap 13 to 15). It is 98.5 mV from its level at
ff_hot_rc_high, where the tails turn on soonest and the ladder's resistance and capacitance are highest.

The preamp's gain is lowest fast and hot at the low supply, 7.19 at the bottom tap, just over the 7 that
the offset budget needs. No row of the specification bounds it, but at 2.7% it is the thinnest margin of
the table. The converter's threshold rows are judged at ff_hot, where the gain is about the same (7.20 at
the bottom tap in ``signoff sim benches/blocks/blocks.toml preamp_gain --corner ff_hot``, run into
``build/sim/crossings3/blocks``). The slice's threshold moves by 0.025 mV, the bench's resolution, across
the crossings.

The refn switch is highest at ss_cold_rc_low, 26.0 ohm against 24.4 ohm at ss_cold. It raises the low end
of the span there by 6.8 mV (0.94 LSB) against the earlier crossing runs without it, and leaves the
linearity alone, since it sits outside the units. At 1.98 V it is under 3 ohm.

Power-down current is highest at ff_hot_rc_high, 3.64 uA, with 3.58 uA fast and hot at the low supply,
against the 10 uA that the specification holds at ff_hot. With pd high the references also feed the rest
strings, 0.84 to 1.26 uA at the operating point. The power-down bench averages its currents 200 to 300 ns
after pd rises, before the ladder has reached its rest, so it reads 0.07 to 0.11 uA less from refp.

No block stopped working or missed a row of the specification, so no crossing was added to a row of the
project's own configuration. Against the earlier crossing runs (``build/sim/crossings2``, 19.3 kohm loads,
no refn switch or rest strings, one MIM capacitor a tap), the refp switch and unit resistances are the
same, the gain is 0.27 to 0.35 higher, start-up settles within 2 ns of its former figure and the
power-down supply current is 1.2 to 1.7 uA lower. The wake figures do not compare, since the former bench
released a power-down of 200 ns after ten conversions at code 5.
