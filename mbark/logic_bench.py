# logic_bench: Icarus benches of the stage logic

import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/mcs_decoder.sv", "rtl/cal_engine.sv", "rtl/stage_logic.sv")
MODEL = ("model/mbark_stage_model.sv",)


@dataclass(frozen=True)
class Bench:
    source: str
    top: str
    figure: str
    models: tuple = ()


BENCHES = {
    "logic": Bench("benches/logic/logic_tb.sv", "logic_tb", "failures", MODEL),
    "reset": Bench("benches/logic/reset_tb.sv", "reset_tb", "unknown_outputs"),
}

PROGRESS = re.compile(r"^progress: .+$")
CHECK = re.compile(r"^check (.+?): (pass|FAIL)\b.*$")
TIMEOUT = re.compile(r"^timeout: .*$")
RESULT = re.compile(r"^([a-z_]+) = (\d+)$")


class BenchError(RuntimeError):
    """A bench that cannot give its figure."""


def say(*words):
    print(*words, file=sys.stderr, flush=True)


def compile_bench(sources, top, binary):
    """Compile with Icarus; any error, or a construct that Icarus says it does not support, fails."""
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top] + [str(source) for source in sources]
    say(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    for line in result.stderr.splitlines():
        say(f"iverilog: {line}")
    if result.returncode != 0:
        raise BenchError(f"iverilog failed ({result.returncode})")
    if "sorry:" in result.stderr:
        raise BenchError("iverilog does not support a construct of the bench or the RTL")
    if not binary.exists():
        raise BenchError("iverilog wrote no simulation")


class Transcript:
    """Reads a bench's output line by line and keeps its checks and results."""

    def __init__(self, figure):
        self.figure = figure
        self.checks = []
        self.results = {}

    def read(self, line):
        if self.results and not RESULT.match(line):
            raise BenchError(f"unparsed line after the results: {line!r}")
        if PROGRESS.match(line):
            return
        if TIMEOUT.match(line):
            raise BenchError(f"bench timed out: {line!r}")
        match = CHECK.match(line)
        if match:
            self.checks.append((match.group(1), match.group(2) == "pass"))
            return
        match = RESULT.match(line)
        if match:
            name, value = match.group(1), int(match.group(2))
            if name not in ("checks", self.figure) or name in self.results:
                raise BenchError(f"unexpected result: {line!r}")
            self.results[name] = value
            return
        raise BenchError(f"unparsed line: {line!r}")

    def value(self):
        """The figure, once the results agree with the checks that were printed."""
        for name in ("checks", self.figure):
            if name not in self.results:
                raise BenchError(f"no result line '{name} = N'")
        failed = sum(1 for _, passed in self.checks if not passed)
        if not self.checks or self.results["checks"] != len(self.checks):
            raise BenchError(f"{len(self.checks)} checks printed, {self.results['checks']} counted")
        value = self.results[self.figure]
        if self.figure == "failures" and value != failed:
            raise BenchError(f"{failed} checks failed, {value} counted")
        if (value == 0) != (failed == 0):
            raise BenchError(f"{self.figure} = {value} with {failed} failed checks")
        return value


def simulate(binary, figure, label):
    """Run the compiled bench, stream its lines, and return its figure."""
    transcript = Transcript(figure)
    process = subprocess.Popen(["vvp", "-n", str(binary)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    try:
        for raw in process.stdout:
            line = raw.rstrip("\n")
            say(f"{label}: {line}")
            transcript.read(line)
    finally:
        process.stdout.close()
        if process.poll() is None:
            process.kill()
        returncode = process.wait()
    if returncode != 0:
        raise BenchError(f"vvp failed ({returncode})")
    return transcript.value()


def run_bench(sources, top, figure, work, label):
    """Compile and run one bench in work; return its figure."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    binary = work / f"{top}.vvp"
    binary.unlink(missing_ok=True)
    compile_bench(sources, top, binary)
    return simulate(binary, figure, label)


def run(name, root=ROOT, work=None):
    """Run bench name on the RTL under root; return its figure."""
    bench = BENCHES[name]
    sources = [Path(root) / bench.source] + [Path(root) / path for path in RTL + bench.models]
    for source in sources:
        if not source.exists():
            raise BenchError(f"missing source {source}")
    if work is not None:
        return run_bench(sources, bench.top, bench.figure, work, name)
    with tempfile.TemporaryDirectory(prefix=f"{name}_") as scratch:
        return run_bench(sources, bench.top, bench.figure, scratch, name)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        say(f"usage: python3 -m mbark.logic_bench {{{'|'.join(BENCHES)}}}")
        return 2
    name = argv[1]
    work = os.environ.get("SIGNOFF_DIR")
    try:
        value = run(name, work=work)
    except BenchError as error:
        say(f"{name}: {error}")
        return 1
    print(f"{BENCHES[name].figure} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
