"""Figures read from the logic testbenches' logs, and the law sets they are judged by."""

import re

from tunrosc.measure import MeasurementError

FAILURES = re.compile(r"^failures = (\d+)$")
SEARCH_TIME = re.compile(r"^search_us = (-?\d+(?:\.\d+)?)$")
WORST_WINDOW = re.compile(r"^worst_window_counts = (\d+)$")


def _read_lines(path):
    """Non-empty lines of a testbench log whose failure count is checked.

    The count is taken from the log's last line, and it must agree with the
    FAIL lines above it, so a run cut short or a mangled log raises.
    """
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    # vvp adds its own line after $finish
    if lines and "$finish called" in lines[-1]:
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty")

    match = FAILURES.match(lines[-1])
    if match is None:
        raise MeasurementError(f"{path}: last line is {lines[-1]!r}, not a failure count")
    failures = int(match.group(1))
    listed = sum(line.startswith("FAIL:") for line in lines)
    if listed != failures:
        raise MeasurementError(f"{path}: {failures} failures counted but {listed} FAIL lines")
    return failures, lines


def _one_figure(path, lines, pattern, name):
    values = [pattern.match(line) for line in lines]
    values = [match.group(1) for match in values if match]
    if len(values) != 1:
        raise MeasurementError(f"{path}: {len(values)} {name} lines, one expected")
    return values[0]


def read_failures(path):
    """Failure count of a testbench run that prints no other figure."""
    return _read_lines(path)[0]


def read_log(path):
    """Failure count and search time of the search testbench's run."""
    failures, lines = _read_lines(path)
    return failures, float(_one_figure(path, lines, SEARCH_TIME, "search_us"))


def read_tracking_log(path):
    """Failure count and the worst tracking window, in counts off the target.

    A log without ramp lines means the tables were never tracked, which raises
    rather than passing on a count of zero.
    """
    failures, lines = _read_lines(path)
    worst = int(_one_figure(path, lines, WORST_WINDOW, "worst_window_counts"))
    ramps = sum(line.startswith("ramp ") for line in lines)
    if ramps == 0:
        raise MeasurementError(f"{path}: no ramp was tracked")
    return failures, worst, ramps


# Verilog view

LAW_NAMES = ("p0", "a", "b", "v1", "v2", "t1", "t2", "x", "cv")
CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = ("0", "1", "x", "z")

# fields of each line of the view's testbench, in order, with their types
VIEW_RECORDS = {
    "set": {"corner": str} | {name: float for name in LAW_NAMES},
    "half": {"corner": str, "code": int, "vdd": float, "temp": float, "high_ns": float,
             "low_ns": float},
    "table": {"code": int, "vdd": float, "temp": float, "table_ns": float, "high_ns": float,
              "low_ns": float},
    "trim": {"from": int, "to": int, "high_ns": float, "low_ns": float},
    "trim_unknown": {"pulse": "level", "next": "level"},
    "park_high": {"code": int, "stop_ns": float, "high_ns": float, "edges": int, "clk": "level"},
    "restart": {"code": int, "first_rise_ns": float, "period_ns": float},
    "park_low": {"code": int, "edges": int, "clk": "level"},
    "supply": {"vdd_pin": "level", "vss_pin": "level", "clk": "level"},
    "powered": {"code": int, "first_rise_ns": float, "period_ns": float},
}


def _field(path, number, name, kind, text):
    if kind == "level":
        if text not in LEVELS:
            raise MeasurementError(f"{path}:{number}: {name}={text!r} is not a logic level")
        return text
    if kind is str:
        return text
    try:
        return kind(text)
    except ValueError:
        raise MeasurementError(f"{path}:{number}: {name}={text!r} is not a number") from None


def read_view_log(path):
    """Records of the Verilog view's testbench, as (kind, fields) in log order.

    Every line must be one of VIEW_RECORDS with exactly its fields, and the log
    must close with its end line, so a crash, a $fatal or a cut run raises.
    """
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing") from None
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if lines and "$finish called" in lines[-1][1]:
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty")
    if lines[-1][1] != "end":
        raise MeasurementError(f"{path}: last line is {lines[-1][1]!r}, the testbench did not end")

    records = []
    for number, line in lines[:-1]:
        kind, *pairs = line.split()
        if kind not in VIEW_RECORDS:
            raise MeasurementError(f"{path}:{number}: unknown line {line[:60]!r}")
        fields = VIEW_RECORDS[kind]
        names = [pair.partition("=")[0] for pair in pairs]
        if names != list(fields) or not all("=" in pair for pair in pairs):
            raise MeasurementError(f"{path}:{number}: {kind} line has fields {names}, "
                                   f"expected {list(fields)}")
        values = {name: _field(path, number, name, fields[name], pair.partition("=")[2])
                  for name, pair in zip(names, pairs)}
        records.append((kind, values))
    return records


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def model_defaults(path):
    """Law parameters of the Verilog-A model's defaults, p0 in seconds."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing") from None
    found = dict(re.findall(rf"^\s*parameter\s+real\s+(\w+)\s*=\s*({NUMBER})\b", text, re.M))
    missing = [name for name in LAW_NAMES if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no default for {', '.join(missing)}")
    return {name: float(found[name]) for name in LAW_NAMES}


def datasheet_sets(path):
    """Fitted law parameters of each corner from the datasheet's table, p0 in seconds."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing") from None
    header = "| Parameter | " + " | ".join(CORNERS) + " | Unit |"
    lines = text.splitlines()
    if header not in lines:
        raise MeasurementError(f"{path}: no table of fitted parameters ({header!r})")
    rows = {}
    for line in lines[lines.index(header) + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells[1:]

    sets = {corner: {} for corner in CORNERS}
    for name in LAW_NAMES:
        cells = rows.get(name)
        if cells is None or len(cells) != len(CORNERS) + 1:
            raise MeasurementError(f"{path}: the table of fitted parameters has no full {name} row")
        scale = 1e-9 if name == "p0" else 1.0
        if name == "p0" and cells[-1] != "ns":
            raise MeasurementError(f"{path}: p0 is given in {cells[-1]!r}, ns expected")
        for corner, cell in zip(CORNERS, cells):
            if not re.fullmatch(NUMBER, cell):
                raise MeasurementError(f"{path}: {name} at {corner} is {cell!r}, not a number")
            sets[corner][name] = float(cell) * scale
    return sets
