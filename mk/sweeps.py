#!/usr/bin/env python3
"""Counts, spacings and the swap rule's margin of the full sweep count files, judged by the trim procedure."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import gigso_trim  # noqa: E402

SAMPLES = re.compile(r"(?m)^# VALID gave (\d+) samples in the (\d+) SCLK cycles of the REF1 window "
                     r"and (\d+) in the (\d+) of REF2$")
SWAP_MESSAGE = "the oscillators are swapped"


def table(count_file):
    arbiter, refsel = count_file.sweeps[:, 0], count_file.sweeps[:, 1]
    lines = ["| Arbiter | Count REF1 | Count REF2 | Spacing REF1 | Spacing REF2 | Reversed | Overflow |",
             "|---|---|---|---|---|---|---|"]
    for k in range(gigso_trim.ARBITERS):
        rows = [count_file.sweeps[(arbiter == k) & (refsel == reference)] for reference in (0, 1)]
        cells = [" ".join(str(value) for value in rows[reference][:, column]) for column in (2, 3) for reference in (0, 1)]
        flags = [" ".join(str(value) for reference in (0, 1) for value in rows[reference][:, column]) for column in (4, 5)]
        lines.append(f"| A{k} | " + " | ".join(cells + flags) + " |")
    return lines


def judge(path, out):
    """Print one file's figures and return True when the procedure treats it as it should."""
    swapped = path.stem.endswith("_swapped")
    print(f"{path.name} ({'swapped, to be rejected' if swapped else 'as specified, to be accepted'})")
    try:
        count_file = gigso_trim.read_count_file(path)
    except (OSError, gigso_trim.TrimError) as error:
        print(f"  not read: {error}\n")
        return False

    found = SAMPLES.search(path.read_text())
    samples = f"{found[1]} of {found[2]} (REF1) and {found[3]} of {found[4]} (REF2)" if found else "not given"
    print(f"  corner {count_file.corner}, M = {count_file.M}, samples per SCLK cycles {samples}")
    print("\n".join("  " + line for line in table(count_file)))

    pairs = {(int(row[0]), int(row[1])) for row in count_file.sweeps}
    if {(0, 0), (0, 1), (7, 0), (7, 1)} <= pairs:
        count_span, spacing_span = gigso_trim.spans(count_file)
        margin = abs(spacing_span) - abs(count_span) if swapped else abs(count_span) - abs(spacing_span)
        ratio = abs(spacing_span) / abs(count_span) if count_span else float("inf")
        print(f"  A0 to A7: count span {count_span:+.2f}, spacing span {spacing_span:+.2f} counts, "
              f"spacing over count {ratio:.2f}, margin {margin:+.2f} counts")

    try:
        offsets = gigso_trim.count_file_offsets(count_file)
    except gigso_trim.TrimError as error:
        print(f"  rejected: {error}\n")
        return swapped and SWAP_MESSAGE in str(error)
    print("  accepted, offsets " + " ".join(f"{offset:.1f}" for offset in offsets) + " ps")
    if swapped:
        print()
        return False

    table_path = out / f"trim_{path.stem}.txt"
    status = gigso_trim.main(["trim", str(path), "--out", str(table_path)])
    print()
    return status == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="folder for the trim tables of the accepted files")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    wrong = [path.name for path in args.files if not judge(path, args.out)]
    if wrong:
        print(f"sweeps: not judged as expected: {', '.join(wrong)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
