import pytest

from tunrosc import trim
from tunrosc.measure import MeasurementError


def law(code, first=12.0e6, slope=0.017):
    return first / (1 + slope * code)


def sweep(**changes):
    frequencies = {code: law(code) for code in range(32)}
    frequencies.update(changes)
    return frequencies


def test_bits_of_code():
    assert trim.bits(22) == {0: 0, 1: 1, 2: 1, 3: 0, 4: 1}
    with pytest.raises(MeasurementError):
        trim.bits(32)
    with pytest.raises(MeasurementError):
        trim.bits(3.0)


def test_predict_from_end_codes():
    # 12 MHz / (1 + 0.017 c) crosses 10 MHz at c = 11.76
    ends = {0: law(0), 31: law(31)}
    assert trim.predict(ends) == 12


def test_predict_needs_ends_and_order():
    with pytest.raises(MeasurementError):
        trim.predict({0: 12e6})
    with pytest.raises(MeasurementError):
        trim.predict({0: 9e6, 31: 12e6})


def bowed(code, first=12.0e6, slope=0.012, bow=0.0004):
    # a period quadratic in the code, as the trim string gives it
    return first / (1 + slope * code + bow * code ** 2)


def test_crossing_of_a_linear_period_law():
    # 12 MHz / (1 + 0.017 c) reaches 10 MHz at c = 0.2 / 0.017
    low, high, code = trim.crossing({c: law(c) for c in (0, 16, 31)})
    assert (low, high) == (0, 16)
    assert code == pytest.approx(0.2 / 0.017, abs=1e-6)


def test_crossing_follows_a_bowed_law():
    # The period is a parabola in the code, so three codes give the crossing exactly,
    # where a line through the end codes would miss it by more than one code.
    exact = (-0.012 + (0.012 ** 2 + 4 * 0.0004 * 0.2) ** 0.5) / (2 * 0.0004)
    low, high, code = trim.crossing({c: bowed(c) for c in (0, 16, 31)})
    assert (low, high) == (0, 16)
    assert code == pytest.approx(exact, abs=1e-6)
    line = (1.2 - 1) / (bowed(0) / bowed(31) - 1) * 31
    assert abs(line - exact) > 1


def test_crossing_uses_the_nearest_pair():
    measured = {c: law(c) for c in (0, 11, 12, 16, 31)}
    low, high, code = trim.crossing(measured)
    assert (low, high) == (11, 12)
    assert code == pytest.approx(0.2 / 0.017, abs=1e-3)


def test_crossing_needs_a_bracketing_pair():
    with pytest.raises(MeasurementError):
        trim.crossing({0: 9.5e6, 16: 9e6, 31: 8e6})
    with pytest.raises(MeasurementError):
        trim.crossing({0: 12e6, 16: 11e6, 31: 10.5e6})
    with pytest.raises(MeasurementError):
        trim.crossing({0: 12e6})
    with pytest.raises(MeasurementError):
        trim.crossing({0: 12e6, 31: float("nan")})
    with pytest.raises(MeasurementError):
        trim.crossing({0: 12e6, 32: 8e6})


def test_candidates_around_the_crossing():
    # the crossing at 11.76 lies between codes 11 and 12
    measured = {c: law(c) for c in (0, 16, 31)}
    assert trim.candidates(measured, 2) == [11, 12]
    assert trim.candidates(measured, 3) == [11, 12, 13]
    assert trim.candidates(measured, 1) == [12]


def test_candidates_after_a_miss_look_below():
    # A law crossing at 11.3 misses the first pair 12 and 13, so the next pass
    # must look below 12, not above it.
    def shifted(code):
        return 12.0e6 / (1 + 0.2 / 11.3 * code)

    measured = {c: shifted(c) for c in (0, 12, 13, 16, 31)}
    assert trim.bracket(measured) is None
    assert trim.candidates(measured, 2) == [10, 11]
    measured.update({c: shifted(c) for c in (10, 11)})
    assert trim.bracket(measured) == 11


def test_candidates_fill_a_small_gap():
    measured = {c: law(c) for c in (0, 9, 14, 16, 31)}
    assert trim.candidates(measured, 32) == [10, 11, 12, 13]


def test_candidates_count_must_be_positive():
    measured = {c: law(c) for c in (0, 16, 31)}
    for count in (0, -1, 2.0, True, None):
        with pytest.raises(MeasurementError):
            trim.candidates(measured, count)


def test_predict_clamps_past_the_range():
    assert trim.predict({0: 9.5e6, 31: 7e6}) == 0
    assert trim.predict({0: 14e6, 31: 10.5e6}) == 31


def test_bracket_finds_crossing():
    measured = {code: law(code) for code in (0, 31, 10, 11, 12, 13)}
    assert trim.bracket(measured) == 11


def test_bracket_undecided_without_neighbour():
    measured = {code: law(code) for code in (0, 31, 11, 13)}
    assert trim.bracket(measured) is None


def test_bracket_at_the_ends():
    assert trim.bracket({0: 9.5e6, 31: 7e6}) == 0
    assert trim.bracket({0: 14e6, 31: 10.5e6}) == 31


def test_best_is_nearest_either_side():
    # Near codes 11 and 12 the nearer one must win, whichever side it is on.
    assert trim.best({11: 10.11e6, 12: 9.95e6}) == (12, pytest.approx(0.5))
    assert trim.best({11: 10.04e6, 12: 9.88e6}) == (11, pytest.approx(0.4))


def test_best_rejects_bad_values():
    with pytest.raises(MeasurementError):
        trim.best({})
    with pytest.raises(MeasurementError):
        trim.best({3: float("nan")})
    with pytest.raises(MeasurementError):
        trim.best({3: -1.0})


def test_steps_sign_and_largest():
    frequencies = sweep()
    frequencies[16] = frequencies[15] / 1.025
    result = trim.steps(frequencies)
    assert result[15] == pytest.approx(2.5)
    assert max(result) == pytest.approx(2.5)
    assert 0 < result[16] < 1.0


def test_steps_negative_where_frequency_rises():
    frequencies = sweep()
    frequencies[20] = frequencies[19] * 1.01
    result = trim.steps(frequencies)
    assert result[19] == pytest.approx(100 / 1.01 - 100)
    assert min(result) == result[19]


def test_steps_need_every_code():
    frequencies = sweep()
    del frequencies[7]
    with pytest.raises(MeasurementError):
        trim.steps(frequencies)


def test_carry_steps_pick_out_the_carries():
    frequencies = sweep()
    frequencies[8] = frequencies[7] / 1.021
    result = trim.carry_steps(frequencies)
    assert sorted(result) == [0, 1, 3, 7, 15]
    assert result[7] == pytest.approx(2.1)
    assert result[0] == pytest.approx(1.7)
    assert max(result.values()) == result[7]


def test_carry_steps_keep_the_sign():
    frequencies = sweep()
    frequencies[16] = frequencies[15] * 1.005
    result = trim.carry_steps(frequencies)
    assert result[15] == pytest.approx(100 / 1.005 - 100)
    assert min(result.values()) == result[15]


def test_carry_steps_need_both_codes_of_each_carry():
    frequencies = {code: law(code) for code in (0, 1, 2, 3, 4, 7, 8, 15)}
    with pytest.raises(MeasurementError, match="16"):
        trim.carry_steps(frequencies)
    frequencies[16] = float("nan")
    with pytest.raises(MeasurementError):
        trim.carry_steps(frequencies)


def test_step_statistics_of_known_dies():
    mean, sigma, upper = trim.step_statistics([1.5, 1.7, 1.6, 1.8, 1.4])
    assert mean == pytest.approx(1.6)
    assert sigma == pytest.approx(0.158114, rel=1e-5)
    assert upper == pytest.approx(1.6 + 3 * 0.158114, rel=1e-5)


def test_step_statistics_reject_bad_inputs():
    with pytest.raises(MeasurementError, match="at least 2"):
        trim.step_statistics([1.5])
    with pytest.raises(MeasurementError):
        trim.step_statistics([1.5, float("nan")])
    with pytest.raises(MeasurementError):
        trim.step_statistics([1.5, "1.6"])


def test_spread_of_a_bowed_supply_curve():
    # The peak sits inside the range, so the two ends alone show 0.5 % and miss it.
    curve = [9.95e6, 10.02e6, 10.04e6, 10.01e6, 10.0e6]
    assert trim.spread(curve, 10e6) == pytest.approx(0.9)
    assert trim.spread(curve[::-1], 10e6) == pytest.approx(0.9)
    assert trim.spread([curve[0], curve[-1]], 10e6) == pytest.approx(0.5)


def test_spread_is_in_percent_of_the_reference():
    assert trim.spread([9e6, 11e6], 10e6) == pytest.approx(20.0)
    assert trim.spread([9e6, 11e6], 5e6) == pytest.approx(40.0)


def test_departure_takes_the_larger_side():
    assert trim.departure([9.2e6, 10.5e6], 10e6) == pytest.approx(8.0)
    assert trim.departure([10.5e6, 9.2e6], 10e6) == pytest.approx(8.0)
    assert trim.departure([10.9e6, 9.4e6], 10e6) == pytest.approx(9.0)
    assert trim.departure([9.4e6, 10.9e6], 10e6) == pytest.approx(9.0)


def test_spread_and_departure_reject_bad_inputs():
    with pytest.raises(MeasurementError):
        trim.spread([10e6], 10e6)
    with pytest.raises(MeasurementError):
        trim.spread([10e6, float("nan")], 10e6)
    with pytest.raises(MeasurementError):
        trim.spread([10e6, 9e6], 0.0)
    with pytest.raises(MeasurementError):
        trim.departure([], 10e6)
    with pytest.raises(MeasurementError):
        trim.departure([10e6, -9e6], 10e6)
    with pytest.raises(MeasurementError):
        trim.departure([10e6, "9e6"], 10e6)
    with pytest.raises(MeasurementError):
        trim.departure([10e6], None)
