#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agamo_measure.netlist import NetlistError, find_core, flatten, preamp_load, subcircuits  # noqa: E402
from agamo_measure.thresholds import (REFP, SLICES, Crossing, ladder_from_operating_point,  # noqa: E402
                                      refer, threshold_figures, zero_crossing)

BLOCKS = ROOT / "benches/blocks"
CIRCUITS = ROOT / "circuits"
SWEEP_DECK = BLOCKS / "threshold_sweep.sp"
LATCH_DECK = BLOCKS / "latch_offsets.sp"
LATCH_CELLS = ("preamp.sp", "strongarm.sp", "srlatch.sp", "clkdrv.sp", "wires.sp")

SWEEP_LOW = 0.79
SWEEP_HIGH = 1.31
SWEEP_HOLD = 100e-9
# 0.1 mV/ns, so a 40 ns step moves vin 4 mV
SWEEP_RAMP = 5.2e-6
SWEEP_MAX_STEP = 40e-9
REFERENCE_OHM = 50.0

# bisection at the latch input, 20 mV either way in 8 steps of one conversion
LATCH_RANGE = 20e-3
LATCH_STEPS = 8
LATCH_MAX_STEP = 1e-9
# preamp drain and wiring at each latch input
LATCH_INPUT_CAP = "50f"

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# ngspice messages after which a run's results are not used
ERRORS = re.compile(r"^\s*error\b|\berror:|timestep too small|aborted|unable to open|undefined parameter"
                    r"|singular matrix|no convergence|iteration limit reached", re.I | re.M)


class RunFailed(Exception):
    pass


def bench_node(port):
    return "0" if port == "vssa" else port


def defined(path):
    return set(subcircuits(path.read_text()))


def project_cells(names, given, seen=None):
    """Lines of the project's own files for the cells that the sign-off netlist does not hold."""
    seen = set() if seen is None else seen
    lines = []
    for path in names:
        path = path.resolve()
        if path in seen:
            continue
        seen.add(path)
        cells = defined(path)
        if cells and cells <= given:
            continue
        for line in path.read_text().split("\n"):
            include = re.match(r"""(?i)\.include\s+['"]?([^'"\s]+)""", line)
            if include:
                lines += project_cells([path.parent / include[1]], given, seen)
            elif not re.match(r"(?i)\.(lib|end)\b", line):
                lines.append(line)
    return lines


def fill(template, values):
    text = template.read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    if left := sorted(set(re.findall(r"@(\w+)@", text))):
        raise RunFailed(f"{template}: nothing to fill in for {', '.join(left)}")
    return text


def write_deck(folder, name, template, values, cells, header, netlist):
    body = fill(template, values).split("\n")
    lines = [body[0] + f" ({os.environ.get('SIGNOFF_CORNER', '')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'})",
             f"* written by benches/model.py from {template.relative_to(ROOT)}",
             f'.include "{header}"', f'.include "{netlist}"', *cells, *body[1:]]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def simulate(deck):
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    if errors := [line.strip() for line in text.split("\n") if ERRORS.search(line)]:
        raise RunFailed(f"{log_path}: {errors[0]}")
    if os.waitstatus_to_exitcode(status) != 0:
        raise RunFailed(f"{log_path}: ngspice exit code {os.waitstatus_to_exitcode(status)}")
    return cpu


def read_columns(path, names):
    """Columns of a wrdata file, by the names in its header line."""
    if not path.exists():
        raise RunFailed(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise RunFailed(f"{path}: {error}") from None
    if data.shape[1] != len(header) or data.shape[0] == 0:
        raise RunFailed(f"{path}: {data.shape} values under {len(header)} names")
    index = {name.lower(): column for column, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in index]
    if missing:
        raise RunFailed(f"{path}: no column {missing[0]}")
    return [data[:, index[name.lower()]] for name in names]


def read_printed(path, names, rows):
    """Vectors written by 'print ... > file', one row per index."""
    if not path.exists():
        raise RunFailed(f"{path} is missing")
    values = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) == len(names) + 1 and words[0].isdigit():
            try:
                values[int(words[0])] = [float(word) for word in words[1:]]
            except ValueError:
                raise RunFailed(f"{path}: unreadable row {line.strip()}") from None
    if sorted(values) != list(range(rows)):
        raise RunFailed(f"{path}: rows {sorted(values)[:3]}... of {len(values)}, not 0 to {rows - 1}")
    table = np.array([values[row] for row in range(rows)])
    return [table[:, column] for column in range(len(names))]


def sweep_thresholds(folder, core, ports, cells, header, netlist):
    outputs = [f"v({node})" for item in core.slices for node in (item.outp, item.outn)]
    ladder_nodes = ["v(refp)", f"v({core.ladder_top})", "v(refn)"]
    stop = 2 * SWEEP_HOLD + 2 * SWEEP_RAMP
    values = {"ports": " ".join(ports), "top": core.ladder_top, "outputs": " ".join(outputs),
              "low": SWEEP_LOW, "high": SWEEP_HIGH, "ramp": f"{SWEEP_RAMP:g}", "hold": f"{SWEEP_HOLD:g}",
              "step": f"{SWEEP_MAX_STEP / 2:g}", "stop": f"{stop:g}", "max_step": f"{SWEEP_MAX_STEP:g}"}
    deck = write_deck(folder, "threshold_sweep", SWEEP_DECK, values, cells, header, netlist)
    cpu = simulate(deck)

    columns = read_columns(folder / "sweep.txt", ["time", "v(vin)", *ladder_nodes, *outputs])
    times, vin = columns[0], columns[1]
    refp, top, refn = (column[0] for column in columns[2:5])
    ladder = ladder_from_operating_point(refp, top, refn, (REFP - refp) / REFERENCE_OHM)

    # the falling ramp is read backwards, so that both see vin rising
    up = np.flatnonzero((times >= SWEEP_HOLD) & (times <= SWEEP_HOLD + SWEEP_RAMP))
    down = np.flatnonzero((times >= 2 * SWEEP_HOLD + SWEEP_RAMP) & (times <= stop))[::-1]
    crossings, lags = [], []
    for k, item in enumerate(core.slices, start=1):
        outp, outn = columns[2 * k + 3], columns[2 * k + 4]
        try:
            both = [zero_crossing(vin[ramp], (outp - outn)[ramp], ((outp + outn) / 2)[ramp]) for ramp in (up, down)]
        except ValueError as error:
            raise RunFailed(f"slice {k} ({item.outp}): {error}") from None
        crossings.append(Crossing(*(float(np.mean([getattr(one, name) for one in both]))
                                    for name in ("vin", "gain", "common_mode"))))
        lags.append((both[0].vin - both[1].vin) / 2)
    return ladder, crossings, float(np.mean(lags)), cpu


def latch_instances(common, load):
    body = "0" if len(load.nodes) > 2 else ""
    resistor = " ".join(part for part in (body, load.model, *load.parameters) if part)
    lines = []
    for k, level in enumerate(common, start=1):
        lines += [
            f"vcommon{k} common{k} common dc {level:.9g}",
            f"vp{k} drivep{k} common{k} dc 0",
            f"vn{k} driven{k} common{k} dc 0",
            f"xloadp{k} drivep{k} inp{k} {resistor}",
            f"xloadn{k} driven{k} inn{k} {resistor}",
            f"cinp{k} inp{k} 0 {LATCH_INPUT_CAP}",
            f"cinn{k} inn{k} 0 {LATCH_INPUT_CAP}",
            f"xlatch{k} vdda 0 inp{k} inn{k} ck decidedp{k} decidedn{k} strongarm",
            f"xhold{k} vdda 0 decidedn{k} decidedp{k} t{k} tb{k} srlatch",
        ]
    return "\n".join(lines)


def wire_nodes(ports):
    """The wire estimate on ck and the latch outputs, its other nets grounded."""
    return " ".join(port if port == "ck" or re.fullmatch(r"t\d+", port) else "0" for port in ports)


def latch_offsets(folder, crossings, load, wires, cells, header, netlist):
    common = np.array([crossing.common_mode for crossing in crossings])
    level = float(np.mean(common))
    count = len(crossings)
    values = {
        "latches": latch_instances(common - level, load), "common": f"{level:.9g}",
        "wires": wire_nodes(wires),
        "count": count, "indices": " ".join(str(k) for k in range(1, count + 1)),
        "range": f"{LATCH_RANGE:g}", "steps": LATCH_STEPS, "max_step": f"{LATCH_MAX_STEP:g}",
    }
    deck = write_deck(folder, "latch_offsets", LATCH_DECK, values, cells, header, netlist)
    cpu = simulate(deck)
    low, high, unresolved = read_printed(folder / "latch.txt", ["low", "high", "unresolved"], count)
    offset = (low + high) / 2
    resolution = 2 * LATCH_RANGE / 2 ** LATCH_STEPS
    pinned = np.flatnonzero(np.abs(offset) > LATCH_RANGE - 2 * resolution)
    if len(pinned):
        raise RunFailed(f"latch offsets of slices {[k + 1 for k in pinned]} lie outside +-{LATCH_RANGE * 1e3:g} mV")
    return offset, int(np.sum(unresolved)), cpu


def read_cells(netlist):
    """Cells of the sign-off netlist, with the project's own files for the levels above its leaves."""
    netlist_cells = subcircuits(netlist.read_text())
    given = set(netlist_cells)
    core_lines = project_cells([CIRCUITS / "core.sp"], given)
    latch_lines = project_cells([CIRCUITS / name for name in LATCH_CELLS], given)
    cells = {**subcircuits("\n".join(core_lines + latch_lines)), **netlist_cells}
    for needed in ("core", "preamp", "strongarm", "srlatch", "clkdrv", "wires"):
        if needed not in cells:
            raise NetlistError(f"no .subckt {needed} in the sign-off netlist or circuits/")
    return cells, "core" in given, core_lines, latch_lines


def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for needed in (SWEEP_DECK, LATCH_DECK, header, netlist):
        if not needed.exists():
            raise SystemExit(f"model: {needed} is missing")

    # the core is the sign-off netlist's own once drawn, and the project's schematic until then
    try:
        cells, drawn, core_lines, latch_lines = read_cells(netlist)
        ports = [bench_node(port) for port in cells["core"][0]]
        core = find_core(flatten(cells, "core", ports, "xcore"))
        load = preamp_load(cells)
    except NetlistError as error:
        raise SystemExit(f"model: core netlist: {error}") from None
    print(f"core_drawn = {int(drawn)}")

    # the same start-up settings as the sign-off decks, and one thread
    (folder / ".spiceinit").write_text(SPICE_INIT)
    cpu = {}
    try:
        ladder, crossings, lag, cpu["sweep"] = sweep_thresholds(folder, core, ports, core_lines, header, netlist)
        latch, unresolved, cpu["latch"] = latch_offsets(folder, crossings, load, cells["wires"][0], latch_lines,
                                                       header, netlist)
        gains = np.array([crossing.gain for crossing in crossings])
        thresholds = refer([crossing.vin for crossing in crossings], gains, latch)
        ideal = ladder.taps(SLICES)
        figures = threshold_figures(thresholds, ideal, latch, gains)
    except (RunFailed, ValueError) as error:
        raise SystemExit(f"model: {error}") from None

    figures.update({
        "ladder_scale": ladder.scale,
        "ladder_switch_ohm": ladder.switch_ohm,
        "latch_worst_mv": float(np.max(np.abs(latch))) * 1e3,
        "latch_unresolved": unresolved,
        "common_mode_v": float(np.mean([crossing.common_mode for crossing in crossings])),
        "gain_max": float(np.max(gains)),
        "sweep_lag_mv": lag * 1e3,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    with open(folder / "thresholds.txt", "w") as table:
        table.write("slice ideal_v crossing_v gain common_mode_v latch_mv threshold_v\n")
        for k in range(SLICES):
            table.write(f"{k + 1} {ideal[k]:.9f} {crossings[k].vin:.9f} {gains[k]:.5f} {crossings[k].common_mode:.6f} "
                        f"{latch[k] * 1e3:.5f} {thresholds[k]:.9f}\n")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_seconds = {seconds:.2f}")
    print(f"cpu_seconds = {sum(cpu.values()) + time.process_time() - started:.2f}")


if __name__ == "__main__":
    main()
