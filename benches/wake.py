#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from agamo_measure.wake import rest_figures, settle_time  # noqa: E402
from sampled import PERIOD, codes, read_waves, run_folder  # noqa: E402

CLOCK_START = 20e-9
RELEASE = 100.1e-9
RUN_END = 800e-9
CODE = 32
SLICES = 63


def main():
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    folder = run_folder()
    count = int(round((RUN_END - CLOCK_START) / PERIOD)) - 2
    found = codes(folder / "codes.txt", CLOCK_START, count, dvdd)
    # code of sample n is loaded at clock edge n+1
    loaded = [CLOCK_START + (n + 1) * PERIOD for n in range(count)]
    print(f"codes after release: {' '.join(str(code) for code in found)}")
    print(f"settle_ns = {settle_time(found, loaded, RELEASE, RUN_END, CODE) * 1e9:.2f}")

    time, waves = read_waves(folder / "taps.txt", 1 + 2 * SLICES)
    rest = rest_figures(time, waves[:, 0], waves[:, 1:1 + SLICES], waves[:, 1 + SLICES:], RELEASE)
    for name, value in rest.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
