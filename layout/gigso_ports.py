#!/usr/bin/env python3
"""Renames the flat extracted core to gigso_core with the schematic's port order."""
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


def main(schematic, extracted, out):
    ports = subckt(Path(schematic).read_text().split("\n"), "gigso_core")[3]
    lines = Path(extracted).read_text().split("\n")
    index, span, name, found = subckt(lines)
    if sorted(found) != sorted(ports):
        missing = sorted(set(ports) - set(found))
        extra = sorted(set(found) - set(ports))
        raise SystemExit(f"gigso_ports: extracted ports differ from the schematic: missing {missing}, extra {extra}")
    lines[index:index + span] = [".subckt gigso_core " + " ".join(ports)]
    text = re.sub(rf"(?im)^\.ends\s+{re.escape(name)}\s*$", ".ends gigso_core", "\n".join(lines))
    Path(out).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
