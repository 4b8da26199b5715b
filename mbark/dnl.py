"""Code-density DNL of a ramp"""

import os
import sys

import numpy as np

from mbark.residue import MeasurementError

BITS = 10
LIMIT = 0.75
STRETCH_LIMIT = 0.5

# At 16 hits a code one hit moves the DNL by 1/16 LSB, an eighth of the stretch limit.
MIN_HITS = 16


def say(*words):
    print(*words, file=sys.stderr, flush=True)


def read_column(path):
    """Values of a one-column text file; blank lines and lines starting with # are passed over."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no file {path}")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 1:
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, one expected")
            try:
                values.append(float(fields[0]))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unparsed value {fields[0]!r}") from None
    if not values:
        raise MeasurementError(f"{path}: no values")
    return np.array(values)


def numeric_column(values, what, empty):
    """One non-empty column of numbers, or a MeasurementError naming 'what'."""
    values = np.asarray(values)
    if values.ndim != 1:
        raise MeasurementError(f"{what} must be one column, got shape {values.shape}")
    if values.size == 0:
        raise MeasurementError(empty)
    if values.dtype.kind not in "iuf":
        raise MeasurementError(f"{what} must be numbers, got {values.dtype}")
    return values


def check_codes(codes, bits=BITS):
    codes = numeric_column(codes, "codes", "no codes")
    if codes.dtype.kind == "f":
        if np.isnan(codes).any():
            raise MeasurementError(f"code {int(np.flatnonzero(np.isnan(codes))[0])} is NaN")
        fractional = np.flatnonzero(~np.isfinite(codes) | (codes != np.round(codes)))
        if fractional.size:
            raise MeasurementError(f"code {int(fractional[0])} is not an integer: {codes[fractional[0]]}")
    top = 2 ** bits - 1
    outside = np.flatnonzero((codes < 0) | (codes > top))
    if outside.size:
        raise MeasurementError(f"code {int(outside[0])} = {codes[outside[0]]} is outside 0..{top}")
    return codes.astype(np.int64)


def density(codes, bits=BITS):
    """DNL in LSB of every code from the histogram of a ramp. The end codes also collect the
    overdrive, so they are kept out of the average and their DNL is NaN."""
    codes = check_codes(codes, bits)
    count = 2 ** bits
    hits = np.bincount(codes, minlength=count)

    # check the ramp
    for end in (0, count - 1):
        if hits[end] == 0:
            raise MeasurementError(f"no hit at end code {end}: the ramp does not cover the range")
    inner = hits[1:-1]
    average = inner.mean()
    if average < MIN_HITS:
        raise MeasurementError(f"{average:.2f} hits a code on average, at least {MIN_HITS} needed: the ramp is too short")

    dnl = np.full(count, np.nan)
    dnl[1:-1] = inner / average - 1
    missing = np.flatnonzero(inner == 0) + 1

    # pick the worst code
    worst_code = int(np.argmax(np.abs(dnl[1:-1]))) + 1
    return dict(
        dnl=dnl,
        hits=hits,
        hits_per_code=float(average),
        worst_code=worst_code,
        worst_dnl_lsb=float(dnl[worst_code]),
        worst_abs_dnl_lsb=float(abs(dnl[worst_code])),
        missing=missing,
        missing_codes=int(missing.size),
    )


def judge(result):
    """Pass flags of one draw at the limit and at the stretch limit; a missing code fails both."""
    worst = result["worst_abs_dnl_lsb"]
    whole = result["missing_codes"] == 0
    return dict(dnl_pass=bool(whole and worst <= LIMIT), dnl05_pass=bool(whole and worst <= STRETCH_LIMIT))


def yields(worst_dnl, missing):
    """Yields in percent over many draws from each draw's worst DNL (either sign) and missing-code flag."""
    worst = np.abs(np.asarray(worst_dnl, dtype=float))
    missing = np.asarray(missing)
    if worst.ndim != 1 or worst.size == 0:
        raise MeasurementError("no draws")
    if missing.shape != worst.shape:
        raise MeasurementError(f"{worst.size} worst values but {missing.size} missing-code flags")
    if np.isnan(worst).any():
        raise MeasurementError(f"worst DNL of draw {int(np.flatnonzero(np.isnan(worst))[0])} is NaN")
    if missing.dtype.kind != "b":
        raise MeasurementError(f"missing-code flags must be booleans, got {missing.dtype}")
    whole = ~missing
    return dict(dnl_yield_pct=100 * float(np.mean(whole & (worst <= LIMIT))),
                dnl05_yield_pct=100 * float(np.mean(whole & (worst <= STRETCH_LIMIT))),
                draws=int(worst.size))


def main(argv):
    if len(argv) != 2:
        say("usage: python3 -m mbark.dnl FILE")
        return 2
    try:
        say(f"dnl: reading {argv[1]}")
        codes = read_column(argv[1])
        say(f"dnl: {codes.size} codes")
        result = density(codes)
        say(f"dnl: {result['hits_per_code']:.1f} hits a code over codes 1..{2 ** BITS - 2}")
        figures = dict(result, **judge(result))
    except (OSError, MeasurementError) as error:
        say(f"dnl: {error}")
        return 1
    if figures["missing_codes"]:
        say(f"dnl: missing codes {' '.join(str(code) for code in figures['missing'][:20])}")
    for name in ("worst_abs_dnl_lsb", "worst_dnl_lsb", "worst_code", "missing_codes", "hits_per_code"):
        print(f"{name} = {figures[name]:.6g}")
    for name in ("dnl_pass", "dnl05_pass"):
        print(f"{name} = {int(figures[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
