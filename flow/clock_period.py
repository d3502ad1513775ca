"""Writes flow/osc_clock.tcl, the osc_clk period to declare, from a sign-off run's model and mismatch figures."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tunrosc.measure import MeasurementError
from tunrosc.model_fit import NAMES, declared_period, shortest_period
from tunrosc.trim import step_statistics

CORNERS = ("tt", "ss_cold", "ff_hot")
OUTPUT = ROOT / "flow" / "osc_clock.tcl"
CARD = re.compile(r"^\.model\s+\S+\s+tunrosc\s+(.*)$", re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def model_parameters(spec, corner):
    """The fitted set of one corner's model bench, from its model_parameters.spice."""
    folders = sorted((spec / "model").glob(f"{corner}*")) if (spec / "model").is_dir() else []
    if len(folders) != 1:
        raise MeasurementError(f"{spec}/model: {len(folders)} run folders of corner {corner}, 1 was expected")
    path = folders[0] / "model_parameters.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    match = CARD.search(path.read_text())
    if match is None:
        raise MeasurementError(f"{path}: no tunrosc model card")
    values = dict(pair.split("=", 1) for pair in match.group(1).split() if "=" in pair)
    parameters = {}
    for name in NAMES:
        try:
            parameters[name] = float(values[name])
        except (KeyError, ValueError):
            raise MeasurementError(f"{path}: parameter {name} is missing or garbled") from None
    error = figure(folders[0] / "command.log", "error_pct") / 100
    return parameters, error


def figure(log, name):
    if not log.is_file():
        raise MeasurementError(f"{log}: missing")
    values = [value for key, value in FIGURE.findall(log.read_text(errors="replace")) if key == name]
    if len(values) != 1:
        raise MeasurementError(f"{log}: {len(values)} lines of {name}, 1 was expected")
    try:
        number = float(values[0])
    except ValueError:
        raise MeasurementError(f"{log}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{log}: {name} is {values[0]}")
    return number


def sigma_over_mean(spec):
    """Frequency sigma over mean of the function bench's mismatch samples at tt."""
    folders = sorted((spec / "function").glob("tt*_sample_*")) if (spec / "function").is_dir() else []
    if len(folders) < 2:
        raise MeasurementError(f"{spec}/function: {len(folders)} mismatch samples, at least 2 are needed")
    frequencies = [figure(folder / "post.log", "freq_mhz") for folder in folders]
    mean, sigma, _ = step_statistics(frequencies, "sample frequencies")
    return sigma / mean, len(frequencies)


def clock(spec):
    """The declared period in ns, rounded down to 0.1 ns, and the lines that say where it came from."""
    shortest = None
    model_error = 0.0
    for corner in CORNERS:
        parameters, error = model_parameters(spec, corner)
        seconds, vdd, temp = shortest_period(parameters)
        if shortest is None or seconds < shortest[0]:
            shortest = (seconds, corner, vdd, temp)
        model_error = max(model_error, error)
    spread, samples = sigma_over_mean(spec)
    period_ns = math.floor(declared_period(shortest[0], spread, model_error) * 1e10) / 10
    seconds, corner, vdd, temp = shortest
    notes = [f"Shortest period of the fitted laws at code 0: {seconds * 1e9:.2f} ns ({corner}, {vdd:.3f} V, {temp:.0f} C).",
             f"Less three sigma of {samples} mismatch samples ({100 * spread:.3f} % sigma over mean) "
             f"and the model's largest error ({100 * model_error:.2f} %)."]
    return period_ns, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a full sign-off run of signoff/tunrosc.toml")
    parser.add_argument("--run", required=True, help="words naming that run, for the file's header")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args()
    try:
        period_ns, notes = clock(options.spec)
    except (MeasurementError, OSError) as error:
        sys.exit(f"clock_period: {error}")
    lines = ["# osc_clk period to declare, ns",
             f"# Written by flow/clock_period.py from {options.run}; edit the script, not this file."]
    lines += [f"# {note}" for note in notes]
    lines += [f"set osc_clk_period {period_ns:.1f}", ""]
    options.output.write_text("\n".join(lines))
    print(f"osc_clk_period = {period_ns:.1f}")


if __name__ == "__main__":
    main()
