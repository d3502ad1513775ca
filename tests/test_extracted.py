import subprocess
import sys
from pathlib import Path

import pytest

from tunrosc.extracted import coupling, farads, net_capacitance, worst_pairs
from tunrosc.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
LAYOUT = Path(__file__).parent.parent / "doc" / "layout.py"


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


def test_known_coupling():
    pairs = coupling((CASES / "extracted_ring.spice").read_text(), ["n1", "n2", "n3", "stage2_in", "xtrim2_t2"])
    assert pairs[("n1", "n3")] == pytest.approx(0.7e-15)
    assert pairs[("n2", "stage2_in")] == pytest.approx(0.6e-15)
    assert pairs[("n2", "xtrim2_t2")] == pytest.approx(1.2e-15)
    # ground capacitors and couplings to nets outside the list are left out
    assert len(pairs) == 3


def test_coupling_adds_both_orders():
    forward = coupling("C1 A B 1f\nC2 A B 2f\n", ["A", "B"])
    mixed = coupling("C1 A B 1f\nC2 B A 2f\n", ["B", "A"])
    assert forward == mixed
    assert mixed[("A", "B")] == pytest.approx(3e-15)


def test_coupling_of_a_missing_net_fails():
    with pytest.raises(MeasurementError):
        coupling((CASES / "extracted_ring.spice").read_text(), ["n1", "n4"])


def test_garbled_coupling_line_fails():
    with pytest.raises(MeasurementError):
        coupling((CASES / "extracted_short_line.spice").read_text(), ["n1", "n3"])
    with pytest.raises(MeasurementError):
        coupling((CASES / "extracted_garbled.spice").read_text(), ["A"])


def test_worst_pairs_in_either_order():
    def limit(pair):
        return 1e-15 if "X" in pair else None

    small, large, over = ("A", "B"), ("C", "D"), ("W", "X")
    values = {small: 2e-15, large: 5e-15, over: 1.5e-15}
    for order in (values, dict(reversed(values.items()))):
        assert worst_pairs(order, 1, limit) == [large, over]
        assert worst_pairs(order, 3, limit) == [large, small, over]
        assert worst_pairs(order, 0, lambda pair: None) == []


def test_worst_pairs_needs_a_count():
    with pytest.raises(MeasurementError):
        worst_pairs({("A", "B"): 1e-15}, -1, lambda pair: None)


def layout_table(path):
    return subprocess.run([sys.executable, str(LAYOUT), "caps", str(path)], capture_output=True, text=True)


def test_layout_tables():
    result = layout_table(CASES / "extracted_ring.spice")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| n3 | driver output | 8.20 | 8 | no |" in lines
    assert "| n1 | driver output | 7.70 | 8 | yes |" in lines
    assert "| xstage2_edge | stage internal | 1.60 | 1.5 | no |" in lines
    pairs = lines[lines.index("| Net | Net | Coupling (fF) | Budget (fF) | Met |") + 2:]
    assert pairs == [
        "| n2 | xtrim2_t2 | 1.200 |  |  |",
        "| n1 | n3 | 0.700 | 0.5 | no |",
        "| n2 | stage2_in | 0.600 | 0.5 | no |",
        "| stage2_in | trim1_out | 0.450 | 0.5 | yes |",
        "| stage2_in | xstage2_edge_b | 0.200 | 0.5 | yes |",
    ]


def test_layout_table_of_a_netlist_without_ring_nodes_fails():
    result = layout_table(CASES / "extracted_small.spice")
    assert result.returncode != 0
    assert "stage1_in" in result.stderr
    assert "|" not in result.stdout
