#!/usr/bin/env python3
"""Table of the tempco grid from one signoff sim folder: residual, bow, dead share and f27."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

FIGURES = (
    ("residual_signed_c", "Residual, C", "{:+.2f}"),
    ("residual_uncorrected_signed_c", "Bow before curvature, C", "{:+.2f}"),
    ("dead_share_cold_pct", "Dead share at -40 C, %", "{:.2f}"),
    ("dead_share_hot_pct", "Dead share at 85 C, %", "{:.2f}"),
    ("f27_mhz", "f27, MHz", "{:.4f}"),
)
ROW = "residual"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

# Both files hold six significant digits.
AGREEMENT = 2e-5


class GridError(Exception):
    pass


def read_limit(path):
    with open(path, "rb") as handle:
        try:
            rows = tomllib.load(handle).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise GridError(f"{path}: {error}") from None
    found = [row for row in rows if row.get("name") == ROW]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise GridError(f"{path}: expected one [[spec]] row {ROW} with a max")
    return float(found[0]["max"])


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise GridError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise GridError(f"{where}: {text} is not finite")
    return value


def read_values(path):
    """The judged residual at each corner, from signoff's values.csv."""
    name = os.path.basename(path)
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise GridError(f"{name}: header is not {','.join(VALUES_HEADER)}")
    residual = {}
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise GridError(f"{name}:{line_number}: expected {len(VALUES_HEADER)} fields, found {len(line)}")
        row, where, value = line[:3]
        if row == ROW:
            residual.setdefault(where, []).append(finite_number(value, f"{name}:{line_number}"))
    return residual


def read_figures(path):
    name = os.path.basename(path)
    figures = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            match = FIGURE_LINE.match(text)
            if not match:
                raise GridError(f"{name}:{line_number}: unparsed line {text!r}")
            figure, value = match.groups()
            if figure in figures:
                raise GridError(f"{name}: {figure} given twice")
            figures[figure] = finite_number(value, f"{name}:{line_number}")
    missing = [figure for figure, _, _ in FIGURES if figure not in figures]
    if missing:
        raise GridError(f"{name}: no {', '.join(missing)}")
    return figures


def crossing_row(folder, crossing, residuals):
    """Figures of one crossing, or GridError with the reason that it failed."""
    judged = residuals.get(crossing, [])
    if len(judged) != 1:
        raise GridError("no residual in values.csv: the run failed or was never made" if not judged else "residual given twice in values.csv")
    path = os.path.join(folder, "spec", "tempco", crossing, "post.log")
    try:
        figures = read_figures(path)
    except OSError as error:
        raise GridError(f"post.log: {error.strerror}") from None
    if abs(abs(figures["residual_signed_c"]) - judged[0]) > AGREEMENT * max(judged[0], 1e-3):
        raise GridError(f"post.log gives {figures['residual_signed_c']:g} C, values.csv {judged[0]:g} C")
    return figures


def grid_table(folder, crossings, limit):
    """(lines, all met): a Markdown table with one row for every crossing, and a summary."""
    try:
        residuals, unread = read_values(os.path.join(folder, "spec", "values.csv")), None
    except OSError as error:
        residuals, unread = {}, f"values.csv: {error.strerror}"
    except (GridError, UnicodeDecodeError) as error:
        residuals, unread = {}, str(error)

    lines = ["| Crossing | " + " | ".join(title for _, title, _ in FIGURES) + " | Status |",
             "|---" * (len(FIGURES) + 2) + "|"]
    met, missed, failed, worst = [], [], [], None
    for crossing in crossings:
        try:
            if unread:
                raise GridError(unread)
            figures = crossing_row(folder, crossing, residuals)
        except (GridError, UnicodeDecodeError) as error:
            failed.append(crossing)
            lines.append(f"| {crossing} |" + " |" * len(FIGURES) + f" failed: {error} |")
            continue
        residual = figures["residual_signed_c"]
        if worst is None or abs(residual) > abs(worst[0]):
            worst = (residual, crossing)
        status = "met" if abs(residual) <= limit else "missed"
        (met if status == "met" else missed).append(crossing)
        cells = [form.format(figures[name]) for name, _, form in FIGURES]
        lines.append(f"| {crossing} | " + " | ".join(cells) + f" | {status} |")

    lines.append("")
    lines.append(f"{len(met)} of {len(crossings)} crossings within {limit:g} C")
    if worst:
        lines.append(f"largest residual {worst[0]:+.2f} C at {worst[1]}")
    if missed:
        lines.append(f"missed: {' '.join(missed)}")
    if failed:
        lines.append(f"failed: {' '.join(failed)}")
    return lines, len(met) == len(crossings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="--out folder of one signoff sim of the tempco bench")
    parser.add_argument("crossings", nargs="+", help="corner names, in the table's order")
    parser.add_argument("--limits", default="signoff/thermo.limits.toml", help="file with the residual row")
    args = parser.parse_args(argv)

    if len(set(args.crossings)) != len(args.crossings):
        print("grid.py: a crossing is named twice", file=sys.stderr)
        return 2
    try:
        limit = read_limit(args.limits)
    except (GridError, OSError) as error:
        print(f"grid.py: {error}", file=sys.stderr)
        return 2
    lines, all_met = grid_table(args.folder, args.crossings, limit)
    print("\n".join(lines))
    return 0 if all_met else 1


if __name__ == "__main__":
    sys.exit(main())
