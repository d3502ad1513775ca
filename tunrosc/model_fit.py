"""Period law of the Verilog-A model and its least-squares fit."""

import math

import numpy as np

from tunrosc.measure import MeasurementError

VNOM = 1.8
TNOM = 27.0
NAMES = ("p0", "a", "b", "v1", "v2", "t1", "t2", "x", "cv")


def _terms(code, vdd, temp):
    dv = vdd - VNOM
    dt = temp - TNOM
    return (np.array([code, code * code]),
            np.array([dv, dv * dv, dt, dt * dt, dv * dt]),
            np.array([code * dv]))


def _factors(values, terms):
    code_terms, supply_terms, cross_terms = terms
    return (1 + values[1:3] @ code_terms, 1 + values[3:8] @ supply_terms,
            1 + values[8:] @ cross_terms)


def period(parameters, code, vdd, temp):
    """P = p0 (1 + a c + b c^2)(1 + v1 dV + v2 dV^2 + t1 dT + t2 dT^2 + x dV dT)(1 + cv c dV)."""
    values = np.array([parameters[name] for name in NAMES])
    factors = _factors(values, _terms(code, vdd, temp))
    if min(factors) <= 0:
        raise MeasurementError(f"the law gives no positive period at code {code}, "
                               f"{vdd} V, {temp} C")
    return values[0] * factors[0] * factors[1] * factors[2]


def _checked(points):
    rows = []
    for point in points:
        if len(point) != 4:
            raise MeasurementError(f"a fit point needs code, vdd, temp and period: {point!r}")
        code, vdd, temp, seconds = (float(value) for value in point)
        if not all(math.isfinite(value) for value in (code, vdd, temp, seconds)):
            raise MeasurementError(f"fit point is not finite: {point!r}")
        if seconds <= 0 or vdd <= 0:
            raise MeasurementError(f"fit point has no positive period or supply: {point!r}")
        rows.append((code, vdd, temp, seconds))
    if len(rows) < len(NAMES):
        raise MeasurementError(f"{len(rows)} fit points for {len(NAMES)} parameters")
    return np.array(rows)


def _jacobian(values, rows):
    # columns: d ln P / d (ln p0, a, b, v1, v2, t1, t2, x, cv)
    columns = []
    for code, vdd, temp, _ in rows:
        terms = _terms(code, vdd, temp)
        factors = _factors(values, terms)
        columns.append(np.concatenate([[1.0]] + [term / factor
                                                 for term, factor in zip(terms, factors)]))
    return np.array(columns)


def _log_model(values, rows):
    logs = []
    for code, vdd, temp, _ in rows:
        factors = _factors(values, _terms(code, vdd, temp))
        if min(factors) <= 0:
            return None
        logs.append(values[0] + sum(math.log(factor) for factor in factors))
    return np.array(logs)


def fit(points, iterations=50):
    """Least squares on the log of the period over (code, vdd, temp, period) points.

    Returns the parameters by name and the largest |P_fit / P - 1| over the points.
    """
    rows = _checked(points)
    target = np.log(rows[:, 3])

    # Every column scaled to unit length must leave a full rank, or some
    # parameter is not pinned by the points (one code only, one supply only).
    start = np.zeros(len(NAMES))
    start[0] = float(np.mean(target))
    jacobian = _jacobian(start, rows)
    scale = np.linalg.norm(jacobian, axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(jacobian / scale, tol=1e-9) < len(NAMES):
        raise MeasurementError("the fit points do not pin every parameter of the law")

    # Gauss-Newton with step halving
    values = start
    residual = _log_model(values, rows) - target
    for _ in range(iterations):
        jacobian = _jacobian(values, rows)
        step = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        factor = 1.0
        while factor > 1e-6:
            trial = values + factor * step
            trial_log = _log_model(trial, rows)
            if trial_log is not None and np.sum((trial_log - target) ** 2) <= np.sum(residual ** 2):
                break
            factor /= 2
        else:
            break
        values = trial
        residual = trial_log - target
        if np.max(np.abs(factor * step)) < 1e-12:
            break

    parameters = dict(zip(NAMES, values))
    parameters["p0"] = math.exp(values[0])
    worst = float(np.max(np.abs(np.exp(residual) - 1)))
    return parameters, worst


def largest_error(model, transistors):
    """Largest |f_model / f_transistors - 1| over paired frequencies, with its index."""
    if len(model) != len(transistors) or not len(model):
        raise MeasurementError(f"{len(model)} model and {len(transistors)} transistor frequencies")
    errors = []
    for index, (ours, theirs) in enumerate(zip(model, transistors)):
        if not (math.isfinite(ours) and math.isfinite(theirs) and ours > 0 and theirs > 0):
            raise MeasurementError(f"frequency pair {index} is not positive: {ours!r}, {theirs!r}")
        errors.append(abs(ours / theirs - 1))
    index = int(np.argmax(errors))
    return errors[index], index


def shortest_period(parameters, code=0, vdd=(1.62, 1.98), temp=(-40.0, 105.0), points=73):
    """Shortest period of the law over the supply and temperature box, with its place.

    The law is a quadratic in both, so its minimum is either on a side or inside;
    a grid of points by points with both ends on it finds either to well under
    0.01 % of the period.
    """
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise MeasurementError(f"the grid needs at least 2 points a side, got {points!r}")
    (low_vdd, high_vdd), (low_temp, high_temp) = vdd, temp
    if not (0 < low_vdd <= high_vdd and low_temp <= high_temp):
        raise MeasurementError(f"no supply and temperature box in {vdd} V by {temp} C")
    best = None
    for supply in np.linspace(low_vdd, high_vdd, points):
        for celsius in np.linspace(low_temp, high_temp, points):
            seconds = period(parameters, code, float(supply), float(celsius))
            if best is None or seconds < best[0]:
                best = (seconds, float(supply), float(celsius))
    return best


def declared_period(shortest, sigma_over_mean, model_error):
    """A clock period for timing: the law's shortest period less three sigma of die spread and the law's own error."""
    for name, value in (("shortest period", shortest), ("sigma over mean", sigma_over_mean),
                        ("model error", model_error)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number: {value!r}")
    if shortest <= 0 or sigma_over_mean < 0 or model_error < 0:
        raise MeasurementError(f"period {shortest!r}, sigma {sigma_over_mean!r} and error {model_error!r} "
                               "must be positive")
    return shortest / ((1 + 3 * sigma_over_mean) * (1 + model_error))
