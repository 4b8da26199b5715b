"""Datasheet plots from a sign-off run of the stage"""

import csv
import glob
import os
import re
import sys

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:green", "ff_cold": "tab:purple"}
OFFSETS = re.compile(r"^trim: offsets (at code 64|after the SAR) \(mV\): (.+)$")


class PlotError(RuntimeError):
    """A run folder without the records a plot needs."""


def say(*words):
    print("datasheet plots:", *words, file=sys.stderr, flush=True)


def read_residue(run, corner):
    """Every judged conversion of the residue deck at one corner, over its four parts."""
    points = []
    files = sorted(glob.glob(os.path.join(run, "spec", "residue", f"{corner}_part_*", "residue_points.csv")))
    if len(files) != 4:
        raise PlotError(f"{corner}: {len(files)} residue parts in {run}, not 4")
    for path in files:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                points.append((float(row["vin_v"]), float(row["residue_v"]), float(row["vref_v"]),
                               int(row["code"]), float(row["error_mv"])))
    if not points:
        raise PlotError(f"{corner}: no residue points")
    return sorted(points)


def read_agreement(run):
    """Model and transistor residues at the same forced code, tt, over the agree bench's four parts."""
    points = []
    files = sorted(glob.glob(os.path.join(run, "spec", "agree", "tt_part_*", "agree_points.csv")))
    if len(files) != 4:
        raise PlotError(f"{len(files)} agree parts in {run}, not 4")
    for path in files:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                points.append((float(row["vin_v"]), float(row["residue_v"]), float(row["model_v"]),
                               float(row["diff_mv"])))
    if not points:
        raise PlotError("no agreement points")
    return sorted(points)


def read_offsets(run, corner):
    """Offsets of the fourteen comparators at code 64 and after the SAR, every sample (mV)."""
    before, after = [], []
    logs = sorted(glob.glob(os.path.join(run, "spec", "trim", f"{corner}_sample_*", "command.log")))
    if not logs:
        raise PlotError(f"{corner}: no trim runs in {run}")
    for path in logs:
        found = {}
        with open(path) as handle:
            for line in handle:
                match = OFFSETS.match(line.strip())
                if match:
                    found[match.group(1)] = [float(item.split(":")[1]) for item in match.group(2).split()]
        if len(found) != 2 or any(len(values) != 14 for values in found.values()):
            raise PlotError(f"{path}: offsets before and after the SAR not both found for 14 comparators")
        before += found["at code 64"]
        after += found["after the SAR"]
    return before, after


def plot_residue(run, target):
    # read every corner first, so a missing record fails before any drawing
    records = {corner: read_residue(run, corner) for corner in CORNERS}
    agreement = read_agreement(run)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.2, 5.4), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    # ideal transfer at tt: 8 vin - D vref, D from the ideal thresholds
    vref = records["tt"][0][2]
    vin = np.linspace(-0.4, 0.4, 2001)
    thresholds = (2 * np.arange(1, 15) - 15) * vref / 16
    level = np.searchsorted(thresholds, vin)
    upper.plot(1e3 * vin, 1e3 * (8 * vin - (level - 7) * vref), color="0.7", lw=1, label="ideal")
    for corner in CORNERS:
        points = records[corner]
        say(f"{corner}: {len(points)} conversions")
        upper.plot([1e3 * p[0] for p in points], [1e3 * p[1] for p in points], "o", ms=3,
                   color=COLORS[corner], label=corner)
        lower.plot([1e3 * p[0] for p in points], [p[4] for p in points], "o-", ms=3, lw=0.8,
                   color=COLORS[corner])
    say(f"tt: {len(agreement)} model points")
    upper.plot([1e3 * p[0] for p in agreement], [1e3 * p[2] for p in agreement], "x", ms=5, color="black",
               label="model, tt")
    lower.plot([1e3 * p[0] for p in agreement], [p[3] for p in agreement], "x", ms=5, color="black")
    upper.set_ylabel("residue (mV)")
    upper.set_title("Residue at each code transition, both codes (MDAC; model at tt)", fontsize=9)
    # leave room under the -vref edge point for the legend
    upper.set_ylim(-560, 460)
    upper.legend(fontsize=7, ncol=6, loc="lower center", handletextpad=0.2, columnspacing=0.8)
    upper.grid(alpha=0.3)
    limit = 0.003 * 800
    for sign in (-1, 1):
        lower.axhline(sign * limit, color="0.5", ls="--", lw=0.8)
    lower.set_ylabel("error, model - transistors (x) (mV)", fontsize=8)
    lower.set_xlabel("differential input (mV)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def plot_offsets(run, target):
    # read every corner first, so a missing record fails before any drawing
    records = {corner: read_offsets(run, corner) for corner in CORNERS}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    for corner in CORNERS:
        before, after = records[corner]
        say(f"{corner}: {len(before)} comparator offsets")
        axes[0].hist(before, bins=range(-70, 71, 5), histtype="step", color=COLORS[corner], label=corner)
        axes[1].hist(after, bins=[x / 2 for x in range(-14, 15)], histtype="step", color=COLORS[corner])
    axes[0].set_title("at code 64 (untrimmed)", fontsize=9)
    axes[1].set_title("after the trim search", fontsize=9)
    for axis in axes:
        axis.set_xlabel("offset (mV)")
        axis.grid(alpha=0.3)
    axes[1].axvline(-6, color="0.5", ls="--", lw=0.8)
    axes[1].axvline(6, color="0.5", ls="--", lw=0.8)
    axes[0].set_ylabel("comparators")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


MODEL_CORNERS = ("ss_hot", "ss_cold")


def model_folder(run, corner):
    folder = os.path.join(run, "spec", "model", corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{corner}: no model bench run in {run}")
    return folder


def read_loop_gain(run, corner):
    """Frequency, loop gain (dB) and phase (deg) of the amplification-phase loop, from the model bench."""
    import numpy as np
    path = os.path.join(model_folder(run, corner), "loop_gain.txt")
    if not os.path.isfile(path):
        raise PlotError(f"{corner}: no loop gain in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 10:
        raise PlotError(f"{path}: {data.shape} values, four columns of at least 10 rows expected")
    return data[:, 0], data[:, 1], data[:, 3]


def read_draws(run, corner):
    """Each draw's worst DNL (LSB; inf where an end code is missing) and SNDR (dB), from the model bench."""
    path = os.path.join(model_folder(run, corner), "draws.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{corner}: no draws in {path}")
    worst, snd = [], []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            worst.append(float(row["worst_abs_dnl_lsb"]))
            snd.append(float(row["sndr_db"]))
    if len(worst) < 10:
        raise PlotError(f"{path}: {len(worst)} draws")
    return worst, snd


def plot_loop(run, target):
    records = {corner: read_loop_gain(run, corner) for corner in MODEL_CORNERS}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.2, 4.4), sharex=True)
    for corner, (frequency, gain, phase) in records.items():
        say(f"{corner}: {frequency.size} loop gain points")
        upper.semilogx(frequency, gain, color=COLORS[corner], label=corner)
        lower.semilogx(frequency, phase, color=COLORS[corner])
    upper.axhline(0, color="0.5", lw=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title("Loop gain in the amplification phase (extracted OTA and array)", fontsize=9)
    upper.legend(fontsize=7)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def plot_dnl(run, target):
    records = {corner: read_draws(run, corner) for corner in MODEL_CORNERS}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    figure, axis = plt.subplots(figsize=(5.2, 3.0))
    for corner, (worst, _) in records.items():
        worst = np.array(worst)
        finite = worst[np.isfinite(worst)]
        say(f"{corner}: {worst.size} draws, {worst.size - finite.size} with a missing end code")
        axis.hist(finite, bins=np.arange(0, 0.80, 0.02), histtype="step", color=COLORS[corner],
                  label=f"{corner}: {100 * np.mean(worst <= 0.5):.0f} % within 0.5 LSB")
    for limit in (0.5, 0.75):
        axis.axvline(limit, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("worst |DNL| of a draw (LSB)")
    axis.set_ylabel("draws")
    axis.set_title("DNL over 200 capacitor draws (model)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def plot_spectrum(run, target, corner="ss_hot"):
    import numpy as np
    from mbark import sndr

    worst, snd = read_draws(run, corner)
    path = os.path.join(model_folder(run, corner), "sine.txt")
    if not os.path.isfile(path):
        raise PlotError(f"{corner}: no sine codes in {path}")
    rank = 10
    draw = int(np.argsort(snd)[rank - 1]) + 1
    codes = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and int(fields[0]) == draw:
                codes = np.array([int(field) for field in fields[1:]])
    if codes is None:
        raise PlotError(f"{path}: no codes of draw {draw}")
    result = sndr.measure(codes, full_scale=1024)
    power = sndr.spectrum(codes - codes.mean())
    level = 10 * np.log10(np.maximum(power, 1e-20) / (1024 ** 2 / 8))
    bins = np.arange(level.size) / codes.size * 10.0

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    say(f"{corner}: draw {draw}, SNDR {result['sndr_db']:.2f} dB")
    figure, axis = plt.subplots(figsize=(5.2, 3.0))
    axis.plot(bins[1:], level[1:], color=COLORS[corner], lw=0.6)
    axis.set_xlabel("frequency (MHz, at 10 MS/s)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"Spectrum, -1 dBFS near Nyquist, {corner}: SNDR {result['sndr_db']:.1f} dB (model, draw {draw})",
                   fontsize=8)
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m mbark.datasheet_plots RUN_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    run, doc = argv[1], argv[2]
    try:
        for name, draw in (("datasheet_residue.png", plot_residue), ("datasheet_offsets.png", plot_offsets),
                           ("datasheet_loop.png", plot_loop), ("datasheet_dnl.png", plot_dnl),
                           ("datasheet_spectrum.png", plot_spectrum)):
            target = os.path.join(doc, name)
            draw(run, target)
            say(f"wrote {target}, {os.path.getsize(target) // 1024} kB")
    except (PlotError, OSError, ValueError, KeyError) as error:
        say(f"FAILED: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
