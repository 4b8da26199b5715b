"""Code-density DNL against synthetic ramps"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mbark import dnl
from mbark.residue import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CODES = 2 ** dnl.BITS
HITS = 64
OVERDRIVE = 4


def ramp_codes(widths=None, hits=HITS):
    """Codes of a uniform ramp (hits samples an LSB, 4 LSB past each end) through a quantiser
    whose inner codes 1..1022 have the given widths in LSB (ideal when None)."""
    widths = np.ones(CODES) if widths is None else np.asarray(widths, dtype=float)
    edges = 1 + np.concatenate(([0.0], np.cumsum(widths[1:-1])))
    level = np.arange(-OVERDRIVE * hits, (edges[-1] + 1 + OVERDRIVE) * hits) / hits
    return np.searchsorted(edges, level, side="right")


def widened(changes):
    widths = np.ones(CODES)
    for code, width in changes.items():
        widths[code] = width
    return widths


def test_ideal_ramp_has_no_dnl():
    print("ideal 10-bit quantiser, 64 hits a code")
    result = dnl.density(ramp_codes())
    inner = result["dnl"][1:-1]
    assert np.all(np.abs(inner) <= 0.05)
    assert result["worst_abs_dnl_lsb"] <= 0.05
    assert result["missing_codes"] == 0
    assert result["hits_per_code"] == pytest.approx(HITS, rel=1e-3)
    assert np.isnan(result["dnl"][0]) and np.isnan(result["dnl"][-1])


@pytest.mark.parametrize("wide, missing", [(500, 501), (501, 500)])
def test_double_width_code_and_its_missing_neighbour(wide, missing):
    print(f"code {wide} twice as wide, code {missing} missing")
    result = dnl.density(ramp_codes(widened({wide: 2.0, missing: 0.0})))
    curve = result["dnl"]
    assert curve[wide] == pytest.approx(1.0, abs=0.05)
    assert curve[missing] == pytest.approx(-1.0, abs=1e-9)
    others = np.delete(curve[1:-1], [wide - 1, missing - 1])
    assert np.all(np.abs(others) <= 0.05)
    assert list(result["missing"]) == [missing]
    assert result["missing_codes"] == 1
    assert result["worst_abs_dnl_lsb"] == pytest.approx(1.0, abs=0.05)


def test_narrow_code_has_negative_dnl():
    # code 300 half wide, code 301 one and a half: -0.5 then +0.5
    result = dnl.density(ramp_codes(widened({300: 0.5, 301: 1.5})))
    assert result["dnl"][300] == pytest.approx(-0.5, abs=0.03)
    assert result["dnl"][301] == pytest.approx(0.5, abs=0.03)
    assert result["missing_codes"] == 0


@pytest.mark.parametrize("first, second, worst_code, worst", [
    (1.6, 0.2, 700, -0.8),
    (0.4, 1.8, 700, 0.8),
    (1.8, 0.4, 300, 0.8),
    (0.2, 1.6, 300, -0.8),
])
def test_worst_is_the_largest_magnitude_in_either_order(first, second, worst_code, worst):
    print(f"widths {first} at code 300 and {second} at code 700")
    result = dnl.density(ramp_codes(widened({300: first, 700: second})))
    assert result["worst_code"] == worst_code
    assert result["worst_dnl_lsb"] == pytest.approx(worst, abs=0.03)
    assert result["worst_abs_dnl_lsb"] == pytest.approx(abs(worst), abs=0.03)


def test_order_of_the_codes_does_not_matter():
    codes = ramp_codes(widened({123: 1.5, 124: 0.5}))
    shuffled = np.random.default_rng(7).permutation(codes)
    assert np.array_equal(dnl.density(codes)["dnl"][1:-1], dnl.density(shuffled)["dnl"][1:-1])


def test_judge_at_both_limits():
    print("judging draws of worst DNL 0.4, 0.6 and 0.9 LSB, and one with a missing code")
    small = dnl.judge(dnl.density(ramp_codes(widened({200: 1.4, 201: 0.6}))))
    medium = dnl.judge(dnl.density(ramp_codes(widened({200: 0.4, 201: 1.6}))))
    large = dnl.judge(dnl.density(ramp_codes(widened({200: 1.9, 201: 0.1}))))
    hole = dnl.judge(dnl.density(ramp_codes(widened({200: 1.7, 201: 0.0, 202: 1.3}))))
    assert small == dict(dnl_pass=True, dnl05_pass=True)
    assert medium == dict(dnl_pass=True, dnl05_pass=False)
    assert large == dict(dnl_pass=False, dnl05_pass=False)
    assert hole == dict(dnl_pass=False, dnl05_pass=False)


def test_missing_code_fails_even_inside_the_limit():
    # the judge reads the flag, not only the worst value
    draw = dict(worst_abs_dnl_lsb=0.3, missing_codes=1)
    assert dnl.judge(draw) == dict(dnl_pass=False, dnl05_pass=False)


def test_yields_in_percent():
    worst = [0.3, -0.6, 0.8, 0.4, -0.45]
    missing = [False, False, False, True, False]
    result = dnl.yields(worst, missing)
    assert result["dnl_yield_pct"] == pytest.approx(60.0)
    assert result["dnl05_yield_pct"] == pytest.approx(40.0)
    assert result["draws"] == 5
    reverse = dnl.yields(worst[::-1], missing[::-1])
    assert reverse["dnl_yield_pct"] == pytest.approx(60.0)
    assert reverse["dnl05_yield_pct"] == pytest.approx(40.0)


def test_yield_limits_are_inclusive():
    result = dnl.yields([0.75, 0.5], [False, False])
    assert result["dnl_yield_pct"] == pytest.approx(100.0)
    assert result["dnl05_yield_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("worst, missing", [
    ([], []),
    ([0.3, 0.4], [False]),
    ([0.3, float("nan")], [False, False]),
    ([0.3, 0.4], [0, 1]),
])
def test_garbled_draws_fail(worst, missing):
    with pytest.raises(MeasurementError):
        dnl.yields(worst, missing)


def test_garbled_codes_fail():
    good = ramp_codes().astype(float)
    print("empty, NaN, fractional, out-of-range, two-column and text codes")
    with pytest.raises(MeasurementError, match="no codes"):
        dnl.density([])
    with pytest.raises(MeasurementError, match="NaN"):
        dnl.density(np.concatenate((good, [np.nan])))
    with pytest.raises(MeasurementError, match="not an integer"):
        dnl.density(np.concatenate((good, [511.5])))
    with pytest.raises(MeasurementError, match="not an integer"):
        dnl.density(np.concatenate((good, [np.inf])))
    with pytest.raises(MeasurementError, match="outside"):
        dnl.density(np.concatenate((good, [CODES])))
    with pytest.raises(MeasurementError, match="outside"):
        dnl.density(np.concatenate(([-1], good)))
    with pytest.raises(MeasurementError, match="one column"):
        dnl.density(good.reshape(2, -1))
    with pytest.raises(MeasurementError, match="numbers"):
        dnl.density(np.array(["1", "2"]))


def test_short_ramp_fails():
    # 15 hits a code is one short of the least that the measurement takes
    assert dnl.density(ramp_codes(hits=dnl.MIN_HITS))["missing_codes"] == 0
    with pytest.raises(MeasurementError, match="too short"):
        dnl.density(ramp_codes(hits=dnl.MIN_HITS - 1))


def test_ramp_that_misses_an_end_fails():
    codes = ramp_codes()
    with pytest.raises(MeasurementError, match="end code 1023"):
        dnl.density(codes[codes < CODES - 1])
    with pytest.raises(MeasurementError, match="end code 0"):
        dnl.density(codes[codes > 0])


def write_codes(path, codes):
    path.write_text("".join(f"{int(code)}\n" for code in codes))
    return path


def test_command_prints_its_figures(tmp_path, capsys):
    path = write_codes(tmp_path / "ramp.txt", ramp_codes(widened({500: 2.0, 501: 0.0})))
    assert dnl.main(["dnl", str(path)]) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(figures["worst_abs_dnl_lsb"]) == pytest.approx(1.0, abs=0.05)
    assert int(figures["missing_codes"]) == 1
    assert figures["dnl_pass"] == "0" and figures["dnl05_pass"] == "0"
    assert "missing codes 501" in captured.err


def test_command_fails_on_a_bad_file(tmp_path):
    print("missing file, garbled line, two columns, empty file")
    assert dnl.main(["dnl", str(tmp_path / "absent.txt")]) == 1
    path = tmp_path / "codes.txt"
    path.write_text("0\n1\nthree\n")
    assert dnl.main(["dnl", str(path)]) == 1
    path.write_text("0 1\n")
    assert dnl.main(["dnl", str(path)]) == 1
    path.write_text("# no codes\n")
    assert dnl.main(["dnl", str(path)]) == 1
    assert dnl.main(["dnl"]) == 2


def test_module_runs_and_is_silent_on_import(tmp_path):
    quiet = subprocess.run([sys.executable, "-c", "import mbark.dnl"], cwd=ROOT, capture_output=True, text=True)
    assert quiet.returncode == 0 and quiet.stdout == "" and quiet.stderr == ""
    path = write_codes(tmp_path / "ramp.txt", ramp_codes(hits=dnl.MIN_HITS))
    run = subprocess.run([sys.executable, "-m", "mbark.dnl", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "missing_codes = 0" in run.stdout
    failed = subprocess.run([sys.executable, "-m", "mbark.dnl", str(tmp_path / "absent.txt")], cwd=ROOT,
                            capture_output=True, text=True)
    assert failed.returncode == 1 and failed.stdout == ""
