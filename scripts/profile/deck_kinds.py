#!/usr/bin/env python3
"""Sums a log of scripts/profile/ngspice by deck kind: the decks, their CPU seconds and the CPU per deck.

usage: deck_kinds.py LOG
A kind is the title's words up to the cell name. Runs in signoff's own folder, in its fault copies
and outside any build folder (the unit tests) are counted apart.
"""
import re
import sys


def kind_of(title, folder):
    words = title.lstrip("* ").split()
    if not words:
        return "untitled"
    if words[0] == "rovit" and len(words) > 1:
        name = words[1]
        if name in ("arc", "pin") and " in place " in title:
            name += " in place"
        elif name == "pin" and "capacitance" in title:
            name = "pin capacitance"
        elif name == "driver":
            name = "driver waveform"
        elif name == "chain":
            name = "chain " + words[2]
        kind = name
    else:
        kind = "hand-written or test deck"
    if "/build/signoff/" in folder:
        return "signoff's own checks"
    if "/signoff-" in folder:
        kind += ", signoff fault copy"
    elif "/build/runs/" not in folder:
        kind += ", unit test"
    return kind


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    totals = {}
    with open(sys.argv[1]) as log:
        for number, line in enumerate(log, 1):
            fields = line.rstrip("\n").split("|", 3)
            times = fields[0].split() if fields else []
            if len(fields) != 4 or len(times) != 2:
                sys.exit(f"deck_kinds: line {number} of {sys.argv[1]} is not a profile line: {line.strip()}")
            cpu = float(times[0]) + float(times[1])
            kind = kind_of(fields[3], fields[2])
            count, seconds = totals.get(kind, (0, 0.0))
            totals[kind] = (count + 1, seconds + cpu)
    if not totals:
        sys.exit(f"deck_kinds: {sys.argv[1]} holds no run")
    print("| deck kind | decks | CPU s | CPU s per deck |")
    print("|---|---|---|---|")
    for kind, (count, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"| {kind} | {count} | {seconds:.0f} | {seconds / count:.2f} |")
    count = sum(c for c, _ in totals.values())
    seconds = sum(s for _, s in totals.values())
    print(f"| all | {count} | {seconds:.0f} | {seconds / count:.2f} |")


if __name__ == "__main__":
    main()
