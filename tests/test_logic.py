from pathlib import Path

import pytest

from tunrosc.logic import read_log
from tunrosc.measure import MeasurementError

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

