#!/usr/bin/env python3
"""A drawn cell's extraction with its shorted dummies dropped and its parallel fingers merged."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agamo_measure.netlist import NetlistError, spice_number  # noqa: E402

JUNCTION = ("ad", "as", "pd", "ps")
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_")
RESISTOR = re.compile(r"sky130_fd_pr__res_")


class ReduceError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ReduceError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise ReduceError(f"parameter without a value: {word}")
        name, value = word.split("=", 1)
        values[name.lower()] = value
    return values


def number(text):
    try:
        return spice_number(text)
    except NetlistError as error:
        raise ReduceError(str(error)) from None


def reduce_subcircuit(body):
    """The elements of one subcircuit, reduced, with counts of what was dropped and merged."""
    kept, groups, order = [], {}, []
    dropped = 0
    for line in body:
        words = line.split()
        name = words[0]
        at = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        model = words[at] if name[0] in "Xx" and at is not None else ""
        if TRANSISTOR.match(model):
            if at != 5:
                raise ReduceError(f"{name}: a transistor with {at - 1} terminals")
            drain, gate, source, bulk = words[1:5]
            values = parameters(words[6:])
            if "m" in values or "mult" in values:
                raise ReduceError(f"{name}: already multiplied")
            if drain == gate == source:
                dropped += 1
                continue
            key = (model, gate, bulk, frozenset((drain, source)),
                   tuple(sorted((k, v) for k, v in values.items() if k not in JUNCTION)))
            if key not in groups:
                groups[key] = (name, drain, source, [])
                order.append(key)
            first_drain = groups[key][1]
            junction = [number(values.get(k, "0")) for k in JUNCTION]
            if drain != first_drain:
                # named from the other end: its drain is the group's source
                junction = [junction[1], junction[0], junction[3], junction[2]]
            groups[key][3].append(junction)
        elif RESISTOR.match(model) and words[1] == words[2]:
            dropped += 1
        else:
            kept.append(line)
    merged = []
    for key in order:
        model, gate, bulk, _, rest = key
        name, drain, source, junctions = groups[key]
        count = len(junctions)
        mean = [sum(column) / count for column in zip(*junctions)]
        words = [name, drain, gate, source, bulk, model]
        words += [f"{k}={v}" for k, v in rest]
        words += [f"{k}={value:.6g}" for k, value in zip(JUNCTION, mean)]
        if count > 1:
            # the kit scales a device's mismatch by 1/sqrt(l w mult), so mult goes with m for the
            # merged device to draw the mismatch of its fingers
            words += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(words))
    fingers = sum(len(groups[key][3]) for key in order)
    return merged + kept, dropped, fingers, len(order)


def reduce_netlist(text):
    lines = logical_lines(text)
    out, inside, body = [], None, []
    report = []
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            if inside is not None:
                raise ReduceError(f"nested .subckt in {inside}")
            inside, body = line.split()[1], []
            out.append(line)
        elif lower.startswith(".ends"):
            if inside is None:
                raise ReduceError(".ends outside a subcircuit")
            elements, dropped, fingers, devices = reduce_subcircuit(body)
            out += elements
            out.append(line)
            report.append(f"{inside}: {dropped} dummies dropped, {fingers} transistor fingers as {devices} devices")
            inside = None
        elif inside is not None:
            body.append(line)
        else:
            out.append(line)
    if inside is not None:
        raise ReduceError(f".subckt {inside} has no .ends")
    if not report:
        raise ReduceError("no subcircuit in the netlist")
    return out, report


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: reduce_extraction.py EXTRACTED OUTPUT")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        lines, report = reduce_netlist(source.read_text())
    except (OSError, ReduceError) as error:
        raise SystemExit(f"reduce_extraction: {error}") from None
    target.parent.mkdir(parents=True, exist_ok=True)
    header = [f"* generated by scripts/reduce_extraction.py from {source}, do not edit",
              "* shorted dummies dropped and parallel fingers merged; every capacitor and net kept"]
    target.write_text("\n".join(header + lines) + "\n")
    for line in report:
        print(f"reduce_extraction: {line}")


if __name__ == "__main__":
    main()
