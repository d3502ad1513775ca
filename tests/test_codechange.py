from pathlib import Path

import numpy as np
import pytest

from tunrosc import measure
from tunrosc.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
NS = 1e-9


def clock_case(name, count=1):
    return measure.read_wrdata(CASES / name, count)


def steps(time, edges, start_level=0.0, edge=1 * NS):
    corners = [(time[0], start_level)]
    level = start_level
    for moment in edges:
        corners += [(moment - edge / 2, level), (moment + edge / 2, VDD - level)]
        level = VDD - level
    corners.append((time[-1], level))
    corner_time, corner_voltage = zip(*corners)
    return np.interp(time, corner_time, corner_voltage)


# shortest pulse

def test_shortest_pulse_of_clock_case():
    time, (clk, _) = clock_case("codechange_clock.txt", 2)
    width, start, level = measure.shortest_pulse(time, clk, VDD)
    assert width == pytest.approx(17.5 * NS, abs=0.01 * NS)
    assert start == pytest.approx(210 * NS, abs=0.01 * NS)
    assert level == "high"


@pytest.mark.parametrize("name, start", [("codechange_high_then_low.txt", 360 * NS),
                                         ("codechange_low_then_high.txt", 160 * NS)])
def test_shortest_pulse_picks_the_worst_in_either_order(name, start):
    time, (clk,) = clock_case(name)
    width, begin, level = measure.shortest_pulse(time, clk, VDD)
    assert width == pytest.approx(15 * NS, abs=0.01 * NS)
    assert begin == pytest.approx(start, abs=0.01 * NS)
    assert level == "low"


def test_shortest_pulse_skips_pulses_before_start():
    time, (clk,) = clock_case("codechange_high_then_low.txt")
    width, _, level = measure.shortest_pulse(time, clk, VDD, start=370 * NS)
    assert width == pytest.approx(35 * NS, abs=0.01 * NS)
    assert level == "high"


def test_runt_is_not_a_pulse():
    time = np.linspace(0, 300 * NS, 3001)
    clk = steps(time, [10 * NS, 60 * NS, 110 * NS, 160 * NS, 210 * NS, 260 * NS])
    clk[(time > 80 * NS) & (time < 90 * NS)] = 0.6 * VDD
    width, _, _ = measure.shortest_pulse(time, clk, VDD)
    assert width == pytest.approx(50 * NS, abs=0.05 * NS)


def test_flat_clock_raises():
    time = np.linspace(0, 300 * NS, 301)
    with pytest.raises(MeasurementError, match="no pulse"):
        measure.shortest_pulse(time, np.zeros_like(time), VDD)


@pytest.mark.parametrize("name", ["codechange_garbled.txt", "codechange_missing.txt"])
def test_missing_or_garbled_record_raises(name):
    with pytest.raises(MeasurementError):
        clock_case(name, 2)


def test_nan_in_clock_raises():
    time, (clk, _) = clock_case("codechange_clock.txt", 2)
    clk[5] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.shortest_pulse(time, clk, VDD)


# toggles

def test_clean_toggles():
    time, (clk, q) = clock_case("codechange_clock.txt", 2)
    assert measure.toggle_errors(time, clk, q, VDD) == 0


def test_missed_and_double_toggles_count():
    case_time, (case_clk, _) = clock_case("codechange_clock.txt", 2)
    time = np.linspace(0, case_time[-1], 60001)
    clk = np.interp(time, case_time, case_clk)
    missed = steps(time, [110.3 * NS, 210.3 * NS, 310.3 * NS, 410.3 * NS])
    assert measure.toggle_errors(time, clk, missed, VDD) == 1
    double = steps(time, [10.3 * NS, 110.3 * NS, 210.3 * NS, 215 * NS, 220 * NS,
                          310.3 * NS, 410.3 * NS, 510.3 * NS])
    assert measure.toggle_errors(time, clk, double, VDD) == 1


def test_toggles_need_two_falls():
    time = np.linspace(0, 100 * NS, 101)
    clk = steps(time, [10 * NS, 60 * NS])
    with pytest.raises(MeasurementError, match="full clock falls"):
        measure.toggle_errors(time, clk, np.zeros_like(time), VDD)


# code changes

def test_flip_from_15_to_16():
    time = np.linspace(0, 400 * NS, 4001)
    bits = [steps(time, [100.1 * NS, 300 * NS])]
    bits += [steps(time, [100 * NS + offset, 300 * NS], start_level=VDD)
             for offset in (0.0, 0.1 * NS, 0.2 * NS, 0.3 * NS)]
    changes = measure.code_changes(time, bits, VDD, 5 * NS)
    assert [change[1:] for change in changes] == [(15, 16, 5), (16, 15, 5)]
    assert changes[0][0] == pytest.approx(100.14 * NS, abs=0.01 * NS)


def test_bit_crossing_twice_in_a_change_raises():
    time = np.linspace(0, 400 * NS, 4001)
    bits = [steps(time, [100 * NS, 102 * NS]), steps(time, [101 * NS])]
    with pytest.raises(MeasurementError, match="twice"):
        measure.code_changes(time, bits, VDD, 5 * NS)


def test_change_cut_by_record_raises():
    time = np.linspace(0, 400 * NS, 4001)
    with pytest.raises(MeasurementError, match="cut"):
        measure.code_changes(time, [steps(time, [398 * NS])], VDD, 5 * NS)


# phases

def test_phases_after_rises():
    rises = np.array([0.0, 100.0, 200.0]) * NS
    phases = measure.phases_after(np.array([50.0, 100.0, 250.5]) * NS, rises)
    assert phases == pytest.approx(np.array([50.0, 0.0, 50.5]) * NS)


def test_moment_before_first_rise_raises():
    with pytest.raises(MeasurementError, match="first rise"):
        measure.phases_after([5 * NS], [10 * NS, 20 * NS])


def test_largest_gap_wraps_round_the_period():
    gap, after = measure.largest_gap([0.1, 0.3, 0.85], 1.0)
    assert gap == pytest.approx(0.55)
    assert after == pytest.approx(0.3)
    gap, after = measure.largest_gap([0.2, 0.4, 0.6], 1.0)
    assert gap == pytest.approx(0.6)
    assert after == pytest.approx(0.6)


@pytest.mark.parametrize("phases", [[], [0.5, 1.0], [-0.1, 0.5], [0.2, float("nan")]])
def test_bad_phases_raise(phases):
    with pytest.raises(MeasurementError):
        measure.largest_gap(phases, 1.0)
