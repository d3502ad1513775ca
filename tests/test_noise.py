import math

import numpy as np
import pytest

from tunrosc import noise
from tunrosc.measure import MeasurementError

KT4 = 4 * 1.380649e-23 * 300.15


# series resistance

def test_resistance_from_either_edge():
    # a rising input draws current in, a falling one pushes it out
    assert noise.series_resistance(1.8, 0.75, 2.1e-6) == pytest.approx(500e3)
    assert noise.series_resistance(0.0, 0.75, -1.5e-6) == pytest.approx(500e3)


def test_resistance_rejects_wrong_sign_and_zero():
    with pytest.raises(MeasurementError, match="against"):
        noise.series_resistance(1.8, 0.75, -2.1e-6)
    with pytest.raises(MeasurementError, match="zero"):
        noise.series_resistance(1.8, 0.75, 0.0)
    with pytest.raises(MeasurementError):
        noise.series_resistance("1.8 V", 0.75, 2.1e-6)
    with pytest.raises(MeasurementError):
        noise.series_resistance(1.8, float("nan"), 2.1e-6)


# thermal ratio

def test_thermal_ratio_of_a_plain_resistor():
    density = math.sqrt(KT4 * 540e3)
    assert noise.thermal_ratio(density, 540e3, 27) == pytest.approx(1.0)
    # a factor of 2 in power, and the temperature taken in Celsius
    assert noise.thermal_ratio(density, 270e3, 27) == pytest.approx(2.0)
    assert noise.thermal_ratio(density, 540e3, 327.15) == pytest.approx(0.5)


def test_thermal_ratio_of_a_silent_resistor_is_small():
    assert noise.thermal_ratio(0.2 * math.sqrt(KT4 * 540e3), 540e3, 27) == pytest.approx(0.04)


def test_thermal_ratio_rejects_bad_inputs():
    with pytest.raises(MeasurementError):
        noise.thermal_ratio(-1e-8, 540e3, 27)
    with pytest.raises(MeasurementError):
        noise.thermal_ratio(1e-7, 0.0, 27)
    with pytest.raises(MeasurementError):
        noise.thermal_ratio(1e-7, 540e3, -300)
    with pytest.raises(MeasurementError):
        noise.thermal_ratio(None, 540e3, 27)


# rms noise

def test_rms_of_flicker_is_exact():
    # a density squared of A / f integrates to A ln(f2 / f1) on any log grid
    frequency = np.logspace(3, 10, 176)
    density = np.sqrt(1e-10 / frequency)
    assert noise.rms_noise(frequency, density) == pytest.approx(math.sqrt(1e-10 * math.log(1e7)))


def test_rms_of_a_first_order_low_pass():
    # R of 540 kohm into 45 fF gives kT/C over the whole band
    resistance, capacitance = 540e3, 45e-15
    frequency = np.logspace(-2, 14, 4001)
    corner = 1 / (2 * math.pi * resistance * capacitance)
    density = np.sqrt(KT4 * resistance / (1 + (frequency / corner) ** 2))
    expected = math.sqrt(KT4 / 4 / capacitance)
    assert noise.rms_noise(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_rms_rejects_garbled_grids():
    frequency = np.logspace(3, 6, 10)
    density = np.full(10, 1e-7)
    with pytest.raises(MeasurementError):
        noise.rms_noise(frequency[::-1], density)
    with pytest.raises(MeasurementError):
        noise.rms_noise(frequency, density[:9])
    with pytest.raises(MeasurementError):
        noise.rms_noise(np.concatenate(([0.0], frequency[1:])), density)
    with pytest.raises(MeasurementError):
        noise.rms_noise(frequency, np.concatenate((density[:9], [np.nan])))
    with pytest.raises(MeasurementError):
        noise.rms_noise(frequency, -density)
    with pytest.raises(MeasurementError):
        noise.rms_noise(frequency[:1], density[:1])
