#!/usr/bin/env python3
"""Trim search for one mismatch sample: count at mid code, trim, then count and bisect again."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import gigso_meas  # noqa: E402

LSB_PS = -2.45
NOMINAL_PS = [-31.5 + 9 * k for k in range(8)]


def trim_codes(offsets_ps, lsb_ps=LSB_PS):
    """Trim code per arbiter, pulling each offset towards its nominal value."""
    return [min(7, max(0, 4 + round((nominal - offset) / lsb_ps))) for nominal, offset in zip(NOMINAL_PS, offsets_ps)]


def inline(path, netlist_text, seen=()):
    """The deck with its includes read in, less files whose subcircuits the netlist already holds."""
    out = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            out.append(line)
            continue
        name = (path.parent / match[1]).resolve()
        defined = re.findall(r"(?im)^\.subckt\s+(\S+)", name.read_text())
        if name in seen or defined and all(re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", netlist_text) for cell in defined):
            continue
        out += inline(name, netlist_text, (*seen, name))
    return out


def run_deck(name, deck_lines, folder):
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join(deck_lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", text):
        sys.exit(f"ngspice failed on {deck}; see {log}")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    netlist_text = netlist.read_text()
    bench = inline(ROOT / "bench" / "offsets.spice", netlist_text)

    # ngspice lowers the case of the whole .model line, so the compiled
    # counters are linked into the run folder under a lowercase name.
    counters = folder / "counters.vvp"
    counters.unlink(missing_ok=True)
    counters.symlink_to(ROOT / "build" / "cosim" / "gigso_count8.vvp")
    bench = [line.replace("$ROOT/build/cosim/gigso_count8.vvp", "./counters.vvp") for line in bench]
    top = [bench[0], f".include {header}", f".include {netlist}"]

    # two windows at mid code
    first = [re.sub(r"^\.csparam nwin=4 search=1$", ".csparam nwin=2 search=0", line) for line in bench[1:]]
    before = list(gigso_meas.count_offsets(run_deck("mid_code", top + first, folder).read_text(), windows=2))
    codes = trim_codes(before)

    # trimmed: four windows and the bisection
    second = [re.sub(r"^\.param code0=4 .*$", ".param " + " ".join(f"code{k}={code}" for k, code in enumerate(codes)), line) for line in bench[1:]]
    figures = dict(gigso_meas.offsets(run_deck("trimmed", top + second, folder).read_text()))

    for k in range(8):
        print(f"before{k}_ps = {before[k]:.3f}")
        print(f"code{k} = {codes[k]}")
    for name, value in figures.items():
        print(f"after_{name} = {value:.3f}")
    print(f"error_max_ps = {figures['cal_error_max_ps']:.3f}")


if __name__ == "__main__":
    main()
