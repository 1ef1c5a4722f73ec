"""Wake-up figures: when the codes settle after pd is released, and the taps' state at release and
when the preamp tails turn on."""

import numpy as np

TAILS_ON = 0.9


def settle_time(found, loaded, release, run_end, code):
    """Time after release from which every code equals code, or the run after release if it never does.

    found[n] is the code of sample n, loaded at loaded[n]. A converter that never converts again reads
    as the whole run, so a stuck clock or bias can't pass."""
    if len(found) != len(loaded) or not found:
        raise ValueError(f"{len(found)} codes for {len(loaded)} load instants")
    settled = None
    for n in range(len(found) - 1, -1, -1):
        if loaded[n] <= release or found[n] != code:
            break
        settled = n
    if settled is None:
        return run_end - release
    return loaded[settled] - release


def rest_figures(time, nbias, taps, ladder, release):
    """Spread of the taps at release, and their error from the ladder in use when nbias first reaches
    TAILS_ON of its final value after release (the tails turning on)."""
    time = np.asarray(time, dtype=float)
    nbias = np.asarray(nbias, dtype=float)
    taps = np.asarray(taps, dtype=float)
    ladder = np.asarray(ladder, dtype=float)
    if taps.ndim != 2 or taps.shape != ladder.shape or taps.shape[0] != time.size or nbias.shape != time.shape:
        raise ValueError(f"taps {taps.shape}, ladder {ladder.shape}, nbias {nbias.shape}, time {time.shape}")
    if not all(np.all(np.isfinite(values)) for values in (time, nbias, taps, ladder)):
        raise ValueError("a wave holds a value that is not a number")
    if not time[0] < release < time[-1]:
        raise ValueError(f"release at {release} s is outside the run")
    at_release = np.array([np.interp(release, time, tap) for tap in taps.T])
    after = time > release
    final = nbias[-1]
    if final <= 0.1:
        raise ValueError(f"nbias ends at {final} V, so the tails never turn on")
    reached = np.nonzero(after & (nbias >= TAILS_ON * final))[0]
    if reached.size == 0:
        raise ValueError("nbias never reaches its final value after release")
    on = time[reached[0]]
    errors = np.array([np.interp(on, time, tap) - np.interp(on, time, reference)
                       for tap, reference in zip(taps.T, ladder.T)])
    return {
        "taps_spread_mv": float(np.ptp(at_release)) * 1e3,
        "taps_rest_v": float(np.mean(at_release)),
        "tails_on_ns": (on - release) * 1e9,
        "taps_error_mv": float(np.mean(errors)) * 1e3,
        "taps_error_worst_mv": float(errors[np.argmax(np.abs(errors))]) * 1e3,
    }


def count_code(found, code, count):
    """How many of the first count codes equal code."""
    if len(found) < count:
        raise ValueError(f"{len(found)} codes, fewer than {count}")
    return sum(value == code for value in found[:count])


def tap_state(taps, tap=32):
    """Voltage of tap (numbered from 1), and the mean and spread of all the taps."""
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or not 1 <= tap <= taps.size:
        raise ValueError(f"taps {taps.shape} have no tap {tap}")
    if not np.all(np.isfinite(taps)):
        raise ValueError("a tap voltage is not a number")
    return {
        f"tap{tap}_v": float(taps[tap - 1]),
        "taps_mean_v": float(np.mean(taps)),
        "taps_spread_mv": float(np.ptp(taps)) * 1e3,
    }


def drift_figures(time, taps, start, delays, tap=32):
    """tap_state of the taps at each delay after start, interpolated between the run's points."""
    time = np.asarray(time, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if time.ndim != 1 or time.size < 2 or taps.ndim != 2 or taps.shape[0] != time.size:
        raise ValueError(f"taps {taps.shape} for time {time.shape}")
    if not np.all(np.isfinite(time)) or not np.all(np.diff(time) > 0):
        raise ValueError("time does not increase through the run")
    figures = []
    for delay in delays:
        instant = start + delay
        if not time[0] <= instant <= time[-1]:
            raise ValueError(f"{instant} s is outside the run, {time[0]} to {time[-1]} s")
        figures.append(tap_state([np.interp(instant, time, column) for column in taps.T], tap))
    return figures
