#!/usr/bin/env python3
"""Energy per conversion of each block, from a run of the power bench with one supply per block."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

TOP = "gigso"
POWER_FIGURE = re.compile(r"^supply_uw = (\S+)$", re.M)
ENERGY_FIGURE = re.compile(r"^energy_pj = (\S+)$", re.M)
BLOCK_FIGURE = re.compile(r"^block_(\w+)_pj = (\S+)$", re.M)


class EnergyError(Exception):
    pass


def split_supplies(deck):
    """The deck with each block of the top cell on a supply of its own, and the block names."""
    match = re.search(rf"(?ims)^\.subckt\s+{TOP}\s.*?^\.ends\b", deck)
    if not match:
        raise EnergyError(f"the deck has no subcircuit {TOP}")
    lines = match[0].split("\n")
    blocks = []
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 3 and words[0][0] in "xX" and words[-3:-1] == ["vdda", "vssa"]:
            blocks.append(words[0].lower())
            words[-3] = f"vdd_{words[0].lower()}"
            line = " ".join(words)
        out.append(line)
    if not blocks:
        raise EnergyError(f"no block of {TOP} takes vdda")
    ammeters = [f"vsupply_{block} vdda vdd_{block} 0" for block in blocks]
    body = "\n".join(out[:-1] + ammeters + out[-1:])
    return deck[:match.start()] + body + deck[match.end():], blocks


def control(blocks):
    """A control block that repeats the power bench's transient and charge window per block."""
    lines = [".control", "set num_threads=1", "tran $&tstep 48n 0 $&tstep",
             "meas tran supply avg v(vdda) from=9n to=40n"]
    for block in blocks:
        lines.append(f"meas tran q_{block} integ i(v.xdut.vsupply_{block}) from=9n to=39n")
        lines.append(f"let e_{block} = q_{block}/3*supply/1p")
        lines.append(f'echo "block_{block}_pj = $&e_{block}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the power bench (holds run.sp and run.log)")
    args = parser.parse_args(argv)
    try:
        deck = (args.run / "run.sp").read_text()
        log = (args.run / "run.log").read_text()
        power = POWER_FIGURE.search(log)
        whole = ENERGY_FIGURE.search(log)
        if not power or not whole:
            raise EnergyError(f"{args.run / 'run.log'} has no supply_uw or energy_pj")
        split, blocks = split_supplies(deck)
        start = split.index(".control")
        (args.run / "energy.sp").write_text(split[:start] + control(blocks))
        spiceinit = args.run.parents[2] / "spice"
        done = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=args.run, capture_output=True, text=True,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(spiceinit)})
        found = dict(BLOCK_FIGURE.findall(done.stdout))
        if done.returncode != 0 or len(found) != len(blocks):
            raise EnergyError(f"ngspice gave {len(found)} of {len(blocks)} block energies")
    except (OSError, EnergyError) as error:
        sys.exit(f"energy: {error}")

    # Each conversion is counted at 1 MS/s, so 1 pJ a conversion is 1 uW.
    total = 0.0
    for block in blocks:
        energy = float(found[block])
        total += energy
        print(f"{block}_pj = {energy:.3f}")
    print(f"total_pj = {total:.3f}")
    print(f"power_bench_pj = {float(whole[1]):.3f}")
    print(f"power_bench_uw = {float(power[1]):.3f}")


if __name__ == "__main__":
    main()
