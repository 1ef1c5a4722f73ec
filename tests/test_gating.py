import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gating", ROOT / "benches" / "gating.py")
gating = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gating)

VDD = 1.8
STEP = 0.1e-9


def clock(drop=None, leak=None):
    """ck of the gating bench, with the pulse of period drop left out and a pulse put into period leak."""
    time = np.arange(0.0, 1100e-9, STEP)
    ck = np.zeros_like(time)
    for index, (start, stop, pd_high) in enumerate(gating.periods()):
        if (not pd_high and index != drop) or index == leak:
            rise = start + gating.LEAD
            ck[(time >= rise) & (time < rise + gating.PERIOD / 2)] = VDD
    return time, ck


def test_a_clean_gated_clock_has_no_error():
    assert gating.gate_errors(*clock(), VDD) == []


def test_a_missing_pulse_with_pd_low_is_an_error():
    assert gating.gate_errors(*clock(drop=5), VDD) == [5]


def test_a_pulse_with_pd_high_is_an_error():
    assert gating.gate_errors(*clock(leak=25), VDD) == [25]
