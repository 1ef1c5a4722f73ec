import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Spectrum:
    signal_power: float
    noise_power: float
    worst_bin: int
    worst_power: float

    @property
    def sndr_db(self):
        if self.noise_power == 0:
            return math.inf
        return 10 * math.log10(self.signal_power / self.noise_power)

    @property
    def sfdr_db(self):
        if self.worst_power == 0:
            return math.inf
        return 10 * math.log10(self.signal_power / self.worst_power)

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02

    def figures(self):
        return {
            "sndr_db": round(self.sndr_db, 3),
            "sfdr_db": round(self.sfdr_db, 3),
            "enob": round(self.enob, 3),
            "spur_bin": self.worst_bin,
        }


def spectrum(codes, cycles, bits=6):
    """Signal and noise-plus-distortion power of a coherent record by its FFT, without a window.

    Every bin but DC and the signal's counts as noise or distortion.
    """
    codes = np.asarray([int(code) for code in codes], dtype=float)
    count = len(codes)
    if count < 16 or count & (count - 1):
        raise ValueError(f"an FFT record needs a power of two of at least 16 samples, got {count}")
    if cycles != int(cycles) or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record")
    top = 2 ** bits - 1
    outside = np.flatnonzero((codes < 0) | (codes > top))
    if outside.size:
        raise ValueError(f"code {codes[outside[0]]:g} at sample {outside[0]} outside 0 to {top}")

    # dc and the nyquist bin have no mirror image in the single-sided spectrum and count once
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:count // 2] *= 2
    signal = float(power[int(cycles)])
    rest = power.copy()
    rest[0] = 0
    rest[int(cycles)] = 0
    worst = int(np.argmax(rest))
    return Spectrum(signal, float(np.sum(rest)), worst, float(rest[worst]))

