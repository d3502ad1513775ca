from pathlib import Path

import numpy as np
import pytest

from tunrosc.cosim import held_code, judge, level_at, nearest_excess, read_control
from tunrosc.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
NS = 1e-9
US = 1e-6
SETTLE = 150 * NS


def control(name):
    return read_control((CASES / name).read_text())


# control loop report

def test_control_log():
    search_end, holds = control("cosim_control.log")
    assert search_end == pytest.approx(23.666641234567 * US, rel=1e-12)
    assert [code for code, _, _ in holds] == [12, 11, 13]
    assert holds[1][1] == pytest.approx(24.366641234567 * US, rel=1e-12)
    assert holds[2][2] == pytest.approx(25.76665 * US, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("cosim_control_garbled.log", "garbled"),
    ("cosim_control_no_end.log", "no search end"),
    ("cosim_control_swapped.log", "was expected"),
    ("cosim_control_truncated.log", "was expected"),
])
def test_broken_control_log_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        control(name)


def test_control_log_without_holds_fails():
    with pytest.raises(MeasurementError, match="no hold"):
        read_control("cosim_search_end = 2.4e-05\n")


def test_hold_code_out_of_range_fails():
    text = ("cosim_search_end = 1e-05\ncosim_hold_code = 32\n"
            "cosim_hold_begin = 1e-05\ncosim_hold_end = 1.07e-05\n")
    with pytest.raises(MeasurementError, match="not a trim code"):
        read_control(text)


def test_holds_out_of_time_order_fail():
    text = ("cosim_search_end = 1e-05\n"
            "cosim_hold_code = 5\ncosim_hold_begin = 1e-05\ncosim_hold_end = 1.07e-05\n"
            "cosim_hold_code = 4\ncosim_hold_begin = 1.06e-05\ncosim_hold_end = 1.14e-05\n")
    with pytest.raises(MeasurementError, match="before the one ahead"):
        read_control(text)


# rule of the nearest code

def test_nearest_stored_code_passes_by_its_margin():
    frequencies = {11: 10.20e6, 12: 10.02e6, 13: 9.85e6}
    stored_error, excess = nearest_excess(frequencies, 12)
    assert stored_error == pytest.approx(0.2)
    assert excess == pytest.approx(-0.8)


@pytest.mark.parametrize("frequencies, stored", [
    ({11: 10.16e6, 12: 9.97e6, 13: 9.80e6}, 11),
    ({13: 10.20e6, 12: 10.03e6, 11: 9.84e6}, 13),
])
def test_nearer_neighbour_either_side_fails_the_rule(frequencies, stored):
    # 1.6 % against 0.3 % on the other code, in both orders
    stored_error, excess = nearest_excess(frequencies, stored)
    assert stored_error == pytest.approx(1.6 if stored == 11 else 2.0)
    assert excess == pytest.approx(0.6 if stored == 11 else 1.0)


def test_stored_code_within_tolerance_passes_when_not_nearest():
    stored_error, excess = nearest_excess({4: 10.08e6, 5: 9.99e6}, 4)
    assert stored_error == pytest.approx(0.8)
    assert excess == pytest.approx(-0.2)


def test_end_code_with_one_neighbour():
    stored_error, excess = nearest_excess({31: 10.5e6, 30: 10.7e6}, 31)
    assert stored_error == pytest.approx(5.0)
    assert excess == pytest.approx(0.0)


@pytest.mark.parametrize("frequencies, stored, message", [
    ({11: 10.2e6, 13: 9.8e6}, 12, "was not measured"),
    ({12: 10.0e6}, 12, "no neighbour"),
    ({11: 10.2e6, 12: -10.0e6}, 12, "not a positive number"),
    ({11: 10.2e6, 12: float("nan")}, 12, "not a positive number"),
])
def test_bad_frequencies_fail(frequencies, stored, message):
    with pytest.raises(MeasurementError, match=message):
        nearest_excess(frequencies, stored)


# levels and codes

def bus(time, changes):
    """Bits of a 5-bit bus, MSB first, holding each (moment, code) from its moment on."""
    codes = np.zeros(len(time), dtype=int)
    for moment, code in changes:
        codes[time >= moment] = code
    return [VDD * ((codes >> bit) & 1) for bit in reversed(range(5))]


def test_held_code_reads_msb_first():
    time = np.linspace(0, 1 * US, 1001)
    assert held_code(time, bus(time, [(0, 22)]), 0.1 * US, 0.9 * US, VDD) == 22


def test_held_code_fails_when_a_bit_moves():
    time = np.linspace(0, 1 * US, 1001)
    with pytest.raises(MeasurementError, match="bit 0 leaves its rail"):
        held_code(time, bus(time, [(0, 22), (0.5 * US, 23)]), 0.1 * US, 0.9 * US, VDD)


def test_held_code_outside_the_record_fails():
    time = np.linspace(0, 1 * US, 1001)
    with pytest.raises(MeasurementError, match="not inside the record"):
        held_code(time, bus(time, [(0, 22)]), 0.5 * US, 1.1 * US, VDD)


def test_level_between_the_rails_fails():
    time = np.array([0.0, 1 * US])
    with pytest.raises(MeasurementError, match="between the rails"):
        level_at(time, np.array([0.0, VDD]), 0.5 * US, VDD)


# whole run

def run(stored, periods, order=None, done=1, failed=0):
    """Waveforms of a search that ends at 2 us on the stored code, then holds of 700 ns."""
    search_end = 2 * US
    codes = order or [stored] + [code for code in (stored - 1, stored + 1) if 0 <= code < 32]
    holds = []
    begin = search_end
    for code in codes:
        holds.append((code, begin, begin + 700 * NS))
        begin += 700 * NS
    time = np.arange(0, begin + 1 * NS, 0.25 * NS)

    # CLK as a raised cosine, its period set by the code on the pins
    period = np.full(len(time), periods[stored])
    changes = [(0, stored)]
    for code, begin, _ in holds[1:]:
        period[time >= begin] = periods[code]
        changes.append((begin + 1 * NS, code))
    phase = np.concatenate(([0.0], np.cumsum(np.diff(time) / period[1:])))
    wave = {"clk": VDD / 2 * (1 - np.cos(2 * np.pi * phase))}
    for bit, pin in zip(reversed(range(5)), bus(time, changes)):
        wave[f"trim{bit}"] = pin
    flags = {"done": done, "failed": failed, "busy": 0}
    for name, level in flags.items():
        wave[name] = np.where(time >= 1.9 * US, VDD * level, 0.0)
    return time, wave, search_end, holds


def test_run_known_answer():
    periods = {11: 98 * NS, 12: 99.8 * NS, 13: 101.6 * NS}
    figures = judge(*run_args(12, periods))
    assert figures["code"] == 12
    assert (figures["done"], figures["error"], figures["busy"]) == (1, 0, 0)
    for code, period in periods.items():
        assert figures["frequencies"][code] == pytest.approx(1 / period, rel=1e-4)
    assert figures["stored_error_pct"] == pytest.approx(0.2004, abs=0.01)
    assert figures["extra_error_pct"] == pytest.approx(0.2004 - 1, abs=0.01)


def run_args(stored, periods, **options):
    time, wave, search_end, holds = run(stored, periods, **options)
    return time, wave, VDD, search_end, holds, SETTLE


def test_run_with_nearer_neighbour_is_positive():
    periods = {11: 100.5 * NS, 12: 102.3 * NS, 13: 104.1 * NS}
    figures = judge(*run_args(12, periods))
    assert figures["extra_error_pct"] == pytest.approx(2.248 - 1, abs=0.01)


def test_run_at_end_code_holds_one_neighbour():
    periods = {30: 98 * NS, 31: 99.9 * NS}
    figures = judge(*run_args(31, periods))
    assert sorted(figures["frequencies"]) == [30, 31]


def test_run_reports_a_timeout():
    periods = {15: 98 * NS, 16: 99.8 * NS, 17: 101.6 * NS}
    figures = judge(*run_args(16, periods, done=1, failed=1))
    assert (figures["done"], figures["error"]) == (1, 1)


def test_holds_in_another_order_fail():
    periods = {11: 98 * NS, 12: 99.8 * NS, 13: 101.6 * NS}
    with pytest.raises(MeasurementError, match="expected after code 12"):
        judge(*run_args(12, periods, order=[12, 13, 11]))


def test_missing_vector_fails():
    periods = {11: 98 * NS, 12: 99.8 * NS, 13: 101.6 * NS}
    time, wave, vdd, search_end, holds, settle = run_args(12, periods)
    del wave["failed"]
    with pytest.raises(MeasurementError, match="no failed waveform"):
        judge(time, wave, vdd, search_end, holds, settle)
