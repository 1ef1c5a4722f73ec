#!/usr/bin/env python3
import concurrent.futures
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agamo_measure.codefile import CodeFileError, read_code_file
from agamo_measure.ripple import phase_shift

PERIOD = 25e-9
CLOCK_START = 150e-9
CLOCK_EDGE = 100e-12
SUPPLY_EDGE = 1e-9
AMPLITUDE = 0.05
HOLD = 4
UPDATES = {1: 10, 4: 6}
START_STEP_LSB = 0.25
LEADS_NS = (0.5, 1, 2, 4, 12)
# ngspice runs at once, two unless the machine is shared more tightly
AT_ONCE = int(os.environ.get("RIPPLE_RUNS_AT_ONCE", "2"))
LEAD_TOLERANCE = 30e-12
MAX_STEP = 1e-9

DECK = ROOT / "benches/ripple.sp"
TARGETS = ROOT / "tests/cases/ripple_targets.txt"
REFERENCE_VVP = ROOT / "build/servo/agamo_servo_cosim_ripple_reference.vvp"
RIPPLE_VVP = ROOT / "build/servo/agamo_servo_cosim_ripple.vvp"

# ngspice messages after which a run's results are not used
ERRORS = re.compile(r"^\s*error\b|\berror:|timestep too small|aborted|unable to open|undefined parameter", re.I | re.M)


class RunFailed(Exception):
    pass


@dataclass(frozen=True)
class Search:
    name: str
    lead_ns: float
    vvp: Path
    phases: int

    @property
    def rippled(self):
        return self.lead_ns is not None

    def stop(self):
        # falling edges: HOLD at the bottom, two for the latency step, one to start, then the updates
        updates = 2 * UPDATES[1] if self.phases == 1 else self.phases * UPDATES[4] + 1
        last = HOLD + 3 + updates
        return CLOCK_START + PERIOD / 2 + (last + 1) * PERIOD

    def ripple_start(self, pin_delay):
        # the supply edge is centred the lead before rising clk edge 0 at the pin and falls two
        # periods later, so phase 0 follows a rise and phase 2 a fall
        if not self.rippled:
            return 0.0
        return CLOCK_START + CLOCK_EDGE / 2 + pin_delay - self.lead_ns * 1e-9 - SUPPLY_EDGE / 2


def lead_name(lead_ns):
    return f"{lead_ns:g}ns".replace(".", "p")


SEARCHES = [Search("reference", None, REFERENCE_VVP, 1)] + [
    Search(lead_name(lead), lead, RIPPLE_VVP, 4) for lead in LEADS_NS]


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def deck_body(path, given, top=True):
    """The deck's lines with project includes read in, less the cells that the sign-off netlist holds."""
    lines = path.read_text().replace("$ROOT", str(ROOT)).split("\n")
    for line in lines[1:] if top else lines:
        include = re.match(r"""(?i)\.include\s+['"]?([^'"\s]+)""", line)
        if include:
            other = (path.parent / include[1]).resolve()
            defined = subcircuits(other.read_text())
            if not defined or not defined <= given:
                yield from deck_body(other, given, False)
        elif not re.match(r"(?i)\.(lib|end)\b", line):
            yield line


def write_deck(search, folder, header, netlist, pin_delay):
    given = subcircuits(netlist.read_text())
    lines = [f"* ripple search {search.name} at {os.environ.get('SIGNOFF_CORNER', '')}, written by benches/ripple.py",
             f'.include "{header}"', f'.include "{netlist}"', *deck_body(DECK, given)]
    lines += [
        f".param clock_start={CLOCK_START:g} ripple_amplitude={AMPLITUDE if search.rippled else 0:g} "
        f"ripple_start={search.ripple_start(pin_delay):.6g}",
        '.model agamo_servo_vvp d_cosim simulation="ivlng" delay=0.5n sim_args=["./servo.vvp"]',
        ".control",
        "save v(vdda) v(clk)",
        f"tran 250p {search.stop():.6g} 0 {MAX_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(vdda) v(clk)",
        ".endc",
        ".end",
        "",
    ]
    (folder / "run.sp").write_text("\n".join(lines))


def crossings(time, wave, level):
    rising = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    share = (level - wave[rising]) / (wave[rising + 1] - wave[rising])
    return time[rising] + share * (time[rising + 1] - time[rising])


def read_waves(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3:
        raise RunFailed(f"{path}: {data.shape[1]} columns, not 3")
    return data[:, 0], data[:, 1], data[:, 2]


def clock_delay(path, dvdd):
    """Delay from the middle of the rising edge of clk_source to the middle of the one at the clk pin."""
    time, _, clock = read_waves(path)
    edges = crossings(time, clock, dvdd / 2)
    if len(edges) < 4:
        raise RunFailed(f"{path}: {len(edges)} rising clk edges")
    sources = CLOCK_START + CLOCK_EDGE / 2 + np.round((edges - CLOCK_START) / PERIOD) * PERIOD
    return float(np.median(edges - sources))


def measured_leads(path, vdd, dvdd):
    """Times from the middle of each rising supply edge to the next rising edge at the clk pin."""
    time, supply, clock = read_waves(path)
    supply_edges, clock_edges = crossings(time, supply, vdd), crossings(time, clock, dvdd / 2)
    leads = np.array([clock_edges[clock_edges > edge][0] - edge for edge in supply_edges if np.any(clock_edges > edge)])
    if len(leads) < 4:
        raise RunFailed(f"{path}: {len(leads)} supply edges before clock edges, the ripple did not run")
    return leads


def simulate(search, run_folder, header, netlist, pin_delay=0.0, start=None):
    folder = run_folder / search.name
    folder.mkdir(exist_ok=True)
    (folder / "servo_targets.txt").write_text(TARGETS.read_text())
    if start is not None:
        (folder / "servo_start.txt").write_text(f"{start:.9f} {START_STEP_LSB:g}\n")
    link = folder / "servo.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(search.vvp)
    write_deck(search, folder, header, netlist, pin_delay)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    if errors := [line.strip() for line in text.split("\n") if ERRORS.search(line)]:
        raise RunFailed(f"{folder}/run.log: {errors[0]}")
    if process.returncode != 0:
        raise RunFailed(f"{folder}/run.log: ngspice exit code {process.returncode}")
    try:
        codes = read_code_file(folder / "servo_codes.txt")
    except CodeFileError as error:
        raise RunFailed(str(error)) from None
    if codes.phases != search.phases:
        raise RunFailed(f"{folder}/servo_codes.txt: {codes.phases} phases, not {search.phases}")
    return codes, cpu


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    for needed in (DECK, TARGETS, REFERENCE_VVP, RIPPLE_VVP):
        if not needed.exists():
            raise SystemExit(f"{needed} is missing (make servo-cosim servo-cosim-ripple)")

    # the reference run gives the clock buffer's delay, on which the ripple edges are placed
    try:
        results = {"reference": simulate(SEARCHES[0], run_folder, header, netlist)}
        pin_delay = clock_delay(run_folder / "reference/waves.txt", dvdd)
    except RunFailed as error:
        raise SystemExit(f"ripple: reference: {error}") from None
    print(f"clock_pin_delay_ns = {pin_delay * 1e9:.4f}")
    reference, _ = results["reference"]
    code = reference.codes[0]

    failures = []
    with concurrent.futures.ThreadPoolExecutor(AT_ONCE) as pool:
        jobs = {pool.submit(simulate, search, run_folder, header, netlist, pin_delay, reference.levels[(code, 0)]): search
                for search in SEARCHES[1:]}
        for job in concurrent.futures.as_completed(jobs):
            try:
                results[jobs[job].name] = job.result()
            except RunFailed as error:
                failures.append(f"{jobs[job].name}: {error}")
    if failures:
        raise SystemExit("ripple: " + "\n".join(failures))

    print(f"reference_level_v = {reference.levels[(code, 0)]:.9f}")
    worst = None
    for search in SEARCHES[1:]:
        rippled, _ = results[search.name]
        try:
            shift, _, phase = phase_shift(reference, rippled)
        except ValueError as error:
            raise SystemExit(f"ripple: {error}") from None
        leads = measured_leads(run_folder / search.name / "waves.txt", vdd, dvdd)
        for phase_index in range(search.phases):
            print(f"level_{search.name}_p{phase_index}_v = {rippled.levels[(code, phase_index)]:.9f}")
        print(f"shift_{search.name}_mv = {abs(shift) * 1e3:.4f}")
        print(f"shift_{search.name}_phase = {phase}")
        print(f"pin_lead_{search.name}_ns = {np.median(leads) * 1e9:.4f}")
        if np.max(np.abs(leads - search.lead_ns * 1e-9)) > LEAD_TOLERANCE:
            raise SystemExit(f"ripple: supply edges of {search.name} lie {np.min(leads) * 1e9:.3f} "
                             f"to {np.max(leads) * 1e9:.3f} ns before the clk pin edges")
        if worst is None or abs(shift) > abs(worst[0]):
            worst = (shift, search.lead_ns)
    print(f"shift_mv = {abs(worst[0]) * 1e3:.4f}")
    print(f"shift_worst_mv = {worst[0] * 1e3:.4f}")
    print(f"shift_lead_ns = {worst[1]:g}")
    print(f"cpu_minutes = {sum(cpu for _, cpu in results.values()) / 60:.2f}")
    for search in SEARCHES:
        print(f"cpu_{search.name}_minutes = {results[search.name][1] / 60:.2f}")


if __name__ == "__main__":
    main()
