import math
from pathlib import Path

import numpy as np
import pytest

from tunrosc import measure
from tunrosc.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
NS = 1e-9


# waveform builders

def random_grid(stop=1.2e-6, longest=0.9 * NS, seed=7):
    # Keep the longest step under half an edge, so a mid-rail crossing always
    # falls between two samples on the same ramp and interpolates exactly.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.02 * NS, longest, size=int(stop / (0.02 * NS)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


def piecewise(time, corners):
    corner_time, corner_voltage = zip(*corners)
    return np.interp(time, corner_time, corner_voltage)


def pulses(time, edges, edge=1 * NS):
    # edges holds (rise midpoint, width) pairs
    corners = [(-1.0, 0.0)]
    for rise, width in edges:
        fall = rise + width
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                    (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    return piecewise(time, corners + [(1.0, 0.0)])


def trapezoid(time, frequency, duty=50.0, delay=10 * NS, edge=2 * NS):
    period = 1 / frequency
    count = int(time[-1] / period) + 2
    edges = [(delay + k * period, duty / 100 * period) for k in range(count)]
    return pulses(time, edges, edge)


# crossings

def test_crossing_is_interpolated():
    time = [0.0, 1 * NS, 2 * NS]
    voltage = [0.0, 2.0, 0.0]
    assert measure.crossings(time, voltage, 0.5, "rise") == pytest.approx([0.25 * NS])
    assert measure.crossings(time, voltage, 0.5, "fall") == pytest.approx([1.75 * NS])


def test_sample_on_threshold_crosses_once():
    time = np.arange(6) * NS
    voltage = [0.0, 0.9, 0.9, 1.8, 0.9, 0.0]
    assert measure.crossings(time, voltage, 0.9, "rise") == pytest.approx([1 * NS])
    assert measure.crossings(time, voltage, 0.9, "fall") == pytest.approx([4 * NS])


def test_touching_threshold_is_no_crossing():
    time = np.arange(3) * NS
    assert len(measure.crossings(time, [0.0, 0.9, 0.0], 0.9, "rise")) == 0
    assert len(measure.crossings(time, [0.0, 0.9, 0.0], 0.9, "fall")) == 0


def test_unknown_edge_raises():
    with pytest.raises(MeasurementError, match="edge"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# frequency and duty cycle

@pytest.mark.parametrize("frequency", [5e6, 9.3e6, 10e6, 20e6])
def test_frequency_of_trapezoid(frequency):
    time = random_grid()
    voltage = trapezoid(time, frequency)
    assert measure.frequency(time, voltage, VDD / 2) == pytest.approx(frequency, rel=1e-4)


def test_frequency_ignores_crossings_before_start():
    time = random_grid()
    glitch = pulses(time, [(20 * NS, 5 * NS)])
    voltage = np.maximum(glitch, trapezoid(time, 10e6, delay=110 * NS))
    assert measure.frequency(time, voltage, VDD / 2) != pytest.approx(10e6, rel=1e-3)
    assert measure.frequency(time, voltage, VDD / 2, start=50 * NS) == pytest.approx(10e6, rel=1e-4)


@pytest.mark.parametrize("duty", [30.0, 70.0])
def test_duty_cycle_and_inverted(duty):
    time = random_grid()
    voltage = trapezoid(time, 9.3e6, duty)
    assert measure.duty_cycle(time, voltage, VDD / 2) == pytest.approx(duty, abs=0.01)
    assert measure.duty_cycle(time, VDD - voltage, VDD / 2) == pytest.approx(100 - duty, abs=0.01)


def test_sine_above_mid_rail():
    frequency = 9.3e6
    time = random_grid()
    voltage = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    threshold = 1.3
    duty = 100 * (0.5 - math.asin((threshold - 0.9) / 0.9) / math.pi)
    assert measure.frequency(time, voltage, threshold) == pytest.approx(frequency, rel=1e-4)
    assert measure.duty_cycle(time, voltage, threshold) == pytest.approx(duty, abs=0.01)


def test_one_and_a_half_periods_raise():
    time = np.linspace(0, 150 * NS, 3001)
    voltage = trapezoid(time, 10e6)
    with pytest.raises(MeasurementError, match="rising crossings"):
        measure.frequency(time, voltage, VDD / 2)
    with pytest.raises(MeasurementError, match="rising crossings"):
        measure.duty_cycle(time, voltage, VDD / 2)


def test_start_after_last_edges_raises():
    time = random_grid()
    voltage = trapezoid(time, 10e6)
    with pytest.raises(MeasurementError, match="rising crossings"):
        measure.frequency(time, voltage, VDD / 2, start=1.05e-6)


# full-swing edges

def test_partial_pulse_before_full_edges():
    time = random_grid(stop=600 * NS)
    voltage = piecewise(time, [(0, 0.0), (90 * NS, 0.0), (100 * NS, 0.6 * VDD), (110 * NS, 0.0),
                               (295 * NS, 0.0), (305 * NS, VDD), (495 * NS, VDD), (505 * NS, 0.0),
                               (580 * NS, 0.0), (600 * NS, 0.8 * VDD), (1.0, 0.8 * VDD)])
    expected = [300 * NS, 500 * NS]
    assert measure.full_swing_edges(time, voltage, VDD) == pytest.approx(expected)
    assert measure.full_swing_edges(time, VDD - voltage, VDD) == pytest.approx(expected)


def test_partial_pulse_after_full_edges():
    time = random_grid(stop=600 * NS)
    voltage = piecewise(time, [(0, 0.0), (195 * NS, 0.0), (205 * NS, VDD), (345 * NS, VDD),
                               (355 * NS, 0.0), (440 * NS, 0.0), (450 * NS, 0.6 * VDD),
                               (460 * NS, 0.0), (1.0, 0.0)])
    assert measure.full_swing_edges(time, voltage, VDD) == pytest.approx([200 * NS, 350 * NS])


def test_edge_time_skips_turned_back_partial():
    time = random_grid(stop=400 * NS)
    voltage = piecewise(time, [(0, 0.0), (95 * NS, 0.0), (100 * NS, 0.6 * VDD), (105 * NS, 0.3 * VDD),
                               (295 * NS, 0.3 * VDD), (305 * NS, VDD), (1.0, VDD)])
    expected = 295 * NS + 10 * NS * 0.2 / 0.7
    assert measure.full_swing_edges(time, voltage, VDD) == pytest.approx([expected])


# high pulses

@pytest.mark.parametrize("runt_first", [True, False])
def test_runt_pulse_is_shortest(runt_first):
    time = random_grid(stop=600 * NS, longest=0.4 * NS)
    wide = [(150 * NS, 50 * NS), (300 * NS, 50 * NS), (450 * NS, 50 * NS)]
    runt = (60 * NS, 2 * NS) if runt_first else (550 * NS, 2 * NS)
    edges = [runt] + wide if runt_first else wide + [runt]
    widths = measure.high_pulses(time, pulses(time, edges), VDD / 2)
    assert len(widths) == 4
    assert widths.min() == pytest.approx(2 * NS, rel=0.01)
    assert widths.max() == pytest.approx(50 * NS, rel=0.01)


def test_pulses_cut_by_record_are_dropped():
    time = random_grid(stop=400 * NS, longest=0.4 * NS)
    voltage = pulses(time, [(-30 * NS, 60 * NS), (100 * NS, 40 * NS), (380 * NS, 50 * NS)])
    assert measure.high_pulses(time, voltage, VDD / 2) == pytest.approx([40 * NS])


# input checks

MEASURES = {
    "crossings": lambda time, voltage: measure.crossings(time, voltage, 0.9, "rise"),
    "frequency": lambda time, voltage: measure.frequency(time, voltage, 0.9),
    "duty_cycle": lambda time, voltage: measure.duty_cycle(time, voltage, 0.9),
    "full_swing_edges": lambda time, voltage: measure.full_swing_edges(time, voltage, VDD),
    "high_pulses": lambda time, voltage: measure.high_pulses(time, voltage, 0.9),
}

GOOD_TIME = np.arange(5) * NS
BAD_INPUTS = {
    "empty": ([], [], "2 are needed"),
    "one point": ([0.0], [0.0], "2 are needed"),
    "length mismatch": (GOOD_TIME, [0.0, 1.8, 0.0, 1.8], "voltage has 4"),
    "voltage nan": (GOOD_TIME, [0.0, 1.8, np.nan, 1.8, 0.0], "voltage is not finite"),
    "time nan": ([0.0, NS, np.nan, 3 * NS, 4 * NS], [0.0] * 5, "time is not finite"),
    "time decreasing": ([0.0, NS, 3 * NS, 2 * NS, 4 * NS], [0.0] * 5, "strictly increasing"),
    "time repeated": ([0.0, NS, NS, 2 * NS, 4 * NS], [0.0] * 5, "strictly increasing"),
    "text": (GOOD_TIME, ["0", "1.8", "high", "0", "1.8"], "not a sequence of numbers"),
}


@pytest.mark.parametrize("name", MEASURES)
@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_waveform_raises(name, case):
    time, voltage, message = BAD_INPUTS[case]
    with pytest.raises(MeasurementError, match=message):
        MEASURES[name](time, voltage)


@pytest.mark.parametrize("threshold", [np.nan, math.inf, None])
def test_bad_threshold_raises(threshold):
    time = random_grid()
    with pytest.raises(MeasurementError, match="threshold"):
        measure.frequency(time, trapezoid(time, 10e6), threshold)


# ngspice wrdata files

def test_read_paired_layout():
    time, (out, outb) = measure.read_wrdata(CASES / "wrdata_paired.txt", 2)
    assert len(time) == 29
    assert np.all(np.diff(time) > 0)
    assert outb == pytest.approx(VDD - out)
    assert measure.frequency(time, out, VDD / 2) == pytest.approx(10e6, rel=1e-9)
    assert measure.duty_cycle(time, out, VDD / 2) == pytest.approx(50.0, abs=1e-6)


def test_read_single_scale_layout():
    time, (out, outb) = measure.read_wrdata(CASES / "wrdata_single.txt", 2)
    assert len(time) == 29
    assert measure.frequency(time, out, VDD / 2) == pytest.approx(8e6, rel=1e-9)
    assert measure.duty_cycle(time, out, VDD / 2) == pytest.approx(30.0, abs=1e-6)
    assert measure.duty_cycle(time, outb, VDD / 2) == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("name, count, message", [
    ("wrdata_text_line.txt", 2, ":4: not a row of numbers"),
    ("wrdata_truncated.txt", 2, ":6: 2 columns"),
    ("wrdata_nan.txt", 2, ":3: value not finite"),
    ("wrdata_time_backwards.txt", 2, ":3: time goes backwards"),
    ("wrdata_time_columns_differ.txt", 2, ":3: time columns disagree"),
    ("wrdata_repeat_conflict.txt", 2, ":3: repeated time point"),
    ("wrdata_empty.txt", 2, "no data"),
    ("wrdata_paired.txt", 1, "4 columns"),
    ("wrdata_single.txt", 4, "3 columns"),
    ("absent.txt", 2, "missing"),
])
def test_bad_wrdata_raises(name, count, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / name, count)


# period average

@pytest.mark.parametrize("duty", [25.0, 60.0])
def test_period_average_of_pulse_train(duty):
    # A current of 5 uA during the high phase only averages to duty times 5 uA.
    time = random_grid()
    clock = trapezoid(time, 10e6, duty=duty)
    current = 5e-6 * clock / VDD
    average = measure.period_average(time, current, clock, VDD / 2, start=100 * NS)
    assert average == pytest.approx(duty / 100 * 5e-6, rel=2e-3)
    assert average != pytest.approx((100 - duty) / 100 * 5e-6, rel=0.05)


def test_period_average_skips_start_up_spike():
    time = random_grid()
    clock = trapezoid(time, 10e6)
    current = np.where(time < 150 * NS, 1e-3, 2e-6)
    average = measure.period_average(time, current, clock, VDD / 2, start=200 * NS)
    assert average == pytest.approx(2e-6, rel=1e-9)


def test_period_average_needs_two_periods():
    time = random_grid(stop=160 * NS)
    clock = trapezoid(time, 10e6)
    with pytest.raises(MeasurementError):
        measure.period_average(time, np.ones_like(time), clock, VDD / 2)


def test_period_average_rejects_length_mismatch():
    time = random_grid()
    clock = trapezoid(time, 10e6)
    with pytest.raises(MeasurementError):
        measure.period_average(time, np.ones(len(time) - 1), clock, VDD / 2)


# values printed by ngspice

def test_printed_values_are_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(xdut.stage1_in) = 7.370000e-01\nline_current = -1.25e-06\n")
    values = measure.read_printed(path, ["line_current", "v(xdut.stage1_in)"])
    assert values == {"v(xdut.stage1_in)": 0.737, "line_current": -1.25e-06}


def test_printed_value_missing_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("line_current = -1.25e-06\n")
    with pytest.raises(measure.MeasurementError, match="lacks v\\(xdut.n1\\)"):
        measure.read_printed(path, ["line_current", "v(xdut.n1)"])


def test_printed_value_garbled_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("line_current = 1.2.5e-06\n")
    with pytest.raises(measure.MeasurementError, match="not a number"):
        measure.read_printed(path, ["line_current"])


def test_printed_value_not_finite_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("line_current = nan\n")
    with pytest.raises(measure.MeasurementError, match="finite"):
        measure.read_printed(path, ["line_current"])


def test_printed_file_missing_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="was not written"):
        measure.read_printed(tmp_path / "op.txt", ["line_current"])
