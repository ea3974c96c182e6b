#!/usr/bin/env python3
"""Figures of two runs of one bench side by side, with the largest difference against a bound."""
import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(path):
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference")
    parser.add_argument("changed")
    parser.add_argument("--names", default=r"(bisect|count)\d_ps", help="regular expression of the figures compared")
    parser.add_argument("--bound", type=float, required=True, help="largest difference allowed")
    args = parser.parse_args(argv)

    reference, changed = figures(args.reference), figures(args.changed)
    names = sorted(name for name in reference if re.fullmatch(args.names, name))
    if not names:
        sys.exit(f"compare_runs: no figure matching {args.names} in {args.reference}")
    missing = [name for name in names if name not in changed]
    if missing:
        sys.exit(f"compare_runs: {args.changed} lacks {', '.join(missing)}")

    worst = 0.0
    for name in names:
        difference = changed[name] - reference[name]
        worst = max(worst, abs(difference))
        print(f"{name:16s} {reference[name]:10.3f} {changed[name]:10.3f} {difference:+8.3f}")
    print(f"largest difference = {worst:.3f} (bound {args.bound})")
    return 0 if worst <= args.bound else 1


if __name__ == "__main__":
    sys.exit(main())
