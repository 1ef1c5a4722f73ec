import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agamo_measure.codefile import CodeFileError, read_code_file, read_searches  # noqa: E402
from agamo_measure.linearity import file_linearity, linearity, worst  # noqa: E402
from agamo_measure.netlist import NetlistError, net_capacitance, subcircuits  # noqa: E402
from agamo_measure.ramp import ramp_summary  # noqa: E402
from agamo_measure.ripple import phase_shift  # noqa: E402

CASES = ROOT / "tests" / "cases"


def command(module, *arguments):
    return subprocess.run([sys.executable, "-m", f"agamo_measure.{module}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values


# known answer

def test_reader_fields():
    codes = read_code_file(CASES / "codes_known.txt")
    assert (codes.bits, codes.phases, codes.updates, codes.latency) == (6, 1, 10, 1)
    assert codes.epsilon == 0.6
    assert codes.codes == (1, 2, 3, 4, 5)
    assert codes.phase_levels() == [0.8, 0.81, 0.825, 0.832, 0.84]
    assert codes.phase_missing() == [False] * 5


def test_wide_code_end_point():
    result = file_linearity(CASES / "codes_known.txt")
    assert result.lsb == pytest.approx(0.010, abs=1e-12)
    assert list(result.dnl_codes) == [1, 2, 3, 4]
    assert result.dnl == pytest.approx([0.0, 0.5, -0.3, -0.2], abs=1e-9)
    assert result.inl == pytest.approx([0.0, 0.0, 0.5, 0.2, 0.0], abs=1e-9)
    assert result.missing == ()
    values = result.figures()
    assert values["dnl_lsb"] == pytest.approx(0.5) and values["dnl_code"] == 2
    assert values["dnl_worst_lsb"] == pytest.approx(0.5)
    assert values["inl_lsb"] == pytest.approx(0.5) and values["inl_code"] == 3


def test_wide_code_best_straight_line():
    result = file_linearity(CASES / "codes_known.txt")
    assert result.lsb_bsl == pytest.approx(0.0102, abs=1e-12)
    assert result.offset_bsl == pytest.approx(0.7908, abs=1e-12)
    residual = np.array([-0.10, -0.12, 0.36, 0.04, -0.18]) / 1.02
    assert result.inl_bsl == pytest.approx(residual, abs=1e-9)
    assert result.dnl_bsl == pytest.approx(np.array([1.0, 1.5, 0.7, 0.8]) / 1.02 - 1, abs=1e-9)
    values = result.figures()
    assert values["inl_bsl_lsb"] == pytest.approx(0.36 / 1.02) and values["inl_bsl_code"] == 3


@pytest.mark.parametrize("tilt, worst_code", [(0.02, 63), (-0.02, 1)])
def test_best_straight_line_unequal_ends(tilt, worst_code):
    """A bow and a tilt made orthogonal to the straight line, so the fit returns the line itself
    and the best-straight-line INL is the pattern; its ends differ, in either order."""
    codes = np.arange(1, 64)
    centred = codes - 32.0
    bow = centred ** 2 - np.mean(centred ** 2)
    twist = centred ** 3 - np.sum(centred ** 4) / np.sum(centred ** 2) * centred
    pattern = 0.3 * bow / np.max(np.abs(bow)) + tilt * twist / np.max(np.abs(twist)) * 10
    lsb = 7.4e-3
    levels = 0.812 + lsb * (codes - 1) + lsb * pattern
    for order in (codes - 1, (codes - 1)[::-1]):
        result = linearity(codes[order], levels[order])
        assert result.lsb_bsl == pytest.approx(lsb, rel=1e-9)
        assert result.inl_bsl == pytest.approx(pattern, abs=1e-9)
        values = result.figures()
        assert values["inl_bsl_code"] == worst_code
        assert values["inl_bsl_lsb"] == pytest.approx(np.max(np.abs(pattern)), rel=1e-9)
        # the end-point line passes through both ends, so its inl there is zero
        assert result.inl[0] == pytest.approx(0, abs=1e-12) and result.inl[-1] == pytest.approx(0, abs=1e-9)


def test_narrow_code_sign():
    result = file_linearity(CASES / "codes_mirrored.txt")
    assert result.dnl == pytest.approx([0.0, -0.5, 0.3, 0.2], abs=1e-9)
    assert result.inl == pytest.approx([0.0, 0.0, -0.5, -0.2, 0.0], abs=1e-9)
    values = result.figures()
    assert values["dnl_worst_lsb"] == pytest.approx(-0.5) and values["dnl_code"] == 2
    assert values["inl_worst_lsb"] == pytest.approx(-0.5) and values["inl_code"] == 3


def test_flagged_code_missing():
    result = file_linearity(CASES / "codes_flagged.txt")
    assert result.missing == (12,)
    assert result.dnl == pytest.approx([0.0, 0.0, -1.0, 1.0], abs=1e-9)
    assert result.figures()["missing_codes"] == 1


def test_negative_width_missing():
    result = file_linearity(CASES / "codes_negative_width.txt")
    assert result.missing == (12,)
    assert result.dnl[2] == -1.0
    assert result.dnl_bsl[2] == -1.0


def test_levels_in_any_order():
    result = linearity([3, 1, 2, 5, 4], [0.825, 0.8, 0.81, 0.84, 0.832])
    assert result.dnl == pytest.approx([0.0, 0.5, -0.3, -0.2], abs=1e-9)


def test_gap_in_codes_rejected():
    with pytest.raises(ValueError, match="not consecutive"):
        linearity([1, 2, 4], [0.8, 0.81, 0.83])


# worst-case pick

@pytest.mark.parametrize("values, codes, expected", [
    ([0.3, -0.5], [7, 8], (-0.5, 8)),
    ([-0.5, 0.3], [7, 8], (-0.5, 7)),
    ([0.5, -0.3], [7, 8], (0.5, 7)),
    ([-0.3, 0.5], [7, 8], (0.5, 8)),
    ([0.1, -0.2, 0.9, -0.4], [1, 2, 3, 4], (0.9, 3)),
])
def test_worst(values, codes, expected):
    assert worst(values, codes) == expected


def test_worst_empty():
    with pytest.raises(ValueError):
        worst([], [])


# bad files

@pytest.mark.parametrize("name, message", [
    ("codes_cut_midline.txt", r"line 5: file cut off inside a line"),
    ("codes_cut_boundary.txt", r"line 5: file truncated after 3 of 5 code lines"),
    ("codes_garbled.txt", r"line 3: garbled code line"),
    ("codes_garbled_header.txt", r"line 1: garbled header line"),
    ("codes_no_end.txt", r"line 7: missing closing line 'end'"),
    ("codes_early_end.txt", r"line 5: closing line after 3 of 5 code lines"),
    ("codes_after_end.txt", r"line 8: text after the closing line"),
    ("codes_duplicate.txt", r"line 5: duplicate line for code 3 phase 0"),
    ("codes_latency2.txt", r"line 1: measured latency 2 periods"),
    ("codes_unknown.txt", r"line 7: the servo reported a failed run: 'failed 3 unknown codes read'"),
    ("codes_never_written.txt", r"cannot read code file"),
])
def test_bad_file(name, message):
    with pytest.raises(CodeFileError, match=message):
        read_code_file(CASES / name)


def test_empty_file(tmp_path):
    empty = tmp_path / "codes.txt"
    empty.write_text("")
    with pytest.raises(CodeFileError, match="empty file"):
        read_code_file(empty)


# command line

def test_linearity_command():
    result = command("linearity", CASES / "codes_known.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["dnl_lsb"] == pytest.approx(0.5)
    assert values["inl_lsb"] == pytest.approx(0.5)
    assert values["missing_codes"] == 0
    assert values["levels"] == 5
    assert values["lsb_mv"] == pytest.approx(10.0)


def test_linearity_command_missing():
    values = figures(command("linearity", CASES / "codes_flagged.txt").stdout)
    assert values["missing_codes"] == 1
    assert values["dnl_lsb"] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["codes_cut_boundary.txt", "codes_garbled.txt", "codes_no_end.txt"])
def test_linearity_command_rejects(name):
    result = command("linearity", CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line" in result.stderr


def test_linearity_command_needs_phase():
    result = command("linearity", CASES / "codes_ripple_phases.txt")
    assert result.returncode != 0 and "--phase" in result.stderr
    result = command("linearity", CASES / "codes_ripple_phases.txt", "--phase", 1)
    assert result.returncode != 0 and "at least 3 transition levels, got 2" in result.stderr


# ripple

def test_phase_shift():
    reference = read_code_file(CASES / "codes_ripple_reference.txt")
    rippled = read_code_file(CASES / "codes_ripple_phases.txt")
    shift, code, phase = phase_shift(reference, rippled)
    assert shift == pytest.approx(-3.5e-3, abs=1e-12)
    assert (code, phase) == (32, 1)
    result = command("ripple", CASES / "codes_ripple_reference.txt", CASES / "codes_ripple_phases.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["shift_mv"] == pytest.approx(3.5)
    assert values["shift_worst_mv"] == pytest.approx(-3.5)
    assert (values["shift_code"], values["shift_phase"]) == (32, 1)


def test_repeated_searches_in_order():
    searches = read_searches(CASES / "codes_ripple_searches.txt")
    assert len(searches) == 3
    assert all(search.codes == (32,) and search.phases == 4 for search in searches)
    assert searches[1].levels[(32, 0)] == pytest.approx(1.048044390)
    assert searches[2].missing[(32, 3)] and not searches[2].missing[(32, 2)]
    reference = read_code_file(CASES / "codes_ripple_reference_single.txt")
    shift, code, phase = phase_shift(reference, searches[0])
    assert (code, phase) == (32, 2)
    assert shift == pytest.approx(0.42364e-3, abs=1e-8)


def test_repeated_searches_refused_by_the_plain_reader():
    with pytest.raises(CodeFileError, match="duplicate line for code 32 phase 0"):
        read_code_file(CASES / "codes_ripple_searches.txt")


@pytest.mark.parametrize("name, message", [
    ("codes_searches_mixed.txt", "code 33 in a run of searches of code 32"),
    ("codes_searches_phase_order.txt", "phase 1 where search 1 needs phase 0"),
    ("codes_searches_cut.txt", "truncated after 4 of 6 code lines"),
])
def test_bad_searches(name, message):
    with pytest.raises(CodeFileError, match=message):
        read_searches(CASES / name)


def test_phase_shift_needs_plain_reference():
    rippled = read_code_file(CASES / "codes_ripple_phases.txt")
    with pytest.raises(ValueError, match="needs 1"):
        phase_shift(rippled, rippled)


# ramp

def test_ramp_summary():
    summary = ramp_summary([0, 1, 1, 2, 4, 3, 5, 6, 7], bits=3)
    assert summary.figures() == {"first_code": 0, "last_code": 7, "decreases": 1,
                                 "max_step": 2, "missing_codes": 0}


def test_ramp_missing_codes():
    summary = ramp_summary([1, 2, 2, 5, 7], bits=3)
    assert summary.missing == (0, 3, 4, 6)
    assert (summary.first_code, summary.last_code, summary.decreases, summary.max_step) == (1, 7, 0, 3)


def test_ramp_falling_step():
    summary = ramp_summary([3, 0, 1, 2], bits=3)
    assert summary.decreases == 1
    assert summary.max_step == 3


@pytest.mark.parametrize("codes, message", [([3], "at least 2"), ([0, 8], "outside 0 to 7"),
                                            ([0, -1], "outside 0 to 7")])
def test_ramp_rejects(codes, message):
    with pytest.raises(ValueError, match=message):
        ramp_summary(codes, bits=3)


def test_ramp_command():
    result = command("ramp", CASES / "codes_ramp.txt", 9, "--bits", 3)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"first_code": 0, "last_code": 7, "decreases": 1,
                                      "max_step": 2, "missing_codes": 0}
    result = command("ramp", CASES / "codes_ramp_garbled.txt", 8, "--bits", 3)
    assert result.returncode != 0
    assert "line 2" in result.stderr
    result = command("ramp", CASES / "codes_ramp.txt", 10, "--bits", 3)
    assert result.returncode == 2 and result.stdout == ""
    assert "9 codes, not 10" in result.stderr


def test_net_capacitance():
    cells = subcircuits(".subckt core ck t1 vssa\nCw0 ck t1 1.1e-15\nc1 vssa ck 2.5f\nc2 t1 vssa 3f\n"
                        "xm1 a ck vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15\nc3 ck vssa c=0.4p\n.ends core\n")
    assert net_capacitance(cells, "core", "ck") == pytest.approx(1.1e-15 + 2.5e-15 + 0.4e-12)
    assert net_capacitance(cells, "core", "t1") == pytest.approx(4.1e-15)
    assert net_capacitance(cells, "core", "nbias") == 0


def test_net_capacitance_rejects():
    cells = subcircuits(".subckt core ck\nc1 ck 0 big\n.ends core\n")
    with pytest.raises(NetlistError, match="not a number"):
        net_capacitance(cells, "core", "ck")
    with pytest.raises(NetlistError, match="no .subckt"):
        net_capacitance(cells, "slice", "ck")
