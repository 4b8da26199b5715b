"""SPICE writer of the synthesised decoder: kit pin order, ports and failures."""

import pytest

from mbark import logic_netlist
from mbark.logic_netlist import NetlistError, read_subckt_pins, spice_netlist

KIT_PINS = read_subckt_pins(logic_netlist.CELL_SPICE.read_text())


def module(cells, ports=None):
    """A mapped module in Yosys JSON form: q1 q2 in (bits 2, 3), fb1 out (bit 4)."""
    ports = ports or {
        "q": {"direction": "input", "bits": [2, 3], "offset": 1},
        "fb": {"direction": "output", "bits": [4], "offset": 1},
    }
    return {"ports": ports, "cells": cells}


def nand(kind="sg13g2_nand2_1", **connections):
    return {"type": kind, "connections": connections or {"A": [2], "B": [3], "Y": [4]},
            "port_directions": {"A": "input", "B": "input", "Y": "output"}}


def test_reads_kit_order_with_continuation():
    text = ".subckt cella Y A\n+ B VDD VSS\nx1 a b c\n.ends\n.SUBCKT cellb X A VDD VSS w=1u\n"
    assert read_subckt_pins(text) == {"cella": ["Y", "A", "B", "VDD", "VSS"], "cellb": ["X", "A", "VDD", "VSS"]}


def test_kit_nand_order_known():
    assert KIT_PINS["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert KIT_PINS["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_instance_follows_kit_order():
    print("writing one nand2 with its pins given out of order")
    cells = {"$abc$1": nand(B=[3], Y=[4], A=[2])}
    text = spice_netlist(module(cells), KIT_PINS, ["q1", "q2", "fb1", "vdd", "vss"], "* title")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert ".subckt mcs_decoder q1 q2 fb1 vdd vss" in lines
    assert "x1 fb1 q1 q2 vdd vss sg13g2_nand2_1" in lines
    assert lines[-1] == ".ends mcs_decoder"


def test_swapped_inputs_change_the_line():
    cells = {"$abc$1": nand(A=[3], B=[2], Y=[4])}
    text = spice_netlist(module(cells), KIT_PINS, ["q1", "q2", "fb1", "vdd", "vss"], "* title")
    assert "x1 fb1 q2 q1 vdd vss sg13g2_nand2_1" in text.splitlines()


def test_unknown_cell_fails():
    cells = {"$abc$1": nand(kind="nokit_nand2_1")}
    with pytest.raises(NetlistError, match="nokit_nand2_1"):
        spice_netlist(module(cells), KIT_PINS, ["q1", "q2", "fb1", "vdd", "vss"], "* title")


def test_unconnected_input_fails():
    cells = {"$abc$1": nand(A=[2], Y=[4])}
    with pytest.raises(NetlistError, match="pin B"):
        spice_netlist(module(cells), KIT_PINS, ["q1", "q2", "fb1", "vdd", "vss"], "* title")


def test_missing_port_fails():
    cells = {"$abc$1": nand()}
    with pytest.raises(NetlistError, match="fb2"):
        spice_netlist(module(cells), KIT_PINS, ["q1", "q2", "fb1", "fb2", "vdd", "vss"], "* title")


def test_ports_on_one_net_fail():
    ports = {"q": {"direction": "input", "bits": [2, 3], "offset": 1},
             "fb": {"direction": "output", "bits": [2], "offset": 1}}
    with pytest.raises(NetlistError, match="share one net"):
        spice_netlist(module({}, ports), KIT_PINS, ["q1", "q2", "fb1", "vdd", "vss"], "* title")


def test_constant_port_without_tie_fails():
    ports = {"q": {"direction": "input", "bits": [2, 3], "offset": 1},
             "fb": {"direction": "output", "bits": ["0"], "offset": 1}}
    with pytest.raises(NetlistError, match="constant"):
        spice_netlist(module({}, ports), KIT_PINS, ["q1", "q2", "fb1", "vdd", "vss"], "* title")


def test_main_fails_without_rtl(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_netlist, "RTL", tmp_path / "missing.sv")
    assert logic_netlist.main() == 1


def test_yosys_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module mcs_decoder (input logic a; endmodule\n")
    with pytest.raises(NetlistError, match="yosys failed"):
        logic_netlist.run_yosys(rtl=broken, build=tmp_path / "build")
