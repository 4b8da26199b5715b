# test_logic_bench: stage logic synthesis, its Icarus benches and their runner

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mbark import logic_bench, logic_netlist

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests/faults/sar_keeps_wrong_bit.patch"


def copy_tree(destination):
    """Copy what the logic benches read, and the runner, to destination."""
    for folder in ("rtl", "benches/logic", "model", "mbark"):
        shutil.copytree(ROOT / folder, destination / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return destination


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {path}"
    path.write_text(text.replace(old, new))


def fake_bench(work, lines):
    """A bench that prints the given lines and stops."""
    work.mkdir(parents=True, exist_ok=True)
    source = work / "fake_tb.sv"
    body = "\n".join(f'    $display("{line}");' for line in lines)
    source.write_text(f"module fake_tb;\n  initial begin\n{body}\n    $finish(0);\n  end\nendmodule\n")
    return source


def run_fake(tmp_path, lines, figure="failures"):
    source = fake_bench(tmp_path / "source", lines)
    return logic_bench.run_bench([source], "fake_tb", figure, tmp_path / "work", "fake")


# synthesis

def test_stage_logic_synthesises_to_kit_cells(tmp_path):
    sources = " ".join(str(ROOT / path) for path in logic_bench.RTL)
    script = tmp_path / "stage_logic.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {logic_netlist.LIBERTY}",
        f"read_slang {sources}",
        "hierarchy -check -top stage_logic",
        "synth -top stage_logic -flatten",
        f"dfflibmap -liberty {logic_netlist.LIBERTY}",
        f"abc -liberty {logic_netlist.LIBERTY}",
        "opt_clean -purge",
        "check -assert",
        f"tee -o {tmp_path / 'stat.txt'} stat",
        "",
    ]))
    print("synthesising stage_logic with Yosys")
    result = subprocess.run(["yosys", "-q", "-s", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    stat = (tmp_path / "stat.txt").read_text()
    counts = {words[1]: int(words[0]) for words in map(str.split, stat.splitlines())
              if len(words) == 2 and words[0].isdigit() and words[1].startswith("sg13g2_")}
    flops = counts.get("sg13g2_dfrbpq_1", 0)
    latches = sum(count for cell, count in counts.items() if cell.startswith("sg13g2_dl"))
    unmapped = [line for line in stat.splitlines() if "$_" in line]
    print(f"{sum(counts.values())} cells, {flops} flip-flops, {latches} latches")

    # trims 98, cal_sel 14, cal_done, trial 7, state 2, synchroniser 3, code 4
    assert flops == 129
    assert latches == 0
    assert unmapped == []


# the benches on the RTL

def test_logic_bench_passes(tmp_path):
    assert logic_bench.run("logic", work=tmp_path) == 0


def test_reset_bench_passes(tmp_path):
    assert logic_bench.run("reset", work=tmp_path) == 0


@pytest.mark.parametrize("plant", ["cal_done_not_reset", "cal_done_undriven"])
def test_reset_bench_counts_planted_unknown(tmp_path, plant):
    copy = copy_tree(tmp_path / "copy")
    if plant == "cal_done_not_reset":
        edit(copy / "rtl/cal_engine.sv", "      cal_done <= 1'b0;\n      trim     <= {14{TRIM_NONE}};\n    end else if",
             "      trim     <= {14{TRIM_NONE}};\n    end else if")
    else:
        edit(copy / "rtl/stage_logic.sv", ".cal_done (cal_done)", ".cal_done ()")
    unknown = logic_bench.run("reset", root=copy, work=tmp_path / "work")
    print(f"{plant}: unknown_outputs = {unknown}")
    assert unknown == 1


def test_planted_sar_fault_fails_logic_bench(tmp_path):
    copy = copy_tree(tmp_path / "copy")
    text = FAULT.read_text()
    assert text.lower().startswith("deliberate test bug")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    failures = logic_bench.run("logic", root=copy, work=tmp_path / "work")
    print(f"faulted copy: failures = {failures}")
    assert failures > 0


def test_logic_bench_times_out_by_clock_count(tmp_path):
    copy = copy_tree(tmp_path / "copy")
    edit(copy / "benches/logic/logic_tb.sv", "CLOCK_LIMIT = 2000;", "CLOCK_LIMIT = 100;")
    with pytest.raises(logic_bench.BenchError, match="timed out"):
        logic_bench.run("logic", root=copy, work=tmp_path / "work")


# the runner on fake benches

def test_runner_passes_a_clean_bench(tmp_path):
    assert run_fake(tmp_path, ["progress: one", "check a: pass", "check b: pass", "checks = 2", "failures = 0"]) == 0


def test_runner_returns_failures(tmp_path):
    assert run_fake(tmp_path, ["check a: FAIL x", "check b: pass", "checks = 2", "failures = 1"]) == 1


@pytest.mark.parametrize("lines, message", [
    (["check a: pass", "checks = 1", "failures = zero"], "unparsed line"),
    (["check a: pass", "checks = 1", "failures = 0.0"], "unparsed line"),
    (["check a: pass", "stray words", "checks = 1", "failures = 0"], "unparsed line"),
    (["check a: pass", "checks = 1", "failures = 0", "progress: late"], "after the results"),
    (["check a: pass", "checks = 1", "failures = 0", "failures = 0"], "unexpected result"),
    (["check a: pass", "checks = 1"], "no result line 'failures"),
    (["check a: pass", "failures = 0"], "no result line 'checks"),
    ([], "no result line"),
    (["checks = 0", "failures = 0"], "0 checks printed"),
    (["check a: pass", "checks = 2", "failures = 0"], "1 checks printed, 2 counted"),
    (["check a: FAIL x", "checks = 1", "failures = 0"], "1 checks failed, 0 counted"),
    (["check a: pass", "timeout: 2001 clocks"], "timed out"),
])
def test_runner_fails_a_garbled_or_missing_result(tmp_path, lines, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        run_fake(tmp_path, lines)


def test_runner_checks_the_reset_figure_against_its_checks(tmp_path):
    assert run_fake(tmp_path, ["check a: FAIL 2 of 4", "checks = 1", "unknown_outputs = 2"], "unknown_outputs") == 2
    with pytest.raises(logic_bench.BenchError, match="unknown_outputs = 0 with 1 failed"):
        run_fake(tmp_path, ["check a: FAIL 2 of 4", "checks = 1", "unknown_outputs = 0"], "unknown_outputs")


def test_runner_fails_a_compile_error(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb;\n  initial begin\n    $display(\"x\")\n  end\nendmodule\n")
    with pytest.raises(logic_bench.BenchError, match="iverilog failed"):
        logic_bench.run_bench([source], "broken_tb", "failures", tmp_path / "work", "broken")


def test_runner_fails_a_missing_source(tmp_path):
    copy = copy_tree(tmp_path / "copy")
    (copy / "rtl/cal_engine.sv").unlink()
    with pytest.raises(logic_bench.BenchError, match="missing source"):
        logic_bench.run("logic", root=copy, work=tmp_path / "work")


def test_command_exits_non_zero_with_no_figure(tmp_path):
    copy = copy_tree(tmp_path / "copy")
    edit(copy / "benches/logic/logic_tb.sv", '$display("failures = %0d", failures);', '$display("failures: %0d", failures);')
    result = subprocess.run([sys.executable, "-m", "mbark.logic_bench", "logic"], cwd=copy,
                            capture_output=True, text=True)
    print(result.stderr.splitlines()[-1])
    assert result.returncode == 1
    assert result.stdout == ""
    assert "unparsed line" in result.stderr


def test_command_rejects_an_unknown_bench():
    result = subprocess.run([sys.executable, "-m", "mbark.logic_bench", "nothing"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
