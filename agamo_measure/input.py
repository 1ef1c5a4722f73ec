import numpy as np


def input_capacitance(real, imaginary, source_ohm, frequency):
    """Capacitance behind the input pin from its ac voltage (real and imaginary parts) when a 1 V
    source drives it through source_ohm: the pin's admittance is (1 - v) / (source_ohm v)."""
    node = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    if node.ndim != 1 or not np.all(np.isfinite(node)) or np.any(np.abs(node) < 1e-6) or np.any(np.abs(node) > 2):
        raise ValueError(f"input pin voltages {node.tolist()} of a 1 V source")
    if not source_ohm > 0 or not frequency > 0:
        raise ValueError(f"source of {source_ohm} ohm at {frequency} Hz")
    admittance = (1 - node) / (source_ohm * node)
    return admittance.imag / (2 * np.pi * frequency)
