"""Sine measurement of the whole stage"""

import math
import os
import sys

import numpy as np

from mbark.residue import (MeasurementError, at, conversions, falling_edges, read_layout, read_wave, signal,
                           simulator_cost, summary)

FULL_SCALE = 0.8
GAIN = 8
COMPARATORS = 14
UNITS = 8
FIRST_EDGE = 10e-9

# The top plates sit at vcmi (0.25 V), so their NMOS switch opens near phi1e's mid-rail: that is the
# sampling instant. The summing nodes float once phi1e is below 10 % of vdd.
SAMPLE_LEVEL = 0.5
OPEN_LEVEL = 0.1
# The voltage across the array is no sample: the differential sampling current holds the top plates
# about a millivolt apart through the switch between them, and once they float they follow the bottom
# plates through the summing nodes' own capacitance, so the array's voltage keeps moving. What the
# residue is made of is the summing nodes' charge, constant from the opening: in units of 8 Cu, the
# voltage across the array less ratio times the top plates' difference, where ratio is the summing
# nodes' capacitance over 8 Cu. The ratio is fitted over a window of the floating time of every
# judged conversion, where the bottom plates still track the input.
HOLD_START = 25e-12
HOLD_SPAN = 300e-12
# least spread of the top plates' difference over the windows that finds the ratio, and the largest
# rms misfit of constant charge, volts
TOP_SPREAD = 0.5e-3
CHARGE_MISFIT = 0.1e-3
# A comparator's gate samplers are open once its inverted clock has fallen through mid-rail. Its tail
# starts right after, and the decision's kickback moves the held gates by tens of mV within 0.1 ns.
HELD_LEVEL = 0.5
# A lag is implied only where the input moves at least this share of its steepest slope, within
# 18 degrees of a zero crossing: the held signals run about 2 % large at tt, which at 0.87 of the
# amplitude (half the steepest slope) would read as a lag of a nanosecond.
SLOPE_SHARE = 0.95
SLOPE_SPAN = 0.5e-9


def merge(wave, nodes):
    """One waveform from the harness's table and the deck's own, written on the same time points."""
    if len(wave["time"]) != len(nodes["time"]) or not np.allclose(wave["time"], nodes["time"], rtol=0, atol=1e-15):
        raise MeasurementError("the two waveform tables have different time points")
    merged = dict(wave)
    merged.update(nodes)
    return merged


def differential(wave, positive, negative, t):
    time = wave["time"]
    return at(time, signal(wave, positive), t) - at(time, signal(wave, negative), t)


def plates(wave, start, stop):
    """Voltage across the array (mean over units of bottom less top plate, side p less side n) and the
    top plates' difference, at the time points from start to stop."""
    time = wave["time"]
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise MeasurementError(f"fewer than two time points from {start:.4g} s to {stop:.4g} s")
    across, tops = [], []
    for side in "pn":
        top = signal(wave, f"xdut.xmdac.top{side}")[inside]
        bottoms = np.mean([signal(wave, f"xdut.xmdac.bot{side}{unit}")[inside] for unit in range(1, UNITS + 1)], axis=0)
        across.append(bottoms - top)
        tops.append(top)
    return across[0] - across[1], tops[0] - tops[1]


def summing_charge(samples):
    """Fit ratio in: across = charge + ratio x top, with one charge a conversion, over the windows
    of every sample; set each sample's array value to its charge, and return the ratio."""
    if not samples:
        raise MeasurementError("no conversion to judge")
    tops = np.concatenate([s["tops"] - s["tops"].mean() for s in samples])
    across = np.concatenate([s["across"] - s["across"].mean() for s in samples])
    if np.ptp(tops) < TOP_SPREAD:
        raise MeasurementError(f"the top plates move {1e3 * np.ptp(tops):.3f} mV while they float: too little "
                               "to find the summing nodes' capacitance")
    ratio = float(np.dot(tops, across) / np.dot(tops, tops))
    misfit = float(np.sqrt(np.mean((across - ratio * tops) ** 2)))
    if not 0 < ratio < 1 or misfit > CHARGE_MISFIT:
        raise MeasurementError(f"the summing nodes' charge is not constant while they float (ratio {ratio:.4g}, "
                               f"misfit {1e3 * misfit:.3f} mV rms)")
    for s in samples:
        s["array"] = float(np.mean(s["across"] - ratio * s["tops"]))
    return ratio


def held_inputs(wave, t_array, vdd, period):
    """Each comparator's held signal (gp - gn) and reference (hp - hn) where its inverted clock falls,
    the one fall within a quarter period of the array's sampling instant."""
    time = wave["time"]
    signals, references = [], []
    for k in range(1, COMPARATORS + 1):
        falls = falling_edges(time, signal(wave, f"xdut.xcmp{k}.ckb"), HELD_LEVEL * vdd,
                              t_array - period / 4, t_array + period / 4)
        if len(falls) != 1:
            raise MeasurementError(f"comparator {k}: {len(falls)} sampler clock falls near {t_array:.4g} s")
        signals.append(differential(wave, f"xdut.xcmp{k}.gp", f"xdut.xcmp{k}.gn", falls[0]))
        references.append(differential(wave, f"xdut.xcmp{k}.hp", f"xdut.xcmp{k}.hn", falls[0]))
    return signals, references


def input_slope(wave, t):
    """Slope of the differential source in V/s, centred on t."""
    half = SLOPE_SPAN / 2
    return (differential(wave, "vinp_src", "vinn_src", t + half)
            - differential(wave, "vinp_src", "vinn_src", t - half)) / SLOPE_SPAN


def sample(wave, record, vdd, period):
    """The array's plates while the summing nodes float, the comparators' held inputs and the input's
    slope at the sampling instant, for one conversion."""
    time = wave["time"]
    phi1e = signal(wave, "xdut.phi1e")
    mid = falling_edges(time, phi1e, SAMPLE_LEVEL * vdd, record["t_sample"], record["t_sample"] + period / 2)
    low = falling_edges(time, phi1e, OPEN_LEVEL * vdd, record["t_sample"], record["t_sample"] + period / 2)
    if not mid or not low:
        raise MeasurementError(f"conversion {record['index']}: phi1e never falls through mid-rail and 10 %")
    t_array, t_open = mid[0], low[0]
    across, tops = plates(wave, t_open + HOLD_START, t_open + HOLD_START + HOLD_SPAN)
    held, references = held_inputs(wave, t_array, vdd, period)
    return dict(record, t_array=t_array, across=across, tops=tops, held=held, references=references,
                slope=input_slope(wave, t_array))


def tracking(samples, steepest):
    """Largest held signal less the array's sample, and the lag that error implies where the input
    is steepest: near a zero crossing, where the held signal's gain adds little."""
    if not samples:
        raise MeasurementError("no conversion to judge")
    errors = [(held - s["array"], s["index"], k + 1, s["slope"]) for s in samples for k, held in enumerate(s["held"])]
    error, index, comparator, _ = max(errors, key=lambda e: abs(e[0]))
    steep = [e for e in errors if abs(e[3]) >= SLOPE_SHARE * steepest]
    if not steep:
        raise MeasurementError("no conversion where the input is steep enough to imply a lag")
    lag_error, lag_index, lag_comparator, slope = max(steep, key=lambda e: abs(e[0] / e[3]))
    lag = lag_error / slope
    return dict(tracking_error_mv=1000 * abs(error), tracking_conversion=index, tracking_comparator=comparator,
                tracking_lag_ps=1e12 * lag, tracking_lag_conversion=lag_index, tracking_lag_comparator=lag_comparator,
                tracking_at_steepest_mv=1000 * lag * steepest)


def decision(samples):
    """Each comparator's held overdrive (signal less reference) against the array's overdrive, for
    the comparators whose threshold lies within the redundancy of the array's sample; and how far
    the array's sample lies outside the decided code's interval."""
    if not samples:
        raise MeasurementError("no conversion to judge")
    errors, outside = [], []
    for s in samples:
        thresholds = [(2 * k - 15) * s["vref"] / 16 for k in range(1, COMPARATORS + 1)]
        for k, threshold in enumerate(thresholds):
            if abs(s["array"] - threshold) <= s["vref"] / 16:
                overdrive = s["held"][k] - s["references"][k]
                errors.append((overdrive - (s["array"] - threshold), s["index"], k + 1))
        code = min(s["code"], COMPARATORS)
        low = thresholds[code - 1] if code > 0 else -math.inf
        high = thresholds[code] if code < COMPARATORS else math.inf
        outside.append((max(0.0, low - s["array"], s["array"] - high), s["index"]))
    if not errors:
        raise MeasurementError("no conversion with a threshold within the redundancy of its sample")
    error, index, comparator = max(errors, key=lambda e: abs(e[0]))
    beyond, beyond_index = max(outside)
    return dict(decision_error_mv=1000 * abs(error), decision_conversion=index, decision_comparator=comparator,
                decision_outside_mv=1000 * beyond, decision_outside_conversion=beyond_index)


def array_residue(samples):
    """Each residue against 8 times the array's own sample less D vref, D from the code register."""
    if not samples:
        raise MeasurementError("no conversion to judge")
    worst = None
    for s in samples:
        s["array_ideal"] = GAIN * s["array"] - (s["code"] - 7) * s["vref"]
        s["array_error"] = s["residue"] - s["array_ideal"]
        if worst is None or abs(s["array_error"]) > abs(worst["array_error"]):
            worst = s
    return dict(array_residue_error_pct_fs=100 * abs(worst["array_error"]) / FULL_SCALE,
                array_residue_conversion=worst["index"])


def measure(wave, vdd, period, warm, count, frequency, amplitude):
    """Figures of the judged conversions of a sine of frequency and differential amplitude."""
    if warm >= count:
        raise MeasurementError(f"{count} conversions leave none after {warm} warm-up")
    records = conversions(wave, vdd, first_edge=FIRST_EDGE, period=period, count=count, input_lead=0.0)
    figures, judged = summary(records[warm:])
    samples = [sample(wave, r, vdd, period) for r in judged]
    figures["summing_ratio"] = summing_charge(samples)
    figures.update(tracking(samples, 2 * math.pi * frequency * amplitude))
    figures.update(decision(samples))
    figures.update(array_residue(samples))
    return figures, samples


def read_input(log_path):
    # the deck's 'sine_input FREQUENCY AMPLITUDE' line
    if not os.path.isfile(log_path):
        raise MeasurementError(f"no run log {log_path}")
    for line in open(log_path):
        fields = line.split()
        if fields[:1] == ["sine_input"]:
            try:
                frequency, amplitude = (float(x) for x in fields[1:])
            except ValueError:
                raise MeasurementError(f"garbled line: {line.strip()}") from None
            if not (frequency > 0 and amplitude > 0):
                raise MeasurementError(f"garbled line: {line.strip()}")
            return frequency, amplitude
    raise MeasurementError(f"{log_path}: no sine_input line")


NAMES = ["bad_conversions", "conversions", "bubbles", "vref_pins_v", "select_margin_ns", "array_residue_error_pct_fs",
         "summing_ratio", "tracking_error_mv", "tracking_lag_ps", "tracking_at_steepest_mv", "decision_error_mv",
         "decision_outside_mv", "cpu_s_per_conversion",
         "points_per_conversion", "rejected_per_conversion", "iterations_per_point"]


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m mbark.sine", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    log = os.path.join(run_dir, "run.log")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        period = 1 / float(os.environ["SIGNOFF_FCLK"])
        warm, count = read_layout(log)
        frequency, amplitude = read_input(log)
        wave = merge(read_wave(os.path.join(run_dir, "stage_wave.txt")),
                     read_wave(os.path.join(run_dir, "sine_nodes.txt")))
        figures, samples = measure(wave, vdd, period, warm, count, frequency, amplitude)
        figures.update(simulator_cost(log, count))
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    # report each conversion
    for s in samples:
        held = np.array(s["held"]) - s["array"]
        print(f"sine: conversion {s['index']}: array {1000 * s['array']:+.2f} mV, slope "
              f"{1e-6 * s['slope']:+.2f} mV/ns, code {s['code']}, residue {1000 * s['residue']:+.2f} mV, "
              f"against the array {1000 * s['array_error']:+.3f} mV, held inputs {1000 * held.min():+.2f} "
              f"to {1000 * held.max():+.2f} mV{' BAD' if s['bad'] else ''}", file=sys.stderr)
    print(f"sine: largest tracking error at conversion {figures['tracking_conversion']} comparator "
          f"{figures['tracking_comparator']}; largest lag at conversion {figures['tracking_lag_conversion']} "
          f"comparator {figures['tracking_lag_comparator']}; "
          f"largest decision error at conversion {figures['decision_conversion']} comparator "
          f"{figures['decision_comparator']}; farthest outside the decided code at conversion "
          f"{figures['decision_outside_conversion']}", file=sys.stderr)

    for name in NAMES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
