#!/usr/bin/env python3
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("startup", ROOT / "benches/startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)

# times of benches/bias_startup.sp
RAMP_END = 110e-9
POWER_DOWN = 600e-9
RELEASE = 800.1e-9
RUN_END = 1300e-9


def main():
    try:
        design = startup.tail_line_design((ROOT / "circuits/bias.sp").read_text(),
                                          (ROOT / "circuits/preamp.sp").read_text(),
                                          (ROOT / "benches/preamp_row.sp").read_text())
    except (OSError, startup.NetlistError) as error:
        sys.exit(f"bias_startup: design current of the tail line: {error}")

    data = np.loadtxt(Path(os.environ["SIGNOFF_DIR"]) / "bias_startup.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 or data[-1, 0] < RUN_END * 0.999:
        sys.exit("bias_startup.txt is not a whole run")
    time, current = data[:, 0], -data[:, 1]

    after_ramp = startup.settle_time(time, current, RAMP_END, POWER_DOWN, design)
    after_release = startup.settle_time(time, current, RELEASE, RUN_END, design)
    print(f"tail_line_design_ma = {design * 1e3:.4f}")
    print(f"tail_line_ma = {current[time >= RUN_END - 20e-9].mean() * 1e3:.4f}")
    if after_ramp is None or after_release is None:
        # a reference that never starts must fail, so it reads as the whole run
        print(f"settle_ns = {RUN_END * 1e9:.1f}")
        return
    print(f"ramp_settle_ns = {after_ramp * 1e9:.2f}")
    print(f"release_settle_ns = {after_release * 1e9:.2f}")
    print(f"settle_ns = {max(after_ramp, after_release) * 1e9:.2f}")


if __name__ == "__main__":
    main()
