#!/usr/bin/env python3
"""Arbiter offsets and trim codes of a GIGSO die from its tester count files."""

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ARBITERS = 8
MID_CODE = 4
TOP_CODE = 7
CODE_BITS = 3
NOMINAL_PS = -31.5 + 9.0 * np.arange(ARBITERS)
FIRST_MIRRORED = 4
TRIM_STEPS_PS = (-2.37, -2.27, -2.34, -2.37, 2.38, 2.38, 2.37, 2.30)
SAMPLE_STEP_PS = 4.0
SPAN_MIN_PS = 35.0

HEADER_KEYS = ("T_A", "T_B", "M", "Q", "corner", "instance", "sweeps")
COLUMNS = ("arbiter", "refsel", "count", "spacing", "reversed", "overflow")
TARGETS = ("fitted", "nominal")

KEY_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S(?:.*\S)?)$")
INTEGER = re.compile(r"^[+-]?\d+$")


class TrimError(Exception):
    pass


class CountFileError(TrimError):
    pass


class TrimRangeError(TrimError):
    pass


class OrderError(TrimError):
    pass


@dataclass
class CountFile:
    T_A: float
    T_B: float
    M: int
    Q: int
    corner: str
    instance: int
    header: dict
    sweeps: np.ndarray
    line_numbers: list

    @property
    def sample_step_ps(self):
        return self.T_A - self.T_B


# offsets and codes

def count_array(counts, name):
    array = np.asarray(counts, dtype=float)
    if array.ndim == 1:
        array = array.reshape(1, -1)
    if array.ndim != 2 or array.shape[1] != ARBITERS or array.shape[0] == 0:
        raise ValueError(f"{name} must have shape (sweeps, {ARBITERS}) or ({ARBITERS},), not {np.shape(counts)}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def offsets_from_counts(ref1_counts, ref2_counts, sample_step_ps=SAMPLE_STEP_PS):
    """Offsets (ps) of A0..A7 from the counts n_ref - n_k against REF1 and REF2, averaged over sweeps."""
    ref1 = count_array(ref1_counts, "ref1_counts")
    ref2 = count_array(ref2_counts, "ref2_counts")
    return sample_step_ps * (ref1.mean(axis=0) + ref2.mean(axis=0)) / 2


def offset_array(offsets_ps):
    offsets = np.asarray(offsets_ps, dtype=float)
    if offsets.shape != (ARBITERS,) or not np.all(np.isfinite(offsets)):
        raise ValueError(f"expected {ARBITERS} finite offsets, not {offsets_ps!r}")
    return offsets


def grid_fit(offsets_ps):
    """Gain and shift (ps) of the least-squares fit of the nominal grid to the offsets."""
    offsets = offset_array(offsets_ps)
    design = np.column_stack([NOMINAL_PS, np.ones(ARBITERS)])
    (gain, shift), *_ = np.linalg.lstsq(design, offsets, rcond=None)
    return float(gain), float(shift)


def fitted_grid(offsets_ps):
    gain, shift = grid_fit(offsets_ps)
    return gain * NOMINAL_PS + shift


def trim_steps(step_ps):
    """Offset change per code (ps) of A0..A7 from one value or eight.

    A4..A7 are drawn mirrored, with their trim on the STOP side, so a higher code
    raises their offset. One value is the step of A0..A3, and A4..A7 take it with
    the opposite sign. Eight values are taken as given, each with its own sign.
    """
    steps = np.asarray(step_ps, dtype=float)
    if steps.ndim == 0:
        steps = np.where(np.arange(ARBITERS) < FIRST_MIRRORED, 1.0, -1.0) * float(steps)
    if steps.shape != (ARBITERS,):
        raise ValueError(f"give one trim step or {ARBITERS}, not {np.size(step_ps)}")
    if not np.all(np.isfinite(steps)) or np.any(steps == 0):
        raise ValueError("every trim step must be finite and non-zero")
    return steps


def target_grid(offsets_ps, target="fitted"):
    """Offsets the trim aims at (ps)."""
    offsets = offset_array(offsets_ps)
    if target == "fitted":
        return fitted_grid(offsets)
    if target == "nominal":
        return NOMINAL_PS
    raise ValueError(f"target must be one of {', '.join(TARGETS)}, not {target!r}")


def trim_codes(offsets_ps, step_ps=TRIM_STEPS_PS, target="fitted", clamp=False):
    """Trim code per arbiter that moves its offset onto the target grid.

    step_ps is the offset change per code, as read by trim_steps. It is negative
    on A0..A3, where a higher code lowers the offset, and positive on the mirrored
    A4..A7. Raises TrimRangeError when a code falls outside 0 to 7, or with clamp
    limits it to that range, for a bench that measures such a die anyway.
    """
    offsets = offset_array(offsets_ps)
    steps = trim_steps(step_ps)
    goal = target_grid(offsets, target)

    # Python's round sends a correction of exactly half a step to the even
    # side, the same as the trim benches do.
    codes = [MID_CODE + round(float(change)) for change in (goal - offsets) / steps]

    if clamp:
        return [min(TOP_CODE, max(0, code)) for code in codes]
    unreachable = [f"arbiter {k} needs code {code}" for k, code in enumerate(codes) if not 0 <= code <= TOP_CODE]
    if unreachable:
        raise TrimRangeError(f"{' and '.join(unreachable)}, outside 0 to {TOP_CODE} ({target} grid)")
    return codes


def trim_word(codes):
    """TRIM[23:0] with code k in bits 3k+2 to 3k."""
    if len(codes) != ARBITERS or any(not 0 <= int(code) <= TOP_CODE for code in codes):
        raise ValueError(f"expected {ARBITERS} codes from 0 to {TOP_CODE}, not {codes!r}")
    return sum(int(code) << (CODE_BITS * k) for k, code in enumerate(codes))


def check_rising(offsets_ps):
    """Raise OrderError at the first neighbour pair of trimmed offsets that does not rise."""
    offsets = offset_array(offsets_ps)
    for k in range(ARBITERS - 1):
        if offsets[k + 1] <= offsets[k]:
            raise OrderError(f"A{k + 1} at {offsets[k + 1]:.3f} ps is not above A{k} at {offsets[k]:.3f} ps after trim")


# count files

def header_number(header, key, kind, number_of):
    value = header[key]
    if kind is int:
        if not INTEGER.match(value):
            raise CountFileError(f"line {number_of[key]}: {key} = {value!r} is not an integer")
        return int(value)
    try:
        result = float(value)
    except ValueError:
        raise CountFileError(f"line {number_of[key]}: {key} = {value!r} is not a number") from None
    if not math.isfinite(result) or result <= 0:
        raise CountFileError(f"line {number_of[key]}: {key} = {value!r} is not a positive number")
    return result


def sweep_row(fields, number, Q):
    for name, field in zip(COLUMNS, fields):
        if not INTEGER.match(field):
            raise CountFileError(f"line {number}: {name} {field!r} is not an integer")
    row = [int(field) for field in fields]
    arbiter, refsel, count, spacing, reversed_flag, overflow = row
    if not 0 <= arbiter < ARBITERS:
        raise CountFileError(f"line {number}: arbiter {arbiter} is outside 0 to {ARBITERS - 1}")
    if refsel not in (0, 1):
        raise CountFileError(f"line {number}: refsel {refsel} is not 0 or 1")
    for name, value in (("count", count), ("spacing", spacing)):
        if abs(value) > Q:
            raise CountFileError(f"line {number}: {name} {value} is larger than Q = {Q}")
    for name, value in (("reversed", reversed_flag), ("overflow", overflow)):
        if value not in (0, 1):
            raise CountFileError(f"line {number}: {name} {value} is not 0 or 1")
    return row


def parse_count_text(text):
    # A line cut short by a truncated transfer can still hold six numbers, so the
    # final newline and the header's sweep total are both required.
    if not text:
        raise CountFileError("the file is empty")
    if not text.endswith("\n"):
        raise CountFileError("the last line has no newline, the file is truncated")

    header, number_of, rows, line_numbers = {}, {}, [], []
    columns_seen = False
    for number, line in enumerate(text.split("\n")[:-1], start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()

        # header
        if not columns_seen:
            if tuple(fields) == COLUMNS:
                columns_seen = True
                continue
            match = KEY_LINE.match(line)
            if not match:
                raise CountFileError(f"line {number}: {line!r} is neither a key = value line nor the column line")
            key, value = match.groups()
            if key in header:
                raise CountFileError(f"line {number}: {key} is given twice")
            header[key], number_of[key] = value, number
            continue

        # sweeps
        if len(fields) != len(COLUMNS):
            raise CountFileError(f"line {number}: {len(fields)} fields where {len(COLUMNS)} are expected")
        rows.append(fields)
        line_numbers.append(number)

    if not columns_seen:
        raise CountFileError(f"no column line ({' '.join(COLUMNS)})")
    for key in HEADER_KEYS:
        if key not in header:
            raise CountFileError(f"the header has no {key}")

    T_A = header_number(header, "T_A", float, number_of)
    T_B = header_number(header, "T_B", float, number_of)
    M, Q, instance, total = (header_number(header, key, int, number_of) for key in ("M", "Q", "instance", "sweeps"))
    corner = header["corner"]
    if len(corner.split()) != 1:
        raise CountFileError(f"line {number_of['corner']}: corner {corner!r} is not one word")
    if instance < 0:
        raise CountFileError(f"line {number_of['instance']}: instance {instance} is negative")

    # oscillators
    if T_B >= T_A:
        raise CountFileError(f"T_B = {T_B:g} ps is not below T_A = {T_A:g} ps")
    if M < 1 or Q < 2:
        raise CountFileError(f"M = {M} and Q = {Q} must be at least 1 and 2")
    if abs(Q * (T_A - T_B) - T_B) > 1e-6 * T_B:
        raise CountFileError(f"Q = {Q} is not T_B / (T_A - T_B) = {T_B / (T_A - T_B):g}")
    if math.gcd(M, Q) != 1:
        raise CountFileError(f"M = {M} shares a factor with Q = {Q}")

    if not rows:
        raise CountFileError("the file holds no sweeps")
    if len(rows) != total:
        raise CountFileError(f"the file holds {len(rows)} sweeps where the header gives {total}")
    sweeps = np.array([sweep_row(fields, number, Q) for fields, number in zip(rows, line_numbers)], dtype=int)
    return CountFile(T_A, T_B, M, Q, corner, instance, header, sweeps, line_numbers)


def read_count_file(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise CountFileError("the file is not UTF-8 text") from None
    return parse_count_text(text)


def reference_means(count_file, column):
    """Mean of one column over the sweeps of each arbiter, as [REF1 row, REF2 row]."""
    arbiter, refsel = count_file.sweeps[:, 0], count_file.sweeps[:, 1]
    values = count_file.sweeps[:, column]
    return np.array([[values[(arbiter == k) & (refsel == reference)].mean() for k in range(ARBITERS)]
                     for reference in (0, 1)])


def spans(count_file):
    """Mean count and mean spacing of A7 less those of A0, both references averaged."""
    falls = reference_means(count_file, 2).mean(axis=0)
    rises = reference_means(count_file, 3).mean(axis=0)
    return falls[7] - falls[0], rises[7] - rises[0]


def count_file_offsets(count_file):
    """Offsets (ps) of a count file, after the checks that every file must pass."""
    sweeps = count_file.sweeps
    arbiter, refsel = sweeps[:, 0], sweeps[:, 1]

    # coverage
    for k in range(ARBITERS):
        for reference in (0, 1):
            if not np.any((arbiter == k) & (refsel == reference)):
                raise CountFileError(f"no sweep of arbiter {k} against REF{reference + 1}")

    # The reversed flag of a sweep is read but not judged. On a good die the
    # reference pair can release several samples ahead of the arbiters, which
    # sets the flag on most sweeps, and only the whole die tells a swap apart.
    for row, number in zip(sweeps, count_file.line_numbers):
        if row[5]:
            raise CountFileError(f"line {number}: sweep of arbiter {row[0]} against REF{row[1] + 1} is flagged overflowed")

    count_span, spacing_span = spans(count_file)
    count_means = reference_means(count_file, 2)

    # The thresholds move with the offsets and the release race by less, so they
    # give the wider of the two spans whichever way the oscillators run.
    if abs(spacing_span) > abs(count_span):
        raise CountFileError(f"the 0-to-1 spacing from A0 to A7 ({abs(spacing_span):.2f} counts) exceeds "
                             f"their 1-to-0 spacing ({abs(count_span):.2f} counts), the oscillators are swapped")

    offsets = offsets_from_counts(count_means[0], count_means[1], count_file.sample_step_ps)
    span = offsets[7] - offsets[0]
    if span < SPAN_MIN_PS:
        raise CountFileError(f"span t7 - t0 = {span:.3f} ps is under {SPAN_MIN_PS:g} ps")
    return offsets


# trim table

def trim_table_text(codes, instance, target, source):
    lines = [f"# GIGSO trim table from {source}", f"instance = {instance}", f"target = {target}", "arbiter code"]
    lines += [f"{k} {code}" for k, code in enumerate(codes)]
    lines.append(f"TRIM = 0x{trim_word(codes):06X}")
    return "\n".join(lines) + "\n"


def write_whole(path, text):
    """Write through a temporary file in the same folder, so a failed run leaves no partial table."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# command line

def figure(name, value):
    return f"{name} = {round(float(value), 3) + 0.0:.3f}"


def offsets_lines(offsets):
    return [figure(f"offset{k}_ps", value) for k, value in enumerate(offsets)]


def run_offsets(args):
    return offsets_lines(count_file_offsets(read_count_file(args.file)))


def run_trim(args):
    count_file = read_count_file(args.file)
    offsets = count_file_offsets(count_file)
    try:
        steps = trim_steps(args.step)
    except ValueError as error:
        raise TrimError(str(error)) from None
    codes = trim_codes(offsets, steps, args.target)
    gain, shift = grid_fit(offsets)
    text = trim_table_text(codes, count_file.instance, args.target, Path(args.file).name)

    try:
        write_whole(args.out, text)
    except OSError as error:
        raise OSError(error.errno, error.strerror, args.out) from None

    lines = offsets_lines(offsets)
    lines += [figure("grid_gain", gain), figure("grid_shift_ps", shift)]
    lines += [f"code{k} = {code}" for k, code in enumerate(codes)]
    lines.append(f"TRIM = 0x{trim_word(codes):06X}")
    return lines


def run_after(args):
    offsets = count_file_offsets(read_count_file(args.file))
    check_rising(offsets)
    steps = np.diff(offsets)
    return offsets_lines(offsets) + [figure("step_min_ps", steps.min()), figure("step_max_ps", steps.max())]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gigso_trim", description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)

    offsets = modes.add_parser("offsets", help="print the offsets of an untrimmed count file")
    offsets.add_argument("file")
    offsets.set_defaults(run=run_offsets)

    trim = modes.add_parser("trim", help="write the trim table of an untrimmed count file")
    trim.add_argument("file")
    trim.add_argument("--out", required=True, help="trim table to write")
    trim.add_argument("--step", type=float, nargs="+", default=list(TRIM_STEPS_PS),
                      help=f"offset change per code in ps, either one value for A0..A3 that A4..A7 take with "
                           f"the opposite sign, or {ARBITERS} values for A0..A7 taken as given "
                           f"(default {' '.join(f'{step:+g}' for step in TRIM_STEPS_PS)}, from the core bench at tt)")
    trim.add_argument("--target", choices=TARGETS, default="fitted")
    trim.set_defaults(run=run_trim)

    after = modes.add_parser("after", help="check the count file of a trimmed die")
    after.add_argument("file")
    after.set_defaults(run=run_after)

    args = parser.parse_args(argv)
    if args.mode == "trim" and len(args.step) == 1:
        args.step = args.step[0]

    try:
        lines = args.run(args)
    except TrimError as error:
        print(f"gigso_trim: {args.file}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"gigso_trim: {error.filename or args.file}: {error.strerror or error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
