"""SNDR against synthetic coherent records"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mbark import sndr
from mbark.residue import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
RATE = 10e6
SAMPLES = 4096
AMPLITUDE = 511.5


def tone(cycles, amplitude=1.0, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def quantise(volts):
    """Ideal 10-bit quantiser with its input in LSB around mid-scale"""
    return np.clip(np.floor(volts + 512), 0, 1023)


def near_nyquist():
    return sndr.coherent_frequency(4.9e6, RATE, SAMPLES)[1]


def test_ideal_quantiser_gives_the_textbook_sndr():
    cycles = near_nyquist()
    print(f"ideal 10-bit quantiser, full-scale sine, {cycles} cycles in {SAMPLES}")
    result = sndr.measure(quantise(tone(cycles, AMPLITUDE)), cycles, full_scale=1024)
    assert result["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.2)
    assert result["enob"] == pytest.approx(10, abs=0.03)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(AMPLITUDE / 512), abs=0.01)
    assert result["signal_bin"] == cycles


def test_white_noise_on_codes():
    # 2 LSB rms before the quantiser: noise power 4 + 1/12 LSB^2
    cycles = near_nyquist()
    noise = np.random.default_rng(11).normal(0, 2.0, SAMPLES)
    result = sndr.measure(quantise(tone(cycles, AMPLITUDE) + noise), cycles)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (4 + 1 / 12))
    print(f"2 LSB rms noise: {result['sndr_db']:.2f} dB against {expected:.2f} dB")
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_white_noise_on_volts():
    # 0.39 V peak and 1 mV rms: 10 log10(0.07605 / 1e-6)
    cycles = sndr.coherent_frequency(1e6, RATE, SAMPLES)[1]
    noise = np.random.default_rng(12).normal(0, 1e-3, SAMPLES)
    result = sndr.measure(tone(cycles, 0.39) + noise, cycles)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(0.39 ** 2 / 2 / 1e-6), abs=0.3)
    assert result["noise_rms"] == pytest.approx(1e-3, rel=0.03)


def test_known_harmonic():
    # third harmonic 50 dB below the signal and nothing else
    cycles = near_nyquist()
    record = tone(cycles) + 10 ** (-50 / 20) * tone(3 * cycles)
    result = sndr.measure(record, cycles)
    assert result["sndr_db"] == pytest.approx(50.0, abs=0.01)


def test_nyquist_bin_counts_once():
    # a tone of 1e-3 at fs/2 has power 1e-6, not 0.5e-6
    cycles = sndr.coherent_frequency(2.5e6, RATE, SAMPLES)[1]
    record = tone(cycles) + 1e-3 * (-1.0) ** np.arange(SAMPLES)
    result = sndr.measure(record, cycles)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.01)


def test_offset_is_not_noise():
    cycles = near_nyquist()
    record = tone(cycles, 0.39) + np.random.default_rng(13).normal(0, 1e-3, SAMPLES)
    plain = sndr.measure(record, cycles)["sndr_db"]
    shifted = sndr.measure(record + 0.3, cycles)["sndr_db"]
    assert shifted == pytest.approx(plain, abs=1e-9)


@pytest.mark.parametrize("large, small", [(301, 901), (901, 301)])
def test_signal_is_the_largest_bin_in_either_order(large, small):
    print(f"tones at bins {large} (1) and {small} (0.01)")
    record = tone(large) + 0.01 * tone(small)
    result = sndr.measure(record)
    assert result["signal_bin"] == large
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.01)
    with pytest.raises(MeasurementError, match="not the largest"):
        sndr.measure(record, small)


@pytest.mark.parametrize("offset", [0.3, -0.3, 0.01])
def test_sine_off_its_bin_fails(offset):
    cycles = near_nyquist()
    print(f"sine {offset:+} bin off coherence")
    record = quantise(tone(cycles + offset, AMPLITUDE) + np.random.default_rng(14).normal(0, 0.5, SAMPLES))
    with pytest.raises(MeasurementError, match="not coherent"):
        sndr.measure(record, cycles)


def test_sine_between_bins_fails():
    cycles = near_nyquist()
    with pytest.raises(MeasurementError, match="not the largest"):
        sndr.measure(tone(cycles + 0.6), cycles)


def test_garbled_records_fail():
    good = tone(near_nyquist())
    print("empty, NaN, infinite, 1000 samples, 32 samples, two columns, constant, text, bin out of range")
    with pytest.raises(MeasurementError, match="empty"):
        sndr.measure([])
    with pytest.raises(MeasurementError, match="nan"):
        sndr.measure(np.concatenate((good[:-1], [np.nan])))
    with pytest.raises(MeasurementError, match="inf"):
        sndr.measure(np.concatenate(([np.inf], good[1:])))
    with pytest.raises(MeasurementError, match="not a power of two"):
        sndr.measure(good[:1000])
    with pytest.raises(MeasurementError, match="at least"):
        sndr.measure(tone(3, samples=32))
    with pytest.raises(MeasurementError, match="one column"):
        sndr.measure(good.reshape(2, -1))
    with pytest.raises(MeasurementError, match="no signal"):
        sndr.measure(np.full(SAMPLES, 512.0))
    with pytest.raises(MeasurementError, match="numbers"):
        sndr.measure(np.array(["1"] * 64))
    with pytest.raises(MeasurementError, match="outside"):
        sndr.measure(good, SAMPLES // 2)
    with pytest.raises(MeasurementError, match="outside"):
        sndr.measure(good, 0)


def test_noiseless_record_fails():
    # a quarter-rate cosine sampled at 1, 0, -1, 0 transforms exactly: every bin but 16 is zero
    with pytest.raises(MeasurementError, match="no noise"):
        sndr.measure(np.tile([1.0, 0.0, -1.0, 0.0], 16), 16)


def test_coherent_frequency_near_nyquist():
    frequency, cycles = sndr.coherent_frequency(4.9e6, RATE, SAMPLES)
    assert cycles == 2007
    assert frequency == pytest.approx(2007 / 4096 * 10e6, rel=1e-12)
    assert cycles % 2 == 1 and math.gcd(cycles, SAMPLES) == 1


def test_coherent_frequency_avoids_a_harmonic_beside_the_signal():
    # 1365 cycles is odd, but its fourth harmonic folds onto bin 1364
    assert (4 * 1365) % SAMPLES == 1364
    frequency, cycles = sndr.coherent_frequency(1365 / 4096 * RATE, RATE, SAMPLES)
    assert cycles == 1363
    assert sndr.coherent_frequency(1366 / 4096 * RATE, RATE, SAMPLES)[1] == 1367


def test_coherent_frequency_looks_up_to_the_ninth_harmonic():
    # the eighth harmonic of 455 cycles folds onto bin 456; no lower one lands beside it
    assert SAMPLES - (8 * 455) % SAMPLES == 456
    assert sndr.coherent_frequency(455 / 4096 * RATE, RATE, SAMPLES)[1] == 453


@pytest.mark.parametrize("target, samples", [(4.9e6, 1000), (4.9e6, 32), (5e6, 4096), (0.0, 4096), (-1e6, 4096)])
def test_coherent_frequency_rejects_bad_requests(target, samples):
    with pytest.raises(MeasurementError):
        sndr.coherent_frequency(target, RATE, samples)


def write_record(path, record):
    path.write_text("".join(f"{int(value)}\n" for value in record))
    return path


def test_command_prints_its_figures(tmp_path, capsys):
    cycles = near_nyquist()
    path = write_record(tmp_path / "codes.txt", quantise(tone(cycles, AMPLITUDE)))
    assert sndr.main(["sndr", str(path), str(cycles)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sndr_db"]) == pytest.approx(61.96, abs=0.2)
    assert int(figures["signal_bin"]) == cycles
    assert sndr.main(["sndr", str(path)]) == 0


def test_command_fails_on_bad_input(tmp_path):
    print("missing file, garbled line, 1000 codes, wrong bin, non-integer bin")
    assert sndr.main(["sndr", str(tmp_path / "absent.txt")]) == 1
    path = tmp_path / "codes.txt"
    path.write_text("512\nabc\n")
    assert sndr.main(["sndr", str(path)]) == 1
    write_record(path, quantise(tone(301, AMPLITUDE, samples=1000)))
    assert sndr.main(["sndr", str(path)]) == 1
    write_record(path, quantise(tone(301, AMPLITUDE)))
    assert sndr.main(["sndr", str(path), "303"]) == 1
    assert sndr.main(["sndr", str(path), "three"]) == 1
    assert sndr.main(["sndr"]) == 2


def test_module_runs_and_is_silent_on_import(tmp_path):
    quiet = subprocess.run([sys.executable, "-c", "import mbark.sndr"], cwd=ROOT, capture_output=True, text=True)
    assert quiet.returncode == 0 and quiet.stdout == "" and quiet.stderr == ""
    path = write_record(tmp_path / "codes.txt", quantise(tone(near_nyquist(), AMPLITUDE)))
    run = subprocess.run([sys.executable, "-m", "mbark.sndr", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "sndr_db = 62" in run.stdout
    failed = subprocess.run([sys.executable, "-m", "mbark.sndr", str(tmp_path / "absent.txt")], cwd=ROOT,
                            capture_output=True, text=True)
    assert failed.returncode == 1 and failed.stdout == ""
