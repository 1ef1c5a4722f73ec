#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow/encoder/config.mk"
SDC = ROOT / "flow/encoder/constraint.sdc"
TIMING = ROOT / "flow/encoder/timing.tcl"
WORK = ROOT / "build/flow"

SLACK = re.compile(r"^worst (setup|hold) slack (\S+) (\S+)$", re.M)
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowFailed(Exception):
    pass


def flow_environment():
    # the flow's make must not inherit the flags and variables of the make that calls this script
    return {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def make_command(targets):
    return ["make", "--no-print-directory", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", *targets]


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    if status != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:])
        raise FlowFailed(f"{Path(command[0]).name} exited with {status}, see {log}\n{tail}")


def flow_variables(names, env):
    result = subprocess.run(make_command([f"print-{name}" for name in names]), capture_output=True,
                            text=True, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowFailed(f"the flow's make could not list its variables\n{result.stderr}")
    found = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowFailed(f"the flow's make gives no value for {name}")
    return found


def read_json(path):
    if not path.is_file():
        raise FlowFailed(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowFailed(f"{path} cannot be read: {error}")


def count(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowFailed(f"{path} has no count {key}")
    return value


def corner_slacks(corner, variables, env):
    out = WORK / "timing"
    log = out / f"{corner}.log"
    corner_env = dict(env, ENCODER_CORNER=corner, ENCODER_LIB=variables[f"{corner.upper()}_LIB_FILES"],
                      ENCODER_RCX=variables[f"{corner.upper()}_RCX_RULES"],
                      ENCODER_ODB=str(Path(variables["RESULTS_DIR"]) / "6_final.odb"),
                      ENCODER_SDC=str(SDC), ENCODER_OUT=str(out))
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)], log, corner_env)

    slacks = {}
    for check, name, value in SLACK.findall(log.read_text(errors="replace")):
        if name != corner or check in slacks:
            raise FlowFailed(f"{log} has an unexpected slack line for {check} at {name}")
        try:
            slacks[check] = float(value)
        except ValueError:
            raise FlowFailed(f"{log}: the {check} slack at {corner} is not a number: {value}")
    for check in ("setup", "hold"):
        if check not in slacks:
            raise FlowFailed(f"{log} has no {check} slack")
    return slacks


def main():
    env = flow_environment()
    corners = flow_variables(["CORNERS"], env)["CORNERS"].split()
    names = ["RESULTS_DIR", "LOG_DIR", "DIE_AREA"]
    for corner in corners:
        names += [f"{corner.upper()}_LIB_FILES", f"{corner.upper()}_RCX_RULES"]
    variables = flow_variables(names, env)

    # every run starts from an empty work area, so the CPU time is that of the whole flow
    if WORK.exists():
        shutil.rmtree(WORK)
    (WORK / "timing").mkdir(parents=True)
    run(make_command(["finish"]), WORK / "flow.log", env)

    slacks = {corner: corner_slacks(corner, variables, env) for corner in corners}

    # routing and antenna violations
    route_json = Path(variables["LOG_DIR"]) / "5_2_route.json"
    route = read_json(route_json)
    violations = sum(count(route, key, route_json) for key in ROUTE_METRICS)

    # size of the routed block
    final_json = Path(variables["LOG_DIR"]) / "6_report.json"
    final = read_json(final_json)
    cells = count(final, "finish__design__instance__count", final_json)
    taps = count(final, "finish__design__instance__count__class:tap_cell", final_json)
    left, bottom, right, top = (float(value) for value in variables["DIE_AREA"].split())

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cells: {cells - taps} without the {taps} tap cells and the fill, die {right - left:g} x {top - bottom:g} um")
    for corner, found in slacks.items():
        print(f"{corner}: setup slack {found['setup']:.3f} ns, hold slack {found['hold']:.3f} ns")
    print(f"setup_slack_ns = {min(found['setup'] for found in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(found['hold'] for found in slacks.values()):.3f}")
    print(f"violations = {violations}")
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowFailed as error:
        sys.exit(f"encoder_flow: {error}")
