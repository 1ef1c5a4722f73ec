#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from agamo_measure.codefile import CodeFileError, read_code_file  # noqa: E402
from agamo_measure.linearity import worst  # noqa: E402
from model import (ERRORS, MODEL_SOURCES, SERVO_SOURCES, RunFailed, environment, icarus,  # noqa: E402
                   model_parameters, print_figures)
from ripple import deck_body, subcircuits  # noqa: E402

TARGETS = ROOT / "tests/cases/levels_targets.txt"
DECK = ROOT / "benches/servo_levels.sp"
SERVO_VVP = ROOT / "build/servo/agamo_servo_cosim_agree.vvp"
CLOCK_START = 150e-9
UPDATES = 8
# the servo_levels deck's run, for 10 updates a level, and this bench's: the latency check ends on
# falling edge 10, then 8 levels of 2 x UPDATES periods and 2 periods to spare
LEVELS_RUN = "tran 250p 4470n 0 1n"
AGREE_RUN = f"tran 250p {150 + 25 * (10 + 8 * 2 * UPDATES + 2) + 20:g}n 0 1n"


def located(path, wanted):
    try:
        found = read_code_file(path)
    except CodeFileError as error:
        raise RunFailed(str(error)) from None
    if list(found.codes) != wanted or found.phases != 1:
        raise RunFailed(f"{path} holds codes {list(found.codes)} in {found.phases} phases, not {wanted} in one")
    flagged = [code for code in found.codes if found.missing[(code, 0)]]
    if flagged:
        raise RunFailed(f"{path}: codes {flagged} flagged missing")
    return {code: found.levels[(code, 0)] for code in found.codes}


def transistor_levels(folder, header, netlist, wanted):
    """The servo's levels on the transistor converter, the deck of the servo_levels bench."""
    folder.mkdir(exist_ok=True)
    given = subcircuits(netlist.read_text())
    # the header sets the corner's vdd and dvdd
    body = [line for line in deck_body(DECK, given) if not re.match(r"(?i)\.param\s+vdd\b", line)]
    for old, new in ((str(ROOT / "build/servo/agamo_servo_cosim.vvp"), str(SERVO_VVP)), (LEVELS_RUN, AGREE_RUN)):
        if sum(line.count(old) for line in body) != 1:
            raise RunFailed(f"{DECK} does not hold '{old}' once")
        body = [line.replace(old, new) for line in body]
    lines = [f"* servo levels on the transistors at {os.environ.get('SIGNOFF_CORNER', '')}, written by benches/agree.py",
             f'.include "{header}"', f'.include "{netlist}"', f".param clock_start={CLOCK_START:g}", *body, ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / "run.log").read_text(errors="replace")
    if errors := [line.strip() for line in text.split("\n") if ERRORS.search(line)]:
        raise RunFailed(f"{folder}/run.log: {errors[0]}")
    if os.waitstatus_to_exitcode(status) != 0:
        raise RunFailed(f"{folder}/run.log: ngspice exit code {os.waitstatus_to_exitcode(status)}")
    return located(folder / "servo_codes.txt", wanted), usage.ru_utime + usage.ru_stime


def main():
    started = time.process_time()
    folder, header, netlist, supply = environment([*MODEL_SOURCES, *SERVO_SOURCES, TARGETS, DECK, SERVO_VVP])
    wanted = [int(word) for word in TARGETS.read_text().split()]
    cpu = {}
    try:
        # the transistors are silent in transient, so the model runs without its noise here
        figures = model_parameters(folder, header, netlist, supply, cpu, noise=False)
        (folder / "servo_targets.txt").write_text("".join(f"{code}\n" for code in wanted))
        cpu["model_servo"] = icarus(folder, "model_servo", [*MODEL_SOURCES, *SERVO_SOURCES], "model_servo",
                                    [("UPDATES", UPDATES)])
        model = located(folder / "servo_codes.txt", wanted)
        transistors, cpu["transistors"] = transistor_levels(folder / "transistors", header, netlist, wanted)
    except (RunFailed, ValueError) as error:
        raise SystemExit(f"agree: {error}") from None

    # errors in the transistors' end-point lsb of the eight levels
    first, last = wanted[0], wanted[-1]
    lsb = (transistors[last] - transistors[first]) / (last - first)
    errors = [(model[code] - transistors[code]) / lsb for code in wanted]
    error, code = worst(errors, wanted)
    figures = {name: figures[name] for name in ("ladder_scale", "ladder_switch_ohm", "ladder_switch_n_ohm",
                                                "slice_hysteresis_mv", "slice_delay_rising_ns",
                                                "slice_delay_falling_ns")}
    for target in wanted:
        figures[f"model_c{target}_v"] = f"{model[target]:.9f}"
        figures[f"transistors_c{target}_v"] = f"{transistors[target]:.9f}"
    figures.update({"lsb_mv": lsb * 1e3, "level_error_lsb": abs(error), "level_error_signed_lsb": error,
                    "level_error_code": code})
    print_figures(figures, cpu, started)


if __name__ == "__main__":
    main()
