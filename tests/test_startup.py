"""The start-up bench's design current of the tail line, its settle time and its tail-line load."""
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("startup", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)

from agamo_measure.netlist import NetlistError, net_capacitance, spice_number, subcircuits  # noqa: E402

BIAS = (ROOT / "circuits/bias.sp").read_text()
PREAMP = (ROOT / "circuits/preamp.sp").read_text()
ROW = (ROOT / "benches/preamp_row.sp").read_text()
DIODE = "xmn3 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=1"
TAIL = "xtail tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=1"


def design(bias=BIAS, preamp=PREAMP, row=ROW):
    return startup.tail_line_design(bias, preamp, row)


def changed(text, old, new):
    assert old in text
    return text.replace(old, new)


def test_design_current_from_the_circuits():
    # five 20 uA legs into the w 40 diode, 63 tails of w 18
    assert design() == pytest.approx(63 * 100e-6 * 18 / 40)


def test_design_current_follows_the_sizes():
    assert design(bias=changed(BIAS, DIODE, DIODE.replace("w=40", "w=80"))) == pytest.approx(design() / 2)
    assert design(bias=changed(BIAS, DIODE, DIODE.replace("l=1", "l=2"))) == pytest.approx(design() * 2)
    assert design(preamp=changed(PREAMP, TAIL, TAIL.replace("w=18", "w=9"))) == pytest.approx(design() / 2)
    leg = re.search(r"(?m)^xmp3e .*$", BIAS)[0]
    assert design(bias=changed(BIAS, leg, "")) == pytest.approx(design() * 4 / 5)
    assert design(bias=changed(BIAS, leg, leg.replace("w=20", "w=40"))) == pytest.approx(design() * 6 / 5)
    assert design(row=changed(ROW, "xpreamp63 ", "* xpreamp63 ")) == pytest.approx(design() * 62 / 63)


@pytest.mark.parametrize("bias, preamp, row", [
    (changed(BIAS, DIODE, "* " + DIODE), PREAMP, ROW),
    (changed(BIAS, DIODE, DIODE.replace("w=40 ", "")), PREAMP, ROW),
    (re.sub(r"(?m)^xmp3.*$", "", BIAS), PREAMP, ROW),
    (re.sub(r"(?m)^xmp2 .*$", "", BIAS), PREAMP, ROW),
    (BIAS, changed(PREAMP, TAIL, "* " + TAIL), ROW),
    (BIAS, changed(PREAMP, TAIL, TAIL.replace("l=1", "l=x1")), ROW),
    (BIAS, PREAMP, re.sub(r"(?m)^xpreamp.*$", "", ROW)),
    (BIAS, PREAMP, ""),
    ("", PREAMP, ROW),
])
def test_design_current_missing_or_garbled(bias, preamp, row):
    with pytest.raises(NetlistError):
        design(bias, preamp, row)


def test_settle_time_of_a_known_exponential():
    time = np.arange(0, 1000e-9, 0.1e-9)
    tau = 20e-9
    current = np.where(time < 100e-9, 0.0, 3e-3 * (1 - np.exp(-(time - 100e-9) / tau)))
    assert startup.settle_time(time, current, 100e-9, 900e-9, 2.8e-3) == pytest.approx(tau * math.log(50), abs=0.2e-9)


def test_settle_time_of_a_line_that_never_starts():
    time = np.arange(0, 1000e-9, 0.1e-9)
    current = np.full_like(time, 1.3e-3)
    assert startup.settle_time(time, current, 100e-9, 900e-9, 2.8e-3) is None
    assert startup.settle_time(time, current, 100e-9, 900e-9, 2.4e-3) == 0.0


def test_deck_loads_the_tail_line_as_extracted():
    deck = (ROOT / "benches/startup.sp").read_text()
    loads = re.findall(r"(?im)^cnbias\s+nbias\s+0\s+(\S+)\s*$", deck)
    assert len(loads) == 1, "the start-up deck has no single cnbias line"
    extraction = ROOT / "build/reduced/core.spice"
    assert extraction.exists(), f"{extraction} is missing (make reduced)"
    extracted = net_capacitance(subcircuits(extraction.read_text()), "core", "nbias")
    assert extracted > 100e-15
    assert spice_number(loads[0]) == pytest.approx(extracted, rel=0.01)


def test_deck_loads_the_tail_line_with_the_wire_to_the_core():
    deck = (ROOT / "benches/startup.sp").read_text()
    wires = re.findall(r"(?im)^cnbiaswire\s+nbias\s+0\s+(\S+)\s*$", deck)
    assert len(wires) == 1, "the start-up deck has no single cnbiaswire line"
    estimate = net_capacitance(subcircuits((ROOT / "circuits/wires.sp").read_text()), "wires", "nbias")
    assert estimate > 0
    assert spice_number(wires[0]) == pytest.approx(estimate, rel=0.01)
