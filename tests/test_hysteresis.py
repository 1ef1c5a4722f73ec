import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from agamo_measure.thresholds import Ladder  # noqa: E402
from test_model import MODEL, SINE, parameters, run  # noqa: E402

SLICE = 32
# a slow sine of 6.1 mV about tap 32, short of the next taps 7.4 mV away: three periods of 240
# conversions, 0.16 mV a conversion where it crosses the tap
AMPLITUDE = 6.1e-3
SAMPLES = 720
CYCLES = 3
DELAY_NS = 1.3


def seen_inputs(middle):
    """The input each comparator sees at each sample, from the bench's chords of 0.5 ns."""
    omega = 2 * math.pi * CYCLES / SAMPLES / 25.0
    moments = 150.0 + 25.0 * np.arange(SAMPLES) - DELAY_NS
    start = np.floor(moments / 0.5) * 0.5
    level = middle + AMPLITUDE * np.sin(omega * start)
    slope = (middle + AMPLITUDE * np.sin(omega * (start + 0.5)) - level) / 0.5
    return level + slope * (moments - start)


@pytest.mark.parametrize("hysteresis", [4e-3, -4e-3])
def test_hysteresis_moves_the_switching_points(tmp_path, hysteresis):
    per_slice = np.zeros(63)
    per_slice[SLICE - 1] = hysteresis
    tap = Ladder(1.0, 12.0, 4.3).taps()[SLICE - 1]
    done = run(tmp_path, MODEL + SINE, "model_sine", parameters(hysteresis=per_slice, delay_ns=DELAY_NS),
               [f"SAMPLES={SAMPLES}", f"CYCLES={CYCLES}", f"AMPLITUDE={AMPLITUDE}", f"MIDDLE={tap}"])
    assert done.returncode == 0, done.stdout
    codes = np.array([int(word) for word in (tmp_path / "model_sine_codes.txt").read_text().split()])
    assert len(codes) == SAMPLES and set(codes) <= {SLICE - 1, SLICE}

    # a decision of 1 holds until vin falls below the tap less h/2, and a 0 until vin rises above
    # the tap plus h/2; from the first peak on, where the state no longer depends on the start
    seen = seen_inputs(tap) - tap
    first_peak = SAMPLES // CYCLES // 4
    expected = [True]
    for margin in seen[first_peak + 1:]:
        expected.append(margin + hysteresis * (expected[-1] - 0.5) > 0)
    decided = codes[first_peak:] == SLICE
    assert list(decided) == expected

    # the first switch down after the peak and up after the trough lie h apart, so a negative h
    # puts the rising switch below the falling one
    trough = first_peak + SAMPLES // CYCLES // 2
    down = first_peak + int(np.argmax(codes[first_peak:] != SLICE))
    up = trough + int(np.argmax(codes[trough:] == SLICE))
    step = 2 * math.pi * AMPLITUDE * CYCLES / SAMPLES
    assert seen[down] == pytest.approx(-hysteresis / 2, abs=step)
    assert seen[up] == pytest.approx(hysteresis / 2, abs=step)
