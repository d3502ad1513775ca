import subprocess
import sys
from pathlib import Path

import pytest

from tunrosc.measure import MeasurementError
from tunrosc.wires import flatten, net_map, netlist, unresolved, wire_loads

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "ip"))
from tunrosc_wires import schematic as ip_schematic  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_flatten_names_inner_nets_by_instance():
    leaves, nets = flatten(case("wires_schematic.spice"), "top")
    assert nets == ["mid", "xa.inner", "j1", "j2"]
    assert leaves[0].name == "xa.xn"
    assert leaves[0].nets == ("xa.inner", "in", "vss", "vss")


def test_known_loads():
    loads = wire_loads(case("wires_schematic.spice"), case("wires_extracted.spice"), "top")
    assert loads["mid"] == pytest.approx(4.25e-15)
    assert loads["xa.inner"] == pytest.approx(1.0e-15)
    # the chain runs mid, j1, j2, out: a reversed walk would swap these two
    assert loads["j1"] == pytest.approx(1.75e-15)
    assert loads["j2"] == pytest.approx(0.5e-15)


def test_netlist_order_does_not_matter():
    lines = case("wires_extracted.spice").splitlines()
    body = lines[2:-1]
    reordered = "\n".join(lines[:2] + body[::-1] + lines[-1:]) + "\n"
    forward = net_map(case("wires_schematic.spice"), case("wires_extracted.spice"), "top")
    backward = net_map(case("wires_schematic.spice"), reordered, "top")
    assert forward == backward
    assert forward["j1"] == "net_a"


def test_unit_length_that_differs_fails():
    with pytest.raises(MeasurementError, match="resistor chains"):
        net_map(case("wires_schematic.spice"), case("wires_extracted_length.spice"), "top")


def test_missing_labelled_net_fails():
    with pytest.raises(MeasurementError, match="xa.inner"):
        net_map(case("wires_schematic.spice"), case("wires_extracted_missing.spice"), "top")


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError):
        net_map(case("wires_schematic.spice"), "* empty\n", "top")


def test_written_lines():
    text = netlist({"mid": 4.24e-15, "xa.inner": 1.04e-15, "j2": 0.0}, "xdut", "a test")
    assert "cw_mid xdut.mid 0 4.2f" in text.splitlines()
    assert "cw_xa_inner xdut.xa.inner 0 1.0f" in text.splitlines()
    assert "cw_j2" not in text


def test_committed_loads_name_real_nets():
    assert unresolved((ROOT / "ip/tunrosc_wires.spice").read_text(), ip_schematic(), "tunrosc", "xdut") == []


def test_misspelled_node_is_found():
    found = unresolved(case("wires_misspelled.spice"), ip_schematic(), "tunrosc", "xdut")
    assert found == ["xdut.xstage2.edgeb"]


def test_other_element_fails():
    with pytest.raises(MeasurementError):
        unresolved("rw xdut.n1 0 1k\n", ip_schematic(), "tunrosc", "xdut")


def test_generator_fails_on_missing_extraction(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "ip/tunrosc_wires.py"),
                             "--extracted", str(tmp_path / "none.spice"), "--output", str(tmp_path / "w.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert not (tmp_path / "w.spice").exists()
