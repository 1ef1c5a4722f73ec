Wake-up from power-down
=======================

The configuration ``benches/wake.toml`` holds four benches of the converter that run outside CI, at
the three sign-off corners (tt; ss at 1.62 V and -20 C with high resistance and capacitance; ff at 1.98 V
and 85 C with low resistance and capacitance). Every figure on this page is from the extracted core
(``build/reduced/core.spice``) with no mismatch.

Wake-up at codes 5, 32 and 58
-----------------------------

The benches ``wake_code5``, ``wake_code32`` and ``wake_code58`` convert ten times at the centre of a code
far from their target, code 58 before code 5 and code 5 before codes 32 and 58. pd then stays high for
2 us, during which the input moves to the centre of the target code, and the run ends 700 ns after
release. Both centres come from a copy of the ladder in use, as in the sign-off wake bench. The three
decks share ``benches/wake_codes.sp``, and ``benches/wake_codes.py`` prints the figures.

The settle time is the time after release from which every code equals the target, and a converter that
never converts again reads as the whole 700 ns. The spread is that of the 63 taps at release. The error is
the taps' mean difference from the copy of the ladder when nbias first reaches 90% of its final value,
32.4, 50.9 and 23.9 ns after release at tt, ss_cold and ff_hot. In every run all ten conversions before
power-down read the first code. The runs are in ``build/dev/wake_codes``, from the command::

    signoff sim benches/wake.toml wake_code5 wake_code32 wake_code58 --corner tt,ss_cold,ff_hot -j 2 --out build/dev/wake_codes

.. list-table:: Wake-up from a power-down of 2 us (extracted core, no mismatch, build/dev/wake_codes)
   :header-rows: 1

   * - code
     - corner
     - settle (ns)
     - taps at release (V)
     - spread at release (mV)
     - mean error at tails-on (mV)
     - CPU (s)
   * - 5
     - tt
     - 104.9
     - 1.053
     - 1.921
     - 2.454
     - 248
   * - 5
     - ss_cold
     - 104.9
     - 1.052
     - 2.015
     - 6.641
     - 263
   * - 5
     - ff_hot
     - 104.9
     - 1.056
     - 1.909
     - 3.653
     - 234
   * - 32
     - tt
     - 104.9
     - 1.066
     - 1.907
     - 10.38
     - 233
   * - 32
     - ss_cold
     - 129.9
     - 1.063
     - 1.993
     - 12.70
     - 251
   * - 32
     - ff_hot
     - 104.9
     - 1.072
     - 1.903
     - 14.36
     - 263
   * - 58
     - tt
     - 129.9
     - 1.068
     - 1.917
     - 11.81
     - 204
   * - 58
     - ss_cold
     - 154.9
     - 1.065
     - 2.007
     - 13.75
     - 245
   * - 58
     - ff_hot
     - 104.9
     - 1.074
     - 1.911
     - 16.22
     - 228

The CPU time is ngspice's analysis time in each run's log, as ``scripts/cpu_report.py build/dev/wake_codes``
reads it, 36.1 minutes for the nine runs on a machine shared with other runs. Every code settles within
155 ns of release, and the slowest is code 58 at ss_cold. The settle times fall on the 25 ns grid of the
instants at which codes load, and the first code loaded after release, 4.9 ns after it, still reads the 0
that pd held in the encoder's registers. The taps
rest higher at release, and start further from the ladder when the tails turn on, when the input sits at
code 32 or 58 through the power-down (1.063 to 1.074 V) than when it sits at code 5 (1.052 to 1.056 V).

Rest drift
----------

The bench ``rest_drift`` (``benches/rest_drift.sp`` with ``benches/rest_drift.py``) runs the converter
without the encoder (``benches/converter_core.sp``) for ten conversions at the centre of code 32, then
holds pd high for 10 ms with the clock stopped after eleven periods. It prints tap 32 and the mean and
spread of the 63 taps at four instants after pd rises, and the same from an operating point with pd high,
which is the state that leakage and the rest strings settle to. The run is in ``build/dev/rest_drift``,
from the command::

    signoff sim benches/wake.toml rest_drift --corner ff_hot --out build/dev/rest_drift

.. list-table:: Taps in power-down at ff_hot (extracted core, no mismatch, build/dev/rest_drift)
   :header-rows: 1

   * - after pd rises
     - tap 32 (V)
     - mean of the taps (V)
     - spread (mV)
   * - 2 us
     - 1.06524
     - 1.06523
     - 2.010
   * - 100 us
     - 1.05107
     - 1.05107
     - 2.011
   * - 1 ms
     - 1.04999
     - 1.04999
     - 2.011
   * - 10 ms
     - 1.04999
     - 1.04999
     - 2.010
   * - operating point, pd high
     - 1.04999
     - 1.04999
     - 2.010

The run took 167 s of CPU time. Its maximum step is 1 us. A copy of the deck with a maximum step of 250 ns
(``build/dev/rest_drift_fine/run``, 639 s) gave every tap within 0.015 mV of these figures at the four
instants.

When pd rises, tap 32 jumps from 1.0491 V to about 1.063 V within 20 ns and peaks at 1.0653 V 2.1 us
later. The taps then return to the rest state with a time constant of about 36 us, and from 1 ms on they
sit within 0.01 mV of the operating point. The spread stays at 2.01 mV, the drop of the rest strings'
current of about 1 uA across the ladder. The operating point with pd high, from which the sign-off wake
bench starts, is therefore the state after a power-down of a millisecond or more at ff_hot, while a power-down
of 2 us releases the taps about 15 mV above it.
