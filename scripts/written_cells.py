#!/usr/bin/env python3
"""The cells that a study writes at each corner point, from its [[cell]] and [[exclude]] entries.

usage: written_cells.py STUDY

Prints a Markdown table with one row per [[corner]]: the characterised cells written there and
those that an [[exclude]] entry of the whole cell leaves out (one with that corner or with none).
An entry that names a pin (or a pin and its when) leaves out a part, not the cell, and is counted apart.
Fails on a missing or garbled file, an entry whose cell is not characterised or whose corner is
not a corner of the study, and a cell left out twice at one corner point.
"""
import sys
import tomllib
from pathlib import Path


def fail(message):
    print(f"written_cells.py: {message}", file=sys.stderr)
    sys.exit(1)


def short(cell):
    return cell.removeprefix("sg13g2_")


def main():
    if len(sys.argv) != 2:
        fail("usage: written_cells.py STUDY")
    path = Path(sys.argv[1])
    try:
        study = tomllib.loads(path.read_text())
        cells = [entry["name"] for entry in study["cell"] if entry.get("characterize", True)]
        corners = [entry["name"] for entry in study["corner"]]
        excludes = study.get("exclude", [])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        fail(f"{path}: {error}")
    left = {corner: [] for corner in corners}
    parts = 0
    for number, entry in enumerate(excludes, 1):
        where = f"{path} [[exclude]] {number}"
        if not isinstance(entry, dict) or "cell" not in entry:
            fail(f"{where}: no cell")
        if entry["cell"] not in cells:
            fail(f"{where}: {entry['cell']} is not a characterised cell")
        if "corner" in entry and entry["corner"] not in corners:
            fail(f"{where}: {entry['corner']} is not a corner of the study")
        if "pin" in entry or "when" in entry:
            parts += 1
            continue
        for corner in [entry["corner"]] if "corner" in entry else corners:
            if entry["cell"] in left[corner]:
                fail(f"{where}: {entry['cell']} is left out twice at {corner}")
            left[corner].append(entry["cell"])
    print("| corner point | cells written | left out |")
    print("|---|---|---|")
    for corner in corners:
        written = [short(cell) for cell in cells if cell not in left[corner]]
        out = [short(cell) for cell in cells if cell in left[corner]]
        print(f"| `{corner}` | {len(written)}: {', '.join(written)} | {', '.join(out) if out else 'none'} |")
    total = sum(len(value) for value in left.values())
    print(f"\n{total} cell and corner pairs left out of {len(cells) * len(corners)}"
          + (f"; {parts} {'entry leaves' if parts == 1 else 'entries leave'} out a pin or a timing group only"
             if parts else ""))


if __name__ == "__main__":
    main()
