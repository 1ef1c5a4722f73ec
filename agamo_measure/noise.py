import math
import re
from dataclasses import dataclass, field

import numpy as np

# output noise of a device or of its parts, onoise_r.x1.r1 or onoise.m.x1.m1.id
OUTPUT_PREFIX = re.compile(r"^onoise[._]")
# share of the output power that may lie in the last decade of the sweep
OPEN_BAND = 0.02
# devices against onoise_spectrum, in power
SUM_TOLERANCE = 0.01


class NoiseError(ValueError):
    pass


def read_raw(path):
    """Names and values of one plot of an ASCII rawfile of ngspice, as (names, array of points x names)."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    lines = text.split("\n")
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        if ":" in lines[index]:
            key, value = lines[index].split(":", 1)
            header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no rawfile header") from None
    if header.get("flags", "").lower() != "real":
        raise NoiseError(f"{path}: flags {header.get('flags')!r}, not real")
    if index + count + 1 >= len(lines):
        raise NoiseError(f"{path}: the variable list ends early")
    names = []
    for number, line in enumerate(lines[index + 1:index + 1 + count]):
        words = line.split()
        if len(words) < 2 or words[0] != str(number):
            raise NoiseError(f"{path}: variable line {line.strip()!r}")
        names.append(words[1])
    rest = lines[index + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise NoiseError(f"{path}: no values after the variable list")
    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} words of values, not {points} points of {count} variables")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(table[point, 0] != str(point) for point in range(points)):
        raise NoiseError(f"{path}: points out of order")
    try:
        values = table[:, 1:].astype(float)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: a value is not finite")
    return names, values


def device_path(vector):
    """onoise_r.xladder.xunit1.rsky130... -> xladder.xunit1.rsky130..., onoise_rvin -> rvin."""
    name = OUTPUT_PREFIX.sub("", vector)
    return re.sub(r"^[a-z]\.", "", name)


@dataclass
class Spectra:
    frequency: np.ndarray
    output: np.ndarray
    input: np.ndarray
    devices: dict = field(default_factory=dict)

    @property
    def gain(self):
        return self.output / self.input


def noise_spectra(path):
    """Output and input-referred densities of a noise run, and each device's output density."""
    names, values = read_raw(path)
    columns = {name.lower(): values[:, column] for column, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in columns:
            raise NoiseError(f"{path}: no vector {needed}")
    frequency = columns["frequency"]
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: {len(frequency)} frequencies, not rising from above zero")
    output, referred = columns["onoise_spectrum"], columns["inoise_spectrum"]
    if np.any(output <= 0) or np.any(referred <= 0):
        raise NoiseError(f"{path}: a noise density is not positive")

    # a device's vector is the one that no other name extends; its parts add a suffix to it
    candidates = {name for name in columns if OUTPUT_PREFIX.match(name) and name != "onoise_spectrum"}
    totals = sorted(name for name in candidates
                    if not any(name[:index] in candidates for index, letter in enumerate(name) if letter in "._"))
    devices = {device_path(name): columns[name] for name in totals}
    if not devices:
        raise NoiseError(f"{path}: no device contributions (run the noise analysis with a summary count)")
    summed = sum(density ** 2 for density in devices.values())
    mismatch = np.max(np.abs(summed / output ** 2 - 1))
    if mismatch > SUM_TOLERANCE:
        raise NoiseError(f"{path}: the devices' noise differs from the total by {mismatch:.1%}")
    return Spectra(frequency, output, referred, devices)


def power_at(frequency, power, point):
    """A power density between the sweep's points, as a power law of frequency between its neighbours."""
    above = int(np.clip(np.searchsorted(frequency, point), 1, len(frequency) - 1))
    low, high = power[above - 1], power[above]
    share = math.log(point / frequency[above - 1]) / math.log(frequency[above] / frequency[above - 1])
    if low > 0 and high > 0:
        return low * (high / low) ** share
    return low + (high - low) * share


def integrated_power(frequency, power, low=None, high=None):
    """Integral of a power density over frequency, between low and high when given. Each interval is
    taken as a power law of frequency, which white, flicker and single-pole noise follow."""
    frequency, power = np.asarray(frequency, float), np.asarray(power, float)
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[power_at(frequency, power, low)], power[inside], [power_at(frequency, power, high)]])
    total = 0.0
    for start, stop, first, last in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if first > 0 and last > 0:
            exponent = math.log(last / first) / math.log(stop / start) + 1
            if abs(exponent) < 1e-9:
                total += first * start * math.log(stop / start)
            else:
                total += first * start * ((stop / start) ** exponent - 1) / exponent
        else:
            total += (first + last) / 2 * (stop - start)
    return total


def rms(frequency, density, low=None, high=None):
    return math.sqrt(integrated_power(frequency, np.asarray(density) ** 2, low, high))


@dataclass
class PreampNoise:
    gain: float
    bandwidth: float
    corner: float
    density: float
    total: float
    macro: float
    shares: dict


def groups_of(devices, groups):
    """Each device's group, the first pattern that its path matches; the rest go to 'other'."""
    members = {name: [] for name in groups}
    members["other"] = []
    for path in devices:
        name = next((name for name, pattern in groups.items() if re.search(pattern, path)), "other")
        members[name].append(path)
    return members


def preamp_noise(spectra, groups, bench=(), required=(), white="loads"):
    """The preamp's noise referred to its input by its low-frequency gain and integrated over the
    sweep, and each group's share in the same terms. Groups named in bench are the bench's sources and
    stay out of the macro's figure, each group in required must make noise, and the output noise of
    the white group (the loads) gives the noise bandwidth."""
    frequency = spectra.frequency
    gain = spectra.gain
    dc_gain = float(gain[0])
    if not dc_gain > 0:
        raise NoiseError(f"gain {dc_gain:g}")
    below = np.flatnonzero(gain < dc_gain / math.sqrt(2))
    if len(below) == 0 or below[0] == 0:
        raise NoiseError("the gain does not fall 3 dB within the sweep")
    first = below[0]
    corner = float(np.exp(np.interp(-dc_gain / math.sqrt(2), -gain[first - 1:first + 1],
                                    np.log(frequency[first - 1:first + 1]))))

    members = groups_of(spectra.devices, groups)
    powers = {}
    for name, paths in members.items():
        if paths:
            powers[name] = sum(spectra.devices[path] ** 2 for path in paths)
        elif name in required or name in bench or name == white:
            raise NoiseError(f"no device of group {name}")
    shares = {name: math.sqrt(integrated_power(frequency, power)) / dc_gain for name, power in powers.items()}
    for name in (*required, white):
        if not shares[name] > 0:
            raise NoiseError(f"group {name} makes no noise ({len(members[name])} devices)")

    macro_power = sum(power for name, power in powers.items() if name not in bench)
    decade = frequency >= frequency[-1] / 10
    tail = integrated_power(frequency[decade], macro_power[decade])
    if tail > OPEN_BAND * integrated_power(frequency, macro_power):
        raise NoiseError(f"{tail / integrated_power(frequency, macro_power):.1%} of the macro's output noise lies "
                         "in the sweep's last decade")
    bandwidth = integrated_power(frequency, powers[white]) / powers[white][0]
    macro = math.sqrt(sum(share ** 2 for name, share in shares.items() if name not in bench))
    return PreampNoise(gain=dc_gain, bandwidth=bandwidth, corner=corner, density=macro / math.sqrt(bandwidth),
                       total=rms(frequency, spectra.output) / dc_gain, macro=macro, shares=shares)


def crossing(times, values, level, start, falling):
    """Time and index at which values first pass level from index start on, or None."""
    sign = -1 if falling else 1
    found = np.flatnonzero((sign * values[start:-1] < sign * level) & (sign * values[start + 1:] >= sign * level))
    if len(found) == 0:
        return None
    index = found[0] + start
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + share * (times[index + 1] - times[index])), index


def integration_time(times, clock, outp, outn, supply, threshold):
    """Time from the clock's rise through half the supply until the lower output has fallen by
    threshold below the supply."""
    times, clock = np.asarray(times, float), np.asarray(clock, float)
    # the outputs fall together while the latch integrates; with a mismatch draw the winner leads a
    # little and the loser recovers to the supply, so their mean may end at half the supply
    lower = np.minimum(np.asarray(outp, float), np.asarray(outn, float))
    edge = crossing(times, clock, supply / 2, 0, falling=False)
    if edge is None:
        raise NoiseError("the clock never rises through half the supply")
    fall = crossing(times, lower, supply - threshold, edge[1], falling=True)
    if fall is None:
        raise NoiseError(f"the outputs never fall to {supply - threshold:.3f} V after the clock edge")
    return fall[0] - edge[0]


def latch_noise(spectra, integration, low):
    """Input-referred noise of an integrating latch, its density integrated from low up to its noise
    bandwidth 1/(2 integration)."""
    if not integration > 0:
        raise NoiseError(f"integration time {integration:g} s")
    bandwidth = 1 / (2 * integration)
    return rms(spectra.frequency, spectra.input, low, bandwidth), bandwidth
