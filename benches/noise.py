#!/usr/bin/env python3
import importlib
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agamo_measure.netlist import (NetlistError, find_core, flatten, instance, net_capacitance,  # noqa: E402
                                  output_wiring, subcircuits)
from agamo_measure.noise import (NoiseError, integration_time, latch_noise, noise_spectra,  # noqa: E402
                                 preamp_noise)

DECK = ROOT / "benches/blocks/slice_noise.sp"
MODEL = ROOT / "benches/model.py"
CIRCUITS = ROOT / "circuits"
NOISE_CELLS = ("ladder.sp", "bias.sp", "clkdrv.sp", "preamp.sp", "strongarm.sp")
SLICE = 32
OTHER_LATCHES = 62
PROBE = "strongarm_probe"

# 4096 conversions at 40 MS/s last about 100 us, so noise slower than 10 kHz acts as a fixed offset
# within any record of the model and is left out
LOW = 1e4
HIGH = 1e11
SWEEP = f"dec 20 {LOW:g} {HIGH:g}"
# the extraction's figure (37 to 38 fF), used when the core is simulated from its schematic
SCHEMATIC_WIRING = 38e-15
FIRST_EDGE = 1e-9
EVALUATION = 6e-9
MAX_STEP = 5e-12

# the 50 ohm sources are the bench's, not the macro's
BENCH_GROUPS = ("rvin", "rrefp", "rrefn")
SILENT_FAILS = ("loads", "ladder", "pair")
# every port but the taps is a net of the deck, so any other would float
LADDER_PORTS = {"vdda", "vssa", "refp", "refn", "pd"}
OPERATING = ("tap_v", "input_v", "common_v", "latch_common_v", "offset_v", "tail_a", "pair_gm", "threshold_v",
             "latch_drain_v", "ck_v")


def model_module():
    """benches/model.py; when it is the running script, that very module, so that the RunFailed
    raised here is the one it catches."""
    main = sys.modules.get("__main__")
    if main is not None and Path(getattr(main, "__file__", "") or ".").resolve() == MODEL:
        return main
    if str(MODEL.parent) not in sys.path:
        sys.path.insert(0, str(MODEL.parent))
    return importlib.import_module("model")


def transistors(cells, cell):
    found = []
    for line in cells[cell][1]:
        if line.startswith("x") and "fet" in (parts := instance(line))[1]:
            if len(parts[2]) != 4:
                raise NetlistError(f"{cell}: not a four-terminal transistor: {line}")
            found.append(parts)
    return found


def probe_cell(cells, cell="strongarm"):
    """The strongarm with its pair drains as two more ports, the name of its cross-coupled pfet, and
    its clocked devices repeated for the other latches on ck."""
    supply, ground, inp, inn, clock, outp, outn = cells[cell][0]
    devices = transistors(cells, cell)
    drains = []
    for gate in (inp, inn):
        pair = [nodes[0] for _, _, nodes, _ in devices if nodes[1] == gate]
        if len(pair) != 1 or pair[0] in cells[cell][0]:
            raise NetlistError(f"{cell}: input {gate} drives drains {pair}")
        drains += pair
    cross = [(name, model) for name, model, nodes, _ in devices if "pfet" in model and nodes[2] == supply
             and {nodes[0], nodes[1]} == {outp, outn}]
    if not cross:
        raise NetlistError(f"{cell}: no cross-coupled pfet between {outp} and {outn}")
    text = "\n".join([f".subckt {PROBE} {' '.join(cells[cell][0])} {' '.join(drains)}", *cells[cell][1],
                      f".ends {PROBE}"])

    rails = {supply: "vdda", ground: "0"}
    loads = []
    for name, model, nodes, parameters in devices:
        if nodes[1] != clock:
            continue
        if nodes[3] not in rails or any(word.split("=")[0] in ("m", "mult") for word in parameters):
            raise NetlistError(f"{cell}: clocked device {name} on body {nodes[3]} or with a multiplier")
        rail = rails[nodes[3]]
        loads.append(f"{name}others {rail} ck {rail} {rail} {model} {' '.join(parameters)} "
                     f"m={OTHER_LATCHES} mult={OTHER_LATCHES}")
    if not loads:
        raise NetlistError(f"{cell}: no device on {clock}")
    name, model = cross[0]
    return text, f"@m.xprobe.{name}.m{model}[vth]", "\n".join(loads)


def preamp_probes(cells, cell="preamp"):
    """ngspice expressions of the tail current and of the gm of the pair's side on inp."""
    _, _, inp, _, bias, _, _ = cells[cell][0]
    devices = transistors(cells, cell)
    tails = [f"@m.xpreamp.{name}.m{model}[id]" for name, model, nodes, _ in devices if nodes[1] == bias]
    pair = [f"@m.xpreamp.{name}.m{model}[gm]" for name, model, nodes, _ in devices if nodes[1] == inp]
    if len(tails) != 1 or not pair:
        raise NetlistError(f"{cell}: {len(tails)} tail devices on {bias}, {len(pair)} pair devices on {inp}")
    return tails[0], " + ".join(pair)


def device_groups(cells):
    """Noise groups as patterns of instance paths: the preamp's loads, pair and tail and the ladder's
    units and switch by their devices, the other blocks and the bench's resistors by instance."""
    _, _, inp, inn, bias, _, _ = cells["preamp"][0]
    preamp = [instance(line) for line in cells["preamp"][1] if line.startswith("x")]
    ladder = [instance(line) for line in cells["ladder"][1] if line.startswith("x")]
    members = {
        "loads": ("xpreamp", [name for name, model, _, _ in preamp if "__res_" in model]),
        "pair": ("xpreamp", [name for name, model, nodes, _ in preamp if "fet" in model and nodes[1] in (inp, inn)]),
        "tail": ("xpreamp", [name for name, model, nodes, _ in preamp if "fet" in model and nodes[1] == bias]),
        "ladder": ("xladder", [name for name, model, _, _ in ladder if "__res_" in model]),
        "switch": ("xladder", [name for name, model, _, _ in ladder if "fet" in model]),
    }
    groups = {}
    for group, (top, names) in members.items():
        if not names:
            raise NetlistError(f"no device of group {group} in {top}")
        groups[group] = rf"^{top}\.({'|'.join(re.escape(name) for name in names)})\."
    groups.update({"bias": r"^xbias\.", "latch": r"^xlatch\.", "clock": r"^xclockheld\.", "rvin": r"^rvin$",
                   "rrefp": r"^rrefp$", "rrefn": r"^rrefn$"})
    return groups


def tap_capacitors(cells, taps):
    """Each tap's hold capacitor as the slice draws it."""
    _, ground, _, reference, *_ = cells["slice"][0]
    found = [(nodes[:2], model, parameters) for _, model, nodes, parameters in
             (instance(line) for line in cells["slice"][1] if line.startswith("x"))
             if "cap" in model and set(nodes[:2]) == {reference, ground}]

    # each plate keeps its side, since a stacked capacitor has its top plate on ground
    def plates(nodes, tap):
        return " ".join(tap if node == reference else "0" for node in nodes)

    return "\n".join(f"xtapcap{k}_{index} {plates(nodes, tap)} {model} {' '.join(parameters)}"
                     for k, tap in enumerate(taps, start=1) for index, (nodes, model, parameters) in enumerate(found))


def slice_wiring(cells, drawn, bench_node):
    """Wiring on the preamp outputs of the slice, from the drawn core's extraction."""
    if not drawn:
        return SCHEMATIC_WIRING, SCHEMATIC_WIRING
    ports = [bench_node(port) for port in cells["core"][0]]
    wiring = output_wiring(cells, find_core(flatten(cells, "core", ports, "xcore")), SLICE)
    if min(wiring) <= 0:
        raise NetlistError(f"no wiring capacitance on the preamp outputs of slice {SLICE}")
    return wiring


def comparator_noise(folder, header, netlist, supply):
    """Writes and runs the noise deck of one slice in folder; returns its figures, the comparator's
    input-referred sigma in volts (the macro's devices only) and the CPU seconds of the run."""
    model = model_module()
    folder = Path(folder)
    try:
        cells, drawn, _, _ = model.read_cells(Path(netlist))
        given = set(subcircuits(Path(netlist).read_text()))
        lines = model.project_cells([CIRCUITS / name for name in NOISE_CELLS], given)
        ladder_ports = cells["ladder"][0]
        taps = [port for port in ladder_ports if port.startswith("tap")]
        tap = f"tap{SLICE}"
        others = set(ladder_ports) - set(taps)
        if tap not in taps or not {"refp", "refn", "pd"} <= others <= LADDER_PORTS:
            raise NetlistError(f"ladder ports {sorted(others)} beside {len(taps)} taps: the deck needs {tap}, refp, "
                               f"refn and pd, and drives only {', '.join(sorted(LADDER_PORTS))}")
        probe_text, threshold, ck_loads = probe_cell(cells)
        tail_current, pair_gm = preamp_probes(cells)
        groups = device_groups(cells)
        capacitors = tap_capacitors(cells, taps)
        wiring = slice_wiring(cells, drawn, model.bench_node)
        ck_wiring = net_capacitance(cells, "wires", "ck") + (net_capacitance(cells, "core", "ck") if drawn else 0.0)
    except (NetlistError, OSError) as error:
        raise model.RunFailed(f"netlist: {error}") from None

    values = {
        "tap": tap, "ladder_ports": " ".join(model.bench_node(port) for port in ladder_ports),
        "tap_capacitors": capacitors,
        "wiring_p": f"{wiring[0]:.6g}", "wiring_n": f"{wiring[1]:.6g}",
        "probe_cell": probe_text, "probe": PROBE, "threshold": threshold, "ck_loads": ck_loads,
        "ck_wiring": f"{ck_wiring:.6g}", "tail_current": tail_current, "pair_gm": pair_gm,
        "first_edge": f"{FIRST_EDGE:g}", "stop": f"{FIRST_EDGE + EVALUATION:g}", "max_step": f"{MAX_STEP:g}",
        "sweep": SWEEP,
    }
    (folder / ".spiceinit").write_text(model.SPICE_INIT)
    deck = model.write_deck(folder, "slice_noise", DECK, values, lines, header, netlist)
    cpu = model.simulate(deck)

    point = dict(zip(OPERATING, model.read_printed_scalars(folder / "operating.txt", list(OPERATING))))
    if abs(point["input_v"] - point["tap_v"]) > 1e-6 or abs(point["latch_common_v"] - point["common_v"]) > 1e-6:
        raise model.RunFailed(f"operating point: vin {point['input_v']:.6f} V against tap {point['tap_v']:.6f} V, "
                              f"latch inputs {point['latch_common_v']:.6f} V against {point['common_v']:.6f} V")
    if abs(point["latch_drain_v"] - supply) > 0.01 or abs(point["ck_v"] - supply) > 0.01:
        raise model.RunFailed(f"strongarm not at the start of evaluation: drain {point['latch_drain_v']:.4f} V, "
                              f"ck {point['ck_v']:.4f} V")
    if not point["tail_a"] > 0:
        raise model.RunFailed(f"preamp tail current {point['tail_a']:g} A")

    # balanced outputs settle above vdda - |vtp| where the pfet threshold passes half the supply (at
    # 0.645 V with |vtp| 1.02 V of 1.62 V at ss_cold), so their fall is capped at half the supply
    fall = min(point["threshold_v"], supply / 2)
    times, clock, outp, outn = model.read_columns(folder / "evaluation.txt",
                                                  ["time", "v(ck)", "v(probep)", "v(proben)"])
    try:
        preamp = preamp_noise(noise_spectra(folder / "preamp_noise.raw"), groups, BENCH_GROUPS, SILENT_FAILS)
        integration = integration_time(times, clock, outp, outn, supply, fall)
        latch, latch_bandwidth = latch_noise(noise_spectra(folder / "latch_noise.raw"), integration, LOW)
    except NoiseError as error:
        raise model.RunFailed(f"noise: {error}") from None

    # the strongarm's share is an estimate, since ngspice has no periodic noise analysis: its input
    # density at the start of evaluation, integrated up to 1/(2 t_int), the noise bandwidth of an
    # integration over t_int, and referred to the slice's input by the preamp's gain
    strongarm = latch / preamp.gain
    sigma = math.hypot(preamp.macro, strongarm)
    figures = {
        "noise_mv": sigma * 1e3,
        "preamp_noise_mv": preamp.macro * 1e3,
        "strongarm_noise_mv": strongarm * 1e3,
        "gain": preamp.gain,
        "bandwidth_mhz": preamp.bandwidth / 1e6,
        "corner_mhz": preamp.corner / 1e6,
        "density_nv": preamp.density * 1e9,
        "bench_noise_mv": preamp.total * 1e3,
    }
    figures.update({f"share_{name}_mv": share * 1e3 for name, share in preamp.shares.items()})
    figures.update({
        "strongarm_input_mv": latch * 1e3,
        "strongarm_density_nv": latch / math.sqrt(latch_bandwidth - LOW) * 1e9,
        "strongarm_bandwidth_mhz": latch_bandwidth / 1e6,
        "integration_ps": integration * 1e12,
        "latch_threshold_v": point["threshold_v"],
        "latch_fall_v": fall,
        "tap_v": point["tap_v"],
        "common_mode_v": point["common_v"],
        "preamp_offset_mv": point["offset_v"] / preamp.gain * 1e3,
        "tail_ua": point["tail_a"] * 1e6,
        "pair_gm_ms": point["pair_gm"] * 1e3,
        "output_wiring_ff": wiring[0] * 1e15,
        "ck_wiring_ff": ck_wiring * 1e15,
        "core_drawn": float(drawn),
    })
    return figures, sigma, cpu


def main():
    started = time.process_time()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise SystemExit(f"noise: {name} is not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (DECK, header, netlist):
        if not path.exists():
            raise SystemExit(f"noise: {path} is missing")
    model = model_module()
    try:
        figures, _, cpu = comparator_noise(Path(os.environ["SIGNOFF_DIR"]), header, netlist,
                                           float(os.environ["SIGNOFF_VDD"]))
    except (model.RunFailed, NetlistError, NoiseError, ValueError) as error:
        raise SystemExit(f"noise: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_seconds = {cpu + time.process_time() - started:.2f}")


if __name__ == "__main__":
    main()
