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


def crossing(frequencies, target=TARGET_HZ):
    """Fractional code where the period reaches the target's, with the measured codes either side.

    Returns (low, high, code): low and high are adjacent measured codes with
    f(low) >= target > f(high), and code lies between them. The period is taken
    as a parabola through low, high and the nearest other measured code, or as a
    line where only two codes are measured.
    """
    frequencies = _checked(frequencies)
    measured = sorted(frequencies)
    pairs = [(low, high) for low, high in zip(measured, measured[1:])
             if frequencies[low] >= target > frequencies[high]]
    if not pairs:
        raise MeasurementError(f"no two measured codes bracket {target / 1e6:g} MHz: {measured}")
    low, high = pairs[0]

    others = [code for code in measured if code not in (low, high)]
    nodes = [low, high]
    if others:
        nodes.append(min(others, key=lambda code: (min(abs(code - low), abs(code - high)), code)))
    periods = [1 / frequencies[code] for code in nodes]

    def excess(code):
        total = 0.0
        for index, node in enumerate(nodes):
            weight = periods[index]
            for other in nodes[:index] + nodes[index + 1:]:
                weight *= (code - other) / (node - other)
            total += weight
        return total - 1 / target

    # The excess is at most zero at low and above zero at high, so a parabola
    # crosses exactly once between them and bisection finds it.
    left, right = float(low), float(high)
    for _ in range(60):
        middle = (left + right) / 2
        if excess(middle) <= 0:
            left = middle
        else:
            right = middle
    return low, high, (left + right) / 2


def predict(frequencies, target=TARGET_HZ):
    """Code nearest the target, interpolated over the measured codes, end codes first."""
    frequencies = _checked(frequencies)
    if 0 not in frequencies or CODES - 1 not in frequencies:
        raise MeasurementError("the end codes 0 and 31 must be measured first")
    if frequencies[CODES - 1] >= frequencies[0]:
        raise MeasurementError("code 31 is not slower than code 0")
    if frequencies[0] < target:
        return 0
    if frequencies[CODES - 1] >= target:
        return CODES - 1
    return round(crossing(frequencies, target)[2])


def candidates(frequencies, count, target=TARGET_HZ):
    """Up to count unmeasured codes between the bracketing pair, nearest the interpolated crossing.

    Where count covers every code between the pair, measuring them must bracket the target.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MeasurementError(f"candidate count must be a positive integer, got {count!r}")
    low, high, code = crossing(frequencies, target)
    inside = sorted(range(low + 1, high), key=lambda other: (abs(other - code), other))
    return sorted(inside[:count])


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


# Transitions that carry the largest step of a binary series trim: 0 to 1, where the
# period is shortest, and the carries into bits 1 to 4.
CARRIES = (0, 1, 3, 7, 15)


def carry_steps(frequencies, carries=CARRIES):
    """Step of each carry transition c to c + 1 in percent, positive where the frequency falls."""
    frequencies = _checked(frequencies)
    missing = sorted({code for carry in carries for code in (carry, carry + 1)} - set(frequencies))
    if missing:
        raise MeasurementError(f"codes {missing} were not measured")
    return {carry: (frequencies[carry] / frequencies[carry + 1] - 1) * 100 for carry in carries}


def step_statistics(largest_steps, name="largest steps"):
    """Mean, sample sigma and mean plus three sigma of one figure over the dies, such as their largest steps."""
    values = _positive(largest_steps, name)
    if len(values) < 2:
        raise MeasurementError(f"a sigma needs at least 2 dies, got {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean + 3 * sigma


def _positive(values, name):
    values = list(values)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} holds a value that is not a positive number: {value!r}")
    return values


def spread(frequencies, reference):
    """Peak-to-peak spread of the frequencies in percent of the reference."""
    frequencies = _positive(frequencies, "frequencies")
    (reference,) = _positive([reference], "reference")
    if len(frequencies) < 2:
        raise MeasurementError(f"a spread needs at least 2 frequencies, got {len(frequencies)}")
    return (max(frequencies) - min(frequencies)) / reference * 100


def departure(frequencies, reference):
    """Largest departure of the frequencies from the reference in percent, either way."""
    frequencies = _positive(frequencies, "frequencies")
    (reference,) = _positive([reference], "reference")
    if not frequencies:
        raise MeasurementError("no frequency was measured")
    return max(abs(hertz / reference - 1) for hertz in frequencies) * 100
