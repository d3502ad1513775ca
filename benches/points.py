"""Runs one ngspice process over a list of trim codes, supplies and temperatures."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tunrosc.measure import MeasurementError, frequency, read_wrdata
from tunrosc.trim import bits

TRANSISTORS = "xdut vdd 0 enable trim4 trim3 trim2 trim1 trim0 clk tunrosc"

FIXTURE = """\
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

* supplies
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* enable and trim drivers
venable_src enable_src 0 pwl(0 0 20n 0 21n {vdd})
xenable_drv enable_src 0 0 vdrv vdrv enable sky130_fd_sc_hd__buf_1
vcode4 code4 0 {vdd*bit4}
vcode3 code3 0 {vdd*bit3}
vcode2 code2 0 {vdd*bit2}
vcode1 code1 0 {vdd*bit1}
vcode0 code0 0 {vdd*bit0}
xtrim4_drv code4 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_1
xtrim3_drv code3 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_1
xtrim2_drv code2 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_1
xtrim1_drv code1 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_1
xtrim0_drv code0 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_1

* oscillator
{dut}

* toggle flip-flop load and clock wire
xload clk q_n 0 0 vdd vdd q q_n sky130_fd_sc_hd__dfxbp_1
cclk_wire clk 0 10f
"""

BENCH_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dfxbp_1")

# Only the first period after enable runs long, so counting from 150 ns is settled.
# The 550 ns left hold three whole periods down to 5.5 MHz, and the frequency
# stays within 0.01 % of a 1.2 us run.
SETTLE = 150e-9
STOP = "700n"
ERROR_LINE = re.compile(r"error|aborted", re.IGNORECASE)


def corner():
    return float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))


def environment(name):
    if not os.environ.get(name):
        raise MeasurementError(f"{name} is not set")
    return os.environ[name]


def bench_cells(folder):
    """Copies the kit cells that only the fixture uses into the run folder."""
    library = Path(environment("PDK_ROOT"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not library.is_file():
        raise MeasurementError(f"{library}: missing")
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text().lower()
    text = library.read_text()
    found = []
    for cell in BENCH_CELLS:
        if f".subckt {cell} " in netlist:
            continue
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
        if match is None:
            raise MeasurementError(f"{cell} is not in {library}")
        found.append(match.group(0))
    path = folder / "bench_cells.spice"
    path.write_text("\n".join(found) + "\n")
    return path


def ngspice(folder, name, deck):
    """Runs name.sp in folder; an exit code or an error line in the log raises."""
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise MeasurementError(f"{log}: {line.strip()}")
    return text


def run(points, name, dut=TRANSISTORS, max_step=""):
    """Frequency in Hz at each (code, vdd, temp) point, all in one ngspice process."""
    folder = Path(environment("SIGNOFF_DIR"))
    lines = [f"* tunrosc {name}: frequency at {len(points)} points",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}", f".include {bench_cells(folder)}",
             FIXTURE.replace("{dut}", dut), ".control"]
    for index, (code, vdd, temp) in enumerate(points):
        lines += [f"alterparam bit{bit}={value}" for bit, value in bits(code).items()]
        # reset brings back the header's .temp, so the temperature is set after it
        lines += [f"alterparam vdd={vdd}", "reset", f"option temp={temp}",
                  f"tran 0.1n {STOP} 0 {max_step}".rstrip(), f"wrdata {name}_{index}.txt v(clk)",
                  "destroy all", ""]
    lines += [".endc", ".end", ""]
    ngspice(folder, name, "\n".join(lines))

    frequencies = []
    for index, (code, vdd, temp) in enumerate(points):
        time, (clk,) = read_wrdata(folder / f"{name}_{index}.txt", 1)
        frequencies.append(frequency(time, clk, vdd / 2, start=SETTLE))
    return frequencies


def main(body):
    try:
        body()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
