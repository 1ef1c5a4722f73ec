#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agamo_measure.codefile import CodeFileError, read_code_file, read_searches
from agamo_measure.ripple import phase_shift

PERIOD = 25e-9
CLOCK_START = 150e-9
CLOCK_EDGE = 100e-12
SUPPLY_EDGE = 1e-9
AMPLITUDE = 0.05
HOLD = 4
UPDATES = {1: 10, 4: 5}
START_STEP_LSB = 0.25
LEADS_NS = (0.5, 1, 2, 4, 12)
LEAD_TOLERANCE = 30e-12
# falling edges from the start of one rippled search to the start of the next: four integrators
# issue five levels each on consecutive edges, and the last level's update comes two edges later
SEARCH_EDGES = 4 * UPDATES[4] + 1
SEARCH_START_TOLERANCE = 1e-9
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
class Run:
    """One ngspice run: the reference search without ripple, or the rippled searches, one a lead."""
    name: str
    leads_ns: tuple
    vvp: Path
    phases: int

    @property
    def rippled(self):
        return bool(self.leads_ns)

    def first_edge(self, search):
        """Falling edge (counted from 1 after clock_start) at which a search applies its first level:
        HOLD edges at the bottom, two for the latency step, then one a search after the step."""
        return HOLD + 3 + search * SEARCH_EDGES

    def stop(self):
        if self.rippled:
            last = self.first_edge(len(self.leads_ns))
        else:
            last = HOLD + 3 + 2 * UPDATES[1]
        return CLOCK_START + PERIOD / 2 + (last + 1) * PERIOD

    def lead_at(self, edge):
        """Lead before rising clk edge m (from 0 at clock_start): the level applied at falling edge m
        is sampled there, so edges first_edge(k) to first_edge(k + 1) - 1 belong to search k."""
        search = sum(1 for k in range(1, len(self.leads_ns)) if edge >= self.first_edge(k))
        return self.leads_ns[search] * 1e-9

    def supply(self, vdd, pin_delay):
        """vdda as a PWL: a 10 MHz square of 1 ns edges, rising the search's lead before every
        fourth rising clk edge at the pin and falling two periods later."""
        if not self.rippled:
            return f"vvdda vdda 0 {vdd:g}"
        low, high = vdd - AMPLITUDE / 2, vdd + AMPLITUDE / 2
        points = [(0.0, low)]
        level = low
        edge = 0
        while True:
            centre = CLOCK_START + CLOCK_EDGE / 2 + pin_delay + edge * PERIOD - self.lead_at(edge)
            if centre - SUPPLY_EDGE / 2 > self.stop():
                break
            after = high if edge % 4 == 0 else low
            points += [(centre - SUPPLY_EDGE / 2, level), (centre + SUPPLY_EDGE / 2, after)]
            level = after
            edge += 2
        body = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
        return f"vvdda vdda 0 pwl({body})"

    def planned_leads(self, pin_delay, clock_edges):
        """Planned lead of each measured supply edge, given the rising clk pin edge that follows it."""
        first = CLOCK_START + CLOCK_EDGE / 2 + pin_delay
        return np.array([self.lead_at(int(round((edge - first) / PERIOD))) for edge in clock_edges])


def lead_name(lead_ns):
    return f"{lead_ns:g}ns".replace(".", "p")


REFERENCE = Run("reference", (), REFERENCE_VVP, 1)
RIPPLED = Run("rippled", LEADS_NS, RIPPLE_VVP, 4)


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


def write_deck(run, folder, header, netlist, vdd, pin_delay):
    given = subcircuits(netlist.read_text())
    lines = [f"* ripple run {run.name} at {os.environ.get('SIGNOFF_CORNER', '')}, written by benches/ripple.py",
             f'.include "{header}"', f'.include "{netlist}"', *deck_body(DECK, given)]
    lines += [
        f".param clock_start={CLOCK_START:g}",
        run.supply(vdd, pin_delay),
        '.model agamo_servo_vvp d_cosim simulation="ivlng" delay=0.5n sim_args=["./servo.vvp"]',
        ".control",
        "save v(vdda) v(clk)",
        # the XSPICE bridges would lower trtol to 1; ngspice's default of 7 is kept, as in the ramp deck
        "set xtrtol=7",
        f"tran 250p {run.stop():.6g} 0 {MAX_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(vdda) v(clk)",
        ".endc",
        ".end",
        "",
    ]
    (folder / "run.sp").write_text("\n".join(lines))


def crossings(time, wave, level, falling=False):
    if falling:
        found = np.flatnonzero((wave[:-1] > level) & (wave[1:] <= level))
    else:
        found = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    share = (level - wave[found]) / (wave[found + 1] - wave[found])
    return time[found] + share * (time[found + 1] - time[found])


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
    """Each supply edge, rising and falling, and its time to the next rising edge at the clk pin."""
    time, supply, clock = read_waves(path)
    clock_edges = crossings(time, clock, dvdd / 2)
    edges = np.sort(np.concatenate([crossings(time, supply, vdd), crossings(time, supply, vdd, falling=True)]))
    edges = np.array([edge for edge in edges if np.any(clock_edges > edge)])
    if len(edges) < 8:
        raise RunFailed(f"{path}: {len(edges)} supply edges before clock edges, the ripple did not run")
    leads = np.array([clock_edges[clock_edges > edge][0] - edge for edge in edges])
    return edges, leads


SEARCH_LINE = re.compile(r"^servo: search (\d+) of code (\d+) from (\S+) ns", re.M)


def search_starts(text):
    """Times at which the servo began each search, from its lines in the ngspice log."""
    return [float(found[3]) * 1e-9 for found in SEARCH_LINE.finditer(text)]


def simulate(run, run_folder, header, netlist, vdd, pin_delay=0.0, start=None):
    folder = run_folder / run.name
    folder.mkdir(exist_ok=True)
    code = TARGETS.read_text().split()
    if len(code) != 1:
        raise RunFailed(f"{TARGETS}: one code expected, found {len(code)}")
    searches = len(run.leads_ns) if run.rippled else 1
    (folder / "servo_targets.txt").write_text(f"{code[0]}\n" * searches)
    if start is not None:
        (folder / "servo_start.txt").write_text(f"{start:.9f} {START_STEP_LSB:g}\n")
    link = folder / "servo.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(run.vvp)
    write_deck(run, folder, header, netlist, vdd, pin_delay)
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
        found = read_searches(folder / "servo_codes.txt") if run.rippled else [read_code_file(folder / "servo_codes.txt")]
    except CodeFileError as error:
        raise RunFailed(str(error)) from None
    if len(found) != searches or any(codes.phases != run.phases for codes in found):
        raise RunFailed(f"{folder}/servo_codes.txt: {len(found)} searches of {[codes.phases for codes in found]} "
                        f"phases, not {searches} of {run.phases}")
    starts = search_starts(text)
    if len(starts) != searches:
        raise RunFailed(f"{folder}/run.log: {len(starts)} search lines of the servo, not {searches}")
    # search k > 0 begins at the falling edge where it applies its first level, and search 0 one edge
    # earlier, at the end of the latency step; the supply's leads were placed on those edges
    for search, began in enumerate(starts):
        edge = run.first_edge(search) - (1 if search == 0 else 0)
        planned = CLOCK_START + CLOCK_EDGE / 2 + pin_delay + (edge - 1) * PERIOD + PERIOD / 2
        if run.rippled and abs(began - planned) > SEARCH_START_TOLERANCE:
            raise RunFailed(f"{folder}/run.log: search {search} began at {began * 1e9:.3f} ns, "
                            f"planned at the falling edge near {planned * 1e9:.3f} ns")
    return found, cpu


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    for needed in (DECK, TARGETS, REFERENCE_VVP, RIPPLE_VVP):
        if not needed.exists():
            raise SystemExit(f"{needed} is missing (make servo-cosim servo-cosim-ripple)")

    # the reference run gives the level without ripple and the clock buffer's delay, on which the
    # supply edges of the rippled run are placed
    try:
        (reference,), reference_cpu = simulate(REFERENCE, run_folder, header, netlist, vdd)
        pin_delay = clock_delay(run_folder / "reference/waves.txt", dvdd)
    except RunFailed as error:
        raise SystemExit(f"ripple: reference: {error}") from None
    print(f"clock_pin_delay_ns = {pin_delay * 1e9:.4f}")
    code = reference.codes[0]
    level = reference.levels[(code, 0)]

    # one run holds the five searches, each started at the reference level under its own lead
    try:
        searches, rippled_cpu = simulate(RIPPLED, run_folder, header, netlist, vdd, pin_delay, level)
        edges, leads = measured_leads(run_folder / "rippled/waves.txt", vdd, dvdd)
    except RunFailed as error:
        raise SystemExit(f"ripple: rippled: {error}") from None
    planned = RIPPLED.planned_leads(pin_delay, edges + leads)
    if np.max(np.abs(leads - planned)) > LEAD_TOLERANCE:
        worst = int(np.argmax(np.abs(leads - planned)))
        raise SystemExit(f"ripple: the supply edge at {edges[worst] * 1e9:.3f} ns lies {leads[worst] * 1e9:.3f} ns "
                         f"before the clk pin edge, planned {planned[worst] * 1e9:.3f} ns")

    print(f"reference_level_v = {level:.9f}")
    worst = None
    for lead_ns, rippled in zip(LEADS_NS, searches):
        name = lead_name(lead_ns)
        try:
            shift, _, phase = phase_shift(reference, rippled)
        except ValueError as error:
            raise SystemExit(f"ripple: {name}: {error}") from None
        own = np.abs(planned - lead_ns * 1e-9) < 1e-12
        for phase_index in range(RIPPLED.phases):
            print(f"level_{name}_p{phase_index}_v = {rippled.levels[(code, phase_index)]:.9f}")
        print(f"shift_{name}_mv = {abs(shift) * 1e3:.4f}")
        print(f"shift_{name}_phase = {phase}")
        print(f"pin_lead_{name}_ns = {np.median(leads[own]) * 1e9:.4f}")
        if worst is None or abs(shift) > abs(worst[0]):
            worst = (shift, lead_ns)
    print(f"shift_mv = {abs(worst[0]) * 1e3:.4f}")
    print(f"shift_worst_mv = {worst[0] * 1e3:.4f}")
    print(f"shift_lead_ns = {worst[1]:g}")
    print(f"cpu_minutes = {(reference_cpu + rippled_cpu) / 60:.2f}")
    print(f"cpu_reference_minutes = {reference_cpu / 60:.2f}")
    print(f"cpu_rippled_minutes = {rippled_cpu / 60:.2f}")


if __name__ == "__main__":
    main()
