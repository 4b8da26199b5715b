"""SNDR of a coherently sampled sine"""

import math
import sys

import numpy as np

from mbark.dnl import numeric_column, read_column, say
from mbark.residue import MeasurementError

BITS = 10
MIN_SAMPLES = 64
HARMONICS = 9

# A sine off its bin by d puts about d^2 of its power in each next bin and pi^2 d^2 / 3 in all
# others. Holding the next bins within 10 times the mean noise bin keeps the leakage below
# 33 / (N / 2) of the noise, so it moves the SNDR of a 4096-point record by less than 0.07 dB.
LEAKAGE_RATIO = 10


def folded(cycles, samples):
    cycles %= samples
    return min(cycles, samples - cycles)


def coherent_frequency(target, rate, samples):
    """Input frequency near target with an odd number of cycles in the record, none of whose
    harmonics 2..HARMONICS fold onto the bins next to the signal; returns (frequency, cycles)."""
    if samples < MIN_SAMPLES or samples & (samples - 1):
        raise MeasurementError(f"{samples} samples: a power of two of at least {MIN_SAMPLES} is needed")
    if not 0 < target < rate / 2:
        raise MeasurementError(f"target {target:g} Hz is not between 0 and half the rate {rate / 2:g} Hz")

    # try odd counts from the nearest outwards
    nearest = target * samples / rate
    candidates = sorted(range(1, samples // 2, 2), key=lambda cycles: (abs(cycles - nearest), cycles))
    for cycles in candidates:
        neighbours = {cycles - 1, cycles + 1}
        if math.gcd(cycles, samples) == 1 and not any(
                folded(order * cycles, samples) in neighbours for order in range(2, HARMONICS + 1)):
            return cycles * rate / samples, cycles
    raise MeasurementError(f"no coherent frequency near {target:g} Hz in {samples} samples")


def check_record(record):
    record = numeric_column(record, "record", "empty record").astype(float)
    bad = np.flatnonzero(~np.isfinite(record))
    if bad.size:
        raise MeasurementError(f"sample {int(bad[0])} is {record[bad[0]]}")
    samples = record.size
    if samples & (samples - 1):
        raise MeasurementError(f"{samples} samples is not a power of two")
    if samples < MIN_SAMPLES:
        raise MeasurementError(f"{samples} samples, at least {MIN_SAMPLES} needed")
    return record


def spectrum(record):
    """Power of each bin 0..N/2 of the one-sided spectrum, in the record's units squared (rms)."""
    samples = record.size
    power = np.abs(np.fft.rfft(record)) ** 2 / samples ** 2
    power[1:-1] *= 2
    return power


def measure(record, cycles=None, full_scale=None):
    """SNDR and ENOB with the signal in bin cycles (the largest non-DC bin when None). Noise and
    distortion are every other bin but DC. full_scale, peak to peak in the record's units, adds
    the signal level in dBFS."""
    record = check_record(record)
    samples = record.size
    power = spectrum(record)

    # find the signal bin
    largest = int(np.argmax(power[1:])) + 1
    if cycles is None:
        cycles = largest
    if not 0 < cycles < samples // 2:
        raise MeasurementError(f"signal bin {cycles} is outside 1..{samples // 2 - 1}")
    if power[largest] == 0:
        raise MeasurementError("no signal: every non-DC bin is zero")
    if largest != cycles:
        raise MeasurementError(f"signal bin {cycles} is not the largest non-DC bin ({largest})")

    # split signal from noise and distortion
    signal = power[cycles]
    rest = np.ones(power.size, dtype=bool)
    rest[[0, cycles]] = False
    noise = power[rest].sum()
    if noise == 0:
        raise MeasurementError("no noise in any bin: the SNDR is unbounded")

    # check that the sine sits in one bin
    others = rest.copy()
    others[[cycles - 1, cycles + 1]] = False
    floor = power[others].mean()
    beside = max(power[cycles - 1] if cycles > 1 else 0.0, power[cycles + 1])
    if beside > LEAKAGE_RATIO * floor:
        raise MeasurementError(f"a bin next to the signal holds {beside / floor:.3g} times the mean noise bin: "
                               "the sine is not coherent, or a harmonic falls there")

    sndr_db = 10 * math.log10(signal / noise)
    result = dict(sndr_db=sndr_db, enob=(sndr_db - 1.76) / 6.02, signal_bin=cycles, samples=samples,
                  signal_rms=math.sqrt(signal), noise_rms=math.sqrt(noise))
    if full_scale is not None:
        result["signal_dbfs"] = 10 * math.log10(signal / (full_scale ** 2 / 8))
    return result


def main(argv):
    if len(argv) not in (2, 3):
        say("usage: python3 -m mbark.sndr FILE [CYCLES]")
        return 2
    try:
        cycles = int(argv[2]) if len(argv) == 3 else None
    except ValueError:
        say(f"sndr: cycles {argv[2]!r} is not an integer")
        return 1
    try:
        say(f"sndr: reading {argv[1]}")
        record = read_column(argv[1])
        say(f"sndr: {record.size} samples, signal in "
            + (f"bin {cycles}" if cycles is not None else "the largest non-DC bin"))
        result = measure(record, cycles, full_scale=2 ** BITS)
    except (OSError, MeasurementError) as error:
        say(f"sndr: {error}")
        return 1
    for name in ("sndr_db", "enob", "signal_dbfs", "signal_bin", "samples"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
