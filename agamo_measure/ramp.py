import argparse
import sys
from dataclasses import dataclass

from agamo_measure.sndr import read_codes


@dataclass(frozen=True)
class RampSummary:
    first_code: int
    last_code: int
    decreases: int
    max_step: int
    missing: tuple

    def figures(self):
        return {
            "first_code": self.first_code,
            "last_code": self.last_code,
            "decreases": self.decreases,
            "max_step": self.max_step,
            "missing_codes": len(self.missing),
        }


def ramp_summary(codes, bits=6):
    codes = [int(code) for code in codes]
    if len(codes) < 2:
        raise ValueError(f"a ramp needs at least 2 codes, got {len(codes)}")
    top = 2 ** bits - 1
    for index, code in enumerate(codes):
        if not 0 <= code <= top:
            raise ValueError(f"code {code} at conversion {index} outside 0 to {top}")
    steps = [after - before for before, after in zip(codes, codes[1:])]
    return RampSummary(
        first_code=codes[0],
        last_code=codes[-1],
        decreases=sum(1 for step in steps if step < 0),
        max_step=max(abs(step) for step in steps),
        missing=tuple(sorted(set(range(top + 1)) - set(codes))),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m agamo_measure.ramp",
        description="monotonicity, steps and missing codes of a rising ramp")
    parser.add_argument("file", help="output codes in conversion order")
    parser.add_argument("conversions", type=int, help="conversions in the ramp")
    parser.add_argument("--bits", type=int, default=6)
    args = parser.parse_args(argv)
    try:
        summary = ramp_summary(read_codes(args.file, args.conversions), args.bits)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in summary.figures().items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
