import re
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = re.compile(
    r"servo codes=(\d+) phases=(\d+) bits=(\d+) epsilon=(" + NUMBER + r") "
    r"updates=(\d+) latency=(-?\d+)"
)
ENTRY = re.compile(r"(\d+) (\d+) (" + NUMBER + r") ([01])")
LATENCY = 1


class CodeFileError(ValueError):
    pass


@dataclass(frozen=True)
class CodeFile:
    path: str
    bits: int
    phases: int
    epsilon: float
    updates: int
    latency: int
    codes: tuple
    levels: dict
    missing: dict

    def phase_levels(self, phase=0):
        return [self.levels[(code, phase)] for code in self.codes]

    def phase_missing(self, phase=0):
        return [self.missing[(code, phase)] for code in self.codes]


def read_code_file(path):
    """The levels of a servo run that searched each of its codes once."""
    return _read(path, repeated=False)


def read_searches(path):
    """The searches of a servo run that searched one code several times from a start file, in their
    order, each as a code file of its own (the bench changes its conditions between searches)."""
    return _read(path, repeated=True)


def _read(path, repeated):
    path = str(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CodeFileError(f"{path}: cannot read code file ({error.strerror})") from None

    def fail(number, problem):
        raise CodeFileError(f"{path}: line {number}: {problem}")

    if text == "":
        raise CodeFileError(f"{path}: empty file, no header line")
    lines = text.split("\n")
    if lines[-1] != "":
        fail(len(lines), f"file cut off inside a line: {lines[-1]!r}")
    lines = lines[:-1]

    if lines[0].startswith("failed"):
        fail(1, f"the servo reported a failed run: {lines[0]!r}")
    header = HEADER.fullmatch(lines[0])
    if header is None:
        fail(1, f"garbled header line: {lines[0]!r}")
    count, phases, bits, epsilon, updates, latency = header.groups()
    count, phases, bits, updates, latency = (
        int(count), int(phases), int(bits), int(updates), int(latency))
    epsilon = float(epsilon)
    if latency != LATENCY:
        fail(1, f"measured latency {latency} periods, the servo needs {LATENCY}")
    if count < 1 or phases < 1:
        fail(1, f"header names {count} codes and {phases} phases")
    for number, line in enumerate(lines[1:], 2):
        if line.startswith("failed"):
            fail(number, f"the servo reported a failed run: {line!r}")

    expected = count * phases
    entries = lines[1:1 + expected]
    levels = {}
    missing = {}
    codes = []
    searches = []
    for number, line in enumerate(entries, 2):
        if line == "end":
            fail(number, f"closing line after {number - 2} of {expected} code lines")
        entry = ENTRY.fullmatch(line)
        if entry is None:
            fail(number, f"garbled code line: {line!r}")
        code, phase, level, flag = entry.groups()
        code, phase = int(code), int(phase)
        if not 1 <= code < 2 ** bits:
            fail(number, f"code {code} outside 1 to {2 ** bits - 1}")
        if phase >= phases:
            fail(number, f"phase {phase} but the header names {phases} phases")
        if repeated:
            # each search writes one line a phase, in phase order
            if phase != (number - 2) % phases:
                fail(number, f"phase {phase} where search {(number - 2) // phases} needs phase {(number - 2) % phases}")
            if phase == 0:
                if searches and code != searches[0][0]:
                    fail(number, f"code {code} in a run of searches of code {searches[0][0]}")
                searches.append((code, {}, {}))
            searches[-1][1][(code, phase)] = float(level)
            searches[-1][2][(code, phase)] = flag == "1"
            continue
        if (code, phase) in levels:
            fail(number, f"duplicate line for code {code} phase {phase}")
        levels[(code, phase)] = float(level)
        missing[(code, phase)] = flag == "1"
        if code not in codes:
            codes.append(code)

    if len(entries) < expected:
        fail(len(lines) + 1,
             f"file truncated after {len(entries)} of {expected} code lines")
    tail = lines[1 + expected:]
    if not tail:
        fail(len(lines) + 1, "missing closing line 'end', file truncated")
    if tail[0] != "end":
        fail(len(lines) - len(tail) + 1,
             f"expected closing line 'end' after {expected} code lines, found {tail[0]!r}")
    if len(tail) > 1:
        fail(len(lines) - len(tail) + 2, f"text after the closing line: {tail[1]!r}")
    if repeated:
        return [CodeFile(path, bits, phases, epsilon, updates, latency, (code,), found, flags)
                for code, found, flags in searches]
    if len(codes) != count:
        fail(1, f"header names {count} codes, the file holds {len(codes)}")

    return CodeFile(path, bits, phases, epsilon, updates, latency,
                    tuple(codes), levels, missing)
