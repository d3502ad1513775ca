import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import points
import trim as bench
from tunrosc.measure import MeasurementError
from tunrosc.trim import best


class Ring:
    """Stands in for points.run with a frequency law and a log of the processes."""

    def __init__(self, law, drift=0.0):
        self.law = law
        self.drift = drift
        self.processes = []

    def __call__(self, grid, name):
        self.processes.append([code for code, _, _ in grid])
        moved = 1 + self.drift * (len(self.processes) - 1)
        return [self.law(code) * moved for code, _, _ in grid]


def linear(code):
    return 12.0e6 / (1 + 0.017 * code)


FIRST = [16, 0, 31, 1, 2, 3, 4, 7, 8, 15, 16]


def sagging(code):
    # Codes 9 to 14 run 3 % slow while the first run's codes keep the linear law, so
    # the prediction from those says 11.8 and the crossing is really near 9.6.
    return linear(code) * (0.97 if 8 < code < 15 else 1.0)


def test_search_brackets_in_one_pass(monkeypatch):
    ring = Ring(linear)
    monkeypatch.setattr(points, "run", ring)
    measured = bench.search(1.8, 27)
    assert ring.processes == [FIRST, [16, 11, 12]]
    assert best(measured)[0] == 12


def test_search_falls_back_when_the_first_pair_misses(monkeypatch):
    ring = Ring(sagging)
    monkeypatch.setattr(points, "run", ring)
    measured = bench.search(1.8, 27)
    assert ring.processes == [FIRST, [16, 11, 12], [16, 9, 10]]
    assert sagging(9) >= 10e6 > sagging(10)
    assert best(measured)[0] in (9, 10)


def test_search_fills_the_gap_on_its_last_pass(monkeypatch):
    # Codes up to 17 are above 10 MHz, far from any smooth law, so both interpolated
    # passes miss and the last one measures every code left below them.
    def stuck(code):
        return 12.0e6 if code <= 17 else 9.5e6 / (1 + 0.01 * code)

    ring = Ring(stuck)
    monkeypatch.setattr(points, "run", ring)
    measured = bench.search(1.8, 27)
    assert len(ring.processes) == 4
    assert ring.processes[3] == [16] + list(range(17, min(ring.processes[2][1:])))
    assert best(measured)[0] == 18


def test_search_stops_at_an_end_code(monkeypatch):
    ring = Ring(lambda code: 14.0e6 / (1 + 0.01 * code))
    monkeypatch.setattr(points, "run", ring)
    measured = bench.search(1.8, 27)
    assert ring.processes == [FIRST]
    assert best(measured)[0] == 31


def test_search_fails_when_code_16_moves_between_processes(monkeypatch):
    monkeypatch.setattr(points, "run", Ring(linear, drift=1e-3))
    with pytest.raises(MeasurementError, match="between runs"):
        bench.search(1.8, 27)


def test_search_fails_when_code_16_moves_across_reset(monkeypatch):
    def redrawn(grid, name):
        return [linear(code) * (1.001 if index == len(grid) - 1 else 1.0)
                for index, (code, _, _) in enumerate(grid)]

    monkeypatch.setattr(points, "run", redrawn)
    with pytest.raises(MeasurementError, match="across reset"):
        bench.search(1.8, 27)
