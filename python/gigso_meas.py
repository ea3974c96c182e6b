#!/usr/bin/env python3
"""Offset and code figures from GIGSO ngspice logs."""

import argparse
import math
import re
import sys

import numpy as np

import gigso_trim

ARBITERS = 8
WINDOWS = 4
FULL_CODE = (1 << ARBITERS) - 1

OFFSET_NAMES = re.compile(r"^(bisect\d+|w\d+_count\d+|w\d+_seen\d+)$")
CODE_NAMES = re.compile(r"^(skew\d+|code\d+|false_valid)$")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
INTEGER = re.compile(r"^[+-]?\d+$")


class MeasurementError(Exception):
    pass


def read_lines(text, names):
    """Return {name: value text} for the figure lines whose names match."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.match(line)
        if not match or not names.match(match.group(1)):
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise MeasurementError(f"line {number}: {name} appears twice")
        found[name] = (number, value)
    return found


def as_real(found, name):
    if name not in found:
        raise MeasurementError(f"{name} is missing")
    number, value = found[name]
    try:
        result = float(value)
    except ValueError:
        raise MeasurementError(f"line {number}: {name} = {value!r} is not a number") from None
    if not math.isfinite(result):
        raise MeasurementError(f"line {number}: {name} = {value!r} is not finite")
    return result


def as_integer(found, name):
    if name not in found:
        raise MeasurementError(f"{name} is missing")
    number, value = found[name]
    if not INTEGER.match(value):
        raise MeasurementError(f"line {number}: {name} = {value!r} is not an integer")
    return int(value)


def indices(found, pattern):
    return sorted(int(m.group(1)) for m in (re.match(pattern, n) for n in found) if m)


# offsets

def window_counts(found, windows=WINDOWS):
    """Running counts per window and arbiter, each with both 1-to-0 events seen."""
    counts = np.zeros((windows, ARBITERS))
    for window in range(windows):
        if not any(f"w{window}_{kind}{k}" in found for kind in ("count", "seen") for k in range(ARBITERS)):
            raise MeasurementError(f"window {window} is missing")
        for k in range(ARBITERS):
            seen = as_integer(found, f"w{window}_seen{k}")
            if seen not in (0, 1):
                raise MeasurementError(f"w{window}_seen{k} = {seen} is not 0 or 1")
            if seen == 0:
                raise MeasurementError(
                    f"window {window} did not see both 1-to-0 events of arbiter {k}")
            counts[window, k] = as_integer(found, f"w{window}_count{k}")
    return counts


def check_names(found, windows):
    """Every line must belong to the expected windows and arbiters."""
    for name in found:
        match = re.match(r"^(?:bisect(\d+)|w(\d+)_(?:count|seen)(\d+))$", name)
        arbiter = int(match.group(1) if match.group(1) is not None else match.group(3))
        window = int(match.group(2)) if match.group(2) is not None else 0
        if arbiter >= ARBITERS or window >= windows:
            raise MeasurementError(f"{name} is outside {windows} windows of {ARBITERS} arbiters")


def count_offsets(text, windows):
    """Offsets from the cycle counts alone (ps), for a log with no bisection."""
    found = read_lines(text, OFFSET_NAMES)
    check_names(found, windows)
    return reference_average(window_counts(found, windows))


def reference_average(counts):
    """Even windows count against REF1 and odd ones against REF2; the trim procedure averages them."""
    return gigso_trim.offsets_from_counts(counts[0::2], counts[1::2])


def offsets(text, windows=WINDOWS):
    found = read_lines(text, OFFSET_NAMES)
    check_names(found, windows)
    bisect = np.array([as_real(found, f"bisect{k}") for k in range(ARBITERS)])
    counts = window_counts(found, windows)

    count_ps = reference_average(counts)
    difference = count_ps - bisect

    figures = []
    for k in range(ARBITERS):
        figures.append((f"count{k}_ps", count_ps[k]))
        figures.append((f"diff{k}_ps", difference[k]))
    figures.append(("cal_error_max_ps", np.abs(difference).max()))
    return figures + step_figures(bisect)


def step_figures(bisect):
    steps = np.diff(bisect)
    return [("step_min_ps", steps.min()), ("step_max_ps", steps.max())]


def bisection_steps(text):
    """Steps between the bisection offsets alone, for a run whose windows gave no counts."""
    found = read_lines(text, OFFSET_NAMES)
    check_names(found, WINDOWS)
    return step_figures([as_real(found, f"bisect{k}") for k in range(ARBITERS)])


# codes

def is_thermometer(code):
    return code & (code + 1) == 0


def codes(text):
    found = read_lines(text, CODE_NAMES)

    skew_indices = indices(found, r"^skew(\d+)$")
    code_indices = indices(found, r"^code(\d+)$")
    if skew_indices != code_indices:
        unpaired = sorted(set(skew_indices) ^ set(code_indices))
        raise MeasurementError(f"events {unpaired} lack a skew or a code")
    if skew_indices != list(range(len(skew_indices))):
        raise MeasurementError(f"event numbers {skew_indices} are not 0 to {len(skew_indices) - 1}")
    if len(skew_indices) < 2:
        raise MeasurementError(f"{len(skew_indices)} events read, at least two are needed")

    skews = [as_real(found, f"skew{j}") for j in skew_indices]
    values = [as_integer(found, f"code{j}") for j in skew_indices]
    for j, code in zip(skew_indices, values):
        if not 0 <= code <= FULL_CODE:
            raise MeasurementError(f"code{j} = {code} is outside 0 to {FULL_CODE}")
    false_valid = as_integer(found, "false_valid")
    if false_valid < 0:
        raise MeasurementError(f"false_valid = {false_valid} is negative")

    # A bubbled code keeps its number of ones as its level.
    ordered = [values[j] for j in sorted(range(len(skews)), key=lambda j: skews[j])]
    levels = [bin(code).count("1") for code in ordered]

    bubbles = sum(not is_thermometer(code) for code in ordered)
    falls = sum(after < before for before, after in zip(levels, levels[1:]))
    ends = int(ordered[0] != 0) + int(ordered[-1] != FULL_CODE)

    return [
        ("code_errors", bubbles + falls + ends + false_valid),
        ("events", len(ordered)),
    ]


# command line

def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {round(float(value), 3) + 0.0:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("offsets", "codes"))
    parser.add_argument("runlog")
    args = parser.parse_args(argv)

    try:
        with open(args.runlog, encoding="utf-8", errors="replace") as log:
            text = log.read()
        figures = offsets(text) if args.kind == "offsets" else codes(text)
    except (OSError, MeasurementError) as error:
        print(f"gigso_meas {args.kind}: {args.runlog}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
