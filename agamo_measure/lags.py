import numpy as np


# each crossing is timed against its own tap at the instant, so a tap dragged by the moving input
# reads as a moved tap, which the model's tap modes hold, and not as lag

def crossing_time(times, values, rising):
    """Time at which values pass through zero, once, in the given direction."""
    below = values[:-1] <= 0
    above = values[1:] > 0
    forward = np.flatnonzero(below & above)
    backward = np.flatnonzero(~below & ~above)
    found, other = (forward, backward) if rising else (backward, forward)
    if len(found) != 1 or len(other) != 0:
        raise ValueError(f"{len(found)} crossings {'up' if rising else 'down'} and {len(other)} the other way")
    index = int(found[0])
    share = -values[index] / (values[index + 1] - values[index])
    return float(times[index] + share * (times[index + 1] - times[index]))


def ramp_lags(times, vin, taps, differentials, rising):
    """Each slice's crossing time less the time at which vin passed that tap, along one ramp."""
    lags = []
    for k in range(taps.shape[1]):
        try:
            passed = crossing_time(times, (vin - taps[:, k]) * (1 if rising else -1), True)
            crossed = crossing_time(times, differentials[:, k], rising)
        except ValueError as error:
            raise ValueError(f"slice {k + 1}, ramp {'up' if rising else 'down'}: {error}") from None
        lags.append(crossed - passed)
    return np.array(lags)


def comparator_delays(delay, lags, reference=32):
    """Each comparator's delay: the timed slice's delay moved by its lag from slice reference's.

    The end slices' preamps saturate before a fast ramp reaches them, so the mean lag of all 63
    would move every delay; the timed slice stands at the middle of the ladder like slice 32.
    """
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or not 1 <= reference <= len(lags) or not np.all(np.isfinite(lags)):
        raise ValueError(f"{lags.shape} lags with slice {reference} as the reference")
    if not np.isfinite(delay):
        raise ValueError(f"slice delay {delay}")
    return delay + lags - lags[reference - 1]


def slice_lags(times, vin, taps, differentials, up, down):
    """Lag of every slice: the mean over a ramp up and a ramp down (index arrays into times), which
    cancels the static offset.

    taps and differentials hold one column a slice: each tap's voltage and its preamp's outp - outn.
    Returns the lags and, for the record, those of each ramp.
    """
    times, vin, taps, differentials = (np.asarray(values, dtype=float) for values in (times, vin, taps, differentials))
    if times.ndim != 1 or vin.shape != times.shape or taps.ndim != 2 or taps.shape[0] != len(times) \
            or differentials.shape != taps.shape:
        raise ValueError(f"lag records of shapes {times.shape}, {vin.shape}, {taps.shape}, {differentials.shape}")
    if not all(np.all(np.isfinite(values)) for values in (times, vin, taps, differentials)):
        raise ValueError("lag records hold values that are not finite")
    both = []
    for ramp, rising in ((np.asarray(up), True), (np.asarray(down), False)):
        if len(ramp) < 4 or np.any(np.diff(times[ramp]) <= 0):
            raise ValueError(f"ramp {'up' if rising else 'down'} holds {len(ramp)} rising time points")
        # a hold after the ramp lets the last slices cross, so vin may settle back from its overshoot
        # there (about 1 mV at ss_cold) but not turn
        values = vin[ramp] * (1 if rising else -1)
        span = values[-1] - values[0]
        if not span > 0 or np.max(np.maximum.accumulate(values) - values) > 0.01 * span:
            raise ValueError(f"vin does not {'rise' if rising else 'fall'} along its ramp")
        both.append(ramp_lags(times[ramp], vin[ramp], taps[ramp], differentials[ramp], rising))
    return (both[0] + both[1]) / 2, both[0], both[1]
