import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import clock_period
from tunrosc.measure import MeasurementError
from tunrosc.model_fit import period

FLAT = {"p0": 70e-9, "a": 0.016, "b": -3e-5, "v1": 0.0, "v2": 0.0, "t1": 0.0, "t2": 0.0, "x": 0.0, "cv": 0.0}


def card(parameters):
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f"* fitted\n.model tunrosc_model tunrosc {values}\n"


def run_folder(tmp_path, laws, errors=(1.0, 1.2, 0.8), frequencies=(9.9, 10.1)):
    spec = tmp_path / "spec"
    for (corner, parameters), error in zip(laws.items(), errors):
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_parameters.spice").write_text(card(parameters))
        (folder / "command.log").write_text(f"error_pct = {error}\ncheck_error_pct = 0.5\n")
    for index, mhz in enumerate(frequencies, 1):
        folder = spec / "function" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"divide_ratio = 2.0\nfreq_mhz = {mhz}\nerror_pct = 1.0\n")
    return spec


def laws(**fast):
    return {"tt": dict(FLAT, p0=80e-9), "ss_cold": dict(FLAT, p0=95e-9), "ff_hot": dict(FLAT, **fast)}


def test_shortest_corner_less_spread_and_error(tmp_path):
    # ff_hot's supply slope puts its shortest period at 1.98 V
    spec = run_folder(tmp_path, laws(v1=-0.1))
    seconds = period(dict(FLAT, v1=-0.1), 0, 1.98, 27)
    spread = (10.1 - 9.9) / 2 ** 0.5 / 10.0
    expected = seconds / ((1 + 3 * spread) * 1.012)
    period_ns, notes = clock_period.clock(spec)
    assert period_ns == pytest.approx(int(expected * 1e10) / 10)
    assert period_ns < seconds * 1e9
    assert "ff_hot, 1.980 V" in notes[0]
    assert "1.20 %" in notes[1]


def test_the_shortest_law_wins_in_either_order(tmp_path):
    slow_first = run_folder(tmp_path / "one", {"tt": dict(FLAT, p0=60e-9), "ss_cold": FLAT, "ff_hot": FLAT})
    slow_last = run_folder(tmp_path / "two", {"tt": FLAT, "ss_cold": FLAT, "ff_hot": dict(FLAT, p0=60e-9)})
    assert clock_period.clock(slow_first)[0] == clock_period.clock(slow_last)[0]
    assert clock_period.clock(slow_first)[0] < 60


def test_missing_corner_fails(tmp_path):
    spec = run_folder(tmp_path, {"tt": FLAT, "ss_cold": FLAT})
    with pytest.raises(MeasurementError, match="ff_hot"):
        clock_period.clock(spec)


def test_garbled_card_fails(tmp_path):
    spec = run_folder(tmp_path, laws())
    path = spec / "model" / "ff_hot" / "model_parameters.spice"
    path.write_text(path.read_text().replace("cv=0", "cv=zero"))
    with pytest.raises(MeasurementError, match="cv"):
        clock_period.clock(spec)


def test_missing_samples_fail(tmp_path):
    spec = run_folder(tmp_path, laws(), frequencies=(10.0,))
    with pytest.raises(MeasurementError, match="mismatch samples"):
        clock_period.clock(spec)
