"""Synthesise the MCS decoder to sg13g2 cells and write it as SPICE."""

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


def yosys_script(rtl, liberty, json_out, verilog_out, constraints):
    """Return the synthesis script: generic synth, kit flops, abc, ties, port buffers.

    abc maps each module on its own before the flatten, so the level count shares no
    gate with the selects and loads none of their nets. With a delay target abc also
    buffers q8, which feeds every select.
    """
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang --keep-hierarchy {rtl}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP}",
        f"dfflibmap -liberty {liberty}",
        f"abc -D {DELAY_PS} -constr {constraints} -liberty {liberty}",
        "flatten",
        "opt_clean -purge",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "insbuf -buf sg13g2_buf_1 A X",
        "check -assert",
        "stat",
        f"write_json {json_out}",
        f"write_verilog -noattr -noexpr {verilog_out}",
        "",
    ])


def run_yosys(rtl=RTL, build=BUILD, liberty=LIBERTY):
    """Synthesise rtl; return the paths of the JSON and Verilog netlists."""
    build.mkdir(parents=True, exist_ok=True)
    json_out = build / f"{TOP}.json"
    verilog_out = build / f"{TOP}_syn.v"
    script = build / f"{TOP}.ys"
    constraints = build / f"{TOP}.constr"
    constraints.write_text(CONSTRAINTS)
    script.write_text(yosys_script(rtl, liberty, json_out, verilog_out, constraints))
    for path in (json_out, verilog_out):
        path.unlink(missing_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", str(build / f"{TOP}_yosys.log"), "-s", str(script)],
                            env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed ({result.returncode}):\n{result.stderr[-2000:]}")
    if not json_out.exists() or not verilog_out.exists():
        raise NetlistError("yosys wrote no netlist")
    return json_out, verilog_out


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
    for count, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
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
                nets.append(f"x{count}_{pin.lower()}")
            else:
                raise NetlistError(f"pin {pin} of {kind} ({name}) is not connected")
        for pin in cell["connections"]:
            if pin not in cell_pins[kind]:
                raise NetlistError(f"pin {pin} of {kind} is not in the kit's subcircuit")
        body.append(f"x{count} {' '.join(nets)} {kind}")

    header = [title, ""] + wrap([".subckt", TOP] + list(ports))
    return "\n".join(header + body + [f".ends {TOP}", ""])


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
        log(f"wrote {verilog_out.relative_to(ROOT)}")
    except (NetlistError, OSError, KeyError, json.JSONDecodeError) as error:
        log(f"logic_netlist: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
