#!/usr/bin/env python3
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CHAIN_COLUMNS = ["library", "cell", "dummy_load", "launch_edge", "error_pct", "bound_pct"]
ARC_COLUMNS = ["corner", "cell", "pin", "input_edge", "slew_kind", "delay_ngspice_ns", "delay_sta_ns",
               "transition_ngspice_ns", "transition_sta_ns"]
PIN_COLUMNS = ["corner", "cell", "pin", "edge", "delay_error_pct", "delay_bound_pct", "delay_pass", "slew_real_ps",
               "slew_error_pct", "slew_error_ps", "slew_bound_pct", "slew_bound_ps", "slew_pass", "pass", "left_out"]
UNSEEN_LINE = re.compile(r"^(\S+) at (\S+) \| (\S+) \| \S+ \| \S+ \| (\S+) \| (\S+) \| (\S+)%$")
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
DUMMY_WORDS = {"fanout": "fanout dummies", "inverter": "inverter dummies"}


def fail(message):
    sys.exit(f"library_report: {message}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        fail(f"{where}: '{text}' is not finite")
    return value


def short(cell):
    return cell.removeprefix("sg13g2_").removesuffix("_1")


def read_csv(folder, name, columns):
    path = folder / name
    if not path.is_file():
        fail(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        fail(f"{path} holds no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        fail(f"{path} lacks the columns {', '.join(missing)}")
    for line, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            fail(f"{path}:{line}: wrong number of fields")
        row["where"] = f"{path}:{line}"
    return rows


def read_unseen(folder):
    path = folder / "unseen.txt"
    if not path.is_file():
        fail(f"{path} is missing")
    points = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line or line.startswith("#"):
            continue
        match = UNSEEN_LINE.match(line)
        if not match:
            fail(f"{path}:{line_number}: unreadable line")
        arc, corner, table, sta, direct, error = match.groups()
        where = f"{path}:{line_number}"
        points.append({"corner": corner, "arc": arc, "table": table, "error": number(error, where),
                       "ps": (number(sta, where) - number(direct, where)) * 1000,
                       "direct_ps": number(direct, where) * 1000})
    if not points:
        fail(f"{path} holds no points")
    return points


def share_of_bound(error_ps, reference_ps, pct, ps):
    return abs(error_ps) / max(pct / 100 * abs(reference_ps), ps)


def verdict(row, column):
    if row[column] not in ("yes", "no"):
        fail(f"{row['where']}: {column} is '{row[column]}'")
    return row[column] == "yes"


def pin_shares(row, pct, ps):
    where = row["where"]
    slew_pct, slew_ps = number(row["slew_bound_pct"], where), number(row["slew_bound_ps"], where)
    if not (math.isclose(slew_pct, pct, rel_tol=1e-5) and math.isclose(slew_ps, ps, rel_tol=1e-5)):
        fail(f"{where}: slew bound {row['slew_bound_pct']}% or {row['slew_bound_ps']} ps, "
             f"the study's arc bound is {pct:g}% or {ps:g} ps")
    delay_bound = number(row["delay_bound_pct"], where)
    slew_real = number(row["slew_real_ps"], where)
    if delay_bound <= 0 or slew_real <= 0:
        fail(f"{where}: delay bound or real slew is not positive")
    if verdict(row, "pass") != (verdict(row, "delay_pass") and verdict(row, "slew_pass")):
        fail(f"{where}: pass is '{row['pass']}' with delay_pass '{row['delay_pass']}' "
             f"and slew_pass '{row['slew_pass']}'")
    verdict(row, "left_out")
    delay_error = number(row["delay_error_pct"], where)
    number(row["slew_error_pct"], where)
    slew_error_ps = number(row["slew_error_ps"], where)
    return abs(delay_error) / delay_bound, share_of_bound(slew_error_ps, slew_real, pct, ps)


# A cell is left out of its library because it misses, so a left-out cell whose every pin edge
# passes is a stale listing.
def check_left_out(pins):
    cells = {}
    for row in pins:
        if verdict(row, "left_out"):
            cells.setdefault((row["corner"], row["cell"]), []).append(row)
    for (corner, cell), rows in cells.items():
        if all(verdict(row, "pass") for row in rows):
            fail(f"{rows[0]['where']}: {cell} at {corner} is left out of its library and every pin edge passes, "
                 f"a stale listing; its [[exclude]] entry and pending row must go")


def spread(errors):
    return sum(errors) / len(errors), min(errors), max(errors)


def worst(rows, key):
    best = rows[0]
    for row in rows[1:]:
        if abs(key(row)) > abs(key(best)):
            best = row
    return best


def edge_words(row, column):
    if row[column] not in EDGE_WORDS:
        fail(f"{row['where']}: {column} is '{row[column]}'")
    return EDGE_WORDS[row[column]]


def dummy_words(row):
    if row["dummy_load"] not in DUMMY_WORDS:
        fail(f"{row['where']}: dummy_load is '{row['dummy_load']}'")
    return DUMMY_WORDS[row["dummy_load"]]


def margins(chain, pins):
    items = []
    for row in chain:
        where = row["where"]
        error, bound = number(row["error_pct"], where), number(row["bound_pct"], where)
        items.append((bound - abs(error), f"chain timing, {row['library']}, {short(row['cell'])}, "
                      f"{edge_words(row, 'launch_edge')} launch, {dummy_words(row)}, "
                      f"{error:+.2f}% against {bound:g}%"))
    for row in pins:
        if row["left_out"] == "yes":
            continue
        where = row["where"]
        name = f"{row['corner']}, {short(row['cell'])} {row['pin']}, {edge_words(row, 'edge')} edge"
        error, bound = number(row["delay_error_pct"], where), number(row["delay_bound_pct"], where)
        items.append((bound - abs(error), f"pin delay, {name}, {error:+.2f}% against {bound:g}%"))

        error, bound = number(row["slew_error_pct"], where), number(row["slew_bound_pct"], where)
        floor_ps = number(row["slew_bound_ps"], where)
        floor = 100 * floor_ps / number(row["slew_real_ps"], where)
        held = f"{bound:g}%"
        if floor > bound:
            bound, held = floor, f"{floor:.2f}% ({floor_ps:g} ps)"
        items.append((bound - abs(error), f"pin slew, {name}, {error:+.2f}% against {held}"))
    return items


def least_margin(items):
    least = items[0]
    for item in items[1:]:
        # A later item wins only when lower by more than 1e-9 points, because equal margins taken from
        # decimal text can differ in the last bit and a tie must keep the earlier item.
        if item[0] < least[0] - 1e-9:
            least = item
    return least


def main():
    if len(sys.argv) != 3:
        fail("usage: library_report.py CHECKS_FOLDER STUDY")
    folder = Path(sys.argv[1])
    try:
        checks = tomllib.loads(Path(sys.argv[2]).read_text())["checks"]
        pct, ps = float(checks["arc_pct"]), float(checks["arc_ps"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        fail(f"{sys.argv[2]}: no arc bound ({error})")
    if not pct > 0 or not ps > 0:
        fail(f"{sys.argv[2]}: the arc bound must be positive")
    chain = read_csv(folder, "chain_timing.csv", CHAIN_COLUMNS)
    for row in chain:
        dummy_words(row)
    arcs = read_csv(folder, "arcs_in_place.csv", ARC_COLUMNS)
    pins = read_csv(folder, "pin_in_place.csv", PIN_COLUMNS)
    unseen = read_unseen(folder)

    libraries = []
    for row in chain:
        if row["library"] not in libraries:
            libraries.append(row["library"])
    for name, rows, column in (("arcs_in_place.csv", arcs, "corner"), ("pin_in_place.csv", pins, "corner"),
                               ("unseen.txt", unseen, "corner")):
        others = {row[column] for row in rows}
        if others != set(libraries):
            fail(f"{name} covers other libraries than chain_timing.csv: "
                 f"{', '.join(sorted(others.symmetric_difference(libraries)))}")

    lines = ["| library | unseen points, nearest the bound | chain timing, worst | chain timing, mean and range | "
             "arcs in place, nearest the bound | pin capacitance in place, nearest the bound | "
             "pin edges above the bound |",
             "|---|---|---|---|---|---|---|"]
    for library in libraries:
        point = worst([row for row in unseen if row["corner"] == library],
                      lambda row: share_of_bound(row["ps"], row["direct_ps"], pct, ps))
        chain_rows = [row for row in chain if row["library"] == library]
        chained = worst(chain_rows, lambda row: number(row["error_pct"], row["where"]))
        mean, least, greatest = spread([number(row["error_pct"], row["where"]) for row in chain_rows])
        arc_errors = []
        for row in arcs:
            if row["corner"] != library:
                continue
            for kind in ("delay", "transition"):
                direct = number(row[f"{kind}_ngspice_ns"], row["where"]) * 1000
                model = number(row[f"{kind}_sta_ns"], row["where"]) * 1000
                if direct <= 0:
                    fail(f"{row['where']}: {kind} is not positive")
                arc_errors.append(((model - direct) / direct * 100, model - direct, direct, row, kind))
        arc = worst(arc_errors, lambda entry: share_of_bound(entry[1], entry[2], pct, ps))
        pin_entries = []
        edges = 0
        for row in pins:
            if row["corner"] != library:
                continue
            edges += 1
            delay_share, slew_share = pin_shares(row, pct, ps)
            quantity = "slew" if slew_share > delay_share else "delay"
            if not verdict(row, "left_out"):
                pin_entries.append((max(delay_share, slew_share), quantity, row))
        if pin_entries:
            _, quantity, pin = worst(pin_entries, lambda entry: entry[0])
            nearest = (f"{number(pin[quantity + '_error_pct'], pin['where']):+.2f}% "
                       f"({short(pin['cell'])} {pin['pin']}, {pin['edge']}, {quantity})")
        else:
            nearest = "every pin edge left out"
        above = sum(1 for _, _, row in pin_entries if row["pass"] == "no")
        error, error_ps, _, arc_row, kind = arc
        lines.append(f"| `{library}` "
              f"| {point['error']:+.2f}% ({point['ps']:+.2f} ps), `{point['arc']}` {point['table']} "
              f"| {number(chained['error_pct'], chained['where']):+.2f}% ({short(chained['cell'])}, "
              f"{chained['launch_edge']} launch, {dummy_words(chained)}) "
              f"| {mean:+.1f}%, {least:+.1f} to {greatest:+.1f}% "
              f"| {error:+.2f}% ({error_ps:+.2f} ps), {short(arc_row['cell'])} {arc_row['pin']}, input {arc_row['input_edge']}, "
              f"{arc_row['slew_kind']} slew, {kind} "
              f"| {nearest} "
              f"| {above} of {edges}, {edges - len(pin_entries)} left out |")

    check_left_out(pins)

    # LEAST MARGIN
    margin, item = least_margin(margins(chain, pins))
    lines += ["", f"least margin to the pin and chain bounds: {margin:.2f} points ({item})"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
