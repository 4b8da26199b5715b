# test_trim: offset search, SAR and worst-case pick of the trim bench

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from mbark import trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def comparators(trips):
    """Ideal comparators that decide 1 above their trip points, with a count of evaluations."""
    trips = np.asarray(trips, dtype=float)
    calls = []

    def decide(levels):
        calls.append(np.array(levels))
        return np.asarray(levels) > trips

    return decide, calls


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


def sar_comparators(offsets, step):
    """Comparators in cal mode: the trip point moves up by 'step' a code above 32; q = 1 while it is below the taps."""
    offsets = np.asarray(offsets, dtype=float)

    def decide_code(codes):
        return offsets + step * (np.asarray(codes) - trim.CODE_NONE) < 0

    return decide_code


def test_sar_known_codes_in_both_directions():
    decide_code = sar_comparators([-0.010, 0.010, 0.0001, -0.0001, -1.0, 1.0], 0.002)
    codes = trim.sar(decide_code, 6)
    assert list(codes) == [36, 26, 31, 32, 63, 0]


def test_sar_residual_is_below_one_step():
    offsets = np.linspace(-0.060, 0.060, 41)
    step = 0.0021
    codes = trim.sar(sar_comparators(offsets, step), offsets.size)
    residual = offsets + step * (codes - trim.CODE_NONE)
    assert np.all(residual < 0) and np.all(residual >= -step)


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
    codes = np.array([27, 36, 32])
    step = trim.mean_step(before, after, codes)
    assert step == pytest.approx(np.mean([(0.0002 - 0.010) / -5, (0.0001 + 0.008) / 4]))
    assert trim.mean_step(before, after, np.array([32, 33, 31])) is None


def test_decisions_from_simulator_lines():
    lines = ["q1                  =  1.199e+00", "qb1 = 2.1e-08", "q2 = 3.0e-09", "qb2 = 1.2e+00"]
    assert list(trim.decisions(lines, 2, 1.2)) == [True, False]


def test_decisions_fail_on_missing_or_garbled_lines():
    with pytest.raises(trim.TrimError, match="missing"):
        trim.decisions(["q1 = 1.2", "qb1 = 0"], 2, 1.2)
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.decisions(["q1 = 1.2.3", "qb1 = 0"], 1, 1.2)
    with pytest.raises(trim.TrimError):
        trim.decisions(["q1 = nan", "qb1 = 0"], 1, 1.2)
    with pytest.raises(trim.TrimError, match="outside"):
        trim.decisions(["q1 = 12", "qb1 = 0"], 1, 1.2)


def test_session_reads_values_through_the_pipe(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(open(os.path.join(CASES, "trim_divider.sp")).read())
    session = trim.Session(str(deck), str(tmp_path))
    try:
        session.run(["alter v1 dc = 0.8"])
        values = trim.parse_values(session.run(["op", "print v(mid)"]), ["v(mid)"])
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
    result = subprocess.run([sys.executable, "-m", "mbark.trim"], cwd=os.path.join(os.path.dirname(__file__), ".."),
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_crossing_interpolates_the_rising_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert trim.crossing(time, np.array([0.0, 0.0, 1.0, 1.0]), 0.25) == pytest.approx(1.25)
    with pytest.raises(trim.TrimError):
        trim.crossing(time, np.array([1.0, 1.0, 0.0, 0.0]), 0.5)
