"""Residue with mismatch: each run's figures in one table"""

import os
import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ["error_pct_fs", "offset_mean_mv", "offset_input_mv", "error_offset_removed_pct_fs", "cpu_s_per_conversion"]
# two samples whose point errors agree within 1 uV everywhere drew no mismatch
SAME_SAMPLE = 1e-3


class TableError(Exception):
    pass


def say(*words):
    print("residue_mismatch:", *words, file=sys.stderr, flush=True)


def read_figures(path):
    """The 'name = number' lines that the residue post printed in a run's post.log."""
    if not path.is_file():
        raise TableError(f"no post log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        name, sign, value = line.partition(" = ")
        if sign and name.strip() in FIGURES:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise TableError(f"{path}: garbled line: {line}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TableError(f"{path}: no {missing[0]}: the run gave no figures")
    return figures


def read_errors(path):
    """The point errors (mV) of a run's residue_points.csv, by index."""
    if not path.is_file():
        raise TableError(f"no point table {path}")
    lines = path.read_text().splitlines()
    if not lines or "error_mv" not in lines[0]:
        raise TableError(f"{path}: no error_mv column")
    column = lines[0].split(",").index("error_mv")
    try:
        errors = [float(line.split(",")[column]) for line in lines[1:] if line]
    except (ValueError, IndexError):
        raise TableError(f"{path}: unparsed line") from None
    if not errors:
        raise TableError(f"{path}: no points")
    return np.array(errors)


def corner_of(name):
    return name.split("_part")[0]


def is_sample(name):
    return re.search(r"sample_?\d+$", name) is not None


def differ(first, second):
    if len(first["errors"]) != len(second["errors"]):
        raise TableError(f"{first['run']} and {second['run']} judged different points")
    return np.max(np.abs(first["errors"] - second["errors"])) >= SAME_SAMPLE


def collect(folder):
    """One row a run folder of the residue bench, sorted. Each corner needs two samples or more,
    which must differ from each other and from the corner's nominal run where there is one, or no
    mismatch was drawn."""
    runs = sorted(path for path in (Path(folder) / "spec" / "residue").glob("*") if path.is_dir())
    if not runs:
        raise TableError(f"no runs under {folder}/spec/residue")
    rows = []
    for run in runs:
        say(f"reading {run.name}")
        rows.append(dict(run=run.name, errors=read_errors(run / "residue_points.csv"),
                         **read_figures(run / "post.log")))
    for corner in sorted({corner_of(row["run"]) for row in rows}):
        samples = [row for row in rows if corner_of(row["run"]) == corner and is_sample(row["run"])]
        nominal = [row for row in rows if corner_of(row["run"]) == corner and not is_sample(row["run"])]
        if len(samples) < 2:
            raise TableError(f"{corner}: {len(samples)} sample runs, two needed")
        for index, first in enumerate(samples):
            for second in samples[index + 1:] + nominal:
                if not differ(first, second):
                    raise TableError(f"{first['run']} and {second['run']} agree at every point: no mismatch drawn")
    return rows


def table(rows):
    lines = ["| run | error_pct_fs | offset_mean_mv | offset_input_mv | error_offset_removed_pct_fs | CPU s a conversion |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['run']} | {row['error_pct_fs']:.4f} | {row['offset_mean_mv']:+.3f} | "
                     f"{row['offset_input_mv']:+.4f} | {row['error_offset_removed_pct_fs']:.4f} | "
                     f"{row['cpu_s_per_conversion']:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m mbark.residue_mismatch OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = collect(argv[1])
    except (TableError, OSError) as error:
        say(str(error))
        return 1
    text = table(rows)
    print(text)
    with open(os.path.join(argv[1], "table.md"), "w") as handle:
        handle.write(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
