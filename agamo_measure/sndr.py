import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class SineFit:
    amplitude: float
    phase: float
    offset: float
    residual: tuple

    @property
    def sndr_db(self):
        noise = float(np.mean(np.square(self.residual)))
        if noise == 0:
            return math.inf
        return 10 * math.log10(self.amplitude ** 2 / 2 / noise)

    def worst(self):
        """Sample index and signed value of the largest code error."""
        index = int(np.argmax(np.abs(self.residual)))
        return index, float(self.residual[index])

    def figures(self):
        index, error = self.worst()
        return {
            "sndr_db": round(self.sndr_db, 3),
            "amplitude_lsb": round(self.amplitude, 4),
            "offset_lsb": round(self.offset, 4),
            "max_error_lsb": round(abs(error), 4),
            "max_error_signed_lsb": round(error, 4),
            "max_error_sample": index,
        }


def sine_fit(codes, cycles, bits=6):
    """Three-parameter least-squares sine fit at the known frequency cycles/len(codes).

    Codes and the result are in LSB. The record must be coherent, with cycles and the
    sample count sharing no factor, so every sample sits at its own phase.
    """
    codes = np.asarray([int(code) for code in codes], dtype=float)
    count = len(codes)
    if count < 8:
        raise ValueError(f"a sine fit needs at least 8 samples, got {count}")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1 or cycles != int(cycles):
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record")
    top = 2 ** bits - 1
    outside = np.flatnonzero((codes < 0) | (codes > top))
    if outside.size:
        raise ValueError(f"code {codes[outside[0]]:g} at sample {outside[0]} outside 0 to {top}")
    angle = 2 * math.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(count)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ np.array([cosine, sine, offset])
    return SineFit(amplitude=float(math.hypot(cosine, sine)), phase=float(math.atan2(-sine, cosine)),
                   offset=float(offset), residual=tuple(residual))


def read_codes(path, samples):
    """Output codes of a record of exactly samples conversions, any number of them to a line."""
    text = Path(path).read_text()
    if text and not text.endswith("\n"):
        raise ValueError(f"{path}: file cut off inside its last line")
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        for word in line.split():
            if not word.isdigit():
                raise ValueError(f"{path}: line {number}: not a code: {word!r}")
            codes.append(int(word))
    if len(codes) != samples:
        raise ValueError(f"{path}: record of {len(codes)} codes, not {samples}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m agamo_measure.sndr",
        description="SNDR of a coherent sine record by a three-parameter fit")
    parser.add_argument("file", help="output codes in conversion order")
    parser.add_argument("samples", type=int, help="conversions in the record")
    parser.add_argument("cycles", type=int, help="sine periods in the record")
    parser.add_argument("--bits", type=int, default=6)
    args = parser.parse_args(argv)
    try:
        fit = sine_fit(read_codes(args.file, args.samples), args.cycles, args.bits)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in fit.figures().items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
