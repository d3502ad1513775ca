# Trim search, tracking and top-level testbenches in Icarus, judged by their own failure counts

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import points
from tunrosc.logic import read_failures, read_log, read_tracking_log
from tunrosc.measure import MeasurementError

SEARCH_SOURCES = ("model/tunrosc.v", "tb/tb_trim_search.sv", "rtl/trim_search.sv")
TRACKING_SOURCES = ("model/tunrosc.v", "tb/tb_tracking.sv", "rtl/trim_search.sv")
TOP_SOURCES = ("model/tunrosc.v", "tb/tb_tunrosc_cal.sv", "rtl/tunrosc_cal.sv", "rtl/trim_search.sv")
TIME_LIMIT = 600


def run(command, log):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{command[0]} ran past {TIME_LIMIT} s, see {log}") from None
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log}")


def simulate(folder, name, sources):
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    program.unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-I", "tb", "-o", str(program), *sources], folder / f"{name}_iverilog.log")
    run(["vvp", "-n", str(program)], log)
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    search_failures, search_us = read_log(simulate(folder, "trim_search", SEARCH_SOURCES))
    tracking_failures, worst, ramps = read_tracking_log(simulate(folder, "tracking", TRACKING_SOURCES))
    top_failures = read_failures(simulate(folder, "tunrosc_cal", TOP_SOURCES))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    print(f"failures = {search_failures + tracking_failures + top_failures}")
    print(f"search_failures = {search_failures}")
    print(f"tracking_failures = {tracking_failures}")
    print(f"top_failures = {top_failures}")
    if search_us >= 0:
        print(f"search_us = {search_us:.1f}")
    print(f"tracking_ramps = {ramps}")
    print(f"tracking_worst_counts = {worst}")
    print(f"icarus_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    points.main(main)
