"""Figures read from the trim search testbench's log."""

import re

from tunrosc.measure import MeasurementError

FAILURES = re.compile(r"^failures = (\d+)$")
SEARCH_TIME = re.compile(r"^search_us = (-?\d+(?:\.\d+)?)$")


def read_log(path):
    """Failure count and search time of one testbench run.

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

    times = [SEARCH_TIME.match(line) for line in lines]
    times = [float(match.group(1)) for match in times if match]
    if len(times) != 1:
        raise MeasurementError(f"{path}: {len(times)} search_us lines, one expected")
    return failures, times[0]
