#!/usr/bin/env python3
"""Runs the arc source bench: the hand-written arc deck with a PWL input and the one with the
B source input that decks/arc.sp now uses, and compares every delay and slew they measure.

usage: arc_source.py CASE_DIR PCT [--swap]
--swap runs a copy of the B source deck with its two edges exchanged, which must fail.
Exit 0 when both decks measure every value and each pair agrees within PCT per cent; 1 otherwise.
"""
import os
import re
import shutil
import sys
import tempfile

from ngspice_bench import kit_spiceinit, run_deck

MEASURES = [f"{kind}_in{edge}_l{load}" for load in (0, 6) for edge in ("rise", "fall") for kind in ("delay", "slew")]


def swap_edges(text):
    line = next(l for l in text.splitlines() if l.startswith("Bin "))
    found = re.match(r"^(Bin \S+ 0 v = pwl\(time - v\(first\) \* 1e-9, )(.*?)(\) \+ pwl\(time - v\(second\) \* 1e-9, )(.*?)(\) - .*)$", line)
    if not found:
        sys.exit("arc_source: the B source line does not parse")
    swapped = found.group(1) + found.group(4) + found.group(3) + found.group(2) + found.group(5)
    return text.replace(line, swapped)


def main():
    if len(sys.argv) not in (3, 4) or (len(sys.argv) == 4 and sys.argv[3] != "--swap"):
        sys.exit(__doc__)
    case_dir, pct = sys.argv[1], float(sys.argv[2])
    kit = kit_spiceinit("arc_source")
    with open(os.path.join(case_dir, "nand3_A_pwl.sp")) as f:
        pwl = f.read()
    with open(os.path.join(case_dir, "nand3_A_bsource.sp")) as f:
        bsource = f.read()
    if len(sys.argv) == 4:
        bsource = swap_edges(bsource)
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(kit, work)
        reference = run_deck("arc_source", pwl, work, "pwl.sp", MEASURES)
        measured = run_deck("arc_source", bsource, work, "bsource.sp", MEASURES)
    worst = 0.0
    for name in MEASURES:
        if not reference[name] > 0:
            sys.exit(f"arc_source: {name} of the PWL deck is {reference[name]}")
        error = (measured[name] / reference[name] - 1) * 100
        worst = max(worst, abs(error))
        print(f"{name:18s} PWL {reference[name]:.6e} s  B source {measured[name]:.6e} s  {error:+.3f}%")
    print(f"arc_source: worst {worst:.3f}% against the bound {pct}%")
    sys.exit(0 if worst <= pct else 1)


if __name__ == "__main__":
    main()
