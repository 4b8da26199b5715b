"""Forced flash decisions for the MDAC decks"""

import sys

NOMINAL_VREF = 0.4
COMPARATORS = 14
LEVELS = 15
GROUPS = ("fb", "selp", "seln", "selcm")
SELECTS = [f"{group}{cap}" for group in GROUPS for cap in range(1, 9)]

# Input steps 2 ns after the clock's rise, over 1 ns; the selects move 2 ns after the clock pin's
# fall, over 0.1 ns. One delay serves every corner, so the select margin follows phi2 alone: 1.65 ns
# at tt (the whole stage's decoder gave 1.66 ns), 2.33 ns at ss_cold (1.09 ns) and 0.48 ns at ff_cold.
CLOCK_RISE = 10e-9
CLOCK_FALL = 60e-9
PERIOD = 100e-9
INPUT_DELAY = 2e-9
INPUT_EDGE = 1e-9
SELECT_DELAY = 2e-9
SELECT_EDGE = 0.1e-9

# The decoder's cell on each select line (build/mcs_decoder.sp), the input its source drives, the
# other inputs' ties, and whether the cell inverts: each line's edge is a kit cell's.
CELLS = {
    "sg13g2_inv_1": (["Y", "A"], "A", {}, True),
    "sg13g2_buf_1": (["X", "A"], "A", {}, False),
    "sg13g2_nor2_1": (["Y", "A", "B"], "A", {"B": 0}, True),
    "sg13g2_and2_1": (["X", "A", "B"], "A", {"B": 1}, False),
    "sg13g2_nor2b_1": (["Y", "A", "B_N"], "A", {"B_N": 1}, True),
    "sg13g2_a21oi_1": (["Y", "A1", "A2", "B1"], "B1", {"A1": 0, "A2": 0}, True),
    "sg13g2_o21ai_1": (["Y", "A1", "A2", "B1"], "B1", {"A1": 1, "A2": 1}, True),
    "sg13g2_tielo": (["L_LO"], None, {}, None),
}
DRIVERS = {
    "fb1": "sg13g2_nor2_1", "fb2": "sg13g2_o21ai_1", "fb3": "sg13g2_o21ai_1", "fb4": "sg13g2_o21ai_1",
    "fb5": "sg13g2_o21ai_1", "fb6": "sg13g2_o21ai_1", "fb7": "sg13g2_a21oi_1", "fb8": "sg13g2_nor2b_1",
    "selp1": "sg13g2_and2_1", "selp2": "sg13g2_and2_1", "selp3": "sg13g2_and2_1", "selp4": "sg13g2_and2_1",
    "selp5": "sg13g2_and2_1", "selp6": "sg13g2_inv_1", "selp7": "sg13g2_tielo", "selp8": "sg13g2_buf_1",
    "seln1": "sg13g2_tielo", "seln2": "sg13g2_nor2_1", "seln3": "sg13g2_nor2_1", "seln4": "sg13g2_inv_1",
    "seln5": "sg13g2_inv_1", "seln6": "sg13g2_inv_1", "seln7": "sg13g2_inv_1", "seln8": "sg13g2_inv_1",
    "selcm1": "sg13g2_inv_1", "selcm2": "sg13g2_nor2_1", "selcm3": "sg13g2_nor2_1", "selcm4": "sg13g2_nor2_1",
    "selcm5": "sg13g2_nor2_1", "selcm6": "sg13g2_nor2_1", "selcm7": "sg13g2_nor2_1", "selcm8": "sg13g2_tielo",
}


# Every record starts from one state, input at vcm and the selects of code 7, so that its operating
# point is the same in every part: at ss_cold the MDAC's operating point converged with the warm-up
# input at -50 mV and failed with it at +50 mV, before the records shared a start.
START = (0.0, 7)


class ScheduleError(Exception):
    pass


def selects(level):
    """The decoder's selects for code L: from the thermometer T0 = 1, T1..T14, T15 = 0, caps 1..7
    from T8 and two adjacent bits, cap 8 from T7 and T8."""
    if level not in range(LEVELS):
        raise ScheduleError(f"code {level} outside 0..14")
    t = [1] + [int(k <= level) for k in range(1, COMPARATORS + 1)] + [0]
    value = {}
    for i in range(1, 8):
        value[f"fb{i}"] = int((not t[8] and t[i - 1] and not t[i]) or (t[8] and t[i + 7] and not t[i + 8]))
        value[f"selcm{i}"] = int((not t[8] and t[i]) or (t[8] and not t[i + 7]))
        value[f"selp{i}"] = int(t[8] and t[i + 8])
        value[f"seln{i}"] = int(not t[8] and not t[i - 1])
    value["fb8"] = int(not t[8] and t[7])
    value["selcm8"] = 0
    value["selp8"] = int(t[8])
    value["seln8"] = int(not t[8] and not t[7])
    return value


def select_word(level):
    """Bit k of the word is select k in SELECTS order, as the decks form it."""
    return sum(value << bit for bit, value in enumerate(selects(level)[name] for name in SELECTS))


def level_of_word(word):
    """The code whose selects make word, or None."""
    for level in range(LEVELS):
        if select_word(level) == word:
            return level
    return None


def threshold(k, vref=NOMINAL_VREF):
    """Comparator k's threshold (2k - 15) vref / 16, differential."""
    return (2 * k - 15) * vref / 16


# ---- the points -------------------------------------------------------------------


def threshold_inputs(first_sign):
    """The seven thresholds of one sign pattern, far end inwards, signs alternating:
    k = 1, 13, 3, 11, 5, 9, 7 for a negative start, their mirror for a positive one."""
    low = [1, 13, 3, 11, 5, 9, 7]
    return low if first_sign < 0 else [COMPARATORS + 1 - k for k in low]


def residue_part(part):
    """(vin, code) of a residue part's judged conversions: an edge point, then seven thresholds
    with the upper code L = k (parts 1, 2) or the lower L = k - 1 (parts 3, 4)."""
    edge = {1: (0.4, 14), 2: (-0.4, 0), 3: (0.05, 7), 4: (-0.05, 7)}[part]
    upper = part in (1, 2)
    points = [edge]
    for k in threshold_inputs(-1 if edge[0] > 0 else 1):
        points.append((round(threshold(k), 6), k if upper else k - 1))
    return points


def mirror(point):
    vin, level = point
    return (-vin, LEVELS - 1 - level)


def residue_schedule(part):
    """Warm-up and judged conversions of the residue deck; part 0 is the whole record of 32."""
    if part == 0:
        # parts 3 and 2 meet at two negative inputs; every other neighbour alternates
        judged = residue_part(1) + residue_part(3) + residue_part(2) + residue_part(4)
    elif part in (1, 2, 3, 4):
        judged = residue_part(part)
    else:
        raise ScheduleError(f"part {part} is not one of 0..4")
    return [mirror(judged[0])] + judged


# Static points of the agree deck: D = +4 and D = -4, 15 mV and more from any threshold
STATIC = [(0.21, 11), (-0.21, 3), (0.19, 11), (-0.19, 3)]


def agree_part(part):
    """The residue part's seven threshold points, after four static points whose signs alternate
    into the first of them."""
    points = residue_part(part)[1:]
    static = STATIC if points[0][0] > 0 else [mirror(p) for p in STATIC]
    return static, points


def agree_schedule(part):
    """Warm-up, static and compared conversions of the agree deck; part 0 holds all 28 points."""
    if part == 0:
        static, points = agree_part(1)
        for other in (3, 2, 4):
            points = points + agree_part(other)[1]
    elif part in (1, 2, 3, 4):
        static, points = agree_part(part)
    else:
        raise ScheduleError(f"part {part} is not one of 0..4")
    return [mirror(static[0])] + static + points, len(static)


# Offset wind-up record: three warm-ups, then the staircase's ends alternating, each at the code
# that an ideal flash decides
WINDUP_INPUTS = [0.0, 0.2, -0.2, 0.39, -0.39, 0.335, -0.335, 0.285, -0.285]


def decided(vin, vref=NOMINAL_VREF):
    """The code of an ideal flash: the thresholds below vin."""
    return sum(vin > threshold(k, vref) for k in range(1, COMPARATORS + 1))


def windup_schedule():
    return [(vin, decided(vin)) for vin in WINDUP_INPUTS]


# ---- the deck's sources -----------------------------------------------------------


def ns(t):
    return f"{t * 1e9:.6g}n"


def pwl(name, node, times_values):
    lines = [f"{name} {node} 0 pwl("]
    row = "+"
    for t, value in times_values:
        item = f" {t} {value}"
        if len(row) + len(item) > 100:
            lines.append(row)
            row = "+"
        row += item
    lines.append(row)
    lines.append("+ )")
    return lines


def input_sources(schedule):
    """vinp_s and vinn_s: slot j's input from 2 ns after the clock's rise in period j, and slot 0's
    from 2 ns after time zero, from the common start."""
    lines = []
    for name, node, side in (("vinp_s", "vinp_src", 1), ("vinn_s", "vinn_src", -1)):
        values = [f"{{vcm{side * vin / 2:+.6g}}}" for vin, _ in schedule]
        points = [("0", "{vcm}"), (ns(INPUT_DELAY), "{vcm}"), (ns(INPUT_DELAY + INPUT_EDGE), values[0])]
        for j in range(1, len(schedule)):
            change = CLOCK_RISE + j * PERIOD + INPUT_DELAY
            points += [(ns(change), values[j - 1]), (ns(change + INPUT_EDGE), values[j])]
        lines += pwl(name, node, points)
    return lines


def cell_input(name, level):
    """The level of a select cell's driven input that gives the select's value at code level."""
    _, _, _, inverting = CELLS[DRIVERS[name]]
    value = selects(level)[name]
    return 1 - value if inverting else value


def select_sources(schedule):
    """One source a driven select cell: slot j's value from 2 ns after the clock pin's fall in
    period j, from the common start's code; a line's breakpoints only where its value changes."""
    lines = []
    for name in SELECTS:
        if CELLS[DRIVERS[name]][1] is None:
            continue
        levels = [cell_input(name, START[1])] + [cell_input(name, level) for _, level in schedule]
        value = ["0", "{vdd}"]
        points = [("0", value[levels[0]])]
        for j in range(1, len(levels)):
            if levels[j] != levels[j - 1]:
                change = CLOCK_FALL + (j - 1) * PERIOD + SELECT_DELAY
                points += [(ns(change), value[levels[j - 1]]), (ns(change + SELECT_EDGE), value[levels[j]])]
        lines += pwl(f"vs_{name}", f"in_{name}", points)
    return lines


def select_cells():
    """The select lines' kit cells: each follows its source, the other inputs tied to the rails."""
    lines = []
    for name in SELECTS:
        cell = DRIVERS[name]
        pins, driven, ties, _ = CELLS[cell]
        nets = [name]
        for pin in pins[1:]:
            nets.append(f"in_{name}" if pin == driven else ("supply" if ties[pin] else "0"))
        lines.append(f"xs_{name} {' '.join(nets)} supply 0 {cell}")
    return lines


def part_block(schedule):
    codes = " ".join(str(level) for _, level in schedule)
    inputs = " ".join(f"{1e3 * vin:+g}" for vin, _ in schedule)
    lines = [f"* inputs (mV): {inputs}", f"* codes: {codes}", f".csparam nconv={len(schedule)}"]
    return lines + input_sources(schedule) + select_sources(schedule)


def deck_text(kind):
    """The generated include of the residue, agree or offset wind-up deck."""
    if kind == "residue":
        title = "* residue_forced: inputs and forced selects of the MDAC residue deck"
        blocks = [(part, residue_schedule(part)) for part in range(5)]
    elif kind == "agree":
        title = "* agree_forced: inputs and forced selects of the MDAC agree deck"
        blocks = [(part, agree_schedule(part)[0]) for part in range(5)]
    elif kind == "offset_windup":
        title = "* offset_windup_forced: inputs and forced selects of the offset wind-up deck"
        blocks = [(None, windup_schedule())]
    else:
        raise ScheduleError(f"unknown deck {kind}")
    lines = [title, f"* Generated by 'python3 -m mbark.forced {kind} > benches/{kind}_forced.inc': do not edit.",
             "* Slot j is converted in clock period j and sampled at its fall; the deck sets the warm-ups.", ""]
    lines += ["* select lines, each driven by the decoder's own kit cell"] + select_cells() + [""]
    if blocks[0][0] is None:
        return "\n".join(lines + part_block(blocks[0][1]) + [""])
    for index, (part, schedule) in enumerate(blocks):
        keyword = ".if" if index == 0 else ".elseif"
        lines.append(f"{keyword} (part == {part})")
        lines += part_block(schedule)
    lines += [".endif", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("residue", "agree", "offset_windup"):
        print("usage: python3 -m mbark.forced residue|agree|offset_windup > benches/KIND_forced.inc",
              file=sys.stderr)
        return 2
    sys.stdout.write(deck_text(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
