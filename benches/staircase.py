#!/usr/bin/env python3
"""Thermometer errors of the core staircase: conversion n is at the centre of code n."""

import os
import sys
from pathlib import Path

import numpy as np

CLOCK_START = 50e-9
PERIOD = 25e-9
READ_DELAY = 20e-9
CONVERSIONS = 64
TAPS = 63


def read_thermometer(path):
    """Time and the 63 thermometer bits of the wrdata file (vin first, then t1 to t63)."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: {error}")
    if data.shape[1] != TAPS + 2:
        raise SystemExit(f"{path}: {data.shape[1]} columns, not {TAPS + 2}")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: a value is not a number")
    return data[:, 0], data[:, 2:]


def thermometer_errors(time, bits, vdd, clock_start=CLOCK_START):
    """Bits over all conversions that differ from t[k] high exactly for conversions n >= k.

    A bit between 0.2 and 0.8 of vdd at its read is counted as an error.
    """
    reads = clock_start + np.arange(CONVERSIONS) * PERIOD + READ_DELAY
    if reads[-1] > time[-1]:
        raise SystemExit(f"run ends at {time[-1] * 1e9:.1f} ns, before the last read at {reads[-1] * 1e9:.1f} ns")
    if np.any(np.diff(time) <= 0):
        raise SystemExit("time does not increase")
    levels = np.array([np.interp(reads, time, bits[:, k]) for k in range(TAPS)])
    high = levels > 0.8 * vdd
    low = levels < 0.2 * vdd
    ideal = np.arange(CONVERSIONS)[None, :] >= np.arange(1, TAPS + 1)[:, None]
    wrong = np.where(ideal, ~high, ~low)
    return int(wrong.sum()), wrong


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, bits = read_thermometer(folder / "thermometer.txt")
    errors, wrong = thermometer_errors(time, bits, vdd)
    for tap, conversion in zip(*np.nonzero(wrong)):
        print(f"t{tap + 1} wrong at conversion {conversion}", file=sys.stderr)
    print(f"thermometer_errors = {errors}")


if __name__ == "__main__":
    main()
