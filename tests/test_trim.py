# test_trim: offset search, SAR, half unit and worst-case pick of the trim bench

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from mbark import trim, trim_sweep  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def comparators(trips):
    """Ideal comparators that decide 1 above their trip points, with a count of evaluations."""
    trips = np.asarray(trips, dtype=float)
    calls = []

    def decide(levels):
        calls.append(np.array(levels))
        return np.asarray(levels) > trips

    return decide, calls


class IdealBench:
    """Ideal comparators in the trim bench's place.

    A comparator trips at offset + step x (code - 64) in conversion mode, and half a step plus
    'extra' lower in cal mode; the null current moves both trips down by 'gain' volts an ampere.
    """

    def __init__(self, offsets, step=0.002, extra=0.0, gain=5e3, numbers=None):
        self.offsets = np.asarray(offsets, dtype=float)
        self.count = self.offsets.size
        self.numbers = list(numbers or range(1, self.count + 1))
        self.step, self.extra, self.gain = step, extra, gain
        self.taps = np.linspace(-0.3, 0.3, self.count)
        self.inputs = np.zeros(self.count)
        self.codes = np.full(self.count, trim.CODE_NONE)
        self.nulls = np.zeros(self.count)
        self.cal = False
        self.evaluations = 0

    def trip(self):
        trip = self.offsets + self.step * (self.codes - trim.CODE_NONE) - self.gain * self.nulls
        return trip - (self.step / 2 + self.extra) * self.cal

    def tap_differences(self):
        return self.taps.copy()

    def set_cal(self, on):
        self.cal = on

    def set_codes(self, codes):
        self.codes = np.asarray(codes, dtype=int).copy()

    def set_inputs(self, differences):
        self.inputs = np.asarray(differences, dtype=float).copy()

    def set_null(self, currents):
        self.nulls = np.asarray(currents, dtype=float).copy()

    def evaluate(self):
        self.evaluations += 1
        levels = np.zeros(self.count) if self.cal else self.inputs - self.taps
        return levels > self.trip()

    def decide_inputs(self, differences):
        self.set_inputs(differences)
        return self.evaluate()

    def decide_codes(self, codes):
        self.set_codes(codes)
        return self.evaluate()

    def decide_null(self, currents):
        self.set_null(currents)
        return self.evaluate()


def test_bisect_finds_known_trip_points():
    trips = np.array([0.0123, -0.0456, 0.0, 0.0301, -0.0007])
    center = np.array([0.0, 0.0, 0.0, 0.01, -0.01])
    decide, calls = comparators(trips)
    found = trim.bisect(decide, center, 0.064, 0.0005)
    assert np.all(np.abs(found - trips) <= 0.00025 + 1e-12)
    assert len(calls) == 8


def test_bisect_widens_a_window_once():
    trips = np.array([0.2, -0.001])
    decide, _ = comparators(trips)
    print("bisect: one trip outside the first window")
    found = trim.bisect(decide, np.zeros(2), 0.064, 0.0005)
    assert abs(found[0] - 0.2) <= 0.0005
    assert abs(found[1] + 0.001) <= 0.00025 + 1e-12


def test_bisect_fails_when_it_cannot_bracket():
    decide, _ = comparators([5.0, 0.0])
    with pytest.raises(trim.TrimError, match="cannot bracket comparators \\[1\\]"):
        trim.bisect(decide, np.zeros(2), 0.064, 0.0005)


def test_bisect_fails_on_a_swapped_output():
    def decide(levels):
        return np.asarray(levels) < 0.01
    with pytest.raises(trim.TrimError):
        trim.bisect(decide, np.zeros(1), 0.064, 0.0005)


def sar_comparators(offsets, step, calls=None):
    """Comparators in cal mode: the trip point moves up by 'step' a code above 64; q = 1 while it is below the taps."""
    offsets = np.asarray(offsets, dtype=float)

    def decide_code(codes):
        if calls is not None:
            calls.append(np.array(codes))
        return offsets + step * (np.asarray(codes) - trim.CODE_NONE) < 0

    return decide_code


def test_sar_known_codes_in_both_directions():
    decide_code = sar_comparators([-0.010, 0.010, 0.0001, -0.0001, -1.0, 1.0], 0.002)
    codes = trim.sar(decide_code, 6)
    assert list(codes) == [68, 58, 63, 64, 127, 0]


def test_sar_tries_the_msb_first_one_bit_a_decision():
    calls = []
    codes = trim.sar(sar_comparators([-0.0131], 0.002, calls), 1)
    assert [int(c[0]) for c in calls] == [64, 96, 80, 72, 68, 70, 71]
    assert list(codes) == [70]


def test_sar_residual_is_below_one_step():
    offsets = np.linspace(-0.120, 0.120, 61)
    step = 0.0021
    codes = trim.sar(sar_comparators(offsets, step), offsets.size)
    residual = offsets + step * (codes - trim.CODE_NONE)
    assert np.all(residual < 0) and np.all(residual >= -step)


def test_half_unit_centres_the_conversion_mode_residual():
    offsets = np.linspace(-0.120, 0.120, 61)
    bench = IdealBench(offsets, step=0.0021)
    before, after, codes = trim.trim_all(bench)
    assert np.all(np.abs(before - offsets) <= trim.RESOLUTION_BEFORE / 2 + 1e-12)
    assert np.all(np.abs(after) <= 0.0021 / 2 + trim.RESOLUTION_AFTER / 2 + 1e-12)
    print(f"after: {1e3 * after.min():.2f} to {1e3 * after.max():.2f} mV for a 2.1 mV step")


def test_after_is_measured_at_the_sars_own_codes():
    bench = IdealBench([0.0109, -0.0071, 0.0203])
    _, after, codes = trim.trim_all(bench)
    assert list(bench.codes) == list(codes)
    expected = bench.offsets + bench.step * (codes - trim.CODE_NONE)
    assert np.all(np.abs(after - expected) <= trim.RESOLUTION_AFTER / 2 + 1e-12)


def cal_codes(bench):
    return trim.sar(lambda c: bench.offsets + bench.step * (np.asarray(c) - 64) - bench.step / 2 - bench.extra < 0, bench.count)


def test_mode_difference_known_answer():
    bench = IdealBench([0.0109, -0.0234], step=0.002, extra=0.0007)
    modes = trim.mode_difference(bench, cal_codes(bench))
    assert np.all(np.abs(modes - (0.001 + 0.0007)) <= trim.RESOLUTION_MODE + bench.gain * trim.RESOLUTION_NULL)
    assert list(bench.codes) == list(cal_codes(bench))


def test_mode_difference_runs_the_sar_when_the_codes_do_not_hold():
    bench = IdealBench([0.0109, -0.0234], step=0.002, extra=-0.0004)
    wrong = cal_codes(bench) + 3
    print("mode: codes three above the SAR's")
    modes = trim.mode_difference(bench, wrong)
    assert list(bench.codes) == list(cal_codes(bench))
    assert np.all(np.abs(modes - (0.001 - 0.0004)) <= trim.RESOLUTION_MODE + bench.gain * trim.RESOLUTION_NULL)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert trim.worst([0.003, -0.005]) == pytest.approx(0.005)
    assert trim.worst([-0.005, 0.003]) == pytest.approx(0.005)
    assert trim.worst([0.005, -0.003]) == pytest.approx(0.005)
    assert trim.worst([-0.003, 0.005]) == pytest.approx(0.005)


def test_worst_fails_without_values():
    with pytest.raises(trim.TrimError):
        trim.worst([])
    with pytest.raises(trim.TrimError):
        trim.worst([0.001, float("nan")])


def test_mean_step_known_answer():
    before = np.array([0.010, -0.008, 0.001])
    after = np.array([0.0002, 0.0001, 0.0011])
    codes = np.array([59, 68, 64])
    step = trim.mean_step(before, after, codes)
    assert step == pytest.approx(np.mean([(0.0002 - 0.010) / -5, (0.0001 + 0.008) / 4]))
    assert trim.mean_step(before, after, np.array([64, 65, 63])) is None


def simulator_lines(q, qb, ap, an):
    lines = []
    for node, values in (("q", q), ("qb", qb), ("ap", ap), ("an", an)):
        lines += [f"{node}{i} = {value}" for i, value in enumerate(values, start=1)]
    return lines


def test_decisions_from_simulator_lines():
    lines = simulator_lines([1.199, 3e-9], [2.1e-8, 1.2], [0.0, 1.2], [1.2, 0.01])
    ones, undecided = trim.decisions(lines, 2, 1.2)
    assert list(ones) == [True, False] and not np.any(undecided)


def test_decisions_flag_a_latch_that_has_not_resolved():
    # comparator 1 still at the preset state with both latch nodes high; comparator 2's SR latch lags
    lines = simulator_lines([0.0, 0.0], [1.2, 1.2], [1.1, 0.02], [1.1, 1.2])
    _, undecided = trim.decisions(lines, 2, 1.2)
    assert list(undecided) == [True, True]


def test_decisions_fail_on_missing_or_garbled_lines():
    with pytest.raises(trim.TrimError, match="missing"):
        trim.decisions(simulator_lines([1.2], [0], [0], [1.2])[:3], 1, 1.2)
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.decisions(["q1 = 1.2.3"] + simulator_lines([1.2], [0], [0], [1.2])[1:], 1, 1.2)
    with pytest.raises(trim.TrimError):
        trim.decisions(simulator_lines(["nan"], [0], [0], [1.2]), 1, 1.2)
    with pytest.raises(trim.TrimError, match="outside"):
        trim.decisions(simulator_lines([12], [0], [0], [1.2]), 1, 1.2)


def test_session_reads_values_through_the_pipe(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(open(os.path.join(CASES, "trim_divider.sp")).read())
    session = trim.Session(str(deck), str(tmp_path))
    try:
        session.run(["alter v1 dc = 0.8"])
        values = trim.parse_values(session.run(["op", "print v(mid)"]), ["v(mid)"])
        assert session.cpu_seconds() >= 0
    finally:
        session.close()
    assert values["v(mid)"] == pytest.approx(0.2, rel=1e-6)


def test_session_fails_on_a_simulator_error(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(open(os.path.join(CASES, "trim_divider.sp")).read())
    session = trim.Session(str(deck), str(tmp_path))
    try:
        with pytest.raises(trim.TrimError):
            session.run(["tran 1n 10n", "meas tran nothing find v(nowhere) at=5n"])
    finally:
        session.close()


def test_command_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for module in ("mbark.trim", "mbark.trim_sweep"):
        result = subprocess.run([sys.executable, "-m", module], cwd=os.path.join(os.path.dirname(__file__), ".."),
                                env=environment, capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stdout == ""


def test_crossing_interpolates_the_rising_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert trim.crossing(time, np.array([0.0, 0.0, 1.0, 1.0]), 0.25) == pytest.approx(1.25)
    with pytest.raises(trim.TrimError):
        trim.crossing(time, np.array([1.0, 1.0, 0.0, 0.0]), 0.5)


def line_sweep(step_low, step_high):
    """Offsets (mV) of every code: one step below code 64, another above."""
    codes = np.arange(1 << trim.BITS)
    offsets = np.where(codes < trim.CODE_NONE, step_low * (codes - trim.CODE_NONE), step_high * (codes - trim.CODE_NONE))
    return codes, offsets.astype(float)


def test_sweep_summary_known_answer_in_both_orders():
    for low, high in ((1.2, 1.5), (1.5, 1.2)):
        figures = trim_sweep.summary(*line_sweep(low, high))
        assert figures["range_low"] == pytest.approx(64 * low)
        assert figures["range_high"] == pytest.approx(63 * high)
        assert figures["step_max"] == pytest.approx(max(low, high))
        assert figures["step_min"] == pytest.approx(min(low, high))
        assert figures["step_mean"] == pytest.approx((64 * low + 63 * high) / 127)
        assert figures["step_max_reach"] == pytest.approx(max(low, high))


def test_sweep_summary_judges_the_step_within_reach_only():
    codes, offsets = line_sweep(2.0, 2.0)
    offsets[120:] += np.arange(1, 9) * 1.5
    figures = trim_sweep.summary(codes, offsets)
    assert figures["step_max"] == pytest.approx(3.5)
    assert figures["step_max_reach"] == pytest.approx(2.0)
    offsets[70] += 1.5
    assert trim_sweep.summary(codes, offsets)["step_max_reach"] == pytest.approx(3.5)


def test_sweep_table_judges_the_bounds():
    lines, holds = trim_sweep.table({"ss_cold": line_sweep(1.2, 1.2), "ff_cold": line_sweep(2.9, 2.9)})
    assert holds and len(lines) == 4
    lines, holds = trim_sweep.table({"ss_cold": line_sweep(1.1, 1.2), "ff_cold": line_sweep(2.9, 2.9)})
    assert not holds and "| ss_cold |" in lines[3] and lines[3].endswith("| no |")
    _, holds = trim_sweep.table({"ss_hot": line_sweep(1.2, 1.2), "ff_cold": line_sweep(2.9, 3.3)})
    assert not holds
    _, holds = trim_sweep.table({"ss_hot": line_sweep(1.2, 1.2), "ff_cold": line_sweep(3.3, 2.9)})
    assert not holds


def test_sweep_fails_on_missing_or_garbled_tables(tmp_path):
    with pytest.raises(trim.TrimError, match="no sweep tables"):
        trim_sweep.read(str(tmp_path))
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / trim_sweep.DATA).write_text("corner,code,offset_mv\nss_cold,0,abc\n")
    with pytest.raises(trim.TrimError, match="garbled"):
        trim_sweep.read(str(tmp_path))
    codes, offsets = line_sweep(1.2, 1.2)
    with pytest.raises(trim.TrimError):
        trim_sweep.summary(codes[:-1], offsets[:-1])
    with pytest.raises(trim.TrimError):
        trim_sweep.summary(codes[::-1], offsets[::-1])
