# Trim search testbench in Icarus, judged by its own failure count

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import points
from tunrosc.logic import read_log
from tunrosc.measure import MeasurementError

SOURCES = ("model/tunrosc.v", "tb/tb_trim_search.sv", "rtl/trim_search.sv")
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "trim_search.vvp"
    log = folder / "trim_search.log"
    program.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-Wall", "-o", str(program), *SOURCES], folder / "iverilog.log")
    run(["vvp", "-n", str(program)], log)
    failures, search_us = read_log(log)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    print(f"failures = {failures}")
    if search_us >= 0:
        print(f"search_us = {search_us:.1f}")
    print(f"icarus_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    points.main(main)
