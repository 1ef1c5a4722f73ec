import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agamo_measure.netlist import NetlistError, subcircuits  # noqa: E402
from agamo_measure.noise import (NoiseError, integrated_power, integration_time, latch_noise,  # noqa: E402
                                 noise_spectra, preamp_noise, read_raw, rms)

BENCH = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise_bench = importlib.util.module_from_spec(BENCH)
BENCH.loader.exec_module(noise_bench)

FREQUENCY = np.logspace(4, 11, 141)
POLE = 80e6
GAIN = 9.0
GROUPS = {"loads": r"^xpreamp\.xload", "pair": r"^xpreamp\.x[ab]\d", "ladder": r"^xladder\.", "rvin": r"^rvin$"}
# input-referred white densities, V/sqrt(Hz)
DENSITIES = {"r.xpreamp.xloadp.rbody": 1.7e-9, "r.xpreamp.xloadn.rbody": 1.7e-9, "m.xpreamp.xa1.mnfet": 6e-9,
             "m.xpreamp.xb1.mnfet": 6e-9, "r.xladder.xunit1.rpoly": 2e-9, "rvin": 0.9e-9}


def write_raw(path, columns, flags="real"):
    names = list(columns)
    points = len(next(iter(columns.values())))
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def pole(frequency=FREQUENCY):
    return 1 / np.sqrt(1 + (frequency / POLE) ** 2)


def preamp_columns(densities=DENSITIES, parts=False):
    """Each device's white input density through a single-pole preamp of gain GAIN."""
    columns = {"frequency": FREQUENCY}
    output = np.zeros_like(FREQUENCY)
    for path, density in densities.items():
        column = density * GAIN * pole()
        prefix = "onoise." if path.startswith("m.") else "onoise_"
        columns[prefix + path] = column
        if parts:
            columns[prefix + path + (".id" if path.startswith("m.") else "_thermal")] = column
        output = output + column ** 2
    columns["onoise_spectrum"] = np.sqrt(output)
    columns["inoise_spectrum"] = np.sqrt(output) / (GAIN * pole())
    return columns


def band(density):
    return density * math.sqrt(math.pi / 2 * POLE)


def test_white_density_over_one_pole():
    density = 7e-9
    assert rms(FREQUENCY, density * pole()) == pytest.approx(band(density), rel=0.002)
    assert integrated_power(FREQUENCY, np.full_like(FREQUENCY, 4.0), 1e6, 2e6) == pytest.approx(4e6, rel=1e-9)


def test_preamp_noise_known(tmp_path):
    spectra = noise_spectra(write_raw(tmp_path / "preamp.raw", preamp_columns(parts=True)))
    result = preamp_noise(spectra, GROUPS, bench=("rvin",), required=("loads", "ladder"))
    assert result.gain == pytest.approx(GAIN, rel=1e-6)
    assert result.corner == pytest.approx(POLE, rel=0.01)
    assert result.bandwidth == pytest.approx(math.pi / 2 * POLE, rel=0.002)
    assert result.shares["loads"] == pytest.approx(band(1.7e-9 * math.sqrt(2)), rel=0.002)
    assert result.shares["pair"] == pytest.approx(band(6e-9 * math.sqrt(2)), rel=0.002)
    assert result.shares["ladder"] == pytest.approx(band(2e-9), rel=0.002)
    assert result.shares["rvin"] == pytest.approx(band(0.9e-9), rel=0.002)
    macro = math.sqrt(2 * 1.7e-9 ** 2 + 2 * 6e-9 ** 2 + 2e-9 ** 2)
    assert result.macro == pytest.approx(band(macro), rel=0.002)
    assert result.density == pytest.approx(macro, rel=0.002)
    assert result.total == pytest.approx(band(math.hypot(macro, 0.9e-9)), rel=0.002)
    assert result.shares["other"] == 0 if "other" in result.shares else True


def test_silent_load_fails(tmp_path):
    silent = {**DENSITIES, "r.xpreamp.xloadp.rbody": 0.0, "r.xpreamp.xloadn.rbody": 0.0}
    spectra = noise_spectra(write_raw(tmp_path / "preamp.raw", preamp_columns(silent)))
    with pytest.raises(NoiseError, match="loads makes no noise"):
        preamp_noise(spectra, GROUPS, bench=("rvin",), required=("loads", "ladder"))


def test_silent_ladder_fails(tmp_path):
    silent = {**DENSITIES, "r.xladder.xunit1.rpoly": 0.0}
    spectra = noise_spectra(write_raw(tmp_path / "preamp.raw", preamp_columns(silent)))
    with pytest.raises(NoiseError, match="ladder makes no noise"):
        preamp_noise(spectra, GROUPS, bench=("rvin",), required=("loads", "ladder"))


def test_missing_ladder_fails(tmp_path):
    missing = {path: density for path, density in DENSITIES.items() if "xladder" not in path}
    spectra = noise_spectra(write_raw(tmp_path / "preamp.raw", preamp_columns(missing)))
    with pytest.raises(NoiseError, match="no device of group ladder"):
        preamp_noise(spectra, GROUPS, bench=("rvin",), required=("loads", "ladder"))


def test_band_left_open_fails(tmp_path):
    columns = preamp_columns()
    columns["onoise_r.xpreamp.xloadp.rbody"] = np.full_like(FREQUENCY, 1e-9)
    columns["onoise_spectrum"] = np.sqrt(sum(column ** 2 for name, column in columns.items()
                                             if name.startswith("onoise_r") or name.startswith("onoise.m")
                                             or name == "onoise_rvin"))
    spectra = noise_spectra(write_raw(tmp_path / "preamp.raw", columns))
    with pytest.raises(NoiseError, match="last decade"):
        preamp_noise(spectra, GROUPS, bench=("rvin",), required=("loads", "ladder"))


def test_devices_must_add_up_to_the_total(tmp_path):
    columns = preamp_columns()
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.1
    with pytest.raises(NoiseError, match="differs from the total"):
        noise_spectra(write_raw(tmp_path / "preamp.raw", columns))


def test_missing_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="No such file"):
        noise_spectra(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage", ["value", "cut", "header", "complex", "order", "no_total"])
def test_garbled_file_fails(tmp_path, damage):
    columns = preamp_columns()
    if damage == "no_total":
        del columns["inoise_spectrum"]
    path = write_raw(tmp_path / "preamp.raw", columns, flags="complex" if damage == "complex" else "real")
    text = path.read_text()
    if damage == "value":
        head, values = text.split("Values:")
        text = head + "Values:" + values.replace("e-", "x-", 1)
    elif damage == "cut":
        text = text[:len(text) * 2 // 3]
    elif damage == "header":
        text = text.replace("No. Points", "Points")
    elif damage == "order":
        text = text.replace("\n 1\t", "\n 2\t", 1)
    path.write_text(text)
    with pytest.raises(NoiseError):
        noise_spectra(path)


def test_read_raw_names_and_values(tmp_path):
    names, values = read_raw(write_raw(tmp_path / "small.raw", {"frequency": np.array([1.0, 2.0]),
                                                                "onoise_spectrum": np.array([3.0, 4.0])}))
    assert names == ["frequency", "onoise_spectrum"]
    assert values.tolist() == [[1.0, 3.0], [2.0, 4.0]]


def test_integration_time_known():
    times = np.arange(0, 5e-9, 1e-12)
    clock = np.clip((times - 1e-9) / 100e-12, 0, 1) * 1.8
    falling = 1.8 - np.clip(times - 1.05e-9, 0, None) * 0.5e9
    assert integration_time(times, clock, falling, falling, 1.8, 0.5) == pytest.approx(1.0e-9, rel=1e-3)
    # the lower output counts, in either order
    assert integration_time(times, clock, falling, falling + 0.2, 1.8, 0.5) == pytest.approx(1.0e-9, rel=1e-3)
    assert integration_time(times, clock, falling + 0.2, falling, 1.8, 0.5) == pytest.approx(1.0e-9, rel=1e-3)


def test_integration_time_of_a_latch_that_decides():
    """A mismatched latch: one output falls to ground, the other dips and recovers to the supply, so
    their mean ends at half the supply and never falls by 0.9 V."""
    times = np.arange(0, 8e-9, 1e-12)
    clock = np.clip((times - 1e-9) / 100e-12, 0, 1) * 1.8
    winner = np.clip(1.8 - np.clip(times - 1.05e-9, 0, None) * 0.6e9, 0, None)
    loser = 1.8 - 0.5 * np.exp(-((times - 1.8e-9) / 0.4e-9) ** 2)
    assert np.min((winner + loser) / 2) >= 0.9 - 1e-12
    assert integration_time(times, clock, winner, loser, 1.8, 0.9) == pytest.approx(1.5e-9, rel=1e-3)
    assert integration_time(times, clock, loser, winner, 1.8, 0.9) == pytest.approx(1.5e-9, rel=1e-3)


def test_integration_time_fails_without_a_fall():
    times = np.arange(0, 5e-9, 1e-12)
    clock = np.clip((times - 1e-9) / 100e-12, 0, 1) * 1.8
    with pytest.raises(NoiseError, match="never fall"):
        integration_time(times, clock, np.full_like(times, 1.8), np.full_like(times, 1.8), 1.8, 0.5)
    with pytest.raises(NoiseError, match="never rises"):
        integration_time(times, np.zeros_like(times), times, times, 1.8, 0.5)


def test_latch_noise_white(tmp_path):
    density = 11e-9
    columns = {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, 3e-9),
               "onoise.m.xprobe.xinp.mnfet": np.full_like(FREQUENCY, 3e-9),
               "inoise_spectrum": np.full_like(FREQUENCY, density)}
    spectra = noise_spectra(write_raw(tmp_path / "latch.raw", columns))
    sigma, bandwidth = latch_noise(spectra, 1.25e-9, 1e4)
    assert bandwidth == pytest.approx(400e6)
    assert sigma == pytest.approx(density * math.sqrt(400e6 - 1e4), rel=1e-6)
    with pytest.raises(NoiseError):
        latch_noise(spectra, 0.0, 1e4)


def cells():
    found = {}
    for name in ("strongarm", "preamp", "slice", "ladder"):
        found.update(subcircuits((ROOT / "circuits" / f"{name}.sp").read_text()))
    return found


def test_probe_cell_brings_out_the_pair_drains():
    text, threshold, loads = noise_bench.probe_cell(cells())
    assert text.split("\n")[0] == f".subckt {noise_bench.PROBE} vdda vssa inp inn ck outp outn drainp drainn"
    assert threshold == "@m.xprobe.xlatchpp.msky130_fd_pr__pfet_01v8[vth]"
    assert len(loads.split("\n")) == 5 and all("m=62 mult=62" in line for line in loads.split("\n"))
    assert loads.split("\n")[0].startswith("xtailothers 0 ck 0 0 sky130_fd_pr__nfet_01v8")


def test_probe_cell_needs_a_cross_coupled_pfet():
    found = cells()
    ports, body = found["strongarm"]
    found["strongarm"] = (ports, [line for line in body if not line.startswith("xlatchp")])
    with pytest.raises(NetlistError, match="cross-coupled"):
        noise_bench.probe_cell(found)


def test_preamp_probes_and_tap_capacitors():
    found = cells()
    tail, pair = noise_bench.preamp_probes(found)
    assert tail == "@m.xpreamp.xtail.msky130_fd_pr__nfet_01v8[id]"
    assert pair.count("[gm]") == 4 and "xb1" not in pair
    capacitors = noise_bench.tap_capacitors(found, ["tap1", "tap2"]).split("\n")
    assert capacitors == ["xtapcap1_0 tap1 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=155",
                          "xtapcap1_1 0 tap1 sky130_fd_pr__cap_mim_m3_2 w=11 l=155",
                          "xtapcap2_0 tap2 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=155",
                          "xtapcap2_1 0 tap2 sky130_fd_pr__cap_mim_m3_2 w=11 l=155"]
