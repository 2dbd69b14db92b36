"""Waveform and trim measurements"""

import math
import re


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Read an ngspice wrdata file with one (time, value) pair of columns per name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} holds no data")

    # skip a header line written with wr_vecnames
    if not _is_number(lines[0][0]):
        lines = lines[1:]
    columns = 2 * len(names)
    table = {name: [] for name in ["time", *names]}
    for number, words in enumerate(lines, 1):
        if len(words) != columns or not all(map(_is_number, words)):
            raise MeasureError(f"{path} line {number}: expected {columns} numbers, read {' '.join(words)[:80]}")
        values = [float(word) for word in words]
        table["time"].append(values[0])
        for index, name in enumerate(names):
            table[name].append(values[2 * index + 1])
    times = table["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def window_mean(times, values, start, stop):
    """Time average of a piecewise-linear signal between start and stop."""
    if not times or stop <= start or start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    area = 0.0
    for index in range(len(times) - 1):
        left, right = max(times[index], start), min(times[index + 1], stop)
        if right <= left:
            continue
        span = times[index + 1] - times[index]
        value_left = values[index] + (values[index + 1] - values[index]) * (left - times[index]) / span
        value_right = values[index] + (values[index + 1] - values[index]) * (right - times[index]) / span
        area += 0.5 * (value_left + value_right) * (right - left)
    return area / (stop - start)


def value_at(times, values, time):
    """Linear interpolation of the signal at one time inside the record."""
    if not times or time < times[0] or time > times[-1]:
        raise MeasureError(f"{time:g} s lies outside the record")
    for index in range(len(times) - 1):
        if times[index] <= time <= times[index + 1]:
            span = times[index + 1] - times[index]
            if span == 0:
                return values[index + 1]
            return values[index] + (values[index + 1] - values[index]) * (time - times[index]) / span
    return values[-1]


def window_extremes(times, values, start, stop):
    """Lowest and highest sample between start and stop."""
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return min(inside), max(inside)


def settle_time(times, values, final, tolerance):
    """Time after which the signal stays within tolerance (a fraction) of final."""
    band = abs(final) * tolerance
    if abs(values[-1] - final) > band:
        raise MeasureError("the signal is outside its band at the end of the record")
    for index in range(len(values) - 1, -1, -1):
        if abs(values[index] - final) > band:
            # interpolate the crossing back into the band
            time_out, time_in = times[index], times[index + 1]
            value_out, value_in = values[index], values[index + 1]
            edge = final + math.copysign(band, value_out - final)
            return time_out + (time_in - time_out) * (value_out - edge) / (value_out - value_in)
    return times[0]


def error_pct(value, target):
    return abs(value - target) / target * 100.0


def nearest_word(vint_by_word, target):
    """Word whose output lies nearest the target; a tie goes to the word nearer mid-scale."""
    if not vint_by_word:
        raise MeasureError("no trim word was measured")
    return min(vint_by_word, key=lambda word: (abs(vint_by_word[word] - target), abs(word), word))


def largest_step_pct(vint_by_word):
    """Largest output change between adjacent words, in percent of the lower word's output."""
    words = sorted(vint_by_word)
    if len(words) < 2 or words != list(range(words[0], words[-1] + 1)):
        raise MeasureError("the step needs a run of adjacent words")
    return max(abs(vint_by_word[later] - vint_by_word[earlier]) / vint_by_word[earlier] * 100.0
               for earlier, later in zip(words, words[1:]))


def word_bits(word):
    """Two's-complement word (-16 to 15) as five bits, most significant first."""
    if not -16 <= word <= 15:
        raise MeasureError(f"word {word} is outside -16 to 15")
    return [(word >> bit) & 1 for bit in range(4, -1, -1)]


def bits_word(bits):
    if len(bits) != 5 or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"not five bits: {bits}")
    value = int("".join(map(str, bits)), 2)
    return value - 32 if value >= 16 else value


def logic_bits(levels, supply):
    """Read logic levels as bits; a level between 20% and 80% of the supply is no bit at all."""
    bits = []
    for level in levels:
        if level >= 0.8 * supply:
            bits.append(1)
        elif level <= 0.2 * supply:
            bits.append(0)
        else:
            raise MeasureError(f"level {level:.3f} V is neither 0 nor 1")
    return bits


def matching_bits(read, expected):
    if len(read) != len(expected):
        raise MeasureError("bit vectors differ in length")
    return sum(1 for got, want in zip(read, expected) if got == want)


def box_drift_ppm(vint_by_temperature):
    """Box-method drift: output spread over the temperature span, in ppm/C of the mean."""
    temperatures = sorted(vint_by_temperature)
    if len(temperatures) < 2:
        raise MeasureError("drift needs two temperatures")
    values = [vint_by_temperature[temperature] for temperature in temperatures]
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / mean / (temperatures[-1] - temperatures[0]) * 1e6


def parse_figures(text, names):
    """Read 'name = number' lines printed by an ngspice run; every name must appear exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise MeasureError(f"{name} printed {len(values)} times")
        if not _is_number(values[0]):
            raise MeasureError(f"{name} = {values[0]} is no number")
        found[name] = float(values[0])
    return found


def first_crossing(times, values, level, rising=True, after=None):
    """Time at which the signal first crosses level in the given direction, after a given time."""
    start = times[0] if after is None else after
    for index in range(len(values) - 1):
        if times[index + 1] < start:
            continue
        below, above = values[index] < level, values[index + 1] >= level
        if (rising and below and above) or (not rising and not below and not above):
            span = values[index + 1] - values[index]
            time = times[index] + (times[index + 1] - times[index]) * (level - values[index]) / span
            if time >= start:
                return time
    direction = "rise" if rising else "fall"
    raise MeasureError(f"the signal does not {direction} through {level:g} after {start:g} s")


SIMULATOR_TROUBLE = ("transient op", "error", "aborted", "timestep too small", "could not be simulated", "fatal")


def operating_points(text, count):
    """Read a run of numbered operating points, each printed between 'begin N' and 'point N name=value ...'.

    Returns the figures of every point before the first one whose block holds a simulator failure
    (a transient operating point, an error), and that point's index with the offending line, or
    None and None when all count points ran.
    """
    points, current, done = {}, None, set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "begin":
            if not words[1].isdigit() or int(words[1]) != len(done):
                raise MeasureError(f"operating point {words[1]} begins out of order")
            current = int(words[1])
        elif words and words[0] == "point":
            if current is None or len(words) < 3 or words[1] != str(current):
                raise MeasureError(f"result line out of place: {line.strip()[:80]}")
            figures = {}
            for word in words[2:]:
                name, _, value = word.partition("=")
                if not name or not _is_number(value):
                    raise MeasureError(f"point {current}: cannot read {word}")
                figures[name] = float(value)
            points[current] = figures
            done.add(current)
            current = None
        elif any(trouble in line.lower() for trouble in SIMULATOR_TROUBLE):
            if current is None:
                raise MeasureError(f"ngspice between operating points: {line.strip()[:80]}")
            return points, current, line.strip()
    if current is not None or len(points) != count:
        raise MeasureError(f"{len(points)} of {count} operating points were printed")
    return points, None, None


def regulation_problem(vref, vref_ss, fb, true_vref, vref_band, soft_start_band, fb_band):
    """Why a state of the regulator is not the regulating one, or None when it is.

    VREF must lie within vref_band of its settled value, VREF_SS within soft_start_band of VREF (the
    soft start over), and FB within fb_band of VREF_SS (the loop closed).
    """
    if abs(vref - true_vref) > vref_band:
        return f"VREF is {vref:.5f} V against {true_vref:.5f} V settled"
    if abs(vref_ss - vref) > soft_start_band:
        return f"VREF_SS is {vref_ss:.5f} V against VREF {vref:.5f} V, so the soft start is not over"
    if abs(fb - vref_ss) > fb_band:
        return f"FB is {(fb - vref_ss) * 1e3:+.2f} mV from VREF_SS, so the loop does not regulate"
    return None
