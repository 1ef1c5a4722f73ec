import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agamo_measure.netlist import NetlistError, find_core, flatten, preamp_load, subcircuits  # noqa: E402
from agamo_measure.thresholds import (Ladder, ladder_from_operating_point, model_thresholds,  # noqa: E402
                                      offsets, refer, threshold_figures, zero_crossing)
from agamo_measure.linearity import linearity  # noqa: E402

CASES = ROOT / "tests" / "cases"
CODES = np.arange(1, 64)

BENCH = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(BENCH)
BENCH.loader.exec_module(model_bench)


def core_of(path, count):
    cells = subcircuits(path.read_text())
    ports = ["0" if port == "vssa" else port for port in cells["core"][0]]
    return find_core(flatten(cells, "core", ports, "xcore"), count=count)


def moved(shifts):
    """Ideal taps at the nominal ladder with some thresholds moved by a number of LSB."""
    taps = Ladder(1.0, 12.0, 4.3).taps()
    lsb = (taps[-1] - taps[0]) / 62
    thresholds = taps.copy()
    for slice_number, shift in shifts.items():
        thresholds[slice_number - 1] += shift * lsb
    return thresholds, taps, lsb


def figures(thresholds, taps):
    return threshold_figures(thresholds, taps, np.zeros(63), np.full(63, 8.0))


# ladder and its ideal taps

def test_ideal_taps_known():
    ladder = Ladder(1.0, 12.0, 4.3)
    assert ladder.current == pytest.approx(0.5 / 2119.5, rel=1e-12)
    taps = ladder.taps()
    # 4.3 ohm dropped or moved to the refp end would shift tap 1 by 1 mV
    assert taps[0] == pytest.approx(0.8201934, abs=1e-7)
    assert taps[31] == pytest.approx(1.0490918, abs=1e-7)
    assert taps[62] == pytest.approx(1.2779901, abs=1e-7)


def test_ladder_from_operating_point():
    current = 0.5 / (64 * 1.12 * 31.3 + 100 + 15.3 + 6.1)
    refn = 0.8 + 50 * current
    bottom = refn + 6.1 * current
    top = bottom + 64 * 1.12 * 31.3 * current
    ladder = ladder_from_operating_point(top + 15.3 * current, top, bottom, refn, current)
    assert ladder.scale == pytest.approx(1.12, rel=1e-9)
    assert ladder.switch_ohm == pytest.approx(15.3, rel=1e-9)
    assert ladder.switch_n_ohm == pytest.approx(6.1, rel=1e-9)
    assert ladder.current == pytest.approx(current, rel=1e-12)
    # the taps come from the scale alone, so a slower ladder keeps its span
    taps = ladder.taps()
    assert taps[0] == pytest.approx(bottom + 1.12 * 31.3 * current, abs=1e-12)
    assert taps[62] == pytest.approx(top - 1.12 * 31.3 * current, abs=1e-12)


@pytest.mark.parametrize("point", [
    (1.288, 1.285, 0.813, 0.812, 0.0),
    (1.288, 1.285, 0.813, 0.812, -2e-4),
    (1.288, 1.290, 0.813, 0.812, 2e-4),
    (1.288, 1.285, 0.811, 0.812, 2e-4),
    (1.288, 1.285, 1.286, 0.812, 2e-4),
    (1.288, float("nan"), 0.813, 0.812, 2e-4),
    (1.288, 1.285, float("nan"), 0.812, 2e-4),
])
def test_ladder_operating_point_garbled(point):
    with pytest.raises(ValueError):
        ladder_from_operating_point(*point)


# preamp crossing

def tanh_sweep(crossing, gain, swing=0.6, start=0.79, stop=1.31, step=2e-3):
    vin = np.arange(start, stop + step / 2, step)
    width = swing / gain
    return vin, swing * np.tanh((vin - crossing) / width)


def test_zero_crossing_known():
    vin, differential = tanh_sweep(1.0503, 8.8)
    result = zero_crossing(vin, differential, np.full(len(vin), 1.37))
    assert result.vin == pytest.approx(1.0503, abs=2e-6)
    assert result.gain == pytest.approx(8.8, rel=0.01)
    assert result.common_mode == pytest.approx(1.37)


def test_zero_crossing_falling_output_fails():
    vin, differential = tanh_sweep(1.0503, 8.8)
    with pytest.raises(ValueError):
        zero_crossing(vin, -differential)


@pytest.mark.parametrize("damage", ["none", "nan", "short", "falling vin", "twice"])
def test_zero_crossing_garbled(damage):
    vin, differential = tanh_sweep(1.0503, 8.8)
    if damage == "none":
        differential = differential - 1.0
    elif damage == "nan":
        differential[100] = np.nan
    elif damage == "short":
        vin, differential = vin[:40], differential[:41]
    elif damage == "falling vin":
        vin = vin[::-1]
    elif damage == "twice":
        differential = np.where(vin > 1.2, -0.1, differential)
        differential[-1] = 0.1
    with pytest.raises(ValueError):
        zero_crossing(vin, differential)


# referral

def test_latch_offset_raises_threshold():
    assert refer([1.0], [10.0], [10e-3])[0] == pytest.approx(1.001, abs=1e-12)
    assert refer([1.0], [10.0], [-10e-3])[0] == pytest.approx(0.999, abs=1e-12)
    assert refer([1.0, 1.1], [5.0, 20.0], [10e-3, 10e-3]) == pytest.approx([1.002, 1.1005], abs=1e-12)


@pytest.mark.parametrize("inputs", [
    ([1.0, 1.1], [10.0], [0.0, 0.0]),
    ([1.0, 1.1], [10.0, 0.0], [0.0, 0.0]),
    ([1.0, 1.1], [10.0, -3.0], [0.0, 0.0]),
    ([1.0, 1.1], [10.0, 10.0], [0.0, float("nan")]),
])
def test_refer_garbled(inputs):
    with pytest.raises(ValueError):
        refer(*inputs)


# figures

def test_figures_known():
    thresholds, taps, lsb = moved({11: 0.3, 12: 0.5, 41: -0.4})
    values = figures(thresholds, taps)
    assert values["thresholds_missing_codes"] == 0
    assert values["thresholds_lsb_mv"] == pytest.approx(lsb * 1e3, rel=1e-9)
    assert values["thresholds_dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert values["thresholds_dnl_code"] == 12
    assert values["thresholds_inl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert values["thresholds_inl_code"] == 12
    assert values["offset_worst_mv"] == pytest.approx(0.5 * lsb * 1e3, rel=1e-9)
    assert values["offset_worst_slice"] == 12
    assert values["offset_mean_mv"] == pytest.approx(0.4 / 63 * lsb * 1e3, rel=1e-9)


def test_figures_worst_in_both_orders():
    forward = figures(*moved({11: 0.3, 12: 0.5, 41: -0.4})[:2])
    backward = figures(*moved({11: -0.4, 41: 0.3, 42: 0.5})[:2])
    assert (forward["thresholds_dnl_code"], backward["thresholds_dnl_code"]) == (12, 42)
    assert forward["thresholds_dnl_lsb"] == pytest.approx(backward["thresholds_dnl_lsb"], abs=1e-9)
    assert (forward["offset_worst_slice"], backward["offset_worst_slice"]) == (12, 42)
    assert (forward["thresholds_inl_code"], backward["thresholds_inl_code"]) == (12, 42)


def test_figures_latch_and_gain():
    taps = Ladder(1.0, 12.0, 4.3).taps()
    latch = np.where(CODES % 2 == 0, 3e-3, -3e-3)
    gains = np.where(CODES == 17, 6.5, 9.0)
    values = threshold_figures(refer(taps, gains, latch), taps, latch, gains)
    assert values["latch_sigma_mv"] == pytest.approx(np.std(latch, ddof=1) * 1e3, rel=1e-9)
    assert values["latch_referred_sigma_mv"] == pytest.approx(np.std(latch / gains, ddof=1) * 1e3, rel=1e-9)
    assert values["gain_min"] == pytest.approx(6.5)
    assert values["offset_worst_mv"] == pytest.approx(3 / 6.5, rel=1e-9)
    assert values["offset_worst_slice"] == 17


def test_crossed_thresholds_are_missing():
    thresholds, taps, _ = moved({31: 0.6, 32: -0.6})
    values = figures(thresholds, taps)
    assert values["thresholds_missing_codes"] == 1
    assert values["thresholds_dnl_code"] == 31


@pytest.mark.parametrize("damage", ["short", "nan", "flat"])
def test_figures_garbled(damage):
    thresholds, taps, _ = moved({})
    if damage == "short":
        thresholds = thresholds[:-1]
    elif damage == "nan":
        thresholds[20] = np.nan
    elif damage == "flat":
        thresholds = np.full(63, 1.05)
    with pytest.raises(ValueError):
        figures(thresholds, taps)


def test_shorted_unit_against_ideal_and_own_taps():
    """Unit 32 shorted: taps 31 and 32 are one net, and only the ideal reference shows it."""
    current = 0.5 / (63 * 31.3 + 100 + 12.0 + 4.3)
    units = np.concatenate([np.arange(1, 32), np.arange(31, 63)])
    own = 0.8 + current * (54.3 + units * 31.3)
    refn, bottom, top = 0.8 + 50 * current, 0.8 + 54.3 * current, 0.8 + current * (54.3 + 63 * 31.3)
    ladder = ladder_from_operating_point(top + 12.0 * current, top, bottom, refn, current)
    ideal = ladder.taps()
    measured = refer(own, np.full(63, 8.0), np.zeros(63))

    against_ideal = model_thresholds(ideal, offsets(measured, ideal))
    against_own = model_thresholds(ideal, offsets(measured, own))
    assert linearity(CODES, against_ideal).missing == (31,)
    assert linearity(CODES, against_own).missing == ()
    values = figures(measured, ideal)
    assert values["thresholds_missing_codes"] == 1
    assert values["offset_worst_mv"] == pytest.approx(0.5 * 31.3 * current * 1e3, rel=1e-9)
    assert values["offset_worst_slice"] == 32


# preamp outputs in the netlist

def test_core_hierarchical():
    core = core_of(CASES / "core_hierarchical.sp", 3)
    assert [item.tap for item in core.slices] == ["xcore.tap1", "xcore.tap2", "xcore.tap3"]
    assert [item.outp for item in core.slices] == [f"xcore.xslice{k}.amplifiedp" for k in (1, 2, 3)]
    assert [item.outn for item in core.slices] == [f"xcore.xslice{k}.amplifiedn" for k in (1, 2, 3)]
    assert core.ladder_top == "xcore.xladder.top"
    assert core.ladder_bottom == "xcore.xladder.bottom"


@pytest.mark.parametrize("old, new", [
    ("xunit1 bottom tap1", "xunit1 refn tap1"),
    ("refn vssa sky130_fd_pr__nfet_01v8_lvt", "refn vssa sky130_fd_pr__nfet_01v8"),
    ("xswitchn bottom pdb refn", "xswitchn restb1 pdb refn"),
    ("xinvp pdb", "xswitchm tap1 pdb refn vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15\nxinvp pdb"),
    ("xunit4 tap3 top", "xunit0 refn bottom sky130_fd_pr__res_generic_po w=6 l=3.9\nxunit4 tap3 top"),
])
def test_core_refn_switch_damaged_fails(old, new):
    """No lvt switch on refn, one that reaches no unit or two nodes, or a unit past it."""
    text = (CASES / "core_hierarchical.sp").read_text()
    assert text.count(old) == 1
    cells = subcircuits(text.replace(old, new))
    ports = ["0" if port == "vssa" else port for port in cells["core"][0]]
    with pytest.raises(NetlistError):
        find_core(flatten(cells, "core", ports, "xcore"), count=3)


def test_preamp_load():
    load = preamp_load(subcircuits((CASES / "core_hierarchical.sp").read_text()))
    assert [segment.name for segment in load] == [f"preamp.xloadp{j}" for j in (1, 2, 3, 4)]
    assert [segment.model for segment in load] == ["sky130_fd_pr__res_high_po"] * 4
    assert load[0].nodes == ("vdda", "preamp.loadp1", "vssa")
    assert load[1].nodes == ("preamp.loadp2", "preamp.loadp1", "vssa")
    assert load[3].nodes == ("preamp.loadp3", "outp", "vssa")
    assert all(segment.parameters == ("w=1.41", "l=20.65") for segment in load)


@pytest.mark.parametrize("old, new", [
    ("xloadp4 loadp3 outp", "xloadp4 loadp3 outn"),
    ("xloadp3 loadp2 loadp3", "xloadp3 loadp2 loadpx"),
    ("xloadp1 vdda loadp1", "xloadp1 outn loadp1"),
    ("xloadp3 loadp2", "xextra loadp2 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=1\nxloadp3 loadp2"),
])
def test_preamp_load_broken_chain_fails(old, new):
    text = (CASES / "core_hierarchical.sp").read_text()
    assert text.count(old) == 1
    with pytest.raises(NetlistError):
        preamp_load(subcircuits(text.replace(old, new)))


def test_latch_stand_in_loads_in_series():
    load = preamp_load(subcircuits((CASES / "core_hierarchical.sp").read_text()))
    lines = model_bench.latch_instances([1e-3], load).split("\n")
    resistor = "0 sky130_fd_pr__res_high_po w=1.41 l=20.65"
    assert [line for line in lines if line.startswith("xloadp")] == [
        f"xloadp1_1 drivep1 loadp1_1 {resistor}", f"xloadp1_2 loadp1_1 loadp1_2 {resistor}",
        f"xloadp1_3 loadp1_2 loadp1_3 {resistor}", f"xloadp1_4 loadp1_3 inp1 {resistor}"]
    assert [line.split()[1:3] for line in lines if line.startswith("xloadn")] == [
        ["driven1", "loadn1_1"], ["loadn1_1", "loadn1_2"], ["loadn1_2", "loadn1_3"], ["loadn1_3", "inn1"]]


def test_core_flat_with_shorted_unit():
    core = core_of(CASES / "core_flat.sp", 3)
    assert [item.tap for item in core.slices] == ["xcore.xladder_tap1", "xcore.xladder_tap1", "xcore.xladder_tap3"]
    assert [item.outp for item in core.slices] == [f"xcore.xslice{k}_amplifiedp" for k in (1, 2, 3)]
    assert [item.outn for item in core.slices] == [f"xcore.xslice{k}_amplifiedn" for k in (1, 2, 3)]
    assert core.ladder_top == "xcore.xladder_top"
    assert core.ladder_bottom == "xcore.xladder_bottom"


def test_core_flat_finger_named_from_its_tail():
    assert core_of(CASES / "core_flat_swapped_finger.sp", 3) == core_of(CASES / "core_flat.sp", 3)


def test_core_without_refn_switch_fails():
    with pytest.raises(NetlistError, match="refn"):
        core_of(CASES / "core_flat_no_switch_n.sp", 3)


def test_core_broken_pair_fails():
    with pytest.raises(NetlistError):
        core_of(CASES / "core_flat_broken_pair.sp", 3)


def test_core_slice_count_fails():
    with pytest.raises(NetlistError):
        core_of(CASES / "core_hierarchical.sp", 63)


def test_core_unterminated_subcircuit_fails():
    text = (CASES / "core_hierarchical.sp").read_text().replace(".ends core", "")
    with pytest.raises(NetlistError):
        subcircuits(text)


def test_schematic_core_is_not_drawn():
    """A core built of the project's cells takes the extraction's wiring figure, and a flat one its own nets."""
    assert model_bench.read_cells(CASES / "core_hierarchical.sp")[1] is False
    assert model_bench.read_cells(CASES / "core_flat.sp")[1] is True


# simulator output readers of the bench

def test_read_printed_known():
    low, high, unresolved = model_bench.read_printed(CASES / "latch_printed.txt", ["low", "high", "unresolved"], 3)
    assert low == pytest.approx([-3.59375e-3, 3.28125e-3, 2.96875e-3])
    assert high == pytest.approx([-3.4375e-3, 3.4375e-3, 3.125e-3])
    assert unresolved == pytest.approx([0, 0, 1])


@pytest.mark.parametrize("name", ["latch_printed_cut.txt", "latch_printed_garbled.txt", "no_such_file.txt"])
def test_read_printed_garbled(name):
    with pytest.raises(model_bench.RunFailed):
        model_bench.read_printed(CASES / name, ["low", "high", "unresolved"], 3)


def test_read_columns_known():
    vin, outn = model_bench.read_columns(CASES / "sweep_columns.txt", ["v(vin)", "v(xcore.xslice1.amplifiedn)"])
    assert vin == pytest.approx([0.79, 0.794])
    assert outn == pytest.approx([1.5149047801, 1.512])


@pytest.mark.parametrize("name, columns", [
    ("sweep_columns_cut.txt", ["v(vin)"]),
    ("sweep_columns.txt", ["v(vin)", "v(xcore.xslice2.amplifiedp)"]),
    ("no_such_file.txt", ["v(vin)"]),
])
def test_read_columns_garbled(name, columns):
    with pytest.raises(model_bench.RunFailed):
        model_bench.read_columns(CASES / name, columns)
