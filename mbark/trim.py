# trim: comparator offset search and trim SAR on the transistor comparators

import os
import re
import subprocess
import sys

import numpy as np

COMPARATORS = 14
BITS = 6
CODE_NONE = 1 << (BITS - 1)
TAPS = range(3, 30, 2)

# search windows, volts of differential input about the tap difference at the pins
WINDOW_BEFORE = 0.064
WINDOW_AFTER = 0.008
RESOLUTION_BEFORE = 0.0005
RESOLUTION_AFTER = 0.00025
WIDEN = 4.0
WIDENINGS = 2

# 10 MHz clock with 100 ps edges; a transient runs the first 2.5 ns of one evaluation phase
CLOCK_DELAY = 0.1e-9
CLOCK_EDGE = 0.1e-9
PERIOD = 100e-9
TSTEP = 25e-12
TSTOP = 2.5e-9

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_().]*)\s*=\s*(\S+)")
TROUBLE = re.compile(r"\berror\b|too small|aborted|failed", re.IGNORECASE)


class TrimError(RuntimeError):
    """A simulation or a search that cannot give a figure."""


def say(*words):
    print(*words, file=sys.stderr, flush=True)


def numbers(mask):
    """Comparator numbers (from 1) where mask is set."""
    return [int(i) + 1 for i in np.flatnonzero(mask)]


def tap(index):
    return f"t{index}"


def comparator_taps(k):
    """refp and refn tap numbers of comparator k (1..14)."""
    return 2 * k + 1, 31 - 2 * k


def parse_values(lines, names):
    """Return {name: float} for every name, from 'name = number' lines; raise when any is missing or garbled."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError as exc:
                raise TrimError(f"garbled value: {line.strip()}") from exc
            if not np.isfinite(value):
                raise TrimError(f"value not finite: {line.strip()}")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError(f"missing from the simulator's output: {', '.join(missing[:5])}")
    return found


def decisions(lines, count, vdd):
    """Decisions of comparators 1..count from their 'qI = v' and 'qbI = v' lines (True = q high)."""
    names = [f"q{i}" for i in range(1, count + 1)] + [f"qb{i}" for i in range(1, count + 1)]
    values = parse_values(lines, names)
    q = np.array([values[f"q{i}"] for i in range(1, count + 1)])
    qb = np.array([values[f"qb{i}"] for i in range(1, count + 1)])
    outside = (np.minimum(q, qb) < -0.2 * vdd) | (np.maximum(q, qb) > 1.2 * vdd)
    if np.any(outside):
        raise TrimError(f"outputs outside the supply for comparators {numbers(outside)}")
    late = np.abs(q - qb) < 0.6 * vdd
    if np.any(late):
        say(f"evaluate: comparators {numbers(late)} not settled at the end of the run")
    return q > qb


def crossing(time, wave, level):
    """Time of the last upward crossing of level, interpolated."""
    above = wave > level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise TrimError("no rising crossing")
    i = rises[-1]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def worst(offsets):
    """Largest magnitude of the offsets."""
    values = np.asarray(offsets, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise TrimError("no offsets to judge")
    return float(np.max(np.abs(values)))


def bisect(decide, center, window, resolution, widen=WIDEN, widenings=WIDENINGS):
    """Trip point of each comparator, as the input where decide() turns from 0 to 1.

    decide(levels) takes one input level a comparator and returns its decisions (True = 1).
    The search starts at center +- window; a comparator that never turns inside it is
    checked at that end and searched again in a window widened by 'widen', at most
    'widenings' times, before the search gives up.
    """
    center = np.asarray(center, dtype=float)
    count = center.size
    half = np.full(count, float(window))
    trip = np.full(count, np.nan)
    active = np.ones(count, dtype=bool)
    for attempt in range(widenings + 1):
        low = center - half
        high = center + half
        moved_low = np.zeros(count, dtype=bool)
        moved_high = np.zeros(count, dtype=bool)
        steps = int(np.ceil(np.log2(2 * half[active].max() / resolution)))
        for _ in range(steps):
            middle = 0.5 * (low + high)
            levels = np.where(active, middle, np.where(np.isnan(trip), center, trip))
            ones = np.asarray(decide(levels), dtype=bool)
            ones = ones & active
            high = np.where(active & ones, middle, high)
            low = np.where(active & ~ones, middle, low)
            moved_high |= active & ones
            moved_low |= active & ~ones
        # check the window ends that the search never left
        check_low = active & ~moved_low
        check_high = active & ~moved_high
        unbracketed = np.zeros(count, dtype=bool)
        if np.any(check_low | check_high):
            ends = np.where(check_low, center - half, center + half)
            levels = np.where(check_low | check_high, ends, 0.5 * (low + high))
            levels = np.where(active, levels, np.where(np.isnan(trip), center, trip))
            ones = np.asarray(decide(levels), dtype=bool)
            unbracketed = check_low & ones | check_high & ~ones
        done = active & ~unbracketed
        trip = np.where(done, 0.5 * (low + high), trip)
        active = unbracketed
        if not np.any(active):
            return trip
        if attempt < widenings:
            say(f"search: widening the window for comparators {numbers(active)}")
            half = np.where(active, half * widen, half)
    raise TrimError(f"search cannot bracket comparators {numbers(active)}")


def sar(decide_code, count, bits=BITS):
    """Codes left by a SAR from code 0, MSB first: a bit is kept when the decision is 1."""
    codes = np.zeros(count, dtype=int)
    for bit in reversed(range(bits)):
        trial = codes | (1 << bit)
        ones = np.asarray(decide_code(trial), dtype=bool)
        codes = np.where(ones, trial, codes)
    return codes


def mean_step(before, after, codes, least=3):
    """Mean trim step from the offsets before (code 32) and after the SAR; None with too few codes away from 32."""
    moved = np.abs(np.asarray(codes) - CODE_NONE) >= least
    if not np.any(moved):
        return None
    steps = (np.asarray(after)[moved] - np.asarray(before)[moved]) / (np.asarray(codes)[moved] - CODE_NONE)
    return float(np.mean(steps))


class Session:
    """An ngspice process in pipe mode, one command batch at a time."""

    def __init__(self, deck, folder):
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.count = 0
        self.run([])

    def run(self, commands):
        self.count += 1
        marker = f"batch_end_{self.count}"
        self.process.stdin.write("\n".join(list(commands) + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise TrimError("ngspice ended early: " + " | ".join(lines[-5:]))
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        trouble = [line for line in lines if TROUBLE.search(line) and "->" not in line]
        if trouble:
            raise TrimError("ngspice: " + " | ".join(trouble[:5]))
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()


class Bench:
    """Comparators on one ladder, each with its own DC input sources and trim bits."""

    def __init__(self, folder, header, netlist, vdd, vcm, taps, name="trim"):
        self.folder = folder
        self.vdd = vdd
        self.vcm = vcm
        self.taps = list(taps)
        self.count = len(self.taps)
        self.deck = os.path.join(folder, f"{name}.sp")
        self.write_spiceinit()
        self.write_deck(header, netlist)
        self.session = Session(self.deck, folder)
        nodes = [f"v(q{i}) v(qb{i})" for i in range(1, self.count + 1)]
        nodes += [f"v({tap(j)})" for j in sorted({j for pair in self.taps for j in pair})]
        self.session.run(["save " + " ".join(nodes) + " v(clk)"])

    def write_spiceinit(self):
        osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {osdi}/{model}.osdi" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def write_deck(self, header, netlist):
        vdd = self.vdd
        lines = ["* trim bench: comparators on the ladder", f".include {header}", f".include {netlist}", ""]
        lines += ["* shunt every node with 1 Tohm: the tail and stack nodes float in reset, and the",
                  "* operating point at -40 C otherwise fails", ".option rshunt=1e12", ""]
        lines += ["* supply, references, clock", f"vdd vdda 0 {vdd}", "rdd vdda vdd 0.5",
                  "vrp vrpa 0 0.8", "rrp vrpa vrefp 25", "vrn vrna 0 0.4", "rrn vrna vrefn 25",
                  f"vclk clka 0 pulse(0 {vdd} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE} {PERIOD})",
                  "rclk clka clk 50", "vcal cala 0 0", "rcal cala cal 1k", ""]
        lines += ["* ladder", "xladder vrefp vrefn " + " ".join(tap(j) for j in TAPS) + " 0 ladder", ""]
        for i, (refp, refn) in enumerate(self.taps, start=1):
            lines.append(f"* comparator {i}")
            lines += [f"vip{i} ip{i}a 0 {self.vcm}", f"rip{i} ip{i}a inp{i} 50",
                      f"vin{i} in{i}a 0 {self.vcm}", f"rin{i} in{i}a inn{i} 50"]
            for bit in range(BITS):
                level = vdd if (CODE_NONE >> bit) & 1 else 0
                lines += [f"vt{i}_{bit} t{i}_{bit}a 0 {level}", f"rt{i}_{bit} t{i}_{bit}a t{i}_{bit} 1k"]
            bits = " ".join(f"t{i}_{bit}" for bit in range(BITS))
            lines.append(f"xc{i} inp{i} inn{i} {tap(refp)} {tap(refn)} clk cal {bits} q{i} qb{i} vdd 0 comparator")
            lines.append(f".ic v(q{i})=0 v(qb{i})={vdd}")
        lines += [".end"]
        with open(self.deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def tap_differences(self):
        """refp - refn at each comparator's pins, from the operating point in conversion mode."""
        names = sorted({f"v({tap(j)})" for pair in self.taps for j in pair})
        values = parse_values(self.session.run(["op"] + [f"print {name}" for name in names]), names)
        self.session.run(["destroy all"])
        return np.array([values[f"v({tap(p)})"] - values[f"v({tap(n)})"] for p, n in self.taps])

    def set_inputs(self, differences):
        commands = []
        for i, difference in enumerate(differences, start=1):
            commands.append(f"alter vip{i} dc = {self.vcm + difference / 2:.9g}")
            commands.append(f"alter vin{i} dc = {self.vcm - difference / 2:.9g}")
        self.session.run(commands)

    def set_codes(self, codes):
        commands = []
        for i, code in enumerate(codes, start=1):
            for bit in range(BITS):
                level = self.vdd if (int(code) >> bit) & 1 else 0.0
                commands.append(f"alter vt{i}_{bit} dc = {level}")
        self.session.run(commands)

    def set_cal(self, on):
        self.session.run([f"alter vcal dc = {self.vdd if on else 0.0}"])

    def evaluate(self, stop=TSTOP):
        """One evaluation from the reset state: the decisions (True = q high)."""
        names = [f"q{i}" for i in range(1, self.count + 1)] + [f"qb{i}" for i in range(1, self.count + 1)]
        commands = [f"tran {TSTEP} {stop}"] + [f"meas tran {name} find v({name}) at={stop}" for name in names]
        lines = self.session.run(commands)
        self.session.run(["destroy all"])
        return decisions(lines, self.count, self.vdd)

    def decision_times(self, differences, stop=4e-9):
        """Time from the clock's mid-rise to q's mid-rise, a comparator, for inputs that must give q = 1."""
        self.set_inputs(differences)
        data = os.path.join(self.folder, "decision.txt")
        nodes = " ".join(f"v(q{i})" for i in range(1, self.count + 1))
        self.session.run([f"tran {TSTEP} {stop}", f"wrdata {data} v(clk) {nodes}", "destroy all"])
        table = np.loadtxt(data, ndmin=2)
        if table.shape[1] != 2 * (self.count + 1):
            raise TrimError("decision waveforms garbled")
        time = table[:, 0]
        clock = crossing(time, table[:, 1], self.vdd / 2)
        times = []
        for i in range(1, self.count + 1):
            output = table[:, 2 * i + 1]
            if output[-1] < self.vdd / 2:
                raise TrimError(f"comparator {i} did not decide 1 within {stop * 1e9:.1f} ns")
            times.append(crossing(time, output, self.vdd / 2) - clock)
        return np.array(times)

    def supply_power(self, periods=2):
        """Mean power from vdd over the last of 'periods' clock periods."""
        stop = periods * PERIOD
        self.session.run(["save i(vdd)"])
        lines = self.session.run([f"tran {PERIOD / 200} {stop}",
                                  f"meas tran supply avg i(vdd) from={stop - PERIOD} to={stop}", "destroy all"])
        return -parse_values(lines, ["supply"])["supply"] * self.vdd

    def decide_inputs(self, differences):
        self.set_inputs(differences)
        return self.evaluate()

    def decide_codes(self, codes):
        self.set_codes(codes)
        return self.evaluate()

    def close(self):
        self.session.close()


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def settings():
    """Run folder, header, netlist, vdd and vcm from signoff's environment."""
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise TrimError(f"{path} is missing")
    return folder, header, netlist, float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VCM"))


def measure():
    folder, header, netlist, vdd, vcm = settings()
    taps = [comparator_taps(k) for k in range(1, COMPARATORS + 1)]
    bench = Bench(folder, header, netlist, vdd, vcm, taps)
    try:
        say(f"trim: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}")
        taps_measured = bench.tap_differences()
        say("trim: tap differences at the pins (mV): " + " ".join(f"{1e3 * v:.2f}" for v in taps_measured))

        # find the offsets at code 32 in conversion mode
        bench.set_cal(False)
        bench.set_codes([CODE_NONE] * COMPARATORS)
        trips = bisect(bench.decide_inputs, taps_measured, WINDOW_BEFORE, RESOLUTION_BEFORE)
        before = trips - taps_measured
        say("trim: offsets at code 32 (mV): " + " ".join(f"{1e3 * v:.2f}" for v in before))

        # run the calibration SAR with the inputs tied to the taps
        bench.set_inputs(taps_measured)
        bench.set_cal(True)
        codes = sar(bench.decide_codes, COMPARATORS)
        bench.set_cal(False)
        say("trim: codes " + " ".join(str(c) for c in codes))

        # find the offsets at the SAR's codes in conversion mode
        bench.set_codes(codes)
        trips = bisect(bench.decide_inputs, taps_measured, WINDOW_AFTER, RESOLUTION_AFTER)
        after = trips - taps_measured
        say("trim: offsets after the SAR (mV): " + " ".join(f"{1e3 * v:.2f}" for v in after))
    finally:
        bench.close()

    print(f"offset_before_mv = {1e3 * worst(before):.3f}")
    print(f"offset_after_mv = {1e3 * worst(after):.3f}")
    step = mean_step(before, after, codes)
    if step is not None:
        print(f"trim_step_mv = {1e3 * step:.3f}")
    print(f"codes_min = {int(codes.min())}")
    print(f"codes_max = {int(codes.max())}")


SWEEP_CODES = (0, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63)


def sweep(k=8):
    """Trim curve of comparator k's taps: one copy a code, offsets, step, range, decision time and power."""
    folder, header, netlist, vdd, vcm = settings()
    codes = np.array(SWEEP_CODES)
    bench = Bench(folder, header, netlist, vdd, vcm, [comparator_taps(k)] * codes.size, name="sweep")
    try:
        taps_measured = bench.tap_differences()
        bench.set_codes(codes)
        offsets = bisect(bench.decide_inputs, taps_measured, 0.25, 0.0002) - taps_measured
        for code, offset in zip(codes, offsets):
            say(f"sweep: code {code:2d}  offset {1e3 * offset:8.2f} mV")
        delays = bench.decision_times(offsets + taps_measured + 0.001)
        say("sweep: decision at +1 mV (ns): " + " ".join(f"{1e9 * delay:.3f}" for delay in delays))
    finally:
        bench.close()
    middle = list(codes).index(CODE_NONE)
    steps = np.diff(offsets) / np.diff(codes)
    print(f"trim_range_low_mv = {1e3 * (offsets[middle] - offsets[0]):.2f}")
    print(f"trim_range_high_mv = {1e3 * (offsets[-1] - offsets[middle]):.2f}")
    print(f"trim_step_mean_mv = {1e3 * (offsets[-1] - offsets[0]) / (codes[-1] - codes[0]):.3f}")
    print(f"trim_step_max_mv = {1e3 * steps.max():.3f}")
    print(f"decision_full_trim_ns = {1e9 * max(delays[0], delays[-1]):.3f}")

    taps = [comparator_taps(j) for j in range(1, COMPARATORS + 1)]
    bench = Bench(folder, header, netlist, vdd, vcm, taps, name="power")
    try:
        bench.set_inputs(bench.tap_differences() + 0.001)
        print(f"power_14_uw = {1e6 * bench.supply_power():.2f}")
    finally:
        bench.close()


def main():
    try:
        if sys.argv[1:] == ["sweep"]:
            sweep()
        elif sys.argv[1:]:
            raise TrimError(f"unknown arguments {sys.argv[1:]}; the only one is 'sweep'")
        else:
            measure()
    except (TrimError, OSError) as exc:
        say(f"trim: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
