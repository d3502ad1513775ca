"""Waveform measurements on ngspice transient results."""

import math
import os

import numpy as np


class MeasurementError(ValueError):
    pass


# input checks

def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a sequence of numbers: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    return array


def _waveform(time, voltage):
    time = _array(time, "time")
    voltage = _array(voltage, "voltage")
    if len(time) != len(voltage):
        raise MeasurementError(
            f"time has {len(time)} points but voltage has {len(voltage)}")
    if len(time) < 2:
        raise MeasurementError(f"waveform has {len(time)} points, at least 2 are needed")
    if not np.all(np.isfinite(time)):
        raise MeasurementError(f"time is not finite at index {_first(~np.isfinite(time))}")
    if not np.all(np.isfinite(voltage)):
        raise MeasurementError(
            f"voltage is not finite at index {_first(~np.isfinite(voltage))}")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = _first(steps <= 0) + 1
        raise MeasurementError(
            f"time is not strictly increasing at index {index} "
            f"({time[index - 1]!r} then {time[index]!r})")
    return time, voltage


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def _first(mask):
    return int(np.flatnonzero(mask)[0])


# crossings

def _crossings(time, voltage, threshold):
    # Samples exactly at the threshold take no side, so a waveform that touches
    # the threshold or rests on it for a few steps crosses once or not at all.
    side = np.sign(voltage - threshold)
    known = np.flatnonzero(side)
    if len(known) < 2:
        return np.empty(0), np.empty(0)
    change = np.flatnonzero(side[known[1:]] != side[known[:-1]])
    before = known[change]
    after = before + 1
    fraction = (threshold - voltage[before]) / (voltage[after] - voltage[before])
    times = time[before] + fraction * (time[after] - time[before])
    rising = side[before] < 0
    return times[rising], times[~rising]


def crossings(time, voltage, threshold, edge):
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, voltage = _waveform(time, voltage)
    threshold = _scalar(threshold, "threshold")
    rises, falls = _crossings(time, voltage, threshold)
    return rises if edge == "rise" else falls


def _periods(time, voltage, threshold, start):
    time, voltage = _waveform(time, voltage)
    threshold = _scalar(threshold, "threshold")
    start = _scalar(start, "start")
    rises, falls = _crossings(time, voltage, threshold)
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise MeasurementError(
            f"{len(rises)} rising crossings of {threshold:g} V at or after "
            f"{start:g} s, at least 3 are needed for two whole periods")
    return rises, falls


# frequency and duty cycle

def frequency(time, voltage, threshold, start=0.0):
    rises, _ = _periods(time, voltage, threshold, start)
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def duty_cycle(time, voltage, threshold, start=0.0):
    rises, falls = _periods(time, voltage, threshold, start)

    # Rises and falls alternate, so each whole period holds exactly one fall.
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1:
        raise MeasurementError(
            f"{len(falls)} falling crossings inside {len(rises) - 1} whole periods")

    high = np.sum(falls - rises[:-1])
    return float(100.0 * high / (rises[-1] - rises[0]))


# edges and pulses

def period_average(time, signal, clock, threshold, start=0.0):
    """Time average of signal between the first and last rising clock crossing."""
    rises, _ = _periods(time, clock, threshold, start)
    time, signal = _waveform(time, signal)
    inside = (time > rises[0]) & (time < rises[-1])
    points = np.concatenate(([rises[0]], time[inside], [rises[-1]]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (rises[-1] - rises[0]))


def full_swing_edges(time, voltage, vdd, low=0.1, high=0.9):
    time, voltage, vdd, low, high = _swing_args(time, voltage, vdd, low, high)
    return _swings(time, voltage, vdd, low, high)[0]


def _swings(time, voltage, vdd, low, high):
    # sample bands, low is -1 and high is +1
    band = np.zeros(len(voltage), dtype=int)
    band[voltage < low * vdd] = -1
    band[voltage > high * vdd] = 1
    outside = np.flatnonzero(band)
    if len(outside) < 2:
        return np.empty(0), np.empty(0, dtype=bool)
    swing = np.flatnonzero(band[outside[1:]] != band[outside[:-1]])
    leave = outside[swing]
    arrive = outside[swing + 1]

    # The last mid-rail crossing before the far band is the edge itself. An
    # earlier one belongs to a partial pulse that turned back before the far band.
    rises, falls = _crossings(time, voltage, 0.5 * vdd)
    edges = []
    for origin, target in zip(leave, arrive):
        mids = rises if band[origin] < 0 else falls
        index = np.searchsorted(mids, time[target], side="right") - 1
        edges.append(mids[index])
    return np.array(edges), band[leave] < 0


def _swing_args(time, voltage, vdd, low, high):
    time, voltage = _waveform(time, voltage)
    vdd = _scalar(vdd, "vdd")
    low = _scalar(low, "low")
    high = _scalar(high, "high")
    if vdd <= 0:
        raise MeasurementError(f"vdd must be positive, got {vdd!r}")
    if not low < 0.5 < high:
        raise MeasurementError(
            f"low and high must lie either side of 0.5, got {low!r} and {high!r}")
    return time, voltage, vdd, low, high


def shortest_pulse(time, voltage, vdd, start=0.0, low=0.1, high=0.9):
    """Shortest high or low pulse between full-swing edges that begins at or after start.

    Returns the width, the time of the edge that begins the pulse, and "high" or "low".
    """
    time, voltage, vdd, low, high = _swing_args(time, voltage, vdd, low, high)
    start = _scalar(start, "start")
    edges, rising = _swings(time, voltage, vdd, low, high)
    widths = np.diff(edges)
    kept = np.flatnonzero(edges[:-1] >= start)
    if not len(kept):
        raise MeasurementError(
            f"no pulse between full-swing edges at or after {start:g} s")
    index = kept[np.argmin(widths[kept])]
    return float(widths[index]), float(edges[index]), "high" if rising[index] else "low"


def toggle_errors(time, clock, q, vdd, start=0.0, low=0.1, high=0.9):
    """Stretches between full clock falls where Q does not change once per full clock rise.

    Each stretch holds one full rise at most. Q must cross mid-rail and swing fully
    exactly as often as the clock rises in it.
    """
    time, clock, vdd, low, high = _swing_args(time, clock, vdd, low, high)
    _, q = _waveform(time, q)
    start = _scalar(start, "start")
    edges, rising = _swings(time, clock, vdd, low, high)
    falls = edges[~rising]
    falls = falls[falls >= start]
    if len(falls) < 2:
        raise MeasurementError(
            f"{len(falls)} full clock falls at or after {start:g} s, at least 2 are needed")
    rises = edges[rising]
    q_rises, q_falls = _crossings(time, q, 0.5 * vdd)
    changes = np.sort(np.concatenate([q_rises, q_falls]))
    q_swings = _swings(time, q, vdd, low, high)[0]

    def count(times, begin, end):
        return int(np.sum((times >= begin) & (times < end)))

    errors = 0
    for begin, end in zip(falls[:-1], falls[1:]):
        expected = count(rises, begin, end)
        if count(changes, begin, end) != expected or count(q_swings, begin, end) != expected:
            errors += 1
    return errors


# code changes and phases

def code_changes(time, bits, vdd, window):
    """Code changes of a bus, given its bits most significant first.

    Mid-rail crossings of the bits that follow each other within window form one
    change. Returns (time, code before, code after, bits changed) for each change,
    its time the mean of its crossings.
    """
    if len(bits) < 1:
        raise MeasurementError("no bits given")
    vdd = _scalar(vdd, "vdd")
    window = _scalar(window, "window")
    if window <= 0:
        raise MeasurementError(f"window must be positive, got {window!r}")
    waves = [_waveform(time, bit)[1] for bit in bits]
    time = _waveform(time, waves[0])[0]
    crossing_times = []
    crossing_bits = []
    for index, wave in enumerate(waves):
        rises, falls = _crossings(time, wave, 0.5 * vdd)
        for moment in np.concatenate([rises, falls]):
            crossing_times.append(moment)
            crossing_bits.append(index)
    order = np.argsort(crossing_times)
    crossing_times = np.asarray(crossing_times)[order]
    crossing_bits = np.asarray(crossing_bits, dtype=int)[order]

    def code_at(moment):
        code = 0
        for wave in waves:
            code = 2 * code + int(np.interp(moment, time, wave) > 0.5 * vdd)
        return code

    changes = []
    begin = 0
    while begin < len(crossing_times):
        end = begin + 1
        while end < len(crossing_times) and crossing_times[end] - crossing_times[end - 1] < window:
            end += 1
        group = crossing_bits[begin:end]
        if len(set(group.tolist())) != len(group):
            raise MeasurementError(
                f"a bit crosses mid-rail twice within {window:g} s at {crossing_times[begin]:g} s")
        first, last = crossing_times[begin], crossing_times[end - 1]
        if first - window < time[0] or last + window > time[-1]:
            raise MeasurementError(f"the code change at {first:g} s is cut by the record")
        changes.append((float(np.mean(crossing_times[begin:end])), code_at(first - window),
                        code_at(last + window), len(group)))
        begin = end
    return changes


def phases_after(moments, rises):
    """Time from the latest rise before each moment."""
    moments = _array(moments, "moments")
    rises = _array(rises, "rises")
    if not len(rises) or np.any(np.diff(rises) <= 0):
        raise MeasurementError("rises must be a non-empty increasing sequence")
    index = np.searchsorted(rises, moments, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError(
            f"a moment at {moments[np.argmin(index)]:g} s comes before the first rise")
    return moments - rises[index]


def largest_gap(phases, period):
    """Largest gap between phases on a circle of one period, and the phase it follows."""
    phases = _array(phases, "phases")
    period = _scalar(period, "period")
    if period <= 0:
        raise MeasurementError(f"period must be positive, got {period!r}")
    if not len(phases):
        raise MeasurementError("no phases given")
    if not np.all(np.isfinite(phases)) or np.any((phases < 0) | (phases >= period)):
        raise MeasurementError(f"phases must lie in [0, {period:g})")
    ordered = np.sort(phases)
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + period]]))
    index = int(np.argmax(gaps))
    return float(gaps[index]), float(ordered[index])


def high_pulses(time, voltage, threshold):
    time, voltage = _waveform(time, voltage)
    threshold = _scalar(threshold, "threshold")
    rises, falls = _crossings(time, voltage, threshold)
    if len(rises) and len(falls) and falls[0] < rises[0]:
        falls = falls[1:]
    count = min(len(rises), len(falls))
    return falls[:count] - rises[:count]


# ngspice wrdata files

def read_wrdata(path, count):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasurementError(f"vector count must be a positive integer, got {count!r}")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing or not a file")

    rows = []
    numbers = []
    with open(path, encoding="ascii", errors="replace") as file:
        for number, line in enumerate(file, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(
                    f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
            numbers.append(number)
    if not rows:
        raise MeasurementError(f"{path}: file holds no data")

    # layout by column count
    paired = 2 * count
    single = count + 1
    columns = len(rows[0])
    if columns not in (paired, single):
        expected = f"{single}" if paired == single else f"{single} or {paired}"
        raise MeasurementError(
            f"{path}:{numbers[0]}: {columns} columns, expected {expected} for {count} vectors")
    for row, number in zip(rows, numbers):
        if len(row) != columns:
            raise MeasurementError(
                f"{path}:{number}: {len(row)} columns, expected {columns}")
    table = np.array(rows)
    bad = ~np.isfinite(table)
    if bad.any():
        raise MeasurementError(f"{path}:{numbers[_first(bad.any(axis=1))]}: value not finite")

    if columns == paired and count > 1:
        times = table[:, 0::2]
        disagree = np.any(times != times[:, :1], axis=1)
        if disagree.any():
            raise MeasurementError(
                f"{path}:{numbers[_first(disagree)]}: time columns disagree")
        vectors = table[:, 1::2]
    else:
        vectors = table[:, 1:]
    time = table[:, 0]

    # repeated breakpoints
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError(
            f"{path}:{numbers[_first(steps < 0) + 1]}: time goes backwards")
    repeat = steps == 0
    conflict = repeat & np.any(vectors[1:] != vectors[:-1], axis=1)
    if conflict.any():
        raise MeasurementError(
            f"{path}:{numbers[_first(conflict) + 1]}: repeated time point with different values")
    keep = np.concatenate(([True], ~repeat))
    time = time[keep]
    vectors = vectors[keep]

    if len(time) < 2:
        raise MeasurementError(f"{path}: {len(time)} time points, at least 2 are needed")
    return time, [vectors[:, index].copy() for index in range(count)]


def read_printed(path, names):
    """Values that ngspice's print wrote as "name = value", for each of names."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} was not written")
    values = {}
    with open(path, encoding="ascii", errors="replace") as file:
        for number, line in enumerate(file, start=1):
            fields = line.split("=")
            if len(fields) != 2 or len(fields[0].split()) != 1:
                continue
            name, text = fields[0].strip(), fields[1].strip()
            try:
                values[name] = float(text.split()[0]) if text else float("nan")
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {name} = {text[:40]!r} is not a number") from None
            if not math.isfinite(values[name]):
                raise MeasurementError(f"{path}:{number}: {name} is not a finite number")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return values
