import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from agamo_measure.thresholds import Ladder  # noqa: E402
from test_model import MODEL, parameters, run  # noqa: E402

RAMP = [ROOT / "tests/model_ramp.sv"]
SLICE = 32
# 0.2 mV a conversion, short of the next taps 7.4 mV away, with the levels 0.1 mV off the tap so
# none lands on a switching point
SPAN = 6.1e-3
STEPS = 61
STEP = 2 * SPAN / STEPS


def switching_points(folder, hysteresis):
    """Input of the first sample past each switching point of one slice, up and then down, from its tap."""
    per_slice = np.zeros(63)
    per_slice[SLICE - 1] = hysteresis
    tap = Ladder(1.0, 12.0).taps()[SLICE - 1]
    done = run(folder, MODEL + RAMP, "model_ramp", parameters(hysteresis=per_slice),
               [f"LOW={tap - SPAN:.9f}", f"HIGH={tap + SPAN:.9f}", f"STEPS={STEPS}"])
    assert done.returncode == 0, done.stdout
    rows = np.loadtxt(folder / "model_ramp_codes.txt", ndmin=2)
    assert len(rows) == 2 * STEPS + 1
    vin, code = rows[:, 0], rows[:, 1].astype(int)
    assert set(code) <= {SLICE - 1, SLICE}

    # the first change along each half is the one from the state held before
    decided = code == SLICE
    up, down = decided[:STEPS + 1], decided[STEPS:]
    assert not up[0] and up[-1] and not down[-1]
    return vin[np.argmax(up)] - tap, vin[STEPS + np.argmax(~down)] - tap


@pytest.mark.parametrize("hysteresis", [4e-3, -4e-3])
def test_switching_points(tmp_path, hysteresis):
    # a decision of 1 holds until vin falls below the tap less h/2, and a 0 until vin rises above
    # the tap plus h/2, so a negative h puts the up crossing below the down crossing
    up, down = switching_points(tmp_path, hysteresis)
    assert up == pytest.approx(hysteresis / 2 + STEP / 2, abs=STEP / 4)
    assert down == pytest.approx(-hysteresis / 2 - STEP / 2, abs=STEP / 4)
    assert up - down == pytest.approx(hysteresis + STEP, abs=STEP / 2)
