"""Output codes of a converter transient, read from the wrdata file of its six code bits."""

import os
from pathlib import Path

import numpy as np

PERIOD = 25e-9
BITS = 6


def run_folder():
    return Path(os.environ["SIGNOFF_DIR"])


def read_waves(path, columns):
    """Time and the named columns of a wrdata file written with wr_singlescale, which has no header."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns + 1:
        raise SystemExit(f"{path}: {data.shape[1]} columns, not {columns + 1}")
    return data[:, 0], data[:, 1:]


def codes(path, clock_start, count, dvdd):
    """Code of each sample n = 0 .. count-1, taken at clock_start + n periods.

    The code of sample n is loaded at rising edge n+1, so it is read half a period later.
    """
    time, bits = read_waves(path, BITS)
    reads = clock_start + (np.arange(count) + 1.5) * PERIOD
    if reads[-1] > time[-1]:
        raise SystemExit(f"{path}: run ends at {time[-1] * 1e9:.1f} ns, before the last read at {reads[-1] * 1e9:.1f} ns")
    levels = np.array([np.interp(reads, time, bits[:, bit]) for bit in range(BITS)])
    if np.any((levels > 0.2 * dvdd) & (levels < 0.8 * dvdd)):
        raise SystemExit(f"{path}: a code bit is between levels at a read")
    weights = 2 ** np.arange(BITS)[:, None]
    return [int(code) for code in ((levels > dvdd / 2) * weights).sum(axis=0)]
