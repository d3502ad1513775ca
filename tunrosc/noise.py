"""Noise arithmetic for the jitter estimate."""

import numpy as np

from tunrosc.measure import MeasurementError, _array, _scalar

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def series_resistance(driver, node, current):
    """Resistance between a driver output and a held node, from the hold current."""
    driver = _scalar(driver, "driver voltage")
    node = _scalar(node, "node voltage")
    current = _scalar(current, "hold current")
    if current == 0:
        raise MeasurementError("the hold current is zero")
    resistance = (driver - node) / current
    if resistance <= 0:
        raise MeasurementError(
            f"the hold current {current:.4g} A flows against the drop of {driver - node:.4g} V")
    return resistance


def thermal_ratio(density, resistance, temperature):
    """Noise power of a density in V/sqrt(Hz) over 4kTR, temperature in Celsius."""
    density = _scalar(density, "noise density")
    resistance = _scalar(resistance, "resistance")
    kelvin = _scalar(temperature, "temperature") + ZERO_CELSIUS
    if density < 0:
        raise MeasurementError(f"noise density is negative: {density!r}")
    if resistance <= 0:
        raise MeasurementError(f"resistance must be positive, got {resistance!r}")
    if kelvin <= 0:
        raise MeasurementError(f"temperature is below absolute zero: {temperature!r}")
    return density ** 2 / (4 * BOLTZMANN * kelvin * resistance)


def rms_noise(frequency, density):
    """rms voltage of a density in V/sqrt(Hz) over its band."""
    frequency = _array(frequency, "frequency")
    density = _array(density, "noise density")
    if len(frequency) != len(density):
        raise MeasurementError(
            f"frequency has {len(frequency)} points but noise density has {len(density)}")
    if len(frequency) < 2:
        raise MeasurementError(f"noise density has {len(frequency)} points, at least 2 are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("frequency or noise density is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and strictly increasing")
    if np.any(density < 0):
        raise MeasurementError("noise density is negative")

    # The points of .noise are spaced evenly in log f, so the power is integrated
    # over ln f.
    power = np.trapezoid(density ** 2 * frequency, np.log(frequency))
    return float(np.sqrt(power))
