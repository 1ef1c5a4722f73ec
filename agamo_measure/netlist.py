import re
from collections import deque
from dataclasses import dataclass

PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
SWITCH_MODEL = "sky130_fd_pr__pfet_01v8"
SWITCH_N_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
UNIT_MODEL = "sky130_fd_pr__res_generic_po"


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    parameters: tuple


@dataclass(frozen=True)
class Slice:
    tap: str
    outp: str
    outn: str


@dataclass(frozen=True)
class Core:
    slices: tuple
    ladder_top: str
    ladder_bottom: str


def logical_lines(text):
    lines = []
    for raw in text.lower().split("\n"):
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist as name: (ports, body lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current[0]}")
            ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return found


def instance(line):
    line = re.sub(r"\s*=\s*", "=", line)
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = tuple(word for word in words[1:] if "=" in word)
    if len(positional) < 2:
        raise NetlistError(f"instance with no nodes: {line}")
    return words[0], positional[-1], tuple(positional[:-1]), parameters


def flatten(cells, top, port_nodes, prefix):
    """The primitive devices under cell top, with nodes named as ngspice names them from the deck."""
    if top not in cells:
        raise NetlistError(f"no .subckt {top}")
    ports, body = cells[top]
    if len(ports) != len(port_nodes):
        raise NetlistError(f"{top} has {len(ports)} ports, given {len(port_nodes)} nodes")
    local = dict(zip(ports, port_nodes))

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return local.setdefault(name, f"{prefix}.{name}")

    devices = []
    for line in body:
        if not line.startswith("x"):
            continue
        name, model, nodes, parameters = instance(line)
        nodes = tuple(node(name_) for name_ in nodes)
        if model in cells:
            devices += flatten(cells, model, nodes, f"{prefix}.{name}")
        else:
            devices.append(Device(f"{prefix}.{name}", model, nodes, parameters))
    return devices


def ladder_order(devices, bottom):
    """Unit hops from the ladder's bottom node to every node that the units reach."""
    neighbours = {}
    for device in devices:
        if device.model == UNIT_MODEL:
            first, second = device.nodes[:2]
            if first != second:
                neighbours.setdefault(first, set()).add(second)
                neighbours.setdefault(second, set()).add(first)
    hops = {bottom: 0}
    queue = deque([bottom])
    while queue:
        here = queue.popleft()
        for there in sorted(neighbours.get(here, ())):
            if there not in hops:
                hops[there] = hops[here] + 1
                queue.append(there)
    return hops


def find_core(devices, vin="vin", refp="refp", refn="refn", pd="pd", count=63):
    """Preamp outputs and taps of every slice, in ladder order, and the ladder's two switch nodes.

    A slice is found by its input pair: the lvt devices with their gate on vin pull outn, and the
    lvt devices on the same tail with their gate elsewhere pull outp from the tap. An extraction may
    name either end of a finger its drain, so each finger's tail is the end that more pair fingers
    share: every finger of a slice reaches its tail, and only the fingers of one side reach an output.
    A dummy finger, with drain and source on one rail, is left out.
    """
    # the refn switch has the pair's model, so it is set apart by its terminal on refn first
    switch_n = [device for device in devices if device.model == SWITCH_N_MODEL
                and refn in (device.nodes[0], device.nodes[2]) and device.nodes[0] != device.nodes[2]]
    switch_names = {device.name for device in switch_n}

    # a dummy finger, drain and source on one rail, carries no current and is left out
    pair_devices = [device for device in devices if device.model == PAIR_MODEL and device.nodes[0] != device.nodes[2]
                    and device.name not in switch_names]
    reach = {}
    for device in pair_devices:
        drain, _, source = device.nodes[:3]
        for end in {drain, source}:
            reach[end] = reach.get(end, 0) + 1
    tails = {}
    for device in pair_devices:
        drain, gate, source = device.nodes[:3]
        if reach[drain] == reach[source]:
            raise NetlistError(f"pair device {device.name}: {drain} and {source} are shared by as many fingers, "
                               f"so its tail is not known")
        tail, output = (source, drain) if reach[source] > reach[drain] else (drain, source)
        tails.setdefault(tail, []).append((output, gate))
    slices = []
    for tail, pair in sorted(tails.items()):
        outn = {drain for drain, gate in pair if gate == vin}
        if not outn:
            continue
        outp = {drain for drain, gate in pair if gate != vin}
        taps = {gate for drain, gate in pair if gate != vin}
        if len(outn) != 1 or len(outp) != 1 or len(taps) != 1:
            raise NetlistError(f"input pair on tail {tail}: drains {sorted(outn)} and {sorted(outp)}, "
                               f"taps {sorted(taps)}")
        (outn,), (outp,), (tap,) = outn, outp, taps
        if outp == outn:
            raise NetlistError(f"input pair on tail {tail} drives {outp} from both sides")
        slices.append(Slice(tap, outp, outn))
    if len(slices) != count:
        raise NetlistError(f"{len(slices)} preamps with a gate on {vin}, not {count}")

    # either switch may come out of an extraction as several fingers
    tops = {device.nodes[2] if device.nodes[0] == refp else device.nodes[0] for device in devices
            if device.model == SWITCH_MODEL and device.nodes[1] == pd and refp in (device.nodes[0], device.nodes[2])}
    if len(tops) != 1:
        raise NetlistError(f"ladder switch with gate {pd} at {refp} reaches {sorted(tops)}")
    (top,) = tops
    bottoms = {device.nodes[2] if device.nodes[0] == refn else device.nodes[0] for device in switch_n}
    if len(bottoms) != 1:
        raise NetlistError(f"ladder switch of {SWITCH_N_MODEL} at {refn} reaches {sorted(bottoms)}")
    (bottom,) = bottoms

    # the rest strings bridge both switches, so the order runs through the units alone; taps shorted
    # together sit at one hop count, and their slices keep netlist order
    hops = ladder_order(devices, bottom)
    for item in slices:
        if item.tap not in hops:
            raise NetlistError(f"tap {item.tap} is not on the ladder's units from {bottom}")
    if top not in hops:
        raise NetlistError(f"switch node {top} is not on the ladder's units from {bottom}")
    if refn in hops or refp in hops:
        raise NetlistError(f"a unit joins {refn} or {refp} past the switches")
    position = {item: index for index, item in enumerate(slices)}
    ordered = sorted(slices, key=lambda item: (hops[item.tap], natural(item.outp), position[item]))
    return Core(tuple(ordered), top, bottom)


def preamp_load(cells, cell="preamp", supply="vdda", output="outp"):
    """The load of the preamp leaf: its resistor segments in series from the supply to the output."""
    if cell not in cells:
        raise NetlistError(f"no .subckt {cell}")
    ports = cells[cell][0]
    resistors = [device for device in flatten(cells, cell, ports, cell) if "__res_" in device.model
                 and device.nodes[0] != device.nodes[1]]

    # back from the output, each inner node joining exactly two segments
    chain = []
    here = output
    while here != supply:
        joined = [device for device in resistors if here in device.nodes[:2]]
        onward = [device for device in joined if device not in chain]
        if len(joined) != (1 if here == output else 2) or len(onward) != 1:
            raise NetlistError(f"load of {cell} from {supply} to {output}: {here} joins {len(joined)} resistors, "
                               "so the segments are not one chain")
        if here != output and here in ports:
            raise NetlistError(f"load of {cell} from {supply} to {output} passes through port {here}")
        chain.append(onward[0])
        first, second = onward[0].nodes[:2]
        here = first if second == here else second
    return tuple(reversed(chain))


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE value with its scale suffix (1.2f, 3meg, 4.7e-15)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not found:
        raise NetlistError(f"not a number: {word}")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def net_capacitance(cells, cell, net):
    """Sum of the capacitors of one cell's own lines that touch a net, in farad."""
    if cell not in cells:
        raise NetlistError(f"no .subckt {cell}")
    total = 0.0
    for line in cells[cell][1]:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words[0].startswith("c") or net not in words[1:3]:
            continue
        values = [word for word in words[3:] if "=" not in word]
        values += [word[2:] for word in words[3:] if word.startswith("c=")]
        if not values:
            raise NetlistError(f"capacitor with no value: {line}")
        total += spice_number(values[0])
    return total


def output_wiring(cells, core, slice_number, prefix="xcore."):
    """Capacitance on each preamp output of one slice of a flattened core, from the core cell's own lines."""
    item = core.slices[slice_number - 1]
    wiring = []
    for node in (item.outp, item.outn):
        if not node.startswith(prefix) or "." in node[len(prefix):]:
            raise NetlistError(f"preamp output {node} of slice {slice_number} is not a net of the core cell")
        wiring.append(net_capacitance(cells, "core", node[len(prefix):]))
    return tuple(wiring)
