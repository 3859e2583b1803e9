#!/usr/bin/env python3
"""How far the table entries of a Liberty file moved against an earlier copy of it.

usage: liberty_moves.py BEFORE.lib AFTER.lib [--bound PCT]
Each values table is found by its cell, pin, related_pin and when (or its driver_waveform_name)
and its table name, and each entry by its index values, so a table whose index gained or lost a
point is compared at the points that both copies hold. Prints the count of entries compared, the
median and the largest relative move with the entry that made it, and every table found in one
copy only. Exit 1 on a file that is missing or can't be read as Liberty, and with --bound when
the largest move is past PCT percent.
"""
import re
import statistics
import sys

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z_][\w.\[\]!&|^]*|[-+0-9.eE]+|[{}();:,]|\\')


def fail(message):
    sys.exit(f"liberty_moves: {message}")


def numbers(text, where):
    try:
        return [float(word) for word in text.replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        fail(f"{where}: a value list that is not numbers")


def read_tables(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    stack, tables, i = [], {}, 0
    while i < len(tokens):
        name = tokens[i]
        if name == "}":
            if not stack:
                fail(f"{path}: a closing brace with no open group")
            stack.pop()
            i += 1
            continue
        if i + 1 >= len(tokens):
            fail(f"{path}: the file ends inside a statement")
        if tokens[i + 1] == ":":
            end = tokens.index(";", i) if ";" in tokens[i:] else -1
            if end < 0:
                fail(f"{path}: attribute {name} has no semicolon")
            if stack and name in ("related_pin", "when", "driver_waveform_name"):
                stack[-1]["attributes"][name] = " ".join(tokens[i + 2:end]).strip('"')
            i = end + 1
            continue
        if tokens[i + 1] != "(":
            fail(f"{path}: '{name}' is neither a group nor an attribute")
        close = i + 2
        while close < len(tokens) and tokens[close] != ")":
            close += 1
        if close >= len(tokens) or close + 1 >= len(tokens):
            fail(f"{path}: '{name} (' is never closed")
        arguments = [word.strip('"') for word in tokens[i + 2:close] if word not in (",", "\\")]
        if tokens[close + 1] == "{":
            stack.append({"name": name, "argument": arguments[0] if arguments else "", "attributes": {}, "lists": {}})
            i = close + 2
            continue
        if tokens[close + 1] != ";":
            fail(f"{path}: '{name} (...)' is followed by '{tokens[close + 1]}'")
        if stack and name in ("index_1", "index_2", "values"):
            stack[-1]["lists"][name] = numbers(" ".join(arguments), f"{path} {name}")
            if name == "values":
                group = stack[-1]
                parts = []
                for level in stack:
                    if level["name"] in ("cell", "pin"):
                        parts.append(f"{level['name']} {level['argument']}")
                    for attribute in ("related_pin", "when", "driver_waveform_name"):
                        if attribute in level["attributes"]:
                            parts.append(f"{attribute} {level['attributes'][attribute]}")
                parts.append(group["name"] if group["name"] != "normalized_driver_waveform" else "waveform")
                key = ", ".join(parts)
                first = group["lists"].get("index_1", [0.0])
                second = group["lists"].get("index_2", [None])
                values = group["lists"]["values"]
                if len(values) != len(first) * len(second):
                    fail(f"{path}: {key} holds {len(values)} values for a {len(first)}x{len(second)} index")
                entries = {}
                for row, x in enumerate(first):
                    for column, y in enumerate(second):
                        entries[(x, y)] = values[row * len(second) + column]
                if key in tables:
                    fail(f"{path}: {key} appears twice")
                tables[key] = entries
        i = close + 2
    if stack:
        fail(f"{path}: group {stack[-1]['name']} is never closed")
    if not tables:
        fail(f"{path}: no values table")
    return tables


def main():
    bound = None
    if len(sys.argv) == 5 and sys.argv[3] == "--bound":
        try:
            bound = float(sys.argv[4])
        except ValueError:
            fail(f"bound '{sys.argv[4]}' is not a number")
    elif len(sys.argv) != 3:
        sys.exit(__doc__)
    before, after = read_tables(sys.argv[1]), read_tables(sys.argv[2])
    moves, regridded = [], 0
    for key in sorted(set(before) & set(after)):
        old, new = before[key], after[key]
        if set(old) != set(new):
            regridded += 1
        for point in sorted(set(old) & set(new), key=lambda p: (p[0], p[1] if p[1] is not None else 0)):
            if old[point] == 0 and new[point] == 0:
                continue
            move = float("inf") if old[point] == 0 else new[point] / old[point] - 1
            moves.append((abs(move), move, key, point, old[point], new[point]))
    if not moves:
        fail("the two files share no table entry")
    largest = max(moves)
    median = statistics.median(m[0] for m in moves)
    x, y = largest[3]
    where = f"at {x:g}" + (f", {y:g}" if y is not None else "")
    print(f"entries compared: {len(moves)} in {len(set(before) & set(after))} tables, {regridded} with another index")
    print(f"median move: {median * 100:.4f}%")
    print(f"largest move: {largest[1] * 100:+.4f}% ({largest[2]}, {where}: {largest[4]:g} to {largest[5]:g})")
    for key in sorted(set(before) - set(after)):
        print(f"only before: {key}")
    for key in sorted(set(after) - set(before)):
        print(f"only after: {key}")
    if bound is not None:
        verdict = "within" if largest[0] * 100 <= bound else "past"
        print(f"largest move {verdict} the bound of {bound:g}%")
        if verdict == "past":
            sys.exit(1)


if __name__ == "__main__":
    main()
