"""Harmonics and tracking time constants of the sampled charge"""

import math
import os
import sys

import numpy as np

from mbark.residue import MeasurementError, falling_edges, read_wave, signal

HARMONICS = 9
MIN_SAMPLES = 16

# The top plates float in phi2 while every bottom plate sits on vcm, so each sample is read there,
# 0.4 of a period after the sampling edge: 40 ns at 10 MS/s, 6 ns before phi2 can fall.
READ_AFTER = 0.4
ON_LEVEL = 0.9
OFF_LEVEL = 0.1

RECORD_FIELDS = ("warm", "samples", "cycles", "full_scale", "dbfs", "fclk", "vdd")


def say(*words):
    print("sampling:", *words, file=sys.stderr, flush=True)


def read_record(log_path):
    """The deck's 'sampling_record NWARM NSAMPLES NCYCLES FULLSCALE DBFS FCLK VDD' line as a dict."""
    if not os.path.isfile(log_path):
        raise MeasurementError(f"no run log {log_path}")
    with open(log_path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] != ["sampling_record"]:
                continue
            if len(fields) != len(RECORD_FIELDS) + 1:
                raise MeasurementError(f"garbled line: {line.strip()}")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise MeasurementError(f"garbled line: {line.strip()}") from None
            record = dict(zip(RECORD_FIELDS, values))
            for name in ("warm", "samples", "cycles"):
                if record[name] != int(record[name]) or record[name] < 0:
                    raise MeasurementError(f"{name} is not a count: {line.strip()}")
                record[name] = int(record[name])
            if record["fclk"] <= 0 or record["vdd"] <= 0 or record["full_scale"] <= 0:
                raise MeasurementError(f"garbled line: {line.strip()}")
            return record
    raise MeasurementError(f"{log_path}: no sampling_record line")


def amplitude(record):
    """Differential input amplitude, volts."""
    return record["full_scale"] / 2 * 10 ** (record["dbfs"] / 20)


def frequency(record):
    return record["cycles"] / record["samples"] * record["fclk"]


def pick_samples(wave, vdd, period, count):
    """Sampling instants (phi1e falling through vdd/2) and the top plates' differential voltage
    READ_AFTER periods later, where phi2 must be on and phi1e off; count edges are needed."""
    time = wave["time"]
    phi1e = signal(wave, "phi1e")
    phi2 = signal(wave, "phi2")
    edges = falling_edges(time, phi1e, vdd / 2, time[0], time[-1])
    if len(edges) != count:
        raise MeasurementError(f"{len(edges)} sampling edges in the run, {count} expected")
    instants, samples = [], []
    for k, edge in enumerate(edges):
        read = edge + READ_AFTER * period
        if read > time[-1]:
            raise MeasurementError(f"sample {k + 1}: read point {read:.4g} s after the run's end")
        if np.interp(read, time, phi2) < ON_LEVEL * vdd or np.interp(read, time, phi1e) > OFF_LEVEL * vdd:
            raise MeasurementError(f"sample {k + 1}: the read point is not inside phi2")
        top = np.interp(read, time, signal(wave, "topp")) - np.interp(read, time, signal(wave, "topn"))
        instants.append(edge)
        samples.append(float(top))
    return np.array(instants), np.array(samples)


def harmonic_bins(samples, cycles, harmonics=HARMONICS):
    """Bin of each harmonic 2..harmonics, folded into 0..N/2; one on DC, on the signal or on
    another harmonic fails, as does a signal that is not coherent."""
    if samples < MIN_SAMPLES:
        raise MeasurementError(f"{samples} samples, at least {MIN_SAMPLES} needed")
    if not 0 < cycles < samples / 2 or math.gcd(cycles, samples) != 1:
        raise MeasurementError(f"{cycles} cycles in {samples} samples is not a coherent record")
    bins = {}
    for order in range(2, harmonics + 1):
        folded = (order * cycles) % samples
        folded = min(folded, samples - folded)
        if folded in (0, cycles) or folded in bins.values():
            raise MeasurementError(f"harmonic {order} folds onto bin {folded}, which is taken")
        bins[order] = folded
    return bins


def harmonics(record, cycles):
    """Fundamental amplitude and each harmonic's level in dBc, and THD over 2..HARMONICS."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise MeasurementError("a record is one column of samples")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("a sample is not finite")
    bins = harmonic_bins(record.size, cycles)
    spectrum = np.abs(np.fft.rfft(record)) / record.size
    fundamental = 2 * spectrum[cycles]
    if fundamental <= 0:
        raise MeasurementError("no signal in the fundamental's bin")
    level = {}
    for order, index in bins.items():
        scale = 1 if 2 * index == record.size else 2
        level[order] = scale * spectrum[index] / fundamental
    distortion = math.sqrt(sum(value ** 2 for value in level.values()))

    def dbc(value):
        return 20 * math.log10(max(value, 1e-15))

    return dict(fundamental_v=fundamental, hd2_dbc=dbc(level[2]), hd3_dbc=dbc(level[3]), thd_dbc=dbc(distortion),
                levels_dbc={order: dbc(value) for order, value in level.items()})


def fit_taus(instants, samples, input_amplitude, input_frequency):
    """Least-squares fit of samples = gain (v - tau(v) dv/dt) + offset, tau(v) = tau0 + tau1 v + tau2 v^2,
    v the ideal input sine at each sampling instant. Returns tau0 (s), tau1 (s/V), tau2 (s/V^2),
    gain, offset and the fit's rms residual."""
    instants = np.asarray(instants, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if instants.shape != samples.shape or samples.ndim != 1 or samples.size < MIN_SAMPLES:
        raise MeasurementError(f"a fit needs at least {MIN_SAMPLES} instants and samples in pairs")
    omega = 2 * math.pi * input_frequency
    value = input_amplitude * np.sin(omega * instants)
    slope = input_amplitude * omega * np.cos(omega * instants)

    # linear in gain, offset and gain * tau_i
    columns = np.column_stack([value, np.ones_like(value), -slope, -value * slope, -value ** 2 * slope])
    solution, _, rank, _ = np.linalg.lstsq(columns, samples, rcond=None)
    if rank < columns.shape[1]:
        raise MeasurementError("the record cannot separate the fit's terms")
    gain, offset = solution[0], solution[1]
    if gain == 0:
        raise MeasurementError("the samples do not follow the input")
    residual = samples - columns @ solution
    return dict(tau0=solution[2] / gain, tau1=solution[3] / gain, tau2=solution[4] / gain, gain=gain,
                offset=offset, residual_rms=float(np.sqrt(np.mean(residual ** 2))))


def measure(wave, record):
    """Figures of one run: harmonics of the judged samples and their tracking fit."""
    period = 1 / record["fclk"]
    instants, samples = pick_samples(wave, record["vdd"], period, record["warm"] + record["samples"])
    instants, samples = instants[record["warm"]:], samples[record["warm"]:]
    figures = harmonics(samples, record["cycles"])
    fit = fit_taus(instants, samples, amplitude(record), frequency(record))
    return figures, fit, instants, samples


def analysis_seconds(log_path):
    """'Total analysis time (seconds)' of ngspice's 'rusage all'."""
    with open(log_path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() == "Total analysis time (seconds)":
                try:
                    return float(value)
                except ValueError:
                    raise MeasurementError(f"garbled line: {line.strip()}") from None
    raise MeasurementError(f"{log_path}: no 'Total analysis time' line (rusage all)")


def run_figures(folder, log_name="run.log"):
    """Read a run folder's record and waveform, and return record, figures, fit, instants and samples."""
    log_path = os.path.join(folder, log_name)
    record = read_record(log_path)
    wave = read_wave(os.path.join(folder, "sampling_wave.txt"))
    figures, fit, instants, samples = measure(wave, record)
    figures["cpu_s"] = analysis_seconds(log_path)
    return record, figures, fit, instants, samples


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        record, figures, fit, instants, samples = run_figures(folder)
    except (OSError, ValueError, MeasurementError) as error:
        say(f"FAILED: {error}")
        return 1

    # keep the samples
    with open(os.path.join(folder, "sampling_samples.csv"), "w") as handle:
        handle.write("instant_s,sample_v\n")
        for instant, sample in zip(instants, samples):
            handle.write(f"{instant:.6e},{sample:.9f}\n")
    say(f"{len(samples)} samples of {record['cycles']} cycles at {frequency(record) / 1e6:.4f} MHz; harmonics (dBc): "
        + " ".join(f"{order}:{level:.1f}" for order, level in figures["levels_dbc"].items()))
    say(f"fit: gain {fit['gain']:.5f}, offset {1e3 * fit['offset']:.3f} mV, rms residual {1e6 * fit['residual_rms']:.2f} uV")

    print(f"hd2_dbc = {figures['hd2_dbc']:.3f}")
    print(f"hd3_dbc = {figures['hd3_dbc']:.3f}")
    print(f"thd_dbc = {figures['thd_dbc']:.3f}")
    print(f"samples = {len(samples)}")
    print(f"fundamental_v = {figures['fundamental_v']:.6f}")
    print(f"tau0_ps = {1e12 * fit['tau0']:.4f}")
    print(f"tau1_ps_per_v = {1e12 * fit['tau1']:.4f}")
    print(f"tau2_ps_per_v2 = {1e12 * fit['tau2']:.4f}")
    print(f"fit_residual_uv = {1e6 * fit['residual_rms']:.3f}")
    print(f"cpu_s = {figures['cpu_s']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
