import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from agamo_measure.ladder_drag import fit_drag, modes, share, tap_motion  # noqa: E402
from agamo_measure.linearity import file_linearity  # noqa: E402
from agamo_measure.thresholds import Ladder  # noqa: E402
from model import PERIOD, RunFailed, ramp_switching, read_printed_scalars  # noqa: E402

MODEL = [ROOT / "model/agamo_model.sv", ROOT / "rtl/agamo_encoder.sv"]
SERVO = [ROOT / "model/model_servo.sv", ROOT / "servo/servo.sv"]
SINE = [ROOT / "model/model_sine.sv"]


def parameters(scale=1.0, switch_ohm=12.0, switch_n_ohm=4.3, offsets=None, hysteresis=0.0, delay_ns=1.3,
               drag=(0.0, 0.0, 5e-12, 0.02), input_farad=0.0, noise_v=0.0, noise_seed=1, slopes=(0.0271, 0.00467),
               delay_slow_ns=0.0):
    offsets = np.zeros(63) if offsets is None else offsets
    hysteresis = np.broadcast_to(hysteresis, np.shape(offsets))
    delays = np.broadcast_to(delay_ns, np.shape(offsets))
    above, below, farad, width = drag
    lines = [f"scale {scale}", f"switch_ohm {switch_ohm}", f"switch_n_ohm {switch_n_ohm}", f"drag_above {above}",
             f"drag_below {below}",
             f"tap_farad {farad}", f"share_width {width}", f"input_farad {input_farad}", f"noise_v {noise_v}",
             f"noise_seed {noise_seed}", f"slope_fast {slopes[0]}", f"slope_slow {slopes[1]}",
             f"delay_slow_ns {delay_slow_ns}"]
    lines += [f"{k} {offsets[k - 1]:.9g} {hysteresis[k - 1]:.9g} {delays[k - 1]:.9g}" for k in range(1, len(offsets) + 1)]
    return "\n".join(lines + ["end", ""])


def run(folder, sources, top, text, options=()):
    (folder / "model_parameters.txt").write_text(text)
    vvp = folder / "model.vvp"
    flags = [f"-P{top}.{option}" for option in options]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", top, *flags, *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)


def model_taps(folder):
    rows = [line.split() for line in (folder / "model_taps.txt").read_text().splitlines()]
    assert [int(row[0]) for row in rows] == list(range(1, 64))
    return np.array([float(row[1]) for row in rows])


def chain_operating_point(scale, switch_ohm, switch_n_ohm):
    """Node voltages from refn's source through the refn switch, 64 units and the refp switch up to refp's
    source, by nodal analysis."""
    resistors = [50.0, switch_n_ohm] + [scale * 31.3] * 64 + [switch_ohm, 50.0]
    nodes = len(resistors) - 1
    conductance = np.zeros((nodes, nodes))
    injected = np.zeros(nodes)
    for index, resistance in enumerate(resistors):
        low, high = index - 1, index
        for node in (low, high):
            if 0 <= node < nodes:
                conductance[node, node] += 1 / resistance
        if 0 <= low < nodes and 0 <= high < nodes:
            conductance[low, high] -= 1 / resistance
            conductance[high, low] -= 1 / resistance
        if low < 0:
            injected[high] += 0.8 / resistance
        if high >= nodes:
            injected[low] += 1.3 / resistance
    return np.linalg.solve(conductance, injected)


# taps from the resistance scale alone

def test_taps_at_slow_cold_scale(tmp_path):
    (tmp_path / "servo_targets.txt").write_text("63\n")
    done = run(tmp_path, MODEL + SERVO, "model_servo", parameters(scale=1.12, switch_ohm=15.3, switch_n_ohm=6.1))
    assert done.returncode == 0, done.stdout
    taps = model_taps(tmp_path)
    nodes = chain_operating_point(1.12, 15.3, 6.1)
    # node 1 is the refn end of unit 1, so tap k is node k + 1
    assert taps == pytest.approx(nodes[2:65], abs=1e-8)
    assert taps == pytest.approx(Ladder(1.12, 15.3, 6.1).taps(), abs=1e-8)
    # the span scaled a second time by s would put tap 63 about 57 mV higher
    twice = 0.8 + (nodes[2:65] - 0.8) * 1.12
    assert twice[-1] - taps[-1] > 0.05


def test_refn_switch_at_the_bottom_of_the_ladder(tmp_path):
    """40 ohm at refn and 12 ohm at refp: 40 ohm dropped, or put at the refp end, moves tap 1 by 9 mV."""
    (tmp_path / "servo_targets.txt").write_text("63\n")
    done = run(tmp_path, MODEL + SERVO, "model_servo", parameters(switch_ohm=12.0, switch_n_ohm=40.0))
    assert done.returncode == 0, done.stdout
    taps = model_taps(tmp_path)
    nodes = chain_operating_point(1.0, 12.0, 40.0)
    assert taps == pytest.approx(nodes[2:65], abs=1e-8)
    assert taps == pytest.approx(Ladder(1.0, 12.0, 40.0).taps(), abs=1e-8)
    for other in (Ladder(1.0, 12.0, 0.0), Ladder(1.0, 52.0, 0.0)):
        assert abs(other.taps()[0] - taps[0]) > 8e-3


# the servo over the model

def test_ideal_model_linearity(tmp_path):
    (tmp_path / "servo_targets.txt").write_text("".join(f"{code}\n" for code in range(1, 64)))
    done = run(tmp_path, MODEL + SERVO, "model_servo", parameters())
    assert done.returncode == 0, done.stdout
    result = file_linearity(tmp_path / "servo_codes.txt")
    assert result.missing == ()
    assert np.max(np.abs(result.dnl)) < 0.03
    assert result.levels == pytest.approx(Ladder(1.0, 12.0, 4.3).taps(), abs=0.03 * 7.4e-3)


def test_offset_reaches_levels_and_shorted_unit_is_missing(tmp_path):
    """Comparator 32 on the tap of 31, as with unit 32 shorted: code 31 has no width."""
    taps = Ladder(1.0, 12.0, 4.3).taps()
    offsets = np.zeros(63)
    offsets[9] = 3.7e-3
    offsets[31] = taps[30] - taps[31]
    (tmp_path / "servo_targets.txt").write_text("".join(f"{code}\n" for code in range(1, 64)))
    done = run(tmp_path, MODEL + SERVO, "model_servo", parameters(offsets=offsets))
    assert done.returncode == 0, done.stdout
    result = file_linearity(tmp_path / "servo_codes.txt")
    assert result.missing == (31,)
    assert result.levels[9] - taps[9] == pytest.approx(3.7e-3, abs=0.2e-3)


@pytest.mark.parametrize("difference", [-2e-3, 0.0, 2e-3])
def test_narrow_unit_shows_past_the_offset_difference(tmp_path, difference):
    """Unit 32 at three times its resistance: code 31 spans three units plus the offset difference of
    slices 32 and 31, so its DNL passes 0.9 LSB with a difference of 2 mV either way."""
    current = 0.5 / (66 * 31.3 + 100 + 12.0 + 4.3)
    units = np.concatenate([np.arange(1, 32), np.arange(34, 66)])
    own = 0.8 + current * (54.3 + units * 31.3)
    ladder = Ladder(66 / 64, 12.0, 4.3)
    offsets = own - ladder.taps()
    offsets[30] -= difference / 2
    offsets[31] += difference / 2
    (tmp_path / "servo_targets.txt").write_text("".join(f"{code}\n" for code in range(1, 64)))
    done = run(tmp_path, MODEL + SERVO, "model_servo", parameters(scale=66 / 64, offsets=offsets))
    assert done.returncode == 0, done.stdout
    result = file_linearity(tmp_path / "servo_codes.txt")
    lsb = (own[-1] - own[0]) / 62
    assert result.missing == ()
    assert result.dnl[30] == pytest.approx(3 * 62 / 64 - 1 + difference / lsb, abs=0.03)
    assert result.dnl[30] > 0.9
    assert np.argmax(np.abs(result.dnl)) == 30


# the sine through the model against the same equations in python

def test_sine_codes_see_the_input_a_delay_earlier(tmp_path):
    samples, cycles, delay = 256, 115, 1.7
    done = run(tmp_path, MODEL + SINE, "model_sine", parameters(delay_ns=delay),
               [f"SAMPLES={samples}", f"CYCLES={cycles}"])
    assert done.returncode == 0, done.stdout
    codes = [int(line) for line in (tmp_path / "model_sine_codes.txt").read_text().split()]
    assert len(codes) == samples

    # the bench's chords of 0.5 ns, exact at each breakpoint
    omega = 2 * math.pi * cycles / samples / 25.0
    moments = 150.0 + 25.0 * np.arange(samples) - delay
    start = np.floor(moments / 0.5) * 0.5
    level = 1.05 + 0.238 * np.sin(omega * start)
    slope = (1.05 + 0.238 * np.sin(omega * (start + 0.5)) - level) / 0.5
    seen = level + slope * (moments - start)
    expected = np.sum(seen[:, None] > Ladder(1.0, 12.0, 4.3).taps()[None, :], axis=1)
    assert codes == list(expected)


@pytest.mark.parametrize("switch_n_ohm", [4.3, 100.0])
def test_sine_codes_with_tap_drag_follow_the_ladder_equations(tmp_path, switch_n_ohm):
    """With 100 ohm at refn, the model's modes without it, or with it at the refp end, move 10 codes or more."""
    samples, cycles, delay = 256, 115, 1.3
    drag = (0.035, 0.012, 5.4e-12, 0.02)
    done = run(tmp_path, MODEL + SINE, "model_sine", parameters(switch_n_ohm=switch_n_ohm, delay_ns=delay, drag=drag),
               [f"SAMPLES={samples}", f"CYCLES={cycles}"])
    assert done.returncode == 0, done.stdout
    codes = np.array([int(line) for line in (tmp_path / "model_sine_codes.txt").read_text().split()])

    # the bench's chords of 0.5 ns from time zero, and the taps' motion along them
    omega = 2 * math.pi * cycles / samples / 25.0
    chords = np.arange(0, 150.0 + 25.0 * samples + 1.0, 0.5)
    level = 1.05 + 0.238 * np.sin(omega * chords)
    moments = 150.0 + 25.0 * np.arange(samples) - delay
    times = np.sort(np.concatenate([chords, moments]))
    vin = np.interp(times, chords, level)
    ladder = Ladder(1.0, 12.0, switch_n_ohm).taps()
    taus, shapes, projections = modes(1.0, 12.0, switch_n_ohm, drag[2])
    motion = tap_motion(times * 1e-9, vin, ladder, taus, shapes, projections,
                        lambda values: share(values, ladder, drag[3], drag[0], drag[1]))
    at = np.searchsorted(times, moments)
    expected = np.sum(vin[at, None] > ladder[None, :] + motion[at], axis=1)
    still = np.sum(vin[at, None] > ladder[None, :], axis=1)
    assert np.sum(codes != expected) <= 2
    # the drag itself moves many codes, so a drag lost or doubled is seen
    assert np.sum(codes != still) > 40


def encoded(decisions):
    """Codes of rows of 63 decisions through the encoder's three-input majority and one-hot OR tree."""
    codes = []
    for row in np.asarray(decisions, dtype=bool):
        level = np.concatenate([[True], row, [False]])
        clean = np.concatenate([[True], (level[:-2] & level[1:-1]) | (level[1:-1] & level[2:]) | (level[:-2] & level[2:]),
                                [False]])
        code = 0
        for index in np.flatnonzero(clean[:-1] & ~clean[1:]):
            code |= int(index)
        codes.append(code)
    return np.array(codes)


def chord_input(cycles, samples, moments):
    """The sine bench's input at given moments, from its chords of 0.5 ns."""
    omega = 2 * math.pi * cycles / samples / 25.0
    start = np.floor(moments / 0.5) * 0.5
    level = 1.05 + 0.238 * np.sin(omega * start)
    slope = (1.05 + 0.238 * np.sin(omega * (start + 0.5)) - level) / 0.5
    return level + slope * (moments - start)


def test_encoder_rule_in_python():
    taps = np.arange(63)
    assert list(encoded([taps < 0, taps < 32, taps < 63])) == [0, 32, 63]
    # a lone bubble is suppressed either way
    bubble = taps < 40
    bubble[20] = False
    lone = taps < 10
    lone[30] = True
    assert list(encoded([bubble, lone])) == [40, 10]


def test_sine_codes_take_each_comparators_own_delay(tmp_path):
    """Slice 10 at 0.3 ns and slice 32 at 3.3 ns among delays of 1.3 ns: every code as the per-slice
    equation gives it through the encoder's majority rule."""
    samples, cycles = 256, 115
    delays = np.full(63, 1.3)
    delays[9], delays[31] = 0.3, 3.3
    done = run(tmp_path, MODEL + SINE, "model_sine", parameters(delay_ns=delays),
               [f"SAMPLES={samples}", f"CYCLES={cycles}"])
    assert done.returncode == 0, done.stdout
    codes = np.array([int(line) for line in (tmp_path / "model_sine_codes.txt").read_text().split()])

    edges = 150.0 + 25.0 * np.arange(samples)
    taps = Ladder(1.0, 12.0, 4.3).taps()
    seen = chord_input(cycles, samples, edges[:, None] - delays[None, :])
    expected = encoded(seen > taps[None, :])
    assert list(codes) == list(expected)

    # one delay for all would give other codes at several samples
    common = encoded(chord_input(cycles, samples, edges[:, None] - 1.3) > taps[None, :])
    assert np.sum(common != expected) >= 3


def test_delay_grows_as_the_slope_falls(tmp_path):
    """0.8 ns more at 4 mV/ns than at 24 mV/ns: each comparator samples a chord's slope, and its
    delay moves along the line through those two points."""
    samples, cycles, slopes, extra = 256, 115, (0.024, 0.004), 0.8
    done = run(tmp_path, MODEL + SINE, "model_sine", parameters(slopes=slopes, delay_slow_ns=extra),
               [f"SAMPLES={samples}", f"CYCLES={cycles}"])
    assert done.returncode == 0, done.stdout
    codes = np.array([int(line) for line in (tmp_path / "model_sine_codes.txt").read_text().split()])

    omega = 2 * math.pi * cycles / samples / 25.0
    edges = 150.0 + 25.0 * np.arange(samples)
    first = edges - 1.3
    start = np.floor(first / 0.5) * 0.5
    slope = (np.sin(omega * (start + 0.5)) - np.sin(omega * start)) * 0.238 / 0.5
    share = np.clip((slopes[0] - np.abs(slope)) / (slopes[0] - slopes[1]), 0.0, None)
    seen = chord_input(cycles, samples, first - extra * share)
    expected = np.sum(seen[:, None] > Ladder(1.0, 12.0, 4.3).taps()[None, :], axis=1)
    assert list(codes) == list(expected)
    # the peaks' low slopes move codes that a fixed delay keeps
    fixed = np.sum(chord_input(cycles, samples, first)[:, None] > Ladder(1.0, 12.0, 4.3).taps()[None, :], axis=1)
    assert np.sum(fixed != expected) > 20
    # past the fast slope the delay stays
    assert np.max(np.abs(slope)) > slopes[0]


def node_voltage(cycles, samples, moments, tau):
    """The input node behind INPUT_OHM and the array's capacitance, driven by the bench's chords."""
    omega = 2 * math.pi * cycles / samples / 25.0
    chords = np.arange(0.0, np.max(moments) + 0.5, 0.5)
    level = 1.05 + 0.238 * np.sin(omega * chords)
    node = np.empty_like(level)
    node[0] = level[0]
    for index in range(1, len(chords)):
        slope = (level[index] - level[index - 1]) / 0.5
        lag = node[index - 1] - level[index - 1]
        node[index] = level[index] - slope * tau + (lag + slope * tau) * math.exp(-0.5 / tau)
    start = np.floor(moments / 0.5).astype(int)
    since = moments - chords[start]
    slope = (level[start + 1] - level[start]) / 0.5
    lag = node[start] - level[start]
    return level[start] + slope * since - slope * tau + (lag + slope * tau) * np.exp(-since / tau)


def test_sine_codes_see_the_input_through_its_source_resistance(tmp_path):
    """12 pF behind 50 ohm (0.6 ns): each comparator sees the input node, which lags the source."""
    samples, cycles, farad = 256, 115, 12e-12
    done = run(tmp_path, MODEL + SINE, "model_sine", parameters(input_farad=farad),
               [f"SAMPLES={samples}", f"CYCLES={cycles}"])
    assert done.returncode == 0, done.stdout
    codes = np.array([int(line) for line in (tmp_path / "model_sine_codes.txt").read_text().split()])

    moments = 150.0 + 25.0 * np.arange(samples) - 1.3
    taps = Ladder(1.0, 12.0, 4.3).taps()
    tau = 50.0 * farad * 1e9
    expected = np.sum(node_voltage(cycles, samples, moments, tau)[:, None] > taps[None, :], axis=1)
    assert list(codes) == list(expected)
    # near nyquist the node lags the source by about tau, so the codes differ from the source's
    source = np.sum(chord_input(cycles, samples, moments)[:, None] > taps[None, :], axis=1)
    assert np.sum(source != expected) > 60
    # and by about tau alone: the source seen tau later gives nearly the same codes
    later = np.sum(chord_input(cycles, samples, moments - tau)[:, None] > taps[None, :], axis=1)
    assert np.sum(later != expected) < 10


@pytest.mark.parametrize("sigma", [0.5e-3, 1e-3])
def test_noise_spreads_decisions_by_its_sigma(tmp_path, sigma):
    """A still input 0.5 mV above tap 32: the share of decisions above follows the normal law."""
    samples = 2000
    tap = Ladder(1.0, 12.0, 4.3).taps()[31]
    share = {}
    for seed in (3, 3, 4):
        done = run(tmp_path, MODEL + SINE, "model_sine", parameters(noise_v=sigma, noise_seed=seed),
                   [f"SAMPLES={samples}", "CYCLES=1", "AMPLITUDE=0.0", f"MIDDLE={tap + 0.5e-3}"])
        assert done.returncode == 0, done.stdout
        codes = np.array([int(line) for line in (tmp_path / "model_sine_codes.txt").read_text().split()])
        assert set(codes) <= {31, 32}
        share.setdefault(seed, []).append(codes)
    above = np.mean(share[3][0] == 32)
    expected = 0.5 * (1 + math.erf(0.5e-3 / sigma / math.sqrt(2)))
    # 2000 draws give a standard error of about 0.011; twice or half the sigma moves the share by 0.07 or more
    assert above == pytest.approx(expected, abs=0.035)
    # a seed repeats its draws, and another seed draws others
    assert list(share[3][0]) == list(share[3][1])
    assert list(share[3][0]) != list(share[4][0])


def test_noiseless_model_decides_alike_each_time(tmp_path):
    tap = Ladder(1.0, 12.0, 4.3).taps()[31]
    done = run(tmp_path, MODEL + SINE, "model_sine", parameters(),
               [f"SAMPLES=200", "CYCLES=1", "AMPLITUDE=0.0", f"MIDDLE={tap + 0.05e-3}"])
    assert done.returncode == 0, done.stdout
    assert set(int(line) for line in (tmp_path / "model_sine_codes.txt").read_text().split()) == {32}


# parameter files that must stop the model

@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("scale 1.0", "scale x"), "no resistance scale"),
    (lambda text: text.replace("switch_ohm 12.0\n", ""), "no switch resistance"),
    (lambda text: text.replace("switch_n_ohm 4.3\n", ""), "no refn switch resistance"),
    (lambda text: text.replace("switch_n_ohm 4.3", "switch_n_ohm -1"), "no refn switch resistance"),
    (lambda text: text.replace("switch_n_ohm 4.3", "switch_n_ohm 1e4"), "no refn switch resistance"),
    (lambda text: text.replace("drag_above 0.0", "drag_above 0.7"), "no drag above the tap"),
    (lambda text: text.replace("tap_farad 5e-12\n", ""), "no tap capacitance"),
    (lambda text: text.replace("input_farad 0.0\n", ""), "no input capacitance"),
    (lambda text: text.replace("noise_v 0.0", "noise_v -1e-3"), "no comparator noise"),
    (lambda text: text.replace("noise_seed 1\n", ""), "no noise seed"),
    (lambda text: text.replace("slope_slow 0.00467", "slope_slow 0.03"), "no slow slope"),
    (lambda text: text.replace("delay_slow_ns 0.0", "delay_slow_ns x"), "no delay at the slow slope"),
    (lambda text: text.replace("\n32 ", "\n33 "), "slice 32 unreadable"),
    (lambda text: text.replace("\nend\n", "\n"), "no closing line"),
    (lambda text: "\n".join(text.split("\n")[:40]), "unreadable"),
    (lambda text: text.replace("\n5 0 0 1.3", "\n5 0.2 0 1.3"), "slice 5 out of range"),
    (lambda text: text.replace("\n7 0 0 1.3", "\n7 0 0 -1"), "slice 7 out of range"),
])
def test_garbled_parameters(tmp_path, damage, message):
    done = run(tmp_path, MODEL + SERVO, "model_servo", damage(parameters()))
    assert done.returncode != 0
    assert message in done.stdout


def test_missing_parameters(tmp_path):
    vvp = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "model_servo", *map(str, MODEL + SERVO)], check=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 and "cannot read model_parameters.txt" in done.stdout


# the slice's switching points along its ramp

def ramp_waves(up_at, down_at, span=6e-3, conversions=60):
    """Clock edges every period, vin up and down across the tap, decisions held a period."""
    edges = 20e-9 + PERIOD * np.arange(2 * conversions + 1)
    vin_at = np.concatenate([np.linspace(1.05 - span, 1.05 + span, conversions + 1),
                             np.linspace(1.05 + span, 1.05 - span, conversions + 1)[1:]])
    decided = np.zeros(len(edges), dtype=bool)
    for index in range(len(edges)):
        previous = decided[index - 1] if index else False
        threshold = down_at if previous else up_at
        decided[index] = vin_at[index] > threshold
    times, vin, clock, output = [], [], [], []
    for index, edge in enumerate(edges):
        for offset, ck in ((-12.5e-9, 0.0), (-0.1e-9, 0.0), (0.1e-9, 1.8), (12.4e-9, 1.8)):
            times.append(edge + offset)
            vin.append(vin_at[index])
            clock.append(ck)
            output.append(1.8 * (decided[index - 1] if offset < 0 and index else decided[index] if offset > 0 else 0))
    return np.array(times), np.array(vin), np.array(clock), np.array(output)


@pytest.mark.parametrize("up_at, down_at", [(1.0512, 1.0498), (1.0498, 1.0512), (1.0503, 1.0503)])
def test_ramp_switching_known(up_at, down_at):
    waves = ramp_waves(up_at, down_at)
    step = 12e-3 / 60
    turn = waves[0][0] + 12.5e-9 + 60 * PERIOD
    up = ramp_switching(*waves, True, 1.8, turn)
    down = ramp_switching(*waves, False, 1.8, turn)
    assert up == pytest.approx(up_at, abs=step / 2 + 1e-9)
    assert down == pytest.approx(down_at, abs=step / 2 + 1e-9)
    assert up - down == pytest.approx(up_at - down_at, abs=step + 1e-9)


def test_ramp_without_a_change_fails():
    waves = ramp_waves(1.2, 1.2)
    with pytest.raises(RunFailed, match="do not start and end"):
        ramp_switching(*waves, True, 1.8, waves[0][0] + 12.5e-9 + 60 * PERIOD)


def test_ramp_noise_at_the_turn_is_harmless():
    """Kickback makes vin at successive edges dip and rise by a few microvolts near the turn."""
    times, vin, clock, output = ramp_waves(1.0512, 1.0498)
    turn = times[0] + 12.5e-9 + 60 * PERIOD
    vin = vin + 20e-6 * np.sin(times / PERIOD * 2.1)
    assert ramp_switching(times, vin, clock, output, True, 1.8, turn) == pytest.approx(1.0512, abs=0.2e-3)
    assert ramp_switching(times, vin, clock, output, False, 1.8, turn) == pytest.approx(1.0498, abs=0.2e-3)


def test_printed_scalars(tmp_path):
    path = tmp_path / "delay.txt"
    path.write_text("rising = 1.2143554687e-09\nfalling = 1.3852539063e-09\n")
    assert read_printed_scalars(path, ["rising", "falling"]) == [1.2143554687e-09, 1.3852539063e-09]
    path.write_text("rising = 1.2143554687e-09\n")
    with pytest.raises(RunFailed, match="no value of falling"):
        read_printed_scalars(path, ["rising", "falling"])
    path.write_text("rising = 1.21x\nfalling = 1e-9\n")
    with pytest.raises(RunFailed, match="unreadable"):
        read_printed_scalars(path, ["rising", "falling"])
    with pytest.raises(RunFailed, match="missing"):
        read_printed_scalars(tmp_path / "none.txt", ["rising"])


# the ladder's modes against the line of 63 tap capacitors solved as it stands

def line_modes(scale, switch_ohm, switch_n_ohm, farad):
    """Time constants and unit-length shapes of the taps' RC line, each end through its switch and source."""
    unit = scale * 31.3
    conductance = np.zeros((63, 63))
    for k in range(62):
        conductance[k:k + 2, k:k + 2] += np.array([[1, -1], [-1, 1]]) / unit
    conductance[0, 0] += 1 / (unit + switch_n_ohm + 50.0)
    conductance[62, 62] += 1 / (unit + switch_ohm + 50.0)
    rates, shapes = np.linalg.eigh(conductance / farad)
    return 1 / rates, shapes


@pytest.mark.parametrize("switch_ohm, switch_n_ohm", [(12.0, 4.3), (12.0, 40.0), (40.0, 12.0)])
def test_modes_follow_the_line(switch_ohm, switch_n_ohm):
    """40 ohm dropped or moved to the other end moves mode 1 by 0.009 and its time constant by 3.5 %."""
    taus, shapes, _ = modes(1.0, switch_ohm, switch_n_ohm, 5e-12)
    exact_taus, exact_shapes = line_modes(1.0, switch_ohm, switch_n_ohm, 5e-12)
    for m in range(2):
        shape = shapes[:, m] / np.linalg.norm(shapes[:, m])
        exact = exact_shapes[:, m] * np.sign(exact_shapes[:, m] @ shape)
        assert np.max(np.abs(shape - exact)) < 3e-3
        assert taus[m] == pytest.approx(exact_taus[m], rel=5e-3)


def test_modes_mirror_with_the_switches():
    _, shapes, _ = modes(1.0, 12.0, 40.0, 5e-12)
    _, mirrored, _ = modes(1.0, 40.0, 12.0, 5e-12)
    signs = (-1.0) ** np.arange(shapes.shape[1])
    assert shapes == pytest.approx(mirrored[::-1] * signs, abs=1e-12)


# the tap drag fitted from a ramp of known drag

def ramp_record(above=0.035, below=0.012, farad=5.4e-12, width=0.02):
    times = np.concatenate([np.linspace(0, 19.2e-9, 11), 19.2e-9 + np.arange(1, 26) * 10e-9])
    vin = np.interp(times, [0, 19.2e-9], [0.79, 1.31])
    ladder = Ladder(1.0, 12.0, 4.3).taps()
    taus, shapes, projections = modes(1.0, 12.0, 4.3, farad)
    motion = tap_motion(times, vin, ladder, taus, shapes, projections,
                        lambda values: share(values, ladder, width, above, below))
    slices = (8, 16, 32, 48, 56)
    return times, vin, motion[:, np.array(slices) - 1], slices, ladder


def test_fit_drag_known():
    times, vin, recorded, slices, ladder = ramp_record()
    found = fit_drag(times, vin, recorded, slices, ladder, 1.0, 12.0, 4.3)
    assert found.above == pytest.approx(0.035, rel=1e-3)
    assert found.below == pytest.approx(0.012, rel=1e-3)
    assert found.farad == pytest.approx(5.4e-12, rel=1e-6)
    assert found.width == pytest.approx(0.02, rel=1e-6)
    assert found.misfit < 1e-7


def test_fit_drag_twice_the_capacitance():
    times, vin, recorded, slices, ladder = ramp_record(farad=10.8e-12)
    assert fit_drag(times, vin, recorded, slices, ladder, 1.0, 12.0, 4.3).farad == pytest.approx(10.8e-12, rel=1e-6)


@pytest.mark.parametrize("damage, message", [
    (lambda record: (record[0][::-1], *record[1:]), "do not rise"),
    (lambda record: (record[0], record[1], record[2][:, :4], *record[3:]), "shape"),
    (lambda record: (record[0], np.where(record[1] > 1.2, np.nan, record[1]), *record[2:]), "not finite"),
    (lambda record: (record[0], record[1], -record[2], *record[3:]), "not a fraction"),
])
def test_fit_drag_garbled(damage, message):
    record = ramp_record()
    with pytest.raises(ValueError, match=message):
        fit_drag(*damage(record), 1.0, 12.0, 4.3)


# the timing slice's two slopes and the edge of its slow bisection

def test_timing_slopes_and_slow_edge():
    from model import SINE_AMPLITUDE, TIMING_FIRST_EDGE, TIMING_FREQUENCY_LOW, TIMING_WINDOW, low_edge, slopes
    fast, slow = slopes()
    # 2 pi f A at the mid-scale crossings of the 18.13 and 3.125 MHz full-scale sines, in V/ns
    assert fast == pytest.approx(2 * math.pi * 18.1347656e6 * 0.238 * 1e-9, rel=1e-6)
    assert slow == pytest.approx(2 * math.pi * 3.125e6 * 0.238 * 1e-9, rel=1e-9)
    assert SINE_AMPLITUDE == 0.238 and TIMING_FREQUENCY_LOW == pytest.approx(3.125e6)
    # the slow sine's quarter period before the window's start fits after time zero, at a clock edge
    edge = low_edge()
    assert edge - TIMING_WINDOW + 1e-9 - 0.25 / TIMING_FREQUENCY_LOW >= 0
    assert (edge - TIMING_FIRST_EDGE) / 25e-9 == pytest.approx(round((edge - TIMING_FIRST_EDGE) / 25e-9))
    assert edge == pytest.approx(95e-9)
