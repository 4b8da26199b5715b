# test_model: real-number stage model, ideal back end and digital correction in Icarus

import csv
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mbark import dnl, sndr

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/model_tb.sv", ROOT / "model/mbark_stage_model.sv", ROOT / "model/backend_model.sv",
           ROOT / "rtl/mcs_decoder.sv"]
TABLE = ROOT / "tests/fixtures/mcs_table2.csv"

VREF = 0.4
RATE = 10e6
LSB = 2 * VREF / 1024
RAMP_POINTS = 32768
FINE_RAMP_POINTS = 65536
DNL_QUIET = 0.05

# model defaults: Cu = 123 fF and a top-plate parasitic of 188 fF a side
UNIT_CAP = 123e-15
TOP_PARASITIC = 188e-15
BETA = UNIT_CAP / (8 * UNIT_CAP + TOP_PARASITIC)


def say(*words):
    print("test_model:", *words, flush=True)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    """The bench compiled once; a missing iverilog or a compile error fails every test."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    output = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    say("compiling the model bench with iverilog -g2012")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", "model_tb"]
                            + [str(source) for source in SOURCES], capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        pytest.fail(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return output


def run(binary, work, name, points, stage=False, **settings):
    """Run the bench with +KEY=VALUE settings; returns the codes and, with stage, rows of vin, D, residue."""
    work.mkdir(parents=True, exist_ok=True)
    codes_path = work / f"{name}.codes"
    stage_path = work / f"{name}.stage"
    command = ["vvp", "-n", str(binary), f"+codes={codes_path}", f"+points={points}"]
    if stage:
        command.append(f"+stage={stage_path}")
    command += [f"+{key}={value}" for key, value in settings.items()]
    say(f"{name}: {points} conversions")
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    codes = dnl.check_codes(dnl.read_column(codes_path))
    assert codes.size == points, f"{codes.size} codes written, {points} asked"
    if not stage:
        return codes
    rows = np.loadtxt(stage_path, ndmin=2)
    assert rows.shape == (points, 3)
    return codes, rows


def ideal_codes(vin):
    return np.clip(np.floor((np.asarray(vin) + VREF) / (2 * VREF) * 1024), 0, 1023).astype(np.int64)


def transition_code(k):
    """Output code just above comparator k's threshold (2k - 15) vref / 16: 32 LSB a step."""
    return 512 + 32 * (2 * k - 15)


def worst_outside(result, codes):
    """Largest |DNL| over the inner codes, leaving out the given codes."""
    values = result["dnl"].copy()
    values[list(codes)] = np.nan
    return float(np.nanmax(np.abs(values[1:-1])))


# ideal model

def test_ideal_ramp_gives_every_code_and_the_ideal_quantisation(binary, tmp_path):
    codes, rows = run(binary, tmp_path, "ideal_ramp", RAMP_POINTS, stage=True)
    expected = ideal_codes(rows[:, 0])
    difference = np.abs(codes - expected)
    say(f"codes against ideal quantisation: {int(np.count_nonzero(difference))} differ, largest {int(difference.max())}")
    assert difference.max() <= 1
    assert np.count_nonzero(difference) <= 0.001 * codes.size

    result = dnl.density(codes)
    say(f"DNL worst {result['worst_abs_dnl_lsb']:.4f} LSB at code {result['worst_code']}, "
        f"{result['missing_codes']} missing, {result['hits_per_code']:.1f} hits a code")
    assert result["missing_codes"] == 0
    assert np.all(result["hits"] > 0)
    assert result["worst_abs_dnl_lsb"] < DNL_QUIET

    # check D and the ideal residue 8 vin - D vref
    vin, d, residue = rows.T
    assert d.min() == -7 and d.max() == 7
    assert np.max(np.abs(residue - (8 * vin - d * VREF))) < 1e-9


def test_ideal_sine_matches_ideal_quantisation_sndr(binary, tmp_path):
    samples = 4096
    frequency, cycles = sndr.coherent_frequency(4.9e6, RATE, samples)
    amplitude = VREF * 10 ** (-1 / 20)
    say(f"sine of {amplitude * 1e3:.1f} mV at {frequency / 1e6:.4f} MHz, {cycles} cycles in {samples}")
    codes = run(binary, tmp_path, "ideal_sine", samples, amplitude=amplitude, cycles=cycles)

    vin = amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    model = sndr.measure(codes, cycles, full_scale=1024)
    ideal = sndr.measure(ideal_codes(vin), cycles, full_scale=1024)
    say(f"SNDR model {model['sndr_db']:.3f} dB, ideal 10-bit {ideal['sndr_db']:.3f} dB, "
        f"signal {model['signal_dbfs']:.2f} dBFS")
    assert abs(model["signal_dbfs"] + 1) < 0.05
    assert abs(model["sndr_db"] - ideal["sndr_db"]) < 0.3


# capacitor error

def read_table():
    lines = [line for line in TABLE.read_text().splitlines() if line and not line.startswith("#")]
    rows = {int(row["L"]): row for row in csv.DictReader(lines)}
    assert sorted(rows) == list(range(15))
    return rows


def half_circuit_residue(row, errors, vin):
    """Residue of one half circuit from charge conservation with the table's connections:
    Vout = (sum C_i vin - sum over the DAC caps of C_i d_i vref) / C_f."""
    caps = [1 + errors.get(cap, 0.0) for cap in range(1, 9)]
    level = {"+Vref": 1, "-Vref": -1, "CM": 0}
    feedback = [cap for cap in range(1, 9) if row[f"C{cap}"] == "F/B"]
    assert len(feedback) == 1
    dac = sum(caps[cap - 1] * level[row[f"C{cap}"]] for cap in range(1, 9) if row[f"C{cap}"] != "F/B")
    return (sum(caps) * vin - dac * VREF) / caps[feedback[0] - 1]


def predicted_steps(errors_p):
    """DNL step in LSB at each transition k, for errors on side p only. To first order the
    differential residue is the mean of the two half circuits, so a unit error e on side p
    moves Vdrop = V1 - V2 by e vref / 4 at the two transitions each side of the levels where
    that unit is feedback, and the DNL there by 64 e / 4 = 16 e LSB (0.16 LSB at 1 %). A Vdrop
    above vref folds the transfer back and widens a code, so the step is -64 (Vdrop / vref - 1)
    in the gap, with a positive DNL for a wide code."""
    table = read_table()
    steps = {}
    for k in range(1, 15):
        vin = (2 * k - 15) * VREF / 16
        drops = []
        for errors in (errors_p, {}):
            drops.append(half_circuit_residue(table[k - 1], errors, vin)
                         - half_circuit_residue(table[k], errors, vin))
        vdrop = sum(drops) / 2
        steps[k] = 64 * (vdrop / VREF - 1)
    return steps


@pytest.mark.parametrize("cap", [3, 6])
def test_unit_cap_error_steps_dnl_where_it_switches(binary, tmp_path, cap):
    error = 0.01
    steps = predicted_steps({cap: error})
    switched = {k: step for k, step in steps.items() if abs(step) > DNL_QUIET}
    say(f"cap {cap} on side p {error:+.0%}: predicted steps "
        + ", ".join(f"k={k} {step:+.3f} LSB" for k, step in switched.items()))
    assert len(switched) == 4

    codes = run(binary, tmp_path, f"cap{cap}", FINE_RAMP_POINTS, **{f"cap_p{cap}": error})
    result = dnl.density(codes)
    assert result["missing_codes"] == 0
    near = set()
    for k, step in switched.items():
        code = transition_code(k)
        measured = result["dnl"][code - 1] + result["dnl"][code]
        say(f"k={k}: DNL of codes {code - 1}, {code} sums to {measured:+.3f} LSB, predicted {step:+.3f}")
        assert np.sign(measured) == np.sign(step)
        assert abs(measured - step) <= 0.2 * abs(step)
        near |= {code - 1, code}
    quiet = worst_outside(result, near)
    say(f"worst |DNL| away from those transitions {quiet:.3f} LSB")
    assert quiet < DNL_QUIET


def test_unit_cap_error_moves_with_the_cap():
    three = {k for k, step in predicted_steps({3: 0.01}).items() if abs(step) > DNL_QUIET}
    six = {k for k, step in predicted_steps({6: 0.01}).items() if abs(step) > DNL_QUIET}
    say(f"transitions switched by cap 3: {sorted(three)}, by cap 6: {sorted(six)}")
    assert three == {2, 3, 10, 11}
    assert six == {5, 6, 13, 14}


# comparator offset and trim

def alternating_offsets(size):
    return {f"offset{k}": size if k % 2 else -size for k in range(1, 15)}


def test_offset_inside_redundancy_leaves_dnl(binary, tmp_path):
    codes = run(binary, tmp_path, "offset_20mv", RAMP_POINTS, **alternating_offsets(0.020))
    result = dnl.density(codes)
    say(f"+-20 mV on every comparator: worst |DNL| {result['worst_abs_dnl_lsb']:.4f} LSB, "
        f"{result['missing_codes']} missing")
    assert result["missing_codes"] == 0
    assert result["worst_abs_dnl_lsb"] < DNL_QUIET


def test_offset_beyond_redundancy_breaks_codes(binary, tmp_path):
    codes = run(binary, tmp_path, "offset_40mv", RAMP_POINTS, **alternating_offsets(0.040))
    result = dnl.density(codes)
    widest = float(np.nanmax(result["dnl"]))
    say(f"+-40 mV on every comparator: {result['missing_codes']} missing, widest code {widest:+.2f} LSB")
    assert result["missing_codes"] > 0
    assert widest > 1


def trip_point(binary, work, name, comparator, **settings):
    """Input at which comparator's decision first raises D, from a 0.1 mV ramp about its threshold."""
    threshold = (2 * comparator - 15) * VREF / 16
    start, stop = threshold - 0.055, threshold + 0.025
    points = int(round((stop - start) / 1e-4)) + 1
    _, rows = run(binary, work, name, points, stage=True, start=start, stop=stop, **settings)
    vin, d, _ = rows.T
    above = np.flatnonzero(d >= comparator - 7)
    assert above.size and above[0] > 0, "the ramp does not cross the trip point"
    return threshold, vin[above[0]]


def test_trim_brings_trip_back_to_threshold(binary, tmp_path):
    comparator = 10
    offset, step = 0.030, 0.002
    threshold, untrimmed = trip_point(binary, tmp_path, "untrimmed", comparator,
                                      trim_step=step, **{f"offset{comparator}": offset})
    say(f"comparator {comparator}: threshold {threshold * 1e3:.1f} mV, trip {untrimmed * 1e3:.1f} mV "
        f"with +30 mV offset at trim 64")
    assert abs(untrimmed - (threshold - offset)) < 0.5e-3

    _, trimmed = trip_point(binary, tmp_path, "trimmed", comparator, trim_step=step,
                            **{f"offset{comparator}": offset, f"trim{comparator}": 64 + 15})
    say(f"trip at trim 79: {trimmed * 1e3:.1f} mV")
    assert abs(trimmed - threshold) <= 2e-3

    _, wrong = trip_point(binary, tmp_path, "wrong_way", comparator, trim_step=step,
                          **{f"offset{comparator}": offset, f"trim{comparator}": 64 - 10})
    say(f"trip at trim 54: {wrong * 1e3:.1f} mV, lower still")
    assert wrong < untrimmed - 15e-3


# amplifier

def residue_gain(rows):
    vin, d, residue = rows.T
    ideal = 8 * vin - d * VREF
    return float(np.dot(residue, ideal) / np.dot(ideal, ideal)), ideal, residue


def test_finite_gain_error_is_one_over_a0_beta(binary, tmp_path):
    gain = 1e4
    expected = 1 / (gain * BETA)
    say(f"A0 = 80 dB, beta = {BETA:.4f}: expected gain error {expected * 100:.4f} %")
    _, rows = run(binary, tmp_path, "finite_gain", 2048, stage=True, open_loop_gain=gain)
    ratio, ideal, residue = residue_gain(rows)
    error = ratio - 1
    worst = np.max(np.abs(residue - ideal))
    say(f"measured {error * 100:+.4f} %, worst residue error {worst * 1e3:.3f} mV")
    assert error < 0
    assert abs(-error - expected) < 0.05 * expected
    assert worst < 0.45e-3


def test_settling_and_static_errors(binary, tmp_path):
    tau, window = 10e-9, 40e-9
    _, rows = run(binary, tmp_path, "settling", 2048, stage=True, loop_tau=tau, settling_window=window)
    ratio, _, _ = residue_gain(rows)
    say(f"tau 10 ns over 40 ns: residue gain {ratio:.6f}, expected {1 - math.exp(-window / tau):.6f}")
    assert abs(ratio - (1 - math.exp(-window / tau))) < 1e-6

    _, rows = run(binary, tmp_path, "static", 2048, stage=True, offset_positive=1e-3, gain_error_negative=0.01)
    vin, d, residue = rows.T
    ideal = 8 * vin - d * VREF
    positive, negative = d >= 0, d < 0
    say("offset 1 mV for D >= 0, gain error 1 % for D < 0")
    assert np.max(np.abs(residue[positive] - ideal[positive] - 1e-3)) < 1e-9
    assert np.max(np.abs(residue[negative] - 1.01 * ideal[negative])) < 1e-9


def test_noise_is_seeded_and_of_its_rms(binary, tmp_path):
    rms = 1e-3
    _, quiet = run(binary, tmp_path, "quiet", 4096, stage=True)
    _, first = run(binary, tmp_path, "noise_a", 4096, stage=True, noise_rms=rms, noise_seed=7)
    _, again = run(binary, tmp_path, "noise_b", 4096, stage=True, noise_rms=rms, noise_seed=7)
    _, other = run(binary, tmp_path, "noise_c", 4096, stage=True, noise_rms=rms, noise_seed=8)
    drawn = (first[:, 2] - quiet[:, 2]) / 8
    say(f"input-referred noise {np.std(drawn) * 1e6:.1f} uV rms, mean {np.mean(drawn) * 1e6:+.1f} uV, "
        f"set {rms * 1e6:.0f} uV")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert abs(np.std(drawn) - rms) < 0.05 * rms
    assert abs(np.mean(drawn)) < 0.1 * rms


# sampling network's tracking

def sine_slopes(rows, amplitude, cycles, points):
    """The input's slope at each row of a coherent sine, V/s."""
    phase = 2 * np.pi * cycles * np.arange(points) / points
    assert np.max(np.abs(rows[:, 0] - amplitude * np.sin(phase))) < 1e-9
    return amplitude * 2 * np.pi * cycles * RATE / points * np.cos(phase)


def test_tracking_with_zero_tau_changes_nothing(binary, tmp_path):
    amplitude, cycles, points = 0.35, 1003, 2048
    say("tracking: a sine with its slope and tau = 0, and a held ramp with tau set, against the plain model")
    plain = run(binary, tmp_path, "sine_plain", points, stage=True, amplitude=amplitude, cycles=cycles)
    moving = run(binary, tmp_path, "sine_moving", points, stage=True, amplitude=amplitude, cycles=cycles,
                 sample_rate=RATE, sampling_tau0=0, sampling_tau1=0, sampling_tau2=0)
    assert np.array_equal(plain[0], moving[0])
    assert np.array_equal(plain[1], moving[1])
    ramp = run(binary, tmp_path, "ramp_plain", 2048, stage=True)
    held = run(binary, tmp_path, "ramp_tau", 2048, stage=True, sampling_tau0=1e-9, sampling_tau2=-2e-9)
    assert np.array_equal(ramp[1], held[1])


@pytest.mark.parametrize("tau0, tau1, tau2", [(1e-9, 0.0, 0.0), (0.5e-9, 2e-9, -3e-9)])
def test_tracking_lags_by_tau_times_slope(binary, tmp_path, tau0, tau1, tau2):
    amplitude, cycles, points = 0.35, 1003, 2048
    say(f"tracking: tau0 {tau0 * 1e9:g} ns, tau1 {tau1 * 1e9:g} ns/V, tau2 {tau2 * 1e9:g} ns/V2 on a sine at "
        f"{cycles / points * RATE / 1e6:.3f} MHz")
    _, rows = run(binary, tmp_path, "tracking", points, stage=True, amplitude=amplitude, cycles=cycles,
                  sample_rate=RATE, sampling_tau0=tau0, sampling_tau1=tau1, sampling_tau2=tau2)
    vin, d, residue = rows.T
    slope = sine_slopes(rows, amplitude, cycles, points)
    sampled = residue + d * VREF
    expected = 8 * (vin - (tau0 + tau1 * vin + tau2 * vin ** 2) * slope)
    say(f"largest lag {np.max(np.abs(sampled - 8 * vin)) / 8 * 1e3:.2f} mV at the input, "
        f"worst mismatch {np.max(np.abs(sampled - expected)) * 1e9:.3f} nV")
    assert np.max(np.abs(sampled - expected)) < 1e-9

    # where tau is positive the sample lags: it reads low on a rising input and high on a falling one
    lagging = tau0 + tau1 * vin + tau2 * vin ** 2 > 0.1e-9
    rising, falling = lagging & (slope > 1e6), lagging & (slope < -1e6)
    lag = sampled - 8 * vin
    assert rising.sum() > points / 8 and falling.sum() > points / 8
    assert np.all(lag[rising] < 0) and np.all(lag[falling] > 0)


# amplifier offset

@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_ota_offset_reaches_the_residue_over_beta(binary, tmp_path, offset):
    expected = -offset / BETA
    say(f"OTA offset {offset * 1e3:+.1f} mV (inp less inn): residue moves {expected * 1e3:+.2f} mV at beta {BETA:.4f}")
    _, rows = run(binary, tmp_path, "ota_offset", 2048, stage=True, ota_offset=offset)
    vin, d, residue = rows.T
    shift = residue - (8 * vin - d * VREF)
    say(f"measured {shift.min() * 1e3:+.4f} to {shift.max() * 1e3:+.4f} mV")
    assert np.max(np.abs(shift - expected)) < 1e-6


# bench

def test_given_level_sets_d(binary, tmp_path):
    """The agreement bench gives the model the transistors' decided level: D follows it, not vin."""
    _, rows = run(binary, tmp_path, "given_level", 2, stage=True, start=0.1, stop=0.1, level=10)
    vin, d, residue = rows.T
    say(f"level 10 at vin 100 mV: D {d[0]:+.0f}, residue {residue[0] * 1e3:.1f} mV")
    assert np.all(d == 3)
    assert np.max(np.abs(residue - (0.8 - 3 * VREF))) < 1e-9


def test_bench_without_output_file_fails(binary):
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    say(f"bench without +codes: exit {result.returncode}")
    assert result.returncode != 0
    assert "+codes=FILE is required" in result.stdout + result.stderr
