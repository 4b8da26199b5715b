# test_agree: comparison, static terms and model runs of the agree bench

import shutil

import numpy as np
import pytest

from mbark import agree, forced
from mbark.residue import FULL_SCALE

# vref at the pins, below the nominal 0.4 V by the ladder's drop; the decks place points at the nominal
VREF = 0.3975
NOMINAL = 0.4


def say(*words):
    print("test_agree:", *words, flush=True)


def point(index, vin, code, error=0.0, vref=VREF):
    """A transistor conversion at vin with code forced, its residue off the ideal by error."""
    return dict(index=index + 1, vin=vin, vref=vref, code=code, residue=8 * vin - (code - 7) * vref + error)


def model_row(record, offset=0.0, d=None):
    """The model's result for a record: the ideal residue plus offset."""
    return dict(index=record["index"] - 1, level=record["code"], d=record["code"] - 7 if d is None else d,
                residue=8 * record["vin"] - (record["code"] - 7) * record["vref"] + offset, flash=record["code"])


def beside(k, side):
    """The input on threshold k, and its upper (side +1) or lower (side -1) code."""
    return (2 * k - 15) * NOMINAL / 16, k if side > 0 else k - 1


# ---- compare ----------------------------------------------------------------------


def test_known_difference():
    vins = [beside(k, s) for k, s in ((14, 1), (3, -1), (8, 1))]
    records = [point(i, v, c, error=e) for i, ((v, c), e) in enumerate(zip(vins, [0.0, 0.4e-3, 0.1e-3]))]
    figures, rows = agree.compare(records, [model_row(r) for r in records])
    say(f"known 0.4 mV difference reads {figures['diff_pct_fs']:.4f} %FS")
    assert figures["diff_pct_fs"] == pytest.approx(100 * 0.4e-3 / FULL_SCALE, rel=1e-9)
    assert figures["worst"]["vin"] == pytest.approx(vins[1][0])
    assert [row["diff"] for row in rows] == pytest.approx([0.0, 0.4e-3, 0.1e-3], abs=1e-12)


@pytest.mark.parametrize("errors", [[0.3e-3, -0.6e-3], [-0.6e-3, 0.3e-3]])
def test_worst_in_both_orders(errors):
    vins = [beside(10, 1), beside(5, -1)]
    records = [point(i, v, c, error=e) for i, ((v, c), e) in enumerate(zip(vins, errors))]
    figures, _ = agree.compare(records, [model_row(r) for r in records])
    assert figures["diff_pct_fs"] == pytest.approx(100 * 0.6e-3 / FULL_SCALE, rel=1e-9)
    assert figures["worst"]["diff"] == pytest.approx(-0.6e-3)


def test_model_error_counts_as_difference():
    # the model off by 0.9 mV at one point: the transistors are not always the larger
    vins = [beside(12, 1), beside(2, -1)]
    records = [point(i, v, c) for i, (v, c) in enumerate(vins)]
    model = [model_row(records[0]), model_row(records[1], offset=0.9e-3)]
    figures, _ = agree.compare(records, model)
    assert figures["diff_pct_fs"] == pytest.approx(100 * 0.9e-3 / FULL_SCALE, rel=1e-9)
    assert figures["diff_pct_fs"] > 0.1


def test_sign_slip_caught():
    vins = [beside(9, 1), beside(6, -1)]
    records = [point(i, v, c) for i, (v, c) in enumerate(vins)]
    # the model given -vin: its residue has the wrong sign
    slipped = [dict(model_row(r), residue=-r["residue"]) for r in records]
    figures, _ = agree.compare(records, slipped)
    say(f"residue sign slip reads {figures['diff_pct_fs']:.1f} %FS")
    assert figures["diff_pct_fs"] > 20


def test_compare_needs_points():
    with pytest.raises(agree.AgreeError):
        agree.compare([], [])
    records = [point(0, *beside(9, 1))]
    with pytest.raises(agree.AgreeError):
        agree.compare(records, [])
    with pytest.raises(agree.AgreeError):
        agree.compare(records, [dict(model_row(records[0]), level=8)])


# ---- static terms -----------------------------------------------------------------


def static_points(offset_positive, gain_positive, offset_negative, gain_negative, codes=(11, 7, 3, 2)):
    """Transistor and model residues at two inputs of each sign, the transistors' with known terms."""
    vins = {11: (0.19, 0.21), 7: (-0.01, 0.01), 3: (-0.21, -0.19), 2: (-0.26, -0.24)}
    records, model = [], []
    for code in codes:
        for vin in vins[code]:
            record = point(len(records) + 1, vin, code)
            ideal = record["residue"]
            if code >= 7:
                record["residue"] = ideal * (1 + gain_positive) + offset_positive
            else:
                record["residue"] = ideal * (1 + gain_negative) + offset_negative
            records.append(record)
            model.append(model_row(dict(record, residue=ideal)))
    return records, model


def test_static_terms_recovered():
    records, model = static_points(0.7e-3, -0.002, -0.5e-3, 0.003, codes=(11, 3))
    terms = agree.static_terms(records, model)
    assert terms["offset_positive"] == pytest.approx(0.7e-3, abs=1e-9)
    assert terms["gain_error_positive"] == pytest.approx(-0.002, abs=1e-9)
    assert terms["offset_negative"] == pytest.approx(-0.5e-3, abs=1e-9)
    assert terms["gain_error_negative"] == pytest.approx(0.003, abs=1e-9)


def test_static_terms_put_d_zero_with_positive():
    # D = 0 (code 7) belongs with D >= 0: grouped with the negative side, the fit would not hold
    records, model = static_points(0.7e-3, -0.002, -0.5e-3, 0.003, codes=(11, 7, 3, 2))
    terms = agree.static_terms(records, model)
    assert terms["offset_positive"] == pytest.approx(0.7e-3, abs=1e-9)
    assert terms["offset_negative"] == pytest.approx(-0.5e-3, abs=1e-9)


def test_static_terms_need_both_signs_and_spread():
    records, model = static_points(0, 0, 0, 0, codes=(11,))
    with pytest.raises(agree.AgreeError, match="D < 0"):
        agree.static_terms(records, model)
    # two points at the same residue give no gain
    records = [point(1, 0.2, 11), point(2, 0.2, 11), point(3, -0.2, 3), point(4, -0.21, 3)]
    with pytest.raises(agree.AgreeError, match="span"):
        agree.static_terms(records, [model_row(r) for r in records])


# ---- inputs -----------------------------------------------------------------------


def test_points_on_thresholds_and_away():
    agree.check_points([point(0, *beside(14, 1)), point(1, *beside(1, -1))], on_threshold=True, vref=NOMINAL)
    with pytest.raises(agree.AgreeError, match="not on it"):
        agree.check_points([point(0, 0.2, 11)], on_threshold=True, vref=NOMINAL)
    with pytest.raises(agree.AgreeError, match="not on it"):
        agree.check_points([point(0, beside(11, 1)[0] + 0.01, 11)], on_threshold=True, vref=NOMINAL)
    with pytest.raises(agree.AgreeError, match="threshold 11 at code 9"):
        agree.check_points([point(0, beside(11, 1)[0], 9)], on_threshold=True, vref=NOMINAL)
    agree.check_points([point(0, 0.2, 11)], on_threshold=False, vref=NOMINAL)
    with pytest.raises(agree.AgreeError, match="from a nominal threshold"):
        agree.check_points([point(0, *beside(11, 1))], on_threshold=False, vref=NOMINAL)
    with pytest.raises(agree.AgreeError):
        agree.check_points([], on_threshold=True, vref=NOMINAL)


@pytest.mark.parametrize("part", [1, 2, 3, 4])
def test_record_splits_into_static_and_compared(part):
    schedule, static = forced.agree_schedule(part)
    records = [point(i + 1, vin, level) for i, (vin, level) in enumerate(schedule[1:])]
    head, points = agree.split_record(records, part)
    say(f"part {part}: static {[r['code'] for r in head]}, compared {[r['code'] for r in points]}")
    assert len(head) == static == 4 and len(points) == 7
    agree.check_points(head, on_threshold=False, vref=NOMINAL)
    agree.check_points(points, on_threshold=True, vref=NOMINAL)
    with pytest.raises(agree.AgreeError, match="conversions after the warm-up"):
        agree.split_record(records[:-1], part)
    wrong = records[:5] + [dict(records[5], code=records[5]["code"] + 1)] + records[6:]
    with pytest.raises(agree.AgreeError, match="carried code"):
        agree.split_record(wrong, part)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_model_results_read(tmp_path):
    records = [point(0, *beside(11, 1)), point(1, *beside(3, -1))]
    good = "1 11 4 -1.2e-01 11\n2 2 -5 1.2e-01 2\n"
    rows = agree.read_model_results(write(tmp_path / "good.txt", good), records)
    assert [row["residue"] for row in rows] == [-0.12, 0.12]
    assert [row["flash"] for row in rows] == [11, 2]


@pytest.mark.parametrize("text, words", [
    ("1 11 4 -1.2e-01 11\n", "1 results for 2 points"),
    ("1 11 4 -1.2e-01 11\n2 2 -5 oops 2\n", "unparsed"),
    ("1 11 4 -1.2e-01 11\n2 2 -5 1.2e-01\n", "unparsed"),
    ("1 11 4 -1.2e-01 11\n2 2 -5 nan 2\n", "not finite"),
    ("1 11 4 -1.2e-01 11\n3 2 -5 1.2e-01 2\n", "not for point 2"),
    ("1 11 4 -1.2e-01 11\n2 3 -4 1.2e-01 3\n", "not for point 2"),
    ("1 11 -4 -1.2e-01 11\n2 2 -5 1.2e-01 2\n", "applied D = -4"),
])
def test_model_results_garbled(tmp_path, text, words):
    records = [point(0, *beside(11, 1)), point(1, *beside(3, -1))]
    with pytest.raises(agree.AgreeError, match=words):
        agree.read_model_results(write(tmp_path / "bad.txt", text), records)


def test_model_results_missing(tmp_path):
    with pytest.raises(agree.AgreeError, match="no model results"):
        agree.read_model_results(str(tmp_path / "none.txt"), [point(0, *beside(11, 1))])


def test_settings_missing(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_FCLK", "SIGNOFF_PART",
                 "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(agree.AgreeError, match="is not set"):
        agree.settings()


def test_settings_bad_part(monkeypatch, tmp_path):
    header = write(tmp_path / "header.spice", "* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", header)
    monkeypatch.setenv("SIGNOFF_NETLIST", header)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_FCLK", "1e7")
    monkeypatch.setenv("SIGNOFF_VREF", "0.4")
    monkeypatch.setenv("SIGNOFF_PART", "1.5")
    with pytest.raises(agree.AgreeError, match="part"):
        agree.settings()


# ---- the model in Icarus ----------------------------------------------------------


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    say("compiling the agreement bench with iverilog -g2012")
    folder = tmp_path_factory.mktemp("agree")
    return agree.compile_model(str(folder)), str(folder)


def test_model_amplifies_given_code(program):
    binary, folder = program
    # threshold 14 at both of its codes, and threshold 1 at its upper code
    records = [point(0, *beside(14, 1)), point(1, *beside(1, 1)), point(2, *beside(14, -1))]
    rows = agree.run_model(binary, folder, "given", records)
    for record, row in zip(records, rows):
        assert row["residue"] == pytest.approx(8 * record["vin"] - (record["code"] - 7) * VREF, abs=2e-6)
    assert [np.sign(row["residue"]) for row in rows] == [-1, -1, 1]
    figures, _ = agree.compare(records, rows)
    assert figures["diff_pct_fs"] < 1e-3


def test_model_static_terms_by_sign(program):
    binary, folder = program
    records = [point(0, *beside(8, 1)), point(1, *beside(8, -1)), point(2, *beside(3, 1))]
    terms = dict(offset_positive=0.5e-3, gain_error_positive=0.01, offset_negative=-0.3e-3, gain_error_negative=0.0)
    rows = agree.run_model(binary, folder, "terms", records, terms)
    ideal = [8 * r["vin"] - (r["code"] - 7) * VREF for r in records]
    # code 8 (D = +1) and code 7 (D = 0) take the positive terms, code 3 (D = -4) the negative
    assert rows[0]["residue"] == pytest.approx(ideal[0] * 1.01 + 0.5e-3, abs=2e-6)
    assert rows[1]["residue"] == pytest.approx(ideal[1] * 1.01 + 0.5e-3, abs=2e-6)
    assert rows[2]["residue"] == pytest.approx(ideal[2] - 0.3e-3, abs=2e-6)


def test_model_refuses_garbled_points(program, tmp_path):
    binary, _ = program
    bad = [dict(point(0, *beside(8, 1)), code=15)]
    with pytest.raises(agree.AgreeError, match="model run"):
        agree.run_model(binary, str(tmp_path), "bad", bad)
