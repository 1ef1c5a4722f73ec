#!/usr/bin/env python3
"""Plots of the datasheet from the run folders of `signoff run signoff/agamo.toml` and of make model-compare."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agamo_measure.linearity import file_linearity  # noqa: E402
from agamo_measure.sndr import read_codes  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RAMP_LOW, RAMP_HIGH, RAMP_CONVERSIONS = 0.78, 1.32, 128
MODEL_SAMPLES, MODEL_CYCLES = 4096, 1857
TRANSISTOR_SAMPLES, TRANSISTOR_CYCLES = 64, 29


def folder(runs, bench, name):
    path = runs / "spec" / bench / name
    if not path.is_dir():
        raise SystemExit(f"datasheet_plots: {path} is missing; run signoff run signoff/agamo.toml first")
    return path


def record(path, samples):
    try:
        return read_codes(path, samples)
    except (OSError, ValueError) as error:
        raise SystemExit(f"datasheet_plots: {error}") from None


def transfer(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    vin = RAMP_LOW + np.arange(RAMP_CONVERSIONS) * (RAMP_HIGH - RAMP_LOW) / (RAMP_CONVERSIONS - 1)
    for corner in CORNERS:
        codes = record(folder(runs, "ramp", corner) / "ramp_codes.txt", RAMP_CONVERSIONS)
        axes.step(vin, codes, where="post", color=COLOURS[corner], label=corner, linewidth=1)
    axes.set_xlabel("input at the sampling edge (V)")
    axes.set_ylabel("output code")
    axes.set_title("128-conversion ramp at 40 MS/s, transistors with the extracted core\n"
                   "(ramp bench of signoff run signoff/agamo.toml)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "datasheet_transfer.png", dpi=100)
    plt.close(figure)


def linearity(runs, out):
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        for sample in range(1, 6):
            result = file_linearity(folder(runs, "model", f"{corner}_sample_{sample}") / "servo_codes.txt")
            label = corner if sample == 1 else None
            dnl_axes.plot(result.dnl_codes, result.dnl, color=COLOURS[corner], alpha=0.6, linewidth=0.8, label=label)
            inl_axes.plot(result.codes, result.inl, color=COLOURS[corner], alpha=0.6, linewidth=0.8, label=label)
    for axes, name, limit in ((dnl_axes, "DNL (LSB)", 0.9), (inl_axes, "end-point INL (LSB)", 1.0)):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        axes.axhline(-limit, color="black", linestyle="--", linewidth=0.8)
        axes.set_ylabel(name)
        axes.grid(alpha=0.3)
    dnl_axes.legend(fontsize=8, ncol=3)
    dnl_axes.set_title("real-number model, servo over every code, 5 mismatch samples at 3 corners\n"
                       "(model bench of signoff run signoff/agamo.toml, extracted core)", fontsize=9)
    inl_axes.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(out / "datasheet_linearity.png", dpi=100)
    plt.close(figure)


def spectrum_db(codes):
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    full_scale = (len(codes) * 32.0) ** 2 / 4
    return 10 * np.log10(np.maximum(power, 1e-12) / full_scale)


def spectra(runs, sines, out):
    figure, (model_axes, transistor_axes) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    model = record(folder(runs, "model", "tt_sample_1") / "model_sine_codes.txt", MODEL_SAMPLES)
    transistors = record(folder(sines, "sine", "tt") / "sine_codes.txt", TRANSISTOR_SAMPLES)
    for axes, codes, cycles, title in (
            (model_axes, model, MODEL_CYCLES, "real-number model, 4096 codes, tt mismatch sample 1 (model bench)"),
            (transistor_axes, transistors, TRANSISTOR_CYCLES,
             "transistors with the extracted core, 64 codes, tt (sine bench of make model-compare)")):
        frequency = np.arange(len(codes) // 2 + 1) * 40.0 / len(codes)
        axes.plot(frequency, spectrum_db(codes), linewidth=0.7, marker="." if len(codes) < 100 else None)
        axes.set_ylabel("dBFS")
        axes.set_ylim(-90 if len(codes) > 100 else -60, 5)
        axes.set_title(f"{title}\nsine of {cycles}/{len(codes)} of the clock at 40 MS/s", fontsize=9)
        axes.grid(alpha=0.3)
    transistor_axes.set_xlabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(out / "datasheet_spectrum.png", dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build/signoff/agamo"))
    parser.add_argument("--sines", default=str(ROOT / "build/signoff/agamo.sim.sine"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)
    transfer(runs, out)
    linearity(runs, out)
    spectra(runs, Path(args.sines), out)


if __name__ == "__main__":
    main()
