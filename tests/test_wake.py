import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agamo_measure.wake import count_code, drift_figures, rest_figures, settle_time, tap_state  # noqa: E402

PERIOD = 25e-9
CLOCK_START = 20e-9
SLICES = 63


def loads(count):
    return [CLOCK_START + (n + 1) * PERIOD for n in range(count)]


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# settle time

def test_settle_time_known_answer():
    found = [5, 5, 5, 0, 0, 63, 33, 32, 32, 32]
    assert settle_time(found, loads(10), 100.1e-9, 300e-9, 32) == pytest.approx(220e-9 - 100.1e-9)


def test_settle_time_ignores_codes_before_release():
    found = [32] * 10
    assert settle_time(found, loads(10), 100.1e-9, 300e-9, 32) == pytest.approx(120e-9 - 100.1e-9)


def test_settle_time_of_a_run_that_never_settles():
    assert settle_time([5, 5, 5, 31, 32, 32, 31], loads(7), 100.1e-9, 300e-9, 32) == pytest.approx(199.9e-9)


def test_settle_time_of_a_converter_that_never_converts_again():
    found = [5] * 10 + [0] * 20
    assert settle_time(found, loads(30), 300.1e-9, 900e-9, 32) == pytest.approx(599.9e-9)
    assert settle_time([5] * 10, loads(10), 300.1e-9, 900e-9, 5) == pytest.approx(599.9e-9)


@pytest.mark.parametrize("found, loaded", [([], []), ([32, 32], loads(3)), ([32] * 3, loads(2))])
def test_settle_time_short_input(found, loaded):
    with pytest.raises(ValueError):
        settle_time(found, loaded, 100.1e-9, 300e-9, 32)


# rest state at release and tails-on

def rest_run(tau_bias=10e-9, tau_taps=40e-9, offset=1e-3):
    time = np.arange(0, 400e-9, 0.05e-9)
    release = 100e-9
    after = np.clip(time - release, 0, None)
    ladder = np.tile(0.8 + 0.5 * np.arange(1, SLICES + 1) / 64, (time.size, 1))
    rest = 1.05 + offset * np.linspace(-1, 1, SLICES)
    taps = ladder + (rest - ladder) * np.exp(-after / tau_taps)[:, None]
    nbias = 0.8 * (1 - np.exp(-after / tau_bias))
    return time, nbias, taps, ladder, release, rest


def test_rest_figures_known_answer():
    time, nbias, taps, ladder, release, rest = rest_run()
    result = rest_figures(time, nbias, taps, ladder, release)
    on = 10e-9 * math.log(10)
    assert result["tails_on_ns"] == pytest.approx(on * 1e9, abs=0.06)
    assert result["taps_spread_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["taps_rest_v"] == pytest.approx(1.05, abs=1e-9)
    errors = (rest - ladder[0]) * math.exp(-on / 40e-9)
    assert result["taps_error_mv"] == pytest.approx(np.mean(errors) * 1e3, rel=0.01)
    assert result["taps_error_worst_mv"] == pytest.approx(errors[0] * 1e3, rel=0.01)
    assert result["taps_error_worst_mv"] > 0


def test_rest_figures_sign_follows_the_taps():
    time, nbias, taps, ladder, release, _ = rest_run()
    low = rest_figures(time, nbias, 2 * ladder - taps, ladder, release)
    high = rest_figures(time, nbias, taps, ladder, release)
    assert low["taps_error_worst_mv"] == pytest.approx(-high["taps_error_worst_mv"])
    assert low["taps_error_mv"] == pytest.approx(-high["taps_error_mv"])


def test_rest_figures_tails_that_never_turn_on():
    time, nbias, taps, ladder, release, _ = rest_run()
    with pytest.raises(ValueError):
        rest_figures(time, np.zeros_like(nbias), taps, ladder, release)


@pytest.mark.parametrize("change", ["short taps", "short ladder", "short nbias", "flat taps", "late release",
                                    "garbled tap"])
def test_rest_figures_garbled_or_short(change):
    time, nbias, taps, ladder, release, _ = rest_run()
    if change == "short taps":
        taps = taps[:-1]
    elif change == "short ladder":
        ladder = ladder[:, :-1]
    elif change == "short nbias":
        nbias = nbias[:-1]
    elif change == "flat taps":
        taps = taps[:, 0]
    elif change == "garbled tap":
        taps = taps.copy()
        taps[len(time) // 2, 5] = np.nan
    else:
        release = time[-1] + 1e-9
    with pytest.raises(ValueError):
        rest_figures(time, nbias, taps, ladder, release)


# codes before power-down

def test_count_code():
    assert count_code([58] * 9 + [57, 58, 58], 58, 10) == 9
    assert count_code([0] * 10 + [58], 58, 10) == 0


def test_count_code_short():
    with pytest.raises(ValueError):
        count_code([58] * 9, 58, 10)


# tap state and drift

def test_tap_state_known_answer():
    taps = 1.05 + 1e-3 * np.arange(SLICES) / (SLICES - 1)
    state = tap_state(taps)
    assert state["tap32_v"] == pytest.approx(1.0505)
    assert state["taps_mean_v"] == pytest.approx(1.0505)
    assert state["taps_spread_mv"] == pytest.approx(1.0)
    assert tap_state(taps, tap=1)["tap1_v"] == pytest.approx(1.05)


@pytest.mark.parametrize("taps, tap", [
    (np.full(SLICES, 1.05), 64),
    (np.full(SLICES, 1.05), 0),
    (np.full((2, SLICES), 1.05), 32),
    (np.append(np.full(SLICES - 1, 1.05), np.nan), 32),
    (np.array([]), 32),
])
def test_tap_state_garbled(taps, tap):
    with pytest.raises(ValueError):
        tap_state(taps, tap)


def drift_run():
    time = np.array([0, 290e-9, 1e-6, 10e-6, 1e-3, 10.001e-3])
    # every tap falls by 1 mV a millisecond from 1.06 V, tap n 0.1 mV above tap n-1
    taps = 1.06 - time[:, None] + 1e-4 * np.arange(SLICES)[None, :]
    return time, taps


def test_drift_figures_known_answer():
    time, taps = drift_run()
    states = drift_figures(time, taps, 290e-9, [2e-6, 1e-3, 10e-3])
    for state, delay in zip(states, [2e-6, 1e-3, 10e-3]):
        start = 1.06 - (290e-9 + delay)
        assert state["tap32_v"] == pytest.approx(start + 31e-4, abs=1e-9)
        assert state["taps_mean_v"] == pytest.approx(start + 31e-4, abs=1e-9)
        assert state["taps_spread_mv"] == pytest.approx(6.2, abs=1e-6)
    assert states[2]["tap32_v"] - states[0]["tap32_v"] == pytest.approx(-(10e-3 - 2e-6), abs=1e-9)


@pytest.mark.parametrize("change", ["outside", "before", "short taps", "time back", "nan time"])
def test_drift_figures_garbled_or_short(change):
    time, taps = drift_run()
    start, delays = 290e-9, [2e-6, 10e-3]
    if change == "outside":
        delays = [2e-6, 11e-3]
    elif change == "before":
        delays = [-1e-6]
    elif change == "short taps":
        taps = taps[:-1]
    elif change == "time back":
        time = time[[0, 2, 1, 3, 4, 5]]
    else:
        time = time.copy()
        time[3] = np.nan
    with pytest.raises(ValueError):
        drift_figures(time, taps, start, delays)


# post scripts on written runs

def run_script(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_DVDD="1.8")
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def write_columns(path, time, columns):
    np.savetxt(path, np.column_stack([time, columns]), fmt="%.10e")


def write_wake_run(folder, found):
    time = np.arange(0, 2990e-9, 0.25e-9)
    code = np.zeros(time.size, dtype=int)
    for n, value in enumerate(found):
        code[time >= CLOCK_START + (n + 1) * PERIOD + 0.5e-9] = value
    bits = 1.8 * ((code[:, None] >> np.arange(6)[None, :]) & 1)
    write_columns(folder / "codes.txt", time, bits)

    release = 2290.1e-9
    coarse = np.union1d(np.arange(0, 2990e-9, 1e-9), [release])
    after = np.clip(coarse - release, 0, None)
    ladder = np.tile(0.8 + 0.5 * np.arange(1, SLICES + 1) / 64, (coarse.size, 1))
    rest = 1.05 + 1e-3 * np.linspace(-1, 1, SLICES)
    taps = ladder + (rest - ladder) * np.exp(-after / 40e-9)[:, None]
    nbias = 0.8 * (1 - np.exp(-after / 10e-9))
    write_columns(folder / "taps.txt", coarse, np.column_stack([nbias, taps, ladder]))


def test_wake_codes_script(tmp_path):
    found = [58] * 9 + [57] + [0] * 91 + [63, 7, 5, 6] + [5] * 13
    write_wake_run(tmp_path, found)
    result = run_script("wake_codes.py", tmp_path, "58", "5")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["codes_before"] == 9
    # the 106th code, loaded at edge 106, is the first of the run of fives
    assert values["settle_ns"] == pytest.approx((CLOCK_START + 106 * PERIOD - 2290.1e-9) * 1e9, abs=0.01)
    assert values["taps_spread_mv"] == pytest.approx(2.0, abs=1e-3)
    assert values["taps_rest_v"] == pytest.approx(1.05, abs=1e-4)
    assert values["tails_on_ns"] == pytest.approx(23, abs=1)


def test_wake_codes_script_of_a_converter_that_stops(tmp_path):
    write_wake_run(tmp_path, [58] * 10 + [0] * 107)
    result = run_script("wake_codes.py", tmp_path, "58", "5")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_ns"] == pytest.approx(699.9)


@pytest.mark.parametrize("damage", ["no codes", "short codes", "garbled taps", "nan taps", "no arguments"])
def test_wake_codes_script_fails(tmp_path, damage):
    write_wake_run(tmp_path, [58] * 10 + [0] * 91 + [5] * 16)
    arguments = ["58", "5"]
    if damage == "no codes":
        (tmp_path / "codes.txt").unlink()
    elif damage == "short codes":
        lines = (tmp_path / "codes.txt").read_text().splitlines()
        (tmp_path / "codes.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    elif damage == "garbled taps":
        text = (tmp_path / "taps.txt").read_text()
        (tmp_path / "taps.txt").write_text(text[:len(text) // 2] + "x" + text[len(text) // 2:])
    elif damage == "nan taps":
        lines = (tmp_path / "taps.txt").read_text().splitlines()
        lines[5] = lines[5].replace(lines[5].split()[3], "nan", 1)
        (tmp_path / "taps.txt").write_text("\n".join(lines) + "\n")
    else:
        arguments = []
    assert run_script("wake_codes.py", tmp_path, *arguments).returncode != 0


def write_drift_run(folder, edges=11):
    rest = np.full(SLICES, 1.05) + 1e-4 * np.arange(SLICES)
    np.savetxt(folder / "rest.txt", np.concatenate([[rest[0]], rest])[None, :], fmt="%.10e")
    clock_time = np.arange(0, 400e-9, 0.5e-9)
    phase = (clock_time - CLOCK_START) % PERIOD
    clock = np.where((clock_time >= CLOCK_START) & (clock_time < CLOCK_START + edges * PERIOD)
                     & (phase < PERIOD / 2), 1.8, 0.0)
    time = np.concatenate([clock_time, np.linspace(400e-9, 10.001e-3, 2000)])
    clock = np.concatenate([clock, np.zeros(2000)])
    # taps fall by 1 mV a millisecond after pd rises at 290.1 ns
    taps = rest[None, :] + 0.01 - np.clip(time - 290.1e-9, 0, None)[:, None]
    write_columns(folder / "drift.txt", time, np.column_stack([clock, taps]))


def test_rest_drift_script(tmp_path):
    write_drift_run(tmp_path)
    result = run_script("rest_drift.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tap32_rest_v"] == pytest.approx(1.0531, abs=1e-5)
    assert values["taps_spread_rest_mv"] == pytest.approx(6.2, abs=1e-3)
    assert values["tap32_2us_v"] == pytest.approx(1.0631 - 2e-6, abs=1e-5)
    assert values["tap32_1ms_v"] == pytest.approx(1.0621, abs=1e-5)
    assert values["taps_mean_10ms_v"] == pytest.approx(1.0531, abs=1e-5)
    assert values["tap32_10ms_from_rest_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("damage", ["no rest", "short rest", "running clock", "short drift"])
def test_rest_drift_script_fails(tmp_path, damage):
    write_drift_run(tmp_path, edges=40 if damage == "running clock" else 11)
    if damage == "no rest":
        (tmp_path / "rest.txt").unlink()
    elif damage == "short rest":
        (tmp_path / "rest.txt").write_text(" ".join((tmp_path / "rest.txt").read_text().split()[:40]) + "\n")
    elif damage == "short drift":
        lines = (tmp_path / "drift.txt").read_text().splitlines()
        (tmp_path / "drift.txt").write_text("\n".join(lines[:-1500]) + "\n")
    assert run_script("rest_drift.py", tmp_path).returncode != 0
