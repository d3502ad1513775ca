import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tunrosc import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "liberty_run"


def make(tmp_path, run=RUN, clock=CASES / "liberty_osc_clock.tcl"):
    output = tmp_path / "tunrosc_slow.lib"
    liberty.build(run, "ss_cold", CASES / "liberty_tunrosc.lef", CASES / "liberty_kit.lib", clock, output)
    return output.read_text()


def pin_attribute(text, pin, attribute):
    block = re.search(rf"pin \({pin}\) \{{(.*?)\}}", text, re.S)
    assert block is not None, f"no pin {pin}"
    value = re.search(rf"^\s*{attribute} : (\S+) ;", block.group(1), re.M)
    assert value is not None, f"no {attribute} on {pin}"
    return float(value.group(1))


def cell_attribute(text, attribute):
    value = re.search(rf"^    {attribute} : (\S+) ;", text, re.M)
    assert value is not None, f"no {attribute}"
    return float(value.group(1))


def replaced(tmp_path, bench, name, case):
    """A copy of the recorded run with one of its files taken from a case."""
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copy(CASES / case, run / "spec" / bench / "ss_cold" / name)
    return run


def test_known_figures_give_known_view(tmp_path):
    text = make(tmp_path)

    # pF from fF, and leakage in nW from 2.28855e-4 uA at 1.62 V
    assert pin_attribute(text, "EN", "capacitance") == pytest.approx(4.2481327e-3, rel=1e-5)
    assert pin_attribute(text, "TRIM4", "capacitance") == pytest.approx(11.850623e-3, rel=1e-5)
    assert pin_attribute(text, "TRIM0", "capacitance") == pytest.approx(11.641420e-3, rel=1e-5)
    assert cell_attribute(text, "cell_leakage_power") == pytest.approx(0.370745, rel=1e-5)

    # one dfxbp_1 clock pin of this kit corner and 10 fF, area from the LEF's SIZE
    assert pin_attribute(text, "CLK", "max_capacitance") == pytest.approx(0.011517, rel=1e-6)
    assert cell_attribute(text, "area") == pytest.approx(118.48 * 84.775, rel=1e-6)
    assert "declared clock period 71.4 ns" in text
    assert "voltage_map (VDD, 1.62) ;" in text
    assert "temperature : -40 ;" in text
    assert "pincap at ss_cold (ss, 1.62 V, -40 C, res high, cap high)" in text
    assert "sky130_fd_sc_hd__ss_n40C_1v60" in text
    assert "timing" not in text.split("*/", 1)[1]


def test_kit_capacitance_is_the_named_pin_own():
    # the file holds another cell's CLK first and rise and fall values after the pin's own
    library, capacitance = liberty.kit_pin_capacitance((CASES / "liberty_kit.lib").read_text())
    assert library == "sky130_fd_sc_hd__ss_n40C_1v60"
    assert capacitance == pytest.approx(0.001517)


@pytest.mark.parametrize("case, message", [
    ("liberty_pincap_missing.log", "no cap_trim0_ff printed"),
    ("liberty_pincap_garbled.log", "cap_en_ff is not a number"),
    ("liberty_pincap_negative.log", "must be positive"),
])
def test_bad_pincap_log_fails(tmp_path, case, message):
    run = replaced(tmp_path, "pincap", "run.log", case)
    with pytest.raises(liberty.ViewError, match=message):
        make(tmp_path, run)


def test_schematic_run_fails(tmp_path):
    run = replaced(tmp_path, "standby", "cells.spice", "liberty_schematic_cells.spice")
    with pytest.raises(liberty.ViewError, match="not the extracted layout"):
        make(tmp_path, run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(liberty.ViewError, match="no deck of pincap"):
        make(tmp_path, tmp_path / "nothing")


def test_missing_period_file_fails(tmp_path):
    with pytest.raises(liberty.ViewError, match="no clock period file"):
        make(tmp_path, clock=tmp_path / "osc_clock.tcl")


def test_garbled_period_fails(tmp_path):
    with pytest.raises(liberty.ViewError, match="osc_clk_period is not a number"):
        make(tmp_path, clock=CASES / "liberty_osc_clock_garbled.tcl")


def test_command_reports_an_error(tmp_path, capsys):
    status = liberty.main(["--run", str(tmp_path), "--corner", "ss_cold", "--lef", str(CASES / "liberty_tunrosc.lef"),
                           "--kit-liberty", str(CASES / "liberty_kit.lib"), "--clock", str(CASES / "liberty_osc_clock.tcl"),
                           "--output", str(tmp_path / "out.lib")])
    assert status == 1
    assert "liberty: " in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


# the views that make views built

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_built_view_reads_cleanly(tmp_path, corner):
    view = ROOT / "build" / "views" / f"tunrosc_{corner}.lib"
    assert view.is_file(), f"{view} is missing, run make views"

    yosys = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {view}"], capture_output=True, text=True,
                           env={**os.environ, "TMPDIR": "/tmp"}, cwd=tmp_path)
    said = yosys.stdout + yosys.stderr
    assert yosys.returncode == 0, said
    assert not re.search(r"warning|error", said, re.I), said

    script = tmp_path / "link.tcl"
    script.write_text(f"read_liberty {view}\n"
                      f"read_verilog {CASES / 'liberty_tunrosc_inst.v'}\n"
                      "link_design liberty_top\n"
                      'puts "linked [llength [get_cells *]] instance"\n')
    sta = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                         text=True, cwd=tmp_path)
    said = sta.stdout + sta.stderr
    assert sta.returncode == 0, said
    assert not re.search(r"warning|error", said, re.I), said
    assert "linked 1 instance" in said
