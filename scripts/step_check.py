#!/usr/bin/env python3
"""Ramp codes and servo levels with the benches' step control against a 250 ps cap and trtol 1."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agamo_measure.codefile import CodeFileError, read_code_file  # noqa: E402

CONFIG = ROOT / "signoff/agamo.toml"
BENCHES = {"ramp": "benches/ramp.sp", "servo_levels": "benches/servo_levels.sp"}
FINE_STEP = "250p"
LEVEL_TOLERANCE_LSB = 0.02
VLSB = 7.4375e-3


def fine_deck(relative, work):
    deck = ROOT / relative
    lines = []
    for line in deck.read_text().split("\n"):
        include = re.match(r"(?i)(\.include\s+)(\S+)$", line)
        if include and not include[2].startswith("$ROOT"):
            line = include[1] + str((deck.parent / include[2]).resolve())
        tran = re.match(r"(?i)^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", line)
        if tran:
            line = f"tran {tran[1]} {tran[2]} 0 {FINE_STEP}"
        if re.match(r"(?i)^set\s+xtrtol\b", line):
            continue
        lines.append(line)
    if not any(re.match(rf"(?i)^tran\s.*\s{FINE_STEP}$", line) for line in lines):
        sys.exit(f"{relative}: no 'tran TSTEP TSTOP 0 TMAX' line to change")
    if not re.search(r"(?im)^set\s+xtrtol=7\s*$", deck.read_text()):
        sys.exit(f"{relative}: no 'set xtrtol=7' line to take out")
    if any(re.search(r"(?i)xtrtol", line) for line in lines):
        sys.exit(f"{relative}: xtrtol left in the fine deck")
    target = work / deck.name
    target.write_text("\n".join(lines))
    return target.relative_to(ROOT)


def simulate(config, out, corner):
    result = subprocess.run(["signoff", "sim", str(config), *BENCHES, "--corner", corner, "--out", str(out), "-j", "2"],
                            cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"signoff sim {config} failed, see {out}.log")


def levels(out, corner):
    try:
        found = read_code_file(out / f"spec/servo_levels/{corner}/servo_codes.txt")
    except CodeFileError as error:
        sys.exit(str(error))
    return {code: found.levels[(code, 0)] for code in found.codes}


def ramp_codes(out, corner):
    path = out / f"spec/ramp/{corner}/ramp_codes.txt"
    if not path.exists():
        sys.exit(f"{path} is missing")
    return path.read_text().split()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    corner = parser.parse_args().corner
    if not re.fullmatch(r"\w+", corner):
        sys.exit(f"one corner is compared at a time, not '{corner}'")

    work = ROOT / "build/step_check" / corner
    work.mkdir(parents=True, exist_ok=True)
    text = CONFIG.read_text()
    for bench, deck in BENCHES.items():
        if text.count(f'deck = "{deck}"') != 1:
            sys.exit(f"{CONFIG}: no single 'deck = \"{deck}\"' line for the fine run")
        text = text.replace(f'deck = "{deck}"', f'deck = "{fine_deck(deck, work)}"')
    fine_config = work / "agamo_fine.toml"
    fine_config.write_text(text)

    # one configuration after the other, so that no more than two ngspice runs share the machine
    simulate(CONFIG.relative_to(ROOT), work / "coarse", corner)
    simulate(fine_config.relative_to(ROOT), work / "fine", corner)

    same_codes = ramp_codes(work / "coarse", corner) == ramp_codes(work / "fine", corner)
    coarse_levels, fine_levels = levels(work / "coarse", corner), levels(work / "fine", corner)
    differences = {code: (coarse_levels[code] - fine_levels[code]) / VLSB for code in coarse_levels}
    for code, difference in sorted(differences.items()):
        print(f"level_c{code}_difference_lsb = {difference:.4f}")
    for run in ("coarse", "fine"):
        for bench in BENCHES:
            log = (work / run / f"spec/{bench}/{corner}/run.log").read_text(errors="replace")
            seconds = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
            if not seconds:
                sys.exit(f"{run} {bench}: no analysis time in its run.log")
            print(f"{bench}_{run}_cpu_minutes = {float(seconds[-1]) / 60:.2f}")
    worst = max(abs(value) for value in differences.values())
    print(f"ramp_codes_equal = {int(same_codes)}")
    print(f"level_difference_lsb = {worst:.4f}")
    if not same_codes or worst > LEVEL_TOLERANCE_LSB:
        sys.exit("the benches' step control changes the ramp codes or a level by more than 0.02 LSB")


if __name__ == "__main__":
    main()
