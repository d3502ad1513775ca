import shutil
import subprocess
from pathlib import Path

import pytest

from tunrosc.logic import read_log
from tunrosc.measure import MeasurementError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def test_clean_log():
    assert read_log(CASES / "logic_clean.log") == (0, pytest.approx(135.63))


def test_failures_are_counted():
    assert read_log(CASES / "logic_two_failures.log") == (2, pytest.approx(135.63))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_log(tmp_path / "trim_search.log")


def test_log_without_final_line_fails():
    with pytest.raises(MeasurementError, match="not a failure count"):
        read_log(CASES / "logic_truncated.log")


def test_count_that_disagrees_with_its_fail_lines_fails():
    with pytest.raises(MeasurementError, match="FAIL lines"):
        read_log(CASES / "logic_garbled.log")


def test_empty_log_fails(tmp_path):
    log = tmp_path / "trim_search.log"
    log.write_text("\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_log(log)


# The testbench must stop with an error, not a count, when it cannot read the law.
@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    program = tmp_path_factory.mktemp("logic") / "trim_search.vvp"
    sources = ["tb/osc_model.sv", "tb/tb_trim_search.sv", "rtl/trim_search.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], cwd=ROOT, check=True)
    return program


@pytest.mark.parametrize("law", ["no_such_law.txt", "oscillator_law_garbled.txt"])
def test_unreadable_law_stops_the_testbench(testbench, law):
    result = subprocess.run(["vvp", "-n", str(testbench), f"+law={CASES / law}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout
