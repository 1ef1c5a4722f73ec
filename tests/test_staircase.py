import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from staircase import CONVERSIONS, TAPS, read_thermometer, thermometer_errors  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def waves(shift=0, flips=(), middle=()):
    """A thermometer run at 0.1 ns steps, t[k] high from conversion k + shift, with chosen bits flipped."""
    time = np.arange(0, 1660e-9, 0.1e-9)
    start = 50e-9 + (np.arange(CONVERSIONS) + 0.3) * 25e-9
    bits = np.zeros((len(time), TAPS))
    for tap in range(1, TAPS + 1):
        for conversion in range(CONVERSIONS):
            value = VDD if conversion >= tap + shift else 0.0
            if (tap, conversion) in flips:
                value = VDD - value
            if (tap, conversion) in middle:
                value = VDD / 2
            window = time >= start[conversion]
            bits[window, tap - 1] = value
    return time, bits


def write(path, time, bits):
    rows = np.column_stack([time, np.full(len(time), 1.0), bits])
    header = "time vin " + " ".join(f"t{k}" for k in range(1, TAPS + 1))
    np.savetxt(path, rows, header=header, comments="")


# known answer

def test_ideal_run_has_no_error():
    assert thermometer_errors(*waves(), VDD)[0] == 0


def test_one_flipped_bit_is_one_error():
    count, wrong = thermometer_errors(*waves(flips={(5, 40)}), VDD)
    assert count == 1
    assert wrong[4, 40]


def test_late_or_early_edge_by_one_code():
    assert thermometer_errors(*waves(shift=1), VDD)[0] == TAPS
    assert thermometer_errors(*waves(shift=-1), VDD)[0] == TAPS


def test_inverted_thermometer_counts_every_bit():
    time, bits = waves()
    assert thermometer_errors(time, VDD - bits, VDD)[0] == TAPS * CONVERSIONS


def test_bit_between_levels_is_an_error():
    assert thermometer_errors(*waves(middle={(63, 63), (1, 0)}), VDD)[0] == 2


def test_reader_round_trip(tmp_path):
    time, bits = waves(flips={(10, 3)})
    write(tmp_path / "thermometer.txt", time, bits)
    assert thermometer_errors(*read_thermometer(tmp_path / "thermometer.txt"), VDD)[0] == 1


# missing or garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_thermometer(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(SystemExit):
        read_thermometer(CASES / "staircase_garbled.txt")


def test_missing_column_fails(tmp_path):
    time, bits = waves()
    write(tmp_path / "thermometer.txt", time, bits[:, :-1])
    with pytest.raises(SystemExit):
        read_thermometer(tmp_path / "thermometer.txt")


def test_short_run_fails():
    time, bits = waves()
    keep = time < 1600e-9
    with pytest.raises(SystemExit):
        thermometer_errors(time[keep], bits[keep], VDD)


def test_post_script_fails_without_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "staircase.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "thermometer_errors" not in result.stdout
