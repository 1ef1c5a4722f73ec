#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agamo_measure.netlist import NetlistError, instance, spice_number, subcircuits  # noqa: E402

BIAS = ROOT / "circuits/bias.sp"
PREAMP = ROOT / "circuits/preamp.sp"
ROW = ROOT / "benches/preamp_row.sp"
RAMP_END = 110e-9
RELEASE = 800.1e-9
POWER_DOWN = 600e-9
RUN_END = 1300e-9
BAND = 0.02

# the beta multiplier's unit current is set by its resistor and k, which no width ratio gives
UNIT_CURRENT = 20e-6


def devices(cells, cell):
    if cell not in cells:
        raise NetlistError(f"no .subckt {cell}")
    return [instance(line) for line in cells[cell][1] if line.startswith("x")]


def aspect(device):
    name, _, _, parameters = device
    values = dict(word.split("=", 1) for word in parameters)
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{name} has no w and l")
    copies = spice_number(values.get("m", "1")) * spice_number(values.get("mult", "1"))
    return copies * spice_number(values["w"]) / spice_number(values["l"])


def one(found, what):
    if len(found) != 1:
        raise NetlistError(f"{len(found)} {what}, not one")
    return found[0]


def tail_line_design(bias_text, preamp_text, row_text):
    """Design current of the tail line in ampere: the legs into the bias diode, mirrored by every preamp tail."""
    bias_cells = subcircuits(bias_text)
    bias = devices(bias_cells, "bias")
    if "nbias" not in bias_cells["bias"][0]:
        raise NetlistError("bias has no nbias port")

    # pfet legs into nbias, the multiplier's pfet diode that they copy, and the nfet diode they feed
    legs = [device for device in bias if "pfet" in device[1] and device[2][0] == "nbias"]
    if not legs:
        raise NetlistError("no pfet leg into nbias")
    gate = one(sorted({leg[2][1] for leg in legs}), "gate nets of the legs")
    unit = one([device for device in bias if "pfet" in device[1] and device[2][:2] == (gate, gate)],
               f"pfet diodes on {gate}")
    diode = one([device for device in bias if "nfet" in device[1] and device[2][:2] == ("nbias", "nbias")],
                "nfet diodes on nbias")
    diode_current = sum(UNIT_CURRENT * aspect(leg) / aspect(unit) for leg in legs)

    preamp_cells = subcircuits(preamp_text)
    tails = [device for device in devices(preamp_cells, "preamp") if "nfet" in device[1] and device[2][1] == "nbias"]
    tail = one(tails, "preamp tails on nbias")
    preamps = [device for device in devices(subcircuits(row_text), "preamp_row") if device[1] == "preamp"]
    if not preamps:
        raise NetlistError("no preamp in the row")
    return len(preamps) * diode_current * aspect(tail) / aspect(diode)


def settle_time(time, current, start, stop, design):
    """Time after start from which the current stays within the band of its value at stop."""
    window = (time >= start) & (time <= stop)
    span_time, span_current = time[window], current[window]
    final = span_current[span_time >= stop - 20e-9].mean()
    if final < design / 2:
        return None
    outside = np.nonzero(np.abs(span_current - final) > BAND * final)[0]
    return 0.0 if outside.size == 0 else span_time[outside[-1]] - start


def report(record, design):
    """Print the settling figures of a start-up record written by wrdata: time and the tail-line source's current."""
    data = np.loadtxt(Path(os.environ["SIGNOFF_DIR"]) / record, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 or data[-1, 0] < RUN_END * 0.999:
        sys.exit(f"{record} is not a whole run")
    time, current = data[:, 0], -data[:, 1]

    after_ramp = settle_time(time, current, RAMP_END, POWER_DOWN, design)
    after_release = settle_time(time, current, RELEASE, RUN_END, design)
    print(f"tail_line_design_ma = {design * 1e3:.4f}")
    print(f"tail_line_ma = {current[time >= RUN_END - 20e-9].mean() * 1e3:.4f}")
    if after_ramp is None or after_release is None:
        # a reference that never starts must fail, so it reads as the whole run
        print(f"settle_ns = {RUN_END * 1e9:.1f}")
        return
    print(f"ramp_settle_ns = {after_ramp * 1e9:.2f}")
    print(f"release_settle_ns = {after_release * 1e9:.2f}")
    print(f"settle_ns = {max(after_ramp, after_release) * 1e9:.2f}")


def main():
    try:
        design = tail_line_design(BIAS.read_text(), PREAMP.read_text(), ROW.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"startup: design current of the tail line: {error}")
    report("startup.txt", design)


if __name__ == "__main__":
    main()
