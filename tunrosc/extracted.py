"""Net capacitance read from an extracted SPICE netlist."""

import re
from collections import Counter

from tunrosc.measure import MeasurementError

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


def farads(text):
    match = VALUE.match(text)
    if match is None:
        raise MeasurementError(f"not a capacitance: {text!r}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg") or suffix[:1] not in SCALE:
        raise MeasurementError(f"unknown unit in {text!r}")
    return float(number) * SCALE[suffix[:1]]


def net_capacitance(text):
    """Total capacitance on each net, in farads: every capacitor counts on both of its nets."""
    totals = Counter()
    found = 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise MeasurementError(f"line {number}: capacitor without two nets and a value: {line!r}")
        value = farads(words[3])
        totals[words[1]] += value
        totals[words[2]] += value
        found += 1
    if not found:
        raise MeasurementError("the netlist holds no capacitor")
    return totals
