import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from agamo_measure.input import input_capacitance  # noqa: E402


def pin_voltage(farad, ohm=50.0, frequency=10e6, conductance=0.0):
    """A 1 V source through ohm into a capacitor with a conductance beside it."""
    admittance = conductance + 2j * np.pi * frequency * farad
    return 1 / (1 + ohm * admittance)


@pytest.mark.parametrize("farads", [(21e-12, 10e-12), (10e-12, 21e-12)])
def test_known_capacitance(farads):
    nodes = np.array([pin_voltage(farad, conductance=1e-4) for farad in farads])
    found = input_capacitance(nodes.real, nodes.imag, 50.0, 10e6)
    assert found == pytest.approx(farads, rel=1e-9)
    # the source resistance or the frequency taken twice over would read half
    assert input_capacitance(nodes.real, nodes.imag, 100.0, 10e6) == pytest.approx(np.array(farads) / 2, rel=0.2)


def test_garbled_pin_voltages_fail():
    with pytest.raises(ValueError, match="pin voltages"):
        input_capacitance([0.9, np.nan], [0.1, 0.1], 50.0, 10e6)
    with pytest.raises(ValueError, match="pin voltages"):
        input_capacitance([0.0], [0.0], 50.0, 10e6)
    with pytest.raises(ValueError, match="pin voltages"):
        input_capacitance([2.5], [0.0], 50.0, 10e6)
    with pytest.raises(ValueError, match="source"):
        input_capacitance([0.9], [-0.1], 0.0, 10e6)
