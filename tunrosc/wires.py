"""Estimated wire loads of the schematic, taken from the extracted layout's capacitors.

The schematic's inner nets are named as ngspice names them under an instance
(xdut.xstage1.edge_b), and the extracted netlist names a labelled inner net with
underscores (xstage1_edge_b). Resistor joints carry no label in the layout, so
each is found by its place along the resistor chain between two labelled nets.
"""

import re
from collections import namedtuple

from tunrosc.extracted import net_capacitance, subcircuit_lines
from tunrosc.measure import MeasurementError

Leaf = namedtuple("Leaf", "name model nets length")

# drawn and schematic unit lengths agree within this share (Magic writes two decimals)
LENGTH_TOLERANCE = 0.01


def subcircuit_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise MeasurementError(f"no subcircuit {name} in the netlist")


def _instance(line, number):
    words = line.split()
    nets = [word.lower() for word in words[1:] if "=" not in word]
    if len(nets) < 2:
        raise MeasurementError(f"line {number}: instance without nets and a cell: {line!r}")
    match = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", line)
    length = float(match.group(1)) if match else None
    return words[0].lower(), nets[-1], nets[:-1], length


def flatten(text, top):
    """Leaf devices of subcircuit top, with inner nets named by their instance path and ports as given.

    Returns (leaves, nets): leaves in netlist order, and every net of the hierarchy that is
    not a port of top, in order of first use.
    """
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]

    leaves, nets = [], []

    def visit(cell, prefix, binding):
        for number, line in subcircuit_lines(text, cell):
            words = line.split()
            if not words or words[0][0] in "*.":
                continue
            if words[0][0] not in "Xx":
                raise MeasurementError(f"line {number}: only instances are expected, not {line!r}")
            name, model, local, length = _instance(line, number)
            flat = []
            for net in local:
                if net not in binding:
                    binding[net] = prefix + net
                    nets.append(prefix + net)
                flat.append(binding[net])
            if model in cells:
                ports = cells[model]
                if len(ports) != len(flat):
                    raise MeasurementError(f"line {number}: {name} has {len(flat)} nets,"
                                           f" {model} has {len(ports)} ports")
                visit(model, f"{prefix}{name}.", dict(zip(ports, flat)))
            else:
                leaves.append(Leaf(prefix + name, model, tuple(flat), length))

    top = top.lower()
    if top not in cells:
        raise MeasurementError(f"no subcircuit {top} in the netlist")
    visit(top, "", {port: port for port in cells[top]})
    return leaves, nets


def extracted_leaves(text, top):
    leaves = []
    for number, line in subcircuit_lines(text, top):
        words = line.split()
        if words and words[0][0] in "Xx":
            name, model, nets, length = _instance(line, number)
            leaves.append(Leaf(name, model, tuple(nets), length))
    return leaves


def _resistors(leaves):
    """Each net's resistor ends as (resistor, far net, length); a unit shorted on itself is left out."""
    ends = {}
    for leaf in leaves:
        if "res_high_po" not in leaf.model:
            continue
        first, second = leaf.nets[:2]
        if first == second:
            continue
        if leaf.length is None:
            raise MeasurementError(f"resistor {leaf.name} has no length")
        ends.setdefault(first, []).append((leaf.name, second, leaf.length))
        ends.setdefault(second, []).append((leaf.name, first, leaf.length))
    return ends


def _walk(ends, start, resistor, labelled):
    """Nets and unit lengths from start along one resistor until a labelled net."""
    path, lengths = [start], []
    net = start
    while True:
        step = [end for end in ends[net] if end[0] == resistor]
        _, net, length = step[0]
        path.append(net)
        lengths.append(length)
        if net in labelled:
            return path, lengths
        others = [end for end in ends.get(net, []) if end[0] != resistor]
        if len(others) != 1:
            return None, None
        resistor = others[0][0]


def _chain(ends, net, labelled):
    """The resistor chain through an unlabelled net, from one labelled net to the other."""
    through = ends.get(net, [])
    if len(through) != 2:
        raise MeasurementError(f"{net} carries no label in the layout and is no joint of two resistors")
    halves = []
    for resistor, _, _ in through:
        path, lengths = _walk(ends, net, resistor, labelled)
        if path is None:
            raise MeasurementError(f"the resistor chain through {net} branches before a labelled net")
        halves.append((path, lengths))
    (back, back_lengths), (ahead, ahead_lengths) = halves
    return back[::-1] + ahead[1:], back_lengths[::-1] + ahead_lengths


def _same_lengths(first, second):
    return len(first) == len(second) and all(
        abs(a - b) <= LENGTH_TOLERANCE * max(a, b) for a, b in zip(first, second))


def net_map(schematic_text, extracted_text, top):
    """Extracted net of every inner net of the schematic, keyed by the schematic's name."""
    leaves, nets = flatten(schematic_text, top)
    drawn = extracted_leaves(extracted_text, top)
    present = {net for leaf in drawn for net in leaf.nets}
    found = {net: net.replace(".", "_") for net in nets if net.replace(".", "_") in present}

    labelled_schematic = set(found) | set(subcircuit_ports(schematic_text, top))
    labelled_drawn = set(found.values()) | set(subcircuit_ports(extracted_text, top))
    schematic_ends, drawn_ends = _resistors(leaves), _resistors(drawn)
    for net in nets:
        if net in found:
            continue
        path, lengths = _chain(schematic_ends, net, labelled_schematic)
        first, last = path[0], path[-1]
        first_drawn, last_drawn = first.replace(".", "_"), last.replace(".", "_")
        candidates = []
        for resistor, _, _ in drawn_ends.get(first_drawn, []):
            drawn_path, drawn_lengths = _walk(drawn_ends, first_drawn, resistor, labelled_drawn)
            if drawn_path and drawn_path[-1] == last_drawn and _same_lengths(drawn_lengths, lengths):
                candidates.append(drawn_path)
        if len(candidates) != 1:
            raise MeasurementError(f"{len(candidates)} resistor chains in the layout match the one"
                                   f" from {first} to {last} through {net}")
        found.update(zip(path[1:-1], candidates[0][1:-1]))
    return {net: found[net] for net in nets}


def wire_loads(schematic_text, extracted_text, top):
    """Sum of the extracted capacitors on each inner net of the schematic, in farads."""
    totals = net_capacitance(extracted_text)
    return {net: totals.get(drawn, 0.0) for net, drawn in net_map(schematic_text, extracted_text, top).items()}


def netlist(loads, instance, source):
    lines = [
        "* tunrosc estimated wire loads, for simulations of the schematic alone",
        "* Written by ip/tunrosc_wires.py; edit the script, not this file.",
        f"* Capacitors summed from {source}, onto the nets of the instance {instance} with VSS on node 0.",
        "* Ports are left out, because the level above names them.",
        "",
    ]
    groups = {}
    for net, value in loads.items():
        femtofarads = round(value * 1e15, 1)
        if femtofarads > 0:
            owner = net.rsplit(".", 1)[0] if "." in net else "tunrosc"
            groups.setdefault(owner, []).append(f"cw_{net.replace('.', '_')} {instance}.{net} 0 {femtofarads:.1f}f")
    for owner, members in groups.items():
        lines += [f"* {owner}", *members, ""]
    return "\n".join(lines)


def unresolved(wires_text, schematic_text, top, instance):
    """Nodes of a wire-load file that name no inner net of the instance."""
    _, nets = flatten(schematic_text, top)
    known = {f"{instance}.{net}".lower() for net in nets}
    missing = []
    for number, line in enumerate(wires_text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] not in "Cc" or len(words) < 4:
            raise MeasurementError(f"line {number}: a wire load is a capacitor with two nodes and a value: {line!r}")
        missing += [node for node in words[1:3] if node != "0" and node.lower() not in known]
    return missing
