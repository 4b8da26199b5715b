"""agree: model against transistors at the code transitions, the flash's decision forced"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mbark import command, forced
from mbark.residue import (FULL_SCALE, ON_THRESHOLD, MeasurementError, mdac_conversions, read_mdac_layout,
                           read_wave, simulator_cost)

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/agree.sp"
MODEL_SOURCES = [ROOT / "model/agree_tb.sv", ROOT / "model/mbark_stage_model.sv", ROOT / "rtl/mcs_decoder.sv"]
CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FIRST_EDGE = 10e-9
COMPARATORS = 14
# a compared point lies on a threshold at the nominal vref; the static points 15 mV from any
STATIC_CLEAR = 0.012
# least difference of the model's residues at the two static points of one sign, volts
STATIC_SPREAD = 0.05

TROUBLE = re.compile(r"\berror\b|too small|aborted|failed", re.IGNORECASE)
STATIC_NAMES = ("offset_positive", "gain_error_positive", "offset_negative", "gain_error_negative")


class AgreeError(RuntimeError):
    """A simulation, a parse or a comparison that cannot give a figure."""


def say(*words):
    print("agree:", *words, file=sys.stderr, flush=True)


# ---- comparison ------------------------------------------------------------------


def transition_distance(vin, vref):
    """Distance of vin from the nearest of the 14 thresholds (2k - 15) vref / 16, and that k."""
    distances = np.abs(vin - (2 * np.arange(1, COMPARATORS + 1) - 15) * vref / 16)
    return float(np.min(distances)), int(np.argmin(distances)) + 1


def check_points(records, on_threshold, vref):
    """Compared points sit on a threshold at one of its two codes, static points away from every
    threshold, both placed by the deck at the nominal vref."""
    if not records:
        raise AgreeError("no conversion to compare")
    for r in records:
        distance, k = transition_distance(r["vin"], vref)
        if on_threshold and distance > ON_THRESHOLD:
            raise AgreeError(f"conversion {r['index']}: vin {1e3 * r['vin']:+.2f} mV is {1e3 * distance:.2f} mV "
                             "from a nominal threshold, not on it")
        if on_threshold and r["code"] not in (k - 1, k):
            raise AgreeError(f"conversion {r['index']}: vin {1e3 * r['vin']:+.2f} mV on threshold {k} at code "
                             f"{r['code']}, not {k - 1} or {k}")
        if not on_threshold and distance < STATIC_CLEAR:
            raise AgreeError(f"conversion {r['index']}: vin {1e3 * r['vin']:+.2f} mV is {1e3 * distance:.2f} mV "
                             "from a nominal threshold")


def write_model_points(path, records):
    """One 'vin vref level' line a point, level = the code forced on the transistors."""
    with open(path, "w") as handle:
        for r in records:
            handle.write(f"{r['vin']:.9e} {r['vref']:.9e} {r['code']}\n")


def read_model_results(path, records):
    """The model's 'index level d residue flash' lines, checked against the points given."""
    if not os.path.isfile(path):
        raise AgreeError(f"no model results {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 5:
                    raise ValueError
                index, level, d, flash = int(fields[0]), int(fields[1]), int(fields[2]), int(fields[4])
                residue = float(fields[3])
            except ValueError:
                raise AgreeError(f"{path}:{number}: unparsed line: {line.strip()}") from None
            if not np.isfinite(residue):
                raise AgreeError(f"{path}:{number}: residue not finite")
            rows.append(dict(index=index, level=level, d=d, residue=residue, flash=flash))
    if len(rows) != len(records):
        raise AgreeError(f"{path}: {len(rows)} results for {len(records)} points")
    for k, (row, r) in enumerate(zip(rows, records), start=1):
        if row["index"] != k or row["level"] != r["code"]:
            raise AgreeError(f"{path}: result {k} is not for point {k} at code {r['code']}")
        # the model must amplify the level it was given, as D = code - 7
        if row["d"] != r["code"] - 7:
            raise AgreeError(f"{path}: point {k}: model applied D = {row['d']} for code {r['code']}")
    return rows


def static_terms(records, model):
    """Offset and gain error of the residue for D >= 0 and D < 0: the transistors' residue
    against the model's residue without static terms, r = m (1 + gain_error) + offset, by least
    squares over each sign's points."""
    terms = {}
    for sign, name in ((True, "positive"), (False, "negative")):
        pairs = [(r["residue"], m["residue"]) for r, m in zip(records, model) if (r["code"] - 7 >= 0) == sign]
        if len(pairs) < 2:
            raise AgreeError(f"static run: {len(pairs)} points with D {'>=' if sign else '<'} 0, two needed")
        measured, modelled = np.array(pairs).T
        if np.ptp(modelled) < STATIC_SPREAD:
            raise AgreeError(f"static run: the D {'>=' if sign else '<'} 0 points span "
                             f"{1e3 * np.ptp(modelled):.1f} mV of residue, {1e3 * STATIC_SPREAD:.0f} mV needed")
        slope, intercept = np.polyfit(modelled, measured, 1)
        terms[f"offset_{name}"] = float(intercept)
        terms[f"gain_error_{name}"] = float(slope - 1)
    return terms


def compare(records, model):
    """Largest residue difference at the same forced code, in % of full scale."""
    if not records or len(records) != len(model):
        raise AgreeError("no points to compare, or unequal lists")
    rows = []
    for r, m in zip(records, model):
        if m["level"] != r["code"]:
            raise AgreeError(f"point {r['index']}: model at code {m['level']}, transistors at {r['code']}")
        rows.append(dict(r, model=m["residue"], diff=r["residue"] - m["residue"]))
    worst = max(rows, key=lambda row: abs(row["diff"]))
    return dict(diff_pct_fs=100 * abs(worst["diff"]) / FULL_SCALE, worst=worst), rows


# ---- the model in Icarus -----------------------------------------------------------


def compile_model(folder):
    target = os.path.abspath(os.path.join(folder, "agree_tb.vvp"))
    arguments = ["iverilog", "-g2012", "-o", target] + [str(path) for path in MODEL_SOURCES]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(target):
        raise AgreeError("iverilog: " + (done.stderr.strip() or f"exit {done.returncode}"))
    return target


def run_model(program, folder, name, records, terms=None):
    """The model at each point's vin, vref and forced code, with the static terms if given."""
    points = os.path.abspath(os.path.join(folder, f"{name}_points.txt"))
    results = os.path.abspath(os.path.join(folder, f"{name}_results.txt"))
    write_model_points(points, records)
    if os.path.exists(results):
        os.remove(results)
    arguments = ["vvp", "-n", program, f"+points={points}", f"+results={results}"]
    for key, value in (terms or {}).items():
        arguments.append(f"+{key}={value:.9e}")
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise AgreeError(f"model run {name}: " + (done.stdout + done.stderr).strip()[-400:])
    return read_model_results(results, records)


# ---- the transistors in ngspice ------------------------------------------------------


def write_spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{model}.osdi" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def cell_includes(netlist):
    """The kit's standard cells, unless the cells netlist defines those of the select lines already.

    A command bench's netlist holds only the cells that it lists, and the select lines of the
    deck are driven by the kit's standard cells."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    if set(forced.DRIVERS.values()) <= defined:
        return []
    return [os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), CELL_SPICE)]


def write_deck(folder, source, header, netlist):
    """The bench's deck with the corner's header and the cells after its title line."""
    lines = Path(source).read_text().splitlines()
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {path}" for path in cell_includes(netlist)]
    deck = os.path.join(folder, Path(source).name)
    with open(deck, "w") as handle:
        handle.write("\n".join(lines[:1] + includes + lines[1:]) + "\n")
    return deck


def simulate(folder, source, header, netlist):
    """One run of the MDAC deck."""
    os.makedirs(folder, exist_ok=True)
    for stale in ("mdac_wave.txt", "run.log"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    write_spiceinit(folder)
    deck = write_deck(folder, source, header, netlist)
    log = os.path.join(folder, "run.log")
    # the decks include $ROOT/..., which ngspice reads from the environment
    environment = dict(os.environ, ROOT=str(ROOT))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, stdout=handle,
                              stderr=subprocess.STDOUT)
    trouble = [line.strip() for line in open(log) if TROUBLE.search(line)]
    if done.returncode != 0 or trouble:
        raise AgreeError(f"ngspice on {Path(source).name}: exit {done.returncode}; " + " | ".join(trouble[:5]))


def read_run(folder, vdd, period, part):
    """The conversions after the warm-up of a finished run, with the codes that the select lines
    carried, and the run's simulator cost."""
    log = os.path.join(folder, "run.log")
    warm, count = read_mdac_layout(log, part)
    wave = read_wave(os.path.join(folder, "mdac_wave.txt"))
    records = mdac_conversions(wave, vdd, first_edge=FIRST_EDGE, period=period, count=count)
    return records[warm:], simulator_cost(log, count)


def split_record(records, part):
    """Static points and compared points of a part's record, checked against the part's schedule."""
    schedule, static = forced.agree_schedule(part)
    expected = schedule[1:]
    if len(records) != len(expected):
        raise AgreeError(f"{len(records)} conversions after the warm-up, the part has {len(expected)}")
    for r, (vin, level) in zip(records, expected):
        if r["code"] != level:
            raise AgreeError(f"conversion {r['index']}: the select lines carried code {r['code']}, "
                             f"the deck forces {level} at {1e3 * vin:+g} mV")
    return records[:static], records[static:]


# ---- the bench ---------------------------------------------------------------------


def settings():
    folder, header, netlist = command.files(AgreeError)
    vdd = command.number("SIGNOFF_VDD", AgreeError)
    period = 1 / command.number("SIGNOFF_FCLK", AgreeError)
    part = command.number("SIGNOFF_PART", AgreeError)
    vref = command.number("SIGNOFF_VREF", AgreeError)
    if part != int(part) or not 0 <= part <= 4:
        raise AgreeError(f"part {part} is not one of 0..4")
    return folder, header, netlist, vdd, period, int(part), vref


def listing(rows):
    for row in rows:
        say(f"point {row['index'] - 1}: vin {1e3 * row['vin']:+8.3f} mV vref {1e3 * row['vref']:.2f} mV "
            f"code {row['code']:2d} residue {1e3 * row['residue']:+8.3f} mV model {1e3 * row['model']:+8.3f} mV "
            f"diff {1e3 * row['diff']:+.3f} mV")


def write_table(path, rows, plain):
    with open(path, "w") as handle:
        handle.write("point,vin_v,vref_v,code,residue_v,model_v,diff_mv,model_nostatic_v,diff_nostatic_mv\n")
        for row, bare in zip(rows, plain):
            handle.write(f"{row['index'] - 1},{row['vin']:.6f},{row['vref']:.6f},{row['code']},"
                         f"{row['residue']:.6f},{row['model']:.6f},{1e3 * row['diff']:.4f},"
                         f"{bare['model']:.6f},{1e3 * bare['diff']:.4f}\n")


def measure():
    folder, header, netlist, vdd, period, part, vref = settings()
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, part {part}")
    program = compile_model(folder)

    # one run: a warm-up, the static points, then the part's threshold points
    schedule, count = forced.agree_schedule(part)
    say(f"MDAC run: 1 warm-up, {count} static points at D = +-4, {len(schedule) - 1 - count} threshold points")
    run = os.path.join(folder, "mdac")
    simulate(run, DECK, header, netlist)
    records, cost = read_run(run, vdd, period, part)
    static, points = split_record(records, part)
    check_points(static, on_threshold=False, vref=vref)
    check_points(points, on_threshold=True, vref=vref)
    say(f"MDAC run: {len(records) + 1} conversions, {cost['cpu_s_per_conversion']:.1f} s of CPU a conversion")

    # static terms from the head of the same record
    static_model = run_model(program, folder, "static", static)
    terms = static_terms(static, static_model)
    for r, m in zip(static, static_model):
        say(f"static {r['index'] - 1}: vin {1e3 * r['vin']:+.3f} mV code {r['code']} residue "
            f"{1e3 * r['residue']:+.3f} mV model {1e3 * m['residue']:+.3f} mV")
    say("static terms: " + ", ".join(f"{name} {value:+.4g}" for name, value in terms.items()))

    # the model at the same codes, without and with the static terms
    figures_plain, plain = compare(points, run_model(program, folder, "nostatic", points))
    figures, rows = compare(points, run_model(program, folder, "static_terms", points, terms))
    listing(rows)
    write_table(os.path.join(folder, "agree_points.csv"), rows, plain)

    print(f"residue_diff_pct_fs = {figures['diff_pct_fs']:.6g}")
    print(f"residue_diff_nostatic_pct_fs = {figures_plain['diff_pct_fs']:.6g}")
    print(f"cpu_s_per_conversion = {cost['cpu_s_per_conversion']:.6g}")
    print(f"worst_vin_mv = {1e3 * figures['worst']['vin']:.6g}")
    print(f"worst_code = {figures['worst']['code']}")
    print(f"points = {len(rows)}")
    print(f"vref_pins_v = {float(np.mean([r['vref'] for r in points])):.6g}")
    for name in STATIC_NAMES:
        scale, unit = (1e3, "mv") if name.startswith("offset") else (100, "pct")
        print(f"{name}_{unit} = {scale * terms[name]:.6g}")


def main():
    try:
        if sys.argv[1:]:
            raise AgreeError(f"unknown arguments {sys.argv[1:]}")
        measure()
    except (AgreeError, MeasurementError, OSError) as exc:
        say(str(exc))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
