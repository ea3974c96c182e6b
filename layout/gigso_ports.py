#!/usr/bin/env python3
"""Renames the flat extracted core to gigso_core with the schematic's port order, its capacitors in a fixed order
and the finger count of every merged device passed to the kit's mismatch."""
import re
import sys
from pathlib import Path


def subckt(lines, name=None):
    """Index of the .subckt card, the number of lines it spans, its name and its ports."""
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and name in (None, words[1]):
            span = 1
            while index + span < len(lines) and lines[index + span].startswith("+"):
                words += lines[index + span][1:].split()
                span += 1
            return index, span, words[1], [word for word in words[2:] if "=" not in word]
    raise SystemExit(f"gigso_ports: no .subckt {name or ''} card")


def sorted_capacitors(lines):
    """The lines with every capacitor card sorted by its nodes and value and numbered again.

    Magic writes the coupling capacitors in an order that changes from run to run.
    The sums in the simulator's matrix then round differently, which is enough to
    flip an arbiter that a calibration sample catches within a hair of its offset."""
    positions = [index for index, line in enumerate(lines) if re.match(r"C\S*\s", line)]
    cards = sorted(lines[index].split()[1:] for index in positions)
    out = list(lines)
    for number, (index, card) in enumerate(zip(positions, cards)):
        out[index] = f"C{number} " + " ".join(card)
    return out


def finger_counts(lines):
    """The lines with mult=N added to every device that Magic merged into M=N.

    The kit scales each device's random threshold by 1/sqrt(l*w*mult), with w the
    width of one finger, so without mult a merged device of N fingers would draw
    the mismatch of a single finger."""
    return [re.sub(r"(\sM=(\d+))$", r"\1 mult=\2", line) if line.startswith("X") else line for line in lines]


def main(schematic, extracted, out):
    ports = subckt(Path(schematic).read_text().split("\n"), "gigso_core")[3]
    lines = Path(extracted).read_text().split("\n")
    index, span, name, found = subckt(lines)
    if sorted(found) != sorted(ports):
        missing = sorted(set(ports) - set(found))
        extra = sorted(set(found) - set(ports))
        raise SystemExit(f"gigso_ports: extracted ports differ from the schematic: missing {missing}, extra {extra}")
    lines[index:index + span] = [".subckt gigso_core " + " ".join(ports)]
    lines = finger_counts(sorted_capacitors(lines))
    text = re.sub(rf"(?im)^\.ends\s+{re.escape(name)}\s*$", ".ends gigso_core", "\n".join(lines))
    Path(out).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
