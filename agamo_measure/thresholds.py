from dataclasses import dataclass

import numpy as np

from .linearity import linearity, worst

REFP = 1.3
REFN = 0.8
SOURCE_OHM = 50.0
UNIT_OHM = 31.3
UNITS = 64
SLICES = 63
# points each side of a crossing in the slope fit
SLOPE_POINTS = 2


@dataclass(frozen=True)
class Ladder:
    scale: float
    switch_ohm: float
    switch_n_ohm: float

    @property
    def current(self):
        return (REFP - REFN) / (UNITS * self.scale * UNIT_OHM + 2 * SOURCE_OHM + self.switch_ohm + self.switch_n_ohm)

    def taps(self, count=SLICES):
        k = np.arange(1, count + 1)
        return REFN + self.current * (SOURCE_OHM + self.switch_n_ohm + k * self.scale * UNIT_OHM)


def ladder_from_operating_point(refp, top, bottom, refn, current):
    """Resistance scale and both switch resistances from the voltages at the references and the ladder's
    ends, and its current."""
    values = np.array([refp, top, bottom, refn, current], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"ladder operating point {values} is not finite")
    if current <= 0 or not refp >= top > bottom >= refn:
        raise ValueError(f"ladder operating point refp {refp} V, top {top} V, bottom {bottom} V, refn {refn} V, "
                         f"{current} A is not a conducting ladder")
    return Ladder((top - bottom) / current / UNITS / UNIT_OHM, (refp - top) / current, (bottom - refn) / current)


@dataclass(frozen=True)
class Crossing:
    vin: float
    gain: float
    common_mode: float


def zero_crossing(vin, differential, common_mode=None):
    """Input at which a preamp's differential output rises through zero, with its slope there."""
    vin = np.asarray(vin, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if vin.ndim != 1 or vin.shape != differential.shape or len(vin) < 2 * SLOPE_POINTS + 2:
        raise ValueError(f"sweep of {vin.shape} inputs and {differential.shape} outputs")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(differential))):
        raise ValueError("sweep holds values that are not finite")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("sweep input does not rise")
    rising = np.flatnonzero((differential[:-1] <= 0) & (differential[1:] > 0))
    falling = np.flatnonzero((differential[:-1] > 0) & (differential[1:] <= 0))
    if len(rising) != 1 or len(falling) != 0:
        raise ValueError(f"differential output crosses zero {len(rising)} times rising and "
                         f"{len(falling)} times falling")
    below = int(rising[0])
    share = -differential[below] / (differential[below + 1] - differential[below])
    crossing = vin[below] + share * (vin[below + 1] - vin[below])
    window = slice(max(below - SLOPE_POINTS + 1, 0), min(below + SLOPE_POINTS + 1, len(vin)))
    gain = float(np.polyfit(vin[window], differential[window], 1)[0])
    if common_mode is None:
        level = float("nan")
    else:
        common_mode = np.asarray(common_mode, dtype=float)
        if common_mode.shape != vin.shape or not np.all(np.isfinite(common_mode)):
            raise ValueError("sweep common mode is missing or not finite")
        level = float(common_mode[below] + share * (common_mode[below + 1] - common_mode[below]))
    return Crossing(float(crossing), gain, level)


def checked(values, name, count=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or (count is not None and len(values) != count):
        raise ValueError(f"{name}: {values.shape} values, not {count}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: values that are not finite")
    return values


def refer(crossings, gains, latch_offsets):
    """Comparator thresholds: each preamp crossing moved by its latch offset over its gain.

    A latch offset is the differential preamp output (outp - outn) at which the latch turns over.
    """
    crossings = checked(crossings, "crossings")
    gains = checked(gains, "gains", len(crossings))
    latch_offsets = checked(latch_offsets, "latch offsets", len(crossings))
    if np.any(gains <= 0):
        raise ValueError(f"preamp gain {gains.min():g} is not positive")
    return crossings + latch_offsets / gains


def offsets(thresholds, reference_taps):
    thresholds = checked(thresholds, "thresholds")
    return thresholds - checked(reference_taps, "reference taps", len(thresholds))


def model_thresholds(taps, comparator_offsets):
    """Thresholds that the real-number model places: its own taps plus each comparator's offset."""
    taps = checked(taps, "model taps")
    return taps + checked(comparator_offsets, "comparator offsets", len(taps))


def sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1))


def threshold_figures(thresholds, ideal_taps, latch_offsets, gains):
    thresholds = checked(thresholds, "thresholds", SLICES)
    error = offsets(thresholds, ideal_taps)
    latch_offsets = checked(latch_offsets, "latch offsets", SLICES)
    gains = checked(gains, "gains", SLICES)
    codes = np.arange(1, SLICES + 1)
    result = linearity(codes, thresholds)
    dnl, dnl_code = worst(result.dnl, result.dnl_codes)
    inl, inl_code = worst(result.inl, result.codes)
    offset, offset_code = worst(error, codes)
    return {
        "thresholds_missing_codes": len(result.missing),
        "thresholds_dnl_lsb": abs(dnl),
        "thresholds_dnl_code": int(dnl_code),
        "thresholds_inl_lsb": abs(inl),
        "thresholds_inl_code": int(inl_code),
        "thresholds_lsb_mv": result.lsb * 1e3,
        "offset_sigma_mv": sigma(error) * 1e3,
        "offset_mean_mv": float(np.mean(error)) * 1e3,
        "offset_worst_mv": abs(offset) * 1e3,
        "offset_worst_slice": int(offset_code),
        "latch_sigma_mv": sigma(latch_offsets) * 1e3,
        "latch_referred_sigma_mv": sigma(latch_offsets / gains) * 1e3,
        "gain_min": float(np.min(gains)),
    }
