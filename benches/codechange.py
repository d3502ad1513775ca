import re
import resource
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import points
from points import environment
from tunrosc.measure import (MeasurementError, code_changes, full_swing_edges, largest_gap,
                             phases_after, read_wrdata, shortest_pulse, toggle_errors)

NS = 1e-9
VECTORS = ("clk", "q", "trim4", "trim3", "trim2", "trim1", "trim0")
BITS = 5
PAIRS = ((15, 16), (0, 31))

# flip schedule
SPACING = 1.8 * NS
LEAD = 1 * NS
MAX_GAP = 2.5 * NS
HOLD = 3
LIMIT_PERIODS = 3
START_PERIOD = 150 * NS

# The control loop leaves the transient paused after its last flip, so the stop
# time is only a bound.
STOP = 60000 * NS

# solver
STEP = 0.05 * NS
MAX_STEP = 0.5 * NS
RAIL = 0.1

# The five bit buffers switch within 0.3 ns of each other, and changes come at
# least half a period apart, so crossings closer than this form one change.
WINDOW = 5 * NS


def levels(code, vdd):
    return {f"level{bit}": f"{vdd if code >> bit & 1 else 0:g}" for bit in range(BITS)}


def simulate(settings):
    folder = settings["folder"]
    vdd = settings["vdd"]
    deck = Template((ROOT / "benches/codechange.sp").read_text()).substitute(
        header=settings["header"], netlist=settings["netlist"], kit=settings["kit"],
        first_codes=" ".join(str(first) for first, _ in PAIRS),
        second_codes=" ".join(str(second) for _, second in PAIRS),
        vdd=f"{vdd:g}", spacing=f"{SPACING:g}", lead=f"{LEAD:g}", hold=HOLD, limit_periods=LIMIT_PERIODS,
        start_period=f"{START_PERIOD:g}", step_size=f"{STEP / NS:g}n", stop=f"{STOP / NS:g}n",
        max_step=f"{MAX_STEP / NS:g}n", output="codechange.txt", **levels(PAIRS[0][0], vdd))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = points.ngspice(folder, "codechange", deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # what the control loop reports
    reported = {}
    for name in ("flips", "end"):
        match = re.search(rf"^codechange_{name}\s+(\S+)\s*$", log, re.M)
        if match is None:
            raise MeasurementError(f"the control loop printed no {name}")
        reported[name] = float(match.group(1))

    time, vectors = read_wrdata(folder / "codechange.txt", len(VECTORS))
    if time[-1] < reported["end"] * (1 - 1e-5):
        raise MeasurementError(
            f"the waveform stops at {time[-1] / NS:.1f} ns, the run at {reported['end'] / NS:.1f} ns")
    return time, dict(zip(VECTORS, vectors)), int(reported["flips"]), cpu


def steady_periods(rises, changes):
    # A rise interval is steady when no code change falls in it or in the one
    # before, and it is not the first period after enable.
    moments = np.array([change[0] for change in changes])
    periods = {}
    for index in range(1, len(rises) - 1):
        if np.any((moments >= rises[index - 1]) & (moments <= rises[index + 1])):
            continue
        earlier = [change for change in changes if change[0] < rises[index]]
        if not earlier:
            continue
        periods.setdefault(earlier[-1][2], []).append(rises[index + 1] - rises[index])
    return {code: float(np.median(values)) for code, values in periods.items()}


def judge(time, wave, vdd, made):
    # CLK edges
    if wave["clk"][0] > RAIL * vdd:
        raise MeasurementError("CLK does not start low")
    swings = full_swing_edges(time, wave["clk"], vdd)
    rises = swings[0::2]
    if len(rises) < 3:
        raise MeasurementError(f"{len(rises)} full CLK rises, at least 3 are needed")
    start = rises[1]
    width, moment, level = shortest_pulse(time, wave["clk"], vdd, start)
    errors = toggle_errors(time, wave["clk"], wave["q"], vdd)

    # code changes, the first one from the reset code
    changes = code_changes(time, [wave[f"trim{bit}"] for bit in reversed(range(BITS))], vdd, WINDOW)
    first = PAIRS[0][0]
    changes = [(time[0], first, first, 0)] + changes
    flips = [change for change in changes[1:]
             if change[3] == BITS and tuple(sorted(change[1:3])) in PAIRS]
    if len(flips) != made:
        raise MeasurementError(f"{len(flips)} flips in the waveform, the control loop made {made}")
    if len(changes) - 1 - len(flips) != len(PAIRS) - 1:
        raise MeasurementError(
            f"{len(changes) - 1 - len(flips)} code changes that are not flips, "
            f"{len(PAIRS) - 1} expected between the pairs")

    # phases against the old code's steady period
    periods = steady_periods(rises, changes)
    missing = [code for pair in PAIRS for code in pair if code not in periods]
    if missing:
        raise MeasurementError(f"no steady period at code {missing[0]}")
    offsets = phases_after([flip[0] for flip in flips], rises)
    report = []
    for pair in PAIRS:
        inside = [index for index, flip in enumerate(flips) if tuple(sorted(flip[1:3])) == pair]
        if not inside:
            raise MeasurementError(f"no flip between codes {pair[0]} and {pair[1]}")
        fractions = [offsets[index] / periods[flips[index][1]] % 1 for index in inside]
        longer = max(periods[code] for code in pair)
        gap, after = largest_gap(fractions, 1.0)
        report.append({"pair": pair, "flips": len(inside), "gap": gap * longer,
                       "after": after, "periods": [periods[code] for code in pair]})

    # flip nearest before the shortest pulse
    before = [index for index, flip in enumerate(flips) if flip[0] <= moment]
    nearest = None
    if before:
        index = before[-1]
        nearest = {"time": flips[index][0], "codes": flips[index][1:3],
                   "phase": offsets[index] / periods[flips[index][1]] % 1}
    shortest = {"width": width, "time": moment, "level": level, "flip": nearest}
    return shortest, errors, flips, report


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    settings = {
        "folder": folder,
        "header": environment("SIGNOFF_HEADER"),
        "netlist": environment("SIGNOFF_NETLIST"),
        "kit": str(points.bench_cells(folder)),
        "vdd": float(environment("SIGNOFF_VDD")),
    }
    time, wave, made, cpu = simulate(settings)
    shortest, errors, flips, report = judge(time, wave, settings["vdd"], made)

    # notes
    print(f"{time[-1] / NS / 1000:.2f} us simulated in {cpu:.1f} CPU-s", file=sys.stderr)
    for row in report:
        first, second = row["pair"]
        print(f"codes {first} and {second}: periods {row['periods'][0] / NS:.2f} and "
              f"{row['periods'][1] / NS:.2f} ns, {row['flips']} flips, largest phase gap "
              f"{row['gap'] / NS:.2f} ns after phase {row['after']:.3f}", file=sys.stderr)
    flip = shortest["flip"]
    where = (f", last flip {flip['codes'][0]} to {flip['codes'][1]} at {flip['time'] / NS:.2f} ns, "
             f"phase {flip['phase']:.3f}" if flip else "")
    print(f"shortest pulse {shortest['width'] / NS:.3f} ns {shortest['level']} from "
          f"{shortest['time'] / NS:.2f} ns{where}", file=sys.stderr)

    # refusals
    widest = max(row["gap"] for row in report)
    if widest > MAX_GAP:
        raise MeasurementError(
            f"the flip phases leave a gap of {widest / NS:.2f} ns, more than {MAX_GAP / NS:.1f} ns")

    # figures
    print(f"shortest_pulse_ns = {shortest['width'] / NS:.4f}")
    print(f"toggle_errors = {errors}")
    print(f"flips = {len(flips)}")
    print(f"largest_phase_gap_ns = {widest / NS:.3f}")


if __name__ == "__main__":
    points.main(main)
