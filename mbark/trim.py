# trim: comparator offsets and the trim SAR on the transistor comparators

import os
import re
import subprocess
import sys

import numpy as np

from mbark import command

COMPARATORS = 14
BITS = 7
CODE_NONE = 1 << (BITS - 1)
TAPS = range(3, 30, 2)

# Comparator 8 sits on the ladder's middle taps, where the tap impedance is highest, and goes first
# in the deck: a deck of it alone then draws the same mismatch as the deck of all fourteen.
ORDER = (8, 1, 2, 3, 4, 5, 6, 7, 9, 10, 11, 12, 13, 14)
MODE_COMPARATORS = 1

# search windows and resolutions, volts of differential input about the tap difference at the pins
WINDOW_BEFORE = 0.096
RESOLUTION_BEFORE = 0.003
WINDOW_AFTER = 0.005
RESOLUTION_AFTER = 0.001
WINDOW_MODE = 0.002
RESOLUTION_MODE = 0.00025
WIDEN = 4.0
WIDENINGS = 2

# search window and resolution of the bench current between the x nodes, amperes
WINDOW_NULL = 1e-6
RESOLUTION_NULL = 0.02e-6

# Every evaluation is its own transient from the reset state's operating point, so no reset
# phase is simulated: at ss_cold the gate samplers take about 40 ns to settle after a decision.
CLOCK_EDGE = 0.1e-9
FIRST_CHECK = 0.6e-9
CHECK_STEP = 0.2e-9
STOP_LONGEST = 6e-9
STEP_MAX = 20e-12

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_().]*)\s*=\s*(\S+)")
TROUBLE = re.compile(r"\berror\b|too small|aborted|failed", re.IGNORECASE)


class TrimError(RuntimeError):
    """A simulation or a search that cannot give a figure."""


def say(*words):
    print(*words, file=sys.stderr, flush=True)


def tap(index):
    return f"t{index}"


def comparator_taps(k):
    """refp and refn tap numbers of comparator k (1..14)."""
    return 2 * k + 1, 31 - 2 * k


def listing(numbers, values, scale=1e3, digits=2):
    """'k: value' for each comparator, in comparator order."""
    pairs = sorted(zip(numbers, values))
    return " ".join(f"{k}:{scale * v:.{digits}f}" for k, v in pairs)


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
    """Decisions of comparators 1..count (True = q high) and which of them had not resolved.

    Reads 'qI', 'qbI', 'apI' and 'anI' lines: the SR latch outputs and the latch nodes ahead of it.
    A comparator has decided when one latch node is low, the other high, and its SR latch agrees;
    until then the SR latch still shows its preset state.
    """
    names = [f"{node}{i}" for node in ("q", "qb", "ap", "an") for i in range(1, count + 1)]
    values = parse_values(lines, names)
    q, qb, ap, an = (np.array([values[f"{node}{i}"] for i in range(1, count + 1)]) for node in ("q", "qb", "ap", "an"))
    every = np.stack([q, qb, ap, an])
    outside = np.any((every < -0.2 * vdd) | (every > 1.2 * vdd), axis=0)
    if np.any(outside):
        raise TrimError(f"outputs outside the supply for comparators {[int(i) + 1 for i in np.flatnonzero(outside)]}")
    resolved = (np.minimum(ap, an) < 0.2 * vdd) & (np.maximum(ap, an) > 0.8 * vdd)
    settled = np.abs(q - qb) > 0.6 * vdd
    ones = q > qb
    return ones, ~(resolved & settled & (ones == (ap < an)))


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
    """Trip point of each comparator, as the level where decide() turns from 0 to 1.

    decide(levels) takes one level a comparator and returns its decisions (True = 1).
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
            say(f"search: widening the window for comparators {[int(i) + 1 for i in np.flatnonzero(active)]}")
            half = np.where(active, half * widen, half)
    raise TrimError(f"search cannot bracket comparators {[int(i) + 1 for i in np.flatnonzero(active)]}")


def sar(decide_code, count, bits=BITS):
    """Codes left by a SAR from code 0, MSB first, one decision a bit: a bit is kept when the decision is 1."""
    codes = np.zeros(count, dtype=int)
    for bit in reversed(range(bits)):
        trial = codes | (1 << bit)
        ones = np.asarray(decide_code(trial), dtype=bool)
        codes = np.where(ones, trial, codes)
    return codes


def mean_step(before, after, codes, least=3):
    """Mean trim step from the offsets before (the middle code) and after the SAR; None with too few codes away from it."""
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

    def cpu_seconds(self):
        """CPU time that the simulator has used so far."""
        with open(f"/proc/{self.process.pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()


def write_spiceinit(folder):
    """ngspice's start-up file in folder: one thread, and the kit's compiled device models."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{model}.osdi" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Bench:
    """Comparators on one ladder, each with its own DC input sources, trim bits and null current.

    numbers lists the comparators (1..14) in deck order. The null current is a bench source from
    each comparator's x node p to its x node n. It acts alike in conversion and cal modes, so it
    carries the cal-mode trip over into conversion mode.
    """

    def __init__(self, folder, header, netlist, vdd, vcm, numbers, name="trim"):
        self.folder = folder
        self.vdd = vdd
        self.vcm = vcm
        self.numbers = list(numbers)
        self.taps = [comparator_taps(k) for k in self.numbers]
        self.count = len(self.numbers)
        self.evaluations = 0
        self.deck = os.path.join(folder, f"{name}.sp")
        self.write_spiceinit()
        self.write_deck(header, netlist)
        self.session = Session(self.deck, folder)
        nodes = [f"v(out{i}) v(outb{i}) v(xc{i}.ap) v(xc{i}.an)" for i in range(1, self.count + 1)]
        nodes += [f"v({tap(j)})" for j in sorted({j for pair in self.taps for j in pair})]
        self.saves = "save " + " ".join(nodes) + " v(clk)"
        self.session.run([self.saves])

    def clear(self):
        """Drop the last transient and its pause points; ngspice drops the saved nodes with them."""
        self.session.run(["destroy all", "delete all", self.saves])

    def write_spiceinit(self):
        write_spiceinit(self.folder)

    def write_deck(self, header, netlist):
        vdd = self.vdd
        lines = ["* trim bench: comparators on the ladder", f".include {header}", f".include {netlist}", ""]
        lines += ["* shunt every node with 1 Tohm: the tail and stack nodes float in reset, and the",
                  "* operating point at -40 C otherwise fails", ".option rshunt=1e12", ""]
        lines += ["* supply, references, a clock that rises at the start", f"vdd vdda 0 {vdd}", "rdd vdda vdd 0.5",
                  "vrp vrpa 0 0.8", "rrp vrpa vrefp 25", "vrn vrna 0 0.4", "rrn vrna vrefn 25",
                  f"vclk clka 0 pwl(0 0 {CLOCK_EDGE} {vdd})", "rclk clka clk 50",
                  "vcal cala 0 0", "rcal cala cal 1k", ""]
        lines += ["* ladder", "xladder vrefp vrefn " + " ".join(tap(j) for j in TAPS) + " 0 ladder", ""]
        for i, (k, (refp, refn)) in enumerate(zip(self.numbers, self.taps), start=1):
            lines.append(f"* comparator {k}")
            lines += [f"vip{i} ip{i}a 0 {self.vcm}", f"rip{i} ip{i}a inp{i} 50",
                      f"vin{i} in{i}a 0 {self.vcm}", f"rin{i} in{i}a inn{i} 50"]
            for bit in range(BITS):
                level = vdd if (CODE_NONE >> bit) & 1 else 0
                lines += [f"vt{i}_{bit} t{i}_{bit}a 0 {level}", f"rt{i}_{bit} t{i}_{bit}a t{i}_{bit} 1k"]
            bits = " ".join(f"t{i}_{bit}" for bit in range(BITS))
            lines.append(f"xc{i} inp{i} inn{i} {tap(refp)} {tap(refn)} clk cal {bits} out{i} outb{i} vdd 0 comparator")
            lines.append(f"inull{i} xc{i}.xp xc{i}.xn dc 0")
            lines.append(f".ic v(out{i})=0 v(outb{i})={vdd}")
            # start Newton from the reset state at code 64, or the operating point takes 150 gmin steps
            nodes = {"xp": vdd, "xn": vdd, "ap": vdd, "an": vdd, "ckb": vdd, "ckd": 0, "calb": vdd, "sq": 0, "sb": 0,
                     "u4": vdd, "w4": 0, "u5": vdd, "w5": 0, "u6": 0, "w6": vdd}
            lines.append(".nodeset " + " ".join(f"v(xc{i}.{node})={level}" for node, level in nodes.items()))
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

    def set_null(self, currents):
        self.session.run([f"alter inull{i} dc = {current:.6g}" for i, current in enumerate(currents, start=1)])

    def transient(self):
        """Decisions of one transient from the reset state, read as soon as every comparator has decided.

        The transient pauses at each check time and goes on only while some comparator has not
        decided; None when it stops on a timestep failure.
        """
        names = [(f"{node}{i}", f"{probe}") for i in range(1, self.count + 1)
                 for node, probe in (("q", f"out{i}"), ("qb", f"outb{i}"), ("ap", f"xc{i}.ap"), ("an", f"xc{i}.an"))]
        # A few evaluations stop on "timestep too small" where a neighbouring input would not; the
        # same evaluation with a smaller maximum step goes through.
        for step in (STEP_MAX, STEP_MAX / 2, STEP_MAX / 4):
            check = FIRST_CHECK
            start = [f"stop when time = {check:.6g}", f"tran {step:.6g} {STOP_LONGEST:.6g} 0 {step:.6g}"]
            try:
                while True:
                    # read a picosecond before the pause: the last time point can fall short of it
                    measures = [f"meas tran {name} find v({probe}) at={check - 1e-12:.6g}" for name, probe in names]
                    ones, undecided = decisions(self.session.run(start + measures), self.count, self.vdd)
                    if not np.any(undecided):
                        self.clear()
                        return ones
                    if check >= STOP_LONGEST:
                        raise TrimError(f"comparators {[self.numbers[i] for i in np.flatnonzero(undecided)]} "
                                        f"undecided after {1e9 * check:.1f} ns")
                    check = min(check + CHECK_STEP, STOP_LONGEST)
                    start = [f"stop when time = {check:.6g}", "resume"]
            except TrimError as exc:
                self.clear()
                if "too small" not in str(exc):
                    raise
                say(f"evaluate: timestep too small with a {1e12 * step:.0f} ps maximum step, again with half")
        raise TrimError("evaluate: timestep too small at every maximum step")

    def evaluate(self):
        """One evaluation from the reset state: the decisions (True = q high)."""
        self.evaluations += 1
        return self.transient()

    def decision_times(self, differences, stop=STOP_LONGEST / 2):
        """Time from the clock's mid-rise to q's mid-rise, a comparator, for inputs that must give q = 1.

        The transient pauses at the evaluations' check times, so it takes their time steps: near the
        trip point a different time grid moves the trip by up to 1 mV at the ends of the trim.
        """
        self.set_inputs(differences)
        data = os.path.join(self.folder, "decision.txt")
        nodes = " ".join(f"v(out{i})" for i in range(1, self.count + 1))
        check = FIRST_CHECK
        commands = [f"stop when time = {check:.6g}", f"tran {STEP_MAX:.6g} {STOP_LONGEST:.6g} 0 {STEP_MAX:.6g}"]
        while check < stop:
            check = min(check + CHECK_STEP, stop)
            commands += [f"stop when time = {check:.6g}", "resume"]
        self.session.run(commands + [f"wrdata {data} v(clk) {nodes}"])
        self.clear()
        table = np.loadtxt(data, ndmin=2)
        if table.shape[1] != 2 * (self.count + 1):
            raise TrimError("decision waveforms garbled")
        time = table[:, 0]
        clock = crossing(time, table[:, 1], self.vdd / 2)
        times = []
        for i in range(1, self.count + 1):
            output = table[:, 2 * i + 1]
            if output[-1] < self.vdd / 2:
                raise TrimError(f"comparator {self.numbers[i - 1]} did not decide 1 within {stop * 1e9:.1f} ns")
            times.append(crossing(time, output, self.vdd / 2) - clock)
        return np.array(times)

    def decide_inputs(self, differences):
        self.set_inputs(differences)
        return self.evaluate()

    def decide_codes(self, codes):
        self.set_codes(codes)
        return self.evaluate()

    def decide_null(self, currents):
        self.set_null(currents)
        return self.evaluate()

    def close(self):
        self.session.close()


def settings():
    """Run folder, header, netlist, vdd and vcm from signoff's environment."""
    folder, header, netlist = command.files(TrimError)
    return folder, header, netlist, command.number("SIGNOFF_VDD", TrimError), command.number("SIGNOFF_VCM", TrimError)


def trim_all(bench):
    """Offsets before and after the SAR, and the codes, of every comparator on the bench."""
    numbers = bench.numbers
    taps = bench.tap_differences()
    say("trim: tap differences at the pins (mV): " + listing(numbers, taps))

    # find the offsets at the middle code in conversion mode
    bench.set_cal(False)
    bench.set_codes([CODE_NONE] * bench.count)
    before = bisect(bench.decide_inputs, taps, WINDOW_BEFORE, RESOLUTION_BEFORE) - taps
    say(f"trim: offsets at code {CODE_NONE} (mV): " + listing(numbers, before))

    # run the calibration SAR with the inputs tied to the taps
    bench.set_inputs(taps)
    bench.set_cal(True)
    codes = sar(bench.decide_codes, bench.count)
    say("trim: codes " + listing(numbers, codes, scale=1, digits=0))

    # find the offsets at the SAR's codes in conversion mode
    bench.set_cal(False)
    bench.set_codes(codes)
    after = bisect(bench.decide_inputs, taps, WINDOW_AFTER, RESOLUTION_AFTER) - taps
    say("trim: offsets after the SAR (mV): " + listing(numbers, after))
    return before, after, codes


def mode_difference(bench, codes):
    """Conversion-mode trip less cal-mode trip, at the given codes, of every comparator on the bench.

    The codes come from the SAR among all fourteen. The bench draws the same mismatch, so the SAR's
    last kept trial (the code itself) must decide 1 again; if it does not, the SAR is run here.
    """
    numbers = bench.numbers
    taps = bench.tap_differences()
    bench.set_inputs(taps)
    bench.set_cal(True)
    if not np.all(bench.decide_codes(codes) | (np.asarray(codes) == 0)):
        say("mode: the codes of the fourteen do not hold here; running the SAR again")
        codes = sar(bench.decide_codes, bench.count)

    # null the cal-mode trip with the bench current
    bench.set_codes(codes)
    nulls = bisect(bench.decide_null, np.zeros(bench.count), WINDOW_NULL, RESOLUTION_NULL)
    say("mode: codes " + listing(numbers, codes, scale=1, digits=0) + ", null currents (uA) " + listing(numbers, nulls, 1e6, 3))

    # find the conversion-mode trip with that current
    bench.set_cal(False)
    bench.set_null(nulls)
    modes = bisect(bench.decide_inputs, taps, WINDOW_MODE, RESOLUTION_MODE) - taps
    say("mode: conversion less cal-mode trip (mV): " + listing(numbers, modes))
    return modes


def measure():
    folder, header, netlist, vdd, vcm = settings()
    say(f"trim: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}")
    cpu = 0.0
    bench = Bench(folder, header, netlist, vdd, vcm, ORDER)
    try:
        before, after, codes = trim_all(bench)
        evaluations = bench.evaluations
        cpu += bench.session.cpu_seconds()
    finally:
        bench.close()

    say(f"mode: comparators {list(ORDER[:MODE_COMPARATORS])} alone on the ladder")
    bench = Bench(folder, header, netlist, vdd, vcm, ORDER[:MODE_COMPARATORS], name="trim_mode")
    try:
        modes = mode_difference(bench, codes[:MODE_COMPARATORS])
        cpu += bench.session.cpu_seconds()
    finally:
        bench.close()
    say(f"trim: {evaluations} evaluations of the fourteen, {cpu:.1f} s of simulator CPU")

    print(f"offset_before_mv = {1e3 * worst(before):.3f}")
    print(f"offset_after_mv = {1e3 * worst(after):.3f}")
    print(f"mode_difference_mv = {1e3 * float(modes[np.argmax(np.abs(modes))]):.3f}")
    step = mean_step(before, after, codes)
    if step is not None:
        print(f"trim_step_mv = {1e3 * step:.3f}")
    print(f"codes_min = {int(codes.min())}")
    print(f"codes_max = {int(codes.max())}")


def main():
    try:
        if sys.argv[1:]:
            raise TrimError(f"unknown arguments {sys.argv[1:]}")
        measure()
    except (TrimError, OSError) as exc:
        say(f"trim: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
