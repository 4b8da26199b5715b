"""Table of the residue runs with mismatch"""

import pytest

from mbark import residue_mismatch

POST = """conversion 2: edge vin +400.00 mV code 14
error_pct_fs = {error}
offset_mean_mv = {mean}
offset_input_mv = {input}
error_offset_removed_pct_fs = 0.0151
cpu_s_per_conversion = 10.3
"""


def make_run(folder, name, errors, error_pct=0.4, mean=-3.1):
    run = folder / "spec" / "residue" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(POST.format(error=error_pct, mean=mean, input=mean / 8))
    lines = ["index,kind,vin_v,vref_v,code,residue_v,ideal_v,error_mv,output_cm_v"]
    lines += [f"{k},threshold,0,0.4,7,0,0,{e},0.6" for k, e in enumerate(errors, start=2)]
    (run / "residue_points.csv").write_text("\n".join(lines) + "\n")


def test_two_samples_a_corner_make_the_table(tmp_path, capsys):
    make_run(tmp_path, "tt_part_1.0_sample_1", [-3.0, -3.2], error_pct=0.40, mean=-3.1)
    make_run(tmp_path, "tt_part_1.0_sample_2", [-4.0, -4.4], error_pct=0.55, mean=-4.2)
    make_run(tmp_path, "ss_cold_part_1.0_sample_1", [-1.0, -1.2])
    make_run(tmp_path, "ss_cold_part_1.0_sample_2", [2.0, 2.2])
    make_run(tmp_path, "ss_cold_part_1.0", [0.1, 0.2], error_pct=0.02, mean=0.15)
    assert residue_mismatch.main(["residue_mismatch", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "| tt_part_1.0_sample_2 | 0.5500 | -4.200 | -0.5250 | 0.0151 | 10.3 |" in out
    assert out.count("\n| ") == 5
    assert (tmp_path / "table.md").is_file()


def test_equal_samples_mean_no_mismatch(tmp_path):
    make_run(tmp_path, "tt_part_1.0_sample_1", [-3.0, -3.2])
    make_run(tmp_path, "tt_part_1.0_sample_2", [-3.0, -3.2])
    with pytest.raises(residue_mismatch.TableError, match="no mismatch drawn"):
        residue_mismatch.collect(tmp_path)
    assert residue_mismatch.main(["residue_mismatch", str(tmp_path)]) == 1


def test_sample_equal_to_the_nominal_run_fails(tmp_path):
    make_run(tmp_path, "tt_part_1.0", [-3.0, -3.2])
    make_run(tmp_path, "tt_part_1.0_sample_1", [-3.0, -3.2])
    make_run(tmp_path, "tt_part_1.0_sample_2", [-1.0, -3.2])
    with pytest.raises(residue_mismatch.TableError, match="tt_part_1.0_sample_1 and tt_part_1.0 agree"):
        residue_mismatch.collect(tmp_path)


def test_one_sample_a_corner_fails(tmp_path):
    make_run(tmp_path, "tt_part_1.0", [-0.1, -0.2])
    make_run(tmp_path, "tt_part_1.0_sample_1", [-3.0, -3.2])
    with pytest.raises(residue_mismatch.TableError, match="1 sample runs, two needed"):
        residue_mismatch.collect(tmp_path)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(residue_mismatch.TableError, match="no runs"):
        residue_mismatch.collect(tmp_path)
    make_run(tmp_path, "tt_part_1.0_sample_1", [-3.0, -3.2])
    make_run(tmp_path, "tt_part_1.0_sample_2", [-3.5, -3.2])
    post = tmp_path / "spec/residue/tt_part_1.0_sample_2/post.log"
    post.write_text(post.read_text().replace("error_pct_fs = 0.4", "error_pct_fs = nan%"))
    with pytest.raises(residue_mismatch.TableError, match="garbled"):
        residue_mismatch.collect(tmp_path)
    post.write_text("residue: no run log\n")
    with pytest.raises(residue_mismatch.TableError, match="no figures"):
        residue_mismatch.collect(tmp_path)
    (tmp_path / "spec/residue/tt_part_1.0_sample_1/residue_points.csv").unlink()
    with pytest.raises(residue_mismatch.TableError, match="no point table"):
        residue_mismatch.collect(tmp_path)
