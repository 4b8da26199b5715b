"""calibration_run: the whole calibration on transistors, and conversions after it"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mbark import command
from mbark.residue import (DC_INPUT_LEAD, FULL_SCALE, MeasurementError, conversions, read_layout, read_wave,
                           simulator_cost, summary)

ROOT = Path(__file__).resolve().parents[1]
CALIBRATION_DECK = ROOT / "benches/calibration.sp"
STAGE_DECK = ROOT / "benches/calibration_stage.sp"
HARNESS = ROOT / "benches/stage_harness.sp"
DECODER = ROOT / "build/mcs_decoder.sp"
ENGINE_SOURCES = [ROOT / "benches/calibration_cosim.sv", ROOT / "rtl/cal_engine.sv"]
ENGINE_TOP = "calibration_cosim"
CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

COMPARATORS = 14
BITS = 7
CODE_NONE = 1 << (BITS - 1)
SEARCH_CLOCKS = BITS + 1
FIRST_EDGE = 10e-9
# state is read this long before a clock rise, where the engine reads it
BEFORE_EDGE = 2e-9
# a judged conversion's input lies at least this far from every threshold
CLEAR = 0.005
LEAST_AFTER = 4

TROUBLE = re.compile(r"\berror\b|too small|aborted|failed", re.IGNORECASE)
CODES_LINE = re.compile(r"^trim: codes ((?:\d+:\d+\s*)+)$")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class CalibrationError(RuntimeError):
    """A simulation, a parse or a check that cannot give a figure."""


def say(*words):
    print("calibration:", *words, file=sys.stderr, flush=True)


# ---- reading the calibration record ------------------------------------------------


def crossings(time, value, level, rising=True):
    """Times where value crosses level upwards (or downwards), interpolated."""
    wave = value if rising else -value
    mark = level if rising else -level
    above = wave >= mark
    index = np.flatnonzero(~above[:-1] & above[1:])
    return [float(time[i] + (mark - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])) for i in index]


def column(wave, name):
    for key in (name, f"v({name})"):
        if key in wave:
            return wave[key]
    raise CalibrationError(f"waveform has no {name}")


def sample(wave, name, t):
    time = wave["time"]
    if t < time[0] or t > time[-1]:
        raise CalibrationError(f"{name} read at {t:.4g} s, outside the run")
    return float(np.interp(t, time, column(wave, name)))


def state(wave, t, vdd):
    """Latch outputs, cal_sel and trim codes at time t; a level between 10 % and 90 % of vdd fails."""
    def level(name):
        value = sample(wave, name, t)
        if 0.1 * vdd < value < 0.9 * vdd:
            raise CalibrationError(f"{name} at {value:.3f} V at {1e9 * t:.1f} ns, neither low nor high")
        return value > vdd / 2
    q = np.array([level(f"q{k}") for k in range(1, COMPARATORS + 1)])
    cal = np.array([level(f"cal{k}") for k in range(1, COMPARATORS + 1)])
    codes = np.array([int(round(sample(wave, f"code{k}", t))) for k in range(1, COMPARATORS + 1)])
    return q, cal, codes


def thresholds(wave, t):
    """Each comparator's threshold refp - refn at its taps, volts."""
    return np.array([sample(wave, f"t{2 * k + 1}", t) - sample(wave, f"t{31 - 2 * k}", t)
                     for k in range(1, COMPARATORS + 1)])


def expected_levels(vin, limits):
    """Thermometer that an ideal flash decides for vin; None when vin is too near a threshold."""
    if np.min(np.abs(vin - limits)) < CLEAR:
        return None
    return vin > limits


def sar_code(decisions):
    """Code that the SAR from code 0 leaves: MSB first, a bit kept on a decision of 1."""
    if len(decisions) != BITS:
        raise CalibrationError(f"{len(decisions)} decisions, {BITS} expected")
    return sum(1 << (BITS - 1 - i) for i, one in enumerate(decisions) if one)


def read_record(wave, vdd, period):
    """Clock rises with the state the engine reads there, cal_start's and cal_done's rises."""
    time = wave["time"]
    starts = crossings(time, column(wave, "cal_start"), vdd / 2)
    if len(starts) != 1:
        raise CalibrationError(f"cal_start rises {len(starts)} times")
    dones = [t for t in crossings(time, column(wave, "cal_done"), vdd / 2) if t > starts[0]]
    if not dones:
        raise CalibrationError("cal_done never rises after cal_start")
    if any(t < starts[0] for t in crossings(time, column(wave, "cal_done"), vdd / 2)):
        raise CalibrationError("cal_done rose before cal_start")
    falls = crossings(time, column(wave, "clk"), vdd / 2, rising=False)
    rises = [t for t in crossings(time, column(wave, "clk"), vdd / 2) if t - BEFORE_EDGE > time[0]]
    steps = []
    for rise in rises:
        decided = [t for t in falls if rise - period < t < rise]
        if len(decided) != 1:
            continue
        moment = rise - BEFORE_EDGE
        q, cal, codes = state(wave, moment, vdd)
        vin = sample(wave, "vinp", decided[0]) - sample(wave, "vinn", decided[0])
        steps.append(dict(rise=rise, fall=decided[0], q=q, cal=cal, codes=codes, vin=vin,
                          limits=thresholds(wave, decided[0])))
    if not steps:
        raise CalibrationError("no clock rise with a decision before it")
    return steps, starts[0], dones[0]


def searches(steps):
    """Decisions of each comparator's search: the last seven of the clocks it is selected for."""
    found = {}
    for k in range(COMPARATORS):
        picked = [step for step in steps if step["cal"][k]]
        if len(picked) != SEARCH_CLOCKS:
            raise CalibrationError(f"comparator {k + 1} is selected for {len(picked)} clocks, "
                                   f"{SEARCH_CLOCKS} expected")
        others = [step for step in picked if np.count_nonzero(step["cal"]) != 1]
        if others:
            raise CalibrationError(f"comparator {k + 1} shares its search with another at {1e9 * others[0]['rise']:.0f} ns")
        found[k + 1] = [bool(step["q"][k]) for step in picked[1:]]
    return found


def judge_conversions(steps, begin, end, codes):
    """Conversions decided inside (begin, end): each against the ideal thermometer, with cal_sel
    low and the trims at the given codes. Returns the judged ones and the wrong ones."""
    judged, wrong = [], []
    for step in steps:
        if not begin < step["fall"] < end:
            continue
        if np.any(step["cal"]):
            raise CalibrationError(f"cal_sel high in a conversion at {1e9 * step['rise']:.0f} ns")
        if not np.array_equal(step["codes"], codes):
            raise CalibrationError(f"trims {list(step['codes'])} in a conversion at {1e9 * step['rise']:.0f} ns")
        ideal = expected_levels(step["vin"], step["limits"])
        if ideal is None:
            continue
        judged.append(step)
        if not np.array_equal(ideal, step["q"]):
            wrong.append(step)
    return judged, wrong


def analyse(wave, vdd, period):
    steps, start, done = read_record(wave, vdd, period)
    middle = np.full(COMPARATORS, CODE_NONE)
    before, wrong_before = judge_conversions(steps, wave["time"][0], start, middle)
    decisions = searches(steps)
    sar = np.array([sar_code(decisions[k]) for k in range(1, COMPARATORS + 1)])
    after_steps = [step for step in steps if step["fall"] > done]
    if not after_steps:
        raise CalibrationError("no conversion after cal_done")
    codes = after_steps[0]["codes"]
    after, wrong_after = judge_conversions(steps, done, wave["time"][-1], codes)
    if len(after) < LEAST_AFTER:
        raise CalibrationError(f"{len(after)} conversions judged after cal_done, {LEAST_AFTER} needed")
    if not before:
        raise CalibrationError("no conversion judged before cal_start")
    return dict(start=start, done=done, codes=codes, sar=sar, decisions=decisions, before=before,
                wrong_before=wrong_before, after=after, wrong_after=wrong_after)


def levels_text(levels):
    return "".join("1" if one else "0" for one in levels)


# ---- the stage with the trims found --------------------------------------------------


def harness_with_codes(text, codes, root):
    """The stage's bench harness with its trim tie-offs at the given codes instead of code 64,
    the cal pins still low. The instance must tie every trim to code 64 and every cal pin low."""
    lines = text.splitlines()
    first = [i for i, line in enumerate(lines) if line.startswith("xdut ")]
    if len(first) != 1:
        raise CalibrationError(f"{len(first)} xdut instances in the harness")
    last = first[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    words = " ".join([lines[first[0]]] + [line[1:] for line in lines[first[0] + 1:last + 1]]).split()
    head, trims, cals, tail = words[:16], words[16:16 + COMPARATORS * BITS], \
        words[16 + COMPARATORS * BITS:16 + COMPARATORS * (BITS + 1)], words[16 + COMPARATORS * (BITS + 1):]
    idle = (["0"] * (BITS - 1) + ["supply"]) * COMPARATORS
    if trims != idle or cals != ["0"] * COMPARATORS or tail != ["supply", "0", "mbark_stage"]:
        raise CalibrationError("the harness's stage instance does not tie the trims to 64 and cal low")
    if len(codes) != COMPARATORS or any(not 0 <= int(code) < 1 << BITS for code in codes):
        raise CalibrationError(f"codes {list(codes)} out of range")
    tied = []
    for code in codes:
        tied.append(" ".join("supply" if (int(code) >> bit) & 1 else "0" for bit in range(BITS)))
    instance = [" ".join(head)]
    instance += ["+ " + "  ".join(tied[i:i + 5]) for i in range(0, COMPARATORS, 5)]
    instance += ["+ " + " ".join(cals), "+ " + " ".join(tail)]
    comment = first[0] - 1
    if not lines[comment].startswith("*"):
        raise CalibrationError("no comment above the harness's stage instance")
    lines[comment] = "* the stage with the trims that the calibration found, tied to the rails; cal pins low"
    lines[first[0]:last + 1] = instance
    return "\n".join(lines).replace("$ROOT", str(root)) + "\n"


# ---- running ngspice ---------------------------------------------------------------


def write_spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{model}.osdi" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def cell_includes(netlist):
    """The kit's standard cells, unless the cells netlist defines those of the decoder already."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    used = set(re.findall(r"\b(sg13g2_\w+)\s*$", DECODER.read_text(), re.MULTILINE))
    if not used:
        raise CalibrationError(f"{DECODER} uses no kit cell")
    if used <= defined:
        return []
    return [os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), CELL_SPICE)]


def write_deck(folder, source, includes):
    """The bench's deck in the run's folder, with the includes after its title line."""
    lines = Path(source).read_text().splitlines()
    deck = Path(folder, Path(source).name)
    deck.write_text("\n".join(lines[:1] + [f".include {path}" for path in includes] + lines[1:]) + "\n")
    return deck


def run_ngspice(folder, deck, log):
    say(f"ngspice {deck.name} in {folder}")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    trouble = [line.strip() for line in open(log) if TROUBLE.search(line)]
    if done.returncode != 0 or trouble:
        raise CalibrationError(f"ngspice on {deck.name}: exit {done.returncode}; " + " | ".join(trouble[:5]))


def analysis_seconds(log):
    for line in open(log):
        name, _, value = line.partition("=")
        if name.strip() == "Total analysis time (seconds)":
            try:
                return float(value)
            except ValueError:
                raise CalibrationError(f"garbled line: {line.strip()}") from None
    raise CalibrationError(f"{log}: no analysis time (rusage all)")


def compile_engine(folder):
    target = Path(folder, f"{ENGINE_TOP}.vvp")
    arguments = ["iverilog", "-g2012", "-o", str(target), "-s", ENGINE_TOP] + [str(path) for path in ENGINE_SOURCES]
    say(" ".join(arguments))
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0 or "sorry:" in done.stderr or not target.is_file():
        raise CalibrationError("iverilog: " + (done.stderr.strip() or f"exit {done.returncode}"))
    return target


def settings():
    folder, header, netlist = command.files(CalibrationError, [DECODER])
    vdd = command.number("SIGNOFF_VDD", CalibrationError)
    period = 1 / command.number("SIGNOFF_FCLK", CalibrationError)
    return folder, header, netlist, vdd, period


def calibrate(folder, header, netlist, vdd, period):
    """The calibration deck; its analysis and its CPU time."""
    write_spiceinit(folder)
    compile_engine(folder)
    deck = write_deck(folder, CALIBRATION_DECK, [header, netlist])
    log = Path(folder, "calibration.log")
    run_ngspice(folder, deck, log)
    wave = read_wave(str(Path(folder, "calibration_wave.txt")))
    return analyse(wave, vdd, period), analysis_seconds(log)


def convert(folder, header, netlist, vdd, period, codes):
    """The whole stage with the trims found: its judged conversions and its cost."""
    stage = Path(folder, "stage")
    stage.mkdir(exist_ok=True)
    write_spiceinit(stage)
    Path(stage, "calibration_harness.sp").write_text(harness_with_codes(HARNESS.read_text(), codes, ROOT))
    deck = write_deck(stage, STAGE_DECK, [header, netlist] + cell_includes(netlist))
    log = Path(stage, "run.log")
    run_ngspice(stage, deck, log)
    warm, count = read_layout(str(log))
    wave = read_wave(str(Path(stage, "stage_wave.txt")))
    records = conversions(wave, vdd, first_edge=FIRST_EDGE, period=period, count=count, input_lead=DC_INPUT_LEAD)
    figures, judged = summary(records[warm:])
    return figures, judged, simulator_cost(str(log), count)


def measure():
    folder, header, netlist, vdd, period = settings()
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none (nominal models)'}")
    result, seconds = calibrate(folder, header, netlist, vdd, period)
    for step in result["before"]:
        say(f"before cal_start: vin {1e3 * step['vin']:+.1f} mV, q {levels_text(step['q'])}")
    say(f"cal_start at {1e9 * result['start']:.1f} ns, cal_done at {1e9 * result['done']:.1f} ns")
    for k in range(1, COMPARATORS + 1):
        say(f"comparator {k}: decisions {levels_text(result['decisions'][k])}, SAR of those {result['sar'][k - 1]}, "
            f"engine's trim {result['codes'][k - 1]}")
    for step in result["after"]:
        say(f"after cal_done: vin {1e3 * step['vin']:+.1f} mV, q {levels_text(step['q'])}")
    say(f"calibration deck: {seconds:.0f} s of simulator CPU")
    Path(folder, "calibration_codes.csv").write_text(
        "comparator,engine_code,sar_of_decisions\n"
        + "".join(f"{k},{result['codes'][k - 1]},{result['sar'][k - 1]}\n" for k in range(1, COMPARATORS + 1)))

    for k in range(1, COMPARATORS + 1):
        print(f"trim_code_{k} = {result['codes'][k - 1]}")
    print(f"sar_mismatches = {int(np.count_nonzero(result['codes'] != result['sar']))}")
    print(f"cal_time_us = {1e6 * (result['done'] - result['start']):.6g}")
    print(f"cal_clocks = {(result['done'] - result['start']) / period:.6g}")
    print(f"conversions_before = {len(result['before'])}")
    print(f"wrong_before = {len(result['wrong_before'])}")
    print(f"conversions_after = {len(result['after'])}")
    print(f"wrong_after = {len(result['wrong_after'])}")
    print(f"calibration_cpu_s = {seconds:.6g}")

    say("stage: 1 warm-up and 4 conversions with the trims found")
    figures, judged, cost = convert(folder, header, netlist, vdd, period, result["codes"])
    for r in judged:
        say(f"stage conversion {r['index']}: vin {1e3 * r['vin']:+.2f} mV code {r['code']} residue "
            f"{1e3 * r['residue']:+.3f} mV error {1e3 * r['error']:+.3f} mV{' BAD' if r['bad'] else ''}")
    Path(folder, "calibration_residue.csv").write_text(
        "conversion,vin_v,code,residue_v,ideal_v,error_mv,bad\n"
        + "".join(f"{r['index']},{r['vin']:.6f},{r['code']},{r['residue']:.6f},{r['ideal']:.6f},"
                  f"{1e3 * r['error']:.4f},{int(r['bad'])}\n" for r in judged))

    print(f"residue_error_pct_fs = {figures['error_pct_fs']:.6g}")
    print(f"residue_error_mv = {1e3 * max(abs(r['error']) for r in judged):.6g}")
    print(f"bad_conversions = {figures['bad_conversions']}")
    print(f"stage_cpu_s_per_conversion = {cost['cpu_s_per_conversion']:.6g}")


# ---- the table against the trim bench ----------------------------------------------


def trim_bench_codes(log):
    """Codes from the trim bench's 'trim: codes k:code ...' line."""
    path = Path(log)
    if not path.is_file():
        raise CalibrationError(f"no trim bench log {log}")
    found = [CODES_LINE.match(line.strip()) for line in path.read_text().splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise CalibrationError(f"{log}: {len(found)} 'trim: codes' lines, one expected")
    codes = {}
    for pair in found[0].group(1).split():
        k, code = (int(word) for word in pair.split(":"))
        codes[k] = code
    if sorted(codes) != list(range(1, COMPARATORS + 1)):
        raise CalibrationError(f"{log}: codes for comparators {sorted(codes)}")
    return np.array([codes[k] for k in range(1, COMPARATORS + 1)])


def run_figures(log):
    """The 'name = number' figures of a calibration run's log."""
    path = Path(log)
    if not path.is_file():
        raise CalibrationError(f"no calibration log {log}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CalibrationError(f"{log}: garbled figure: {line.strip()}") from None
    names = [f"trim_code_{k}" for k in range(1, COMPARATORS + 1)] + list(TABLE_FIGURES)
    missing = [name for name in names if name not in figures]
    if missing:
        raise CalibrationError(f"{log}: no figure {missing[0]}")
    return figures


def comparison(engine, bench):
    """Per comparator the engine's code less the trim bench's, and the largest magnitude."""
    engine, bench = np.asarray(engine), np.asarray(bench)
    if engine.shape != (COMPARATORS,) or bench.shape != (COMPARATORS,):
        raise CalibrationError("14 codes expected from each")
    difference = engine - bench
    return difference, int(np.max(np.abs(difference)))


TABLE_FIGURES = ("cal_time_us", "cal_clocks", "sar_mismatches", "conversions_after", "wrong_after",
                 "residue_error_mv", "residue_error_pct_fs", "bad_conversions")
# a trim more than this many steps from the trim bench's is a failed calibration
CODE_TOLERANCE = 1


def table(trim_log, calibration_log, target):
    bench = trim_bench_codes(trim_log)
    figures = run_figures(calibration_log)
    engine = np.array([int(figures[f"trim_code_{k}"]) for k in range(1, COMPARATORS + 1)])
    difference, worst = comparison(engine, bench)
    lines = ["| comparator | engine's code | trim bench's code | difference |", "|---|---|---|---|"]
    lines += [f"| {k} | {engine[k - 1]} | {bench[k - 1]} | {difference[k - 1]:+d} |" for k in range(1, COMPARATORS + 1)]
    lines += ["", "| figure | value |", "|---|---|",
              f"| cal_start to cal_done | {figures['cal_time_us']:.3f} us ({figures['cal_clocks']:.2f} clocks) |",
              f"| engine codes against the SAR of the comparators' decisions, mismatches | {int(figures['sar_mismatches'])} |",
              f"| largest code difference from the trim bench | {worst} |",
              f"| flash conversions after cal_done, wrong | {int(figures['conversions_after'])}, "
              f"{int(figures['wrong_after'])} |",
              f"| largest residue error of the stage's conversions after it | {figures['residue_error_mv']:.3f} mV "
              f"({figures['residue_error_pct_fs']:.3f} % FS), {int(figures['bad_conversions'])} bad |"]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines) + "\n")
    say(f"wrote {target}")
    print("\n".join(lines))
    print(f"code_difference_max = {worst}")
    faults = []
    if worst > CODE_TOLERANCE:
        faults.append(f"a trim {worst} steps from the trim bench's")
    if figures["sar_mismatches"] or figures["wrong_after"] or figures["bad_conversions"]:
        faults.append("engine codes against decisions, flash conversions or stage conversions wrong")
    if faults:
        raise CalibrationError("calibration failed: " + "; ".join(faults))
    return worst


def main(argv):
    try:
        if not argv:
            measure()
        elif argv[0] == "table" and len(argv) == 4:
            table(*argv[1:])
        else:
            raise CalibrationError("usage: python3 -m mbark.calibration_run [table TRIM_LOG CALIBRATION_LOG TABLE]")
    except (CalibrationError, MeasurementError, OSError) as exc:
        say(str(exc))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
