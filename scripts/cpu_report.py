#!/usr/bin/env python3
"""CPU time of each bench of a signoff run, from the logs that the benches write.

usage: cpu_report.py RUN_FOLDER [RUN_FOLDER ...]    (for example build/signoff/agamo)

A deck bench's figure is ngspice's 'Total analysis time' in each run.log (the deck's 'rusage time'),
which leaves out reading the netlist. A command bench's figure is the cpu_minutes or cpu_seconds
line that it prints, the CPU time of its own ngspice runs. A run that logged neither is listed as
not logged and is not counted.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")
MINUTES = re.compile(r"(?m)^cpu_minutes = (\S+)")
SECONDS = re.compile(r"(?m)^cpu_seconds = (\S+)")


def run_seconds(folder):
    """CPU seconds of one bench run, or None where the run logged none."""
    command = folder / "command.log"
    if command.exists():
        text = command.read_text(errors="replace")
        if found := MINUTES.search(text):
            return float(found[1]) * 60
        if found := SECONDS.search(text):
            return float(found[1])
        return None
    log = folder / "run.log"
    if log.exists():
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        return sum(float(value) for value in found) if found else None
    return None


def report(run_folder):
    spec = run_folder / "spec"
    if not spec.is_dir():
        sys.exit(f"cpu_report: {spec} is missing")
    benches = defaultdict(list)
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        benches[folder.parent.name].append((folder.name, run_seconds(folder)))
    total = 0.0
    print(f"{run_folder}")
    print(f"{'bench':<16} {'runs':>4} {'CPU min':>8}  runs not logged")
    for bench, runs in sorted(benches.items()):
        logged = [seconds for _, seconds in runs if seconds is not None]
        missing = [name for name, seconds in runs if seconds is None]
        minutes = sum(logged) / 60
        total += minutes
        print(f"{bench:<16} {len(runs):>4} {minutes:>8.1f}  {' '.join(missing)}")
    print(f"{'total':<16} {'':>4} {total:>8.1f}")
    return total


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    total = sum(report(Path(folder)) for folder in sys.argv[1:])
    if len(sys.argv) > 2:
        print(f"all runs: {total:.1f} CPU minutes")


if __name__ == "__main__":
    main()
