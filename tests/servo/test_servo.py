import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from agamo_measure.codefile import CodeFileError, read_code_file, read_searches  # noqa: E402
from agamo_measure.linearity import linearity  # noqa: E402
from agamo_measure.ripple import phase_shift  # noqa: E402

BUILD = Path(os.environ.get("SERVO_BUILD", ROOT / "build" / "servo"))
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "servo" / "servo.sv", ROOT / "tests" / "servo" / "chain8.sv",
           ROOT / "tests" / "servo" / "servo_tb.sv"]

# bench constants, the same as in servo_tb.sv and chain8.sv
VLSB = 1.0 / 256
COUNT = 1.4 / 2 ** 20
EPSILON = 0.6
UPDATES = 10
ABSENT = 100
# A narrow code at 40 starts its neighbours' searches where an update scaled by
# the code distance overshoots and ends about 0.1 LSB off.
NARROW = 40
SPIKES = set(range(31, 224, 32))
SHIFTS = (3.0e-3, -2.0e-3, 1.0e-3, 0.0)

# The DAC word is an integer, so the located level can sit one count beyond the
# loop's own bound.
BOUND = EPSILON ** (UPDATES - 1) * VLSB + COUNT

runs = {}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, the servo tests cannot run")
    return path


def run(name, targets, variant="paper", latency=1, phases=1, special=ABSENT, updates=UPDATES, start=""):
    if name in runs:
        return runs[name]
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("servo_codes.txt", "chain_levels.txt"):
        (folder / stale).unlink(missing_ok=True)
    overrides = {"VARIANT": f'"{variant}"', "LATENCY": latency, "PHASES": phases,
                 "TARGETS": f'"{targets}"', "SPECIAL": special, "UPDATES": updates, "START": f'"{start}"'}
    command = [tool("iverilog"), "-g2012", "-s", "servo_tb", "-o", str(folder / "servo_tb.vvp")]
    command += [f"-Pservo_tb.{key}={value}" for key, value in overrides.items()]
    command += [str(source) for source in SOURCES]
    subprocess.run(command, check=True)
    result = subprocess.run([tool("vvp"), "-n", "servo_tb.vvp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    runs[name] = (folder, result.stdout)
    return runs[name]


def exact_levels(folder):
    levels = {}
    for line in (folder / "chain_levels.txt").read_text().splitlines():
        code, level = line.split()
        levels[int(code)] = float(level)
    assert sorted(levels) == list(range(1, 256))
    return levels


def located(name, targets, **options):
    folder, _ = run(name, CASES / targets, **options)
    return read_code_file(folder / "servo_codes.txt"), exact_levels(folder)


def test_chain_indexing():
    folder, _ = run("paper", CASES / "servo_targets_all.txt")
    exact = exact_levels(folder)
    result = linearity(list(exact), list(exact.values()))
    lsb = 257.5 / 254
    for code, value in zip(result.dnl_codes, result.dnl):
        expected = 1.5 / lsb - 1 if code in SPIKES else 1 / lsb - 1
        assert value == pytest.approx(expected, abs=1e-9), code
    assert round(1.5 / lsb - 1, 2) == 0.48
    assert round(1 / lsb - 1, 3) == -0.014


def test_dnl_spikes():
    codes, exact = located("paper", "servo_targets_all.txt")
    assert codes.latency == 1 and codes.phases == 1
    assert codes.codes == tuple(range(1, 256))
    result = linearity(codes.codes, codes.phase_levels())
    reference = linearity(list(exact), list(exact.values()))
    tolerance = 2 * BOUND / reference.lsb + 1e-4
    spikes = {int(code) for code, value in zip(result.dnl_codes, result.dnl) if value > 0.2}
    assert spikes == SPIKES
    for code, value, expected in zip(result.dnl_codes, result.dnl, reference.dnl):
        assert abs(value - expected) <= tolerance, code
    assert result.missing == ()


def test_levels_within_bound():
    codes, exact = located("paper", "servo_targets_all.txt")
    for code in codes.codes:
        assert abs(codes.levels[(code, 0)] - exact[code]) <= BOUND, code
        assert not codes.missing[(code, 0)], code


def test_absent_code_flagged():
    codes, exact = located("absent", "servo_targets_all.txt", variant="absent")
    assert exact[ABSENT + 1] == exact[ABSENT]
    flagged = [code for code in codes.codes if codes.missing[(code, 0)]]
    assert flagged == [ABSENT]
    result = linearity(codes.codes, codes.phase_levels(), flagged)
    assert result.missing == (ABSENT,)
    assert result.dnl[list(result.dnl_codes).index(ABSENT)] == -1.0
    for code in codes.codes:
        assert abs(codes.levels[(code, 0)] - exact[code]) <= BOUND, code


def test_narrow_code_located():
    codes, exact = located("narrow", "servo_targets_all.txt", variant="narrow", special=NARROW)
    width = (exact[NARROW + 1] - exact[NARROW]) / VLSB
    assert 0.049 < width < 0.051
    for code in codes.codes:
        assert abs(codes.levels[(code, 0)] - exact[code]) <= BOUND, code
        assert not codes.missing[(code, 0)], code
    result = linearity(codes.codes, codes.phase_levels())
    reference = linearity(list(exact), list(exact.values()))
    index = list(result.dnl_codes).index(NARROW)
    assert reference.dnl[index] == pytest.approx(-0.95, abs=0.002)
    assert abs(result.dnl[index] - reference.dnl[index]) <= 2 * BOUND / reference.lsb + 1e-4
    assert result.missing == ()


def test_ripple_phases():
    codes, exact = located("ripple", "servo_targets_ripple.txt", variant="ripple", phases=4)
    assert codes.phases == 4 and codes.codes == (31, 32, 128, 200)
    for code in codes.codes:
        for phase, shift in enumerate(SHIFTS):
            level = codes.levels[(code, phase)]
            assert abs(level - exact[code] - shift) <= BOUND, (code, phase)
            assert not codes.missing[(code, phase)]

    reference, _ = located("paper_ripple_codes", "servo_targets_ripple.txt")
    shift, code, phase = phase_shift(reference, codes)
    assert phase == 0
    assert abs(shift - SHIFTS[0]) <= 2 * BOUND


def test_two_phases_without_ripple():
    codes, exact = located("paper_two_phases", "servo_targets_ripple.txt", phases=2)
    for code in codes.codes:
        for phase in range(2):
            assert abs(codes.levels[(code, phase)] - exact[code]) <= BOUND, (code, phase)


def start_file(name, text):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "servo_start.txt").write_text(text)
    return folder / "servo_start.txt"


def test_ripple_phases_from_start():
    # a half-LSB first step and six updates reach 1.19 LSB, beyond the largest 0.77 LSB shift
    reference, _ = located("paper_single", "servo_targets_single.txt")
    level = reference.levels[(128, 0)]
    start = start_file("ripple_start", f"{level:.9f} 0.5\n")
    codes, exact = located("ripple_start", "servo_targets_single.txt", variant="ripple", phases=4,
                           updates=6, start=start)
    bound = 0.5 * EPSILON ** 5 * VLSB + COUNT
    for phase, shift in enumerate(SHIFTS):
        assert abs(codes.levels[(128, phase)] - exact[128] - shift) <= bound, phase
    shift, _, phase = phase_shift(reference, codes)
    assert phase == 0
    assert abs(shift - SHIFTS[0]) <= bound + BOUND


@pytest.mark.parametrize("case, text, message", [
    ("start_absent", None, "cannot read start"),
    ("start_garbled", "0.7 half\n", "unreadable start"),
    ("start_outside", "1.5 0.5\n", "unreadable start"),
])
def test_bad_start_fails(case, text, message):
    start = start_file(case, text) if text is not None else BUILD / case / "no_such_start.txt"
    if text is None:
        start.parent.mkdir(parents=True, exist_ok=True)
    folder, stdout = run(case, CASES / "servo_targets_single.txt", start=start)
    assert "servo: run failed" in stdout
    with pytest.raises(CodeFileError, match=message):
        read_code_file(folder / "servo_codes.txt")


def test_start_needs_one_code():
    start = start_file("start_many", "0.7 0.5\n")
    folder, stdout = run("start_many", CASES / "servo_targets_ripple.txt", start=start)
    assert "servo: run failed" in stdout
    with pytest.raises(CodeFileError, match="a start file needs one code"):
        read_code_file(folder / "servo_codes.txt")


def test_repeated_searches_from_start():
    # three searches of one code, each from the start level, 25 periods apart after the first
    reference, _ = located("paper_single", "servo_targets_single.txt")
    level = reference.levels[(128, 0)]
    start = start_file("ripple_searches", f"{level:.9f} 0.5\n")
    folder, stdout = run("ripple_searches", CASES / "servo_targets_single_repeated.txt", variant="ripple",
                         phases=4, updates=6, start=start)
    searches = read_searches(folder / "servo_codes.txt")
    assert len(searches) == 3
    exact = exact_levels(folder)
    bound = 0.5 * EPSILON ** 5 * VLSB + COUNT
    for search in searches:
        for phase, shift in enumerate(SHIFTS):
            assert abs(search.levels[(128, phase)] - exact[128] - shift) <= bound, phase
    starts = [float(line.split()[-2]) for line in stdout.splitlines() if line.startswith("servo: search ")]
    assert len(starts) == 3
    assert starts[2] - starts[1] == pytest.approx(25 * 25.0)


@pytest.mark.parametrize("latency", [0, 2])
def test_wrong_latency_fails(latency):
    folder, stdout = run(f"latency{latency}", CASES / "servo_targets_ripple.txt", latency=latency)
    assert f"servo: latency {latency} periods, expected 1" in stdout
    with pytest.raises(CodeFileError, match=f"latency {latency} periods"):
        read_code_file(folder / "servo_codes.txt")


def test_bad_targets_fail():
    folder, stdout = run("repeated", CASES / "servo_targets_repeated.txt")
    assert "servo: run failed" in stdout
    with pytest.raises(CodeFileError, match="target 32 repeated"):
        read_code_file(folder / "servo_codes.txt")

    folder, stdout = run("absent_targets", BUILD / "absent_targets" / "no_such_targets.txt")
    assert "servo: run failed" in stdout
    with pytest.raises(CodeFileError, match="cannot read targets"):
        read_code_file(folder / "servo_codes.txt")
