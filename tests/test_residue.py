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
    assert residue.main(["residue", "offset"]) == 1
    assert residue.main(["residue", "staircase"]) == 2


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


# ---- the MDAC alone, the flash's decision forced ----------------------------------------

from mbark import forced  # noqa: E402

DEVICES = [("x5", "sg13_lv_pmos"), ("x4", "sg13_lv_pmos"), ("x17", "sg13_lv_nmos"), ("x13", "sg13_lv_nmos")]


def mdac_wave(points, errors=None, sign=1, vref_factor=1.0, select_at=None, cm=None, vds=None):
    """Waveforms of an ideal MDAC converting each (vin, code) with the code's selects, with optional
    residue errors, a sign or vref slip, select times, output common modes and output-device vds."""
    errors = errors or [0.0] * len(points)
    time = np.arange(0, FIRST + (len(points) + 0.5) * PERIOD, 0.05e-9)
    names = ["vinp", "vinn", "voutp", "voutn", "phi2e", "phi1e", "phi2", "selword", "vrefp", "vrefn"]
    wave = {name: np.zeros_like(time) for name in names}
    wave["time"] = time
    wave["vrefp"][:] = 0.6 + VREF / 2
    wave["vrefn"][:] = 0.6 - VREF / 2
    wave["selword"][:] = forced.select_word(points[0][1])
    for name, model in DEVICES:
        vds_name, vdss_name = residue.device_columns(name, model)
        wave[vds_name] = np.full_like(time, 0.4)
        wave[vdss_name] = np.full_like(time, 0.1)
    for k, ((vin, code), error) in enumerate(zip(points, errors)):
        start = FIRST + k * PERIOD
        wave["phi1e"][(time >= start) & (time < start + 51e-9)] = VDD
        wave["phi2e"][(time >= start + 54e-9) & (time < start + PERIOD - 0.5e-9)] = VDD
        wave["phi2"][(time >= start + 54e-9) & (time < start + PERIOD)] = VDD
        hold = (time >= start) & (time < start + PERIOD)
        wave["vinp"][hold] = 0.6 + vin / 2
        wave["vinn"][hold] = 0.6 - vin / 2
        wave["selword"][time >= start + (select_at[k] if select_at else 52e-9)] = forced.select_word(code)
        out = sign * (8 * vin - (code - 7) * VREF * vref_factor) + error
        level = 0.6 if cm is None else cm[k]
        amp = (time >= start + 54e-9) & (time < start + PERIOD + 1e-9)
        wave["voutp"][amp] = level + out / 2
        wave["voutn"][amp] = level - out / 2
        if vds is not None:
            wave[residue.device_columns("x4", "sg13_lv_pmos")[0]][amp] = vds[k]
    return wave


def mdac_measure(wave, count, devices=None):
    return residue.mdac_summary(residue.mdac_conversions(wave, VDD, FIRST, PERIOD, count, devices=devices), VREF)


def test_mdac_ideal_has_no_error():
    points = [(0.4, 14), (-0.325, 1), (0.275, 12), (-0.05, 7)]
    figures, judged = mdac_measure(mdac_wave(points), 4)
    assert figures["error_pct_fs"] < 1e-4 and figures["overrange_error_pct_fs"] < 1e-4
    assert [r["code"] for r in judged] == [14, 1, 12, 7]
    assert [r["kind"] for r in judged] == ["edge", "threshold", "threshold", "edge"]
    assert figures["threshold_points"] == 2 and figures["edge_points"] == 2
    assert figures["vref_pins_v"] == pytest.approx(VREF)


def test_mdac_known_errors_read_back():
    print("1.2 mV at a threshold point is 0.15 %FS; 0.8 mV at an edge point 0.1 %FS")
    points = [(0.4, 14), (-0.325, 1), (0.275, 13)]
    figures, _ = mdac_measure(mdac_wave(points, errors=[0.8e-3, -1.2e-3, 0.4e-3]), 3)
    assert figures["error_pct_fs"] == pytest.approx(0.15, rel=1e-3)
    assert figures["worst_vin_mv"] == pytest.approx(-325, rel=1e-4)
    assert figures["overrange_error_pct_fs"] == pytest.approx(0.1, rel=1e-3)
    assert figures["overrange_worst_vin_mv"] == pytest.approx(400, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_mdac_worst_in_both_orders(order):
    points = [(-0.4, 0), (0.325, 13), (-0.275, 2), (0.05, 7)][::order]
    errors = [-0.5e-3, 0.6e-3, -1.6e-3, 0.9e-3][::order]
    figures, _ = mdac_measure(mdac_wave(points, errors=errors), 4)
    assert figures["error_pct_fs"] == pytest.approx(0.2, rel=1e-3)
    assert figures["worst_vin_mv"] == pytest.approx(-275, rel=1e-4)
    assert figures["overrange_error_pct_fs"] == pytest.approx(0.1125, rel=1e-3)
    assert figures["overrange_worst_vin_mv"] == pytest.approx(50, rel=1e-3)


def test_mdac_threshold_and_edge_points_are_told_apart():
    points = [(0.4, 14), (-0.225, 3), (0.05, 7), (0.175, 10)]
    edge_only, _ = mdac_measure(mdac_wave(points, errors=[2e-3, 0, -2e-3, 0]), 4)
    threshold_only, _ = mdac_measure(mdac_wave(points, errors=[0, 2e-3, 0, -2e-3]), 4)
    assert edge_only["error_pct_fs"] < 1e-4 and edge_only["overrange_error_pct_fs"] == pytest.approx(0.25, rel=1e-3)
    assert threshold_only["overrange_error_pct_fs"] < 1e-4 and threshold_only["error_pct_fs"] == pytest.approx(0.25, rel=1e-3)


def test_mdac_wrong_sign_fails_the_figure():
    print("a residue of the wrong sign: 0.4 V off at a threshold point, 0.8 V at an edge")
    points = [(0.4, 14), (-0.325, 1), (0.275, 12)]
    figures, _ = mdac_measure(mdac_wave(points, sign=-1), 3)
    assert figures["error_pct_fs"] == pytest.approx(50, rel=1e-3)
    assert figures["overrange_error_pct_fs"] == pytest.approx(100, rel=1e-3)


def test_mdac_factor_two_vref_fails_the_figure():
    # -325 mV at L = 1: 8 vin + 6 x 0.8 V = +2.2 V against -0.2 V
    points = [(0.4, 14), (-0.325, 1), (0.025, 8)]
    figures, _ = mdac_measure(mdac_wave(points, vref_factor=2), 3)
    assert figures["error_pct_fs"] == pytest.approx(300, rel=1e-3)
    assert figures["overrange_error_pct_fs"] == pytest.approx(350, rel=1e-3)


def test_mdac_point_that_is_neither_fails():
    # 0.2 V at L = 11 is 25 mV from any threshold and its residue is 0.4 V from the edge
    with pytest.raises(residue.MeasurementError, match="neither"):
        mdac_measure(mdac_wave([(0.4, 14), (0.2, 11), (-0.325, 1)]), 3)
    # on threshold 1, but at a code three away
    with pytest.raises(residue.MeasurementError, match="threshold 1"):
        mdac_measure(mdac_wave([(0.4, 14), (-0.325, 4)]), 2)


def test_mdac_needs_both_kinds():
    with pytest.raises(residue.MeasurementError, match="both kinds"):
        mdac_measure(mdac_wave([(-0.325, 1), (0.275, 12)]), 2)
    with pytest.raises(residue.MeasurementError, match="both kinds"):
        mdac_measure(mdac_wave([(0.4, 14), (-0.4, 0)]), 2)
    with pytest.raises(residue.MeasurementError):
        residue.mdac_summary([], VREF)


def test_mdac_select_word_must_be_a_code():
    wave = mdac_wave([(0.4, 14), (-0.325, 1)])
    wave["selword"][wave["time"] >= FIRST + PERIOD + 52e-9] = forced.select_word(1) | 1 << 31
    with pytest.raises(residue.MeasurementError, match="no code"):
        mdac_measure(wave, 2)
    wave = mdac_wave([(0.4, 14), (-0.325, 1)])
    wave["selword"][wave["time"] >= FIRST + 52e-9] += 0.5
    with pytest.raises(residue.MeasurementError, match="whole number"):
        mdac_measure(wave, 2)


def test_mdac_selects_moving_in_amplification_fail():
    wave = mdac_wave([(0.4, 14), (-0.325, 1)], select_at=[52e-9, 70e-9])
    with pytest.raises(residue.MeasurementError, match="moved during amplification"):
        mdac_measure(wave, 2)


def test_mdac_select_margin_known_answer():
    figures, _ = mdac_measure(mdac_wave([(0.4, 14), (-0.325, 1)], select_at=[52e-9, 52.7e-9]), 2)
    assert figures["select_margin_ns"] == pytest.approx(1.3, abs=0.06)


def test_mdac_missing_signal_fails():
    for name in ("phi2", "selword", "vrefn"):
        wave = mdac_wave([(0.4, 14), (-0.325, 1)])
        del wave[name]
        with pytest.raises(residue.MeasurementError):
            mdac_measure(wave, 2)


def test_mdac_offset_figures():
    # every threshold point 3 mV low, one 0.8 mV lower still: a mean of -3.2 mV, 0.4 mV at the input
    points = [(0.4, 14), (-0.325, 1), (0.275, 13), (-0.225, 3), (0.175, 11)]
    errors = [-3e-3, -3e-3, -3e-3, -3.8e-3, -3e-3]
    figures, _ = mdac_measure(mdac_wave(points, errors=errors), 5)
    assert figures["offset_mean_mv"] == pytest.approx(-3.2, abs=1e-4)
    assert figures["offset_input_mv"] == pytest.approx(-0.4, abs=1e-5)
    assert figures["error_pct_fs"] == pytest.approx(0.475, rel=1e-3)
    assert figures["error_offset_removed_pct_fs"] == pytest.approx(0.075, rel=1e-3)


def test_mdac_common_mode_and_headroom_at_the_largest_residue():
    points = [(-0.325, 1), (0.4, 14), (0.275, 13)]
    wave = mdac_wave(points, cm=[0.61, 0.63, 0.59], vds=[0.4, 0.25, 0.4])
    figures, _ = mdac_measure(wave, 3, devices=DEVICES)
    assert figures["largest_residue_mv"] == pytest.approx(400, rel=1e-4)
    assert figures["output_cm_v"] == pytest.approx(0.63, abs=1e-6)
    assert figures["headroom_mv"] == pytest.approx(150, abs=1e-3)


def test_mdac_headroom_needs_its_columns():
    wave = mdac_wave([(0.4, 14), (-0.325, 1)])
    del wave[residue.device_columns("x13", "sg13_lv_nmos")[1]]
    with pytest.raises(residue.MeasurementError, match="other devices"):
        mdac_measure(wave, 2, devices=DEVICES)


OTA_NETLIST = """* extracted
.subckt ota inp inn outp outn vcm phi1 phi1b phi2 phi2b vbp vbpc vbnc vbn vdd vss
X4 vdd a_1# outn vdd sg13_lv_pmos w=5u l=1u m=40
X5 outp a_1# vdd vdd sg13_lv_pmos w=5u l=1u m=40
X7 ctrl outp cap_cmim l=9u w=9u
X8 a_3# phi1 outp vss sg13_lv_nmos w=3u l=0.13u m=2
X13 a_4# a_2# outn vss sg13_lv_nmos w=5u l=0.5u m=32
X17 outp a_2#
+ a_5# vss sg13_lv_nmos w=5u l=0.5u m=32
X20 a_6# phi1b outn outn sg13_lv_pmos w=3u l=0.13u m=2
.ends
.subckt other outp
X1 outp g vdd vdd sg13_lv_pmos w=1u l=1u
.ends
"""


def test_output_devices_found_by_their_connections(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(OTA_NETLIST)
    assert sorted(residue.output_devices(path)) == sorted(DEVICES)
    path.write_text(OTA_NETLIST.replace("X13 a_4# a_2# outn", "X13 a_4# phi2 outn"))
    with pytest.raises(residue.MeasurementError, match="not one NMOS and one PMOS"):
        residue.output_devices(path)
    path.write_text(OTA_NETLIST.replace(".subckt ota", ".subckt amp"))
    with pytest.raises(residue.MeasurementError, match="no subcircuit ota"):
        residue.output_devices(path)
    with pytest.raises(residue.MeasurementError, match="no netlist"):
        residue.output_devices(tmp_path / "absent.spice")


def test_mdac_layout_line(tmp_path):
    assert residue.read_mdac_layout(write_log(tmp_path, ["mdac_wave 2 1 9"]), 2.0) == (1, 9)
    with pytest.raises(residue.MeasurementError, match="part 3"):
        residue.read_mdac_layout(write_log(tmp_path, ["mdac_wave 3 1 9"]), 2.0)
    for line in ("mdac_wave 2 1", "mdac_wave 2 one 9", "mdac_wave 2 9 9"):
        with pytest.raises(residue.MeasurementError, match="garbled"):
            residue.read_mdac_layout(write_log(tmp_path, [line]), 2.0)
    with pytest.raises(residue.MeasurementError, match="no mdac_wave"):
        residue.read_mdac_layout(write_log(tmp_path, ["stage_wave 1 9"]), 2.0)


def test_mdac_main_fails_without_run_files(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_FCLK", "1e7"),
                        ("SIGNOFF_VREF", "0.4"), ("SIGNOFF_PART", "1")):
        monkeypatch.setenv(name, value)
    assert residue.main(["residue", "mdac"]) == 1
    monkeypatch.delenv("SIGNOFF_VREF")
    write_log(tmp_path, ["mdac_wave 1 1 9"] + RUSAGE)
    assert residue.main(["residue", "mdac"]) == 1


def write_run(folder, wave, layout="mdac_wave 1 1 4"):
    """The run folder of an MDAC deck: waveforms as the harness names them, log and netlist."""
    names = [n for n in wave if n != "time"]
    header = ["time"] + [n if n.startswith("@") or n == "selword" else f"v({n})" for n in names]
    with open(folder / "mdac_wave.txt", "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(wave["time"], *(wave[n] for n in names)):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    write_log(folder, [layout] + RUSAGE)
    (folder / "cells.spice").write_text(OTA_NETLIST)


def run_main(tmp_path, monkeypatch, mode, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_FCLK", "1e7"),
                        ("SIGNOFF_VREF", "0.4"), ("SIGNOFF_PART", "1")):
        monkeypatch.setenv(name, value)
    status = residue.main(["residue", mode])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in printed.items()}


def test_mdac_main_round_trip(tmp_path, monkeypatch, capsys):
    print("a warm-up and three judged conversions through the files the deck writes")
    points = [(-0.4, 0), (0.4, 14), (-0.325, 1), (0.275, 13)]
    write_run(tmp_path, mdac_wave(points, errors=[5e-3, 0.4e-3, -1.2e-3, 0.0]))
    status, figures = run_main(tmp_path, monkeypatch, "mdac", capsys)
    assert status == 0
    assert figures["error_pct_fs"] == pytest.approx(0.15, rel=1e-3)
    assert figures["overrange_error_pct_fs"] == pytest.approx(0.05, rel=1e-3)
    assert figures["conversions"] == 3
    assert figures["headroom_mv"] == pytest.approx(300, abs=1e-3)
    assert figures["cpu_s_per_conversion"] == pytest.approx(90 / 4)
    assert (tmp_path / "residue_points.csv").read_text().count("threshold") == 2


def test_mdac_main_fails_on_a_garbled_wave(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, mdac_wave([(-0.4, 0), (0.4, 14), (-0.325, 1), (0.275, 13)]))
    text = (tmp_path / "mdac_wave.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "mdac_wave.txt").write_text("\n".join(text) + "\n")
    assert run_main(tmp_path, monkeypatch, "mdac", capsys)[0] == 1


def test_offset_main_round_trip(tmp_path, monkeypatch, capsys):
    # -2 mV at every point and -2.8 mV at one: a mean of -2.2 mV, 0.6 mV (0.075 %FS) from it
    points = [(0.0, 7), (0.39, 14), (-0.39, 0), (0.335, 14), (-0.335, 0), (0.285, 13)]
    errors = [0.0, -2e-3, -2e-3, -2.8e-3, -2e-3, -2e-3]
    write_run(tmp_path, mdac_wave(points, errors=errors), layout="mdac_wave 1 1 6")
    status, figures = run_main(tmp_path, monkeypatch, "offset", capsys)
    assert status == 0
    assert figures["offset_mean_mv"] == pytest.approx(-2.16, abs=1e-4)
    assert figures["offset_spread_pct_fs"] == pytest.approx(0.08, rel=1e-3)
    assert figures["error_pct_fs"] == pytest.approx(0.35, rel=1e-3)
