"""Figures of the trim search clocked by the extracted oscillator."""

import math
import re

import numpy as np

from tunrosc.measure import MeasurementError, frequency
from tunrosc.trim import CODES, TARGET_HZ

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(cosim_\w+)\s*=\s*({NUMBER})\s*$")
HOLD_FIELDS = ("cosim_hold_code", "cosim_hold_begin", "cosim_hold_end")

# A stored code within this much of the target passes even when a neighbour is nearer.
TOLERANCE_PCT = 1.0

LOW = 0.1
HIGH = 0.9

WAVEFORMS = ("clk", "trim4", "trim3", "trim2", "trim1", "trim0", "done", "failed", "busy")


# control loop report

def read_control(text):
    """End of the search and the holds (code, begin, end) that the control loop printed, in order."""
    entries = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("cosim_"):
            continue
        match = LINE.match(line)
        if match is None:
            raise MeasurementError(f"line {number}: garbled control line {line[:60]!r}")
        entries.append((match.group(1), float(match.group(2)), number))

    if not entries or entries[0][0] != "cosim_search_end":
        raise MeasurementError("no search end before the holds")
    search_end = entries[0][1]
    fields = entries[1:]
    if not fields:
        raise MeasurementError("no hold lines")

    holds = []
    for start in range(0, len(fields), len(HOLD_FIELDS)):
        group = fields[start:start + len(HOLD_FIELDS)]
        names = tuple(name for name, _, _ in group)
        if names != HOLD_FIELDS:
            raise MeasurementError(f"line {group[0][2]}: {', '.join(names)} where {', '.join(HOLD_FIELDS)} was expected")
        code, begin, end = (value for _, value, _ in group)
        if code != int(code) or not 0 <= code < CODES:
            raise MeasurementError(f"line {group[0][2]}: hold code {code:g} is not a trim code")
        holds.append((int(code), begin, end))

    moment = search_end
    for code, begin, end in holds:
        if not (math.isfinite(begin) and math.isfinite(end)) or begin >= end:
            raise MeasurementError(f"the hold of code {code} runs from {begin:g} to {end:g} s")
        if begin < moment:
            raise MeasurementError(f"the hold of code {code} begins before the one ahead of it ends")
        moment = end
    return search_end, holds


# levels and codes on the waveforms

def level_at(time, wave, moment, vdd):
    """Logic level of a rail-to-rail signal at a moment; a level between the rails raises."""
    value = float(np.interp(moment, time, wave))
    if value <= LOW * vdd:
        return 0
    if value >= HIGH * vdd:
        return 1
    raise MeasurementError(f"{value:.3f} V at {moment:g} s is between the rails")


def held_code(time, bits, begin, end, vdd):
    """Code on a bus, most significant bit first, that stays on the rails from begin to end."""
    if not time[0] <= begin < end <= time[-1]:
        raise MeasurementError(f"{begin:g} to {end:g} s is not inside the record")
    inside = (time >= begin) & (time <= end)
    code = 0
    for index, wave in enumerate(bits):
        level = level_at(time, wave, begin, vdd)
        stretch = wave[inside]
        moved = stretch > LOW * vdd if level == 0 else stretch < HIGH * vdd
        if np.any(moved):
            moment = time[inside][np.argmax(moved)]
            raise MeasurementError(f"bit {len(bits) - 1 - index} leaves its rail at {moment:g} s")
        code = 2 * code + level
    return code


# rule of the nearest code

def error_pct(hertz, target=TARGET_HZ):
    if isinstance(hertz, bool) or not isinstance(hertz, (int, float)) or not math.isfinite(hertz) or hertz <= 0:
        raise MeasurementError(f"frequency is not a positive number: {hertz!r}")
    return abs(hertz / target - 1) * 100


def nearest_excess(frequencies, stored, target=TARGET_HZ, tolerance=TOLERANCE_PCT):
    """Error of the stored code in percent, and how far it exceeds the larger of the
    smallest error among the codes measured and the tolerance. The excess is zero or
    less exactly when the stored code is the nearest or within the tolerance.
    """
    if stored not in frequencies:
        raise MeasurementError(f"the stored code {stored!r} was not measured")
    if len(frequencies) < 2:
        raise MeasurementError("no neighbour of the stored code was measured")
    errors = {code: error_pct(hertz, target) for code, hertz in frequencies.items()}
    return errors[stored], errors[stored] - max(min(errors.values()), tolerance)


# whole run

def judge(time, wave, vdd, search_end, holds, settle):
    """Figures of one run from its waveforms (clk, trim4 to trim0, done, failed, busy)
    and the control loop's report.
    """
    for name in WAVEFORMS:
        if name not in wave:
            raise MeasurementError(f"no {name} waveform")
    pins = [wave[f"trim{bit}"] for bit in reversed(range(5))]
    figures = {
        "done": level_at(time, wave["done"], search_end, vdd),
        "error": level_at(time, wave["failed"], search_end, vdd),
        "busy": level_at(time, wave["busy"], search_end, vdd),
    }
    stored = held_code(time, pins, search_end, holds[0][2], vdd)
    expected = [stored] + [code for code in (stored - 1, stored + 1) if 0 <= code < CODES]
    if [hold[0] for hold in holds] != expected:
        raise MeasurementError(f"holds of codes {[hold[0] for hold in holds]}, {expected} expected "
                               f"after code {stored} on the pins")

    frequencies = {}
    for code, begin, end in holds:
        start = begin + settle
        held = held_code(time, pins, start, end, vdd)
        if held != code:
            raise MeasurementError(f"code {held} on the pins during the hold of code {code}")
        inside = (time >= begin) & (time <= end)
        frequencies[code] = frequency(time[inside], wave["clk"][inside], vdd / 2, start=start)

    stored_error, excess = nearest_excess(frequencies, stored)
    figures.update(code=stored, frequencies=frequencies, stored_error_pct=stored_error,
                   extra_error_pct=excess)
    return figures
