#!/usr/bin/env python3
"""The model's codes against the transistor sine benches' 64 codes, sample by sample."""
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
# common shifts of the model's clock from the clk pin's edge, in ns, that the search tries
COARSE = np.round(np.arange(-3.0, 3.0001, 0.2), 3)
FINE = np.arange(-0.2, 0.2001, 0.04)


def run_folder(bench, corner, root=None):
    root = root or ROOT / f"build/signoff/agamo.sim.{bench}"
    folders = sorted((Path(root) / f"spec/{bench}").glob(f"{corner}*"))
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


def replaced(parameters, **values):
    lines = parameters.split("\n")
    for name, value in values.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(found) != 1:
            raise SystemExit(f"model_compare: the parameter file holds {name} {len(found)} times")
        lines[found[0]] = f"{name} {value}"
    return "\n".join(lines)


def without_drag(parameters, work):
    """The model bench's 4096-code sine near Nyquist again, with both drags set to zero."""
    lines = replaced(parameters, drag_above=0, drag_below=0)
    codes = model_codes(compile_sine(LONG_CYCLES, work, LONG_SAMPLES), lines, None, work, LONG_SAMPLES)
    return spectrum(codes, LONG_CYCLES).sndr_db


def reference_delay(parameters, cycles):
    """Slice 32's delay in ns at the slope with which the sine crosses mid-scale."""
    values = {line.split()[0]: line.split()[1] for line in parameters.split("\n") if len(line.split()) == 2}
    rows = [line.split() for line in parameters.split("\n") if re.match(r"^\d+ ", line)]
    found = [float(row[3]) for row in rows if int(row[0]) == 32]
    if len(found) != 1 or not {"slope_fast", "slope_slow", "delay_slow_ns"} <= set(values):
        raise SystemExit("model_compare: no delay of slice 32 or of the slow slope in the parameter file")
    fast, slow, extra = (float(values[name]) for name in ("slope_fast", "slope_slow", "delay_slow_ns"))
    slope = 2 * np.pi * cycles / SAMPLES * 0.04 * 0.238
    return found[0] + extra * max(0.0, (fast - slope) / (fast - slow))


def printed(path, name):
    found = re.findall(rf"^{name} = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"model_compare: {path} prints {name} {len(found)} times")
    return float(found[0])


def compare(corner, bench, cycles, work, model_root=None):
    transistors = record(run_folder(bench, corner) / "sine_codes.txt")
    model_folder = run_folder("model", corner, model_root)
    log = model_folder / "command.log"
    # the transistors are silent in transient, so the model runs without its noise
    parameters = replaced((model_folder / "model_parameters.txt").read_text(), noise_v=0)
    pin_edge = CLOCK_SOURCE_EDGE + printed(log, "clk_pin_ps") * 1e-3
    vvp = compile_sine(cycles, work)
    rows = []
    # a coarse search, then a fine one about its best shift
    for shifts in (COARSE, None):
        if shifts is None:
            centre = min(rows, key=lambda row: row[0])[1]
            shifts = [shift for shift in np.round(centre + FINE, 3) if all(shift != row[1] for row in rows)]
        for shift in shifts:
            codes = model_codes(vvp, parameters, pin_edge + shift, work)
            rows.append((int(np.sum(codes != transistors)), shift, codes))
    rows.sort(key=lambda row: row[1])
    fewest = min(row[0] for row in rows)
    tied = [row for row in rows if row[0] == fewest]
    differing, shift, codes = tied[len(tied) // 2]
    at_zero = next(row for row in rows if abs(row[1]) < 1e-9)
    # slice 32 samples its input node tau_32 before the model's clock, so the transistors sample the
    # vin pin that long before the shifted edge
    return {
        "corner": corner, "bench": bench, "aperture": shift - reference_delay(parameters, cycles),
        "transistor_sndr": sine_fit(transistors, cycles).sndr_db,
        "model_sndr": sine_fit(codes, cycles).sndr_db,
        "differing": differing, "largest": int(np.max(np.abs(codes - transistors))),
        "shift": shift, "shift_range": (tied[0][1], tied[-1][1]), "differing_unshifted": at_zero[0],
        "largest_unshifted": int(np.max(np.abs(at_zero[2] - transistors))),
        "model_sndr_unshifted": sine_fit(at_zero[2], cycles).sndr_db,
        "model_4096_sndr": printed(log, "sndr_db"),
        "model_4096_sndr_without_drag": without_drag(parameters, work) if bench == "sine" else None,
        "input_ns": 50.0 * printed(log, "input_pf_1050mv") * 1e-3,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--out", default=str(ROOT / "doc/model_compare.rst"))
    parser.add_argument("--model-runs", help="run folder of the model benches (default the make target's)")
    args = parser.parse_args()
    results = []
    with tempfile.TemporaryDirectory() as work:
        for corner in args.corners.split(","):
            for bench, cycles in SINES.items():
                results.append(compare(corner, bench, cycles, Path(work), args.model_runs))

    lines = [
        ".. generated by scripts/model_compare.py (make model-compare); do not edit",
        "",
        "Model against transistors, code by code",
        "=======================================",
        "",
        "The transistor sine benches (64 conversions of a full-scale coherent sine, extracted core, no "
        "mismatch) against the model with the parameters of its own bench at the same corner, also "
        "without mismatch and without its noise. The model's clock rises at the clk pin's edge, which "
        "lags the clock source's by the kit buffer's delay that the model bench's timing slice measures "
        "(clk_pin_ps), and its input passes 50 ohm into the array's input capacitance at mid-scale from "
        "the model bench's ac run. The codes are compared so, unshifted, and again with the model's "
        "clock shifted by the shift that gives the fewest differing codes (the range of shifts with that "
        "count in parentheses). The aperture delay is the time from the clk pin's edge to the instant at "
        "which the transistors sample the vin pin, taken as slice 32's sampling instant in the model at "
        "that best shift; a negative figure lies before the edge. SNDR is by a three-parameter fit over "
        "64 codes, and by FFT over the model bench's 4096 codes near Nyquist, which are also run with "
        "both drags of the taps set to zero to show what the drag costs.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - sine",
        "     - transistor SNDR (dB)",
        "     - model SNDR unshifted, 64 codes (dB)",
        "     - differing codes unshifted (largest difference)",
        "     - best shift (ns)",
        "     - differing codes at the best shift",
        "     - aperture delay (ns)",
        "     - input RC (ns)",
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
            f"     - {row['model_sndr_unshifted']:.2f}",
            f"     - {row['differing_unshifted']} of 64 ({row['largest_unshifted']})",
            f"     - {row['shift']:.2f} ({low:.2f} to {high:.2f})",
            f"     - {row['differing']} of 64 ({row['largest']})",
            f"     - {row['aperture']:.2f}",
            f"     - {row['input_ns']:.2f}",
            f"     - {row['model_4096_sndr']:.2f}",
            f"     - {without[row['corner']]:.2f}",
        ]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
