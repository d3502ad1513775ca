import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import points
from tunrosc.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def test_ngspice_runs_a_deck(tmp_path):
    log = points.ngspice(tmp_path, "divider", (CASES / "deck_divider.sp").read_text())
    value = float(re.search(r"v\(out\)\s*=\s*(\S+)", log).group(1))
    assert value == pytest.approx(0.5, rel=1e-6)
    assert (tmp_path / "divider.log").read_text() == log


def test_ngspice_error_line_raises(tmp_path):
    with pytest.raises(MeasurementError):
        points.ngspice(tmp_path, "unknown", (CASES / "deck_unknown_cell.sp").read_text())


def test_unset_environment_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_VDD"):
        points.corner()
