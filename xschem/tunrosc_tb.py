"""Netlist the xschem function testbench, run it in ngspice at tt and measure CLK."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tunrosc.measure import MeasurementError, frequency, read_wrdata
from tunrosc.xschem import XschemError, check_schematic

VDD = 1.8
RATIO_MIN = 1.98
RATIO_MAX = 2.02

# The combined models need the kit's compatibility mode, which ngspice takes only
# from its start-up file.
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                   r"could not find include file|unknown subckt", re.I)


def simulate(folder, netlist):
    (folder / ".spiceinit").write_text(SPICEINIT)
    waves = folder / "tunrosc_tb.txt"
    waves.unlink(missing_ok=True)
    log = folder / "ngspice.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=output,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed or not on PATH") from None
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if ERROR.search(line)]
    if result.returncode or errors:
        reason = errors[0][:120] if errors else f"exit status {result.returncode}"
        raise MeasurementError(f"ngspice failed: {reason} (see {log})")
    return waves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=ROOT / "build/xschem", type=Path)
    folder = parser.parse_args().folder.resolve()

    try:
        netlist = check_schematic(ROOT / "xschem/tunrosc_tb.sch", ROOT / "xschem/tunrosc.sym",
                                  ROOT / "ip/tunrosc.spice", "tunrosc", "xdut", folder)
        print(f"xschem netlist {netlist}: xdut pins follow the tunrosc port order")
        time, (clk, q) = read_wrdata(simulate(folder, netlist), 2)
        clock_hz = frequency(time, clk, VDD / 2, start=300e-9)
        divided_hz = frequency(time, q, VDD / 2, start=300e-9)
    except (XschemError, MeasurementError) as error:
        print(f"xschem: {error}", file=sys.stderr)
        return 1

    ratio = clock_hz / divided_hz
    print("tt, 1.8 V, 27 C, schematic (the ip/ netlists with their estimated wire loads)")
    print(f"freq_mhz = {clock_hz / 1e6:.5f}")
    print(f"divide_ratio = {ratio:.5f}")
    if not RATIO_MIN <= ratio <= RATIO_MAX:
        print(f"xschem: divide ratio {ratio:.5f} outside {RATIO_MIN} to {RATIO_MAX}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
