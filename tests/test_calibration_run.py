# calibration run: reading the record, the SAR check, the harness and the table

import numpy as np
import pytest

from mbark import calibration_run as cr

VDD = 1.2
PERIOD = 100e-9
STEP = 2e-3
LIMITS = (2 * np.arange(1, 15) - 15) * 0.4 / 16


def engine_record(offsets, vin_of, clocks=130, start_at=415e-9, sign=1, dt=0.5e-9):
    """A calibration record with the engine as in rtl/cal_engine.sv and comparators whose trip is
    threshold + offset + sign * STEP * (code - 64); a decision at each clock fall, read at the rise."""
    time = np.arange(0, clocks * PERIOD, dt)
    rises = [110e-9 + i * PERIOD for i in range(clocks)]
    falls = [60e-9 + i * PERIOD for i in range(clocks)]
    columns = {name: np.zeros_like(time) for name in
               ["v(clk)", "v(cal_start)", "v(cal_done)", "v(vinp)", "v(vinn)"]
               + [f"v(q{k})" for k in range(1, 15)] + [f"v(cal{k})" for k in range(1, 15)]
               + [f"v(t{j})" for j in range(3, 30, 2)] + [f"code{k}" for k in range(1, 15)]}
    columns["v(clk)"] = np.where(((time - 10e-9) % PERIOD) < PERIOD / 2, VDD, 0.0)
    columns["v(clk)"][time < 60e-9] = VDD
    columns["v(cal_start)"] = np.where(time >= start_at, VDD, 0.0)
    for j in range(3, 30, 2):
        columns[f"v(t{j})"][:] = 0.4 + j * 0.0125
    vin = np.array([vin_of(t) for t in time])
    columns["v(vinp)"] = 0.6 + vin / 2
    columns["v(vinn)"] = 0.6 - vin / 2

    # engine state, changed at each rise
    trim = np.full(14, 64)
    cal_sel = np.zeros(14, dtype=bool)
    q = np.zeros(14, dtype=bool)
    sync = [False, False, False]
    state, trial, done = "idle", 64, False
    events = []
    for rise, fall in zip(rises, falls):
        # the decision at the fall before this rise
        if fall < time[-1]:
            v = vin_of(fall)
            for k in range(14):
                seen = LIMITS[k] if cal_sel[k] else v
                trip = LIMITS[k] + offsets[k] + sign * STEP * (trim[k] - 64)
                q[k] = seen > trip
            events.append((fall, q.copy(), None, None, None))
        # the engine at the rise
        start = sync[1] and not sync[2]
        sync = [rise >= start_at, sync[0], sync[1]]
        if start:
            state, trial, cal_sel, done, trim = "settle", 64, np.eye(14, dtype=bool)[0], False, np.full(14, 64)
        elif state == "settle":
            state = "search"
        elif state == "search":
            k = int(np.flatnonzero(cal_sel)[0])
            decision = q[k]
            trim[k] = (trim[k] if decision else trim[k] & ~trial) | (trial >> 1)
            if trial == 1:
                trial = 64
                if k == 13:
                    state, cal_sel, done = "idle", np.zeros(14, dtype=bool), True
                else:
                    state, cal_sel = "settle", np.roll(cal_sel, 1)
            else:
                trial >>= 1
        events.append((rise, None, cal_sel.copy(), trim.copy(), done))
    qs, cals, codes, dones = np.zeros(14, dtype=bool), np.zeros(14, dtype=bool), np.full(14, 64), False
    marks = iter(events)
    pending = next(marks)
    for i, t in enumerate(time):
        while pending is not None and t >= pending[0] + 1e-9:
            if pending[1] is not None:
                qs = pending[1]
            else:
                cals, codes, dones = pending[2], pending[3], pending[4]
            pending = next(marks, None)
        for k in range(14):
            columns[f"v(q{k + 1})"][i] = VDD * qs[k]
            columns[f"v(cal{k + 1})"][i] = VDD * cals[k]
            columns[f"code{k + 1}"][i] = codes[k]
        columns["v(cal_done)"][i] = VDD * dones
    columns["time"] = time
    return columns


def schedule(t):
    """Inputs 10 mV beside thresholds: four before the calibration, one during it, then others."""
    if t < 112e-9:
        return 0.285
    if t < 212e-9:
        return -0.185
    if t < 312e-9:
        return 0.085
    if t < 412e-9:
        return -0.015
    if t < 12012e-9:
        return 0.115
    return [0.335, -0.335, 0.135, -0.135, 0.035, -0.035, -0.035][min(6, int((t - 12012e-9) // PERIOD))]


OFFSETS = np.array([7.5, -16.5, 25.5, -10.5, 31.5, -7.5, 16.5, 16.5, -34.5, -1.5, 16.5, 7.5, -16.5, -1.5]) * 1e-3


def expected_codes(offsets, sign=1):
    """Codes that the SAR from 0 leaves for comparators with these offsets (trip = offset + sign*step*(code-64))."""
    codes = []
    for offset in offsets:
        code = 0
        for bit in reversed(range(7)):
            trial = code | (1 << bit)
            if 0 > offset + sign * STEP * (trial - 64):
                code = trial
        codes.append(code)
    return np.array(codes)


def test_sar_code_known_answers():
    assert cr.sar_code([True, False, False, False, False, False, True]) == 65
    assert cr.sar_code([False] * 7) == 0
    assert cr.sar_code([True] * 7) == 127
    # MSB first: a swapped order reads another code
    assert cr.sar_code([False, False, False, False, False, False, True]) == 1
    with pytest.raises(cr.CalibrationError):
        cr.sar_code([True] * 6)


def test_record_gives_engine_codes_time_and_conversions():
    wave = engine_record(OFFSETS, schedule)
    result = cr.analyse(wave, VDD, PERIOD)
    codes = expected_codes(OFFSETS)
    assert list(result["codes"]) == list(codes)
    assert list(result["sar"]) == list(codes)
    # codes far from 64 for large offsets, on the right side
    assert result["codes"][4] < 64 - 10 and result["codes"][8] > 64 + 10
    clocks = (result["done"] - result["start"]) / PERIOD
    assert 114 < clocks < 116
    # before the calibration the offsets act untrimmed: at -185 mV comparator 4's trip lies 10.5 mV
    # low, at -15 mV comparator 8's 16.5 mV high
    untrimmed = [vin for vin in (0.285, -0.185, 0.085, -0.015)
                 if not np.array_equal(vin > LIMITS, vin > LIMITS + OFFSETS)]
    assert untrimmed == [-0.185, -0.015]
    assert len(result["before"]) == 4 and [step["vin"] for step in result["wrong_before"]] == pytest.approx(untrimmed)
    assert len(result["after"]) >= 6 and not result["wrong_after"]


def test_sign_slip_drives_codes_to_the_ends():
    wave = engine_record(OFFSETS, schedule, sign=-1)
    result = cr.analyse(wave, VDD, PERIOD)
    assert set(result["codes"]) <= {0, 127}
    # the engine still agrees with its decisions: the table against the trim bench catches it
    assert list(result["codes"]) == list(result["sar"])
    _, worst = cr.comparison(result["codes"], expected_codes(OFFSETS))
    assert worst > 1


def test_wrong_conversion_is_counted():
    wave = engine_record(OFFSETS, schedule)
    # comparator 9 stuck low after the calibration: +335 mV then reads 13 of 14
    late = wave["time"] > 12.05e-6
    wave["v(q9)"][late] = 0.0
    result = cr.analyse(wave, VDD, PERIOD)
    assert len(result["wrong_after"]) >= 1


def test_missing_done_fails():
    wave = engine_record(OFFSETS, schedule)
    wave["v(cal_done)"][:] = 0.0
    with pytest.raises(cr.CalibrationError):
        cr.analyse(wave, VDD, PERIOD)


def test_missing_column_fails():
    wave = engine_record(OFFSETS, schedule)
    del wave["code3"]
    with pytest.raises(cr.CalibrationError):
        cr.analyse(wave, VDD, PERIOD)


def test_level_between_rails_fails():
    wave = engine_record(OFFSETS, schedule)
    wave["v(q2)"][:] = 0.6
    with pytest.raises(cr.CalibrationError):
        cr.analyse(wave, VDD, PERIOD)


def test_comparison_both_orders():
    a = np.array([65] * 14)
    b = a.copy()
    b[3] = 68
    difference, worst = cr.comparison(a, b)
    assert worst == 3 and difference[3] == -3
    difference, worst = cr.comparison(b, a)
    assert worst == 3 and difference[3] == 3
    with pytest.raises(cr.CalibrationError):
        cr.comparison(a[:13], b)


def test_trim_bench_codes(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim: corner tt, seed \ntrim: codes 1:58 2:71 3:52 4:69 5:49 6:67 7:54 8:55 9:78 10:64 "
                   "11:54 12:58 13:70 14:64\noffset_after_mv = 2.188\n")
    codes = cr.trim_bench_codes(log)
    assert list(codes) == [58, 71, 52, 69, 49, 67, 54, 55, 78, 64, 54, 58, 70, 64]
    log.write_text("trim: codes 1:58 2:71\n")
    with pytest.raises(cr.CalibrationError):
        cr.trim_bench_codes(log)
    log.write_text("offset_after_mv = 2.188\n")
    with pytest.raises(cr.CalibrationError):
        cr.trim_bench_codes(log)
    with pytest.raises(cr.CalibrationError):
        cr.trim_bench_codes(tmp_path / "none.log")


def test_run_figures(tmp_path):
    log = tmp_path / "command.log"
    lines = [f"trim_code_{k} = {60 + k}" for k in range(1, 15)]
    rest = ["cal_time_us = 11.5", "cal_clocks = 115", "sar_mismatches = 0", "conversions_after = 7",
            "wrong_after = 0", "residue_error_mv = 0.4", "residue_error_pct_fs = 0.05", "bad_conversions = 0"]
    log.write_text("\n".join(lines + rest) + "\n")
    figures = cr.run_figures(log)
    assert figures["trim_code_14"] == 74 and figures["cal_clocks"] == 115
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(cr.CalibrationError):
        cr.run_figures(log)
    log.write_text("\n".join(lines + ["cal_time_us = fast"] + rest[1:]) + "\n")
    with pytest.raises(cr.CalibrationError):
        cr.run_figures(log)


def test_harness_with_codes_ties_each_bit():
    text = cr.HARNESS.read_text()
    codes = [1, 2, 4, 8, 16, 32, 64, 127, 0, 65, 64, 64, 64, 64]
    out = cr.harness_with_codes(text, codes, "/project")
    words = []
    lines = out.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("xdut "))
    words = lines[first].split()
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    trims = words[16:16 + 98]
    for k, code in enumerate(codes):
        bits = trims[7 * k:7 * k + 7]
        assert bits == ["supply" if (code >> b) & 1 else "0" for b in range(7)], k + 1
    assert words[16 + 98:16 + 112] == ["0"] * 14
    assert words[-3:] == ["supply", "0", "mbark_stage"]
    assert "$ROOT" not in out and "/project/circuit/mbark_stage.sp" in out


def test_harness_with_codes_refuses_other_ties():
    text = cr.HARNESS.read_text().replace("+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0", "+ supply 0 0 0 0 0 0 0 0 0 0 0 0 0", 1)
    with pytest.raises(cr.CalibrationError):
        cr.harness_with_codes(text, [64] * 14, "/project")
    with pytest.raises(cr.CalibrationError):
        cr.harness_with_codes(cr.HARNESS.read_text(), [128] + [64] * 13, "/project")


def test_table_fails_on_a_trim_two_steps_off(tmp_path):
    trim_log = tmp_path / "trim.log"
    trim_log.write_text("trim: codes " + " ".join(f"{k}:65" for k in range(1, 15)) + "\n")
    run_log = tmp_path / "run.log"
    rest = ["cal_time_us = 11.5", "cal_clocks = 115", "sar_mismatches = 0", "conversions_after = 7",
            "wrong_after = 0", "residue_error_mv = 0.4", "residue_error_pct_fs = 0.05", "bad_conversions = 0"]
    codes = [65] * 14
    run_log.write_text("\n".join([f"trim_code_{k} = {codes[k - 1]}" for k in range(1, 15)] + rest) + "\n")
    assert cr.table(trim_log, run_log, tmp_path / "table.md") == 0
    assert "| 14 | 65 | 65 | +0 |" in (tmp_path / "table.md").read_text()
    codes[6] = 66
    run_log.write_text("\n".join([f"trim_code_{k} = {codes[k - 1]}" for k in range(1, 15)] + rest) + "\n")
    assert cr.table(trim_log, run_log, tmp_path / "table.md") == 1
    codes[6] = 63
    run_log.write_text("\n".join([f"trim_code_{k} = {codes[k - 1]}" for k in range(1, 15)] + rest) + "\n")
    with pytest.raises(cr.CalibrationError):
        cr.table(trim_log, run_log, tmp_path / "table.md")
