import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agamo_measure.sndr import read_codes  # noqa: E402
from agamo_measure.spectrum import spectrum  # noqa: E402

SAMPLES = 4096
CYCLES = 1857


def sine_codes(amplitude=31.5, harmonic=0.0, cycles=CYCLES, count=SAMPLES):
    angle = 2 * math.pi * cycles * np.arange(count) / count
    return np.round(31.5 + amplitude * np.sin(angle + 0.3) + harmonic * np.sin(3 * (angle + 0.3))).astype(int)


# known answers

def test_ideal_quantiser():
    result = spectrum(sine_codes(), CYCLES)
    assert result.sndr_db == pytest.approx(6.02 * 6 + 1.76, abs=0.3)
    assert result.enob == pytest.approx(6.0, abs=0.05)


def test_third_harmonic():
    # a third harmonic of 2 LSB against a 31.5 LSB sine, with the quantiser's 1/12 LSB^2
    result = spectrum(sine_codes(harmonic=2.0), CYCLES)
    expected = 10 * math.log10(31.5 ** 2 / 2 / (2.0 ** 2 / 2 + 1 / 12))
    assert result.sndr_db == pytest.approx(expected, abs=0.15)
    assert result.sfdr_db == pytest.approx(20 * math.log10(31.5 / 2.0), abs=0.15)
    # 3 x 1857 folds to bin 4096 - (5571 - 4096) = 2621, above the half rate, so to 1475
    assert result.worst_bin == 1475


def test_nyquist_term_counts_once():
    # an alternating 2 LSB lies wholly in the nyquist bin, with a power of 4 LSB^2 and not half that
    alternating = 2 * (-1) ** np.arange(SAMPLES)
    result = spectrum(sine_codes(amplitude=29.5) + alternating, CYCLES)
    assert result.worst_bin == SAMPLES // 2
    assert result.sfdr_db == pytest.approx(10 * math.log10(29.5 ** 2 / 2 / 4), abs=0.1)
    assert result.sndr_db == pytest.approx(10 * math.log10(29.5 ** 2 / 2 / (4 + 1 / 12)), abs=0.15)


def test_half_amplitude_loses_6_db():
    full = spectrum(sine_codes(harmonic=1.0), CYCLES)
    half = spectrum(sine_codes(amplitude=15.75, harmonic=1.0), CYCLES)
    assert full.sndr_db - half.sndr_db == pytest.approx(20 * math.log10(2), abs=0.6)


# rejected records

@pytest.mark.parametrize("codes, cycles, message", [
    (sine_codes(count=4000), CYCLES, "power of two"),
    (sine_codes(), 1856, "not a coherent record"),
    (sine_codes(), 2048, "not a coherent record"),
    (np.concatenate([sine_codes()[:-1], [64]]), CYCLES, "outside 0 to 63"),
    (np.concatenate([sine_codes()[:-1], [-1]]), CYCLES, "outside 0 to 63"),
])
def test_rejected_record(codes, cycles, message):
    with pytest.raises(ValueError, match=message):
        spectrum(codes, cycles)


def test_read_and_measure(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(map(str, sine_codes(harmonic=2.0))) + "\n")
    assert spectrum(read_codes(path, SAMPLES), CYCLES).worst_bin == 1475


def test_garbled_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(map(str, sine_codes())) + "\n12x\n")
    with pytest.raises(ValueError, match="not a code"):
        spectrum(read_codes(path, SAMPLES), CYCLES)


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_codes(tmp_path / "none.txt", SAMPLES)
