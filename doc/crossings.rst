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

All runs are on the schematic (the drawn core was not yet in these runs' netlists), with no mismatch.
Each corner took about 5.6 CPU minutes for the six benches.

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
   * - preamp_gain: gain low, mid, high taps
     - 
     - 7.12, 7.31, 7.44
     - 7.91, 8.13, 8.28
     - 9.29, 9.53, 9.70
   * - preamp_gain: bandwidth (MHz), tail margin (V)
     - 
     - 99, 0.199
     - 95, 0.141
     - 72, 0.201
   * - slice_threshold: offset, hysteresis (mV)
     - 
     - 0.000, 0.050
     - -0.025, 0.000
     - -0.075, 0.000
   * - startup: settle (ns)
     - at most 500
     - 95.1
     - 105.8
     - 86.1
   * - powerdown: supply current (uA)
     - at most 10
     - 5.27
     - 3.86
     - 4.80
   * - wake: settle (ns)
     - at most 500
     - 329.9
     - 354.9
     - 454.9

Every block works at the three crossings, and every figure that a row of the specification bounds holds.
The thinnest margin is the wake-up at ff_hot_rc_high, 454.9 ns against 500 ns, the same figure as at the
sign-off corner ss_cold: the wake time is set by the 5 pF tap capacitors charging through the ladder, and
high resistance slows it at either transistor corner. The preamp's gain is lowest fast and hot at low
supply (7.1 at the bottom tap), which is why the offset budget is judged at ff_hot as well. The slice's
threshold moves by less than 0.1 mV across the crossings. Power-down current is highest fast and hot at
the low supply (5.27 uA), below the 10 uA limit that the specification holds at ff_hot.

No block stopped working or missed a row, so no crossing was added to a row of the project's own
configuration.
