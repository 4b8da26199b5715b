"""Writers of the synthesised decoder (SPICE, Verilog) and the check of the flow's routed copy."""

import json
import re

import pytest

from mbark import logic_netlist
from mbark.logic_netlist import (NetlistError, check_routed, read_routed, read_spice_cells, read_subckt_pins,
                                 spice_netlist, verilog_netlist)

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


# Verilog for the flow

def two_cells():
    """q1 q2 -> nand2 (x1) -> net 5 -> inverter (x2) -> fb1."""
    inverter = {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]},
                "port_directions": {"A": "input", "Y": "output"}}
    return module({"$abc$1": nand(A=[2], B=[3], Y=[5]), "$abc$2": inverter})


def test_verilog_known_answer():
    print("writing two cells as Verilog")
    lines = verilog_netlist(two_cells(), "// title").splitlines()
    assert lines[0] == "// title"
    assert "(* keep_hierarchy *)" in lines
    assert "module mcs_decoder (q, fb);" in lines
    assert "  input [2:1] q;" in lines and "  output [1:1] fb;" in lines
    assert "  wire n5;" in lines
    assert "  sg13g2_nand2_1 x1 (.A(q[1]), .B(q[2]), .Y(n5));" in lines
    assert "  sg13g2_inv_1 x2 (.A(n5), .Y(fb[1]));" in lines
    assert lines[-1] == "endmodule"


def test_verilog_swapped_inputs_change_the_line():
    cells = {"$abc$1": nand(A=[3], B=[2], Y=[4])}
    assert "  sg13g2_nand2_1 x1 (.A(q[2]), .B(q[1]), .Y(fb[1]));" in verilog_netlist(module(cells), "//").splitlines()


def test_verilog_constant_pin_fails():
    cells = {"$abc$1": nand(A=["1"], B=[3], Y=[4])}
    with pytest.raises(NetlistError, match="constant"):
        verilog_netlist(module(cells), "//")


def test_spice_and_verilog_share_names():
    spice = spice_netlist(two_cells(), KIT_PINS, ["q1", "q2", "fb1", "vdd", "vss"], "* title")
    ports, cells = read_spice_cells(spice, KIT_PINS)
    assert ports == ["q1", "q2", "fb1", "vdd", "vss"]
    assert cells == {"x1": ("sg13g2_nand2_1", {"Y": "n5", "A": "q1", "B": "q2"}),
                     "x2": ("sg13g2_inv_1", {"Y": "fb1", "A": "n5"})}
    assert "  sg13g2_inv_1 x2 (.A(n5), .Y(fb[1]));" in verilog_netlist(two_cells(), "//").splitlines()


def test_unreadable_spice_cell_fails():
    text = ".subckt mcs_decoder q1 fb1 vdd vss\nx1 fb1 q1 vdd sg13g2_inv_1\n.ends mcs_decoder\n"
    with pytest.raises(NetlistError, match="unreadable"):
        read_spice_cells(text, KIT_PINS)


# Routed decoder against the subcircuit

def expected_two_cells():
    return read_spice_cells(spice_netlist(two_cells(), KIT_PINS, ["q1", "q2", "fb1", "vdd", "vss"], "*"), KIT_PINS)


def dump(cells=None, pins=None, nets=None):
    """A flow dump of two_cells as routed unchanged; each argument replaces or adds entries."""
    listed = {"x1": "sg13g2_nand2_1", "x2": "sg13g2_inv_1"} | (cells or {})
    wired = {("x1", "A"): "q[1]", ("x1", "B"): "q[2]", ("x1", "Y"): "decoder/n5",
             ("x2", "A"): "decoder/n5", ("x2", "Y"): "fb[1]"} | (pins or {})
    records = {"q[1]": "ports q[1] root q[1] via - outside 2", "q[2]": "ports q[2] root q[2] via - outside 1",
               "decoder/n5": "ports - root - via - outside 0", "fb[1]": "ports fb[1] root - via - outside 0"}
    records |= nets or {}
    lines = [f"cell {name} {kind}" for name, kind in listed.items() if kind]
    lines += [f"pin {cell} {pin} {net}" for (cell, pin), net in wired.items() if net]
    lines += [f"net {name} {record}" for name, record in records.items()]
    return read_routed("\n".join(lines) + "\n")


def problems(**changes):
    ports, expected = expected_two_cells()
    found = check_routed(ports, expected, dump(**changes))
    print("\n".join(found) or "no difference")
    return found


def test_unchanged_route_passes():
    assert problems() == []


def test_buffer_on_q_fails():
    found = problems(pins={("x1", "A"): "net9"}, nets={"net9": "ports - root q[1] via sg13g2_buf_1 outside 0"})
    assert any("x1.A" in problem for problem in found)


def test_swapped_inputs_fail():
    found = problems(pins={("x1", "A"): "q[2]", ("x1", "B"): "q[1]"})
    assert any("x1.A" in problem for problem in found) and any("x1.B" in problem for problem in found)


def test_resized_cell_fails():
    assert any("sg13g2_inv_2" in problem for problem in problems(cells={"x2": "sg13g2_inv_2"}))


def test_extra_and_missing_cells_fail():
    assert any("x3" in problem for problem in problems(cells={"x3": "sg13g2_buf_1"}))
    assert any("x2" in problem and "missing" in problem for problem in problems(cells={"x2": None}))


def test_outside_load_on_decoder_net_fails():
    found = problems(nets={"decoder/n5": "ports - root - via - outside 1"})
    assert any("outside" in problem for problem in found)


def test_select_on_wrong_port_fails():
    found = problems(pins={("x2", "Y"): "fb[2]"}, nets={"fb[2]": "ports fb[2] root - via - outside 0"})
    assert any("x2.Y" in problem for problem in found)


def clocked():
    """A code flop: its CLK and RESET_B come from the shared inputs."""
    flop = {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [6], "D": [2], "RESET_B": [7], "Q": [4]},
            "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}}
    ports = {"clk": {"direction": "input", "bits": [6]}, "rst_n": {"direction": "input", "bits": [7]},
             "q": {"direction": "input", "bits": [2, 3], "offset": 1},
             "fb": {"direction": "output", "bits": [4], "offset": 1}}
    names = ["clk", "rst_n", "q1", "q2", "fb1", "vdd", "vss"]
    return read_spice_cells(spice_netlist(module({"$d": flop}, ports), KIT_PINS, names, "*"), KIT_PINS)


def clock_problems(clock, reset="ports rst_n root rst_n via - outside 9"):
    text = ("cell x1 sg13g2_dfrbpq_1\npin x1 CLK clknet_0\npin x1 D q[1]\npin x1 RESET_B rst_n\npin x1 Q fb[1]\n"
            f"net clknet_0 {clock}\nnet q[1] ports q[1] root q[1] via - outside 0\n"
            f"net rst_n {reset}\nnet fb[1] ports fb[1] root - via - outside 0\n")
    ports, expected = clocked()
    found = check_routed(ports, expected, read_routed(text))
    print("\n".join(found) or "no difference")
    return found


def test_clock_tree_buffers_pass():
    assert clock_problems("ports - root clk via sg13g2_buf_8,sg13g2_buf_16 outside 12") == []


def test_clock_through_inverter_fails():
    assert clock_problems("ports - root clk via sg13g2_inv_8,sg13g2_buf_16 outside 12")


def test_clock_from_reset_fails():
    assert clock_problems("ports - root rst_n via sg13g2_buf_8 outside 12")
    assert clock_problems("ports - root clk via - outside 3", reset="ports - root clk via - outside 3")


def test_garbled_dump_fails():
    with pytest.raises(NetlistError, match="line 2"):
        read_routed("cell x1 sg13g2_inv_1\npin x1 A\n")
    with pytest.raises(NetlistError, match="line 1"):
        read_routed("net n5 ports - root - via - outside many\n")


def test_empty_dump_fails():
    with pytest.raises(NetlistError, match="no decoder cell"):
        read_routed("")


def test_check_without_dump_fails(tmp_path):
    spice = tmp_path / "decoder.sp"
    spice.write_text(spice_netlist(two_cells(), KIT_PINS, ["q1", "q2", "fb1", "vdd", "vss"], "*"))
    assert logic_netlist.check_main(tmp_path / "missing.txt", spice) == 1


def test_synthesised_decoder_matches_itself(tmp_path):
    print("synthesising the decoder and checking a route that kept every cell")
    json_out, verilog = logic_netlist.run_yosys(build=tmp_path)
    design = json.loads(json_out.read_text())["modules"][logic_netlist.TOP]
    spice = spice_netlist(design, KIT_PINS, logic_netlist.PORTS, "*")
    ports, expected = read_spice_cells(spice, KIT_PINS)
    instances = re.findall(r"^  (sg13g2_\w+) (x\d+) \((.*)\);$", verilog.read_text(), re.M)
    assert len(instances) == len(expected) == len(design["cells"])
    lines, nets = [], set()
    for kind, name, connections in instances:
        lines.append(f"cell {name} {kind}")
        for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", connections):
            flow_net = net if "[" in net or net in ("clk", "rst_n") else f"decoder/{net}"
            lines.append(f"pin {name} {pin} {flow_net}")
            nets.add(flow_net)
    for net in sorted(nets):
        port = not net.startswith("decoder/")
        driven = not port or any(net.startswith(group) for group in ("fb", "selp", "seln", "selcm", "code"))
        lines.append(f"net {net} ports {net if port else '-'} root {'-' if driven else net} via - outside 0")
    assert check_routed(ports, expected, read_routed("\n".join(lines))) == []


# Fanout limit

def inverters(count):
    """q1 drives count inverters, each to its own output bit."""
    cells = {f"$abc${k}": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [10 + k]},
                           "port_directions": {"A": "input", "Y": "output"}} for k in range(count)}
    ports = {"q": {"direction": "input", "bits": [2], "offset": 1},
             "fb": {"direction": "output", "bits": [10 + k for k in range(count)], "offset": 1}}
    return module(cells, ports)


def test_fanout_at_limit_passes():
    logic_netlist.check_fanout(inverters(8), limit=8)


def test_fanout_over_limit_fails():
    with pytest.raises(NetlistError, match=r"q1 \(9\)"):
        logic_netlist.check_fanout(inverters(9), limit=8)


def test_output_port_counts_as_a_load():
    print("one select drives its port and seven inverters")
    design = inverters(8)
    for k in range(1, 8):
        design["cells"][f"$abc${k}"]["connections"]["A"] = [10]
    logic_netlist.check_fanout(design, limit=8)
    with pytest.raises(NetlistError, match=r"fb1 \(8\)"):
        logic_netlist.check_fanout(design, limit=7)
