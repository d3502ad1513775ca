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
