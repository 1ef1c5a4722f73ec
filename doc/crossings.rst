Crossing corners
================

The sign-off corners (tt; ss at 1.62 V and -20 C with high resistance and capacitance; ff at 1.98 V and
85 C with low resistance and capacitance) pair the slow transistors with the low supply and the fast ones
with the high supply. The specification's ranges (1.62 to 1.98 V, -20 to 85 C) allow other pairs, and the
kit's passives move apart from its transistors. Each block's shortest bench was run once, outside CI, at
three more corners, from the configuration ``benches/crossings.toml``:

- ``ff_hot_low``: ff, 1.62 V, 85 C, low resistance and capacitance (fast and hot at low supply: least
  headroom for a fast device's larger leakage and lowest gain);
- ``ss_cold_rc_low``: ss, 1.62 V, -20 C, low resistance and capacitance (slow transistors against fast
  passives);
- ``ff_hot_rc_high``: ff, 1.98 V, 85 C, high resistance and capacitance (fast transistors against slow
  passives).

Slow and cold at 1.62 V with high passives is the sign-off corner ss_cold and is not repeated. The command,
for each corner C::

    signoff sim benches/crossings.toml ladder_dc preamp_gain slice_threshold startup powerdown wake --corner C -j 1

All runs are on the schematic (circuits/core.sp, typed out by scripts/netlists.py, with the preamp of the
drawn core: 19.3 kohm loads and a 45 uA tail), with no mismatch, into ``build/sim/crossings2``. The wake
and power-down benches took 238 to 371 s and 38 to 52 s of analysis time a corner on a machine loaded with
other runs.

.. list-table:: Crossing runs (schematic, no mismatch)
   :header-rows: 1

   * - bench, figure
     - limit
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ladder_dc: switch, unit resistance (ohm)
     - 
     - 9.91, 29.02
     - 15.42, 26.62
     - 9.86, 38.33
   * - ladder_dc: LSB (mV), span (V)
     - 
     - 7.376, 0.8127 to 1.2848
     - 7.317, 0.8138 to 1.2820
     - 7.478, 0.8098 to 1.2883
   * - ladder_dc: ladder power (mW), current off (nA)
     - 
     - 0.127, 1.32
     - 0.137, 0.0005
     - 0.098, 0.017
   * - preamp_gain: gain at the low, mid and high taps
     - 
     - 6.92, 7.11, 7.24
     - 7.65, 7.89, 8.05
     - 9.02, 9.27, 9.45
   * - preamp_gain: bandwidth (MHz), tail current (uA), tail margin (V)
     - 
     - 151, 43.5, 0.182
     - 143, 42.1, 0.127
     - 111, 43.5, 0.184
   * - slice_threshold: offset, hysteresis (mV)
     - 
     - 0.025, 0
     - 0.025, 0
     - -0.025, 0
   * - startup: settle (ns)
     - at most 500
     - 93.3
     - 106.8
     - 84.3
   * - powerdown: supply current (uA)
     - at most 10
     - 5.27
     - 3.88
     - 4.81
   * - wake: settle (ns)
     - at most 500
     - 329.9
     - 354.9
     - 454.9

Every block works at the three crossings, and every figure that a row of the specification bounds holds.
The thinnest margin is the wake-up at ff_hot_rc_high, 454.9 ns against 500 ns, the same figure as at the
sign-off corner ss_cold: the wake time is set by the 5 pF tap capacitors charging through the ladder, and
high resistance slows it at either transistor corner. The preamp's gain is lowest fast and hot at low
supply (6.92 at the bottom tap), under the 7 of the offset budget's line; the converter's threshold rows
are judged at ff_hot, where the gain is about the same (6.92 at the bottom tap in
``signoff sim benches/blocks/blocks.toml preamp_gain --corner ff_hot``). The slice's threshold moves by
0.025 mV, the bench's resolution, across the crossings. Power-down current is highest fast and hot at the
low supply (5.27 uA), below the 10 uA limit that the specification holds at ff_hot.

No block stopped working or missed a row of the specification, so no crossing was added to a row of the
project's own configuration. The first crossing runs, with the former preamp (28.9 kohm loads, 30 uA
tail), gave the same ladder and wake figures, power-down currents within 0.02 uA and a gain of 7.12 to 7.44 at ff_hot_low.
