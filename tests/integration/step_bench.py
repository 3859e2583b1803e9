#!/usr/bin/env python3
"""Runs the step bench: one deck as rovit renders it (an arc deck or an in-place deck), with
ngspice's truncation error pacing the step, against the same deck at a fraction of the fixed
step and ngspice's default tolerances, and compares every delay and slew it measures (design
review N19). The paced deck's maximum step is PACED_FACTOR times the fixed step.

usage: step_bench.py DECK PCT FINE_DIVIDER [--fixed]
FINE_DIVIDER: the reference runs at the fixed step divided by this.
--fixed runs the deck at the fixed step with the default tolerances instead of paced; on the
buffered mux2 at its slowest slew its slews miss the reference, so that run must print MISS.
Prints PASS or MISS with the worst difference; exit 0 on PASS, 1 on MISS or on any fault.
"""
import re
import shutil
import sys
import tempfile

from ngspice_bench import kit_spiceinit, run_deck

PACED_FACTOR = 16   # kPacedStepFactor of src/deck/arc_deck.hpp
PACED_OPTIONS = ".options reltol=1e-4 trtol=0.01 abstol=1e-10"   # kPacedOptions there


def scaled(text, divider):
    lines = []
    for line in text.splitlines():
        if line.startswith(".options"):
            continue
        found = re.match(r"^tran (\S+) (\S+) 0 (\S+)$", line)
        if found:
            step = float(found.group(1)) / divider
            line = f"tran {step:.12g} {found.group(2)} 0 {float(found.group(3)) / divider:.12g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) not in (4, 5) or (len(sys.argv) == 5 and sys.argv[4] != "--fixed"):
        sys.exit(__doc__)
    deck_path, pct, fine_divider = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    if not fine_divider >= 1:
        sys.exit(f"step_bench: the fine divider must be at least 1, not {fine_divider}")
    kit = kit_spiceinit("step_bench")
    with open(deck_path) as f:
        deck = f.read()
    if PACED_OPTIONS not in deck:
        sys.exit(f"step_bench: {deck_path} lacks the paced step's options line")
    # find measures (settle, pin_end, out_end) read a level at a time; the bench compares times
    expected = re.findall(r"^meas tran (\w+) trig ", deck, re.M)
    if not expected:
        sys.exit(f"step_bench: {deck_path} measures no delay or slew")
    if len(sys.argv) == 5:
        measured_text, label = scaled(deck, PACED_FACTOR), "fixed step"
    else:
        measured_text, label = deck, "paced step"
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(kit, work)
        reference = run_deck("step_bench", scaled(deck, PACED_FACTOR * fine_divider), work, "fine.sp", expected)
        measured = run_deck("step_bench", measured_text, work, "measured.sp", expected)
    worst, worst_name = 0.0, ""
    for name in expected:
        if not reference[name] > 0:
            sys.exit(f"step_bench: {name} of the fine deck is {reference[name]}")
        error = (measured[name] / reference[name] - 1) * 100
        if abs(error) >= worst:
            worst, worst_name = abs(error), name
        print(f"{name:18s} fine {reference[name]:.6e} s  {label} {measured[name]:.6e} s  {error:+.3f}%")
    verdict = "PASS" if worst <= pct else "MISS"
    print(f"step_bench: {verdict} {label}, worst {worst:.3f}% ({worst_name}) against the bound {pct}%")
    sys.exit(0 if verdict == "PASS" else 1)


if __name__ == "__main__":
    main()
