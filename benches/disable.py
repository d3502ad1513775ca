import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import points
from points import environment
from tunrosc.measure import (MeasurementError, crossings, full_swing_edges, high_pulses,
                             read_wrdata)

NS = 1e-9
VECTORS = ("clk", "q", "enable", "n1", "n2", "en_latched")

# enable pattern
RAMP = 1 * NS
START = 20 * NS
EDGE_RUN = 800 * NS
# The coarse grid covers the stretches between the edges, where the latch is
# either open with the ring quiet or closed. In every recorded run at 2.5 ns the
# shortest pulse was the ring's own high phase, so the grid went to 5 ns, which
# saves about a fifth of the bench and of the latch fault's rerun.
COARSE = 5 * NS
FINE = 0.1 * NS

# The fine steps cover 1 ns either side of each edge, which holds the latch's
# setup and hold with room to spare. Windows of 2 ns cost 60 more cycles a
# corner, about 500 CPU-seconds over the three corners, and in every recorded
# run the shortest pulse was the ring's own high phase.
WINDOW = 1 * NS
CHECK = 200 * NS

# The parked ring needs about 250 ns after its last n1 rise, which can come 70 ns
# after EN falls, before the next start-up repeats to within 5 ps. A shorter gap
# moves the start-up by up to 0.2 ns and would smear the fine phase steps.
GAP = 350 * NS
RESTART_TOLERANCE = FINE / 3

# solver
# With a 2 ns cap the closed latch can flip in one long step while the ring is
# quiet, so the cap stays at 1 ns. Edges get their short steps from the deck's
# step control.
STEP = 0.05 * NS
MAX_STEP = 1 * NS
RAIL = 0.1


def pwl_lines(corners):
    words = [f"{time / NS:.4f}n {'{vdd}' if high else '0'}" for time, high in corners]
    return "\n".join("+ " + " ".join(words[index:index + 4]) for index in range(0, len(words), 4))


def simulate(name, corners, stop, settings):
    # deck
    folder = settings["folder"]
    deck = Template((ROOT / "benches/disable.sp").read_text()).substitute(
        header=settings["header"], netlist=settings["netlist"], kit=settings["kit"],
        enable_pwl=pwl_lines(corners), step=f"{STEP / NS:g}n", stop=f"{stop / NS:.4f}n",
        max_step=f"{MAX_STEP / NS:g}n", output=f"{name}.txt")
    points.ngspice(folder, name, deck)
    time, vectors = read_wrdata(folder / f"{name}.txt", len(VECTORS))
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(
            f"{name}: the transient stopped at {time[-1] / NS:.1f} ns of {stop / NS:.1f} ns")
    return time, dict(zip(VECTORS, vectors))


def first_after(times, moment, what):
    later = times[times > moment]
    if not len(later):
        raise MeasurementError(f"no {what} after {moment / NS:.2f} ns")
    return float(later[0])


def clock_edges(settings):
    # We take the edge times from a short run of the same deck, one enable from the
    # DC state and EN held high for 800 ns. Every sweep cycle restarts from the same
    # parked state, so its edges fall at the same times after its own enable.
    vdd = settings["vdd"]
    release = START + EDGE_RUN
    corners = [(0, 0), (START, 0), (START + RAMP, 1), (release, 1), (release + RAMP, 0)]
    time, wave = simulate("edges", corners, release + 100 * NS, settings)

    rises = crossings(time, wave["clk"], vdd / 2, "rise")
    falls = crossings(time, wave["clk"], vdd / 2, "fall")
    n1_falls = crossings(time, wave["n1"], vdd / 2, "fall")
    enable_falls = crossings(time, wave["enable"], vdd / 2, "fall")
    rises = rises[rises < release]
    if len(rises) < 3:
        raise MeasurementError(f"{len(rises)} CLK rises in the edge run, at least 3 are needed")
    if len(enable_falls) != 1:
        raise MeasurementError(f"{len(enable_falls)} EN falls in the edge run, 1 was expected")

    # The second period is stepped, because the first runs a few ns long while
    # the ring leaves its parked state.
    edges = {"first_rise": rises[0] - START, "rise": rises[1] - START}
    fall = first_after(falls, rises[1], "CLK fall")
    close = first_after(n1_falls, fall, "n1 fall")
    edges["fall"] = fall - START
    edges["close"] = close - START
    edges["period"] = first_after(rises, close, "CLK rise") - rises[1]
    edges["driver_fall"] = enable_falls[0] - release
    return edges


def phases(edges):
    # coarse grid, in whole picoseconds after the second CLK rise
    picoseconds = {round(phase / 1e-12) for phase in np.arange(0, edges["period"], COARSE)}

    # The latch closes on the n1 fall one stage before CLK rises, so that edge gets
    # a fine window as well as the two CLK edges.
    offsets = np.arange(-round(WINDOW / FINE), round(WINDOW / FINE) + 1) * FINE
    for centre in (0.0, edges["fall"] - edges["rise"], edges["close"] - edges["rise"]):
        picoseconds.update(round((centre + offset) / 1e-12) for offset in offsets)
    return [value * 1e-12 for value in sorted(picoseconds)]


def schedule(edges, steps):
    corners = [(0, 0)]
    cycles = []
    enable = START
    for phase in steps:
        release = enable + edges["rise"] + phase - edges["driver_fall"]
        corners += [(enable, 0), (enable + RAMP, 1), (release, 1), (release + RAMP, 0)]
        cycles.append({"enable": enable, "release": release, "phase": phase})
        enable = release + GAP
    return corners, cycles, enable


def between(times, low, high):
    return times[(times >= low) & (times < high)]


def level(time, voltage, moment):
    return float(np.interp(moment, time, voltage))


def judge(time, wave, cycles, edges, vdd):
    # pulses and enables
    pulses = high_pulses(time, wave["clk"], vdd / 2)
    if not len(pulses):
        raise MeasurementError("no complete CLK high pulse in the sweep")

    enable_falls = crossings(time, wave["enable"], vdd / 2, "fall")
    if len(enable_falls) != len(cycles):
        raise MeasurementError(f"{len(enable_falls)} EN falls for {len(cycles)} cycles")

    # full-swing edges, rising first
    if wave["clk"][0] > RAIL * vdd:
        raise MeasurementError("CLK does not start low")
    swings = full_swing_edges(time, wave["clk"], vdd)
    clock_rises, clock_falls = swings[0::2], swings[1::2]
    mid_rises = crossings(time, wave["clk"], vdd / 2, "rise")
    changes = np.sort(np.concatenate([crossings(time, wave["q"], vdd / 2, edge)
                                      for edge in ("rise", "fall")]))
    q_swings = full_swing_edges(time, wave["q"], vdd)

    # cycles
    toggle_faults = []
    park_faults = []
    restart_errors = []
    clean = True
    for index, cycle in enumerate(cycles):
        begin = cycle["enable"]
        end = cycles[index + 1]["enable"] if index + 1 < len(cycles) else time[-1]

        # ring restart against the edge run
        start_up = first_after(mid_rises, begin, "CLK rise") - begin
        if clean:
            restart_errors.append(start_up - edges["first_rise"])

        # Each stretch between full CLK falls holds one full rise and must hold
        # exactly one Q change. Splitting at the falls keeps a Q change that leads
        # the CLK mid-rail crossing with its own rise.
        rises = between(clock_rises, begin, end)
        bounds = np.concatenate(([begin], between(clock_falls, begin, end), [end]))
        toggled = len(between(q_swings, begin, end)) == len(rises)
        for low, high in zip(bounds[:-1], bounds[1:]):
            if len(between(changes, low, high)) != len(between(rises, low, high)):
                toggled = False
        cycle["rises"] = len(rises)
        cycle["changes"] = len(between(changes, begin, end))

        # parked ring after EN falls
        moment = enable_falls[index] + CHECK
        if moment >= end:
            raise MeasurementError(f"cycle {index} ends before its park check")
        parked = (level(time, wave["clk"], moment) < RAIL * vdd
                  and level(time, wave["n1"], moment) > (1 - RAIL) * vdd
                  and level(time, wave["n2"], moment) < RAIL * vdd)

        if not toggled:
            toggle_faults.append(index)
        if not parked:
            park_faults.append(index)
        clean = toggled and parked

    # restart check
    spread = max(abs(error) for error in restart_errors)
    if spread > RESTART_TOLERANCE:
        raise MeasurementError(
            f"the ring restarts up to {spread / NS:.3f} ns away from the edge run, "
            f"more than {RESTART_TOLERANCE / NS:.3f} ns")
    return pulses, toggle_faults, park_faults, spread


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    settings = {
        "folder": folder,
        "header": environment("SIGNOFF_HEADER"),
        "netlist": netlist,
        "kit": str(points.bench_cells(folder)),
        "vdd": float(environment("SIGNOFF_VDD")),
    }
    vdd = settings["vdd"]

    # edge run, then the sweep
    edges = clock_edges(settings)
    steps = phases(edges)
    corners, cycles, stop = schedule(edges, steps)
    time, wave = simulate("sweep", corners, stop, settings)
    pulses, toggle_faults, park_faults, spread = judge(time, wave, cycles, edges, vdd)

    # notes
    shortest = int(np.argmin(pulses))
    print(f"period {edges['period'] / NS:.2f} ns, rise {edges['rise'] / NS:.2f} ns, "
          f"fall {edges['fall'] / NS:.2f} ns, n1 fall {edges['close'] / NS:.2f} ns after enable",
          file=sys.stderr)
    print(f"{len(cycles)} cycles in {stop / NS / 1000:.2f} us, restart spread "
          f"{spread / 1e-12:.1f} ps, shortest pulse {pulses[shortest] / NS:.3f} ns", file=sys.stderr)
    for index in sorted(set(toggle_faults + park_faults)):
        cycle = cycles[index]
        print(f"cycle {index}: phase {cycle['phase'] / NS:.2f} ns, {cycle['rises']} full CLK rises, "
              f"{cycle['changes']} Q changes, "
              f"{'not parked' if index in park_faults else 'parked'}", file=sys.stderr)

    # figures
    print(f"shortest_pulse_ns = {pulses[shortest] / NS:.4f}")
    print(f"toggle_errors = {len(toggle_faults) + len(park_faults)}")
    print(f"disable_cycles = {len(cycles)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"disable: {error}", file=sys.stderr)
        sys.exit(1)
