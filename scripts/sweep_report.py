#!/usr/bin/env python3
"""Markdown table of inversion.csv, one row per cell, process and supply."""
import csv
import sys

COLUMNS = ["cell", "process", "supply_V", "edge", "inversion", "inversion_point_C", "minimum_delay_ps",
           "span_low_C", "span_high_C", "worse_end", "delay_m40C_ps", "delay_125C_ps", "difference_pct",
           "resolution_pct"]


def fail(message):
    sys.exit(f"sweep_report: {message}")


def read_curves(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
            header = rows[0].keys() if rows else []
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if list(header) != COLUMNS:
        fail(f"{path}: header is not the inversion.csv header")
    curves = {}
    for number, row in enumerate(rows, start=2):
        try:
            key = (row["cell"], row["process"], float(row["supply_V"]))
            curves.setdefault(key, {})[row["edge"]] = row
            for name in COLUMNS[5:9] + COLUMNS[10:]:
                float(row[name])
        except (TypeError, ValueError):
            fail(f"{path}:{number}: unreadable number")
    for key, edges in curves.items():
        if sorted(edges) != ["fall", "rise"]:
            fail(f"{path}: {key} lacks a launch edge")
    return curves


def describe(row):
    kind = row["inversion"]
    if kind == "interior":
        where = f"minimum at {float(row['inversion_point_C']):.0f} C"
    elif kind == "whole_range":
        where = "falls to 125 C"
    else:
        where = "no inversion"
    end = row["worse_end"]
    worse = f"tie ({float(row['difference_pct']):+.2f}%)" if end == "tie" else f"{end} ({float(row['difference_pct']):+.2f}%)"
    return where, worse


def main():
    if len(sys.argv) != 2:
        fail("usage: sweep_report.py build/study/inversion.csv")
    curves = read_curves(sys.argv[1])
    print("| cell | process | supply | rise launch | worse end | fall launch | worse end |")
    print("|---|---|---|---|---|---|---|")
    for (cell, process, supply), edges in curves.items():
        rise, rise_end = describe(edges["rise"])
        fall, fall_end = describe(edges["fall"])
        print(f"| `{cell}` | {process} | {supply:.2f} V | {rise} | {rise_end} | {fall} | {fall_end} |")


if __name__ == "__main__":
    main()
