"""MCS decoder against the switching table, in RTL and as synthesised kit cells."""

import csv
import json
import subprocess
from pathlib import Path

import pytest

from mbark import logic_netlist

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests/fixtures/mcs_table2.csv"
BUBBLES = ROOT / "tests/cases/mcs_bubbles.csv"
SELECT_OF = {"F/B": "fb", "+Vref": "selp", "-Vref": "seln", "CM": "selcm"}
GROUPS = ("fb", "selp", "seln", "selcm")


def read_csv(path):
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def thermometer(level):
    return (1 << level) - 1


def cap_states(groups):
    """Name what each cap is switched to; a cap with two selects gets both, none is 'open'."""
    names = {"fb": "F/B", "selp": "+Vref", "seln": "-Vref", "selcm": "CM"}
    states = []
    for cap in range(1, 9):
        on = [names[group] for group in GROUPS if groups[group] >> (cap - 1) & 1]
        states.append(" & ".join(on) if on else "open")
    return states


def bench_source(vectors):
    """A testbench that resets, then applies each q, prints the selects, clocks and prints code."""
    lines = [
        "`timescale 1ns/10ps",
        "module tb;",
        "  logic clk = 0, rst_n = 1;",
        "  logic [14:1] q = '0;",
        "  wire [8:1] fb, selp, seln, selcm;",
        "  wire [3:0] code;",
        "  mcs_decoder dut (.clk(clk), .rst_n(rst_n), .q(q), .fb(fb), .selp(selp), .seln(seln),",
        "                   .selcm(selcm), .code(code));",
        "  initial begin",
        "    #2 rst_n = 0;",
        "    #5 $display(\"reset %b\", code);",
        "    rst_n = 1;",
    ]
    for pattern in vectors:
        lines += [
            f"    #5 q = 14'd{pattern};",
            "    #5 $display(\"sel %b %b %b %b %b\", q, fb, selp, seln, selcm);",
            "    clk = 1;",
            "    #2 $display(\"code %b\", code);",
            "    #3 clk = 0;",
        ]
    lines += [
        "    #2 rst_n = 0;",
        "    #2 $display(\"reset %b\", code);",
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def simulate(sources, vectors, work):
    """Run the testbench in Icarus; return the reset codes and, per vector, selects and code."""
    work.mkdir(parents=True, exist_ok=True)
    bench = work / "tb.sv"
    bench.write_text(bench_source(vectors))
    binary = work / "tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    resets, results = [], []
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["reset"]:
            resets.append(words[1])
        elif words[:1] == ["sel"]:
            results.append({"q": int(words[1], 2)} | {g: int(w, 2) for g, w in zip(GROUPS, words[2:6])})
        elif words[:1] == ["code"]:
            results[-1]["code"] = words[1]
    assert len(results) == len(vectors)
    return resets, results


@pytest.fixture(scope="module")
def gate_netlist(tmp_path_factory):
    build = tmp_path_factory.mktemp("synth")
    print(f"synthesising the decoder in {build}")
    _, verilog = logic_netlist.run_yosys(build=build)
    return verilog


@pytest.fixture(scope="module", params=["rtl", "gates"])
def views(request, gate_netlist):
    if request.param == "rtl":
        return request.param, [logic_netlist.RTL]
    return request.param, [gate_netlist] + logic_netlist.CELL_VERILOG


def test_table_fixture_is_complete():
    table = read_csv(TABLE)
    assert [int(row["L"]) for row in table] == list(range(15))
    for row in table:
        assert int(row["code"], 2) == int(row["L"]) + 1
        assert int(row["D"]) == int(row["L"]) - 7
        states = [row[f"C{cap}"] for cap in range(1, 9)]
        assert states.count("F/B") == 1
        assert set(states) <= set(SELECT_OF)


def test_every_code_matches_table(views, tmp_path):
    name, sources = views
    table = read_csv(TABLE)
    print(f"driving codes 0..14 through the {name}")
    resets, results = simulate(sources, [thermometer(int(row["L"])) for row in table], tmp_path)
    assert resets == ["0000", "0000"]
    for row, result in zip(table, results):
        level = int(row["L"])
        expected = [row[f"C{cap}"] for cap in range(1, 9)]
        assert cap_states(result) == expected, f"L = {level}"
        assert int(result["code"], 2) == level, f"code after clk rise, L = {level}"


def test_bubbles_as_listed(views, tmp_path):
    name, sources = views
    cases = read_csv(BUBBLES)
    assert len(cases) >= 2
    _, results = simulate(sources, [int(case["q"], 2) for case in cases], tmp_path)
    for case, result in zip(cases, results):
        states = cap_states(result)
        print(f"{name}: q14..q1 = {case['q']}: {' | '.join(states)}; code {result['code']}")
        assert states == [case[f"C{cap}"] for cap in range(1, 9)], case["q"]
        assert result["code"] == case["code"], case["q"]


def test_netlist_matches_kit_pin_counts(tmp_path):
    print("writing the SPICE netlist from a fresh synthesis")
    json_out, _ = logic_netlist.run_yosys(build=tmp_path)

    module = json.loads(json_out.read_text())["modules"][logic_netlist.TOP]
    pins = logic_netlist.read_subckt_pins(logic_netlist.CELL_SPICE.read_text())
    text = logic_netlist.spice_netlist(module, pins, logic_netlist.PORTS, "* title")
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == len(module["cells"])
    for words in instances:
        assert len(words) == len(pins[words[-1]]) + 2, words
        assert words[-3:-1] == ["vdd", "vss"], words
