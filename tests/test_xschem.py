import shutil
from pathlib import Path

import pytest

from tunrosc import xschem
from tunrosc.xschem import XschemError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "xschem/tunrosc_tb.sch"
SYMBOL = ROOT / "xschem/tunrosc.sym"
SPICE = ROOT / "ip/tunrosc.spice"
PORTS = ["VDD", "VSS", "EN", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "CLK"]


def bench_copy(folder, symbol):
    shutil.copy(BENCH, folder / BENCH.name)
    shutil.copy(symbol, folder / "tunrosc.sym")
    return folder / BENCH.name


# the drawn testbench

def test_bench_instance_follows_port_order(tmp_path):
    netlist = xschem.check_schematic(BENCH, SYMBOL, SPICE, "tunrosc", "xdut", tmp_path)
    nets, cell = xschem.instance_line(netlist.read_text(), "xdut")
    assert cell == "tunrosc"
    assert nets == ["vdd", "0", "enable", "trim4", "trim3", "trim2", "trim1", "trim0", "clk"]


def test_symbol_pins_are_the_subckt_ports():
    assert xschem.subckt_ports(SPICE, "tunrosc") == PORTS
    xschem.check_symbol(xschem.symbol_pins(SYMBOL), xschem.subckt_ports(SPICE, "tunrosc"))


def test_swapped_symbol_is_rejected(tmp_path):
    symbol = CASES / "xschem_swapped.sym"
    with pytest.raises(XschemError, match="differ from the subckt ports"):
        xschem.check_symbol(xschem.symbol_pins(symbol), PORTS)

    # the instance check alone, on the bench netlisted with the swapped symbol
    schematic = bench_copy(tmp_path, symbol)
    netlist = xschem.netlist(schematic, tmp_path / "netlist")
    nets, cell = xschem.instance_line(netlist.read_text(), "xdut")
    assert nets[2:4] == ["trim4", "enable"]
    connections = xschem.connections(schematic, "xdut", tmp_path / "netlist")
    assert connections["EN"] == "enable"
    with pytest.raises(XschemError, match="net 3 of the instance line is trim4, but port EN"):
        xschem.check_instance(nets, cell, connections, PORTS, "tunrosc")


# reading

def test_continued_subckt_and_instance():
    text = (CASES / "xschem_continued.spice").read_text()
    assert xschem.subckt_ports(CASES / "xschem_continued.spice", "TUNROSC") == PORTS
    nets, cell = xschem.instance_line(text, "XDUT")
    assert nets == ["vdd", "0", "enable", "trim4", "trim3", "trim2", "trim1", "trim0", "clk"]
    assert cell == "tunrosc"


def test_missing_subckt_and_file():
    with pytest.raises(XschemError, match="no .subckt tunrosc_nope"):
        xschem.subckt_ports(SPICE, "tunrosc_nope")
    with pytest.raises(XschemError, match="missing or not a file"):
        xschem.subckt_ports(CASES / "xschem_nothing.spice", "tunrosc")


def test_garbled_symbols():
    with pytest.raises(XschemError, match="has no pins"):
        xschem.symbol_pins(CASES / "xschem_no_pins.sym")
    with pytest.raises(XschemError, match=":13: pin without a name"):
        xschem.symbol_pins(CASES / "xschem_unnamed_pin.sym")


def test_missing_instance_line():
    with pytest.raises(XschemError, match="no instance xdut"):
        xschem.instance_line((CASES / "xschem_no_instance.spice").read_text(), "xdut")


def test_garbled_nodemap():
    with pytest.raises(XschemError, match="pin without a net"):
        xschem.parse_nodemap("xdut VDD vdd VSS", "xdut")
    with pytest.raises(XschemError, match="no node map"):
        xschem.parse_nodemap("", "xdut")


def test_check_instance():
    connections = {port: port.lower() for port in PORTS}
    nets = [port.lower() for port in PORTS]
    xschem.check_instance(nets, "tunrosc", connections, PORTS, "tunrosc")
    with pytest.raises(XschemError, match="net 8 of the instance line is clk, but port TRIM0 is drawn to trim0"):
        xschem.check_instance(nets[:7] + ["clk", "trim0"], "tunrosc", connections, PORTS, "tunrosc")
    with pytest.raises(XschemError, match="8 nets"):
        xschem.check_instance(nets[:8], "tunrosc", connections, PORTS, "tunrosc")
    with pytest.raises(XschemError, match="calls tunrosc_gate"):
        xschem.check_instance(nets, "tunrosc_gate", connections, PORTS, "tunrosc")


# batch runs that must fail

def test_missing_symbol_fails(tmp_path):
    with pytest.raises(XschemError, match="nosuch_tunrosc +IS MISSING"):
        xschem.netlist(CASES / "xschem_missing_symbol.sch", tmp_path)


def test_missing_xschem_fails(tmp_path):
    with pytest.raises(XschemError, match="noxschem is not installed"):
        xschem.netlist(BENCH, tmp_path, program="noxschem")


def test_no_netlist_fails(tmp_path):
    program = tmp_path / "silent"
    program.write_text("#!/bin/sh\nexit 0\n")
    program.chmod(0o755)
    with pytest.raises(XschemError, match="wrote no netlist"):
        xschem.netlist(BENCH, tmp_path / "netlist", program=str(program))
