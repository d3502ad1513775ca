# Trim search in Icarus inside ngspice, clocked by the extracted oscillator

import resource
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import logic
import points
from points import environment
from tunrosc.cosim import WAVEFORMS, judge, level_at, read_control
from tunrosc.measure import MeasurementError, code_changes, crossings, read_wrdata

NS = 1e-9
US = 1e-6
SOURCES = ("tb/cosim/trim_cosim.sv", "rtl/trim_search.sv")

# A search at 7 MHz takes about 36 us, so the limit only catches a hang.
SEARCH_LIMIT = 50 * US
AFTER = 20 * NS

# Each hold is timed as a point of the trim bench: 150 ns to settle, then 550 ns.
SETTLE = 150 * NS
HOLD = 700 * NS

# solver
# With the 0.5 ns cap the frequencies come out about 0.07 % above those of the
# trim bench, which caps at 0.1 ns, for a third of the cost.
STEP = 0.1 * NS
MAX_STEP = 0.5 * NS
STOP = SEARCH_LIMIT + AFTER + 4 * HOLD


def compile_search(folder):
    program = folder / "trim_cosim.vvp"
    program.unlink(missing_ok=True)
    logic.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *SOURCES], folder / "iverilog.log")
    if not program.is_file():
        raise MeasurementError(f"iverilog wrote no {program.name}, see {folder / 'iverilog.log'}")
    return program


def simulate(folder, vdd):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    program = compile_search(folder)
    deck = Template((ROOT / "tb/cosim/trim_cosim.sp").read_text()).substitute(
        header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
        kit=points.bench_cells(folder), program=program, vdd=f"{vdd:g}", half=f"{vdd / 2:g}",
        hold=f"{HOLD:g}", search_limit=f"{SEARCH_LIMIT / NS:g}n", after=f"{AFTER:g}",
        step=f"{STEP / NS:g}n", stop=f"{STOP / NS:g}n", max_step=f"{MAX_STEP / NS:g}n",
        output="cosim.txt")
    log = points.ngspice(folder, "cosim", deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    search_end, holds = read_control(log)
    time, vectors = read_wrdata(folder / "cosim.txt", len(WAVEFORMS))
    if time[-1] < holds[-1][2] * (1 - 1e-9):
        raise MeasurementError(
            f"the waveform stops at {time[-1] / US:.3f} us, the last hold at {holds[-1][2] / US:.3f} us")
    return time, dict(zip(WAVEFORMS, vectors)), search_end, holds, cpu


def trials(time, wave, vdd, end):
    """Codes on the pins from the reset code to the end of the search, with their start times."""
    # The reset code reaches the pins within a few ns, so the record of code
    # changes starts after it.
    inside = (time >= 20 * NS) & (time <= end)
    moments = time[inside]
    pins = [wave[f"trim{bit}"][inside] for bit in reversed(range(5))]
    first = 0
    for pin in pins:
        first = 2 * first + level_at(moments, pin, moments[0], vdd)
    changes = code_changes(moments, pins, vdd, 2 * NS)
    return [(moments[0], first)] + [(moment, after) for moment, _, after, _ in changes]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    time, wave, search_end, holds, cpu = simulate(folder, vdd)
    figures = judge(time, wave, vdd, search_end, holds, SETTLE)

    # notes
    sequence = trials(time, wave, vdd, search_end)
    print(f"{time[-1] / US:.2f} us simulated in {cpu:.1f} CPU-s", file=sys.stderr)
    print("codes on TRIM: " + ", ".join(f"{code} from {moment / US:.2f} us"
                                        for moment, code in sequence), file=sys.stderr)
    if not figures["done"]:
        print(f"the search did not end within {SEARCH_LIMIT / US:g} us", file=sys.stderr)

    # figures
    code = figures["code"]
    frequencies = figures["frequencies"]
    print(f"code = {code}")
    print(f"done = {figures['done']}")
    print(f"error = {figures['error']}")
    if code - 1 in frequencies:
        print(f"f_code_minus_1_mhz = {frequencies[code - 1] / 1e6:.5f}")
    print(f"f_stored_mhz = {frequencies[code] / 1e6:.5f}")
    if code + 1 in frequencies:
        print(f"f_code_plus_1_mhz = {frequencies[code + 1] / 1e6:.5f}")
    print(f"stored_error_pct = {figures['stored_error_pct']:.4f}")
    print(f"extra_error_pct = {figures['extra_error_pct']:.4f}")
    if figures["done"]:
        print(f"search_us = {crossings(time, wave['done'], vdd / 2, 'rise')[0] / US:.3f}")
    print(f"transient_us = {time[-1] / US:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    points.main(main)
