"""Trim-code arithmetic shared by the trim, steps and drift benches."""

import math

from tunrosc.measure import MeasurementError

CODES = 32
TARGET_HZ = 10e6


def bits(code):
    if not (isinstance(code, int) and 0 <= code < CODES):
        raise MeasurementError(f"trim code must be an integer 0 to {CODES - 1}, got {code!r}")
    return {bit: (code >> bit) & 1 for bit in range(5)}


def _checked(frequencies):
    for code, hertz in frequencies.items():
        bits(code)
        if not (isinstance(hertz, (int, float)) and math.isfinite(hertz) and hertz > 0):
            raise MeasurementError(f"frequency at code {code} is not a positive number: {hertz!r}")
    return frequencies


def predict(frequencies, target=TARGET_HZ):
    """Code whose period is the target's, interpolated between the end codes."""
    frequencies = _checked(frequencies)
    if 0 not in frequencies or CODES - 1 not in frequencies:
        raise MeasurementError("the end codes 0 and 31 must be measured first")
    first, last = 1 / frequencies[0], 1 / frequencies[CODES - 1]
    if last <= first:
        raise MeasurementError("code 31 is not slower than code 0")
    code = (1 / target - first) / (last - first) * (CODES - 1)
    return min(max(round(code), 0), CODES - 1)


def bracket(frequencies, target=TARGET_HZ):
    """The code c with f(c) >= target > f(c + 1), both measured, or an end code past the range.

    None means the measured codes do not yet decide it.
    """
    frequencies = _checked(frequencies)
    if frequencies.get(CODES - 1, math.inf) >= target:
        return CODES - 1 if CODES - 1 in frequencies else None
    if frequencies.get(0, 0.0) < target:
        return 0 if 0 in frequencies else None
    for code in sorted(frequencies):
        if code + 1 in frequencies and frequencies[code] >= target > frequencies[code + 1]:
            return code
    return None


def best(frequencies, target=TARGET_HZ):
    """Measured code nearest the target, and its error in percent."""
    frequencies = _checked(frequencies)
    if not frequencies:
        raise MeasurementError("no code was measured")
    code = min(frequencies, key=lambda key: (abs(frequencies[key] / target - 1), key))
    return code, abs(frequencies[code] / target - 1) * 100


def steps(frequencies):
    """Frequency step of each code change in percent, positive where the frequency falls."""
    frequencies = _checked(frequencies)
    missing = [code for code in range(CODES) if code not in frequencies]
    if missing:
        raise MeasurementError(f"codes {missing} were not measured")
    return [(frequencies[code] / frequencies[code + 1] - 1) * 100 for code in range(CODES - 1)]
