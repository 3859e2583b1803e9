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
import subprocess
import sys
import tempfile

MEASURES = [f"{kind}_in{edge}_l{load}" for load in (0, 6) for edge in ("rise", "fall") for kind in ("delay", "slew")]


def run(deck_text, work, name):
    path = os.path.join(work, name)
    with open(path, "w") as out:
        out.write(deck_text)
    done = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"arc_source: ngspice on {name} exited with status {done.returncode}\n{done.stdout}{done.stderr}")
    values = {}
    for line in done.stdout.splitlines():
        found = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    missing = [m for m in MEASURES if m not in values]
    if missing:
        sys.exit(f"arc_source: {name} lacks {', '.join(missing)}")
    return values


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
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        sys.exit(f"arc_source: {kit} not found; set PDK_ROOT")
    os.environ["PDK"] = "ihp-sg13g2"
    with open(os.path.join(case_dir, "nand3_A_pwl.sp")) as f:
        pwl = f.read()
    with open(os.path.join(case_dir, "nand3_A_bsource.sp")) as f:
        bsource = f.read()
    if len(sys.argv) == 4:
        bsource = swap_edges(bsource)
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(kit, work)
        reference = run(pwl, work, "pwl.sp")
        measured = run(bsource, work, "bsource.sp")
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
