#!/usr/bin/env python3
"""Bisection and count offsets of the offsets bench's log as a table."""

import argparse
import math
import re
import sys
from pathlib import Path

ARBITERS = 8
COLUMNS = [("bisect", "bisection (ps)"), ("count", "count (ps)"), ("diff", "difference (ps)")]
FIGURE = re.compile(r"^\s*(bisect|count|diff)(\d+)_ps\b")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def read_offsets(text):
    """{(kind, arbiter): value} from the bisect, count and diff lines of a log."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        figure = FIGURE.match(line)
        if not figure:
            continue
        name = f"{figure[1]}{figure[2]}_ps"
        match = LINE.match(line)
        if not match or match[1] != name:
            raise TableError(f"line {number}: {line.strip()!r} is not '{name} = number'")
        try:
            value = float(match[2])
        except ValueError:
            raise TableError(f"line {number}: {name} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"line {number}: {name} = {match[2]!r} is not finite")
        arbiter = int(figure[2])
        if arbiter >= ARBITERS:
            raise TableError(f"line {number}: {name} names no arbiter of A0 to A{ARBITERS - 1}")
        if (figure[1], arbiter) in found:
            raise TableError(f"line {number}: {name} appears twice")
        found[figure[1], arbiter] = value
    return found


def offsets_table(text):
    found = read_offsets(text)
    for arbiter in range(ARBITERS):
        for kind, title in COLUMNS:
            if (kind, arbiter) not in found:
                raise TableError(f"A{arbiter} has no {title.split()[0]} offset ({kind}{arbiter}_ps)")

    # header widths set the columns
    header = ["arbiter"] + [title for _, title in COLUMNS]
    lines = ["  ".join(header)]
    for arbiter in range(ARBITERS):
        cells = [f"A{arbiter}".ljust(len(header[0]))]
        cells += [f"{found[kind, arbiter]:.3f}".rjust(len(title)) for kind, title in COLUMNS]
        lines.append("  ".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="command.log of the offsets bench")
    args = parser.parse_args(argv)
    try:
        text = args.log.read_text(errors="replace")
        sys.stdout.write(offsets_table(text))
    except OSError as error:
        print(f"gigso_table: {args.log}: {error.strerror}", file=sys.stderr)
        return 1
    except TableError as error:
        print(f"gigso_table: {args.log}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
