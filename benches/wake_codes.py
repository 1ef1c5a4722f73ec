#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from agamo_measure.wake import count_code, rest_figures, settle_time  # noqa: E402
from sampled import PERIOD, codes, read_waves, run_folder  # noqa: E402

CLOCK_START = 20e-9
RELEASE = 2290.1e-9
RUN_END = 2990e-9
BEFORE = 10
SLICES = 63


def main():
    if len(sys.argv) != 3 or not all(word.isdigit() and int(word) < 64 for word in sys.argv[1:]):
        sys.exit("usage: wake_codes.py FIRST_CODE TARGET_CODE")
    first, target = int(sys.argv[1]), int(sys.argv[2])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    folder = run_folder()

    count = int(round((RUN_END - CLOCK_START) / PERIOD)) - 2
    found = codes(folder / "codes.txt", CLOCK_START, count, dvdd)
    # code of sample n is loaded at clock edge n+1
    loaded = [CLOCK_START + (n + 1) * PERIOD for n in range(count)]
    print(f"codes: {' '.join(str(code) for code in found)}")
    print(f"codes_before = {count_code(found, first, BEFORE)}")
    print(f"settle_ns = {settle_time(found, loaded, RELEASE, RUN_END, target) * 1e9:.2f}")

    time, waves = read_waves(folder / "taps.txt", 1 + 2 * SLICES)
    if not np.all(np.isfinite(waves)):
        sys.exit("taps.txt holds a value that is not a number")
    try:
        rest = rest_figures(time, waves[:, 0], waves[:, 1:1 + SLICES], waves[:, 1 + SLICES:], RELEASE)
    except ValueError as error:
        sys.exit(f"taps.txt: {error}")
    for name, value in rest.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
