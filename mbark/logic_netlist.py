"""Decoder netlist for the decks and the flow."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_DIR = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = CELL_DIR / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = CELL_DIR / "spice/sg13g2_stdcell.spice"
CELL_VERILOG = [CELL_DIR / "verilog/sg13g2_udp.v", CELL_DIR / "verilog/sg13g2_stdcell.v"]

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/mcs_decoder.sv"
BUILD = ROOT / "build"
TOP = "mcs_decoder"

# Port order of the decoder subcircuit, as the stage top instantiates it.
PORTS = (["clk", "rst_n"] + [f"q{k}" for k in range(1, 15)]
         + [f"{name}{i}" for name in ("fb", "selp", "seln", "selcm") for i in range(1, 9)]
         + [f"code{b}" for b in range(4)] + ["vdd", "vss"])
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# Delay target (ps) and the environment abc maps against: each q comes from a small
# latch, each select drives one driver input and a wire across the array (15 fF).
DELAY_PS = 200
CONSTRAINTS = "set_driving_cell sg13g2_inv_1\nset_load 0.015\n"

# Liberty's fanout limit. The flow keeps the decoder's cells as they are, so a net over it stays
# a violation there. abc's default buffering allows 10, and 8 leaves q8 at 9 once the level count
# joins it, so abc buffers to 7.
MAX_FANOUT = 8
ABC_FANOUT = 7
ABC_SCRIPT = ("+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;&get,-n;&dch,-f;"
              f"&nf,-D,{DELAY_PS};&put;buffer,-N,{ABC_FANOUT};upsize,-D,{DELAY_PS};dnsize,-D,{DELAY_PS};stime,-p")


def yosys_script(rtl, liberty, json_out, constraints):
    """Return the synthesis script: generic synth, kit flops, abc, ties, port buffers.

    abc maps each module on its own before the flatten, so the level count shares no
    gate with the selects and loads none of their nets. Its script is the default one for
    a delay target, with the fanout limit of its buffering set; it buffers q8, which feeds
    every select.
    """
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang --keep-hierarchy {rtl}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP}",
        f"dfflibmap -liberty {liberty}",
        f"abc -script {ABC_SCRIPT} -constr {constraints} -liberty {liberty}",
        "flatten",
        "opt_clean -purge",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "insbuf -buf sg13g2_buf_1 A X",
        "check -assert",
        "stat",
        f"write_json {json_out}",
        "",
    ])


def run_yosys(rtl=RTL, build=BUILD, liberty=LIBERTY):
    """Synthesise rtl; return the paths of the JSON netlist and of the Verilog one the flow reads."""
    build.mkdir(parents=True, exist_ok=True)
    json_out = build / f"{TOP}.json"
    verilog_out = build / f"{TOP}_syn.v"
    script = build / f"{TOP}.ys"
    constraints = build / f"{TOP}.constr"
    constraints.write_text(CONSTRAINTS)
    script.write_text(yosys_script(rtl, liberty, json_out, constraints))
    for path in (json_out, verilog_out):
        path.unlink(missing_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", str(build / f"{TOP}_yosys.log"), "-s", str(script)],
                            env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed ({result.returncode}):\n{result.stderr[-2000:]}")
    if not json_out.exists():
        raise NetlistError("yosys wrote no netlist")
    try:
        module = json.loads(json_out.read_text())["modules"][TOP]
    except (json.JSONDecodeError, KeyError) as error:
        raise NetlistError(f"yosys netlist unreadable: {error}") from error
    check_fanout(module)
    verilog_out.write_text(verilog_netlist(module, VERILOG_TITLE))
    return json_out, verilog_out


def check_fanout(module, limit=MAX_FANOUT):
    """Fail on a net that drives more than limit cell inputs and output ports."""
    names = port_bits(module)
    loads = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(pin) == "input" and bits and not isinstance(bits[0], str):
                loads[bits[0]] = loads.get(bits[0], 0) + 1
    for port in module["ports"].values():
        if port["direction"] == "output":
            for bit in port["bits"]:
                loads[bit] = loads.get(bit, 0) + 1
    over = sorted(f"{names.get(bit, f'n{bit}')} ({count})" for bit, count in loads.items() if count > limit)
    if over:
        raise NetlistError(f"fanout over {limit}: {' '.join(over)}")


def read_subckt_pins(spice_text):
    """Map each .subckt name to its pin list, continuation lines included."""
    pins = {}
    lines = spice_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        ports = words[2:]
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            ports += following[1:].split()
        pins[words[1]] = [word for word in ports if "=" not in word]
    return pins


def port_bits(module):
    """Map each port bit to its SPICE name (q[3] -> q3, whether split or not; clk stays clk)."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        offset = port.get("offset", 0)
        for position, bit in enumerate(bits):
            split = re.fullmatch(r"(\w+)\[(\d+)\]", name)
            if split:
                net = f"{split.group(1)}{split.group(2)}"
            elif len(bits) == 1 and offset == 0:
                net = name
            else:
                net = f"{name}{offset + position}"
            if isinstance(bit, str):
                raise NetlistError(f"port {net} is tied to constant {bit}: no tie cell was mapped")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {net} share one net")
            names[bit] = net
    return names


def wrap(words, width=100):
    """Split a SPICE line into continuation lines of at most about width characters."""
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def named_cells(module):
    """Name the mapped cells x1, x2, ... in the order of Yosys's names, for SPICE and Verilog alike."""
    return [(f"x{count}", name, cell)
            for count, (name, cell) in enumerate(sorted(module["cells"].items()), start=1)]


def spice_netlist(module, cell_pins, ports, title):
    """Write the mapped module as a .subckt of kit cells, pins in the kit's order."""
    names = port_bits(module)
    missing = [port for port in ports if port not in names.values() and port not in SUPPLIES.values()]
    if missing:
        raise NetlistError(f"ports missing from the netlist: {' '.join(missing)}")

    def net(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if isinstance(bit, str):
            raise NetlistError(f"unresolved constant {bit}")
        return names.get(bit, f"n{bit}")

    body = []
    for instance, name, cell in named_cells(module):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} ({name}) is not in the kit's SPICE library")
        directions = cell.get("port_directions", {})
        nets = []
        for pin in cell_pins[kind]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif pin in cell["connections"] and cell["connections"][pin]:
                nets.append(net(cell["connections"][pin][0]))
            elif directions.get(pin) == "output":
                nets.append(f"{instance}_{pin.lower()}")
            else:
                raise NetlistError(f"pin {pin} of {kind} ({name}) is not connected")
        for pin in cell["connections"]:
            if pin not in cell_pins[kind]:
                raise NetlistError(f"pin {pin} of {kind} is not in the kit's subcircuit")
        body.append(f"{instance} {' '.join(nets)} {kind}")

    header = [title, ""] + wrap([".subckt", TOP] + list(ports))
    return "\n".join(header + body + [f".ends {TOP}", ""])


# Title of the Verilog netlist. The attribute keeps the module whole through the flow's synthesis,
# and the flow fixes its cells (dont_touch), so the flow times and routes these very gates.
VERILOG_TITLE = f"// {TOP}: kit cells as the stage decks simulate them"


def verilog_netlist(module, title):
    """Write the mapped module as structural Verilog with the SPICE writer's cell and net names."""
    port_bits(module)
    declarations, bit_names = [], {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        offset = port.get("offset", 0)
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or port.get("upto"):
            raise NetlistError(f"port {name} is not a plain vector")
        if len(bits) == 1 and offset == 0:
            bit_names[bits[0]] = name
            declarations.append(f"  {port['direction']} {name};")
        else:
            for position, bit in enumerate(bits):
                bit_names[bit] = f"{name}[{offset + position}]"
            declarations.append(f"  {port['direction']} [{offset + len(bits) - 1}:{offset}] {name};")

    wires, body = [], []
    for instance, name, cell in named_cells(module):
        connections = []
        for pin, bits in sorted(cell["connections"].items()):
            if not bits:
                continue
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of {cell['type']} ({name}) is tied to constant {bit}")
            if bit not in bit_names:
                bit_names[bit] = f"n{bit}"
                wires.append(f"  wire n{bit};")
            connections.append(f".{pin}({bit_names[bit]})")
        body.append(f"  {cell['type']} {instance} ({', '.join(connections)});")

    header = [title, "", "(* keep_hierarchy *)", f"module {TOP} ({', '.join(module['ports'])});"]
    return "\n".join(header + declarations + wires + body + ["endmodule", ""])


def read_spice_cells(spice_text, cell_pins, top=TOP):
    """Map each cell of subcircuit top to its kind and its signal pins' nets; return (ports, cells)."""
    lines = []
    for line in spice_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, cells, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == top:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            kind = words[-1]
            if kind not in cell_pins or len(words) != len(cell_pins[kind]) + 2:
                raise NetlistError(f"unreadable cell line: {line}")
            cells[words[0]] = (kind, {pin: net for pin, net in zip(cell_pins[kind], words[1:-1])
                                      if pin not in SUPPLIES})
    if ports is None:
        raise NetlistError(f"no subcircuit {top}")
    if not cells:
        raise NetlistError(f"subcircuit {top} has no cells")
    return ports, cells


def read_routed(text):
    """Read the flow's dump of the decoder: cell, pin and net lines (see flow/run.sh)."""
    cells, pins, nets = {}, {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "cell" and len(words) == 3:
                cells[words[1]] = words[2]
            elif words[0] == "pin" and len(words) == 4:
                pins[(words[1], words[2])] = words[3]
            elif words[0] == "net" and len(words) == 10 and words[2::2] == ["ports", "root", "via", "outside"]:
                listed = [[] if value == "-" else value.split(",") for value in (words[3], words[7])]
                nets[words[1]] = {"ports": listed[0], "root": words[5], "via": listed[1],
                                  "outside": int(words[9])}
            else:
                raise ValueError
        except ValueError:
            raise NetlistError(f"line {number} of the flow's dump unreadable: {line}") from None
    if not cells:
        raise NetlistError("the flow's dump holds no decoder cell")
    return cells, pins, nets


def spice_name(name):
    """Name a flow port or bit as the subcircuit does: q[8] -> q8."""
    return re.sub(r"\[(\d+)\]$", r"\1", name)


# Inputs shared with the rest of the stage logic: the flow may drive them through buffers
# (clock tree, reset fanout), which the decks leave out.
SHARED_INPUTS = ("clk", "rst_n")
BUFFERS = re.compile(r"sg13g2_(buf|dlygate)\w*")
DANGLING = re.compile(r"x\d+_\w+")


def check_routed(ports, expected, routed):
    """List every way the routed decoder differs from the subcircuit; empty when it is the same."""
    cells, pins, nets = routed
    problems = []
    for name in sorted(set(expected) - set(cells)):
        problems.append(f"cell {name} ({expected[name][0]}) is missing from the flow")
    for name in sorted(set(cells) - set(expected)):
        problems.append(f"cell {name} ({cells[name]}) is in the flow only")
    forward, backward = {}, {}
    for name in sorted(set(expected) & set(cells)):
        kind, wanted = expected[name]
        if cells[name] != kind:
            problems.append(f"cell {name} is {cells[name]} in the flow, {kind} in the subcircuit")
            continue
        extra = sorted(pin for (cell, pin) in pins if cell == name and pin not in wanted)
        if extra:
            problems.append(f"cell {name}: pins {' '.join(extra)} are in the flow only")
        for pin, net in sorted(wanted.items()):
            where = f"{name}.{pin} ({net})"
            if (name, pin) not in pins:
                problems.append(f"{where} is missing from the flow")
                continue
            found = pins[(name, pin)]
            if DANGLING.fullmatch(net):
                if found != "-":
                    problems.append(f"{where} is open in the subcircuit, on {found} in the flow")
                continue
            if found == "-" or found not in nets:
                problems.append(f"{where} has no net in the flow ({found})")
                continue
            record = nets[found]
            root = spice_name(record["root"])
            if net in SHARED_INPUTS:
                if root != net or not all(BUFFERS.fullmatch(cell) for cell in record["via"]):
                    chain = " ".join(record["via"]) or "no cell"
                    problems.append(f"{where} comes from {record['root']} through {chain} in the flow")
                continue
            if forward.setdefault(net, found) != found or backward.setdefault(found, net) != net:
                problems.append(f"{where}: nets {net} and {found} do not pair one to one")
            if net in SUPPLIES.values():
                problems.append(f"{where} is tied to a rail in the subcircuit")
            elif net in ports:
                if [spice_name(port) for port in record["ports"]] != [net]:
                    problems.append(f"{where} is on {found} in the flow, with ports {record['ports']}")
                if root not in ("-", net) or record["via"]:
                    problems.append(f"{where} is driven through {' '.join(record['via'])} in the flow")
            elif record["ports"] or root != "-":
                problems.append(f"{where}: internal net {found} reaches a port in the flow")
            if root == "-" and record["outside"]:
                problems.append(f"{where}: {found} drives {record['outside']} cells outside the decoder")
    return problems


def check_main(dump, spice=None):
    """Compare the flow's dump of the routed decoder with the subcircuit that the decks include."""
    spice = Path(spice) if spice else BUILD / f"{TOP}.sp"
    try:
        ports, expected = read_spice_cells(spice.read_text(), read_subckt_pins(CELL_SPICE.read_text()))
        routed = read_routed(Path(dump).read_text())
    except (NetlistError, OSError) as error:
        log(f"logic_netlist: {error}")
        return 1
    problems = check_routed(ports, expected, routed)
    for problem in problems:
        log(f"  {problem}")
    if problems:
        log(f"the routed decoder differs from {spice.name} in {len(problems)} places")
        return 1
    log(f"the routed decoder is {spice.name}: {len(expected)} cells, the same kinds and connections")
    return 0


def main():
    try:
        if not RTL.exists():
            raise NetlistError(f"{RTL} not found")
        if not CELL_SPICE.exists():
            raise NetlistError(f"{CELL_SPICE} not found")
        log(f"synthesising {RTL.relative_to(ROOT)} with {LIBERTY.name}")
        json_out, verilog_out = run_yosys(rtl=RTL)
        design = json.loads(json_out.read_text())
        module = design["modules"][TOP]
        cell_pins = read_subckt_pins(CELL_SPICE.read_text())
        title = f"* {TOP}: generated by mbark.logic_netlist (Yosys on {RTL.name}, sg13g2 standard cells)"
        text = spice_netlist(module, cell_pins, PORTS, title)
        target = BUILD / f"{TOP}.sp"
        target.write_text(text)
        kinds = {}
        for cell in module["cells"].values():
            kinds[cell["type"]] = kinds.get(cell["type"], 0) + 1
        log(f"wrote {target.relative_to(ROOT)}: {len(module['cells'])} cells")
        for kind in sorted(kinds):
            log(f"  {kind:24s} {kinds[kind]}")
        log(f"wrote {verilog_out.relative_to(ROOT)}: the same cells, for the flow")
    except (NetlistError, OSError, KeyError, json.JSONDecodeError) as error:
        log(f"logic_netlist: {error}")
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["check"] and len(sys.argv) in (3, 4):
        sys.exit(check_main(*sys.argv[2:]))
    if len(sys.argv) > 1:
        log("usage: python3 -m mbark.logic_netlist [check DUMP [SPICE]]")
        sys.exit(2)
    sys.exit(main())
