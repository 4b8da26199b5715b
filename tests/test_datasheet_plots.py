"""Datasheet plots' readers against small run folders"""

import os

import pytest

from mbark import datasheet_plots as plots

BEFORE = "trim: offsets at code 64 (mV): " + " ".join(f"{k}:{k - 7.5:.2f}" for k in range(1, 15))
AFTER = "trim: offsets after the SAR (mV): " + " ".join(f"{k}:{(k - 7.5) / 10:.2f}" for k in range(1, 15))


def write_trim(folder, corner, sample, lines):
    path = folder / "spec" / "trim" / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    (path / "command.log").write_text("\n".join(lines) + "\n")


def write_residue(folder, corner, parts):
    for part in parts:
        path = folder / "spec" / "residue" / f"{corner}_part_{part}"
        path.mkdir(parents=True)
        (path / "residue_points.csv").write_text(
            "index,vin_v,vref_v,code,residue_v,ideal_v,error_mv,bad\n"
            f"2,{0.1 * part},0.4,9,0.1,0.1,{part}.0,0\n")


def test_offsets_in_comparator_order(tmp_path):
    print("reading offsets of one sample")
    write_trim(tmp_path, "tt", 1, ["mode: conversion", BEFORE, AFTER])
    before, after = plots.read_offsets(str(tmp_path), "tt")
    assert before[0] == pytest.approx(-6.5) and before[-1] == pytest.approx(6.5)
    assert after[0] == pytest.approx(-0.65) and after[-1] == pytest.approx(0.65)


def test_offsets_missing_or_garbled_fail(tmp_path):
    print("a run without trim logs, one without the after line, one with 13 comparators")
    with pytest.raises(plots.PlotError):
        plots.read_offsets(str(tmp_path), "tt")
    write_trim(tmp_path, "tt", 1, [BEFORE])
    with pytest.raises(plots.PlotError):
        plots.read_offsets(str(tmp_path), "tt")
    write_trim(tmp_path, "ss_hot", 1, [BEFORE, AFTER.rsplit(" ", 1)[0]])
    with pytest.raises(plots.PlotError):
        plots.read_offsets(str(tmp_path), "ss_hot")


def test_residue_needs_four_parts(tmp_path):
    print("four parts read in input order; three parts fail")
    write_residue(tmp_path, "tt", (1, 2, 3, 4))
    points = plots.read_residue(str(tmp_path), "tt")
    assert [p[4] for p in points] == [1.0, 2.0, 3.0, 4.0]
    write_residue(tmp_path, "ff_cold", (1, 2, 3))
    with pytest.raises(plots.PlotError):
        plots.read_residue(str(tmp_path), "ff_cold")


def test_command_fails_on_an_empty_run(tmp_path):
    print("the command on an empty run folder exits 1")
    assert plots.main(["datasheet_plots", str(tmp_path), str(tmp_path)]) == 1
    assert not os.listdir(tmp_path)


def write_model(folder, corner, rows, loop_rows=20):
    path = folder / "spec" / "model" / corner
    path.mkdir(parents=True)
    (path / "draws.csv").write_text("draw,worst_abs_dnl_lsb,missing_codes,sndr_db,lowest_trim,highest_trim\n"
                                    + "".join(f"{i + 1},{w},0,{s},60,70\n" for i, (w, s) in enumerate(rows)))
    (path / "loop_gain.txt").write_text("".join(f"{10 ** (2 + i / 4):g} {60 - i} {10 ** (2 + i / 4):g} {-90 - i}\n"
                                                for i in range(loop_rows)))


def test_model_readers(tmp_path):
    print("model bench files: draws with a missing end code, loop gain columns, too few rows")
    write_model(tmp_path, "ss_hot", [(0.1 * (i % 5), 59 + i / 100) for i in range(11)] + [("inf", 20.0)])
    worst, snd = plots.read_draws(str(tmp_path), "ss_hot")
    assert len(worst) == 12 and worst[-1] == float("inf") and snd[1] == pytest.approx(59.01)
    frequency, gain, phase = plots.read_loop_gain(str(tmp_path), "ss_hot")
    assert frequency[0] == pytest.approx(100) and gain[1] == 59 and phase[2] == -92
    write_model(tmp_path, "ss_cold", [(0.1, 59.0)] * 5, loop_rows=3)
    with pytest.raises(plots.PlotError):
        plots.read_draws(str(tmp_path), "ss_cold")
    with pytest.raises(plots.PlotError):
        plots.read_loop_gain(str(tmp_path), "ss_cold")
    with pytest.raises(plots.PlotError):
        plots.read_draws(str(tmp_path), "tt")


def test_agreement_needs_four_parts(tmp_path):
    print("agreement points of four parts read in input order; three parts fail")
    for part in (1, 2, 3):
        path = tmp_path / "spec" / "agree" / f"tt_part_{part}"
        path.mkdir(parents=True)
        (path / "agree_points.csv").write_text(
            "point,vin_v,vref_v,code,flash,residue_v,model_v,diff_mv,model_nostatic_v,diff_nostatic_mv\n"
            f"1,{0.1 * part},0.4,9,9,0.1,0.1002,{0.2 * part},0.1,0.0\n")
    with pytest.raises(plots.PlotError):
        plots.read_agreement(str(tmp_path))
    path = tmp_path / "spec" / "agree" / "tt_part_4"
    path.mkdir(parents=True)
    (path / "agree_points.csv").write_text(
        "point,vin_v,vref_v,code,flash,residue_v,model_v,diff_mv,model_nostatic_v,diff_nostatic_mv\n"
        "1,-0.1,0.4,5,5,-0.1,-0.1,-0.5,-0.1,0.0\n")
    points = plots.read_agreement(str(tmp_path))
    assert [p[3] for p in points] == pytest.approx([-0.5, 0.2, 0.4, 0.6])
