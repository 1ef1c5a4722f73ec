#!/usr/bin/env python3
"""Compares the model's codes with the transistor sine benches' 64 codes, sample by sample.

Reads the run folders of `signoff sim signoff/agamo.toml sine sine_3mhz --corner C` and of
`signoff sim signoff/agamo.toml model --corner C --samples 0` (make model-compare runs them),
and writes doc/model_compare.rst.
"""
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agamo_measure.sndr import read_codes, sine_fit  # noqa: E402
from agamo_measure.spectrum import spectrum  # noqa: E402

SOURCES = [ROOT / "model/agamo_model.sv", ROOT / "rtl/agamo_encoder.sv", ROOT / "model/model_sine.sv"]
SAMPLES = 64
SINES = {"sine": 29, "sine_3mhz": 5}
LONG_SAMPLES = 4096
LONG_CYCLES = 1857
CLOCK_SOURCE_EDGE = 150.05
# common shifts of the model's sampling instants tried, in ns: the clock buffer, the clock driver
# and the input's 50 ohm into the vin spine each delay the transistors' sampling by a few hundred ps
COARSE = np.round(np.arange(-4.0, 2.0001, 0.2), 3)
FINE = np.arange(-0.2, 0.2001, 0.04)


def run_folder(bench, corner):
    folders = sorted((ROOT / f"build/signoff/agamo.sim.{bench}/spec/{bench}").glob(f"{corner}*"))
    if len(folders) != 1:
        raise SystemExit(f"model_compare: {len(folders)} run folders of {bench} at {corner}; "
                         f"run signoff sim signoff/agamo.toml {bench} --corner {corner} first")
    return folders[0]


def record(path):
    try:
        return np.array(read_codes(path, SAMPLES))
    except (OSError, ValueError) as error:
        raise SystemExit(f"model_compare: {error}") from None


def compile_sine(cycles, work, samples=SAMPLES):
    vvp = work / f"sine_{samples}_{cycles}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "model_sine", f"-Pmodel_sine.SAMPLES={samples}",
                    f"-Pmodel_sine.CYCLES={cycles}", *map(str, SOURCES)], check=True)
    return vvp


def model_codes(vvp, parameters, first_edge, work, samples=SAMPLES):
    (work / "model_parameters.txt").write_text(parameters)
    edge = [f"+first_edge={first_edge}"] if first_edge is not None else []
    done = subprocess.run(["vvp", "-n", str(vvp), *edge], cwd=work, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise SystemExit(f"model_compare: model run failed: {done.stdout.strip()}")
    try:
        return np.array(read_codes(work / "model_sine_codes.txt", samples))
    except (OSError, ValueError) as error:
        raise SystemExit(f"model_compare: {error}") from None


def without_drag(parameters, work):
    """The model bench's 4096-code sine near Nyquist again, with both drags set to zero."""
    lines = [re.sub(r"^(drag_above|drag_below) .*", r"\1 0", line) for line in parameters.split("\n")]
    codes = model_codes(compile_sine(LONG_CYCLES, work, LONG_SAMPLES), "\n".join(lines), None, work, LONG_SAMPLES)
    return spectrum(codes, LONG_CYCLES).sndr_db


def printed(path, name):
    found = re.findall(rf"^{name} = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"model_compare: {path} prints {name} {len(found)} times")
    return float(found[0])


def compare(corner, bench, cycles, work):
    transistors = record(run_folder(bench, corner) / "sine_codes.txt")
    model_folder = run_folder("model", corner)
    parameters = (model_folder / "model_parameters.txt").read_text()
    vvp = compile_sine(cycles, work)
    rows = []
    # a coarse search, then a fine one about its best shift
    for shifts in (COARSE, None):
        if shifts is None:
            centre = min(rows, key=lambda row: row[0])[1]
            shifts = [shift for shift in np.round(centre + FINE, 3) if all(shift != row[1] for row in rows)]
        for shift in shifts:
            codes = model_codes(vvp, parameters, CLOCK_SOURCE_EDGE + shift, work)
            rows.append((int(np.sum(codes != transistors)), shift, codes))
    rows.sort(key=lambda row: row[1])
    fewest = min(row[0] for row in rows)
    tied = [row for row in rows if row[0] == fewest]
    differing, shift, codes = tied[len(tied) // 2]
    at_zero = next(row for row in rows if abs(row[1]) < 1e-9)
    return {
        "corner": corner, "bench": bench,
        "transistor_sndr": sine_fit(transistors, cycles).sndr_db,
        "model_sndr": sine_fit(codes, cycles).sndr_db,
        "differing": differing, "largest": int(np.max(np.abs(codes - transistors))),
        "shift": shift, "shift_range": (tied[0][1], tied[-1][1]), "differing_unshifted": at_zero[0],
        "model_4096_sndr": printed(model_folder / "command.log", "sndr_db"),
        "model_4096_sndr_without_drag": without_drag(parameters, work) if bench == "sine" else None,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--out", default=str(ROOT / "doc/model_compare.rst"))
    args = parser.parse_args()
    results = []
    with tempfile.TemporaryDirectory() as work:
        for corner in args.corners.split(","):
            for bench, cycles in SINES.items():
                results.append(compare(corner, bench, cycles, Path(work)))

    lines = [
        ".. generated by scripts/model_compare.py (make model-compare); do not edit",
        "",
        "Model against transistors, code by code",
        "=======================================",
        "",
        "The transistor sine benches (64 conversions of a full-scale coherent sine, extracted core, no "
        "mismatch) against the model with the parameters of its own bench at the same corner, also "
        "without mismatch. The model's delays are counted from the clk pin's edge at one slice, clocked "
        "through the clock driver with the input at its gate through 50 ohm. In the transistor benches "
        "the clock reaches the clk pin through a kit buffer, and the input reaches the 63 slices through "
        "50 ohm into the capacitance of the whole array, which moves every slice's sampling instant "
        "alike. The model's sampling instants are therefore shifted together by the common shift (from "
        "the clock source's edge) that gives the fewest differing codes, and the counts of differing "
        "codes are after that shift. The range of shifts that give that count follows it in parentheses, "
        "and the count at no shift has a column of its own. SNDR is by a three-parameter fit over 64 "
        "codes, and by FFT over the model bench's 4096 codes near Nyquist, which are also run with both "
        "drags of the taps set to zero to show what the drag costs.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - sine",
        "     - transistor SNDR (dB)",
        "     - model SNDR, 64 codes (dB)",
        "     - differing codes (largest difference)",
        "     - common shift (ns)",
        "     - differing codes unshifted",
        "     - model SNDR, 4096 codes near Nyquist (dB)",
        "     - the same without drag (dB)",
    ]
    without = {row["corner"]: row["model_4096_sndr_without_drag"] for row in results if row["bench"] == "sine"}
    for row in results:
        frequency = "18.125 MHz" if row["bench"] == "sine" else "3.125 MHz"
        low, high = row["shift_range"]
        lines += [
            f"   * - {row['corner']}",
            f"     - {frequency}",
            f"     - {row['transistor_sndr']:.2f}",
            f"     - {row['model_sndr']:.2f}",
            f"     - {row['differing']} of 64 ({row['largest']})",
            f"     - {row['shift']:.2f} ({low:.2f} to {high:.2f})",
            f"     - {row['differing_unshifted']}",
            f"     - {row['model_4096_sndr']:.2f}",
            f"     - {without[row['corner']]:.2f}",
        ]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
