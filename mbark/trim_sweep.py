# trim_sweep: one comparator's offset against its trim code

import csv
import glob
import os
import sys

import numpy as np

from mbark import trim

COMPARATOR = 8
CODES = range(1 << trim.BITS)
WINDOW_FIRST = 0.3
RESOLUTION = 0.0001
TRACK = 0.002

# bounds from the plan's trim sizing, millivolts
RANGE_LEAST = 74.0
STEP_MOST = 3.2
RANGE_CORNERS = ("ss_cold", "ss_hot")
STEP_CORNERS = ("ff_cold",)

DATA = "sweep.csv"


def summary(codes, offsets, reach=RANGE_LEAST):
    """Range below and above the middle code, mean step, largest step, and largest step between codes
    that lie within 'reach' of the middle code, in the offsets' unit."""
    codes = np.asarray(codes)
    offsets = np.asarray(offsets, dtype=float)
    if codes.size < 3 or trim.CODE_NONE not in codes or not np.all(np.isfinite(offsets)):
        raise trim.TrimError("the sweep needs finite offsets around the middle code")
    if np.any(np.diff(codes) != 1) or codes[0] != 0 or codes[-1] != (1 << trim.BITS) - 1:
        raise trim.TrimError("the sweep needs every code once, in order")
    middle = offsets[trim.CODE_NONE]
    steps = np.diff(offsets)
    inside = np.abs(offsets - middle) <= reach
    return {"range_low": middle - offsets[0], "range_high": offsets[-1] - middle,
            "step_mean": (offsets[-1] - offsets[0]) / (codes[-1] - codes[0]),
            "step_max": steps.max(), "step_min": steps.min(),
            "step_max_reach": steps[inside[:-1] & inside[1:]].max()}


def sweep():
    folder, header, netlist, vdd, vcm = trim.settings()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    trim.say(f"sweep: comparator {COMPARATOR}, corner {corner}")
    bench = trim.Bench(folder, header, netlist, vdd, vcm, [COMPARATOR], name="sweep")
    try:
        taps = bench.tap_differences()
        bench.set_cal(False)
        offsets = []
        center, window = taps, WINDOW_FIRST
        for code in CODES:
            bench.set_codes([code])
            trip = trim.bisect(bench.decide_inputs, center, window, RESOLUTION)
            offsets.append(float(trip[0] - taps[0]))
            if code % 16 == 15:
                trim.say(f"sweep: code {code:3d} offset {1e3 * offsets[-1]:8.2f} mV")

            # centre the next search one step on
            step = offsets[-1] - offsets[-2] if len(offsets) > 1 else 0.0
            center, window = trip + step, abs(step) + TRACK

        # decision time at both ends of the trim with 1 mV of overdrive
        times = []
        for code in (0, CODES[-1]):
            bench.set_codes([code])
            times.append(float(bench.decision_times(taps + offsets[code] + 0.001)[0]))
        trim.say(f"sweep: decision at 1 mV, codes 0 and {CODES[-1]} (ns): {1e9 * times[0]:.3f} {1e9 * times[1]:.3f}")
    finally:
        bench.close()

    with open(os.path.join(folder, DATA), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "offset_mv"])
        for code, offset in zip(CODES, offsets):
            writer.writerow([corner, code, f"{1e3 * offset:.4f}"])
    figures = summary(list(CODES), 1e3 * np.array(offsets))
    for name, value in figures.items():
        print(f"{name}_mv = {value:.3f}")
    print(f"decision_full_trim_ns = {1e9 * max(times):.3f}")


def read(folder):
    """{corner: (codes, offsets in mV)} from every sweep table under folder."""
    curves = {}
    for path in sorted(glob.glob(os.path.join(folder, "**", DATA), recursive=True)):
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise trim.TrimError(f"{path} is empty")
        corner = rows[0]["corner"]
        try:
            codes = np.array([int(row["code"]) for row in rows])
            offsets = np.array([float(row["offset_mv"]) for row in rows])
        except (KeyError, ValueError) as exc:
            raise trim.TrimError(f"{path} is garbled") from exc
        curves[corner] = (codes, offsets)
    if not curves:
        raise trim.TrimError(f"no sweep tables under {folder}")
    return curves


def table(curves):
    """Result lines of every corner against the plan's bounds, and whether all bounds hold.

    The step bound is judged between the codes that trim within +-74 mV of code 64: a code beyond
    them serves an untrimmed offset beyond the range that the bounds ask for.
    """
    lines = [f"| corner | range below code 64 (mV) | range above (mV) | mean step (mV) | largest step (mV) "
             f"| largest step within +-{RANGE_LEAST:g} mV (mV) | bound | holds |",
             "|---|---|---|---|---|---|---|---|"]
    holds = True
    for corner in sorted(curves):
        figures = summary(*curves[corner])
        bound, ok = "-", True
        if corner in RANGE_CORNERS:
            bound = f"range >= +-{RANGE_LEAST:g} mV"
            ok = min(figures["range_low"], figures["range_high"]) >= RANGE_LEAST
        elif corner in STEP_CORNERS:
            bound = f"step <= {STEP_MOST:g} mV within +-{RANGE_LEAST:g} mV"
            ok = figures["step_max_reach"] <= STEP_MOST
        holds &= ok
        lines.append(f"| {corner} | {figures['range_low']:.1f} | {figures['range_high']:.1f} | "
                     f"{figures['step_mean']:.2f} | {figures['step_max']:.2f} | {figures['step_max_reach']:.2f} | "
                     f"{bound} | {'yes' if ok else 'no'} |")
    return lines, holds


def draw(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in sorted(curves):
        codes, offsets = curves[corner]
        upper.plot(codes, offsets - offsets[trim.CODE_NONE], label=corner)
        lower.plot(codes[1:], np.diff(offsets), label=corner)
    for level in (-RANGE_LEAST, RANGE_LEAST):
        upper.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(STEP_MOST, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("trip shift from code 64 (mV)")
    lower.set_ylabel("step (mV)")
    lower.set_xlabel("trim code")
    upper.set_title(f"Comparator {COMPARATOR} trim, nominal devices")
    upper.legend(loc="upper left")
    upper.grid(True, linewidth=0.3)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def main():
    try:
        if sys.argv[1:2] == ["table"] and len(sys.argv) == 4:
            curves = read(sys.argv[2])
            lines, holds = table(curves)
            print("\n".join(lines))
            draw(curves, sys.argv[3])
            print(f"sweep: plot in {sys.argv[3]}, {os.path.getsize(sys.argv[3]) // 1024} kB")
            return 0 if holds else 1
        if sys.argv[1:]:
            raise trim.TrimError(f"unknown arguments {sys.argv[1:]}; use none, or 'table FOLDER PNG'")
        sweep()
    except (trim.TrimError, OSError) as exc:
        trim.say(f"sweep: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
