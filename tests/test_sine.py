"""Sine measurement against synthetic stage waveforms, and the sine deck's phases"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mbark import sine
from mbark.residue import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 100e-9
FIRST = 10e-9
VREF = 0.4
STEP = 10e-12
FREQUENCY = 167 / 360 / PERIOD
AMPLITUDE = 0.3565
# the synthetic stage: phi1e's mid fall 50 ns into a period, the comparators' clocks 0.45 ns later
FALL = 50e-9
HELD_DELAY = 0.45e-9
UNIT_SPREAD = [3e-3, -1e-3, 2e-3, -4e-3, 1e-3, 0.0, -2e-3, 1e-3]


def say(*words):
    print("test_sine:", *words, flush=True)


def phase_zero(start_phase):
    """Phase at t = 0 that puts start_phase at the first judged sampling instant."""
    return math.radians(start_phase) - 2 * math.pi * FREQUENCY * (FIRST + PERIOD + FALL)


def sine_input(t, start_phase):
    return AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * t + phase_zero(start_phase))


def sine_slope(t, start_phase):
    return 2 * math.pi * FREQUENCY * AMPLITUDE * np.cos(2 * math.pi * FREQUENCY * t + phase_zero(start_phase))


def ramp(time, t_from, t_to, before, after):
    """before until t_from, a straight edge to after at t_to"""
    share = np.clip((time - t_from) / (t_to - t_from), 0, 1)
    return before + (after - before) * share


def stage(count=6, start_phase=1.5, lags=None, offsets=None, gain=0.0, reference_gain=0.0, ratio=0.25,
          top_lead=0.0, errors=None, swap_sides=False, swap_comparator=None, gains=None):
    """Waveforms of a stage converting the sine: the array tracks the input, its top plates held
    top_lead x slope apart until phi1e's mid fall and floating with the summing nodes' capacitance
    ratio x 8 Cu after it; comparator k holds 1 + gain times the input lags[k] after the array plus
    offsets[k], and 1 + reference_gain times its threshold, and its gates are kicked after the hold;
    it decides on the two; the residue is 8 times the array's charge less D vref plus errors. gains
    sets some comparators' own gain."""
    lags = lags or {}
    gains = {k: (gains or {}).get(k, gain) for k in range(1, 15)}
    offsets = offsets or {}
    errors = errors or [0.0] * count
    time = np.arange(round((FIRST + (count + 0.5) * PERIOD) / STEP)) * STEP
    names = (["vinp", "vinn", "vinp_src", "vinn_src", "vrefp", "vrefn", "voutp", "voutn", "phi2e", "xdut.phi1e",
              "xdut.phi2", "selword", "xdut.xmdac.topp", "xdut.xmdac.topn"]
             + [f"code{b}" for b in range(4)] + [f"xdut.q{j}" for j in range(1, 15)]
             + [f"xdut.xmdac.bot{side}{unit}" for side in "pn" for unit in range(1, 9)]
             + [f"xdut.xcmp{k}.{node}" for k in range(1, 15) for node in ("gp", "gn", "hp", "hn", "ckb")])
    wave = {name: np.zeros_like(time) for name in names}
    wave["time"] = time
    vin = sine_input(time, start_phase)
    wave["vinp"] = wave["vinp_src"] = 0.6 + vin / 2
    wave["vinn"] = wave["vinn_src"] = 0.6 - vin / 2
    wave["vrefp"][:] = 0.6 + VREF / 2
    wave["vrefn"][:] = 0.6 - VREF / 2
    bottom = vin.copy()
    top = top_lead * sine_slope(time, start_phase)
    held = {k: vin.copy() for k in range(1, 15)}
    for index in range(count):
        start = FIRST + index * PERIOD
        t_array = start + FALL
        t_held = t_array + HELD_DELAY
        period = (time >= start) & (time < start + PERIOD)

        # clocks
        wave["xdut.phi1e"][period] = np.minimum(ramp(time[period], start + 0.5e-9, start + 0.55e-9, 0, VDD),
                                                ramp(time[period], t_array - 50e-12, t_array + 50e-12, VDD, 0))
        wave["phi2e"][(time >= start + 54e-9) & (time < start + PERIOD - 0.5e-9)] = VDD
        wave["xdut.phi2"][(time >= start + 54e-9) & (time < start + PERIOD - 0.2e-9)] = VDD

        # summing nodes float from the sampling instant and keep their charge
        floating = (time >= t_array) & (time < start + PERIOD)
        opening = round(t_array / STEP)
        charge = (1 + ratio) * top[opening] - bottom[opening]
        top[floating] = (charge + bottom[floating]) / (1 + ratio)
        array = -charge

        # comparators hold the input lag after the array, then the decision kicks their gates
        for k in range(1, 15):
            lag = lags.get(k, 0.0)
            tracked = (1 + gains[k]) * sine_input(time[period] - HELD_DELAY + lag, start_phase) + offsets.get(k, 0.0)
            hold = time[period] >= t_held
            tracked[hold] = (1 + gains[k]) * sine_input(t_array + lag, start_phase) + offsets.get(k, 0.0)
            tracked[time[period] >= t_held + 0.1e-9] += 0.05 * (-1) ** k
            held[k][period] = tracked
            wave[f"xdut.xcmp{k}.ckb"][period] = np.maximum(
                ramp(time[period], t_held - 20e-12, t_held + 20e-12, VDD, 0),
                ramp(time[period], start + PERIOD - 5e-9, start + PERIOD - 4.9e-9, 0, VDD))
        decided = [(1 + gains[k]) * sine_input(t_array + lags.get(k, 0.0), start_phase) + offsets.get(k, 0.0)
                   - (1 + reference_gain) * (2 * k - 15) * VREF / 16 for k in range(1, 15)]
        code = sum(overdrive > 0 for overdrive in decided)

        # selects, residue, code register and thermometer
        wave["selword"][time >= start + 52e-9] = code + 1 + 16 * (index % 2)
        out = 8 * array - (code - 7) * VREF + errors[index]
        amplify = (time >= start + 54e-9) & (time < start + PERIOD + 1e-9)
        wave["voutp"][amplify] = 0.6 + out / 2
        wave["voutn"][amplify] = 0.6 - out / 2
        register = (time >= start + PERIOD) & (time < start + 2 * PERIOD)
        for b in range(4):
            wave[f"code{b}"][register] = VDD * ((code >> b) & 1)
        thermometer = (time >= start + 53e-9) & (time < start + PERIOD + 53e-9)
        for j in range(1, 15):
            wave[f"xdut.q{j}"][thermometer] = VDD * (j <= code)

    # plates: unit offsets that leave the mean alone, top plates around vcmi
    for unit, spread in enumerate(UNIT_SPREAD, start=1):
        wave[f"xdut.xmdac.botp{unit}"] = 0.6 + bottom / 2 + spread
        wave[f"xdut.xmdac.botn{unit}"] = 0.6 - bottom / 2
    wave["xdut.xmdac.topp"] = 0.25 + top / 2
    wave["xdut.xmdac.topn"] = 0.25 - top / 2
    for k in range(1, 15):
        wave[f"xdut.xcmp{k}.gp"] = 0.6 + held[k] / 2
        wave[f"xdut.xcmp{k}.gn"] = 0.6 - held[k] / 2
        reference = (1 + reference_gain) * (2 * k - 15) * VREF / 16
        kicked = (wave["time"] - FIRST) % PERIOD > FALL + HELD_DELAY + 0.1e-9
        wave[f"xdut.xcmp{k}.hp"] = 0.6 + reference / 2 + 0.02 * kicked
        wave[f"xdut.xcmp{k}.hn"] = np.full_like(wave["time"], 0.6 - reference / 2)

    if swap_sides:
        for unit in range(1, 9):
            p, n = f"xdut.xmdac.botp{unit}", f"xdut.xmdac.botn{unit}"
            wave[p], wave[n] = wave[n], wave[p]
        wave["xdut.xmdac.topp"], wave["xdut.xmdac.topn"] = wave["xdut.xmdac.topn"], wave["xdut.xmdac.topp"]
    if swap_comparator:
        p, n = f"xdut.xcmp{swap_comparator}.gp", f"xdut.xcmp{swap_comparator}.gn"
        wave[p], wave[n] = wave[n], wave[p]
    return wave


def measure(wave, count=6):
    return sine.measure(wave, VDD, PERIOD, 1, count, FREQUENCY, AMPLITUDE)


def sampling_instants(count, warm=1):
    return [FIRST + index * PERIOD + FALL for index in range(warm, count)]


def slope_estimate(t, start_phase):
    half = sine.SLOPE_SPAN / 2
    return (sine_input(t + half, start_phase) - sine_input(t - half, start_phase)) / sine.SLOPE_SPAN


def test_ideal_stage_has_no_error():
    figures, samples = measure(stage())
    say(f"tracking {figures['tracking_error_mv']:.2e} mV, "
        f"array residue {figures['array_residue_error_pct_fs']:.2e} %FS")
    assert figures["tracking_error_mv"] < 1e-3
    assert figures["array_residue_error_pct_fs"] < 1e-3
    assert figures["bad_conversions"] == 0
    assert figures["summing_ratio"] == pytest.approx(0.25, rel=1e-3)
    for s, t in zip(samples, sampling_instants(6)):
        assert s["array"] == pytest.approx(float(sine_input(t, 1.5)), abs=1e-6)


def test_known_lag_gives_known_error_and_lag():
    lags = {k: 100e-12 for k in range(1, 15)}
    lags[9] = 300e-12
    figures, _ = measure(stage(lags=lags))
    instants = sampling_instants(6)
    errors = [float(sine_input(t + lag, 1.5) - sine_input(t, 1.5)) for t in instants for lag in lags.values()]
    say(f"tracking {figures['tracking_error_mv']:.4f} mV, lag {figures['tracking_lag_ps']:.2f} ps")
    assert figures["tracking_error_mv"] == pytest.approx(1000 * max(abs(e) for e in errors), rel=1e-3)
    assert figures["tracking_lag_ps"] == pytest.approx(300, rel=0.02)
    assert figures["tracking_lag_comparator"] == 9
    steepest = 2 * math.pi * FREQUENCY * AMPLITUDE
    assert figures["tracking_at_steepest_mv"] == pytest.approx(1000 * 300e-12 * steepest, rel=0.02)


def test_lag_is_the_error_over_the_slope_where_the_input_is_steepest():
    # held signals 2 % large and 250 ps late: 7 mV at the peaks, a little near the zero crossings
    figures, _ = measure(stage(gain=0.02, lags={4: 250e-12}, count=9), count=9)
    steepest = 2 * math.pi * FREQUENCY * AMPLITUDE
    implied = []
    for t in sampling_instants(9):
        slope = slope_estimate(t, 1.5)
        if abs(slope) >= sine.SLOPE_SHARE * steepest:
            implied.append(float(1.02 * sine_input(t + 250e-12, 1.5) - sine_input(t, 1.5)) / slope)
    peak = max(abs(float(sine_input(t, 1.5))) for t in sampling_instants(9))
    say(f"lag {figures['tracking_lag_ps']:.2f} ps, tracking {figures['tracking_error_mv']:.3f} mV")
    assert len(implied) == 2
    assert figures["tracking_lag_ps"] == pytest.approx(1e12 * max(implied, key=abs), rel=1e-3)
    # the gain adds 1.5 mV at the second steep sample (74 mV), about 20 ps
    assert figures["tracking_lag_ps"] == pytest.approx(250, rel=0.1)
    assert figures["tracking_error_mv"] == pytest.approx(1000 * 0.02 * peak, rel=0.02)


def test_offset_near_a_zero_crossing_reads_as_a_lag():
    # 1 mV over the steepest slope, about 96 ps
    figures, _ = measure(stage(offsets={3: 1e-3}, count=9), count=9)
    steepest = 2 * math.pi * FREQUENCY * AMPLITUDE
    assert figures["tracking_error_mv"] == pytest.approx(1.0, rel=1e-3)
    assert abs(figures["tracking_lag_ps"]) == pytest.approx(1e12 * 1e-3 / steepest, rel=0.03)


def test_largest_error_and_lag_of_either_sign():
    figures, _ = measure(stage(offsets={3: -2e-3, 5: 1e-3}, lags={2: -300e-12, 7: 100e-12}))
    say(f"tracking {figures['tracking_error_mv']:.3f} mV, lag {figures['tracking_lag_ps']:.1f} ps")
    assert figures["tracking_comparator"] in (2, 3)
    assert figures["tracking_lag_ps"] == pytest.approx(-300, rel=0.01)
    assert figures["tracking_lag_comparator"] == 2
    figures, _ = measure(stage(offsets={3: -2e-3, 5: 1e-3}))
    assert figures["tracking_error_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["tracking_comparator"] == 3


def test_decision_error_is_the_overdrive_against_the_array():
    # both sides 2 % large: near a threshold that is 2 % of the distance to it
    shared, samples = measure(stage(gain=0.02, reference_gain=0.02, count=9), count=9)
    expected = max(abs(0.02 * (s["array"] - (2 * k - 15) * VREF / 16)) for s in samples for k in range(1, 15)
                   if abs(s["array"] - (2 * k - 15) * VREF / 16) <= VREF / 16)
    assert shared["decision_error_mv"] == pytest.approx(1000 * expected, rel=1e-3)
    assert shared["decision_error_mv"] < 0.5
    # the signal side alone 2 % large: the whole 2 % of the sample
    alone, samples = measure(stage(gain=0.02, count=9), count=9)
    expected = max(abs(0.02 * s["array"]) for s in samples for k in range(1, 15)
                   if abs(s["array"] - (2 * k - 15) * VREF / 16) <= VREF / 16)
    assert alone["decision_error_mv"] == pytest.approx(1000 * expected, rel=1e-3)


def test_decision_outside_the_code_is_measured():
    # part 1's second sample (71 mV) with comparator 9 (75 mV) tripping 10 mV early
    figures, samples = measure(stage(offsets={9: 10e-3}))
    array = samples[1]["array"]
    assert samples[1]["code"] == 9
    assert figures["decision_outside_mv"] == pytest.approx(1000 * (0.075 - array), rel=1e-3)
    assert figures["decision_outside_conversion"] == 3
    clean, _ = measure(stage())
    assert clean["decision_outside_mv"] == 0


def test_array_sample_is_the_summing_nodes_charge():
    # top plates 0.1 ns x slope apart when the switch opens (about 1 mV), ratio 0.3
    figures, samples = measure(stage(top_lead=0.1e-9, ratio=0.3))
    assert figures["summing_ratio"] == pytest.approx(0.3, rel=1e-3)
    assert figures["array_residue_error_pct_fs"] < 1e-3
    for s, t in zip(samples, sampling_instants(6)):
        expected = float(sine_input(t, 1.5) - 1.3 * 0.1e-9 * sine_slope(t, 1.5))
        assert s["array"] == pytest.approx(expected, abs=2e-6)
    # the comparators hold the input itself, so they read the top plates' term as their error
    worst = max(abs(1.3 * 0.1e-9 * float(sine_slope(t, 1.5))) for t in sampling_instants(6))
    assert figures["tracking_error_mv"] == pytest.approx(1000 * worst, rel=2e-3)


def test_known_residue_error_in_percent_of_full_scale():
    # 1.2 mV at the residue is 0.15 % of 0.8 V
    figures, _ = measure(stage(errors=[0.0, 0.0, 1.2e-3, 0.0, 0.0, 0.0]))
    assert figures["array_residue_error_pct_fs"] == pytest.approx(0.15, rel=1e-3)
    assert figures["array_residue_conversion"] == 3


def test_worst_residue_error_is_found_in_either_order():
    first, _ = measure(stage(errors=[0.0, 1e-3, -2e-3, 0.5e-3, 0.0, 0.0]))
    second, _ = measure(stage(errors=[0.0, 0.5e-3, 0.0, 0.0, 1e-3, -2e-3]))
    third, _ = measure(stage(errors=[0.0, -2e-3, 0.5e-3, 1e-3, 0.0, 0.0]))
    for figures in (first, second, third):
        assert figures["array_residue_error_pct_fs"] == pytest.approx(0.25, rel=1e-3)


def test_swapped_array_sides_read_the_opposite_sign():
    _, normal = measure(stage(top_lead=0.1e-9))
    figures, swapped = measure(stage(top_lead=0.1e-9, swap_sides=True))
    for a, b in zip(normal, swapped):
        assert b["array"] == pytest.approx(-a["array"], abs=1e-6)
    assert figures["array_residue_error_pct_fs"] > 10
    assert figures["tracking_error_mv"] > 100


def test_swapped_comparator_side_reads_the_opposite_sign():
    figures, samples = measure(stage(swap_comparator=5))
    for s in samples:
        assert s["held"][4] == pytest.approx(-s["array"], abs=1e-5)
        assert s["held"][3] == pytest.approx(s["array"], abs=1e-5)
    assert figures["tracking_comparator"] == 5
    assert figures["tracking_error_mv"] == pytest.approx(2000 * max(abs(s["array"]) for s in samples), rel=1e-3)


def test_no_steep_conversion_fails():
    with pytest.raises(MeasurementError):
        measure(stage(start_phase=110.0, count=5), count=5)



def test_summing_nodes_that_do_not_float_fail():
    # top plates still held at vcmi after the switch opens: no charge to read
    wave = stage()
    wave["xdut.xmdac.topp"][:] = 0.25
    wave["xdut.xmdac.topn"][:] = 0.25
    with pytest.raises(MeasurementError):
        measure(wave)


def test_charge_that_leaks_fails():
    # the top plates drift 2 mV over each window on top of the floating
    wave = stage(top_lead=0.1e-9)
    drift = 2e-3 * ((wave["time"] - FIRST) % PERIOD > FALL) * (((wave["time"] - FIRST) % PERIOD - FALL) / 0.3e-9)
    wave["xdut.xmdac.topp"] += np.minimum(drift, 2e-3) / 2
    with pytest.raises(MeasurementError):
        measure(wave)


@pytest.mark.parametrize("name", ["xdut.xmdac.botn3", "xdut.xmdac.topp", "xdut.xcmp7.gn", "xdut.xcmp12.ckb",
                                  "xdut.xcmp2.hn", "vinp_src"])
def test_missing_node_fails(name):
    wave = stage()
    del wave[name]
    with pytest.raises(MeasurementError):
        measure(wave)


def test_second_sampler_clock_fall_fails():
    wave = stage()
    time = wave["time"]
    glitch = (time > FIRST + PERIOD + FALL + 2e-9) & (time < FIRST + PERIOD + FALL + 3e-9)
    wave["xdut.xcmp6.ckb"][glitch] = VDD
    with pytest.raises(MeasurementError):
        measure(wave)


def test_no_judged_conversion_fails():
    with pytest.raises(MeasurementError):
        sine.measure(stage(), VDD, PERIOD, 6, 6, FREQUENCY, AMPLITUDE)


def test_tables_on_other_time_points_fail():
    wave = stage(count=2)
    nodes = {"time": wave["time"] * 1.001, "v(vinp_src)": wave["vinp_src"]}
    with pytest.raises(MeasurementError):
        sine.merge(wave, nodes)


def test_input_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("stage_wave 1 9\nsine_input 4.63889E+06 0.3565\n")
    assert sine.read_input(log) == (pytest.approx(4.63889e6), pytest.approx(0.3565))
    log.write_text("sine_input 4.63889E+06\n")
    with pytest.raises(MeasurementError):
        sine.read_input(log)
    log.write_text("sine_input 4.6e6 amplitude\n")
    with pytest.raises(MeasurementError):
        sine.read_input(log)
    log.write_text("sine_input 4.6e6 -0.3\n")
    with pytest.raises(MeasurementError):
        sine.read_input(log)
    log.write_text("stage_wave 1 9\n")
    with pytest.raises(MeasurementError):
        sine.read_input(log)
    with pytest.raises(MeasurementError):
        sine.read_input(tmp_path / "absent.log")


def write_table(path, wave, names):
    columns = [wave["time"]] + [wave[name] for name in names]
    header = " ".join(["time"] + [f"v({name})" for name in names])
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=header, comments="")


def run_folder(tmp_path, count=5, log_lines=None):
    wave = stage(count=count, lags={2: 200e-12})
    mine = [name for name in wave if name.startswith(("vinp_src", "vinn_src", "xdut.xmdac.", "xdut.xcmp"))]
    harness = [name for name in wave if name != "time" and name not in mine]
    write_table(tmp_path / "stage_wave.txt", wave, harness)
    write_table(tmp_path / "sine_nodes.txt", wave, mine)
    lines = log_lines if log_lines is not None else [
        f"stage_wave 1 {count}", f"sine_input {FREQUENCY:.6e} {AMPLITUDE}", "Total analysis time (seconds) = 150",
        "Transient timepoints = 2600", "Transient iterations = 9500", "Rejected timepoints = 690"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FCLK", str(1 / PERIOD))
    assert sine.main(["sine"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(sine.NAMES)
    assert float(printed["cpu_s_per_conversion"]) == pytest.approx(30)
    assert float(printed["tracking_lag_ps"]) == pytest.approx(200, rel=0.02)
    assert float(printed["bad_conversions"]) == 0


def test_main_fails_without_its_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FCLK", str(1 / PERIOD))
    assert sine.main(["sine"]) == 1
    run_folder(tmp_path, log_lines=["stage_wave 1 5", "Total analysis time (seconds) = 150"])
    assert sine.main(["sine"]) == 1
    run_folder(tmp_path)
    (tmp_path / "sine_nodes.txt").unlink()
    assert sine.main(["sine"]) == 1


# ---- the deck's phases ----------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, names):
    text = text.strip()
    if not text.startswith("{"):
        return spice_number(text)
    expression = text[1:-1].replace("pwr(", "pow(")
    choice = re.fullmatch(r"(.+?)\?(.+?):(.+)", expression)
    if choice:
        expression = f"({choice.group(2)}) if ({choice.group(1)}) else ({choice.group(3)})"
    return float(eval(expression, {"__builtins__": {}, "pow": pow}, dict(names)))


def deck_parameters(part):
    """The sine deck's parameters at part, with the corner's operating point."""
    limits = tomllib.loads((ROOT / "signoff/mbark_stage.limits.toml").read_text())
    tt = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    names = dict(tt["params"], part=part)
    for line in (ROOT / "benches/sine.sp").read_text().splitlines():
        match = re.match(r"\.(?:cs)?param\s+(\w+)\s*=\s*(.+)$", line.strip())
        if match:
            names[match.group(1)] = evaluate(match.group(2), names)
    return names


def judged_inputs(part):
    """Differential input at each judged sampling instant, from the deck's source and timing."""
    p = deck_parameters(part)
    judged = int(p["nconv"] - p["nwarm"])
    times = [p["tjudged"] + k / p["fclk"] for k in range(judged)]
    phases = [p["phase"] + 360 * p["fin"] * t for t in times]
    return p, phases, [2 * p["amp"] * math.sin(math.radians(phase)) for phase in phases]


def codes(inputs, vref):
    return [sum(v > (2 * k - 15) * vref / 16 for k in range(1, 15)) for v in inputs]


def test_deck_samples_the_clock_of_the_harness():
    p = deck_parameters(1)
    harness = (ROOT / "benches/stage_harness.sp").read_text()
    pulse = re.search(r"^vclk\s+\S+\s+\S+\s+pulse\((.+)\)", harness, re.MULTILINE | re.IGNORECASE).group(1).split()
    first_fall = spice_number(pulse[2]) + p["nwarm"] / p["fclk"]
    say(f"first judged sampling instant {p['tjudged'] * 1e9:.2f} ns, clock falls at {first_fall * 1e9:.2f} ns")
    assert 0 < p["tjudged"] - first_fall < 1e-9
    assert 0.45 < p["fin"] / p["fclk"] < 0.5
    assert 2 * p["amp"] == pytest.approx(0.4 * 10 ** (-1 / 20), rel=1e-6)


def test_part_1_converts_the_middle_codes_and_both_ends():
    p, phases, inputs = judged_inputs(1)
    found = codes(inputs, p["vref"])
    say(f"part 1 phases {[round(x % 360, 1) for x in phases]}, inputs {[round(1e3 * v, 1) for v in inputs]} mV, "
        f"codes {found}")
    assert len(found) == 8
    assert 7 in found and 8 in found
    assert {0, 1} & set(found) and {13, 14} & set(found)
    alternations = sum(a * b < 0 for a, b in zip(inputs, inputs[1:]))
    assert alternations >= 6


def test_part_2_covers_other_phases():
    _, first, _ = judged_inputs(1)
    p, second, inputs = judged_inputs(2)
    say(f"part 2 phases {[round(x % 360, 1) for x in second]}, codes {codes(inputs, p['vref'])}")
    for phase in second:
        assert min(abs((phase - other + 180) % 360 - 180) for other in first) > 3
