"""Loop bench on a copy with the OTA's outputs shorted: its gain figure must read below 0 dB"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/loop_shorted_outputs.patch"
FIGURE = re.compile(r"\ba0_db=(-?[0-9.eE+-]+)")


def test_shorted_outputs_read_a_negative_gain(tmp_path):
    for tool in ("signoff", "ngspice", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    copy = tmp_path / "project"
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        if (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    print("applying", CASE.name, flush=True)
    subprocess.run(["patch", "-p1", "-i", str(CASE)], cwd=copy, check=True, capture_output=True)
    print("running the loop bench at tt on schematics", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/mbark_stage.toml", "loop", "--corner", "tt", "--schematic"],
                            cwd=copy, capture_output=True, text=True, timeout=600)
    match = FIGURE.search(result.stdout)
    assert match, f"no a0_db figure in:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    gain = float(match.group(1))
    print(f"a0_db with shorted outputs: {gain:.2f} dB", flush=True)
    assert gain < 0
