#!/usr/bin/env python3
import csv
import decimal
import re
import statistics
import sys
from decimal import Decimal
from pathlib import Path

from sweep_report import COLUMNS as INVERSION_COLUMNS

VOLTAGE_COLUMNS = ["cell", "process", "edge", "sign_change", "supply_low_V", "supply_high_V", "g_low_ps", "g_high_ps",
                   "inversion_voltage_V", "uncertainty_mV", "bracket_mV", "slope_ps_per_V", "resolution_pct", "steps"]
ERROR_COLUMNS = ["cell", "process", "supply_V", "edge", "temperature_C", "spline_ps", "direct_ps", "error_pct",
                 "resolution_pct", "miss"]

PROCESSES = ["tt", "ss", "ff"]
EDGES = ["rise", "fall"]
KINDS = ["none", "interior", "whole_range"]
COLD, HOT, TIE = "-40 C", "125 C", "tie"
SIGN_CHANGES = ["falling", "rising", "none"]
BISECTION_COLUMNS = ["inversion_voltage_V", "uncertainty_mV", "bracket_mV", "slope_ps_per_V", "steps"]
MAX_STEPS = 10

NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")


def fail(message):
    sys.exit(f"inversion_report: {message}")


# READING
class Row(dict):
    def __init__(self, where, header, fields):
        super().__init__(zip(header, fields))
        self.where = where

    def fault(self, message):
        fail(f"{self.where}: {message}")

    def check_curve(self):
        if not self["cell"]:
            self.fault("empty cell name")
        self.check_choice("process", PROCESSES)
        self.check_choice("edge", EDGES)

    def check_choice(self, name, allowed):
        if self[name] not in allowed:
            self.fault(f"{name} '{self[name]}' is not one of {', '.join(allowed)}")

    def check_numbers(self, *names):
        for name in names:
            text = self[name]
            if not NUMBER.fullmatch(text):
                self.fault(f"{name} '{text}' is not a number")
            self[name] = Decimal(text)


def read_table(path, header):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            lines = list(csv.reader(handle, quoting=csv.QUOTE_NONE))
    except OSError as error:
        fail(f"{path}: cannot read ({error.strerror})")
    except (UnicodeDecodeError, csv.Error) as error:
        fail(f"{path}: not a plain CSV file ({error})")

    if not lines or lines[0] != header:
        fail(f"{path}:1: not the {path.name} header")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue  # blank line
        where = f"{path}:{number}"
        if len(fields) != len(header):
            fail(f"{where}: {len(fields)} fields, {len(header)} expected")
        rows.append(Row(where, header, fields))
    if not rows:
        fail(f"{path}:1: header but no rows")
    return rows


def short(cell):
    return cell.removeprefix("sg13g2_")


def curve_name(row, with_edge=True):
    parts = [short(row["cell"]), row["process"]]
    if "supply_V" in row:
        parts.append(f"{row['supply_V']:.2f} V")
    if with_edge:
        parts.append(row["edge"])
    return " ".join(parts)


def check_unique(rows, key):
    seen = set()
    for row in rows:
        if key(row) in seen:
            row.fault(f"repeats an earlier row of {' '.join(str(field) for field in key(row))}")
        seen.add(key(row))


def check_both_edges(rows, key):
    edges = {}
    for row in rows:
        edges.setdefault(key(row), {}).setdefault(row["edge"], row)
    for group in edges.values():
        for edge in EDGES:
            if edge not in group:
                present = next(iter(group.values()))
                present.fault(f"{curve_name(present, with_edge=False)} has a {present['edge']} launch "
                              f"but no {edge} launch")


def read_inversion(folder):
    rows = read_table(folder / "inversion.csv", INVERSION_COLUMNS)
    for row in rows:
        row.check_curve()
        row.check_choice("inversion", KINDS)
        row.check_choice("worse_end", [COLD, HOT, TIE])
        row.check_numbers("supply_V", *INVERSION_COLUMNS[5:9], *INVERSION_COLUMNS[10:])

    check_unique(rows, lambda row: (row["cell"], row["process"], row["supply_V"], row["edge"]))
    check_both_edges(rows, lambda row: (row["cell"], row["process"], row["supply_V"]))
    return rows


def read_voltages(folder):
    rows = read_table(folder / "inversion_voltage.csv", VOLTAGE_COLUMNS)
    for row in rows:
        row.check_curve()
        row.check_choice("sign_change", SIGN_CHANGES)
        row.check_numbers("supply_low_V", "supply_high_V", "g_low_ps", "g_high_ps", "resolution_pct")
        if row["supply_low_V"] >= row["supply_high_V"]:
            row.fault(f"supply_low_V {row['supply_low_V']} is not below supply_high_V {row['supply_high_V']}")

        if row["sign_change"] == "none":
            for name in BISECTION_COLUMNS:
                if row[name]:
                    row.fault(f"none row with {name} '{row[name]}'")
            continue

        for name in BISECTION_COLUMNS:
            if not row[name]:
                row.fault(f"{row['sign_change']} row without {name}")
        row.check_numbers(*BISECTION_COLUMNS[:4])
        if not row["steps"].isdecimal() or int(row["steps"]) > MAX_STEPS:
            row.fault(f"steps '{row['steps']}' is not a whole number from 0 to {MAX_STEPS}")
        if not row["supply_low_V"] <= row["inversion_voltage_V"] <= row["supply_high_V"]:
            row.fault(f"inversion_voltage_V {row['inversion_voltage_V']} lies outside its bracket")

        # Accept zero at either end, because g printed to 0.1 fs can round to zero.
        cold_first = row["sign_change"] == "falling"
        low, high = row["g_low_ps"], row["g_high_ps"]
        if (cold_first and not low >= 0 >= high) or (not cold_first and not low <= 0 <= high):
            row.fault(f"g from {low} to {high} ps is not a {row['sign_change']} sign change")

    # A none row stands alone for its cell, process and edge
    alone = {}
    for row in rows:
        alone.setdefault((row["cell"], row["process"], row["edge"]), []).append(row)
    for group in alone.values():
        if len(group) > 1 and any(row["sign_change"] == "none" for row in group):
            group[1].fault(f"{curve_name(group[1])} has a none row next to other rows")

    check_unique(rows, lambda row: (row["cell"], row["process"], row["edge"], row["supply_low_V"]))
    check_both_edges(rows, lambda row: (row["cell"], row["process"]))
    return rows


def read_errors(folder):
    rows = read_table(folder / "curve_error.csv", ERROR_COLUMNS)
    for row in rows:
        row.check_curve()
        row.check_choice("miss", ["yes", "no"])
        row.check_numbers("supply_V", "temperature_C", "spline_ps", "direct_ps", "error_pct", "resolution_pct")

        # rovit decides the miss column before rounding, so a printed error equal to the
        # resolution can carry either answer. We count it as no miss and check the rest.
        size, resolution = abs(row["error_pct"]), row["resolution_pct"]
        row["missed"] = size > resolution
        if size != resolution and row["missed"] != (row["miss"] == "yes"):
            row.fault(f"miss '{row['miss']}' disagrees with error {row['error_pct']:+}% "
                      f"against resolution {resolution}%")

    check_unique(rows, lambda row: (row["cell"], row["process"], row["supply_V"], row["edge"], row["temperature_C"]))
    check_both_edges(rows, lambda row: (row["cell"], row["process"], row["supply_V"]))
    return rows


# GROUPING
def corners(rows):
    cells = list(dict.fromkeys(row["cell"] for row in rows))
    groups = {}
    for row in sorted(rows, key=lambda row: (cells.index(row["cell"]), EDGES.index(row["edge"]))):
        groups.setdefault((row["process"], row["supply_V"]), []).append(row)
    return sorted(groups.items(), key=lambda item: (PROCESSES.index(item[0][0]), item[0][1]))


def listing(items):
    return ", ".join(items) if items else "none"


def short_curve(row):
    return f"{short(row['cell'])} {row['edge']}"


def celsius(value):
    return f"{float(value):g} C"


# SECTIONS
def agreement(group):
    counts = {end: sum(row["worse_end"] == end for row in group) for end in (COLD, HOT, TIE)}
    ranked = sorted(counts.values(), reverse=True)
    if ranked[1] == 0:
        return "yes"
    if ranked[0] == ranked[1]:
        return "no, no majority end"
    majority = max(counts, key=counts.get)
    return "no: " + ", ".join(short_curve(row) for row in group if row["worse_end"] != majority)


def worse_end_table(curves):
    print("### Worse end by corner and supply")
    print()
    print(f"| process | supply | worse at {COLD} | worse at {HOT} | tie | cells agree |")
    print("|---|---|---|---|---|---|")
    for (process, supply), group in corners(curves):
        ends = [listing([f"{short_curve(row)} ({row['difference_pct']:+.2f}%)"
                         for row in group if row["worse_end"] == end]) for end in (COLD, HOT, TIE)]
        print(f"| {process} | {supply:.2f} V | {' | '.join(ends)} | {agreement(group)} |")


def inversion_point_table(curves):
    print("### Inversion points")
    print()
    print("| process | supply | interior minimum (span) | falls to 125 C | no inversion |")
    print("|---|---|---|---|---|")
    for (process, supply), group in corners(curves):
        interior = [f"{short_curve(row)} at {row['inversion_point_C']:.0f} C "
                    f"({row['span_low_C']:.0f} to {row['span_high_C']:.0f} C)"
                    for row in group if row["inversion"] == "interior"]
        whole = sum(row["inversion"] == "whole_range" for row in group)
        none = sum(row["inversion"] == "none" for row in group)
        print(f"| {process} | {supply:.2f} V | {listing(interior)} | {whole} | {none} |")


def voltage_table(voltages):
    words = {"falling": f"{COLD} worse below", "rising": f"{HOT} worse below"}
    print("### Inversion voltage")
    print()
    print("| cell | process | edge | bracket | inversion voltage | sign change |")
    print("|---|---|---|---|---|---|")
    for row in voltages:
        low, high = row["supply_low_V"], row["supply_high_V"]
        if row["sign_change"] == "none":
            bracket = voltage = "none"
            change = (f"no sign change from {low:.2f} to {high:.2f} V, "
                      f"g = {row['g_low_ps']:+.1f} ps and {row['g_high_ps']:+.1f} ps")
        else:
            bracket = f"{low:.2f} to {high:.2f} V"
            voltage = f"{row['inversion_voltage_V']:.4f} V +/- {row['uncertainty_mV']:.1f} mV"
            change = words[row["sign_change"]]
        print(f"| {short(row['cell'])} | {row['process']} | {row['edge']} | {bracket} | {voltage} | {change} |")


def spline_table(errors):
    print("### Spline against direct runs")
    print()
    print("| process | points | median \\|error\\| | worst error | misses |")
    print("|---|---|---|---|---|")
    for process in PROCESSES:
        points = [row for row in errors if row["process"] == process]
        if not points:
            continue
        median = statistics.median(abs(row["error_pct"]) for row in points)
        worst = max(points, key=lambda row: abs(row["error_pct"]))
        where = f"{short(worst['cell'])} {worst['supply_V']:.2f} V {worst['edge']} at {celsius(worst['temperature_C'])}"
        misses = sum(row["missed"] for row in points)
        print(f"| {process} | {len(points)} | {median:.4f}% | {worst['error_pct']:+.4f}% ({where}) | {misses} |")
    print()

    missed = {}
    for row in errors:
        if row["missed"]:
            missed.setdefault(curve_name(row), []).append(f"{row['error_pct']:+.4f}% at {celsius(row['temperature_C'])}")
    if not missed:
        print("No curve misses by more than the resolution.")
    for name, points in missed.items():
        text = points[0] if len(points) == 1 else ", ".join(points[:-1]) + " and " + points[-1]
        print(f"- {name} misses by {text}")


def main():
    if len(sys.argv) != 2:
        fail("usage: inversion_report.py build/study")
    folder = Path(sys.argv[1])
    curves = read_inversion(folder)
    voltages = read_voltages(folder)
    errors = read_errors(folder)

    # Round half up on the decimal text to avoid 1.10185 V printing as 1.1018 V
    decimal.getcontext().rounding = decimal.ROUND_HALF_UP
    worse_end_table(curves)
    print()
    inversion_point_table(curves)
    print()
    voltage_table(voltages)
    print()
    spline_table(errors)


if __name__ == "__main__":
    main()
