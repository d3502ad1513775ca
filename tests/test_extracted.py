from pathlib import Path

import pytest

from tunrosc.extracted import farads, net_capacitance
from tunrosc.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_known_totals():
    totals = net_capacitance((CASES / "extracted_small.spice").read_text())
    assert totals["A"] == pytest.approx(2.0e-15)
    assert totals["B"] == pytest.approx(2.5e-15)
    assert totals["C"] == pytest.approx(0.25e-15)
    assert totals["VSS"] == pytest.approx(3.75e-15)


def test_coupling_counts_on_both_nets():
    forward = net_capacitance("C1 A B 1f\n")
    backward = net_capacitance("C1 B A 1f\n")
    assert forward == backward
    assert forward["A"] == pytest.approx(1e-15)


def test_units():
    assert farads("3f") == pytest.approx(3e-15)
    assert farads("3p") == pytest.approx(3e-12)
    assert farads("3e-15") == pytest.approx(3e-15)
    assert farads("300a") == pytest.approx(3e-16)


def test_garbled_value_fails():
    with pytest.raises(MeasurementError):
        net_capacitance((CASES / "extracted_garbled.spice").read_text())


def test_megohm_suffix_is_not_a_capacitance():
    with pytest.raises(MeasurementError):
        farads("1meg")


def test_capacitor_without_value_fails():
    with pytest.raises(MeasurementError):
        net_capacitance("C1 A B\n")


def test_no_capacitor_fails():
    with pytest.raises(MeasurementError):
        net_capacitance("X0 A B VSS sky130_fd_pr__res_high_po_0p35 l=5\n")
