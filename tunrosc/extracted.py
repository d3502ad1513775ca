"""Net capacitance and coupling read from an extracted SPICE netlist."""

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


def capacitors(text):
    """Every capacitor as (net, net, farads), in netlist order."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise MeasurementError(f"line {number}: capacitor without two nets and a value: {line!r}")
        found.append((words[1], words[2], farads(words[3])))
    if not found:
        raise MeasurementError("the netlist holds no capacitor")
    return found


def net_capacitance(text):
    """Total capacitance on each net, in farads: every capacitor counts on both of its nets."""
    totals = Counter()
    for first, second, value in capacitors(text):
        totals[first] += value
        totals[second] += value
    return totals


def coupling(text, nets):
    """Capacitance between each two of the given nets, in farads, keyed by the pair in sorted order.

    Pairs with no capacitor between them are left out.
    """
    nets = set(nets)
    found = capacitors(text)
    present = {net for first, second, _ in found for net in (first, second)}
    missing = sorted(nets - present)
    if missing:
        raise MeasurementError(f"no capacitor on {', '.join(missing)}")
    pairs = Counter()
    for first, second, value in found:
        if first != second and first in nets and second in nets:
            pairs[tuple(sorted((first, second)))] += value
    return pairs


def worst_pairs(pairs, count, budget):
    """The count largest pairs and every pair over its budget, largest first.

    budget(pair) gives a pair's limit in farads, or None where the pair has none.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasurementError(f"pair count must be a whole number, got {count!r}")
    ranked = sorted(pairs, key=lambda pair: (-pairs[pair], pair))
    over = [pair for pair in ranked if budget(pair) is not None and pairs[pair] > budget(pair)]
    chosen = set(ranked[:count]) | set(over)
    return [pair for pair in ranked if pair in chosen]


def subcircuit_lines(text, name):
    """Lines of one subcircuit between .subckt and .ends, as (line number, line), continuations joined."""
    # continuation lines join the line above
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    inside = None
    for index, (number, line) in enumerate(joined):
        words = line.lower().split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == name.lower():
            inside = index + 1
        elif inside is not None and words[:1] == [".ends"]:
            return joined[inside:index]
    if inside is None:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    raise MeasurementError(f"subcircuit {name} has no .ends")
