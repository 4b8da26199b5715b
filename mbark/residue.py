"""Residue measurement of the whole-stage decks"""

import os
import sys

import numpy as np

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


def conversions(wave, vdd, first_edge, period, count, input_lead=0.0):
    """One record a conversion: input and vref at the pins input_lead before phi1e starts to fall
    (90 % of vdd), residue where phi2e starts to fall, code register and thermometer. The residue
    is read at the start of phi2e's edge, which kicks the output through the next stage's switch."""
    time = wave["time"]
    threshold = vdd / 2
    records = []
    for k in range(count):
        start = first_edge + k * period
        sampling = falling_edges(time, signal(wave, "xdut.phi1e"), TAKEN_LEVEL * vdd, start, start + period)
        if len(sampling) != 1:
            raise MeasurementError(f"conversion {k + 1}: {len(sampling)} phi1e falls in its period")
        t_sample = sampling[0]
        taken = falling_edges(time, signal(wave, "phi2e"), TAKEN_LEVEL * vdd, t_sample, start + 1.5 * period)
        if not taken:
            raise MeasurementError(f"conversion {k + 1}: phi2e never falls after the sampling instant")
        t_residue = taken[0]
        rises = rising_edges(time, signal(wave, "xdut.phi2"), threshold, t_sample, t_residue)
        if len(rises) != 1:
            raise MeasurementError(f"conversion {k + 1}: {len(rises)} phi2 rises before the residue is taken")
        margin = select_margin(wave, t_sample, rises[0])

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


def write_table(path, judged):
    with open(path, "w") as handle:
        handle.write("index,vin_v,vref_v,code,residue_v,ideal_v,error_mv,bad\n")
        for r in judged:
            handle.write(f"{r['index']},{r['vin']:.6f},{r['vref']:.6f},{r['code']},{r['residue']:.6f},"
                         f"{r['ideal']:.6f},{1000 * r['error']:.4f},{int(r['bad'])}\n")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("staircase", "sine", "offset"):
        print("usage: python3 -m mbark.residue staircase|sine|offset", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        period = 1 / float(os.environ["SIGNOFF_FCLK"])
        warm, count = read_layout(os.path.join(run_dir, "run.log"))
        wave = read_wave(os.path.join(run_dir, "stage_wave.txt"))
        lead = 0.0 if argv[1] == "sine" else DC_INPUT_LEAD
        records = conversions(wave, vdd, first_edge=10e-9, period=period, count=count, input_lead=lead)
        figures, judged = summary(records[warm:])
        figures.update(offset_spread(judged))
        figures.update(simulator_cost(os.path.join(run_dir, "run.log"), count))
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(run_dir, "residue_points.csv"), judged)
    for r in judged:
        print(f"conversion {r['index']}: vin {1000 * r['vin']:+.2f} mV code {r['code']} residue "
              f"{1000 * r['residue']:+.2f} mV error {1000 * r['error']:+.3f} mV{' BAD' if r['bad'] else ''}",
              file=sys.stderr)
    names = ["bad_conversions", "conversions", "bubbles", "vref_pins_v", "select_margin_ns",
             "cpu_s_per_conversion", "points_per_conversion", "rejected_per_conversion", "iterations_per_point"]
    if argv[1] == "staircase":
        names = ["error_pct_fs", "worst_vin_mv"] + names
    if argv[1] == "offset":
        names = ["offset_mean_mv", "offset_spread_pct_fs"] + names
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
