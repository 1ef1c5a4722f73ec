#!/usr/bin/env python3
import os
import sys

sys.path[:0] = [os.path.dirname(__file__), os.path.join(os.path.dirname(__file__), "..")]

from agamo_measure.sndr import sine_fit
from sampled import codes, run_folder

CLOCK_START = 150e-9
CONVERSIONS = 64


def main():
    cycles = int(sys.argv[1])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    found = codes(run_folder() / "codes.txt", CLOCK_START, CONVERSIONS, dvdd)
    (run_folder() / "sine_codes.txt").write_text(" ".join(map(str, found)) + "\n")
    for name, value in sine_fit(found, cycles).figures().items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
