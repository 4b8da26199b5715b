"""Forced selects of the MDAC decks against the switching table and the decoder's cells"""

import json
import re
from pathlib import Path

import pytest

from mbark import forced, logic_netlist
from test_decoder import SELECT_OF, TABLE, read_csv

ROOT = Path(__file__).resolve().parent.parent
GENERATED = {kind: ROOT / f"benches/{kind}_forced.inc" for kind in ("residue", "agree", "offset_windup")}
VDD = 1.2


def table_selects(row):
    """The selects that Table 2 gives one code: each cap's state sets one of its four lines."""
    value = {name: 0 for name in forced.SELECTS}
    for cap in range(1, 9):
        value[f"{SELECT_OF[row[f'C{cap}']]}{cap}"] = 1
    return value


def test_selects_match_the_table_for_every_code():
    table = read_csv(TABLE)
    print(f"checking the selects of codes 0..14 against {TABLE.name}")
    assert [int(row["L"]) for row in table] == list(range(forced.LEVELS))
    for row in table:
        level = int(row["L"])
        assert forced.selects(level) == table_selects(row), f"L = {level}"
        assert forced.level_of_word(forced.select_word(level)) == level


def test_codes_outside_the_table_fail():
    for level in (-1, 15):
        with pytest.raises(forced.ScheduleError):
            forced.selects(level)
    assert forced.level_of_word(0) is None
    assert forced.level_of_word(forced.select_word(3) | 1) is None


@pytest.mark.parametrize("kind", sorted(GENERATED))
def test_generated_file_is_current(kind):
    print(f"regenerating {GENERATED[kind].name}")
    assert GENERATED[kind].read_text() == forced.deck_text(kind), (
        f"{GENERATED[kind].name} is stale: run python3 -m mbark.forced {kind} > {GENERATED[kind].relative_to(ROOT)}")


def test_generated_file_says_how():
    for kind, path in GENERATED.items():
        head = path.read_text().splitlines()[:3]
        assert any(f"python3 -m mbark.forced {kind} > benches/{path.name}" in line for line in head), head


# ---- the generated sources, read back ----------------------------------------------


def number(text):
    """A PWL value: 0, {vdd} or {vcm+-x}, at vcm = 0 and vdd = VDD."""
    if text == "{vdd}":
        return VDD
    match = re.fullmatch(r"\{vcm([+-][0-9.e+-]+)?\}", text)
    return float(match.group(1) or 0) if match else float(text)


def seconds(text):
    return float(text[:-1]) * 1e-9 if text.endswith("n") else float(text)


def part_blocks(text):
    """Each part's csparams and PWL sources, as {name: [(t, v), ...]}; a file without parts gives
    one block under None."""
    blocks, current, source = {}, None, None
    if ".if (part" not in text:
        current = blocks.setdefault(None, {"sources": {}, "params": {}})
    for line in text.splitlines():
        condition = re.fullmatch(r"\.(?:else)?if \(part == (\d)\)", line)
        if condition:
            current = blocks.setdefault(int(condition.group(1)), {"sources": {}, "params": {}})
            continue
        if current is None or line.startswith("*"):
            continue
        if line.startswith(".csparam"):
            key, value = line.split()[1].split("=")
            current["params"][key] = int(value)
        elif line.endswith("pwl("):
            source = line.split()[0]
            current["sources"][source] = []
        elif line.startswith("+ )"):
            source = None
        elif line.startswith("+") and source:
            words = line[1:].split()
            current["sources"][source] += [(seconds(t), number(v)) for t, v in zip(words[::2], words[1::2])]
    return blocks


def value_at(points, t):
    """A PWL source's value at t (held after its last point)."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def cell_outputs(sources, t):
    """The select lines that the cells make of their sources at time t, as 0/1."""
    lines = {}
    for name in forced.SELECTS:
        _, driven, ties, inverting = forced.CELLS[forced.DRIVERS[name]]
        if driven is None:
            lines[name] = 0
            continue
        level = int(value_at(sources[f"vs_{name}"], t) > VDD / 2)
        lines[name] = 1 - level if inverting else level
    return lines


@pytest.mark.parametrize("kind", sorted(GENERATED))
def test_sources_give_each_slot_its_code(kind):
    table = {int(row["L"]): table_selects(row) for row in read_csv(TABLE)}
    blocks = part_blocks(GENERATED[kind].read_text())
    schedules = {"residue": forced.residue_schedule, "agree": lambda part: forced.agree_schedule(part)[0],
                 "offset_windup": lambda part: forced.windup_schedule()}
    assert sorted(blocks, key=str) == ([None] if kind == "offset_windup" else [0, 1, 2, 3, 4])
    seen = set()
    for part, block in blocks.items():
        schedule = schedules[kind](part)
        print(f"{kind} part {part}: {len(schedule)} slots")
        assert block["params"]["nconv"] == len(schedule)
        for j, (vin, level) in enumerate(schedule):
            clock_fall = forced.CLOCK_FALL + j * forced.PERIOD
            # the input holds from 2 ns after the clock's rise to the sampling instant
            for t in (clock_fall - 45e-9, clock_fall - 1e-9):
                assert value_at(block["sources"]["vinp_s"], t) == pytest.approx(vin / 2, abs=1e-9)
                assert value_at(block["sources"]["vinn_s"], t) == pytest.approx(-vin / 2, abs=1e-9)
            # the selects hold the slot's code from 2.1 ns after the clock's fall to the next fall
            for t in (clock_fall + 2.2e-9, clock_fall + 40e-9, clock_fall + forced.PERIOD + 1e-9):
                assert cell_outputs(block["sources"], t) == table[level], f"part {part} slot {j} at {t:.4g} s"
            # and still the previous code's at the sampling instant
            if j:
                assert cell_outputs(block["sources"], clock_fall + 1e-9) == table[schedule[j - 1][1]]
            seen.add(level)
    assert seen == set(range(forced.LEVELS)) or kind != "residue"


def test_tied_lines_are_low_at_every_code():
    tied = [name for name in forced.SELECTS if forced.CELLS[forced.DRIVERS[name]][1] is None]
    assert sorted(tied) == ["selcm8", "seln1", "selp7"]
    for row in read_csv(TABLE):
        assert all(table_selects(row)[name] == 0 for name in tied), row["L"]


# ---- the points --------------------------------------------------------------------


def test_residue_points_cover_both_codes_of_every_threshold_and_the_edges():
    judged = [point for part in (1, 2, 3, 4) for point in forced.residue_schedule(part)[1:]]
    assert len(judged) == 32
    thresholds = sorted((round(forced.threshold(k), 6), level) for k in range(1, 15) for level in (k - 1, k))
    edges = sorted([(0.4, 14), (-0.4, 0), (0.05, 7), (-0.05, 7)])
    assert sorted(judged) == sorted(thresholds + edges)
    assert sorted(forced.residue_schedule(0)[1:]) == sorted(judged)


@pytest.mark.parametrize("part", [1, 2, 3, 4])
def test_residue_part_order(part):
    schedule = forced.residue_schedule(part)
    warm, judged = schedule[0], schedule[1:]
    print(f"part {part}: " + " ".join(f"{1e3 * vin:+g}@{level}" for vin, level in judged))
    assert len(judged) == 8
    assert warm == (-judged[0][0], 14 - judged[0][1])
    # signs alternate; magnitudes of the thresholds fall from the far end inwards
    assert all(a[0] * b[0] < 0 for a, b in zip(judged, judged[1:]))
    magnitudes = [abs(vin) for vin, _ in judged[1:]]
    assert magnitudes == sorted(magnitudes, reverse=True)
    upper = part in (1, 2)
    for vin, level in judged[1:]:
        k = round((16 * vin / 0.4 + 15) / 2)
        assert level == (k if upper else k - 1)
        assert 8 * vin - (level - 7) * 0.4 == pytest.approx(-0.2 if upper else 0.2)


@pytest.mark.parametrize("part", [1, 2, 3, 4])
def test_agree_part_order(part):
    schedule, static = forced.agree_schedule(part)
    points = schedule[1 + static:]
    assert static == 4 and len(points) == 7
    assert points == forced.residue_schedule(part)[2:]
    assert all(a[0] * b[0] < 0 for a, b in zip(schedule[1:], schedule[2:]))
    assert schedule[0] == (-schedule[1][0], 14 - schedule[1][1])
    for vin, level in schedule[1:1 + static]:
        assert level - 7 in (4, -4)
        assert min(abs(vin - forced.threshold(k)) for k in range(1, 15)) >= 0.015 - 1e-9


def test_windup_codes_are_the_ideal_flashs():
    assert forced.windup_schedule() == [(0.0, 7), (0.2, 11), (-0.2, 3), (0.39, 14), (-0.39, 0), (0.335, 14),
                                        (-0.335, 0), (0.285, 13), (-0.285, 1)]
    assert [forced.decided(forced.threshold(k) + 1e-4) for k in range(1, 15)] == list(range(1, 15))


def test_unknown_part_or_deck_fails():
    with pytest.raises(forced.ScheduleError):
        forced.residue_schedule(5)
    with pytest.raises(forced.ScheduleError):
        forced.agree_schedule(-1)
    with pytest.raises(forced.ScheduleError):
        forced.deck_text("sine")
    assert forced.main(["forced"]) == 2


# ---- the cells ---------------------------------------------------------------------


def test_cells_pins_are_the_kits():
    pins = logic_netlist.read_subckt_pins(logic_netlist.CELL_SPICE.read_text())
    for cell, (order, driven, ties, _) in forced.CELLS.items():
        assert pins[cell] == order + ["VDD", "VSS"], cell
        assert set(ties) | ({driven} if driven else set()) == set(order[1:]), cell


def test_each_select_has_the_decoders_cell(tmp_path):
    print(f"synthesising the decoder in {tmp_path}")
    json_out, _ = logic_netlist.run_yosys(build=tmp_path)
    module = json.loads(json_out.read_text())["modules"][logic_netlist.TOP]
    names = logic_netlist.port_bits(module)
    drivers = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "output" and names.get(bits[0]) in forced.DRIVERS:
                drivers[names[bits[0]]] = cell["type"]
    assert drivers == forced.DRIVERS
