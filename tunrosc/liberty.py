"""Liberty view of tunrosc at one corner, from the pin-capacitance and standby runs on its extracted layout.

    python3 -m tunrosc.liberty --run build/views/ss_cold --corner ss_cold \\
        --lef build/views/tunrosc.lef --kit-liberty KIT.lib --clock flow/osc_clock.tcl \\
        --output build/views/tunrosc_slow.lib
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

INPUTS = ("EN", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")
LOAD_CELL = "sky130_fd_sc_hd__dfxbp_1"
LOAD_PIN = "CLK"
WIRE_PF = 0.010
PARKED_SHARE = 0.1

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ViewError(ValueError):
    pass


@dataclass
class Run:
    bench: str
    folder: Path
    conditions: str
    vdd: float
    temp: float
    figures: dict


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ViewError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ViewError(f"{what} is {text}")
    return value


def read_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no {what}")
    return path.read_text()


# runs of signoff sim

def read_figures(text, names, where):
    """The named "name = number" lines of a bench log, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ViewError(f"{where}: {name} is printed twice")
        found[name] = number(value, f"{where}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ViewError(f"{where}: no {', '.join(missing)} printed")
    return found


def read_run(run, bench, corner, names):
    """One bench's figures at one corner from a signoff sim --out folder, with the conditions it ran at."""
    folder = Path(run, "spec", bench, corner)
    deck = read_file(folder / "run.sp", f"deck of {bench} at {corner}")
    first = deck.splitlines()[0] if deck else ""
    if not first.startswith("* run at "):
        raise ViewError(f"{folder}/run.sp: the first line does not give the corner: {first!r}")
    vdd = re.search(rf"^\.param vdd=({NUMBER})\s*$", deck, re.M)
    temp = re.search(rf"^\.temp ({NUMBER})\s*$", deck, re.M)
    if vdd is None or temp is None:
        raise ViewError(f"{folder}/run.sp: no .param vdd or .temp line")

    # signoff puts the extracted netlist's own title above the subcircuit
    cells = read_file(folder / "cells.spice", f"netlist of {bench} at {corner}").splitlines()
    top = [index for index, line in enumerate(cells) if line.split()[:2] == [".subckt", "tunrosc"]]
    if len(top) != 1 or top[0] == 0 or cells[top[0] - 1].strip() != "* tunrosc, extracted by Magic":
        raise ViewError(f"{folder}/cells.spice: tunrosc is not the extracted layout")

    log = read_file(folder / "run.log", f"log of {bench} at {corner}")
    return Run(bench, folder, first[len("* run at "):].strip(), number(vdd.group(1), "vdd"),
               number(temp.group(1), "temp"), read_figures(log, names, f"{folder}/run.log"))


# other views

def lef_area(text):
    """Area in um2 from the macro's SIZE line."""
    sizes = re.findall(rf"^\s*SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", text, re.M)
    if len(sizes) != 1:
        raise ViewError(f"the LEF has {len(sizes)} SIZE lines, 1 was expected")
    width, height = (number(value, "LEF size") for value in sizes[0])
    if width <= 0 or height <= 0:
        raise ViewError(f"the LEF size is {width} by {height}")
    return width * height


def group(text, kind, name, start=0):
    """Text inside the braces of the first group kind ("name") at or after start."""
    match = re.compile(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{').search(text, start)
    if match is None:
        return None
    depth = 1
    for index in range(match.end(), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[match.end():index]
    raise ViewError(f'{kind} ("{name}") has no closing brace')


def outside_groups(text):
    """Text with every nested group's braces and contents left out."""
    kept = []
    depth = 0
    for character in text:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            kept.append(character)
    return "".join(kept)


def pin_attribute(text, cell, pin, name, where):
    """The one value of a simple attribute of a cell's pin in Liberty text, as written."""
    body = group(text, "cell", cell)
    if body is None:
        raise ViewError(f"{where} has no cell {cell}")
    pin_body = group(body, "pin", pin)
    if pin_body is None:
        raise ViewError(f"{cell} has no pin {pin} in {where}")
    values = re.findall(rf"^\s*{name}\s*:\s*(\S+?)\s*;", outside_groups(pin_body), re.M)
    if len(values) != 1:
        raise ViewError(f"{cell} {pin} in {where} has {len(values)} {name} attributes, 1 was expected")
    return values[0]


def kit_pin_capacitance(text, cell=LOAD_CELL, pin=LOAD_PIN):
    """A pin's capacitance in pF from a kit Liberty file, with the library's name."""
    library = re.search(r'^\s*library\s*\(\s*"?([\w.]+)"?\s*\)', text, re.M)
    if library is None:
        raise ViewError("the kit Liberty has no library group")
    value = pin_attribute(text, cell, pin, "capacitance", "the kit Liberty")
    capacitance = number(value, f"{cell} {pin} capacitance")
    if capacitance <= 0:
        raise ViewError(f"{cell} {pin} capacitance is {capacitance}")
    return library.group(1), capacitance


def clock_period(text):
    """The osc_clk_period that the clock file sets, in ns."""
    periods = re.findall(r"^\s*set\s+osc_clk_period\s+(\S+)\s*$", text, re.M)
    if len(periods) != 1:
        raise ViewError(f"the clock file sets osc_clk_period {len(periods)} times, 1 was expected")
    period = number(periods[0], "osc_clk_period")
    if period <= 0:
        raise ViewError(f"osc_clk_period is {period}")
    return period


# the view

def figure(value):
    return f"{value:.6g}"


def liberty(name, corner, pincap, standby, area, kit_library, load_pf, period, sources):
    """The Liberty text of tunrosc from the two runs of one corner."""
    if (pincap.vdd, pincap.temp) != (standby.vdd, standby.temp):
        raise ViewError(f"pincap ran at {pincap.conditions}, standby at {standby.conditions}")
    vdd, temp = pincap.vdd, pincap.temp

    # TRIM edges with a running ring would carry its coupling charge too
    parked = pincap.figures["clk_parked_mv"]
    if parked > PARKED_SHARE * vdd * 1e3:
        raise ViewError(f"CLK reached {parked} mV while the TRIM inputs moved, so the ring was not parked")
    capacitances = {}
    for pin in INPUTS:
        femtofarads = pincap.figures[f"cap_{pin.lower()}_ff"]
        if femtofarads <= 0:
            raise ViewError(f"cap_{pin.lower()}_ff is {femtofarads}, a charge into the pin must be positive")
        capacitances[pin] = femtofarads * 1e-3
    standby_ua = standby.figures["standby_ua"]
    if standby_ua < 0:
        raise ViewError(f"standby_ua is {standby_ua}")
    leakage_nw = standby_ua * vdd * 1e3

    lines = [
        f"/* tunrosc at {corner}, for the flow corner of {kit_library}.",
        f"   Written by tunrosc/liberty.py (make views) from runs on the extracted layout:",
        f"     pincap at {corner} ({pincap.conditions}), {pincap.folder}",
        f"     standby at {corner} ({standby.conditions}), {standby.folder}",
        f"   Supply and temperature are the bench corner's, not the kit corner's.",
        f"   Input capacitance is the charge a pin takes over one 0 to VDD edge over VDD.",
        f"   Leakage is standby_ua times VDD, the oscillator parked with its load flip-flop.",
        f"   Area from {sources['lef']}; CLK load {LOAD_CELL} {LOAD_PIN} from {sources['kit']}",
        f"   plus {WIRE_PF * 1e3:g} fF of wire. An oscillator has no timing arcs. */",
        "",
        f"library ({name}) {{",
        "  delay_model : table_lookup ;",
        '  time_unit : "1ns" ;',
        '  voltage_unit : "1V" ;',
        '  current_unit : "1mA" ;',
        '  leakage_power_unit : "1nW" ;',
        '  pulling_resistance_unit : "1kohm" ;',
        "  capacitive_load_unit (1, pf) ;",
        "  nom_process : 1 ;",
        f"  nom_voltage : {figure(vdd)} ;",
        f"  nom_temperature : {figure(temp)} ;",
        f"  operating_conditions ({corner}) {{",
        "    process : 1 ;",
        f"    voltage : {figure(vdd)} ;",
        f"    temperature : {figure(temp)} ;",
        "  }",
        f"  default_operating_conditions : {corner} ;",
        f"  voltage_map (VDD, {figure(vdd)}) ;",
        "  voltage_map (VSS, 0) ;",
        "",
        "  cell (tunrosc) {",
        f"    area : {area:.3f} ;",
        "    is_macro_cell : true ;",
        "    dont_touch : true ;",
        "    dont_use : true ;",
        f"    cell_leakage_power : {figure(leakage_nw)} ;",
        "    pg_pin (VDD) {",
        "      voltage_name : VDD ;",
        "      pg_type : primary_power ;",
        "    }",
        "    pg_pin (VSS) {",
        "      voltage_name : VSS ;",
        "      pg_type : primary_ground ;",
        "    }",
    ]
    for pin in INPUTS:
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input ;",
            f"      capacitance : {figure(capacitances[pin])} ;",
            "      related_power_pin : VDD ;",
            "      related_ground_pin : VSS ;",
            "    }",
        ]
    lines += [
        "    pin (CLK) {",
        f"      /* declared clock period {figure(period)} ns, from {sources['clock']} */",
        "      direction : output ;",
        f"      max_capacitance : {figure(load_pf + WIRE_PF)} ;",
        "      related_power_pin : VDD ;",
        "      related_ground_pin : VSS ;",
        "    }",
        "  }",
        "}",
    ]
    return "\n".join(lines) + "\n"


def build(run, corner, lef, kit, clock, output):
    pincap = read_run(run, "pincap", corner, [f"cap_{pin.lower()}_ff" for pin in INPUTS] + ["clk_parked_mv"])
    standby = read_run(run, "standby", corner, ["standby_ua"])
    area = lef_area(read_file(lef, "LEF"))
    kit_library, load_pf = kit_pin_capacitance(read_file(kit, "kit Liberty"))
    period = clock_period(read_file(clock, "clock period file"))
    text = liberty(Path(output).stem, corner, pincap, standby, area, kit_library, load_pf, period,
                   {"lef": lef, "kit": kit, "clock": clock})
    Path(output).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="signoff sim --out folder of pincap and standby")
    parser.add_argument("--corner", required=True, help="the corner those benches ran at")
    parser.add_argument("--lef", required=True)
    parser.add_argument("--kit-liberty", required=True, help=f"the kit's Liberty with {LOAD_CELL}")
    parser.add_argument("--clock", required=True, help="Tcl file that sets osc_clk_period")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        build(args.run, args.corner, args.lef, args.kit_liberty, args.clock, args.output)
    except ViewError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    print(f"liberty: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
