#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from agamo_measure.wake import drift_figures, tap_state  # noqa: E402
from sampled import PERIOD, read_waves, run_folder  # noqa: E402

CLOCK_START = 20e-9
POWER_DOWN = 290.1e-9
EDGES = 11
SLICES = 63
DELAYS = {"2us": 2e-6, "100us": 100e-6, "1ms": 1e-3, "10ms": 10e-3}


def rising_edges(time, clock, level):
    high = clock > level
    return time[1:][high[1:] & ~high[:-1]]


def main():
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    folder = run_folder()

    # the op has no time, so wrdata writes its first saved vector, clk, as the first column
    rest = np.loadtxt(folder / "rest.txt", ndmin=2)
    if rest.shape != (1, 1 + SLICES):
        sys.exit(f"rest.txt: {rest.shape}, not one row of {1 + SLICES} columns")
    time, waves = read_waves(folder / "drift.txt", 1 + SLICES)
    if not np.all(np.isfinite(waves)) or not np.all(np.isfinite(rest)):
        sys.exit("a tap voltage is not a number")

    # the clock must stop after the tenth code, or the drift runs with the slices converting
    edges = rising_edges(time, waves[:, 0], dvdd / 2)
    expected = CLOCK_START + PERIOD * np.arange(EDGES)
    if edges.size != EDGES or np.max(np.abs(edges - expected)) > PERIOD / 4:
        sys.exit(f"{edges.size} clock edges at {edges * 1e9} ns, not {EDGES} from {CLOCK_START * 1e9} ns")

    try:
        figures = {"rest": tap_state(rest[0, 1:])}
        states = drift_figures(time, waves[:, 1:], POWER_DOWN, DELAYS.values())
    except ValueError as error:
        sys.exit(f"rest_drift: {error}")
    figures.update(zip(DELAYS, states))
    for when, state in figures.items():
        print(f"tap32_{when}_v = {state['tap32_v']:.5f}")
        print(f"taps_mean_{when}_v = {state['taps_mean_v']:.5f}")
        print(f"taps_spread_{when}_mv = {state['taps_spread_mv']:.3f}")
    print(f"tap32_10ms_from_rest_mv = {(figures['10ms']['tap32_v'] - figures['rest']['tap32_v']) * 1e3:.3f}")


if __name__ == "__main__":
    main()
