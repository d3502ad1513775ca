"""Sign-off figures of the oscillator with its trim search: slacks, violations, supply pins and the CLK load."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT))

import figures as trim_figures  # noqa: E402
from tunrosc.liberty import pin_attribute  # noqa: E402

CORNERS = trim_figures.CORNERS
CHECKS = trim_figures.CHECKS
MACRO_CELL = "tunrosc"
CLOCK_PIN = "CLK"
UNCONNECTED_INSTANCE = "Unconnected instance"
CAPACITANCE_UNITS_FF = {"pf": 1000.0, "ff": 1.0}


def positive(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: not a number: {text}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where}: {text} is not a positive figure")
    return value


def read_top(path):
    """The top report of flow/cal/figures.tcl: macro instance, its supply pins, grid checks, CLK loads and views."""
    macro = None
    supply_pins, grids, loads, views = {}, {}, {}, {}
    with open(path) as report:
        for number, line in enumerate(report, 1):
            words = line.split()
            if not words:
                continue
            where = f"{path}:{number}"
            if len(words) == 2 and words[0] == "macro" and macro is None:
                macro = words[1]
            elif len(words) == 3 and words[0] == "supply_pin" and words[1] not in supply_pins:
                supply_pins[words[1]] = None if words[2] == "-" else words[2]
            elif len(words) == 3 and words[0] == "grid" and words[1] not in grids:
                grids[words[1]] = None if words[2] == "connected" else Path(words[2])
            elif len(words) == 3 and words[0] == "clk_load" and words[1] in CORNERS and words[1] not in loads:
                loads[words[1]] = positive(words[2], where)
            elif len(words) == 3 and words[0] == "clk_liberty" and words[1] in CORNERS and words[1] not in views:
                views[words[1]] = Path(words[2])
            else:
                raise ValueError(f"{where}: unexpected line: {line.strip()}")
    missing = [] if macro else ["macro"]
    missing += [] if supply_pins else ["supply_pin"]
    missing += [f"grid {net}" for net in sorted(set(supply_pins.values()) - {None}) if net not in grids]
    missing += [f"clk_load {corner}" for corner in CORNERS if corner not in loads]
    missing += [f"clk_liberty {corner}" for corner in CORNERS if corner not in views]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return macro, supply_pins, grids, loads, views


def grid_misses(path, instance):
    """How often a check_power_grid error file lists the instance as unconnected."""
    entries = []
    with open(path) as report:
        for number, line in enumerate(report, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("violation type:"):
                entries.append([text.split(":", 1)[1].strip(), None])
            elif text.startswith("srcs:") and entries and entries[-1][1] is None:
                entries[-1][1] = text.split(":", 1)[1].split()
            elif text.startswith("bbox =") and entries and entries[-1][1] is not None:
                continue
            else:
                raise ValueError(f"{path}:{number}: unexpected line: {text}")
    if not entries or any(sources is None for _, sources in entries):
        raise ValueError(f"{path}: the grid check failed but lists no complete violation")
    return sum(1 for kind, sources in entries
               if kind == UNCONNECTED_INSTANCE and f"inst:{instance}" in sources)


def unconnected_supply_pins(macro, supply_pins, grids):
    """The macro's supply pins on no net, or on a net whose grid check lists the macro."""
    count = 0
    for net in supply_pins.values():
        if net is None:
            count += 1
        elif grids[net] is not None and grid_misses(grids[net], macro):
            count += 1
    return count


def max_capacitance(path, cell=MACRO_CELL, pin=CLOCK_PIN):
    """A pin's max_capacitance in fF from a Liberty file."""
    text = Path(path).read_text()
    unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', text)
    if unit is None or unit.group(2).lower() not in CAPACITANCE_UNITS_FF:
        raise ValueError(f"{path}: no capacitive_load_unit in pF or fF")
    scale = positive(unit.group(1), f"{path}: capacitive_load_unit") * CAPACITANCE_UNITS_FF[unit.group(2).lower()]
    value = pin_attribute(text, cell, pin, "max_capacitance", str(path))
    return positive(value, f"{path}: {cell} {pin} max_capacitance") * scale


def main(argv):
    if len(argv) != 4:
        print("usage: cal_figures.py TIMING_REPORT TOP_REPORT ROUTE_METRICS", file=sys.stderr)
        return 2
    try:
        slacks, antenna = trim_figures.read_slacks(argv[1])
        macro, supply_pins, grids, loads, views = read_top(argv[2])
        unconnected = unconnected_supply_pins(macro, supply_pins, grids)
        limits = {corner: max_capacitance(views[corner]) for corner in CORNERS}
        drc = trim_figures.read_drc(argv[3])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"cal: {error!r}", file=sys.stderr)
        return 1

    lines = []
    for check in CHECKS:
        for corner in CORNERS:
            lines.append(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.3f}")
    for check in CHECKS:
        lines.append(f"{check}_slack_ns = {min(slacks[(corner, check)] for corner in CORNERS):.3f}")
    lines.append(f"routing_violations = {drc}")
    lines.append(f"antenna_violations = {antenna}")
    lines.append(f"violations = {drc + antenna}")
    lines.append(f"unconnected_supply_pins = {unconnected}")

    # Load and rating both move with the corner, so the corner with the least
    # margin is the one printed.
    margins = {corner: limits[corner] - loads[corner] for corner in CORNERS}
    worst = min(CORNERS, key=lambda corner: margins[corner])
    lines.append(f"clk_load_ff = {loads[worst]:.3f}")
    lines.append(f"clk_max_capacitance_ff = {limits[worst]:.3f}")
    lines.append(f"clk_load_margin_ff = {margins[worst]:.3f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
