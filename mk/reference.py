#!/usr/bin/env python3
"""CPU time of the CI reference run: the first calibration window of an archived tree at ss_cold."""

import importlib
import os
import resource
import sys
from pathlib import Path

CORNER = "ss_cold"
WINDOWS = 1
ARBITERS = 8

# The checks move the deck through these, and the reference must not move.
OVERRIDES = ("GIGSO_STEP_PS", "GIGSO_HIGH_PS", "GIGSO_HALVINGS", "GIGSO_STROBE_EDIT")


def fail(message):
    print(f"reference: {message}", file=sys.stderr)
    sys.exit(1)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    if len(sys.argv) != 2:
        fail("usage: reference.py TREE")
    tree = Path(sys.argv[1]).resolve()
    if not (tree / "python" / "gigso_bench.py").exists():
        fail(f"{tree} holds no python/gigso_bench.py")
    if os.environ.get("SIGNOFF_CORNER") != CORNER:
        fail(f"the reference runs at {CORNER}, not at {os.environ.get('SIGNOFF_CORNER')}")
    for name in OVERRIDES:
        os.environ.pop(name, None)

    # the archived bench and measurement code
    sys.path.insert(0, str(tree / "python"))
    bench = importlib.import_module("gigso_bench")
    meas = importlib.import_module("gigso_meas")
    for module in (bench, meas):
        if not Path(module.__file__).resolve().is_relative_to(tree):
            fail(f"{module.__name__} was imported from {module.__file__}, not from {tree}")

    # the offsets bench's windows deck with its first window only
    try:
        runner = bench.Runner()
        lines = runner.deck("windows.spice", windows=WINDOWS)
        before = children_cpu()
        text = runner.run("windows", lines)
        seconds = children_cpu() - before
    except bench.BenchError as error:
        fail(str(error))

    # Every arbiter must print a count, or the deck did not do the reference's work.
    try:
        found = meas.read_lines(text, meas.OFFSET_NAMES)
        counts = [meas.as_integer(found, f"w0_count{k}") for k in range(ARBITERS)]
    except meas.MeasurementError as error:
        fail(f"the windows deck printed no counts: {error}")

    for k, count in enumerate(counts):
        print(f"reference_count{k} = {count}")
    print(f"reference_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
