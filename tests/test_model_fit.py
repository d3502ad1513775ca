import math

import pytest

from tunrosc.measure import MeasurementError
from tunrosc.model_fit import NAMES, declared_period, fit, largest_error, period, shortest_period

# a law with every term, of the size the extracted ring shows
KNOWN = {"p0": 82e-9, "a": 0.0161, "b": -3.9e-5, "v1": -0.04, "v2": 0.09,
         "t1": 6e-4, "t2": 1.5e-6, "x": 1.2e-3, "cv": 8e-3}
BENCH_POINTS = ([(code, 1.8, 27) for code in (0, 16, 31)]
                + [(16, vdd, temp) for vdd in (1.62, 1.8, 1.98) for temp in (-40, 27, 105)
                   if (vdd, temp) != (1.8, 27)]
                + [(0, 1.62, -40), (31, 1.98, 105)])


def synthetic(parameters, where=BENCH_POINTS):
    return [(code, vdd, temp, period(parameters, code, vdd, temp)) for code, vdd, temp in where]


def test_period_law_by_hand():
    # code 16 at 1.62 V and -40 C: dV = -0.18, dT = -67
    code_factor = 1 + 0.0161 * 16 - 3.9e-5 * 256
    supply_factor = (1 - 0.04 * -0.18 + 0.09 * 0.0324 + 6e-4 * -67 + 1.5e-6 * 4489
                     + 1.2e-3 * -0.18 * -67)
    cross_factor = 1 + 8e-3 * 16 * -0.18
    assert period(KNOWN, 16, 1.62, -40) == pytest.approx(
        82e-9 * code_factor * supply_factor * cross_factor, rel=1e-12)


def test_fit_recovers_known_law():
    parameters, residual = fit(synthetic(KNOWN))
    assert residual < 1e-9
    for name in NAMES:
        assert parameters[name] == pytest.approx(KNOWN[name], rel=1e-5, abs=1e-12)


def test_fit_finds_sign_of_cross_term():
    flipped = dict(KNOWN, x=-KNOWN["x"])
    parameters, _ = fit(synthetic(flipped))
    assert parameters["x"] == pytest.approx(-1.2e-3, rel=1e-5)


def test_fit_reports_a_residual_it_cannot_follow():
    # Doubling the period at one point is no law of this shape: the residual shows it.
    points = synthetic(KNOWN)
    code, vdd, temp, seconds = points[3]
    points[3] = (code, vdd, temp, 2 * seconds)
    _, residual = fit(points)
    assert residual > 0.05


def test_code_times_supply_needs_a_second_code_off_nominal():
    where = [point for point in BENCH_POINTS if point[0] == 16 or point[1:] == (1.8, 27)]
    with pytest.raises(MeasurementError, match="pin"):
        fit(synthetic(KNOWN, where))


def test_one_code_only_fails():
    where = [(16, vdd, temp) for vdd in (1.62, 1.8, 1.98) for temp in (-40, 27, 105)]
    with pytest.raises(MeasurementError, match="pin"):
        fit(synthetic(KNOWN, where))


def test_too_few_points_fail():
    with pytest.raises(MeasurementError, match="fit points"):
        fit(synthetic(KNOWN)[:5])


@pytest.mark.parametrize("bad", [float("nan"), -1e-7, 0.0])
def test_garbled_period_fails(bad):
    points = synthetic(KNOWN)
    points[2] = (points[2][0], points[2][1], points[2][2], bad)
    with pytest.raises(MeasurementError):
        fit(points)


def test_short_point_fails():
    points = synthetic(KNOWN)
    points[0] = points[0][:3]
    with pytest.raises(MeasurementError, match="needs"):
        fit(points)


def test_largest_error_picks_worst_in_both_orders():
    transistors = [10e6, 10e6, 10e6]
    high_first = [10.2e6, 9.7e6, 10.0e6]
    error, index = largest_error(high_first, transistors)
    assert (error, index) == (pytest.approx(0.03), 1)
    error, index = largest_error(list(reversed(high_first)), transistors)
    assert (error, index) == (pytest.approx(0.03), 1)
    error, index = largest_error([9.9e6, 10.4e6], [10e6, 10e6])
    assert (error, index) == (pytest.approx(0.04), 1)


def test_largest_error_is_relative_to_transistors():
    # model 11 MHz against 10 MHz is 10 %, not the 9.1 % of the other way round
    error, _ = largest_error([11e6], [10e6])
    assert error == pytest.approx(0.1)


@pytest.mark.parametrize("model, transistors", [([], []), ([1e7], [1e7, 1e7]),
                                                ([math.nan], [1e7]), ([1e7], [0.0])])
def test_largest_error_refuses_bad_pairs(model, transistors):
    with pytest.raises(MeasurementError):
        largest_error(model, transistors)


def test_shortest_period_inside_the_box():
    # supply curve bottoms out at dV = -v1 / (2 v2) = 0.1 V, temperature rises with T
    law = dict(KNOWN, v1=-0.1, v2=0.5, t1=1e-3, t2=0.0, x=0.0, cv=0.0)
    seconds, vdd, temp = shortest_period(law, points=37)
    assert vdd == pytest.approx(1.9)
    assert temp == -40
    assert seconds == pytest.approx(period(law, 0, 1.9, -40))
    assert seconds < period(law, 0, 1.98, -40)


def test_shortest_period_on_either_side():
    rising = dict(KNOWN, v1=0.2, v2=0.0, t1=-1e-3, t2=0.0, x=0.0, cv=0.0)
    assert shortest_period(rising)[1:] == (1.62, 105)
    falling = dict(rising, v1=-0.2, t1=1e-3)
    assert shortest_period(falling)[1:] == (1.98, -40)


def test_shortest_period_rejects_a_bad_box():
    with pytest.raises(MeasurementError):
        shortest_period(KNOWN, vdd=(1.98, 1.62))
    with pytest.raises(MeasurementError):
        shortest_period(KNOWN, points=1)


def test_declared_period_takes_off_spread_and_error():
    assert declared_period(70e-9, 0.004, 0.015) == pytest.approx(70e-9 / (1.012 * 1.015))
    assert declared_period(70e-9, 0.0, 0.0) == pytest.approx(70e-9)
    with pytest.raises(MeasurementError):
        declared_period(70e-9, -0.01, 0.015)
    with pytest.raises(MeasurementError):
        declared_period(float("nan"), 0.004, 0.015)
