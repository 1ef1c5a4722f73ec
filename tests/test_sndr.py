import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agamo_measure.sndr import read_codes, sine_fit  # noqa: E402

CASES = ROOT / "tests" / "cases"


def quantised(count, cycles, amplitude=32.0, centre=31.5, phase=0.3):
    angle = 2 * math.pi * cycles * np.arange(count) / count + phase
    return np.clip(np.floor(centre + amplitude * np.sin(angle) + 0.5), 0, 63).astype(int)


# known answers

def test_ideal_quantiser():
    # a long coherent record of an ideal 6-bit quantiser gives 6.02 N + 1.76 dB
    fit = sine_fit(quantised(4096, 1001, amplitude=31.9), 1001)
    assert fit.sndr_db == pytest.approx(37.88, abs=0.3)
    assert fit.amplitude == pytest.approx(31.9, abs=0.1)
    assert fit.offset == pytest.approx(31.5, abs=0.02)
    assert 0.45 < abs(fit.worst()[1]) < 0.6


def test_fit_matches_fft():
    codes = quantised(64, 29)
    codes[17] += 2
    fit = sine_fit(codes, 29)
    spectrum = np.abs(np.fft.rfft(codes)) ** 2
    noise = 2 * (spectrum[1:32].sum() - spectrum[29]) + spectrum[32]
    assert fit.sndr_db == pytest.approx(10 * math.log10(2 * spectrum[29] / noise), abs=1e-6)


def test_half_amplitude():
    full = sine_fit(quantised(64, 29, amplitude=31.0), 29)
    half = sine_fit(quantised(64, 29, amplitude=15.5), 29)
    assert full.amplitude == pytest.approx(31.0, abs=0.2)
    assert half.amplitude == pytest.approx(15.5, abs=0.2)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.0, abs=1.5)


def test_inverted_sine():
    codes = quantised(64, 29, phase=0.7)
    upright = sine_fit(codes, 29)
    inverted = sine_fit(63 - codes, 29)
    assert inverted.amplitude == pytest.approx(upright.amplitude, abs=1e-9)
    assert inverted.sndr_db == pytest.approx(upright.sndr_db, abs=1e-9)
    assert inverted.offset == pytest.approx(63 - upright.offset, abs=1e-9)
    assert abs(math.remainder(inverted.phase - upright.phase, 2 * math.pi)) == pytest.approx(math.pi, abs=1e-9)


# worst error, signed, in both orders

@pytest.mark.parametrize("first, second, sample, sign", [
    (+2, -4, 40, -1),
    (-4, +2, 5, -1),
    (+4, -2, 5, +1),
    (-2, +4, 40, +1),
])
def test_worst_error(first, second, sample, sign):
    codes = quantised(64, 5, amplitude=28.0)
    codes[5] += first
    codes[40] += second
    index, error = sine_fit(codes, 5).worst()
    assert index == sample
    assert sign * error == pytest.approx(4.0, abs=0.7)


# bad records and files

@pytest.mark.parametrize("codes, cycles, message", [
    ([31] * 4, 1, "at least 8"),
    (list(quantised(64, 29)), 32, "coherent"),
    (list(quantised(64, 29)), 8, "coherent"),
    (list(quantised(64, 29)), 0, "coherent"),
    ([64] + list(quantised(63, 29)), 29, "outside"),
])
def test_rejected_record(codes, cycles, message):
    with pytest.raises(ValueError, match=message):
        sine_fit(codes, cycles)


def test_garbled_file():
    with pytest.raises(ValueError, match="not a code"):
        read_codes(CASES / "sine_codes_garbled.txt", 12)


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_codes(tmp_path / "absent.txt", 64)


def test_full_record():
    codes = read_codes(CASES / "sine_codes_full.txt", 64)
    assert codes == list(quantised(64, 29))


@pytest.mark.parametrize("name, message", [
    ("sine_codes_cut.txt", "63 codes, not 64"),
    ("sine_codes_long.txt", "65 codes, not 64"),
    ("sine_codes_cut_midline.txt", "cut off inside its last line"),
])
def test_record_of_wrong_length(name, message):
    with pytest.raises(ValueError, match=message):
        read_codes(CASES / name, 64)


def test_command():
    result = subprocess.run([sys.executable, "-m", "agamo_measure.sndr", CASES / "sine_codes_full.txt", "64", "29"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["sndr_db"]) == pytest.approx(sine_fit(quantised(64, 29), 29).sndr_db, abs=1e-3)


@pytest.mark.parametrize("name", [
    "sine_codes_garbled.txt", "absent.txt", "sine_codes_cut.txt", "sine_codes_long.txt", "sine_codes_cut_midline.txt",
])
def test_command_rejects(name):
    result = subprocess.run([sys.executable, "-m", "agamo_measure.sndr", CASES / name, "64", "29"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "error" in result.stderr
    assert result.stdout == ""
