# test_model_bench: the model bench's parsing, parameters, draws and judging, and the model's calibration

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mbark import model_bench as bench
from mbark.residue import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# the kit's cap_cmim mismatch line, typed in from the kit's ngspice model
KIT_LINE = ".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'"


def say(*words):
    print("test_model_bench:", *words, flush=True)


def test_figures_known_missing_garbled_repeated():
    say("figures: known, missing, garbled, repeated")
    lines = ["a0_db = 82.5", "noise", "pm_deg = 71"]
    assert bench.figures_from(lines, ["a0_db", "pm_deg"]) == {"a0_db": 82.5, "pm_deg": 71.0}
    with pytest.raises(MeasurementError, match="missing"):
        bench.figures_from(lines, ["a0_db", "ugf_mhz"])
    with pytest.raises(MeasurementError, match="garbled"):
        bench.figures_from(["a0_db = 8x2"], ["a0_db"])
    with pytest.raises(MeasurementError, match="twice"):
        bench.figures_from(["a0_db = 1", "a0_db = 2"], ["a0_db"])
    with pytest.raises(MeasurementError, match="not finite"):
        bench.figures_from(["a0_db = nan"], ["a0_db"])


def test_cap_mismatch_coefficient():
    say("kit's capacitor matching: 1 % at 1 um2, and a model without it")
    assert bench.cap_mismatch_coefficient(KIT_LINE) == pytest.approx(0.01)
    with pytest.raises(MeasurementError):
        bench.cap_mismatch_coefficient(".param cap_carea_mm=1")


def test_unit_area(tmp_path):
    say("unit area from the array's netlist")
    netlist = tmp_path / "cells.spice"
    lines = [".subckt caparray topp topn botp1 botn1 vss", "X0 topn botn1 cap_cmim l=9u w=9u",
             "X1 vss vss cap_cmim l=9u w=9u", "X2 topp botp1 cap_cmim w=9u l=9u", ".ends"]
    netlist.write_text("\n".join(lines) + "\n")
    assert bench.unit_area_um2(str(netlist)) == pytest.approx(81)
    netlist.write_text("\n".join(lines[:3] + ["X2 topp botp1 cap_cmim w=9.5u l=9u", ".ends"]) + "\n")
    with pytest.raises(MeasurementError, match="different areas"):
        bench.unit_area_um2(str(netlist))
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(MeasurementError, match="no unit"):
        bench.unit_area_um2(str(netlist))


def test_rank_lowest_both_orders():
    say("10th lowest of unequal values, in both orders")
    values = np.arange(50.0, 70.0)
    assert bench.rank_lowest(values) == 59.0
    assert bench.rank_lowest(values[::-1]) == 59.0
    assert bench.rank_lowest([3.0, 1.0, 2.0], rank=1) == 1.0
    with pytest.raises(MeasurementError):
        bench.rank_lowest(values[:9])
    with pytest.raises(MeasurementError):
        bench.rank_lowest(np.append(values, np.nan))


def test_parameters_known():
    say("parameters: top-plate parasitic from beta, noise referred through the gain of 8, the step's sign")
    caps = np.full(8, 100e-15)
    measured = dict(caps_p=caps, caps_n=caps * 1.01, feedback_db=20.0, a0_db=80.0, ugf_mhz=100.0,
                    sampling_noise=100e-6, amplifier_noise=800e-6, trim_step=-1.5e-3)
    model = bench.parameters(measured, 0.4)
    # beta = 0.1 = Cu / (8 Cu + Cp) with Cu = 100 fF: Cp = 200 fF
    assert model["top_parasitic"] == pytest.approx(200e-15, rel=1e-9)
    assert model["noise_rms"] == pytest.approx(math.hypot(100e-6, 100e-6))
    assert model["open_loop_gain"] == pytest.approx(1e4)
    assert model["loop_tau"] == pytest.approx(1 / (2 * math.pi * 100e6))
    assert model["trim_step"] == -1.5e-3
    assert model["systematic"][:8] == pytest.approx(np.full(8, -0.01 / 2.01), rel=1e-6)
    with pytest.raises(MeasurementError):
        bench.parameters(dict(measured, feedback_db=10 * math.log10(1 / 0.99) * 2), 0.4)
    with pytest.raises(MeasurementError):
        bench.parameters(dict(measured, ugf_mhz=0.0), 0.4)


def test_draws_seeded():
    say("draws: seeded, with the systematic errors added")
    systematic = np.zeros(16)
    systematic[3] = 0.05
    first = bench.draws(systematic, 0.001, count=20)
    second = bench.draws(systematic, 0.001, count=20)
    errors = np.array([row[2] for row in first])
    assert [row[1] for row in first] == [row[1] for row in second]
    assert errors[:, 3].mean() == pytest.approx(0.05, abs=0.001)
    assert errors[:, 0].std() == pytest.approx(0.001, rel=0.5)
    assert len({row[1] for row in first}) == 20


def test_draws_of_the_ota_offset():
    say("draws: the OTA's offset from its own stream, about its nominal value; the other draws unchanged")
    systematic = np.zeros(16)
    plain = bench.draws(systematic, 0.001, count=400)
    rows = bench.draws(systematic, 0.001, count=400, ota_nominal=0.2e-3, ota_sigma=1e-3)
    ota = np.array([row[4] for row in rows])
    assert all(row[4] == 0.0 for row in plain)
    assert np.array_equal(np.array([row[2] for row in plain]), np.array([row[2] for row in rows]))
    assert np.array_equal(np.array([row[3] for row in plain]), np.array([row[3] for row in rows]))
    assert [row[1] for row in plain] == [row[1] for row in rows]
    assert ota.mean() == pytest.approx(0.2e-3, abs=0.15e-3)
    assert ota.std() == pytest.approx(1e-3, rel=0.15)
    assert np.array_equal(ota, np.array([row[4] for row in bench.draws(systematic, 0.001, count=400,
                                                                          ota_nominal=0.2e-3, ota_sigma=1e-3)]))


def test_write_draws_ends_with_the_ota_offset(tmp_path):
    say("draws file: 33 fields a line, the OTA's offset last")
    path = tmp_path / "draws.txt"
    bench.write_draws(path, [(1, 7, np.zeros(16), np.full(14, 0.01), -1.5e-3)])
    fields = path.read_text().split()
    assert len(fields) == 2 + 16 + 14 + 1
    assert float(fields[-1]) == pytest.approx(-1.5e-3)


def test_offset_sigma_known_and_refused():
    say("offset sigma: known values in both orders, too few, a NaN")
    values = [1e-3, -1e-3, 2e-3, -2e-3]
    expected = math.sqrt((1 + 1 + 4 + 4) / 3) * 1e-3
    assert bench.offset_sigma(values) == pytest.approx(expected)
    assert bench.offset_sigma(values[::-1]) == pytest.approx(expected)
    with pytest.raises(MeasurementError):
        bench.offset_sigma([1e-3])
    with pytest.raises(MeasurementError):
        bench.offset_sigma([1e-3, float("nan")])


def kit_folder(tmp_path, sections):
    """A made-up kit with one corner library a file, each holding the given sections."""
    folder = tmp_path / "pdk" / "ihp-sg13g2/libs.tech/ngspice/models"
    folder.mkdir(parents=True)
    for name in bench.MISMATCH_FILES + ("DIO",):
        (folder / f"corner{name}.lib").write_text("".join(f".LIB {section}\n.ENDL {section}\n" for section in sections[name]))
    return tmp_path / "pdk", folder


def test_mismatch_header(tmp_path):
    say("mismatch header: the five libraries' mismatch sections and the seed; a missing section, no seed")
    sections = {"MOSlv": ["mos_ss", "mos_ss_mismatch"], "MOShv": ["mos_ss", "mos_ss_mismatch"],
                "RES": ["res_wcs", "res_wcs_mismatch"], "CAP": ["cap_wcs", "cap_wcs_mismatch"],
                "HBT": ["hbt_wcs", "hbt_wcs_mismatch"], "DIO": ["dio_ss"]}
    root, folder = kit_folder(tmp_path, sections)
    header = "\n".join([f".lib {folder}/cornerMOSlv.lib mos_ss", f".lib {folder}/cornerMOShv.lib mos_ss",
                        f".lib {folder}/cornerRES.lib res_wcs", f".lib {folder}/cornerCAP.lib cap_wcs",
                        f".lib {folder}/cornerHBT.lib hbt_wcs", f".lib {folder}/cornerDIO.lib dio_ss",
                        ".option seed=1 method=gear reltol=1e-4", ".temp -40", ".param vdd=1.08"])
    text = bench.mismatch_header(header, 5, str(root))
    assert f".lib {folder}/cornerMOSlv.lib mos_ss_mismatch" in text
    assert f".lib {folder}/cornerCAP.lib cap_wcs_mismatch" in text
    assert f".lib {folder}/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=5 method=gear reltol=1e-4" in text
    assert ".temp -40" in text
    with pytest.raises(MeasurementError, match="no seed"):
        bench.mismatch_header(header.replace(".option seed=1 ", ".option "), 5, str(root))
    with pytest.raises(MeasurementError, match="cornerHBT"):
        bench.mismatch_header(header.replace(f".lib {folder}/cornerHBT.lib hbt_wcs\n", ""), 5, str(root))
    (folder / "cornerRES.lib").write_text(".LIB res_wcs\n.ENDL res_wcs\n")
    with pytest.raises(MeasurementError, match="res_wcs_mismatch"):
        bench.mismatch_header(header, 5, str(root))


def test_block_body_leaves_out_defined_includes(tmp_path):
    say("block body: $ROOT read as the project, an include of cells the netlist holds left out")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/circuit/switches.sp\n.include $ROOT/circuit/ladder.sp\nr1 a 0 1\n"
                    ".control\nop\n.endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(open(ROOT / "circuit/switches.sp").read())
    body = bench.block_body(str(deck), str(netlist))
    assert body == [f".include {ROOT}/circuit/ladder.sp", "r1 a 0 1"]
    assert bench.deck_control(str(deck)) == ["", "op"]


def test_read_rows(tmp_path):
    say("model output rows: good, garbled, short, out of order, too few")
    path = tmp_path / "rows.txt"
    path.write_text("1 5 6\n2 7 8\n")
    assert bench.read_rows(str(path), 2, 2).tolist() == [[5, 6], [7, 8]]
    for text, message in (("1 5 x\n2 7 8\n", "unparsed"), ("1 5\n2 7 8\n", "fields"),
                          ("2 5 6\n1 7 8\n", "out of order"), ("1 5 6\n", "draws")):
        path.write_text(text)
        with pytest.raises(MeasurementError, match=message):
            bench.read_rows(str(path), 2, 2)
    with pytest.raises(MeasurementError, match="no file"):
        bench.read_rows(str(tmp_path / "none.txt"), 2, 2)


def ideal_sine(cycles, points=4096, amplitude=0.3565, noise=0.0, seed=1):
    generator = np.random.default_rng(seed)
    vin = amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points) + noise * generator.standard_normal(points)
    return np.clip(np.floor((vin + 0.4) / 0.8 * 1024), 0, 1023).astype(np.int64)


def test_judge_draws_known():
    say("judging: a planted missing code and a wide code, and the 10th lowest SNDR")
    cycles = 2005
    ramps, sines = [], []
    for draw in range(12):
        hits = np.full(1024, 16)
        if draw == 0:
            hits[300], hits[301] = 0, 32
        if draw == 1:
            hits[500], hits[501] = 28, 4
        ramps.append(hits)
        sines.append(ideal_sine(cycles, noise=1e-4 * draw, seed=draw))
    figures, worst, missing, snd = bench.judge_draws(np.array(ramps), np.array(sines), cycles)
    assert missing[0] == 1 and missing[1:].sum() == 0
    assert worst[1] == pytest.approx(0.75)
    assert figures["dnl_yield_pct"] == pytest.approx(100 * 11 / 12)
    assert figures["dnl05_yield_pct"] == pytest.approx(100 * 10 / 12)
    assert figures["sndr_db"] == pytest.approx(np.sort(snd)[9])
    assert snd[11] < snd[0]

    say("judging: a draw that never reaches an end code fails as a missing code")
    ramps[2] = np.full(1024, 16)
    ramps[2][0] = 0
    figures, worst, missing, snd = bench.judge_draws(np.array(ramps), np.array(sines), cycles)
    assert missing[2] == 1 and worst[2] == np.inf
    assert figures["dnl_yield_pct"] == pytest.approx(100 * 10 / 12)
    assert figures["worst_dnl_lsb"] == pytest.approx(1.0)


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    output = tmp_path_factory.mktemp("model_bench") / "model_bench_tb.vvp"
    say("compiling the model bench with iverilog -g2012")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", "model_bench_tb"] + bench.MODEL_SOURCES,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def calibrate(binary, work, offset, step):
    """Trim codes of one draw whose comparators all have the same offset."""
    work.mkdir(parents=True, exist_ok=True)
    draws = work / "draws.txt"
    bench.write_draws(draws, [(1, 7, np.zeros(16), np.full(14, offset), 0.0)])
    command = ["vvp", "-n", str(binary), f"+draws={draws}", f"+ramp={work / 'ramp.txt'}",
               f"+sine={work / 'sine.txt'}", "+ramp_points=1100", "+sine_points=16", "+sine_cycles=7",
               "+vref=0.4", "+unit_cap=123e-15", "+top_parasitic=188e-15", "+open_loop_gain=1e12",
               "+loop_tau=0", "+settling_window=40e-9", f"+trim_step={step}", "+noise_rms=0", "+amplitude=0.3",
               "+sample_rate=10e6"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"vvp failed:\n{result.stdout}{result.stderr}")
    return bench.read_rows(str(work / "ramp.txt"), 1, 14 + 1024)[0, :14]


def test_calibration_sign(model_binary, tmp_path):
    say("calibration: a 20.4 mV offset at a 1 mV step, both signs of offset, and a wrong-signed step")
    # trip = threshold - offset + (code - 64) step, and the SAR leaves it within half a step
    assert set(calibrate(model_binary, tmp_path / "plus", 0.0204, 1e-3)) == {84}
    assert set(calibrate(model_binary, tmp_path / "minus", -0.0204, 1e-3)) == {44}
    assert set(calibrate(model_binary, tmp_path / "wrong", 0.0204, -1e-3)) == {127}


def ramp_hits(binary, work, ota_offset, overdrive):
    """Histogram of one noise-free draw's ramp, 16 hits a code, with the OTA's offset."""
    work.mkdir(parents=True, exist_ok=True)
    draws = work / "draws.txt"
    bench.write_draws(draws, [(1, 7, np.zeros(16), np.zeros(14), ota_offset)])
    command = ["vvp", "-n", str(binary), f"+draws={draws}", f"+ramp={work / 'ramp.txt'}",
               f"+sine={work / 'sine.txt'}", f"+ramp_points={16 * (1024 + 2 * overdrive)}",
               f"+ramp_overdrive={overdrive}", "+sine_points=16", "+sine_cycles=7",
               "+vref=0.4", "+unit_cap=123e-15", "+top_parasitic=188e-15", "+open_loop_gain=1e12",
               "+loop_tau=0", "+settling_window=40e-9", "+trim_step=1e-3", "+noise_rms=0", "+amplitude=0.3",
               "+sample_rate=10e6"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"vvp failed:\n{result.stdout}{result.stderr}")
    return bench.read_rows(str(work / "ramp.txt"), 1, 14 + 1024)[0, 14:]


def test_ramp_overdrive_reaches_the_end_codes_past_the_offset(model_binary, tmp_path):
    say("ramp: a 3 mV OTA offset moves the transfer 4.6 LSB; 2 LSB of overdrive misses the top codes, 16 reaches them")
    short = ramp_hits(model_binary, tmp_path / "short", 3e-3, 2)
    wide = ramp_hits(model_binary, tmp_path / "wide", 3e-3, 16)
    say(f"end codes without a hit: {int(np.sum(short == 0))} with 2 LSB, {int(np.sum(wide == 0))} with 16 LSB")
    assert short[-1] == 0 and short[0] > 0
    assert np.all(wide > 0)
    negative = ramp_hits(model_binary, tmp_path / "negative", -3e-3, 2)
    assert negative[0] == 0 and negative[-1] > 0


def test_missing_draws_file_fails(model_binary, tmp_path):
    say("a garbled draws file fails the model bench")
    draws = tmp_path / "draws.txt"
    draws.write_text("1 7 0.0 0.0 x\n")
    command = ["vvp", "-n", str(model_binary), f"+draws={draws}", f"+ramp={tmp_path / 'ramp.txt'}",
               f"+sine={tmp_path / 'sine.txt'}", "+ramp_points=1100", "+sine_points=16", "+sine_cycles=7",
               "+vref=0.4", "+unit_cap=123e-15", "+top_parasitic=188e-15", "+open_loop_gain=1e12",
               "+loop_tau=0", "+settling_window=40e-9", "+trim_step=1e-3", "+noise_rms=0", "+amplitude=0.3",
               "+sample_rate=10e6"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0, result.stdout + result.stderr
    assert "garbled" in result.stdout + result.stderr
