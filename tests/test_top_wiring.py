"""Comparator, tap, trim, cal_sel and decoder wiring of the stage top"""

from pathlib import Path

import pytest

from mbark.netlist import NetlistError, subcircuit, tap_index

TOP = Path(__file__).resolve().parents[1] / "circuit" / "mbark_stage.sp"
MDAC = TOP.with_name("mdac.sp")
SEGMENTS = 32
VREF = 0.4
BITS = 7


def wiring_faults(text):
    """Every miswired comparator pin, tap or decoder input of the top, as text lines"""
    faults = []
    ports, instances = subcircuit(text, "mbark_stage")
    ladder = [n for n, (nodes, model) in instances.items() if model == "ladder"]
    if len(ladder) != 1:
        return [f"{len(ladder)} ladders"]
    lad_nodes = instances[ladder[0]][0]
    if lad_nodes[:2] != ["vrefp", "vrefn"] or lad_nodes[2:16] != [f"t{j}" for j in range(3, 30, 2)]:
        faults.append(f"ladder pins {lad_nodes}")

    comparators = {n: nodes for n, (nodes, model) in instances.items() if model == "comparator"}
    if len(comparators) != 14:
        faults.append(f"{len(comparators)} comparators")
    decoder = [nodes for nodes, model in instances.values() if model == "mcs_decoder"]
    if len(decoder) != 1:
        return faults + [f"{len(decoder)} decoders"]
    q_inputs = decoder[0][2:16]
    for k in range(1, 15):
        nodes = comparators.get(f"xcmp{k}")
        if nodes is None:
            faults.append(f"no comparator xcmp{k}")
            continue
        inp, inn, refp, refn, clock, cal = nodes[:6]
        trims, q = nodes[6:6 + BITS], nodes[6 + BITS]
        # the threshold that the taps give, against (2k - 15) vref / 16
        threshold = (tap_index(refp) - tap_index(refn)) * VREF / SEGMENTS
        if abs(threshold - (2 * k - 15) * VREF / 16) > 1e-9:
            faults.append(f"xcmp{k} trips at {1000 * threshold:.1f} mV")
        if (inp, inn, clock) != ("vinp", "vinn", "cclk"):
            faults.append(f"xcmp{k} input or clock {inp} {inn} {clock}")
        if cal != f"cal{k}" or f"cal{k}" not in ports:
            faults.append(f"xcmp{k} cal_sel on {cal}")
        if trims != [f"trim{k}_{b}" for b in range(BITS)] or not set(trims) <= set(ports):
            faults.append(f"xcmp{k} trim on {trims}")
        if q_inputs[k - 1] != q:
            faults.append(f"decoder input {k} is {q_inputs[k - 1]}, comparator {k} drives {q}")
    return faults + mdac_faults(instances, decoder[0])


def mdac_faults(instances, decoder_nodes):
    """The MDAC takes the decoder's 32 selects in order, the stage's inputs and the flash's clock"""
    mdac = [nodes for nodes, model in instances.values() if model == "mdac"]
    if len(mdac) != 1:
        return [f"{len(mdac)} MDACs"]
    ports, _ = subcircuit(MDAC.read_text(), "mdac")
    wiring = dict(zip(ports, mdac[0]))
    faults = []
    selects = [f"{group}{i}" for group in ("fb", "selp", "seln", "selcm") for i in range(1, 9)]
    for position, name in enumerate(selects):
        if wiring.get(name) != decoder_nodes[16 + position]:
            faults.append(f"MDAC select {name} on {wiring.get(name)}, decoder drives {decoder_nodes[16 + position]}")
    for name in ("vinp", "vinn", "cclk"):
        if wiring.get(name) != name:
            faults.append(f"MDAC {name} on {wiring.get(name)}")
    return faults


def test_top_is_wired_as_planned():
    assert wiring_faults(TOP.read_text()) == []


def test_swapped_taps_are_caught():
    text = TOP.read_text().replace("xcmp3 vinp vinn t7 t25", "xcmp3 vinp vinn t25 t7")
    assert any("xcmp3 trips at" in f for f in wiring_faults(text))


def test_swapped_trim_bits_are_caught():
    text = TOP.read_text()
    line = next(l for l in text.splitlines() if l.startswith("xcmp5 "))
    swapped = text.replace(line, line.replace("trim5_0 trim5_1", "trim5_1 trim5_0"))
    assert any("xcmp5 trim" in f for f in wiring_faults(swapped))


def test_swapped_msb_is_caught():
    text = TOP.read_text()
    line = next(l for l in text.splitlines() if l.startswith("xcmp11 "))
    swapped = text.replace(line, line.replace("trim11_5 trim11_6", "trim11_6 trim11_5"))
    assert any("xcmp11 trim" in f for f in wiring_faults(swapped))


def test_six_bit_comparator_is_caught():
    text = TOP.read_text()
    line = next(l for l in text.splitlines() if l.startswith("xcmp2 "))
    short = text.replace(line, line.replace(" trim2_6", ""))
    assert any("xcmp2" in f for f in wiring_faults(short))


def test_msb_missing_from_the_ports_is_caught():
    text = TOP.read_text().replace(" trim9_6 ", " ", 1)
    assert any("xcmp9 trim" in f for f in wiring_faults(text))


def test_crossed_decoder_inputs_are_caught():
    text = TOP.read_text().replace("xdec clk rst_n q1 q2", "xdec clk rst_n q2 q1")
    faults = wiring_faults(text)
    assert any("decoder input 1" in f for f in faults) and any("decoder input 2" in f for f in faults)


def test_cal_select_of_another_comparator_is_caught():
    text = TOP.read_text().replace("cclk cal9 trim9_0", "cclk cal8 trim9_0")
    assert any("xcmp9 cal_sel" in f for f in wiring_faults(text))


def test_garbled_top_fails():
    with pytest.raises(NetlistError):
        wiring_faults("* no subcircuit here\n")
    with pytest.raises(NetlistError):
        wiring_faults(TOP.read_text().replace("xcmp4 vinp vinn t9", "xcmp4 vinp vinn tap9"))


def test_crossed_selects_are_caught():
    text = TOP.read_text().replace("xmdac vinp vinn vrefp vrefn vcm clk voutp voutn phi1e phi2 phi2e phi2eb cclk\n+ fb1 fb2",
                                   "xmdac vinp vinn vrefp vrefn vcm clk voutp voutn phi1e phi2 phi2e phi2eb cclk\n+ fb2 fb1")
    faults = wiring_faults(text)
    assert any("MDAC select fb1" in f for f in faults) and any("MDAC select fb2" in f for f in faults)


def test_mdac_on_another_clock_is_caught():
    text = TOP.read_text().replace("phi2e phi2eb cclk\n+ fb1", "phi2e phi2eb cclk2\n+ fb1")
    assert any("MDAC cclk" in f for f in wiring_faults(text))
