"""Wave tables written by ngspice's wrdata, and the measurements on them."""
import bisect
import math
import re

CARRIER_HZ = 915e6


class MeasurementError(Exception):
    pass


def read_table(path):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasurementError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise MeasurementError(f"{path} line {number} holds {value}")
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: the first column does not rise")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no column {name} in the table") from None


def _window(time, start, stop):
    if stop <= start:
        raise MeasurementError(f"empty window {start:g} to {stop:g}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the run ({time[0]:g} to {time[-1]:g})")


def _span(time, start, stop):
    """Indices of the samples that bound [start, stop]."""
    first = max(bisect.bisect_right(time, start) - 1, 0)
    last = min(bisect.bisect_left(time, stop) + 1, len(time))
    return first, last


def _integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated."""
    total = 0.0
    first, last = _span(time, start, stop)
    for index in range(first, last - 1):
        left, right = time[index], time[index + 1]
        if right <= start or left >= stop:
            continue
        low, high = max(left, start), min(right, stop)
        slope = (values[index + 1] - values[index]) / (right - left)
        value_low = values[index] + slope * (low - left)
        value_high = values[index] + slope * (high - left)
        total += 0.5 * (value_low + value_high) * (high - low)
    return total


def mean(time, values, start, stop):
    _window(time, start, stop)
    return _integral(time, values, start, stop) / (stop - start)


def fundamental(time, values, stop, cycles, frequency=CARRIER_HZ):
    """Peak amplitude of the component at frequency over whole cycles ending at stop."""
    return harmonic(time, values, stop, cycles, 1, frequency)


def harmonic(time, values, stop, cycles, order, frequency=CARRIER_HZ):
    """Peak amplitude of the component at order times frequency over whole cycles of frequency ending at stop."""
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise MeasurementError(f"harmonic order {order!r} is not a whole number from 1")
    start = stop - cycles / frequency
    _window(time, start, stop)
    omega = 2 * math.pi * order * frequency
    first, last = _span(time, start, stop)
    time, values = time[first:last], values[first:last]
    cosine = [value * math.cos(omega * moment) for moment, value in zip(time, values)]
    sine = [value * math.sin(omega * moment) for moment, value in zip(time, values)]
    span = stop - start
    real = 2 * _integral(time, cosine, start, stop) / span
    imaginary = 2 * _integral(time, sine, start, stop) / span
    return math.hypot(real, imaginary)


def cycle_amplitudes(time, values, start, stop, frequency=CARRIER_HZ):
    """(end time, peak amplitude) of the fundamental over each whole cycle in [start, stop]."""
    period = 1 / frequency
    count = int((stop - start) / period + 1e-9)
    return [(start + (index + 1) * period, fundamental(time, values, start + (index + 1) * period, 1, frequency))
            for index in range(count)]


def dbm(amplitude, ohms=50.0):
    if amplitude <= 0:
        raise MeasurementError("no output: the amplitude is zero")
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def first_crossing(time, values, level, after=0.0):
    """Time at which values first rise through level after the given time."""
    for index in range(len(time) - 1):
        if time[index + 1] < after:
            continue
        if values[index] < level <= values[index + 1]:
            fraction = (level - values[index]) / (values[index + 1] - values[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    return None


def operating_point_fell_back(log_path):
    """True where ngspice reached its operating point only by the transient fallback."""
    try:
        with open(log_path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {log_path}: {error.strerror}") from error
    return bool(re.search(r"Transient op finished", text))


def in_window(name, value, low, high, problems):
    if not low <= value <= high:
        problems.append(f"{name} = {value:.4g} lies outside {low:g} to {high:g}")
