import math
from pathlib import Path

import numpy as np
import pytest

from tunrosc import jitter_transient as jt
from tunrosc.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
NS = 1e-9
PS = 1e-12
PERIOD = 104.86 * NS


# clock builder

def clock(rises, falls, edge=0.5 * NS, step=0.1 * NS):
    # Ramps of 0.5 ns on a 0.1 ns grid put both samples around mid-rail on the
    # same ramp, so the interpolated crossings are exact.
    corners = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    stop = falls[-1] + PERIOD / 2
    corner_time, corner_voltage = zip(*(corners + [(stop, 0.0)]))
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corner_time, corner_voltage)


def jittered(count, period_sigma=0.0, edge_sigma=0.0, fall_sigma=0.0, seed=5):
    rng = np.random.default_rng(seed)
    rises = 100 * NS + np.concatenate(([0.0], np.cumsum(PERIOD + period_sigma * rng.standard_normal(count))))
    rises = rises + edge_sigma * rng.standard_normal(len(rises))
    falls = rises + PERIOD / 2 + fall_sigma * rng.standard_normal(len(rises))
    return clock(rises, falls)


# period jitter

def test_known_period_jitter_comes_back():
    count, sigma = 400, 30 * PS
    time, voltage = jittered(count, period_sigma=sigma)
    result = jt.period_jitter(time, voltage, VDD / 2, 50 * NS)
    assert result.count == count
    assert result.period == pytest.approx(PERIOD, abs=5 * PS)
    assert result.error == pytest.approx(sigma / math.sqrt(2 * count), rel=0.1)
    # three standard errors are 11 %, so a factor of 2 or of sqrt(2) cannot pass
    assert abs(result.rms - sigma) < 3 * result.error


def test_edge_jitter_doubles_into_period_jitter():
    count, sigma = 400, 20 * PS
    time, voltage = jittered(count, edge_sigma=sigma, seed=6)
    result = jt.period_jitter(time, voltage, VDD / 2, 50 * NS)
    assert abs(result.rms - math.sqrt(2) * sigma) < 3 * result.error


def test_periods_come_from_rising_edges():
    time, voltage = jittered(250, fall_sigma=40 * PS, seed=7)
    assert jt.period_jitter(time, voltage, VDD / 2, 50 * NS).rms < 0.01 * PS
    time, voltage = jittered(250, period_sigma=40 * PS, seed=7)
    assert jt.period_jitter(time, voltage, VDD / 2, 50 * NS).rms > 30 * PS


def test_start_leaves_out_the_first_period():
    rises = 100 * NS + PERIOD * np.arange(260.0)
    rises[1:] += 5 * NS
    time, voltage = clock(rises, rises + PERIOD / 2)
    assert jt.period_jitter(time, voltage, VDD / 2, 150 * NS).rms < 0.01 * PS
    assert jt.period_jitter(time, voltage, VDD / 2, 50 * NS).rms > 100 * PS


def test_needs_200_periods():
    time, voltage = jittered(200, period_sigma=30 * PS)
    assert jt.period_jitter(time, voltage, VDD / 2, 50 * NS).count == 200
    time, voltage = jittered(199, period_sigma=30 * PS)
    with pytest.raises(MeasurementError, match="199 whole periods"):
        jt.period_jitter(time, voltage, VDD / 2, 50 * NS)
    with pytest.raises(MeasurementError, match="whole periods"):
        jt.period_jitter(time, voltage, VDD / 2, 15 * 1e-6)


def test_lost_or_extra_edge_fails():
    rises = 100 * NS + PERIOD * np.arange(260.0)
    lost = np.delete(rises, 120)
    time, voltage = clock(lost, lost + PERIOD / 2)
    with pytest.raises(MeasurementError, match="lost or extra"):
        jt.period_jitter(time, voltage, VDD / 2, 50 * NS)
    time, voltage = jittered(260)
    glitch = (time > rises[100] + 70 * NS) & (time < rises[100] + 72 * NS)
    voltage[glitch] = VDD
    with pytest.raises(MeasurementError, match="lost or extra"):
        jt.period_jitter(time, voltage, VDD / 2, 50 * NS)


def test_short_record_fails():
    # the record stops at 2.2 us, long before the run's stop time
    path = CASES / "jitter_clock_short.txt"
    time, _ = jt.read_clock(path, 2.2e-6)
    assert time[-1] == pytest.approx(2.2e-6)
    with pytest.raises(MeasurementError, match="cut short"):
        jt.read_clock(path, 22.5e-6)


def test_cut_and_garbled_records_fail():
    with pytest.raises(MeasurementError, match="columns"):
        jt.read_clock(CASES / "jitter_clock_cut.txt", 2.2e-6)
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        jt.read_clock(CASES / "jitter_clock_garbled.txt", 2.2e-6)
    with pytest.raises(MeasurementError, match="missing"):
        jt.read_clock(CASES / "jitter_clock_absent.txt", 2.2e-6)


# held-sample sources

def test_held_sigma_value():
    assert jt.held_sigma(1e-24, 0.1 * NS) == pytest.approx(math.sqrt(5e-15))
    assert jt.held_sigma(4e-24, 0.1 * NS) == pytest.approx(2 * math.sqrt(5e-15))


def test_held_samples_have_the_density_asked_for():
    # White noise of one-sided density S integrated over T has a variance of S T / 2.
    density, step, samples, windows = 2e-24, 0.1 * NS, 250, 4000
    rng = np.random.default_rng(3)
    values = jt.held_sigma(density, step) * rng.standard_normal((windows, samples))
    integrals = step * values.sum(axis=1)
    assert np.var(integrals) == pytest.approx(density * samples * step / 2, rel=0.1)


def test_held_response():
    assert jt.held_response(0.0, 0.1 * NS) == pytest.approx(1.0)
    assert jt.held_response(5e9, 0.1 * NS) == pytest.approx(4 / math.pi ** 2)
    assert jt.held_response(1e10, 0.1 * NS) == pytest.approx(0.0, abs=1e-12)


def test_held_sigma_rejects_bad_inputs():
    with pytest.raises(MeasurementError):
        jt.held_sigma(-1e-24, 0.1 * NS)
    with pytest.raises(MeasurementError):
        jt.held_sigma(1e-24, 0.0)
    with pytest.raises(MeasurementError):
        jt.held_sigma("1e-24 A^2/Hz", 0.1 * NS)


# extracted netlist

def test_devices_of_the_ring():
    text = (CASES / "jitter_cells.spice").read_text()
    resistors, transistors = jt.subcircuit_devices(text, "tunrosc")
    assert [(unit.name, unit.length) for unit in resistors] == [("X0", 33.74), ("X1", 1.12), ("X4", 15.08)]
    assert resistors[1].nets == ("VSS", "VSS", "VSS")
    assert [device.name for device in transistors] == ["X2", "X3"]
    # the continuation line belongs to X2
    assert transistors[0].nets == ("xstage1_edge_b", "stage1_in", "VDD", "VDD")
    assert "ps=1.42" in transistors[0].params and "l=0.25" in transistors[0].params


def test_sources_go_inside_the_subcircuit():
    text = (CASES / "jitter_cells.spice").read_text()
    noisy = jt.insert_sources(text, "tunrosc", ["inoise_X0 n1 net_a dc 0 trrandom(2 0.1n 0 1e-7 0)"])
    lines = noisy.splitlines()
    assert lines[lines.index(".ends tunrosc") - 1].startswith("inoise_X0 ")
    assert len(lines) == len(text.splitlines()) + 1


def test_broken_netlists_fail():
    text = (CASES / "jitter_cells.spice").read_text()
    with pytest.raises(MeasurementError, match="no subcircuit"):
        jt.subcircuit_devices(text, "ring")
    with pytest.raises(MeasurementError, match="no .ends"):
        jt.subcircuit_devices(text.replace(".ends tunrosc", ""), "tunrosc")
    with pytest.raises(MeasurementError, match="without a length"):
        jt.subcircuit_devices((CASES / "jitter_cells_no_length.spice").read_text(), "tunrosc")
    with pytest.raises(MeasurementError, match="no complete subcircuit"):
        jt.insert_sources(text.replace(".ends tunrosc", ""), "tunrosc", ["inoise_X0 n1 net_a dc 0"])
