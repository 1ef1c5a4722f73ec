#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from agamo_measure.input import input_capacitance  # noqa: E402
from sampled import PERIOD, read_waves, run_folder  # noqa: E402

CODES = (5, 32, 58)
SLICES = 63
SOURCE_OHM = 50.0
FREQUENCY = 10e6

# eight conversions after the wake, each from 1 ns before the clock source rises, where the pin has
# settled from the reset kick of the conversion before
CLOCK_START = 20e-9
FIRST_PERIOD = 17
PERIODS = 8
LEAD = 1e-9

# the sine starts at 700 ns with clk held high since 645 ns, and is read after one period
HOLD_START = 800e-9
HOLD_END = 1000e-9


def printed(path, columns, rows):
    """Rows of vectors written by 'print ... > file', one row per index."""
    if not path.exists():
        sys.exit(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == columns + 1 and words[0].isdigit():
            values[int(words[0])] = [float(word) for word in words[1:]]
    if sorted(values) != list(range(rows)):
        sys.exit(f"{path}: rows {sorted(values)}, not 0 to {rows - 1}")
    return np.array([values[row] for row in range(rows)]).T


def phasor(time, values):
    """Complex amplitude at FREQUENCY of a wave on the run's own time points, fitted with an offset."""
    weights = np.sqrt(np.gradient(time))
    angle = 2 * np.pi * FREQUENCY * time
    basis = np.column_stack([np.ones_like(time), np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)[0]
    return fit[1] - 1j * fit[2]


def rising_edges(time, clock, level):
    above = clock > level
    found = np.flatnonzero(above[1:] & ~above[:-1])
    return time[found] + (level - clock[found]) * (time[found + 1] - time[found]) / (clock[found + 1] - clock[found])


def ac_figures(folder):
    levels, real, imaginary = printed(folder / "input.txt", 3, len(CODES))
    try:
        farads = input_capacitance(real, imaginary, SOURCE_OHM, FREQUENCY)
    except ValueError as error:
        sys.exit(f"input.txt: {error}")
    for code, level, farad in zip(CODES, levels, farads):
        print(f"vin_code{code}_v = {level:.4f}")
        print(f"cin_code{code}_pf = {farad * 1e12:.3f}")


def kick_figures(folder, code, vdd, dvdd):
    time, waves = read_waves(folder / "kick.txt", 3 + SLICES)
    if not np.all(np.isfinite(waves)):
        sys.exit("kick.txt holds a value that is not a number")
    vin, source, clock, thermometer = waves[:, 0], waves[:, 1], waves[:, 2], waves[:, 3:]
    if time[-1] < HOLD_END * (1 - 1e-9):
        sys.exit(f"kick.txt: the run ends at {time[-1] * 1e9:.1f} ns")

    # every measured conversion and the held one must read the code, with each output at a rail
    starts = CLOCK_START + PERIOD * (FIRST_PERIOD + np.arange(PERIODS)) - LEAD
    for instant in [*(starts + PERIOD / 2), HOLD_START, HOLD_END]:
        outputs = np.array([np.interp(instant, time, wave) for wave in thermometer.T])
        if np.any((outputs > 0.1 * vdd) & (outputs < 0.9 * vdd)):
            sys.exit(f"a slice output is between levels at {instant * 1e9:.1f} ns")
        expected = np.arange(1, SLICES + 1) <= code
        if np.any((outputs > vdd / 2) != expected):
            sys.exit(f"the outputs read {int(np.sum(outputs > vdd / 2))} ones at {instant * 1e9:.1f} ns, not {code}")

    # kick, error at the sampling edge and charge, conversion by conversion
    current = (source - vin) / SOURCE_OHM
    edges = rising_edges(time, clock, dvdd / 2)
    kicks, errors, charges = [], [], []
    for start in starts:
        inside = (time >= start) & (time <= start + PERIOD)
        edge = edges[(edges > start) & (edges < start + PERIOD)]
        if edge.size != 1:
            sys.exit(f"{edge.size} clock edges in the conversion from {start * 1e9:.1f} ns")
        kicks.append(np.max(np.abs(vin[inside] - source[inside])))
        errors.append(abs(np.interp(edge[0], time, vin - source)))
        charges.append(np.trapezoid(np.maximum(current[inside], 0), time[inside]))
    print(f"kick_code{code}_mv = {max(kicks) * 1e3:.2f}")
    print(f"edge_error_code{code}_mv = {max(errors) * 1e3:.3f}")
    print(f"charge_code{code}_pc = {np.mean(charges) * 1e12:.3f}")

    # input capacitance with every slice latched, from the 10 MHz sine
    held = (time >= HOLD_START) & (time <= HOLD_END)
    ratio = phasor(time[held], vin[held]) / phasor(time[held], source[held])
    try:
        farad = input_capacitance([ratio.real], [ratio.imag], SOURCE_OHM, FREQUENCY)[0]
    except ValueError as error:
        sys.exit(f"held input: {error}")
    print(f"cin_high_code{code}_pf = {farad * 1e12:.3f}")


def main():
    usage = "usage: input_cap.py ac | input_cap.py kick CODE"
    if len(sys.argv) == 2 and sys.argv[1] == "ac":
        ac_figures(run_folder())
    elif len(sys.argv) == 3 and sys.argv[1] == "kick" and sys.argv[2].isdigit() and int(sys.argv[2]) in CODES:
        kick_figures(run_folder(), int(sys.argv[2]), float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_DVDD"]))
    else:
        sys.exit(usage)


if __name__ == "__main__":
    main()
