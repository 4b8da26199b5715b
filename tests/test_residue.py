"""Residue measurement against synthetic stage waveforms"""

import numpy as np
import pytest

from mbark import residue

VDD = 1.2
PERIOD = 100e-9
FIRST = 10e-9
VREF = 0.4


def stage_wave(points, errors=None, swap_outputs=False, rising_value=None, codes=None, select_at=None):
    """Waveforms of an ideal stage converting the differential inputs in points, with optional
    residue errors, swapped outputs, a wrong value held before phi2e's rising edge, or forced codes."""
    errors = errors or [0.0] * len(points)
    time = np.arange(0, FIRST + (len(points) + 0.5) * PERIOD, 0.05e-9)
    wave = {name: np.zeros_like(time) for name in
            ["vinp", "vinn", "voutp", "voutn", "phi2e", "xdut.phi1e", "xdut.phi2", "selword", "vrefp", "vrefn"]
            + [f"code{b}" for b in range(4)] + [f"xdut.q{j}" for j in range(1, 15)]}
    wave["time"] = time
    wave["vrefp"][:] = 0.6 + VREF / 2
    wave["vrefn"][:] = 0.6 - VREF / 2
    for k, (vin, error) in enumerate(zip(points, errors)):
        start = FIRST + k * PERIOD
        phi1e = (time >= start) & (time < start + 51e-9)
        phi2e = (time >= start + 54e-9) & (time < start + PERIOD - 0.5e-9)
        wave["xdut.phi1e"][phi1e] = VDD
        wave["phi2e"][phi2e] = VDD
        wave["xdut.phi2"][(time >= start + 54e-9) & (time < start + PERIOD)] = VDD
        hold = (time >= start) & (time < start + PERIOD)
        wave["vinp"][hold] = 0.6 + vin / 2
        wave["vinn"][hold] = 0.6 - vin / 2
        high = sum(vin > (2 * j - 15) * VREF / 16 for j in range(1, 15)) if codes is None else codes[k]
        out = 8 * vin - (high - 7) * VREF + error
        moved = start + (select_at[k] if select_at else 52e-9)
        wave["selword"][time >= moved] = high + 1
        amp = (time >= start + 54e-9) & (time < start + PERIOD + 1e-9)
        late = (time >= start + 54e-9 + 20e-9) & (time < start + PERIOD + 1e-9)
        before = rising_value if rising_value is not None else out
        wave["voutp"][amp] = 0.6 + before / 2
        wave["voutn"][amp] = 0.6 - before / 2
        wave["voutp"][late] = 0.6 + out / 2
        wave["voutn"][late] = 0.6 - out / 2
        code_window = (time >= start + PERIOD) & (time < start + 2 * PERIOD)
        for b in range(4):
            wave[f"code{b}"][code_window] = VDD * ((high >> b) & 1)
        decided = (time >= start + 53e-9) & (time < start + PERIOD + 53e-9)
        for j in range(1, 15):
            wave[f"xdut.q{j}"][decided] = VDD * (j <= high)
    if swap_outputs:
        wave["voutp"], wave["voutn"] = wave["voutn"], wave["voutp"]
    return wave


def measure(wave, count):
    return residue.summary(residue.conversions(wave, VDD, FIRST, PERIOD, count))


def test_ideal_stage_has_no_error():
    figures, judged = measure(stage_wave([0.39, -0.39, 0.115, -0.065]), 4)
    assert figures["error_pct_fs"] < 1e-3
    assert figures["bad_conversions"] == 0
    assert [r["code"] for r in judged] == [14, 0, 9, 6]
    assert figures["vref_pins_v"] == pytest.approx(VREF)


def test_known_error_in_percent_of_full_scale():
    # 1.2 mV at the residue is 0.15 % of 0.8 V
    figures, _ = measure(stage_wave([0.2, -0.2], errors=[1.2e-3, 0.0]), 2)
    assert figures["error_pct_fs"] == pytest.approx(0.15, rel=1e-3)
    assert figures["worst_vin_mv"] == pytest.approx(200, rel=1e-3)


def test_worst_is_largest_magnitude_in_either_order():
    first, _ = measure(stage_wave([0.1, -0.3], errors=[1e-3, -2e-3]), 2)
    second, _ = measure(stage_wave([-0.3, 0.1], errors=[-2e-3, 1e-3]), 2)
    assert first["error_pct_fs"] == pytest.approx(0.25, rel=1e-3)
    assert second["error_pct_fs"] == pytest.approx(0.25, rel=1e-3)
    assert first["worst_vin_mv"] == second["worst_vin_mv"] == pytest.approx(-300, rel=1e-3)


def test_swapped_outputs_are_seen():
    # vin = 0.21 V: L = 11, residue +80 mV, read swapped as -80 mV
    figures, _ = measure(stage_wave([0.21], swap_outputs=True), 1)
    assert figures["error_pct_fs"] == pytest.approx(20, rel=1e-3)
    assert figures["bad_conversions"] == 0


def test_residue_is_taken_at_the_falling_edge():
    # before settling the outputs hold a wrong value; only phi2e's fall is judged
    figures, _ = measure(stage_wave([0.2, -0.13], rising_value=0.35), 2)
    assert figures["error_pct_fs"] < 1e-3


def test_code_outside_the_redundancy_is_bad():
    # vin = 0.2 V needs L = 11 or 12; L = 14 puts the ideal residue at -1.2 V
    figures, judged = measure(stage_wave([0.2, 0.0], codes=[14, 7]), 2)
    assert figures["bad_conversions"] == 1
    assert judged[0]["bad"] and not judged[1]["bad"]


def test_missing_signal_fails():
    wave = stage_wave([0.1])
    del wave["phi2e"]
    with pytest.raises(residue.MeasurementError):
        measure(wave, 1)


def test_missing_edge_fails():
    wave = stage_wave([0.1])
    wave["phi2e"][:] = 0
    with pytest.raises(residue.MeasurementError):
        measure(wave, 1)


def test_empty_record_fails():
    with pytest.raises(residue.MeasurementError):
        residue.summary([])


def write_wave(path, wave):
    names = ["time"] + [f"v({n})" for n in wave if n != "time"]
    columns = [wave["time"]] + [wave[n] for n in wave if n != "time"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_file_round_trip(tmp_path):
    wave = stage_wave([0.3, -0.3])
    path = tmp_path / "stage_wave.txt"
    write_wave(path, wave)
    figures, _ = residue.summary(residue.conversions(residue.read_wave(path), VDD, FIRST, PERIOD, 2))
    assert figures["error_pct_fs"] < 1e-3


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "stage_wave.txt"
    path.write_text("time v(vinp)\n0 0.6\n1e-9 nonsense\n")
    with pytest.raises(residue.MeasurementError):
        residue.read_wave(path)
    path.write_text("time v(vinp)\n0 0.6 0.7\n")
    with pytest.raises(residue.MeasurementError):
        residue.read_wave(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(residue.MeasurementError):
        residue.read_wave(tmp_path / "absent.txt")
    with pytest.raises(residue.MeasurementError):
        residue.read_layout(tmp_path / "run.log")


def test_main_fails_without_run_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_FCLK", "1e7")
    assert residue.main(["residue", "staircase"]) == 1


def test_select_margin_known_answer():
    # phi2 rises 54 ns into the period; selects last moved at 52 ns
    figures, _ = measure(stage_wave([0.1, -0.1]), 2)
    assert figures["select_margin_ns"] == pytest.approx(2.0, abs=0.06)


def test_select_margin_is_the_smallest_in_either_order():
    first, _ = measure(stage_wave([0.1, -0.1], select_at=[53.0e-9, 51.0e-9]), 2)
    second, _ = measure(stage_wave([0.1, -0.1], select_at=[51.0e-9, 53.0e-9]), 2)
    assert first["select_margin_ns"] == pytest.approx(1.0, abs=0.06)
    assert second["select_margin_ns"] == pytest.approx(1.0, abs=0.06)


def test_select_moving_after_phi2_gives_a_negative_margin():
    figures, _ = measure(stage_wave([0.1], select_at=[56.5e-9]), 1)
    assert figures["select_margin_ns"] == pytest.approx(-2.5, abs=0.06)


def test_no_select_change_fails():
    wave = stage_wave([0.1])
    wave["selword"][:] = 5
    with pytest.raises(residue.MeasurementError):
        measure(wave, 1)


def test_feedthrough_that_does_not_change_the_word_is_not_a_select_change():
    # the word holds its value through phi2's edge: only the change at 52 ns counts
    figures, _ = measure(stage_wave([0.1, -0.1], select_at=[52.0e-9, 52.0e-9]), 2)
    assert figures["select_margin_ns"] == pytest.approx(2.0, abs=0.06)


def test_residue_is_taken_before_the_next_stage_kicks_it():
    # phi2e falls over 1 ns; the next stage's switch moves the outputs by 5 mV from mid-edge on
    wave = stage_wave([0.21])
    time = wave["time"]
    edge_start = FIRST + PERIOD - 0.5e-9
    falling = (time >= edge_start) & (time < edge_start + 1e-9)
    wave["phi2e"][falling] = VDD * (1 - (time[falling] - edge_start) / 1e-9)
    kicked = time >= edge_start + 0.5e-9
    wave["voutp"][kicked] -= 2.5e-3
    wave["voutn"][kicked] += 2.5e-3
    figures, judged = measure(wave, 1)
    assert judged[0]["t_residue"] == pytest.approx(edge_start + 0.1e-9, abs=0.06e-9)
    assert figures["error_pct_fs"] < 1e-3


def test_input_is_read_before_the_sampling_edge_kicks_it():
    # phi1e falls over 1 ns; from mid-edge the top-plate switch kicks the input pins by 0.3 mV
    wave = stage_wave([0.39])
    time = wave["time"]
    edge_start = FIRST + 51e-9
    falling = (time >= edge_start) & (time < edge_start + 1e-9)
    wave["xdut.phi1e"][falling] = VDD * (1 - (time[falling] - edge_start) / 1e-9)
    kicked = (time >= edge_start + 0.5e-9) & (time < edge_start + 1.5e-9)
    wave["vinp"][kicked] += 0.15e-3
    wave["vinn"][kicked] -= 0.15e-3
    figures, judged = measure(wave, 1)
    assert judged[0]["t_sample"] == pytest.approx(edge_start + 0.1e-9, abs=0.06e-9)
    assert judged[0]["vin"] == pytest.approx(0.39, abs=1e-6)
    assert figures["error_pct_fs"] < 1e-3


def test_offset_spread_removes_the_constant_error():
    # -38 mV everywhere and one point 0.8 mV further: a mean of -38.2 mV, 0.6 mV (0.075 %FS) from it
    _, judged = measure(stage_wave([0.39, -0.39, 0.335, -0.335],
                                   errors=[-38e-3, -38e-3, -38.8e-3, -38e-3]), 4)
    figures = residue.offset_spread(judged)
    assert figures["offset_mean_mv"] == pytest.approx(-38.2, abs=1e-3)
    assert figures["offset_spread_pct_fs"] == pytest.approx(0.075, rel=1e-3)


def test_offset_spread_is_the_same_in_either_order():
    first = residue.offset_spread(measure(stage_wave([0.2, -0.2], errors=[1e-3, -1e-3]), 2)[1])
    second = residue.offset_spread(measure(stage_wave([-0.2, 0.2], errors=[-1e-3, 1e-3]), 2)[1])
    assert first["offset_spread_pct_fs"] == second["offset_spread_pct_fs"] == pytest.approx(0.125, rel=1e-3)


def test_offset_spread_of_nothing_fails():
    with pytest.raises(residue.MeasurementError):
        residue.offset_spread([])


def write_log(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


RUSAGE = ["Total analysis time (seconds) = 90", "Transient iterations = 4000",
          "Transient timepoints = 1000", "Rejected timepoints = 200"]


def test_cost_shares_the_analysis_time_over_the_conversions(tmp_path):
    cost = residue.simulator_cost(write_log(tmp_path, ["stage_wave 1 9"] + RUSAGE), 9)
    assert cost["cpu_s_per_conversion"] == pytest.approx(10.0)
    assert cost["points_per_conversion"] == pytest.approx(1000 / 9)
    assert cost["rejected_per_conversion"] == pytest.approx(200 / 9)
    assert cost["iterations_per_point"] == pytest.approx(4.0)


def test_cost_fails_without_its_lines(tmp_path):
    with pytest.raises(residue.MeasurementError, match="Transient timepoints"):
        residue.simulator_cost(write_log(tmp_path, [RUSAGE[0], RUSAGE[1], RUSAGE[3]]), 9)


def test_cost_fails_on_a_garbled_line(tmp_path):
    with pytest.raises(residue.MeasurementError, match="garbled"):
        residue.simulator_cost(write_log(tmp_path, RUSAGE[:1] + ["Transient iterations = many"] + RUSAGE[2:]), 9)


def test_dc_input_read_ahead_of_the_sampling_edge():
    print("a 1 mV kick on the input pins in the last 0.2 ns before phi1e falls: read ahead, it is passed over")
    wave = stage_wave([0.19, -0.19])
    time = wave["time"]
    for k in range(2):
        edge = FIRST + k * PERIOD + 51e-9
        kick = (time >= edge - 0.2e-9) & (time < edge + 1e-9)
        wave["vinp"][kick] += 0.0005
        wave["vinn"][kick] -= 0.0005
    ahead = residue.conversions(wave, VDD, FIRST, PERIOD, 2, input_lead=residue.DC_INPUT_LEAD)
    at_edge = residue.conversions(wave, VDD, FIRST, PERIOD, 2)
    assert [r["vin"] for r in ahead] == pytest.approx([0.19, -0.19], abs=1e-9)
    assert [r["vin"] - a["vin"] for r, a in zip(at_edge, ahead)] == pytest.approx([0.001, 0.001], abs=1e-6)
    figures, _ = residue.summary(ahead)
    assert figures["error_pct_fs"] < 1e-3
