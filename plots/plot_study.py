#!/usr/bin/python3
import os
import re
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.ticker import MaxNLocator

EXTRAPOLATION = "extrapolation of the models"
MODEL_TEMP_HIGH = 125.0
FIGURE_SIZE = (6, 4)  # inches, at 100 dpi
DPI = 100
EDGE_STYLE = {"rise": "-", "fall": "--"}


def fail(message):
    sys.exit(f"plot_study: {message}")


# FIELD READERS
NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")
WORD = re.compile(r"[A-Za-z0-9_]+")


def number(text):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"unreadable number '{text}'")
    return float(text)


def optional_number(text):
    return None if text == "" else number(text)


def optional_integer(text):
    if text == "":
        return None
    if not text.isdigit():
        raise ValueError(f"unreadable integer '{text}'")
    return int(text)


def word(text):
    if not WORD.fullmatch(text):
        raise ValueError(f"'{text}' is not a cell or process name")
    return text


def choice(*values):
    def read(text):
        if text not in values:
            raise ValueError(f"unknown value '{text}'")
        return text
    return read


LAUNCH_EDGE = choice("rise", "fall")


# ROW CHECKS
def check_sweep_row(row):
    expected_kind = "summary of both edges" if row["edge"] == "mean" else "measured"
    if row["kind"] != expected_kind:
        raise ValueError(f"kind '{row['kind']}' does not fit edge {row['edge']}")
    extrapolated = row["temperature_C"] > MODEL_TEMP_HIGH + 1e-9
    if extrapolated != (row["model_range"] == EXTRAPOLATION):
        raise ValueError(f"model_range '{row['model_range']}' does not fit {row['temperature_C']:g} C")


def check_voltage_row(row):
    bisected = ["inversion_voltage_V", "uncertainty_mV", "bracket_mV", "slope_ps_per_V", "steps"]
    if row["sign_change"] == "none":
        filled = [column for column in bisected if row[column] is not None]
        if filled:
            raise ValueError(f"{filled[0]} must be empty where sign_change is none")
    else:
        missing = [column for column in bisected if row[column] is None]
        if missing:
            raise ValueError(f"{missing[0]} is empty where sign_change is {row['sign_change']}")
        if row["steps"] > 10:
            raise ValueError(f"{row['steps']} bisection steps, at most 10 expected")


# TABLES
SWEEP = [
    ("cell", word), ("process", word), ("supply_V", number), ("temperature_C", number),
    ("edge", choice("rise", "fall", "mean")), ("delay_ps", number),
    ("kind", choice("measured", "summary of both edges")), ("model_range", choice("inside", EXTRAPOLATION)),
]
INVERSION = [
    ("cell", word), ("process", word), ("supply_V", number), ("edge", LAUNCH_EDGE),
    ("inversion", choice("none", "interior", "whole_range")), ("inversion_point_C", number),
    ("minimum_delay_ps", number), ("span_low_C", number), ("span_high_C", number),
    ("worse_end", choice("-40 C", "125 C", "tie")), ("delay_m40C_ps", number), ("delay_125C_ps", number),
    ("difference_pct", number), ("resolution_pct", number),
]
INVERSION_VOLTAGE = [
    ("cell", word), ("process", word), ("edge", LAUNCH_EDGE), ("sign_change", choice("falling", "rising", "none")),
    ("supply_low_V", number), ("supply_high_V", number), ("g_low_ps", number), ("g_high_ps", number),
    ("inversion_voltage_V", optional_number), ("uncertainty_mV", optional_number), ("bracket_mV", optional_number),
    ("slope_ps_per_V", optional_number), ("resolution_pct", number), ("steps", optional_integer),
]
INVERSION_G = [
    ("cell", word), ("process", word), ("edge", LAUNCH_EDGE), ("supply_V", number), ("delay_m40C_ps", number),
    ("delay_125C_ps", number), ("g_ps", number), ("source", choice("sweep", "scan", "bisection")),
]
CURVE_ERROR = [
    ("cell", word), ("process", word), ("supply_V", number), ("edge", LAUNCH_EDGE), ("temperature_C", number),
    ("spline_ps", number), ("direct_ps", number), ("error_pct", number), ("resolution_pct", number),
    ("miss", choice("yes", "no")),
]


def read_table(folder, name, columns, check=None, unique=None):
    path = os.path.join(folder, name)
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        fail(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        fail(f"{path}: not UTF-8 text")

    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    header = ",".join(column for column, _ in columns)
    if not lines or lines[0] != header:
        fail(f"{path}:1: header is not '{header}'")

    rows = []
    seen = {}
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(columns):
            fail(f"{path}:{line_number}: {len(fields)} fields, {len(columns)} expected")
        row = {}
        for (column, read), field in zip(columns, fields):
            try:
                row[column] = read(field)
            except ValueError as error:
                fail(f"{path}:{line_number}: {column}: {error}")
        try:
            if check:
                check(row)
        except ValueError as error:
            fail(f"{path}:{line_number}: {error}")
        if unique:
            key = tuple(row[column] for column in unique)
            if key in seen:
                fail(f"{path}:{line_number}: repeats line {seen[key]}")
            seen[key] = line_number
        rows.append(row)

    if not rows:
        fail(f"{path}:1: header without data rows")
    return rows


# FIGURES
def new_figure():
    return plt.subplots(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(path)


def in_order(values):
    return list(dict.fromkeys(values))


def plot_u_curves(sweep, inversion, out):
    curves = defaultdict(list)
    for row in sweep:
        if row["edge"] != "mean":
            key = (row["cell"], row["process"], row["supply_V"], row["edge"])
            curves[key].append((row["temperature_C"], row["delay_ps"], row["model_range"] == EXTRAPOLATION))
    minima = defaultdict(list)
    for row in inversion:
        if row["inversion"] in ("interior", "whole_range"):
            key = (row["cell"], row["process"], row["supply_V"], row["edge"])
            minima[key].append((row["inversion_point_C"], row["minimum_delay_ps"]))

    for cell, process in in_order((key[0], key[1]) for key in curves):
        supplies = sorted({key[2] for key in curves if key[:2] == (cell, process)})
        figure, axes = new_figure()
        handles = []
        marked = extrapolated = False
        hottest = MODEL_TEMP_HIGH

        for index, supply in enumerate(supplies):
            colour = plt.cm.tab10(index % 10)
            handles.append(Line2D([], [], color=colour, label=f"{supply:.2f} V"))
            for edge, style in EDGE_STYLE.items():
                key = (cell, process, supply, edge)
                points = sorted(curves.get(key, []))
                inside = [point for point in points if not point[2]]
                beyond = [point for point in points if point[2]]
                axes.plot([point[0] for point in inside], [point[1] for point in inside],
                          color=colour, linestyle=style, linewidth=1.2)
                if beyond:
                    extrapolated = True
                    hottest = max(hottest, beyond[-1][0])
                    axes.plot([point[0] for point in beyond], [point[1] for point in beyond], linestyle="none",
                              marker="o", markersize=5, markerfacecolor="none", markeredgecolor=colour)
                for temperature, delay in minima.get(key, []):
                    marked = True
                    axes.plot(temperature, delay, linestyle="none", marker="v", markersize=6, color=colour)

        handles.append(Line2D([], [], color="black", linestyle="-", label="rise launch"))
        handles.append(Line2D([], [], color="black", linestyle="--", label="fall launch"))
        if marked:
            handles.append(Line2D([], [], color="black", linestyle="none", marker="v", label="inversion point"))
        if extrapolated:
            axes.axvspan(MODEL_TEMP_HIGH, hottest + 5, color="0.93", zorder=0)
            axes.text((MODEL_TEMP_HIGH + hottest + 5) / 2, 0.5, EXTRAPOLATION, transform=axes.get_xaxis_transform(),
                      rotation=90, ha="center", va="center", fontsize="small", color="0.3")
            handles.append(Line2D([], [], color="black", linestyle="none", marker="o", markerfacecolor="none",
                                  label="extrapolated"))

        axes.set_xlabel("temperature (C)")
        axes.set_ylabel("chain delay (ps)")
        axes.set_title(f"{cell}, {process}")
        axes.grid(True, linewidth=0.4, alpha=0.5)
        figure.legend(handles=handles, loc="outside right upper", fontsize="small")
        save(figure, out, f"u_{cell}_{process}.png")


def plot_g(inversion_g, inversion_voltage, out):
    processes = in_order(row["process"] for row in inversion_g + inversion_voltage)
    colours = {process: plt.cm.tab10(index % 10) for index, process in enumerate(processes)}

    for cell in in_order(row["cell"] for row in inversion_g + inversion_voltage):
        figure, axes = new_figure()
        axes.axhline(0, color="0.4", linewidth=0.8)

        lines = defaultdict(list)
        for row in inversion_g:
            if row["cell"] == cell:
                lines[(row["process"], row["edge"])].append((row["supply_V"], row["g_ps"]))
        for (process, edge), points in lines.items():
            points.sort()
            axes.plot([point[0] for point in points], [point[1] for point in points], color=colours[process],
                      linestyle=EDGE_STYLE[edge], marker=".", markersize=4, linewidth=1.2, label=f"{process} {edge}")

        label = "inversion voltage +/- uncertainty"
        for row in inversion_voltage:
            if row["cell"] == cell and row["sign_change"] != "none":
                axes.errorbar(row["inversion_voltage_V"], 0, xerr=row["uncertainty_mV"] / 1000, fmt="o",
                              markersize=5, markerfacecolor="white", color=colours[row["process"]], capsize=4,
                              label=label)
                label = None

        axes.set_xlabel("supply (V)")
        axes.set_ylabel("g = d(-40 C) - d(125 C) (ps)")
        axes.set_title(cell)
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.legend(loc="best", fontsize="small")
        save(figure, out, f"g_{cell}.png")


def plot_errors(curve_error, out):
    for process in in_order(row["process"] for row in curve_error):
        rows = [row for row in curve_error if row["process"] == process]
        errors = [row["error_pct"] for row in rows]
        resolution = max(row["resolution_pct"] for row in rows)
        misses = sum(row["miss"] == "yes" for row in rows)
        limit = max(1.25 * resolution, 1.05 * max(abs(error) for error in errors))

        figure, axes = new_figure()
        axes.hist(errors, bins=30, range=(-limit, limit), color="tab:blue", edgecolor="white")
        for side in (-1, 1):
            axes.axvline(side * resolution, color="tab:red", linestyle="--", linewidth=1,
                         label=f"resolution +/- {resolution:.3f}%" if side > 0 else None)
        axes.set_xlabel("spline - direct (%)")
        axes.set_ylabel("points")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        noun = "miss" if misses == 1 else "misses"
        axes.set_title(f"spline against direct runs, {process}: {misses} {noun} in {len(errors)} points")
        axes.legend(loc="upper right", fontsize="small")
        save(figure, out, f"error_{process}.png")


def main():
    if len(sys.argv) != 2:
        fail("usage: plot_study.py STUDY_DIR (for example build/study)")
    folder = sys.argv[1]

    # Every table is read and checked before any figure is written, so a bad file leaves no partial set.
    sweep = read_table(folder, "sweep.csv", SWEEP, check_sweep_row,
                       unique=("cell", "process", "supply_V", "temperature_C", "edge"))
    inversion = read_table(folder, "inversion.csv", INVERSION, unique=("cell", "process", "supply_V", "edge"))
    inversion_voltage = read_table(folder, "inversion_voltage.csv", INVERSION_VOLTAGE, check_voltage_row)
    inversion_g = read_table(folder, "inversion_g.csv", INVERSION_G)
    curve_error = read_table(folder, "curve_error.csv", CURVE_ERROR)

    out = os.path.join(folder, "plots")
    os.makedirs(out, exist_ok=True)
    plot_u_curves(sweep, inversion, out)
    plot_g(inversion_g, inversion_voltage, out)
    plot_errors(curve_error, out)


if __name__ == "__main__":
    main()
