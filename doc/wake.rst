Wake-up from power-down
=======================

In power-down both ladder switches open and the two rest strings hold the ladder between the references,
so every tap rests within about 2 mV of tap 32's own voltage. The sign-off wake bench (``benches/wake.sp``)
starts from that state as the operating point with pd high gives it. The configuration
``benches/wake.toml`` holds the converter benches that start it from a power-down of 2 us instead, at
three codes, and the bench that follows the taps through 10 ms of power-down. They run outside CI at the
three sign-off corners (tt; ss at 1.62 V and -20 C with high resistance and capacitance; ff at 1.98 V and
85 C with low resistance and capacitance). Every figure on this page is from the extracted core with its
stacked tap capacitors (``build/reduced/core.spice`` of commit 8771ec4), with no mismatch unless it says
so, and the schematics of the bias block and the clock driver. Drawn and extracted, those two make the sign-off
wake bench settle in 194.9, 169.9 and 194.9 ns at tt, ss_cold and ff_hot (clean-clone CI run of commit
94ef992), against 194.9, 144.9 and 194.9 ns on their schematics, and the extracted bias block turns the
tails on later (72 against 51 ns after release at ss_cold).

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
32.2, 50.7 and 23.9 ns after release at tt, ss_cold and ff_hot. In every run all ten conversions before
power-down read the first code. The command::

    signoff sim benches/wake.toml wake_code5 wake_code32 wake_code58 --corner tt,ss_cold,ff_hot -j 5 --out build/dev/wake_codes2

.. list-table:: Wake-up from a power-down of 2 us (extracted core, no mismatch, build/dev/wake_codes2)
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
     - 129.9
     - 1.051
     - 1.933
     - 2.196
     - 216
   * - 5
     - ss_cold
     - 179.9
     - 1.052
     - 2.024
     - 6.117
     - 224
   * - 5
     - ff_hot
     - 104.9
     - 1.053
     - 1.933
     - 2.704
     - 243
   * - 32
     - tt
     - 104.9
     - 1.059
     - 1.915
     - 7.904
     - 227
   * - 32
     - ss_cold
     - 204.9
     - 1.058
     - 1.999
     - 10.60
     - 231
   * - 32
     - ff_hot
     - 104.9
     - 1.063
     - 1.920
     - 10.49
     - 226
   * - 58
     - tt
     - 129.9
     - 1.061
     - 1.928
     - 8.860
     - 228
   * - 58
     - ss_cold
     - 154.9
     - 1.059
     - 2.017
     - 11.35
     - 231
   * - 58
     - ff_hot
     - 129.9
     - 1.065
     - 1.930
     - 11.82
     - 221

The CPU time is ngspice's analysis time in each run's log, as ``scripts/cpu_report.py build/dev/wake_codes2``
reads it, 34.1 minutes for the nine runs on a machine shared with other runs. Every code settles within
205 ns of release, the slowest being code 32 at ss_cold, against the plan's budget of 300 ns and the
specification's limit of 500 ns. The settle times fall on the 25 ns grid of the instants at which codes
load, and the first code loaded after release, 4.9 ns after it, still reads the 0 that pd held in the
encoder's registers.

After 2 us the taps have not yet come down to the rest state (Rest drift, below). They sit 1 to 15 mV
above it, higher when the input sat at code 32 or 58 through the power-down than at code 5. Neither start
is the slower one at every corner. Code 32 settles sooner from 2 us than from the rest state at tt and
ff_hot (104.9 ns against 194.9 ns at both, the latter from the sign-off wake bench in the clean-clone CI
run of commit 7c18b1a), and later at ss_cold (204.9 ns against 144.9 ns). In the sign-off runs
from the rest state the taps' mean error at tails-on was 1.93, 4.49 and 0.46 mV at tt, ss_cold and
ff_hot, 32.4, 50.9 and 23.9 ns after release, and the codes read 63 for two or three loads and then 33
for up to four more before they reach 32. Those codes of 33 show taps near the input pulled below their
values by the tails turning on, and the taps' excess after 2 us is the likely reason that this pull
costs less there at tt and ff_hot. It was not traced further.

Wake-up under mismatch
----------------------

The project's rows ``wake_settled_mismatch`` and ``wake_code32_mismatch`` of ``benches/wake.toml`` run
the sign-off wake bench and ``wake_code32`` at ss_cold with four mismatch samples each, against the plan's
300 ns::

    signoff sim benches/wake.toml wake wake_code32 --corner ss_cold --samples 4 -j 4 --out build/dev/wake_mismatch2

.. list-table:: Wake-up at ss_cold under mismatch (extracted core, build/dev/wake_mismatch2 of commit 7c18b1a)
   :header-rows: 1

   * - sample
     - settled power-down: settle (ns)
     - mean error at tails-on (mV)
     - 2 us at code 32: settle (ns)
     - mean error at tails-on (mV)
   * - 1
     - 144.9
     - 4.35
     - 129.9
     - 10.31
   * - 2
     - 169.9
     - 5.16
     - 529.9
     - 11.54
   * - 3
     - 144.9
     - 3.54
     - 129.9
     - 9.53
   * - 4
     - 144.9
     - 4.80
     - 254.9
     - 11.20

From the settled power-down every sample wakes within 170 ns, against the plan's 300 ns. From 2 us at
code 32 samples 2 and 4 miss the plan's 300 ns, and sample 2 the specification's 500 ns. The taps' mean
error at tails-on is 9.5 to 11.5 mV there, about 1.5 LSB, against 3.5 to 5.2 mV from the settled state,
and the uniform error decays through the ladder's slowest mode, about 120 ns at ss_cold with the stacked
tap capacitors. A sample whose transitions near code 32 lie within a millivolt or two of the input waits
for most of it. The project's row wake_code32_mismatch is therefore a listed miss (signoff/pending), and
the datasheet says that a power-down of a few microseconds can wake later than 500 ns. Holding the ladder
on its references for the first microseconds of power-down, so that they absorb the tails' charge, has
not been tried. The eight runs took 104 to 107 s of analysis time each for the settled wake and 298 to
307 s for the 2 us runs.

Rest drift
----------

The bench ``rest_drift`` (``benches/rest_drift.sp`` with ``benches/rest_drift.py``) runs the converter
without the encoder (``benches/converter_core.sp``) for ten conversions at the centre of code 32, then
holds pd high for 10 ms with the clock stopped after eleven periods. It prints tap 32 and the mean and
spread of the 63 taps at four instants after pd rises, and the same from an operating point with pd high,
which is the state that leakage and the rest strings settle to. The command::

    signoff sim benches/wake.toml rest_drift --corner ff_hot --out build/dev/rest_drift2

.. list-table:: Taps in power-down at ff_hot (extracted core, no mismatch, build/dev/rest_drift2)
   :header-rows: 1

   * - after pd rises
     - tap 32 (V)
     - mean of the taps (V)
     - spread (mV)
   * - 2 us
     - 1.05917
     - 1.05917
     - 2.004
   * - 100 us
     - 1.05188
     - 1.05188
     - 2.010
   * - 1 ms
     - 1.04999
     - 1.04999
     - 2.010
   * - 10 ms
     - 1.04999
     - 1.04999
     - 2.010
   * - operating point, pd high
     - 1.04999
     - 1.04999
     - 2.010

The run took 256 s of analysis time with a maximum step of 1 us. On the core before the second tap
capacitor was added, a copy of the deck with a maximum step of 250 ns gave every tap within 0.015 mV of
the 1 us run at the four instants; that check was not repeated on the stacked capacitors.

When pd rises, the tails turn off and kick the taps up, and the floating ladder shares their charge, so
tap 32 sits 9.2 mV above the rest state after 2 us. The rest strings then bring the taps down with a time
constant of a few tens of microseconds, and from 1 ms on they sit within 0.01 mV of the operating point,
so leakage moves the rest state by less than 0.01 mV over 10 ms at ff_hot. The spread stays at 2.0 mV, the
drop of the rest strings' current of about 1 uA across the ladder. The operating point with pd high, from
which the sign-off wake bench starts, is therefore the state after a power-down of a millisecond or more.
