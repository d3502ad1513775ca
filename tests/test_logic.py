from pathlib import Path

import pytest

from tunrosc.logic import read_failures, read_log, read_tracking_log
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



# tracking testbench

def test_clean_tracking_log():
    assert read_tracking_log(CASES / "tracking_clean.log") == (0, 56, 4)


def test_tracking_failures_are_counted():
    assert read_tracking_log(CASES / "tracking_two_failures.log") == (2, 56, 4)


def test_tracking_log_without_ramps_fails():
    with pytest.raises(MeasurementError, match="no ramp"):
        read_tracking_log(CASES / "tracking_no_ramp.log")


def test_tracking_log_without_worst_window_fails():
    with pytest.raises(MeasurementError, match="worst_window_counts"):
        read_tracking_log(CASES / "tracking_no_worst.log")


def test_search_log_is_not_a_tracking_log():
    with pytest.raises(MeasurementError, match="worst_window_counts"):
        read_tracking_log(CASES / "logic_clean.log")


# top-level testbench

def test_failures_alone_are_read():
    assert read_failures(CASES / "logic_clean.log") == 0
    assert read_failures(CASES / "logic_two_failures.log") == 2


def test_failures_of_a_cut_log_fail():
    with pytest.raises(MeasurementError, match="not a failure count"):
        read_failures(CASES / "logic_truncated.log")
