#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 25e-9
CLOCK_START = 10e-9
# pd's state in turn and the number of periods it holds, as benches/gating.sp drives it
SCHEDULE = [(True, 2), (False, 20), (True, 10), (False, 10)]
# a period starts in the middle of clk's low half, where pd moves, so every period lies wholly on one
# side of a pd edge and all of them are counted, those next to an edge too
LEAD = PERIOD / 4
REST_LIMIT = 0.1


def crossings(time, wave, level, rising):
    above = wave > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == rising]
    step = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + step * (time[edges + 1] - time[edges])


def periods():
    start = CLOCK_START - LEAD
    for pd_high, count in SCHEDULE:
        for _ in range(count):
            yield start, start + PERIOD, pd_high
            start += PERIOD


def edge_time(time, wave, vdd, rising):
    """10 to 90% times of every ck edge in one direction."""
    low, high = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    starts = crossings(time, wave, low, rising)
    ends = crossings(time, wave, high, rising)
    times = []
    for middle in crossings(time, wave, vdd / 2, rising):
        before = starts[starts < middle]
        after = ends[ends > middle]
        if len(before) and len(after):
            times.append(after[0] - before[-1])
    return np.array(times)


def gate_errors(time, ck, vdd):
    """Indices of the periods in which ck fails: with pd low it must cross mid-supply exactly once each
    way, and with pd high it must stay within 10% of vdda above vssa."""
    rises = crossings(time, ck, vdd / 2, True)
    falls = crossings(time, ck, vdd / 2, False)
    errors = []
    for index, (start, stop, pd_high) in enumerate(periods()):
        inside = (time >= start) & (time < stop)
        if pd_high:
            failed = ck[inside].max() > REST_LIMIT * vdd
        else:
            count_rises = np.count_nonzero((rises >= start) & (rises < stop))
            count_falls = np.count_nonzero((falls >= start) & (falls < stop))
            failed = count_rises != 1 or count_falls != 1
        if failed:
            errors.append(index)
    return errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(folder / "gating.txt", ndmin=2)
    if data.shape[1] != 8:
        sys.exit(f"gating.txt: {data.shape[1]} columns, not 8")
    time, clk, _, ck, vdda, dvdd, supply, ground = data.T
    vdd = float(np.median(vdda))
    clock_level = float(np.median(dvdd))
    end = CLOCK_START - LEAD + PERIOD * sum(count for _, count in SCHEDULE)
    if time[-1] < end:
        sys.exit(f"gating.txt: run ends at {time[-1] * 1e9:.1f} ns, before the last period at {end * 1e9:.1f} ns")

    rises = crossings(time, ck, vdd / 2, True)
    falls = crossings(time, ck, vdd / 2, False)
    errors = gate_errors(time, ck, vdd)
    if errors:
        print(f"periods with a gating error: {' '.join(str(index) for index in errors)}")
    print(f"gate_errors = {len(errors)}")

    # edges and delay over the periods with pd low
    for rising, name in ((True, "rise"), (False, "fall")):
        times = edge_time(time, ck, vdd, rising)
        ck_edges = rises if rising else falls
        delays = []
        for edge in crossings(time, clk, clock_level / 2, rising):
            later = ck_edges[ck_edges > edge]
            if len(later) and later[0] - edge < PERIOD / 2:
                delays.append(later[0] - edge)
        if len(times) and delays:
            print(f"ck_{name}_ps = {times.mean() * 1e12:.1f}")
            print(f"clk_to_ck_{name}_ps = {np.mean(delays) * 1e12:.1f}")

    # rail currents with pd low, for the rails' width
    low_periods = [(start, stop) for start, stop, pd_high in periods() if not pd_high]
    for name, current in (("vdda", -supply), ("vssa", ground)):
        peak = 0.0
        charge = 0.0
        square = 0.0
        for start, stop in low_periods:
            inside = (time >= start) & (time <= stop)
            steps = np.diff(time[inside])
            peak = max(peak, current[inside].max())
            charge += np.sum(steps * (current[inside][1:] + current[inside][:-1]) / 2)
            square += np.sum(steps * (current[inside][1:] ** 2 + current[inside][:-1] ** 2) / 2)
        span = len(low_periods) * PERIOD
        print(f"{name}_peak_ma = {peak * 1e3:.2f}")
        print(f"{name}_average_ua = {charge / span * 1e6:.1f}")
        print(f"{name}_rms_ma = {np.sqrt(square / span) * 1e3:.3f}")


if __name__ == "__main__":
    main()
