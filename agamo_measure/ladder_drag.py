"""Tap drag: a moving input pulls the taps through the preamp pairs' gate capacitance.

At tap k, the capacitance that couples the input's motion into the tap divides it against the tap's
capacitance to ground. A pair passes on more of the motion while vin is above its tap, because its tail
then follows vin, so the share of tap k is drag_off + drag_on / (1 + exp(-(vin - tap_k) / width)). The
ladder pulls the taps back: as a line of units R between the two references with C at each tap, its
modes phi_m(k) = sin(pi m x_k / L) relax with tau_m = C R / (2 (1 - cos(pi m / L))). Each mode's
amplitude a_m follows

    tau_m da_m/dt = -a_m + tau_m * beta_m(vin) * dvin/dt,    tap_k(t) = tap_k + sum_m phi_m(k) a_m(t)

where beta_m(v) projects the taps' shares at v onto mode m. The real-number model
(model/agamo_model.sv) holds the same equations.
"""

from dataclasses import dataclass

import numpy as np

from .thresholds import SOURCE_OHM, UNIT_OHM, UNITS

MODES = 6
SLICES = 63
# a fitted capacitance or width at the end of its grid means the fit has not found the drag
FARADS = np.arange(2.0e-12, 12.001e-12, 0.1e-12)
WIDTHS = np.concatenate([np.arange(0.002, 0.02, 0.002), np.arange(0.02, 0.1001, 0.005)])


def modes(scale, switch_ohm, switch_n_ohm, tap_farad, count=MODES):
    """Time constants (s), each mode's shape at the taps (taps x modes) and the projection of a
    pull at each tap onto each mode (taps x modes)."""
    unit = scale * UNIT_OHM
    bottom = (SOURCE_OHM + switch_n_ohm) / unit
    length = UNITS + bottom + (SOURCE_OHM + switch_ohm) / unit
    order = np.arange(1, count + 1)
    shapes = np.sin(np.pi * np.outer(bottom + np.arange(1, SLICES + 1), order) / length)
    projections = shapes / np.square(shapes).sum(axis=0)
    taus = tap_farad * unit / (2 * (1 - np.cos(np.pi * order / length)))
    return taus, shapes, projections


def share(vin, taps, width, drag_on=1.0, drag_off=0.0):
    """Share of the input's motion that each tap's pair passes on (vin values x taps)."""
    return drag_off + drag_on / (1 + np.exp(-(np.subtract.outer(vin, taps)) / width))


def tap_motion(times, vin, taps, taus, shapes, projections, shares):
    """Motion of each tap (times x taps), the input at rest before the first time.

    shares maps input values to each tap's share (values x taps)."""
    times, vin = np.asarray(times, dtype=float), np.asarray(vin, dtype=float)
    pull = shares((vin[1:] + vin[:-1]) / 2) @ projections * np.diff(vin)[:, None]
    amplitude = np.zeros((len(times), len(taus)))
    for index, step in enumerate(np.diff(times), start=1):
        if step > 0:
            decay = np.exp(-step / taus)
            # a constant rate of pull over the step
            amplitude[index] = amplitude[index - 1] * decay + pull[index - 1] * taus * (1 - decay) / step
        else:
            amplitude[index] = amplitude[index - 1] + pull[index - 1]
    return amplitude @ shapes.T


def fit_drag(times, vin, recorded, slices, ladder_taps, scale, switch_ohm, switch_n_ohm):
    """Drag on and off, tap capacitance and share width that best give the recorded motion of some taps.

    recorded holds each tap's voltage less its value at rest, one column per slice in slices
    (numbered from 1). The two drags are fitted by least squares at each point of the grid.
    """
    times, vin, recorded = (np.asarray(values, dtype=float) for values in (times, vin, recorded))
    if recorded.ndim != 2 or recorded.shape != (len(times), len(slices)) or len(times) < 10:
        raise ValueError(f"tap records of shape {recorded.shape} for {len(times)} times and {len(slices)} slices")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(vin)) and np.all(np.isfinite(recorded))):
        raise ValueError("tap records hold values that are not finite")
    if np.any(np.diff(times) < 0):
        raise ValueError("tap record times do not rise")
    columns = np.asarray(slices) - 1
    wanted = recorded.ravel()
    best = None

    def trial(farad, widths):
        nonlocal best
        taus, shapes, projections = modes(scale, switch_ohm, switch_n_ohm, farad)
        uniform = tap_motion(times, vin, ladder_taps, taus, shapes, projections,
                             lambda values: np.ones((len(values), SLICES)))[:, columns].ravel()
        for width in widths:
            above = tap_motion(times, vin, ladder_taps, taus, shapes, projections,
                               lambda values: share(values, ladder_taps, width))[:, columns].ravel()
            basis = np.column_stack([above, uniform])
            (drag_on, drag_off), *_ = np.linalg.lstsq(basis, wanted, rcond=None)
            residual = float(np.sum(np.square(wanted - basis @ (drag_on, drag_off))))
            if best is None or residual < best[4]:
                best = (float(drag_on), float(drag_off), float(farad), float(width), residual)

    # capacitance in steps of 0.5 pF, then of 0.1 pF about the best, at the width found
    for farad in FARADS[::5]:
        trial(farad, WIDTHS)
    for farad in FARADS[np.abs(FARADS - best[2]) < 0.45e-12]:
        trial(farad, [best[3]])
    drag_on, drag_off, farad, width, residual = best
    if farad in (FARADS[0], FARADS[-1]) or width in (WIDTHS[0], WIDTHS[-1]):
        raise ValueError(f"tap capacitance {farad * 1e12:.2f} pF or share width {width * 1e3:.1f} mV "
                         "lies at the end of the fitted range")
    if not (0 <= drag_off < 0.5 and 0 < drag_on < 0.5):
        raise ValueError(f"drag {drag_on:.4f} above the tap and {drag_off:.4f} below it is not a fraction")
    return Drag(drag_on, drag_off, farad, width, float(np.sqrt(residual / wanted.size)))


@dataclass(frozen=True)
class Drag:
    above: float
    below: float
    farad: float
    width: float
    misfit: float
