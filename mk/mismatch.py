#!/usr/bin/env python3
"""Sigmas of the core bench's offsets over the mismatch samples of one signoff run."""

import argparse
import statistics
import sys
from pathlib import Path

from compare_runs import figures

FIGURES = [f"bisect{k}" for k in range(8)] + ["ref1_ps", "ref2_ps", "ref_zero_ps"]


def fail(message):
    print(f"mismatch: {message}", file=sys.stderr)
    sys.exit(1)


def read_sample(log):
    if not log.exists():
        fail(f"no log {log}")
    found = figures(log)
    if missing := [name for name in FIGURES if name not in found]:
        fail(f"{log}: no number for {missing[0]}")
    return {name: found[name] for name in FIGURES}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    folders = sorted((args.run / "spec/core").glob(f"{args.corner}_sample_*"))
    if len(folders) != args.samples:
        fail(f"{len(folders)} sample folders in {args.run}, expected {args.samples}")
    samples = [read_sample(folder / "run.log") for folder in folders]

    print(f"{'figure':12} {'mean':>8} {'sigma':>7}")
    sigmas = {}
    for name in FIGURES:
        values = [sample[name] for sample in samples]
        sigmas[name] = statistics.stdev(values)
        print(f"{name:12} {statistics.mean(values):8.3f} {sigmas[name]:7.3f}")

    print(f"ref_zero_sigma_ps = {sigmas['ref_zero_ps']:.3f}")


if __name__ == "__main__":
    main()
