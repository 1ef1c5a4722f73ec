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

from agamo_measure.codefile import CodeFileError  # noqa: E402
from agamo_measure.input import input_capacitance  # noqa: E402
from agamo_measure.ladder_drag import fit_drag  # noqa: E402
from agamo_measure.lags import comparator_delays, slice_lags  # noqa: E402
from agamo_measure.linearity import file_linearity  # noqa: E402
from agamo_measure.netlist import (NetlistError, find_core, flatten, instance, net_capacitance,  # noqa: E402
                                  preamp_load, subcircuits)
from agamo_measure.sndr import read_codes  # noqa: E402
from agamo_measure.spectrum import spectrum  # noqa: E402
from agamo_measure.thresholds import (REFP, SLICES, Crossing, ladder_from_operating_point,  # noqa: E402
                                      offsets, refer, threshold_figures, zero_crossing)

BLOCKS = ROOT / "benches/blocks"
CIRCUITS = ROOT / "circuits"
MODEL = ROOT / "model"
SWEEP_DECK = BLOCKS / "threshold_sweep.sp"
LATCH_DECK = BLOCKS / "latch_offsets.sp"
TIMING_DECK = BLOCKS / "slice_timing.sp"
SWEEP_CELLS = ("core.sp", "bias.sp", "clkdrv.sp", "wires.sp")
LATCH_CELLS = ("preamp.sp", "strongarm.sp", "srlatch.sp", "slice.sp", "bias.sp", "clkdrv.sp", "wires.sp")
MODEL_SOURCES = (MODEL / "agamo_model.sv", ROOT / "rtl/agamo_encoder.sv")
SERVO_SOURCES = (MODEL / "model_servo.sv", ROOT / "servo/servo.sv")
SINE_SOURCES = (MODEL / "model_sine.sv",)

SWEEP_LOW = 0.79
SWEEP_HIGH = 1.31
SWEEP_HOLD = 100e-9
# 0.2 mV/ns, so a 40 ns step moves vin 8 mV; the crossings were within 0.035 mV of those at 0.1 mV/ns (tt)
SWEEP_RAMP = 2.6e-6
SWEEP_MAX_STEP = 40e-9
# input capacitance from an ac run at the ends and the middle of the input range; the model takes
# the middle's
INPUT_LEVELS = (0.812, 1.05, 1.288)
INPUT_FREQUENCY = 10e6
# then full-scale ramps up and down at the slope of the near-nyquist sine: the taps of these slices,
# recorded as the ladder pulls them back after the ramp up, give the drag, and every slice's preamp
# crossing against its own tap gives its lag
DRAG_RAMP = 19.2e-9
DRAG_AFTER = 250e-9
DRAG_SLICES = (8, 16, 32, 48, 56)
# the fast ramps are given in 40 pieces, and the 10 ns after each in 20, which bound the time step
# there; each lag is read over its ramp and those 10 ns, since a preamp saturated before the ramp
# crosses late.
# The drag is fitted on 192 points of the ramp up and as many of the hold after it.
DRAG_PIECES = 40
DRAG_FIT_POINTS = 192
DRAG_SETTLE = 10e-9
REFERENCE_OHM = 50.0

# bisection at the latch input, 16 mV either way in 4 steps of one conversion (2 mV, 0.2 to 0.3 mV
# at the preamp input, which adds about 0.08 mV rms to offsets of 0.9 mV rms)
LATCH_RANGE = 16e-3
LATCH_STEPS = 4
LATCH_MAX_STEP = 1e-9
# preamp drain and wiring at each latch input
LATCH_INPUT_CAP = "50f"

# one slice: a ramp of +-6 mV about its tap, 60 conversions each way, for the hysteresis, then the
# crossing time of a full-scale sine near nyquist bisected to 5 ps, rising and falling
PERIOD = 25e-9
TIMING_FIRST_EDGE = 20e-9
TIMING_SPAN = 6e-3
TIMING_HALF = 60 * PERIOD
# the ramp's decisions lie near the latch's balance, where regeneration taken in steps of 250 to 330 ps
# flipped them at ss_cold and read as 2 mV of negative hysteresis, so the ramp is capped like the delay runs
TIMING_RAMP_MAX_STEP = 50e-12
TIMING_WINDOW = 4e-9
# the delay again at the slope of the 3.125 MHz sine, timed at a later edge so that the sine's
# quarter period before the crossing fits after time zero
TIMING_FREQUENCY_LOW = 5 / 64 / 25e-9
# 31 ps there move the input 0.15 mV
TIMING_STEPS_LOW = 7
TIMING_STEPS = 10
TIMING_MAX_STEP = 50e-12
TIMING_OUTPUT_LOAD = "15f"

# the model's sine: coherent, near nyquist, at the full-scale amplitude of the transistor sine benches
SINE_SAMPLES = 4096
SINE_CYCLES = 1857
SINE_AMPLITUDE = 0.238
SINE_MIDDLE = 1.05
CLOCK = 1 / PERIOD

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


def sweep_thresholds(folder, core, ports, wires, cells, header, netlist):
    outputs = [f"v({node})" for item in core.slices for node in (item.outp, item.outn)]
    ladder_nodes = ["v(refp)", f"v({core.ladder_top})", f"v({core.ladder_bottom})", "v(refn)"]
    taps = [f"v({item.tap})" for item in core.slices]
    slow_end = 2 * SWEEP_HOLD + 2 * SWEEP_RAMP
    fast_start = slow_end + SWEEP_HOLD
    fall_start = fast_start + DRAG_RAMP + DRAG_AFTER
    stop = fall_start + DRAG_RAMP + DRAG_SETTLE
    ramp = np.linspace(0, DRAG_RAMP, DRAG_PIECES + 1)
    settle = np.arange(1, DRAG_PIECES // 2 + 1) * DRAG_SETTLE / (DRAG_PIECES // 2)
    held = DRAG_SETTLE + np.arange(1, 13) * (DRAG_AFTER - DRAG_SETTLE) / 12
    pieces = np.concatenate([[0.0], SWEEP_HOLD + ramp, SWEEP_HOLD + DRAG_RAMP + settle, SWEEP_HOLD + DRAG_RAMP + held,
                             fall_start - slow_end + ramp[1:], fall_start - slow_end + DRAG_RAMP + settle])
    levels = np.interp(pieces, [SWEEP_HOLD, SWEEP_HOLD + DRAG_RAMP], [SWEEP_LOW, SWEEP_HIGH])
    falling = pieces >= fall_start - slow_end
    levels[falling] = np.interp(pieces[falling], [fall_start - slow_end, fall_start - slow_end + DRAG_RAMP],
                                [SWEEP_HIGH, SWEEP_LOW])
    fast_points = " ".join(f"{slow_end + time:.9g} {level:.9g}" for time, level in zip(pieces, levels))
    values = {"ports": " ".join(ports), "top": core.ladder_top, "bottom": core.ladder_bottom,
              "outputs": " ".join(outputs), "taps": " ".join(taps),
              "wires": " ".join(bench_node(port) for port in wires), "piece": f"{DRAG_RAMP / DRAG_PIECES:g}",
              "low": SWEEP_LOW, "high": SWEEP_HIGH, "ramp": f"{SWEEP_RAMP:g}", "hold": f"{SWEEP_HOLD:g}",
              "fast_points": fast_points, "step": f"{SWEEP_MAX_STEP / 2:g}", "stop": f"{stop:g}",
              "max_step": f"{SWEEP_MAX_STEP:g}", "ac_count": len(INPUT_LEVELS),
              "ac_levels": " ".join(f"{level:g}" for level in INPUT_LEVELS), "ac_frequency": f"{INPUT_FREQUENCY:g}",
}
    deck = write_deck(folder, "threshold_sweep", SWEEP_DECK, values, cells, header, netlist)
    cpu = simulate(deck)

    levels, real, imaginary = read_printed(folder / "input.txt", ["levels", "real_parts", "imaginary_parts"],
                                           len(INPUT_LEVELS))
    try:
        farads = input_capacitance(real, imaginary, REFERENCE_OHM, INPUT_FREQUENCY)
    except ValueError as error:
        raise RunFailed(f"input capacitance: {error}") from None
    if not np.allclose(levels, INPUT_LEVELS) or not np.all((farads > 0.1e-12) & (farads < 100e-12)):
        raise RunFailed(f"input capacitance {farads.tolist()} F at {levels.tolist()} V")
    input_farads = dict(zip(INPUT_LEVELS, farads))

    columns = read_columns(folder / "sweep.txt", ["time", "v(vin)", *ladder_nodes, *outputs, *taps])
    times, vin = columns[0], columns[1]
    refp, top, bottom, refn = (column[0] for column in columns[2:6])
    ladder = ladder_from_operating_point(refp, top, bottom, refn, (REFP - refp) / REFERENCE_OHM)
    differentials = np.column_stack([columns[2 * k + 4] - columns[2 * k + 5] for k in range(1, SLICES + 1)])
    voltages = np.column_stack(columns[-len(taps):])

    # the falling ramp is read backwards, so that both see vin rising
    up = np.flatnonzero((times >= SWEEP_HOLD) & (times <= SWEEP_HOLD + SWEEP_RAMP))
    down = np.flatnonzero((times >= 2 * SWEEP_HOLD + SWEEP_RAMP) & (times <= slow_end))[::-1]
    crossings, lags = [], []
    for k, item in enumerate(core.slices, start=1):
        outp, outn = columns[2 * k + 4], columns[2 * k + 5]
        try:
            both = [zero_crossing(vin[ramp], (outp - outn)[ramp], ((outp + outn) / 2)[ramp]) for ramp in (up, down)]
        except ValueError as error:
            raise RunFailed(f"slice {k} ({item.outp}): {error}") from None
        crossings.append(Crossing(*(float(np.mean([getattr(one, name) for one in both]))
                                    for name in ("vin", "gain", "common_mode"))))
        lags.append((both[0].vin - both[1].vin) / 2)

    # tap drag from the fast ramp up and the hold after it, each tap against its value before it. The
    # simulator takes most of its steps in the ramp, so the record is read on evenly spaced points, as
    # many in the hold as in the ramp, to weigh the drag and the ladder's recovery alike.
    fast = np.flatnonzero((times >= fast_start) & (times <= fall_start))
    if len(fast) < 40 or times[-1] < stop * (1 - 1e-9):
        raise RunFailed(f"sweep: {len(fast)} time points after the fast ramp began, the run ends at {times[-1]:g} s")
    grid = np.concatenate([fast_start + np.linspace(0, DRAG_RAMP, DRAG_FIT_POINTS + 1),
                           fast_start + DRAG_RAMP + np.arange(1, DRAG_FIT_POINTS + 1) * DRAG_AFTER / DRAG_FIT_POINTS])
    recorded = np.column_stack([np.interp(grid, times, voltages[:, k - 1]) for k in DRAG_SLICES])
    try:
        drag = fit_drag(grid, np.interp(grid, times, vin), recorded - recorded[0], DRAG_SLICES, ladder.taps(SLICES),
                        ladder.scale, ladder.switch_ohm, ladder.switch_n_ohm)
    except ValueError as error:
        raise RunFailed(f"sweep: tap drag: {error}") from None

    # each slice's lag at the near-nyquist slope, timed against its own tap at the instant
    up = np.flatnonzero((times >= fast_start) & (times <= fast_start + DRAG_RAMP + DRAG_SETTLE))
    down = np.flatnonzero((times >= fall_start) & (times <= fall_start + DRAG_RAMP + DRAG_SETTLE))
    try:
        fast_lags, _, _ = slice_lags(times, vin, voltages, differentials, up, down)
    except ValueError as error:
        raise RunFailed(f"sweep: slice lags: {error}") from None
    return ladder, crossings, float(np.mean(lags)), drag, fast_lags, input_farads, cpu


def load_chain(name, first, last, load):
    """One stand-in load: the preamp's segments in series from first to last."""
    nodes = [first] + [f"{name}_{j}" for j in range(1, len(load))] + [last]
    lines = []
    for j, segment in enumerate(load):
        body = "0" if len(segment.nodes) > 2 else ""
        resistor = " ".join(part for part in (body, segment.model, *segment.parameters) if part)
        lines.append(f"x{name}_{j + 1} {nodes[j]} {nodes[j + 1]} {resistor}")
    return lines


def latch_instances(common, load):
    lines = []
    for k, level in enumerate(common, start=1):
        lines += [
            f"vcommon{k} common{k} common dc {level:.9g}",
            f"vp{k} drivep{k} common{k} dc 0",
            f"vn{k} driven{k} common{k} dc 0",
            *load_chain(f"loadp{k}", f"drivep{k}", f"inp{k}", load),
            *load_chain(f"loadn{k}", f"driven{k}", f"inn{k}", load),
            f"cinp{k} inp{k} 0 {LATCH_INPUT_CAP}",
            f"cinn{k} inn{k} 0 {LATCH_INPUT_CAP}",
            f"xlatch{k} vdda 0 inp{k} inn{k} ck decidedp{k} decidedn{k} strongarm",
            f"xhold{k} vdda 0 decidedn{k} decidedp{k} t{k} tb{k} srlatch",
        ]
    return "\n".join(lines)


def wire_nodes(ports):
    """The wire estimate on ck and the latch outputs, its other nets grounded."""
    return " ".join(port if port == "ck" or re.fullmatch(r"t\d+", port) else "0" for port in ports)


def latch_offsets(folder, crossings, load, wires, ck_wiring, cells, header, netlist):
    common = np.array([crossing.common_mode for crossing in crossings])
    level = float(np.mean(common))
    count = len(crossings)
    values = {
        "latches": latch_instances(common - level, load), "common": f"{level:.9g}",
        "wires": wire_nodes(wires), "ck_wiring": f"{ck_wiring:.6g}",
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


def ramp_switching(times, vin, clock, output, rising, supply, turn):
    """Input at the edge where a slice's decision first changes along one half of the ramp (up
    before the turn, down after it), midway between the edges before and after."""
    half_supply = supply / 2
    edges = times[np.flatnonzero((clock[:-1] < half_supply) & (clock[1:] >= half_supply)) + 1]
    edges = edges[(edges < turn) if rising else (edges > turn) & (edges + PERIOD / 2 < times[-1])]
    if len(edges) < 4:
        raise RunFailed(f"ramp {'up' if rising else 'down'} holds {len(edges)} conversions")
    levels = np.interp(edges, times, vin)
    states = np.interp(edges + PERIOD / 2, times, output) > half_supply
    # a negative hysteresis toggles the decision between the two switching points; the first
    # change is the one from the state held before
    changes = np.flatnonzero(states[1:] != states[:-1])
    if len(changes) == 0 or states[0] == rising or states[-1] != rising:
        raise RunFailed(f"ramp {'up' if rising else 'down'}: decisions {''.join('1' if x else '0' for x in states)} "
                        "do not start and end on the two sides of the tap")
    return float((levels[changes[0]] + levels[changes[0] + 1]) / 2)


def clock_crossing(times, clock, near):
    """Time at which the clk pin rises through its mid-swing nearest a given time."""
    middle = (np.max(clock) + np.min(clock)) / 2
    rising = np.flatnonzero((clock[:-1] < middle) & (clock[1:] >= middle))
    if len(rising) == 0:
        raise RunFailed("clk never rises through its mid-swing")
    crossings = times[rising] + (middle - clock[rising]) / (clock[rising + 1] - clock[rising]) \
        * (times[rising + 1] - times[rising])
    nearest = crossings[np.argmin(np.abs(crossings - near))]
    if abs(nearest - near) > 1e-9:
        raise RunFailed(f"clk rises {(nearest - near) * 1e9:.3f} ns from its source edge")
    return float(nearest)


def slice_timing(folder, cells, wires, ck_wiring, wiring, header, netlist, supply):
    values = {
        "wires": " ".join(port if port in ("vin", "ck", "nbias") else "0" for port in wires),
        "ck_wiring": f"{ck_wiring:.6g}", "output_wiring": f"{wiring:.6g}",
        "first_edge": f"{TIMING_FIRST_EDGE:g}", "frequency": f"{SINE_CYCLES / SINE_SAMPLES * CLOCK:.9g}",
        "output_load": TIMING_OUTPUT_LOAD, "span": f"{TIMING_SPAN:g}", "half": f"{TIMING_HALF:g}",
        "ramp_stop": f"{TIMING_FIRST_EDGE - PERIOD / 2 + 2 * TIMING_HALF + PERIOD:g}",
        "ramp_max_step": f"{TIMING_RAMP_MAX_STEP:g}", "amplitude": f"{SINE_AMPLITUDE:g}",
        "window": f"{TIMING_WINDOW:g}", "steps": TIMING_STEPS, "delay_max_step": f"{TIMING_MAX_STEP:g}",
        "frequency_low": f"{TIMING_FREQUENCY_LOW:.9g}", "edge_low": f"{low_edge():.9g}",
        "steps_low": TIMING_STEPS_LOW,
        "half_supply": f"{supply / 2:g}",
    }
    deck = write_deck(folder, "slice_timing", TIMING_DECK, values, cells, header, netlist)
    cpu = simulate(deck)

    times, vin, pin, clock, output = read_columns(folder / "ramp.txt", ["time", "v(vin)", "v(clk)", "v(ck)", "v(t)"])
    turn = TIMING_FIRST_EDGE - PERIOD / 2 + TIMING_HALF
    up = ramp_switching(times, vin, clock, output, True, supply, turn)
    down = ramp_switching(times, vin, clock, output, False, supply, turn)
    names = ["rising", "falling", "rising_low", "falling_low"]
    rising, falling, rising_low, falling_low = read_printed_scalars(folder / "delay.txt", names)
    for name, value, steps in zip(names, (rising, falling, rising_low, falling_low), (TIMING_STEPS, TIMING_STEPS,
                                                                                   TIMING_STEPS_LOW, TIMING_STEPS_LOW)):
        resolution = TIMING_WINDOW / 2 ** steps
        if not -1e-9 + 2 * resolution < value < TIMING_WINDOW - 1e-9 - 2 * resolution:
            raise RunFailed(f"slice delay {name} {value * 1e9:.3f} ns lies at the end of its bisection window")

    # the bisection times the source edge, the model the clk pin's, behind the kit buffer
    edge = TIMING_FIRST_EDGE + PERIOD
    shift = clock_crossing(times, pin, edge) - edge
    return {"hysteresis": up - down, "threshold": (up + down) / 2, "delay_rising": rising + shift,
            "delay_falling": falling + shift, "delay_low": (rising_low + falling_low) / 2 + shift,
            "clk_pin_ps": shift * 1e12}, cpu


def low_edge():
    """The first clock edge whose bisection window starts a quarter period of the slow sine after zero."""
    quarter = 0.25 / TIMING_FREQUENCY_LOW
    periods = np.ceil((quarter + TIMING_WINDOW - 1e-9 - TIMING_FIRST_EDGE) / PERIOD)
    return TIMING_FIRST_EDGE + max(periods, 1) * PERIOD


def slopes():
    """The input's slope in V/ns at the crossing of the timing slice's fast and slow sines."""
    fast = 2 * np.pi * SINE_CYCLES / SINE_SAMPLES * CLOCK * SINE_AMPLITUDE * 1e-9
    return fast, 2 * np.pi * TIMING_FREQUENCY_LOW * SINE_AMPLITUDE * 1e-9


def read_printed_scalars(path, names):
    """Scalars written by 'print a b > file' as lines 'a = value'."""
    if not path.exists():
        raise RunFailed(f"{path} is missing")
    found = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise RunFailed(f"{path}: unreadable line {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunFailed(f"{path}: no value of {', '.join(missing)}")
    return [found[name] for name in names]


def write_parameters(path, ladder, drag, input_farad, noise, seed, slow_delay, offsets, hysteresis, delays):
    if np.any(~(np.asarray(delays) > 0)):
        raise RunFailed(f"slice delays {np.round(np.asarray(delays) * 1e9, 3).tolist()} ns hold one not positive")
    fast, slow = slopes()
    lines = [f"scale {ladder.scale:.9g}", f"switch_ohm {ladder.switch_ohm:.9g}",
             f"switch_n_ohm {ladder.switch_n_ohm:.9g}", f"drag_above {drag.above:.9g}",
             f"drag_below {drag.below:.9g}", f"tap_farad {drag.farad:.9g}", f"share_width {drag.width:.9g}",
             f"input_farad {input_farad:.9g}", f"noise_v {noise:.9g}", f"noise_seed {seed}",
             f"slope_fast {fast:.9g}", f"slope_slow {slow:.9g}", f"delay_slow_ns {slow_delay * 1e9:.9g}"]
    lines += [f"{k} {offset:.9g} {hysteresis:.9g} {delay * 1e9:.9g}"
              for k, (offset, delay) in enumerate(zip(offsets, delays), start=1)]
    path.write_text("\n".join(lines + ["end", ""]))


def icarus(folder, name, sources, top, parameters=()):
    """Compiles and runs one model bench in the run folder; returns its CPU seconds."""
    vvp = folder / f"{name}.vvp"
    options = [f"-P{top}.{key}={value}" for key, value in parameters]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", top, *options, *map(str, sources)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise RunFailed(f"iverilog {name}: {(compiled.stderr or compiled.stdout).strip()}")
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["vvp", "-n", vvp.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log_path.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"FATAL|ERROR|error|failed", text):
        raise RunFailed(f"{log_path}: model run failed: {text.strip().splitlines()[-1] if text.strip() else 'no output'}")
    return usage.ru_utime + usage.ru_stime


def model_linearity(folder, targets=range(1, SLICES + 1)):
    (folder / "servo_targets.txt").write_text("".join(f"{code}\n" for code in targets))
    cpu = icarus(folder, "model_servo", [*MODEL_SOURCES, *SERVO_SOURCES], "model_servo")
    try:
        result = file_linearity(folder / "servo_codes.txt")
    except (CodeFileError, ValueError) as error:
        raise RunFailed(f"model servo: {error}") from None
    return result, cpu


def model_sine(folder):
    cpu = icarus(folder, "model_sine", [*MODEL_SOURCES, *SINE_SOURCES], "model_sine")
    try:
        codes = read_codes(folder / "model_sine_codes.txt", SINE_SAMPLES)
        result = spectrum(codes, SINE_CYCLES)
    except (OSError, ValueError) as error:
        raise RunFailed(f"model sine: {error}") from None
    return result, cpu


def read_cells(netlist):
    """Cells of the sign-off netlist, with the project's own files for the levels above its leaves."""
    netlist_cells = subcircuits(netlist.read_text())
    given = set(netlist_cells)
    core_lines = project_cells([CIRCUITS / name for name in SWEEP_CELLS], given)
    latch_lines = project_cells([CIRCUITS / name for name in LATCH_CELLS], given)
    cells = {**subcircuits("\n".join(core_lines + latch_lines)), **netlist_cells}
    for needed in ("core", "preamp", "strongarm", "srlatch", "bias", "clkdrv", "wires"):
        if needed not in cells:
            raise NetlistError(f"no .subckt {needed} in the sign-off netlist or circuits/")

    # a configuration without the core's layout gives the schematic core, built of the project's cells,
    # where the drawn core's extraction holds its devices flat
    drawn = "core" in given and not any(instance(line)[1] in cells for line in cells["core"][1]
                                        if line.startswith("x"))
    return cells, drawn, core_lines, latch_lines


def model_parameters(folder, header, netlist, supply, cpu, noise=True):
    """Runs the block benches of one corner and sample, writes the model's parameter file and
    returns the figures of the transistor thresholds and the slice. Without noise the model's
    decisions are as silent as the transistors' in transient."""
    # benches/noise.py uses this module's deck helpers, so it is imported where it is needed
    from noise import comparator_noise, slice_wiring

    # the core is the sign-off netlist's own once drawn, and the project's schematic until then, whose
    # slice takes the extraction's output wiring
    try:
        cells, drawn, core_lines, latch_lines = read_cells(netlist)
        ports = [bench_node(port) for port in cells["core"][0]]
        core = find_core(flatten(cells, "core", ports, "xcore"))
        load = preamp_load(cells)
        ck_wiring = net_capacitance(cells, "core", "ck")
        wiring = max(slice_wiring(cells, drawn, bench_node))
    except NetlistError as error:
        raise RunFailed(f"core netlist: {error}") from None

    # the same start-up settings as the sign-off decks, and one thread
    (folder / ".spiceinit").write_text(SPICE_INIT)
    ladder, crossings, lag, drag, lags, input_farads, cpu["sweep"] = sweep_thresholds(
        folder, core, ports, cells["wires"][0], core_lines, header, netlist)
    input_farad = input_farads[INPUT_LEVELS[1]]
    latch, unresolved, cpu["latch"] = latch_offsets(folder, crossings, load, cells["wires"][0], ck_wiring,
                                                   latch_lines, header, netlist)
    gains = np.array([crossing.gain for crossing in crossings])
    thresholds = refer([crossing.vin for crossing in crossings], gains, latch)
    ideal = ladder.taps(SLICES)
    figures = {"core_drawn": int(drawn)}
    figures.update(threshold_figures(thresholds, ideal, latch, gains))
    figures.update({
        "ladder_scale": ladder.scale,
        "ladder_switch_ohm": ladder.switch_ohm,
        "ladder_switch_n_ohm": ladder.switch_n_ohm,
        "latch_worst_mv": float(np.max(np.abs(latch))) * 1e3,
        "latch_unresolved": unresolved,
        "common_mode_v": float(np.mean([crossing.common_mode for crossing in crossings])),
        "gain_max": float(np.max(gains)),
        "sweep_lag_mv": lag * 1e3,
        "drag_above": drag.above,
        "drag_below": drag.below,
        "tap_pf": drag.farad * 1e12,
        "drag_width_mv": drag.width * 1e3,
        "drag_misfit_mv": drag.misfit * 1e3,
        **{f"input_pf_{level * 1e3:.0f}mv": farad * 1e12 for level, farad in input_farads.items()},
    })
    with open(folder / "thresholds.txt", "w") as table:
        table.write("slice ideal_v crossing_v gain common_mode_v latch_mv threshold_v lag_ps\n")
        for k in range(SLICES):
            table.write(f"{k + 1} {ideal[k]:.9f} {crossings[k].vin:.9f} {gains[k]:.5f} {crossings[k].common_mode:.6f} "
                        f"{latch[k] * 1e3:.5f} {thresholds[k]:.9f} {lags[k] * 1e12:.2f}\n")

    # each comparator's offset against the model's own tap, so ladder errors reach the model, the one
    # slice's hysteresis for every comparator, and its delay moved by each slice's lag from slice 32's
    timing, cpu["slice"] = slice_timing(folder, latch_lines, cells["wires"][0], ck_wiring, wiring, header,
                                        netlist, supply)
    delay = (timing["delay_rising"] + timing["delay_falling"]) / 2
    try:
        delays = comparator_delays(delay, lags)
    except ValueError as error:
        raise RunFailed(f"comparator delays: {error}") from None
    sigma = 0.0
    if noise:
        _, sigma, cpu["noise"] = comparator_noise(folder, header, netlist, supply)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0) + 1
    write_parameters(folder / "model_parameters.txt", ladder, drag, input_farad, sigma, seed,
                     timing["delay_low"] - delay, offsets(thresholds, ideal), timing["hysteresis"], delays)
    figures.update({
        "slice_hysteresis_mv": timing["hysteresis"] * 1e3,
        "slice_delay_rising_ns": timing["delay_rising"] * 1e9,
        "slice_delay_falling_ns": timing["delay_falling"] * 1e9,
        "slice_delay_slow_ns": timing["delay_low"] * 1e9,
        "clk_pin_ps": timing["clk_pin_ps"],
        "ck_wiring_pf": ck_wiring * 1e12,
        "output_wiring_ff": wiring * 1e15,
        "model_noise_mv": sigma * 1e3,
        "slice_lag_mean_ps": float(np.mean(lags)) * 1e12,
        "slice_lag_reference_ps": float(lags[31]) * 1e12,
        "slice_lag_spread_ps": float(np.max(lags) - np.min(lags)) * 1e12,
        "delay_min_ns": float(np.min(delays)) * 1e9,
        "delay_max_ns": float(np.max(delays)) * 1e9,
    })
    return figures


def print_figures(figures, cpu, started):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_seconds = {seconds:.2f}")
    print(f"cpu_seconds = {sum(cpu.values()) + time.process_time() - started:.2f}")


def environment(needed):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (SWEEP_DECK, LATCH_DECK, TIMING_DECK, *needed, header, netlist):
        if not path.exists():
            raise SystemExit(f"{path} is missing")
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"])


def main():
    started = time.process_time()
    folder, header, netlist, supply = environment([*MODEL_SOURCES, *SERVO_SOURCES, *SINE_SOURCES])
    cpu = {}
    try:
        figures = model_parameters(folder, header, netlist, supply, cpu)
        static, cpu["model_servo"] = model_linearity(folder)
        sine, cpu["model_sine"] = model_sine(folder)
    except (RunFailed, ValueError) as error:
        raise SystemExit(f"model: {error}") from None
    figures.update({name: value for name, value in static.figures().items() if name != "levels"})
    figures.update(sine.figures())
    print_figures(figures, cpu, started)


if __name__ == "__main__":
    main()
