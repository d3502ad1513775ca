"""Noise sources for a transient run of the extracted ring, and the period jitter it shows."""

import math
import re
from collections import namedtuple

import numpy as np

from tunrosc.extracted import subcircuit_lines
from tunrosc.measure import MeasurementError, _scalar, crossings, read_wrdata

MINIMUM_PERIODS = 200

Jitter = namedtuple("Jitter", "count period rms error")
Device = namedtuple("Device", "name nets model params")
Resistor = namedtuple("Resistor", "name nets model length")


# source sizing

def held_sigma(density, step):
    """rms of samples held for step seconds whose one-sided density at low frequency is density.

    Held samples of rms sigma have a one-sided density of 2 sigma^2 step sinc^2(f step).
    """
    density = _scalar(density, "noise density")
    step = _scalar(step, "sample step")
    if density < 0:
        raise MeasurementError(f"noise density is negative: {density!r}")
    if step <= 0:
        raise MeasurementError(f"sample step must be positive, got {step!r}")
    return math.sqrt(density / (2 * step))


def held_response(frequency, step):
    """Density of held samples at frequency over their density at low frequency."""
    product = _scalar(frequency, "frequency") * _scalar(step, "sample step")
    return float(np.sinc(product) ** 2)


# period jitter

def read_clock(path, stop):
    """Time and voltage of a one-vector wrdata file that must reach the stop time."""
    stop = _scalar(stop, "stop time")
    time, (voltage,) = read_wrdata(path, 1)
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(
            f"{path}: the record ends at {time[-1]:.4g} s, before the stop time {stop:.4g} s,"
            f" so the run was cut short")
    return time, voltage


def period_jitter(time, voltage, threshold, start, minimum=MINIMUM_PERIODS):
    """Periods between rising crossings after start: count, mean, rms and the rms's standard error."""
    start = _scalar(start, "start")
    if isinstance(minimum, bool) or not isinstance(minimum, int) or minimum < 2:
        raise MeasurementError(f"minimum period count must be a whole number of at least 2, got {minimum!r}")
    rises = crossings(time, voltage, threshold, "rise")
    rises = rises[rises >= start]
    periods = np.diff(rises)
    if len(periods) < minimum:
        raise MeasurementError(
            f"{len(periods)} whole periods after {start:g} s, at least {minimum} are needed")

    # A lost or extra edge makes one period far off the rest. It must not pass as jitter.
    median = float(np.median(periods))
    odd = np.flatnonzero(np.abs(periods - median) > 0.25 * median)
    if len(odd):
        index = int(odd[0])
        raise MeasurementError(
            f"the period from {rises[index]:.6g} s is {periods[index]:.4g} s against a median of"
            f" {median:.4g} s, so an edge is lost or extra")

    rms = float(np.std(periods, ddof=1))
    return Jitter(len(periods), float(np.mean(periods)), rms, rms / math.sqrt(2 * len(periods)))


# extracted netlist

def subcircuit_devices(text, name):
    """Resistor units and transistors of one subcircuit of an extracted netlist, in netlist order."""
    lines = subcircuit_lines(text, name)
    resistors, transistors = [], []
    for number, line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        params = tuple(word for word in words[1:] if "=" in word)
        if len(nets) < 2:
            raise MeasurementError(f"line {number}: instance without nets and a cell: {line!r}")
        model = nets[-1]
        nets = nets[:-1]
        if "res_high_po" in model:
            if len(nets) != 3:
                raise MeasurementError(f"line {number}: a resistor unit needs three nets: {line!r}")
            resistors.append(Resistor(words[0], tuple(nets), model, _length(line, number)))
        elif "fet" in model:
            if len(nets) != 4:
                raise MeasurementError(f"line {number}: a transistor needs four nets: {line!r}")
            transistors.append(Device(words[0], tuple(nets), model, params))
    if not resistors or not transistors:
        raise MeasurementError(f"subcircuit {name} holds {len(resistors)} resistor units"
                               f" and {len(transistors)} transistors")
    return resistors, transistors


def _length(line, number):
    match = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", line)
    if match is None:
        raise MeasurementError(f"line {number}: resistor unit without a length: {line!r}")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasurementError(f"line {number}: length is not a number: {line!r}") from None


def insert_sources(text, name, lines):
    """The netlist with lines added at the end of one subcircuit."""
    out = text.splitlines()
    begin = None
    for index, line in enumerate(out):
        words = line.lower().split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == name.lower():
            begin = index
        elif begin is not None and words[:1] == [".ends"]:
            return "\n".join(out[:index] + list(lines) + out[index:]) + "\n"
    raise MeasurementError(f"no complete subcircuit {name} in the netlist")
