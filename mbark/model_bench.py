# model_bench: block runs at the corner, then the model over 200 seeded draws

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from mbark import command, dnl, sampling, sndr, trim
from mbark.residue import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOOP_DECK = os.path.join(ROOT, "benches/loop.sp")
SAMPLING_DECK = os.path.join(ROOT, "benches/model_sampling.sp")
TRACKING_DECK = os.path.join(ROOT, "benches/sampling.sp")
OFFSET_DECK = os.path.join(ROOT, "benches/ota_offset.sp")
MODEL_SOURCES = [os.path.join(ROOT, path) for path in (
    "model/model_bench_tb.sv", "model/mbark_stage_model.sv", "model/backend_model.sv", "rtl/mcs_decoder.sv")]
LOOP_GAIN = "loop_gain.txt"
CAP_MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"

DRAWS = 200
SEED = 20261221
GAIN = 8
CAPS = 8
COMPARATORS = 14
CODES = 1024

# Ramp of 16 hits a code, 16 LSB past each end. The OTA's offset moves the whole transfer by
# Vos / beta at the residue, 1.5 LSB for each 1 mV at beta 0.105, so a ramp 2 LSB past the ends
# left the end codes unreached in every draw above 1.2 mV (36 of 200 at ss_hot). 16 LSB covers an
# offset of about 10 mV, ten times the OTA's sigma.
RAMP_OVERDRIVE = 16
RAMP_POINTS = 16 * (CODES + 2 * RAMP_OVERDRIVE)
SINE_POINTS = 4096
SINE_TARGET = 4.9e6
SINE_DBFS = -1.0
FULL_SCALE = 0.8
SNDR_RANK = 10

# The settling_window row holds phi2's high time at 40 ns or more at every corner, so the model
# takes that bound, the shortest window the stage may have.
SETTLING_WINDOW = 40e-9

# The OTA's offset: its sigma from the ota_offset row's fixed-seed mismatch runs, one nominal run
# for the part that every die shares, and a stream of its own for the draws, so that the
# capacitor and comparator draws stay those of a model without it
OFFSET_SAMPLES = 8
OFFSET_SEED = 20261222
# The offset deck walks the temperature from 25 C to the corner's, and prints its figure only when
# the last point is the corner's and the servo holds: a singular step on the way is let pass.
OFFSET_TOLERATED = re.compile(r"^Warning: singular matrix:", re.IGNORECASE)
MISMATCH_FILES = ("MOSlv", "MOShv", "RES", "CAP", "HBT")
LIB_LINE = re.compile(r"^(\.lib\s+(\S*/corner(\w+)\.lib)\s+)(\S+)\s*$", re.IGNORECASE)
SEED_OPTION = re.compile(r"^(\.option\b.*\bseed\s*=\s*)(\d+)", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# An untrimmed offset's sigma needs a mismatch run of many comparators, which CI cannot afford:
# the draws take the plan's bound of 15 mV (architecture, Matching). After the calibration what
# is left comes from the trim step and sign, which the run measures.
OFFSET_SIGMA = 15e-3

# trim step: comparator 8's offset at two codes either side of the middle one
STEP_COMPARATOR = 8
STEP_CODES = (48, 80)
STEP_WINDOW = 0.1
STEP_RESOLUTION = 0.0001

# noise bands: the amplifier's output is reset every period, so its noise is taken from fclk/10
NOISE_START_AMPLIFIER = 1e6
NOISE_START_SAMPLING = 1e3
NOISE_STOP = 10e9

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"\berror\b|too small|aborted|singular|no convergence", re.IGNORECASE)
CAP_LINE = re.compile(r"^\s*x\S*\s+(topp|topn)\s+(bot[pn][1-8])\s+cap_cmim\b(.*)$", re.IGNORECASE)
MISMATCH = re.compile(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,")


def say(*words):
    print("model:", *words, file=sys.stderr, flush=True)


def figures_from(lines, names):
    """{name: value} of 'name = number' lines for every name; a missing, repeated or garbled one fails."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise MeasurementError(f"{match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"garbled value: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"value not finite: {line.strip()}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"missing from the simulator's output: {', '.join(missing)}")
    return found


def deck_body(path):
    """A deck's lines without its title and .end, to run under the kit header and the cells."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    cut = [i for i, line in enumerate(body) if line.strip().lower().startswith(".control")]
    return body[:cut[0]] if cut else body


def deck_control(path):
    """The lines of a deck's .control section."""
    with open(path) as handle:
        text = handle.read()
    if ".control" not in text or ".endc" not in text:
        raise MeasurementError(f"{path} has no .control section")
    return text.split(".control", 1)[1].split(".endc", 1)[0].splitlines()


def block_body(path, netlist):
    """A deck's body as signoff would run it: $ROOT is the project, and an .include of a project file
    whose subcircuits the cell netlist already defines is left out."""
    with open(netlist) as handle:
        defined = {name.lower() for name in SUBCKT_LINE.findall(handle.read())}
    body = []
    for line in deck_body(path):
        line = line.replace("$ROOT", ROOT)
        match = INCLUDE_LINE.match(line)
        if match:
            with open(match.group(1)) as handle:
                names = {name.lower() for name in SUBCKT_LINE.findall(handle.read())}
            if names and names <= defined:
                continue
        body.append(line)
    return body


def mismatch_header(text, seed, pdk_root):
    """The kit header with the mismatch sections of the kit's libraries and the given seed; a section
    or a seed option that is not there fails."""
    lines, switched, seeded = [], set(), False
    for line in text.splitlines():
        match = LIB_LINE.match(line.strip())
        if match and match.group(3) in MISMATCH_FILES:
            section = match.group(4)
            if not section.lower().endswith("_mismatch"):
                section += "_mismatch"
            library = match.group(2)
            with open(library) as handle:
                if not re.search(rf"(?im)^\s*\.lib\s+{re.escape(section)}\s*$", handle.read()):
                    raise MeasurementError(f"the kit's {os.path.basename(library)} has no section {section}")
            line = match.group(1) + section
            switched.add(match.group(3))
        seed_match = SEED_OPTION.match(line.strip())
        if seed_match:
            line = SEED_OPTION.sub(lambda found: f"{found.group(1)}{seed}", line.strip())
            seeded = True
        lines.append(line)
    missing = [name for name in MISMATCH_FILES if name not in switched]
    if missing:
        raise MeasurementError(f"the kit header loads no corner{missing[0]}.lib to draw mismatch from")
    if not seeded:
        raise MeasurementError("the kit header sets no seed")
    if not pdk_root or not all(pdk_root in line for line in lines if LIB_LINE.match(line.strip())):
        raise MeasurementError("the kit header's libraries are not under PDK_ROOT")
    return "\n".join(lines) + "\n"


def run_deck(folder, name, header, netlist, body, control, names, tolerated=None):
    """Write and run one ngspice deck; returns the figures named. Lines of trouble that match
    tolerated are let pass, for a deck that checks its own result before it prints a figure."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([f"* model bench: {name}", f".include {header}", f".include {netlist}"]
                               + body + [".control"] + control + [".endc", ".end"]) + "\n")
    say(f"{name}: ngspice")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    trouble = [line for line in output.splitlines() if TROUBLE.search(line) and not (tolerated and tolerated.search(line))]
    if result.returncode != 0 or trouble:
        raise MeasurementError(f"{name}: ngspice failed ({result.returncode}): " + " | ".join(trouble[:5]))
    return figures_from(output.splitlines(), names)


def unit_caps(folder, header, netlist):
    """Capacitance of each unit, bottom plate to its summing node, in farads: side p, then side n."""
    sides = {"p": "topp", "n": "topn"}
    body = ["vtp topp 0 0", "vtn topn 0 0"]
    body += [f"vb{side}{i} bot{side}{i} 0 dc 0 ac 0" for side in sides for i in range(1, CAPS + 1)]
    body += ["xcap topp topn " + " ".join(f"botp{i}" for i in range(1, CAPS + 1)) + " "
             + " ".join(f"botn{i}" for i in range(1, CAPS + 1)) + " 0 caparray"]
    control = []
    names = []
    for side, top in sides.items():
        for i in range(1, CAPS + 1):
            name = f"c{side}{i}"
            control += [f"alter @vb{side}{i}[acmag] = 1", "ac lin 1 1e6 1e6",
                        f"let {name} = mag(i(vt{side}))/(2*pi*1e6)", f"echo \"{name} = $&{name}\"",
                        f"alter @vb{side}{i}[acmag] = 0", "destroy all"]
            names.append(name)
    values = run_deck(folder, "unit_caps", header, netlist, body, control, names)
    return np.array([values[f"cp{i}"] for i in range(1, CAPS + 1)]), np.array([values[f"cn{i}"] for i in range(1, CAPS + 1)])


def unit_area_um2(netlist):
    """W L of the units in the array's netlist, in um2; every unit must have the same."""
    areas = set()
    with open(netlist) as handle:
        for line in handle:
            match = CAP_LINE.match(line)
            if not match:
                continue
            sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.]+)u\b", match.group(3).lower()))
            if set(sizes) != {"w", "l"}:
                raise MeasurementError(f"unit without w and l in microns: {line.strip()}")
            areas.add(round(float(sizes["w"]) * float(sizes["l"]), 6))
    if not areas:
        raise MeasurementError("no unit capacitor of the array in the netlist")
    if len(areas) != 1:
        raise MeasurementError(f"units of different areas in the netlist: {sorted(areas)}")
    return areas.pop()


def cap_mismatch_coefficient(library_text):
    """The kit's cap_cmim matching: sigma(dC/C) times sqrt(area in um2)."""
    match = MISMATCH.search(library_text)
    if not match:
        raise MeasurementError("no cap_carea_mm agauss line in the kit's capacitor mismatch model")
    return float(match.group(1))


def loop_figures(folder, header, netlist):
    """A0, feedback factor, crossover and phase margin of the amplification-phase network."""
    control = [line for line in open(LOOP_DECK).read().split(".control", 1)[1].split(".endc", 1)[0].splitlines()]
    control += ["* keep the loop gain for the datasheet", "setplot ac2", "let loop_gain_db = db(t)",
                "let loop_phase_deg = 180/pi*cph(t)", f"wrdata {LOOP_GAIN} loop_gain_db loop_phase_deg"]
    return run_deck(folder, "loop", header, netlist, deck_body(LOOP_DECK), control,
                    ["a0_db", "feedback_db", "ugf_mhz", "pm_deg"])


def amplifier_noise(folder, header, netlist):
    """Differential output noise of the amplification-phase network, V rms."""
    control = ["alter @vins[acmag] = 1", f"noise v(voutp, voutn) vins dec 20 {NOISE_START_AMPLIFIER:g} {NOISE_STOP:g}",
               "setplot noise2", "echo \"amplifier_noise = $&onoise_total\""]
    return run_deck(folder, "amplifier_noise", header, netlist, deck_body(LOOP_DECK), control,
                    ["amplifier_noise"])["amplifier_noise"]


def sampling_noise(folder, header, netlist):
    """Differential sampled noise of the phi1 network, V rms."""
    control = [f"noise v(sampled) vins dec 20 {NOISE_START_SAMPLING:g} {NOISE_STOP:g}",
               "setplot noise2", "echo \"sampling_noise = $&onoise_total\""]
    return run_deck(folder, "sampling_noise", header, netlist, deck_body(SAMPLING_DECK), control,
                    ["sampling_noise"])["sampling_noise"]


def tracking(folder, header, netlist):
    """The sampling network's tracking fit and harmonics, from the sampling deck at the corner."""
    run_deck(folder, "sampling", header, netlist, block_body(TRACKING_DECK, netlist), deck_control(TRACKING_DECK), [])
    _, figures, fit, _, samples = sampling.run_figures(folder, log_name="sampling.log")
    return figures, fit, len(samples)


def ota_offsets(folder, header, netlist, pdk_root, count=OFFSET_SAMPLES):
    """The OTA's offset in volts on the nominal models, and at mismatch seeds 1..count."""
    body, control = block_body(OFFSET_DECK, netlist), deck_control(OFFSET_DECK)
    nominal = run_deck(folder, "ota_offset_nominal", header, netlist, body, control,
                       ["offset_signed_mv"], OFFSET_TOLERATED)["offset_signed_mv"] / 1e3
    with open(header) as handle:
        text = handle.read()
    offsets = []
    for seed in range(1, count + 1):
        path = os.path.join(folder, f"header_mismatch_{seed}.spice")
        with open(path, "w") as handle:
            handle.write(mismatch_header(text, seed, pdk_root))
        offsets.append(run_deck(folder, f"ota_offset_{seed}", path, netlist, body, control,
                                ["offset_signed_mv"], OFFSET_TOLERATED)["offset_signed_mv"] / 1e3)
        say(f"OTA offset, seed {seed}: {1e3 * offsets[-1]:+.4f} mV")
    return nominal, np.array(offsets)


def offset_sigma(offsets):
    """Sample standard deviation of the mismatch runs' offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("an offset sigma needs at least two finite offsets")
    return float(np.std(offsets, ddof=1))


def trim_step(folder, header, netlist, vdd, vcm):
    """Signed trim step of one comparator in conversion mode, volts a code: positive raises the trip point."""
    bench = trim.Bench(folder, header, netlist, vdd, vcm, [STEP_COMPARATOR], name="trim_step")
    try:
        taps = bench.tap_differences()
        bench.set_cal(False)
        offsets = []
        for code in STEP_CODES:
            bench.set_codes([code])
            trip = trim.bisect(bench.decide_inputs, taps, STEP_WINDOW, STEP_RESOLUTION)
            offsets.append(float(trip[0] - taps[0]))
            say(f"trim step: comparator {STEP_COMPARATOR} at code {code}: offset {1e3 * offsets[-1]:.3f} mV")
    finally:
        bench.close()
    return (offsets[1] - offsets[0]) / (STEP_CODES[1] - STEP_CODES[0])


def parameters(measured, vref):
    """The model's parameters from the block runs."""
    caps_p, caps_n = measured["caps_p"], measured["caps_n"]
    caps = np.concatenate([caps_p, caps_n])
    if np.any(caps <= 0):
        raise MeasurementError("a unit capacitance is not positive")
    unit = float(caps.mean())
    beta = 10 ** (-measured["feedback_db"] / 20)

    # the loop deck runs code 7: unit 8 feeds back, units 1..7 sit on vcm
    top_parasitic = caps_p[CAPS - 1] / beta - caps_p.sum()
    if not 0 < beta < 1 or top_parasitic <= 0:
        raise MeasurementError(f"feedback factor {beta:.4f} leaves no room for the top-plate parasitic")
    if measured["ugf_mhz"] <= 0:
        raise MeasurementError("the loop never crossed unity gain")
    noise = math.hypot(measured["sampling_noise"], measured["amplifier_noise"] / GAIN)
    return dict(vref=vref, unit_cap=unit, top_parasitic=top_parasitic,
                open_loop_gain=10 ** (measured["a0_db"] / 20),
                loop_tau=1 / (2 * math.pi * measured["ugf_mhz"] * 1e6),
                settling_window=SETTLING_WINDOW, trim_step=measured["trim_step"], noise_rms=noise,
                systematic=caps / unit - 1)


def draws(systematic, sigma, count=DRAWS, seed=SEED, ota_nominal=0.0, ota_sigma=0.0, ota_seed=OFFSET_SEED):
    """Rows of draw number, noise seed, 16 capacitor errors, 14 comparator offsets and the OTA's offset."""
    generator = np.random.default_rng(seed)
    ota_generator = np.random.default_rng(ota_seed)
    rows = []
    for draw in range(1, count + 1):
        errors = systematic + sigma * generator.standard_normal(2 * CAPS)
        offsets = OFFSET_SIGMA * generator.standard_normal(COMPARATORS)
        ota = ota_nominal + ota_sigma * ota_generator.standard_normal()
        rows.append((draw, int(generator.integers(1, 2 ** 31 - 1)), errors, offsets, ota))
    return rows


def write_draws(path, rows):
    with open(path, "w") as handle:
        for draw, noise_seed, errors, offsets, ota in rows:
            handle.write(f"{draw} {noise_seed} " + " ".join(f"{x:.9e}" for x in errors) + " "
                         + " ".join(f"{x:.9e}" for x in offsets) + f" {ota:.9e}\n")


def build_model(folder):
    """The model bench compiled by Verilator into folder; a missing tool or a compile error fails."""
    if shutil.which("verilator") is None:
        raise MeasurementError("verilator is not on PATH")
    objects = os.path.join(folder, "model_obj")
    arguments = ["verilator", "--binary", "--timing", "-O3", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--Mdir", objects, "--top-module", "model_bench_tb", "-o", "model_bench"] + MODEL_SOURCES
    say("compiling the model with Verilator")
    result = subprocess.run(arguments, capture_output=True, text=True)
    binary = os.path.join(objects, "model_bench")
    if result.returncode != 0 or not os.path.isfile(binary):
        raise MeasurementError(f"verilator failed ({result.returncode}): {(result.stdout + result.stderr)[-800:]}")
    return binary


def read_rows(path, count, width):
    """Integer rows of a model output file: draw number then width values; any other shape fails."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != width + 1:
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {width + 1} expected")
            try:
                values = [int(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unparsed field") from None
            if values[0] != number:
                raise MeasurementError(f"{path}:{number}: draw {values[0]} out of order")
            rows.append(values[1:])
    if len(rows) != count:
        raise MeasurementError(f"{path}: {len(rows)} draws, {count} expected")
    return np.array(rows, dtype=np.int64)


def codes_from_hits(hits):
    """A ramp's codes, in order, from its histogram."""
    hits = np.asarray(hits, dtype=np.int64)
    if hits.size != CODES or np.any(hits < 0):
        raise MeasurementError("a histogram needs 1024 counts, none negative")
    return np.repeat(np.arange(CODES), hits)


def rank_lowest(values, rank=SNDR_RANK):
    """The rank-th lowest value (1 = the lowest)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < rank:
        raise MeasurementError(f"{values.size} values, at least {rank} needed")
    if np.isnan(values).any():
        raise MeasurementError("a value is NaN")
    return float(np.sort(values)[rank - 1])


def judge_draws(ramp_rows, sine_rows, cycles):
    """Each draw's worst DNL, missing codes and SNDR; the yields and the rank-th lowest SNDR."""
    worst, missing, missing_counts, snd = [], [], [], []
    for hits, codes in zip(ramp_rows, sine_rows):
        hits = np.asarray(hits)
        if hits.size == CODES and (hits[0] == 0 or hits[-1] == 0):
            # The ramp runs RAMP_OVERDRIVE LSB past each end, so an end code with no hit is a
            # missing code of the converter, not a short ramp: the draw fails with no DNL figure.
            worst.append(np.inf)
            missing.append(True)
            missing_counts.append(int(np.sum(hits == 0)))
        else:
            result = dnl.density(codes_from_hits(hits))
            worst.append(result["worst_abs_dnl_lsb"])
            missing.append(result["missing_codes"] > 0)
            missing_counts.append(result["missing_codes"])
        snd.append(sndr.measure(codes, cycles, full_scale=CODES)["sndr_db"])
    figures = dnl.yields(worst, np.array(missing, dtype=bool))
    figures["sndr_db"] = rank_lowest(snd)
    finite = np.isfinite(worst)
    figures["worst_dnl_lsb"] = float(np.max(np.asarray(worst)[finite])) if finite.any() else None
    figures["missing_draws"] = int(np.sum(missing))
    figures["median_sndr_db"] = float(np.median(snd))
    return figures, np.array(worst), np.array(missing_counts), np.array(snd)


def main():
    try:
        folder, header, netlist = command.files()
        vdd = command.number("SIGNOFF_VDD")
        vcm = command.number("SIGNOFF_VCM")
        vref = command.number("SIGNOFF_VREF")
        rate = command.number("SIGNOFF_FCLK")
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        pdk_root = command.setting("PDK_ROOT")
        trim.write_spiceinit(folder)
        say(f"corner {corner}: block runs")

        # run the blocks
        measured = {}
        measured.update(loop_figures(folder, header, netlist))
        say(f"loop: A0 {measured['a0_db']:.2f} dB, 20 log(1/beta) {measured['feedback_db']:.2f} dB, "
            f"crossover {measured['ugf_mhz']:.1f} MHz, margin {measured['pm_deg']:.1f} deg")
        measured["caps_p"], measured["caps_n"] = unit_caps(folder, header, netlist)
        say("units (fF): " + " ".join(f"{1e15 * c:.2f}" for c in np.concatenate([measured['caps_p'], measured['caps_n']])))
        measured["amplifier_noise"] = amplifier_noise(folder, header, netlist)
        measured["sampling_noise"] = sampling_noise(folder, header, netlist)
        say(f"noise: sampled {1e6 * measured['sampling_noise']:.1f} uV rms, amplifier output "
            f"{1e6 * measured['amplifier_noise']:.1f} uV rms")
        measured["trim_step"] = trim_step(folder, header, netlist, vdd, vcm)
        say(f"trim step {1e3 * measured['trim_step']:+.3f} mV a code")
        harmonics, fit, samples = tracking(folder, header, netlist)
        say(f"sampling network: HD3 {harmonics['hd3_dbc']:.2f} dBc, THD {harmonics['thd_dbc']:.2f} dBc over {samples} samples; "
            f"tau0 {1e12 * fit['tau0']:.2f} ps, tau1 {1e12 * fit['tau1']:.3f} ps/V, tau2 {1e12 * fit['tau2']:.2f} ps/V2")
        ota_nominal, offsets = ota_offsets(folder, header, netlist, pdk_root)
        ota_sigma = offset_sigma(offsets)
        say(f"OTA offset: nominal {1e3 * ota_nominal:+.4f} mV, sigma {1e3 * ota_sigma:.4f} mV over {offsets.size} seeds")

        # set the model
        model = parameters(measured, vref)
        area = unit_area_um2(netlist)
        with open(os.path.join(pdk_root, CAP_MISMATCH_LIBRARY)) as handle:
            coefficient = cap_mismatch_coefficient(handle.read())
        sigma = coefficient / math.sqrt(area)
        say(f"capacitor sigma {100 * sigma:.4f} % at {area:g} um2 (kit: {100 * coefficient:g} % at 1 um2)")
        rows = draws(model["systematic"], sigma, ota_nominal=ota_nominal, ota_sigma=ota_sigma)
        draws_path = os.path.join(folder, "draws.txt")
        write_draws(draws_path, rows)

        # run the model
        binary = build_model(folder)
        frequency, cycles = sndr.coherent_frequency(SINE_TARGET, rate, SINE_POINTS)
        amplitude = FULL_SCALE / 2 * 10 ** (SINE_DBFS / 20)
        ramp_path = os.path.join(folder, "ramp.txt")
        sine_path = os.path.join(folder, "sine.txt")
        plain_path = os.path.join(folder, "sine_nosampling.txt")
        settings = {key: model[key] for key in ("vref", "unit_cap", "top_parasitic", "open_loop_gain", "loop_tau",
                                                 "settling_window", "trim_step", "noise_rms")}
        settings.update(sampling_tau0=fit["tau0"], sampling_tau1=fit["tau1"], sampling_tau2=fit["tau2"],
                        sample_rate=rate, amplitude=amplitude)
        arguments = [binary, f"+draws={draws_path}", f"+ramp={ramp_path}", f"+sine={sine_path}",
                   f"+sine_plain={plain_path}", f"+ramp_points={RAMP_POINTS}", f"+ramp_overdrive={RAMP_OVERDRIVE}",
                   f"+sine_points={SINE_POINTS}",
                   f"+sine_cycles={cycles}"] + [f"+{key}={value:.9e}" for key, value in settings.items()]
        say(f"running {DRAWS} draws: ramp of {RAMP_POINTS} points, sine of {SINE_POINTS} at {frequency / 1e6:.4f} MHz")
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasurementError(f"the model bench failed ({result.returncode}): {(result.stdout + result.stderr)[-800:]}")
        ramp = read_rows(ramp_path, DRAWS, COMPARATORS + CODES)
        sine = read_rows(sine_path, DRAWS, SINE_POINTS)
        plain = read_rows(plain_path, DRAWS, SINE_POINTS)

        # judge the draws, and the sine without the tracking term
        trims = ramp[:, :COMPARATORS]
        figures, worst, missing, snd = judge_draws(ramp[:, COMPARATORS:], sine, cycles)
        plain_snd = np.array([sndr.measure(codes, cycles, full_scale=CODES)["sndr_db"] for codes in plain])
        figures["sndr_nosampling_db"] = rank_lowest(plain_snd)
        with open(os.path.join(folder, "draws.csv"), "w") as handle:
            handle.write("draw,worst_abs_dnl_lsb,missing_codes,sndr_db,sndr_nosampling_db,ota_offset_mv,lowest_trim,highest_trim\n")
            for i in range(DRAWS):
                handle.write(f"{i + 1},{worst[i]:.5f},{missing[i]},{snd[i]:.4f},{plain_snd[i]:.4f},{1e3 * rows[i][4]:.4f},"
                             f"{trims[i].min()},{trims[i].max()}\n")
    except (OSError, ValueError, MeasurementError, trim.TrimError) as error:
        say(f"FAILED: {error}")
        return 1

    say(f"DNL yield {figures['dnl_yield_pct']:.1f} % (+-0.75 LSB), {figures['dnl05_yield_pct']:.1f} % (+-0.5 LSB); "
        f"SNDR {SNDR_RANK}th lowest {figures['sndr_db']:.2f} dB, {figures['sndr_nosampling_db']:.2f} dB without the tracking term")
    print(f"a0_db = {measured['a0_db']:.4f}")
    print(f"ugf_mhz = {measured['ugf_mhz']:.4f}")
    print(f"unit_cap_ff = {1e15 * model['unit_cap']:.4f}")
    print(f"top_parasitic_ff = {1e15 * model['top_parasitic']:.4f}")
    print(f"trim_step_mv = {1e3 * model['trim_step']:.5f}")
    print(f"sampling_noise_uv = {1e6 * measured['sampling_noise']:.3f}")
    print(f"amplifier_noise_uv = {1e6 * measured['amplifier_noise']:.3f}")
    print(f"input_noise_uv = {1e6 * model['noise_rms']:.3f}")
    print(f"cap_sigma_pct = {100 * sigma:.5f}")
    print(f"dnl_yield_pct = {figures['dnl_yield_pct']:.2f}")
    print(f"dnl05_yield_pct = {figures['dnl05_yield_pct']:.2f}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sndr_nosampling_db = {figures['sndr_nosampling_db']:.3f}")
    print(f"sampling_hd3_dbc = {harmonics['hd3_dbc']:.3f}")
    print(f"sampling_thd_dbc = {harmonics['thd_dbc']:.3f}")
    print(f"sampling_tau0_ps = {1e12 * fit['tau0']:.4f}")
    print(f"sampling_tau1_ps_per_v = {1e12 * fit['tau1']:.4f}")
    print(f"sampling_tau2_ps_per_v2 = {1e12 * fit['tau2']:.4f}")
    print(f"ota_offset_nominal_mv = {1e3 * ota_nominal:.4f}")
    print(f"ota_offset_sigma_mv = {1e3 * ota_sigma:.4f}")
    if figures["worst_dnl_lsb"] is None:
        say("no draw reaches both end codes, so no worst DNL is printed")
    else:
        print(f"worst_dnl_lsb = {figures['worst_dnl_lsb']:.4f}")
    print(f"median_sndr_db = {figures['median_sndr_db']:.3f}")
    print(f"missing_draws = {figures['missing_draws']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
