"""Synthesised decoder as kit transistors in ngspice at tt: selects for three codes, code, q-to-select delay."""

import json
import subprocess

import pytest

from mbark import logic_netlist
from test_decoder import GROUPS, TABLE, cap_states, read_csv, thermometer

MODELS = logic_netlist.PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = logic_netlist.PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
LEVELS = (3, 11, 7)
STEP_NS = 10.0
SUPPLY = 1.2


def deck(netlist):
    """Apply each level for STEP_NS; clk rises 4 ns into every step after the first."""
    lines = [
        "* decoder netlist at tt",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".include {logic_netlist.CELL_SPICE}",
        f".include {netlist}",
        ".temp 27",
        f"vdd vdd 0 {SUPPLY}",
        f"vrst rst_n 0 {SUPPLY}",
        f"vclk clk 0 pulse(0 {SUPPLY} {STEP_NS + 4}n 100p 100p {STEP_NS / 2}n {STEP_NS}n)",
    ]
    # drive each q through a kit inverter, as a comparator's latch would; the source carries NOT q
    for k in range(1, 15):
        points = ["0", f"{0 if thermometer(LEVELS[0]) >> (k - 1) & 1 else SUPPLY}"]
        for step, level in enumerate(LEVELS[1:], start=1):
            before = 0 if thermometer(LEVELS[step - 1]) >> (k - 1) & 1 else SUPPLY
            after = 0 if thermometer(level) >> (k - 1) & 1 else SUPPLY
            points += [f"{step * STEP_NS}n", f"{before}", f"{step * STEP_NS + 0.1}n", f"{after}"]
        lines.append(f"vq{k} qb{k} 0 pwl({' '.join(points)})")
        lines.append(f"xq{k} q{k} qb{k} vdd 0 sg13g2_inv_1")
    outputs = [f"{group}{cap}" for group in GROUPS for cap in range(1, 9)] + [f"code{b}" for b in range(4)]
    lines += [f"xl{net} {net} 0 cparasitic c=15f" for net in outputs]
    lines.append(f"xdec clk rst_n {' '.join(f'q{k}' for k in range(1, 15))} {' '.join(outputs)} vdd 0 mcs_decoder")
    lines += [".control", f"tran 10p {len(LEVELS) * STEP_NS}n", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(f"v({net})" for net in outputs)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.skipif(not MODELS.exists(), reason="kit models not installed")
def test_netlist_selects_in_ngspice(tmp_path):
    print("synthesising and simulating the decoder netlist at tt")
    json_out, _ = logic_netlist.run_yosys(build=tmp_path)
    module = json.loads(json_out.read_text())["modules"][logic_netlist.TOP]
    pins = logic_netlist.read_subckt_pins(logic_netlist.CELL_SPICE.read_text())
    netlist = tmp_path / "mcs_decoder.sp"
    netlist.write_text(logic_netlist.spice_netlist(module, pins, logic_netlist.PORTS, "* decoder"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                          + "".join(f"osdi {OSDI}/{name}.osdi\n" for name in ("psp103", "psp103_nqs")))
    (tmp_path / "run.sp").write_text(deck(netlist))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    names, *rows = (tmp_path / "waves.txt").read_text().split("\n")
    rows = [[float(word) for word in row.split()] for row in rows if row.strip()]
    assert len(names.split()) == 37 and rows, names
    times = [row[0] for row in rows]

    def at(time_ns):
        index = min(range(len(times)), key=lambda i: abs(times[i] - time_ns * 1e-9))
        return rows[index][1:]

    table = {int(row["L"]): [row[f"C{cap}"] for cap in range(1, 9)] for row in read_csv(TABLE)}
    worst = 0.0
    for step, level in enumerate(LEVELS):
        volts = at((step + 0.9) * STEP_NS)
        assert all(v < 0.1 * SUPPLY or v > 0.9 * SUPPLY for v in volts), f"step {step}: {volts}"
        bits = [v > SUPPLY / 2 for v in volts]
        groups = {group: sum(bits[8 * index + cap] << cap for cap in range(8)) for index, group in enumerate(GROUPS)}
        assert cap_states(groups) == table[level], f"L = {level}"
        code = sum(bits[32 + b] << b for b in range(4))
        if step > 0:
            assert code == level, f"code after clk rise, L = {level}"
            start = step * STEP_NS * 1e-9 + 50e-12
            for column in range(32):
                crossings = [times[i] for i in range(1, len(times))
                             if start <= times[i] <= start + 4e-9
                             and (rows[i - 1][column + 1] - SUPPLY / 2) * (rows[i][column + 1] - SUPPLY / 2) < 0]
                if crossings:
                    worst = max(worst, crossings[-1] - start)
    print(f"latch input to selects, worst settled delay at tt: {worst * 1e9:.3f} ns")
    assert 0 < worst < 0.6e-9
