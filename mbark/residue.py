"""Residue measurement of the stage and MDAC decks"""

import os
import sys

import numpy as np

from mbark import forced

FULL_SCALE = 0.8
GAIN = 8
CODE_DELAY = 5e-9
COMPARATORS = 14
SELECT_LATE = 5e-9
TAKEN_LEVEL = 0.9


class MeasurementError(Exception):
    pass


def read_wave(path):
    # read the single-scale wrdata table with its header of vector names
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasurementError(f"{path}: no header line starting with 'time'")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time goes backwards")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def signal(wave, name):
    for key in (name, f"v({name})"):
        if key in wave:
            return wave[key]
    raise MeasurementError(f"waveform has no {name}")


def falling_edges(time, value, threshold, start, stop):
    # times where value crosses threshold downwards inside [start, stop)
    above = value >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for i in index:
        fraction = (value[i] - threshold) / (value[i] - value[i + 1])
        t = time[i] + fraction * (time[i + 1] - time[i])
        if start <= t < stop:
            edges.append(t)
    return edges


def rising_edges(time, value, threshold, start, stop):
    return falling_edges(time, -value, -threshold, start, stop)


def select_margin(wave, t_sample, t_phi2):
    """phi2's rise minus the last change of the select word (bit k: select k above vdd/2) between
    the sampling instant and 5 ns after phi2 rises; None when no select changed."""
    time = wave["time"]
    word = signal(wave, "selword")
    window = np.nonzero((time >= t_sample) & (time <= t_phi2 + SELECT_LATE))[0]
    if len(window) < 2:
        raise MeasurementError("no time point between the sampling instant and phi2")
    changed = window[1:][word[window[1:]] != word[window[:-1]]]
    if not len(changed):
        return None
    return t_phi2 - time[changed[-1]]


def at(time, value, t):
    if t < time[0] or t > time[-1]:
        raise MeasurementError(f"sample time {t:.4g} s outside the run")
    return float(np.interp(t, time, value))


# The top-plate switch's edge kicks the input pins from about 0.2 ns before phi1e's 90 % point
# (0.1 mV at 0.39 V, tt), so a DC record reads its input and vref 1 ns ahead, where the pins hold
# the applied value. A sine near Nyquist moves up to 11 mV in 1 ns, so it reads at the 90 % point.
DC_INPUT_LEAD = 1e-9


def conversion_edges(wave, vdd, start, period, index, phi1e, phi2):
    """Sampling instant (phi1e starts to fall, 90 % of vdd), phi2's rise, residue instant (phi2e
    starts to fall) and select margin of the conversion whose period begins at start."""
    time = wave["time"]
    sampling = falling_edges(time, signal(wave, phi1e), TAKEN_LEVEL * vdd, start, start + period)
    if len(sampling) != 1:
        raise MeasurementError(f"conversion {index + 1}: {len(sampling)} phi1e falls in its period")
    t_sample = sampling[0]
    taken = falling_edges(time, signal(wave, "phi2e"), TAKEN_LEVEL * vdd, t_sample, start + 1.5 * period)
    if not taken:
        raise MeasurementError(f"conversion {index + 1}: phi2e never falls after the sampling instant")
    t_residue = taken[0]
    rises = rising_edges(time, signal(wave, phi2), vdd / 2, t_sample, t_residue)
    if len(rises) != 1:
        raise MeasurementError(f"conversion {index + 1}: {len(rises)} phi2 rises before the residue is taken")
    return t_sample, rises[0], t_residue, select_margin(wave, t_sample, rises[0])


def conversions(wave, vdd, first_edge, period, count, input_lead=0.0):
    """One record a conversion: input and vref at the pins input_lead before phi1e starts to fall
    (90 % of vdd), residue where phi2e starts to fall, code register and thermometer. The residue
    is read at the start of phi2e's edge, which kicks the output through the next stage's switch."""
    time = wave["time"]
    threshold = vdd / 2
    records = []
    for k in range(count):
        t_sample, _, t_residue, margin = conversion_edges(wave, vdd, first_edge + k * period, period, k,
                                                          "xdut.phi1e", "xdut.phi2")

        t_input = t_sample - input_lead
        vin = at(time, signal(wave, "vinp"), t_input) - at(time, signal(wave, "vinn"), t_input)
        vref = at(time, signal(wave, "vrefp"), t_input) - at(time, signal(wave, "vrefn"), t_input)
        residue = at(time, signal(wave, "voutp"), t_residue) - at(time, signal(wave, "voutn"), t_residue)

        code, code_valid = 0, True
        for bit in range(4):
            level = at(time, signal(wave, f"code{bit}"), t_residue + CODE_DELAY)
            code_valid &= not (0.1 * vdd < level < 0.9 * vdd)
            code += (level > threshold) << bit
        levels = [at(time, signal(wave, f"xdut.q{j}"), t_residue) > threshold for j in range(1, COMPARATORS + 1)]
        high = sum(levels)
        bubble = levels != [True] * high + [False] * (COMPARATORS - high)

        records.append(dict(index=k + 1, t_sample=t_sample, t_residue=t_residue, vin=vin, vref=vref,
                            residue=residue, select_margin=margin, code=code, code_valid=code_valid, high=high, bubble=bubble))
    return records


def judge(record):
    """Error against 8 vin - D vref at the decided code, and whether the conversion is bad."""
    level = record["code"] - 7
    ideal = GAIN * record["vin"] - level * record["vref"]
    error = record["residue"] - ideal
    bad = (not record["code_valid"] or record["code"] != record["high"]
           or abs(ideal) > record["vref"] or abs(record["residue"]) > record["vref"])
    return dict(record, level=level, ideal=ideal, error=error, bad=bad)


def summary(records):
    if not records:
        raise MeasurementError("no conversion to judge")
    judged = [judge(r) for r in records]
    worst = max(judged, key=lambda r: abs(r["error"]))
    margins = [r["select_margin"] for r in judged if r["select_margin"] is not None]
    if not margins:
        raise MeasurementError("no select moved in any conversion")
    return dict(
        error_pct_fs=100 * abs(worst["error"]) / FULL_SCALE,
        worst_vin_mv=1000 * worst["vin"],
        bad_conversions=sum(r["bad"] for r in judged),
        bubbles=sum(r["bubble"] for r in judged),
        conversions=len(judged),
        vref_pins_v=float(np.mean([r["vref"] for r in judged])),
        select_margin_ns=1e9 * min(margins),
    ), judged


def offset_spread(judged):
    """Mean residue error (the output offset that a constant input offset gives) and the largest
    deviation from it in % of full scale"""
    if not judged:
        raise MeasurementError("no conversion to judge")
    errors = np.array([r["error"] for r in judged])
    mean = float(errors.mean())
    return dict(offset_mean_mv=1000 * mean,
                offset_spread_pct_fs=100 * float(np.max(np.abs(errors - mean))) / FULL_SCALE)


def read_layout(log_path):
    # the deck's 'stage_wave NWARM NCONV' line
    if not os.path.isfile(log_path):
        raise MeasurementError(f"no run log {log_path}")
    for line in open(log_path):
        fields = line.split()
        if fields[:1] == ["stage_wave"]:
            if len(fields) != 3:
                raise MeasurementError(f"garbled line: {line.strip()}")
            return int(float(fields[1])), int(float(fields[2]))
    raise MeasurementError(f"{log_path}: no stage_wave line")


def simulator_cost(log_path, simulated):
    """CPU seconds a simulated conversion, time points and Newton iterations a conversion, from the
    'rusage all' lines that ngspice writes at the end of the run log."""
    if simulated < 1:
        raise MeasurementError("no simulated conversion to share the cost")
    wanted = {"Total analysis time (seconds)": None, "Transient timepoints": None,
              "Transient iterations": None, "Rejected timepoints": None}
    for line in open(log_path):
        name, _, value = line.partition("=")
        name = name.strip()
        if name in wanted:
            try:
                wanted[name] = float(value)
            except ValueError:
                raise MeasurementError(f"garbled line: {line.strip()}") from None
    missing = [name for name, value in wanted.items() if value is None]
    if missing:
        raise MeasurementError(f"{log_path}: no '{missing[0]}' line (rusage all)")
    return dict(cpu_s_per_conversion=wanted["Total analysis time (seconds)"] / simulated,
                points_per_conversion=wanted["Transient timepoints"] / simulated,
                rejected_per_conversion=wanted["Rejected timepoints"] / simulated,
                iterations_per_point=wanted["Transient iterations"] / wanted["Transient timepoints"])


# ---- the MDAC alone, the flash's decision forced --------------------------------------

# A threshold point's input lies within 2 mV of a nominal threshold (the pins hold the applied
# value to tens of microvolts); an edge point's ideal residue is at least 0.9 vref and at most
# 1.05 vref.
ON_THRESHOLD = 2e-3
EDGE_LOW = 0.9
EDGE_HIGH = 1.05
PHASES = {"phi1", "phi1b", "phi2", "phi2b"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def word_at(wave, t):
    """The select word at time t: its value at the last time point not after t."""
    time = wave["time"]
    index = int(np.searchsorted(time, t, side="right")) - 1
    if index < 0:
        raise MeasurementError(f"no select word before {t:.4g} s")
    value = float(signal(wave, "selword")[index])
    if value != round(value) or value < 0:
        raise MeasurementError(f"select word {value} at {t:.4g} s is not a whole number")
    return int(round(value))


def forced_code(wave, t_from, t_to, index):
    """The code whose selects the switches got: the word must hold one code from phi2's rise to
    the residue instant."""
    time = wave["time"]
    word = word_at(wave, t_from)
    inside = np.nonzero((time > t_from) & (time <= t_to))[0]
    moved = [i for i in inside if signal(wave, "selword")[i] != word]
    if moved:
        raise MeasurementError(f"conversion {index + 1}: the selects moved during amplification, "
                               f"at {time[moved[0]]:.4g} s")
    level = forced.level_of_word(word)
    if level is None:
        raise MeasurementError(f"conversion {index + 1}: select word {word:#010x} is no code's")
    return level


def device_columns(name, model):
    device = f"@n.xdut.xota.{name}.n{model}"
    return f"{device}[vds]", f"{device}[vdss]"


def output_devices(netlist_path):
    """The OTA's output devices in the run's netlist: each MOS whose channel ends on outp or outn
    and whose gate is no clock phase (the load and the cascode of each side; the reset and CMFB
    switches are clocked). Two a side, one of each type."""
    if not os.path.isfile(netlist_path):
        raise MeasurementError(f"no netlist {netlist_path}")
    lines, body = [], None
    for line in open(netlist_path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "ota":
            body = []
        elif body is not None and words[0].lower().startswith(".ends"):
            break
        elif body is not None and words[0] == "+" and body:
            body[-1] += words[1:]
        elif body is not None:
            body.append(words)
    if body is None:
        raise MeasurementError(f"{netlist_path}: no subcircuit ota")
    found = []
    for words in body:
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MOS_MODELS:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        sides = {drain, source} & {"outp", "outn"}
        if sides and gate not in PHASES:
            found.append((words[0].lower(), words[5].lower(), sides.pop()))
    kinds = sorted((side, model) for _, model, side in found)
    wanted = sorted((side, model) for side in ("outp", "outn") for model in MOS_MODELS)
    if kinds != wanted:
        raise MeasurementError(f"{netlist_path}: output devices {found}, not one NMOS and one PMOS a side")
    return [(name, model) for name, model, _ in found]


def headroom(wave, devices, t):
    """Smallest |vds| - |vdsat| of the devices at time t, volts."""
    time = wave["time"]
    margins = []
    for name, model in devices:
        vds, vdss = device_columns(name, model)
        if vds not in wave or vdss not in wave:
            raise MeasurementError(f"the waveform has no {vds} or {vdss}: the harness saves other "
                                   "devices than the netlist's output devices")
        margins.append(abs(at(time, wave[vds], t)) - abs(at(time, wave[vdss], t)))
    return min(margins)


def mdac_conversions(wave, vdd, first_edge, period, count, input_lead=DC_INPUT_LEAD, devices=None):
    """One record a conversion of the MDAC deck: input and vref at the pins input_lead before the
    sampling instant, residue and output common mode at the residue instant, the forced code from
    the select lines, and the output devices' headroom when devices are given."""
    time = wave["time"]
    records = []
    for k in range(count):
        t_sample, t_phi2, t_residue, margin = conversion_edges(wave, vdd, first_edge + k * period, period, k,
                                                               "phi1e", "phi2")
        t_input = t_sample - input_lead
        vin = at(time, signal(wave, "vinp"), t_input) - at(time, signal(wave, "vinn"), t_input)
        vref = at(time, signal(wave, "vrefp"), t_input) - at(time, signal(wave, "vrefn"), t_input)
        outp = at(time, signal(wave, "voutp"), t_residue)
        outn = at(time, signal(wave, "voutn"), t_residue)
        record = dict(index=k + 1, t_sample=t_sample, t_residue=t_residue, vin=vin, vref=vref, residue=outp - outn,
                      output_cm=(outp + outn) / 2, select_margin=margin,
                      code=forced_code(wave, t_phi2, t_residue, k))
        if devices is not None:
            record["headroom"] = headroom(wave, devices, t_residue)
        records.append(record)
    return records


def point_kind(record, nominal_vref):
    """'threshold' for vin on threshold k at code k or k - 1, 'edge' for an ideal residue at the
    redundancy's edge; anything else is an error."""
    level = record["code"] - 7
    ideal = GAIN * record["vin"] - level * record["vref"]
    k = int(np.clip(np.rint((16 * record["vin"] / nominal_vref + 15) / 2), 1, COMPARATORS))
    if abs(record["vin"] - forced.threshold(k, nominal_vref)) <= ON_THRESHOLD:
        if record["code"] not in (k - 1, k):
            raise MeasurementError(f"conversion {record['index']}: vin {1e3 * record['vin']:+.2f} mV on threshold "
                                   f"{k} at code {record['code']}, not {k - 1} or {k}")
        return "threshold"
    if EDGE_LOW * record["vref"] <= abs(ideal) <= EDGE_HIGH * record["vref"]:
        return "edge"
    raise MeasurementError(f"conversion {record['index']}: vin {1e3 * record['vin']:+.2f} mV at code "
                           f"{record['code']} is neither on a threshold nor at the redundancy's edge")


def mdac_summary(records, nominal_vref):
    """Worst error of the threshold points and of the edge points in % of full scale, the offset
    figures of the threshold points, and where the residue is largest, its common mode and the
    output devices' headroom."""
    if not records:
        raise MeasurementError("no conversion to judge")
    judged = []
    for r in records:
        level = r["code"] - 7
        ideal = GAIN * r["vin"] - level * r["vref"]
        judged.append(dict(r, level=level, ideal=ideal, error=r["residue"] - ideal, kind=point_kind(r, nominal_vref)))
    on = [r for r in judged if r["kind"] == "threshold"]
    edge = [r for r in judged if r["kind"] == "edge"]
    if not on or not edge:
        raise MeasurementError(f"{len(on)} threshold and {len(edge)} edge points: both kinds are needed")
    worst = max(on, key=lambda r: abs(r["error"]))
    worst_edge = max(edge, key=lambda r: abs(r["error"]))
    margins = [r["select_margin"] for r in judged if r["select_margin"] is not None]
    if not margins:
        raise MeasurementError("no select moved in any conversion")
    errors = np.array([r["error"] for r in on])
    mean = float(errors.mean())
    largest = max(judged, key=lambda r: abs(r["residue"]))
    figures = dict(
        error_pct_fs=100 * abs(worst["error"]) / FULL_SCALE,
        worst_vin_mv=1000 * worst["vin"],
        overrange_error_pct_fs=100 * abs(worst_edge["error"]) / FULL_SCALE,
        overrange_worst_vin_mv=1000 * worst_edge["vin"],
        conversions=len(judged),
        threshold_points=len(on),
        edge_points=len(edge),
        vref_pins_v=float(np.mean([r["vref"] for r in judged])),
        select_margin_ns=1e9 * min(margins),
        offset_mean_mv=1000 * mean,
        offset_input_mv=1000 * mean / GAIN,
        error_offset_removed_pct_fs=100 * float(np.max(np.abs(errors - mean))) / FULL_SCALE,
        largest_residue_mv=1000 * largest["residue"],
        output_cm_v=largest["output_cm"],
    )
    if "headroom" in largest:
        figures["headroom_mv"] = 1000 * largest["headroom"]
    return figures, judged


def read_mdac_layout(log_path, part):
    """The harness's 'mdac_wave PART NWARM NCONV' line; its part must be the run's."""
    if not os.path.isfile(log_path):
        raise MeasurementError(f"no run log {log_path}")
    for line in open(log_path):
        fields = line.split()
        if fields[:1] == ["mdac_wave"]:
            try:
                if len(fields) != 4:
                    raise ValueError
                logged, warm, count = (float(x) for x in fields[1:])
            except ValueError:
                raise MeasurementError(f"garbled line: {line.strip()}") from None
            if logged != part:
                raise MeasurementError(f"the deck ran part {logged:g}, the run is part {part:g}")
            if warm < 0 or count <= warm or warm != int(warm) or count != int(count):
                raise MeasurementError(f"garbled line: {line.strip()}")
            return int(warm), int(count)
    raise MeasurementError(f"{log_path}: no mdac_wave line")


def write_mdac_table(path, judged):
    with open(path, "w") as handle:
        handle.write("index,kind,vin_v,vref_v,code,residue_v,ideal_v,error_mv,output_cm_v\n")
        for r in judged:
            handle.write(f"{r['index']},{r['kind']},{r['vin']:.6f},{r['vref']:.6f},{r['code']},{r['residue']:.6f},"
                         f"{r['ideal']:.6f},{1000 * r['error']:.4f},{r['output_cm']:.6f}\n")


MDAC_FIGURES = ["error_pct_fs", "worst_vin_mv", "overrange_error_pct_fs", "overrange_worst_vin_mv",
                "offset_mean_mv", "offset_input_mv", "error_offset_removed_pct_fs", "output_cm_v", "headroom_mv",
                "largest_residue_mv", "select_margin_ns", "vref_pins_v", "conversions", "threshold_points",
                "edge_points", "cpu_s_per_conversion", "points_per_conversion", "rejected_per_conversion",
                "iterations_per_point"]


def mdac_main(run_dir):
    """The MDAC deck's figures, from the run folder."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    nominal_vref = float(os.environ["SIGNOFF_VREF"])
    part = float(os.environ["SIGNOFF_PART"])
    log = os.path.join(run_dir, "run.log")
    warm, count = read_mdac_layout(log, part)
    wave = read_wave(os.path.join(run_dir, "mdac_wave.txt"))
    # headroom read from the OTA's own devices, found by their connections in the run's netlist
    devices = output_devices(os.path.join(run_dir, "cells.spice"))
    records = mdac_conversions(wave, vdd, first_edge=10e-9, period=period, count=count, devices=devices)
    figures, judged = mdac_summary(records[warm:], nominal_vref)
    figures.update(simulator_cost(log, count))
    write_mdac_table(os.path.join(run_dir, "residue_points.csv"), judged)
    for r in judged:
        print(f"conversion {r['index']}: {r['kind']:9s} vin {1000 * r['vin']:+8.2f} mV code {r['code']:2d} residue "
              f"{1000 * r['residue']:+8.2f} mV error {1000 * r['error']:+.3f} mV cm {r['output_cm']:.4f} V"
              + (f" headroom {1000 * r['headroom']:.1f} mV" if "headroom" in r else ""), file=sys.stderr)
    return figures


def mdac_offset_main(run_dir):
    """The offset wind-up deck's figures: the error at each point's forced code, its mean and the
    largest deviation from that mean."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    part = float(os.environ["SIGNOFF_PART"])
    log = os.path.join(run_dir, "run.log")
    warm, count = read_mdac_layout(log, part)
    wave = read_wave(os.path.join(run_dir, "mdac_wave.txt"))
    records = mdac_conversions(wave, vdd, first_edge=10e-9, period=period, count=count)[warm:]
    judged = []
    for r in records:
        ideal = GAIN * r["vin"] - (r["code"] - 7) * r["vref"]
        judged.append(dict(r, ideal=ideal, error=r["residue"] - ideal))
        print(f"conversion {r['index']}: vin {1000 * r['vin']:+8.2f} mV code {r['code']:2d} residue "
              f"{1000 * r['residue']:+8.2f} mV error {1000 * (r['residue'] - ideal):+.3f} mV", file=sys.stderr)
    figures = offset_spread(judged)
    margins = [r["select_margin"] for r in judged if r["select_margin"] is not None]
    if not margins:
        raise MeasurementError("no select moved in any conversion")
    figures.update(error_pct_fs=100 * max(abs(r["error"]) for r in judged) / FULL_SCALE,
                   conversions=len(judged), select_margin_ns=1e9 * min(margins),
                   vref_pins_v=float(np.mean([r["vref"] for r in judged])))
    figures.update(simulator_cost(log, count))
    return figures


OFFSET_FIGURES = ["offset_mean_mv", "offset_spread_pct_fs", "error_pct_fs", "conversions", "select_margin_ns",
                  "vref_pins_v", "cpu_s_per_conversion"]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("mdac", "offset"):
        print("usage: python3 -m mbark.residue mdac|offset", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = mdac_main(run_dir) if argv[1] == "mdac" else mdac_offset_main(run_dir)
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    for name in MDAC_FIGURES if argv[1] == "mdac" else OFFSET_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
