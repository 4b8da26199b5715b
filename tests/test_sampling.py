# test_sampling: harmonics and tracking fit of the sampling bench against synthetic records

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mbark import sampling
from mbark.residue import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
FCLK = 10e6
PERIOD = 1 / FCLK
FIRST_EDGE = 60e-9
SAMPLES = 32
CYCLES = 15
AMPLITUDE = 0.4 * 10 ** (-1 / 20)


def say(*words):
    print("test_sampling:", *words, flush=True)


def tone(levels_dbc, samples=SAMPLES, cycles=CYCLES, amplitude=0.3):
    """A coherent record with harmonics at the given dBc, each with its own phase."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    record = amplitude * np.sin(phase)
    for order, level in levels_dbc.items():
        record += amplitude * 10 ** (level / 20) * np.sin(order * phase + 0.3 * order)
    return record


def write_run(folder, values, warm=1, cycles=CYCLES, record_line=None, read_inside=True):
    """A run folder as the deck leaves it: phi1e falls at 60 ns + k T, phi2 is high from 4 ns after
    that to the next clock rise, and the top plates carry value k from the sampling edge on."""
    folder.mkdir(parents=True, exist_ok=True)
    count = len(values)
    stop = 10e-9 + count * PERIOD
    time = np.arange(0, stop + 0.05e-9, 0.1e-9)
    phi1e = np.zeros_like(time)
    phi2 = np.zeros_like(time)
    top = np.zeros_like(time)
    for k, value in enumerate(values):
        edge = FIRST_EDGE + k * PERIOD
        phi1e[(time >= edge - 50e-9) & (time < edge)] = VDD
        window_end = edge + (46e-9 if read_inside else 30e-9)
        phi2[(time >= edge + 4e-9) & (time < window_end)] = VDD
        top[(time >= edge) & (time < edge + PERIOD)] = value
    with open(folder / "sampling_wave.txt", "w") as handle:
        handle.write("time v(topp) v(topn) v(phi1e) v(phi2)\n")
        for row in zip(time, 0.25 + top / 2, 0.25 - top / 2, phi1e, phi2):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    line = record_line or f"sampling_record {warm} {count - warm} {cycles} 0.8 -1 1e+07 {VDD}"
    (folder / "run.log").write_text(f"No. of Data Rows : {len(time)}\n{line}\nTotal analysis time (seconds) = 12.5\n")
    return folder


def test_harmonics_known_and_swapped():
    say("HD2 -60 dBc and HD3 -50 dBc, then the two swapped")
    result = sampling.harmonics(tone({2: -60.0, 3: -50.0}), CYCLES)
    say(f"read HD2 {result['hd2_dbc']:.2f}, HD3 {result['hd3_dbc']:.2f}, THD {result['thd_dbc']:.2f} dBc")
    assert result["hd2_dbc"] == pytest.approx(-60.0, abs=0.5)
    assert result["hd3_dbc"] == pytest.approx(-50.0, abs=0.5)
    assert result["thd_dbc"] == pytest.approx(10 * math.log10(1e-6 + 1e-5), abs=0.5)
    assert result["fundamental_v"] == pytest.approx(0.3, rel=1e-9)

    swapped = sampling.harmonics(tone({2: -50.0, 3: -60.0}), CYCLES)
    assert swapped["hd2_dbc"] == pytest.approx(-50.0, abs=0.5)
    assert swapped["hd3_dbc"] == pytest.approx(-60.0, abs=0.5)


def test_harmonics_of_a_longer_record():
    say("64 samples of 31 cycles: HD3 -70 dBc, HD5 -80 dBc")
    result = sampling.harmonics(tone({3: -70.0, 5: -80.0}, samples=64, cycles=31), 31)
    assert result["hd3_dbc"] == pytest.approx(-70.0, abs=0.5)
    assert result["levels_dbc"][5] == pytest.approx(-80.0, abs=0.5)
    assert result["hd2_dbc"] < -200


def test_harmonics_refuse_short_or_incoherent_records():
    say("too few samples, a cycle count sharing a factor, a harmonic on the signal, a NaN")
    with pytest.raises(MeasurementError, match="at least"):
        sampling.harmonics(tone({}, samples=8, cycles=3), 3)
    with pytest.raises(MeasurementError, match="coherent"):
        sampling.harmonics(tone({}, samples=32, cycles=6), 6)
    with pytest.raises(MeasurementError, match="folds"):
        sampling.harmonic_bins(16, 5)
    record = tone({})
    record[4] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        sampling.harmonics(record, CYCLES)
    with pytest.raises(MeasurementError, match="no signal"):
        sampling.harmonics(np.zeros(SAMPLES), CYCLES)


def test_fit_recovers_known_taus_and_signs():
    say("tracking fit: tau0 250 ps, tau1 +20 ps/V, tau2 -50 ps/V2, gain -0.94, offset 1 mV; then tau1 negated")
    frequency = CYCLES / SAMPLES * FCLK
    omega = 2 * np.pi * frequency
    instants = FIRST_EDGE + 0.3e-9 + PERIOD * np.arange(SAMPLES)
    value = AMPLITUDE * np.sin(omega * instants)
    slope = AMPLITUDE * omega * np.cos(omega * instants)
    for tau1 in (20e-12, -20e-12):
        tau = 250e-12 + tau1 * value - 50e-12 * value ** 2
        samples = -0.94 * (value - tau * slope) + 1e-3
        fit = sampling.fit_taus(instants, samples, AMPLITUDE, frequency)
        say(f"fit: tau0 {1e12 * fit['tau0']:.3f} ps, tau1 {1e12 * fit['tau1']:.3f} ps/V, tau2 {1e12 * fit['tau2']:.3f} ps/V2")
        assert fit["tau0"] == pytest.approx(250e-12, rel=1e-6)
        assert fit["tau1"] == pytest.approx(tau1, rel=1e-6)
        assert fit["tau2"] == pytest.approx(-50e-12, rel=1e-6)
        assert fit["gain"] == pytest.approx(-0.94, rel=1e-9)
        assert fit["offset"] == pytest.approx(1e-3, rel=1e-6)
        assert fit["residual_rms"] < 1e-12


def test_fit_refuses_short_or_unmatched_records():
    say("fit: fewer than 16 samples, unequal lengths")
    instants = PERIOD * np.arange(SAMPLES)
    with pytest.raises(MeasurementError):
        sampling.fit_taus(instants[:8], np.ones(8), AMPLITUDE, 4.6875e6)
    with pytest.raises(MeasurementError):
        sampling.fit_taus(instants, np.ones(SAMPLES - 1), AMPLITUDE, 4.6875e6)


def test_run_folder_known_harmonics(tmp_path):
    say("run folder: one warm-up sample, then 32 with HD2 -60 and HD3 -50 dBc")
    values = [0.123] + list(tone({2: -60.0, 3: -50.0}))
    folder = write_run(tmp_path / "run", values)
    record, figures, fit, instants, samples = sampling.run_figures(str(folder))
    assert record["samples"] == SAMPLES and record["warm"] == 1
    assert len(samples) == SAMPLES
    assert samples[0] == pytest.approx(values[1], abs=1e-9)
    assert instants[0] == pytest.approx(FIRST_EDGE + PERIOD, abs=0.1e-9)
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.5)
    assert figures["hd3_dbc"] == pytest.approx(-50.0, abs=0.5)
    assert figures["cpu_s"] == pytest.approx(12.5)


def test_run_folder_read_outside_phi2_fails(tmp_path):
    say("run folder: phi2 already low where the sample is read")
    folder = write_run(tmp_path / "run", [0.0] + list(tone({})), read_inside=False)
    with pytest.raises(MeasurementError, match="inside phi2"):
        sampling.run_figures(str(folder))


def test_run_folder_missing_garbled_or_short(tmp_path):
    say("run folder: no waveform, no record line, a garbled record line, a garbled row, an edge short")
    values = [0.0] + list(tone({}))
    folder = write_run(tmp_path / "missing", values)
    os.remove(folder / "sampling_wave.txt")
    with pytest.raises(MeasurementError, match="no waveform"):
        sampling.run_figures(str(folder))

    folder = write_run(tmp_path / "no_record", values, record_line="nothing here")
    with pytest.raises(MeasurementError, match="no sampling_record"):
        sampling.run_figures(str(folder))

    folder = write_run(tmp_path / "garbled_record", values, record_line="sampling_record 1 32 x 0.8 -1 1e7 1.2")
    with pytest.raises(MeasurementError, match="garbled"):
        sampling.run_figures(str(folder))

    folder = write_run(tmp_path / "garbled_row", values)
    lines = (folder / "sampling_wave.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (folder / "sampling_wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        sampling.run_figures(str(folder))

    # the record line asks for one more sample than the run holds
    folder = write_run(tmp_path / "short", values, record_line=f"sampling_record 1 33 {CYCLES} 0.8 -1 1e+07 {VDD}")
    with pytest.raises(MeasurementError, match="sampling edges"):
        sampling.run_figures(str(folder))

    folder = write_run(tmp_path / "few", [0.0] + list(tone({}, samples=8, cycles=3)), cycles=3)
    with pytest.raises(MeasurementError, match="at least"):
        sampling.run_figures(str(folder))


def test_main_fails_without_a_run(tmp_path):
    say("the post script on an empty folder exits non-zero and prints no figure")
    result = subprocess.run([sys.executable, "-m", "mbark.sampling"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout
