#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet_table.py    figure tables from characterisation runs
# -----------------------------------------------------------------------------

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class TableError(ValueError):
    """A run that gave no figures, or not the ones asked for."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise TableError(f"{where}: '{text}' is not finite")
    return value


def run_folder(folder, bench):
    """The corner and the folder of the one run of bench under an --out folder."""
    runs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise TableError(f"{folder}: {len(runs)} runs of {bench}, expected one")
    return runs[0].name, runs[0]


def exit_status(folder):
    path = folder.parent / f"{folder.name}.rc"
    if not path.is_file():
        raise TableError(f"{path}: no exit status of the run")
    return int(number(path.read_text().strip(), path))


def printed(run, asked=None):
    """Every figure that the deck and its post script printed.

    With asked, only the asked names must be printed once, because some CI
    decks print a row's figure once for each code.
    """
    figures = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if not path.is_file():
            if name == "run.log":
                raise TableError(f"{path}: no such file")
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            if match[1] in figures and (asked is None or match[1] in asked):
                raise TableError(f"{path}: {match[1]} is printed twice")
            figures[match[1]] = number(match[2], f"{path}: {match[1]}")
    return figures


def row_values(folder, corner):
    """Rows judged in the run, from its spec/values.csv, as name to value or None."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a table of rows")
        values = {}
        for entry in reader:
            if entry["where"] != corner:
                continue
            try:
                values[entry["row"]] = number(entry["value"], path)
            except TableError:
                values[entry["row"]] = None
    return values


def collect(folder, bench, names, rows):
    """The corner and the asked figures of one run, or TableError where it failed."""
    corner, run = run_folder(folder, bench)
    status = exit_status(folder)
    if rows:
        values = row_values(folder, corner)
        unmeasured = [row for row in rows if values.get(row) is None]
        if unmeasured:
            raise TableError(f"{folder}: rows {', '.join(unmeasured)} were not measured (exit {status})")
    elif status != 0:
        raise TableError(f"{folder}: the run exited with {status}")
    figures = printed(run)
    missing = [name for name in names if name not in figures]
    if missing:
        raise TableError(f"{folder}: no {', '.join(missing)}")
    return corner, {name: figures[name] for name in names}


# -----------------------------------------------------------------------------
# Mismatch samples
# -----------------------------------------------------------------------------

def sample_folders(folder, bench, count):
    """The corner and the folders of its count samples under an --out folder."""
    runs = sorted(path.name for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    nominal = [name for name in runs if "_sample_" not in name]
    if len(nominal) != 1:
        raise TableError(f"{folder}: {len(nominal)} nominal runs of {bench}, expected one")
    corner = nominal[0]
    expected = {f"{corner}_sample_{index}" for index in range(1, count + 1)}
    found = set(runs) - {corner}
    if found != expected:
        raise TableError(f"{folder}: {len(found)} sample runs of {bench} at {corner}, expected {count} "
                         f"numbered 1 to {count}")
    return corner, [folder / "spec" / bench / f"{corner}_sample_{index}" for index in range(1, count + 1)]


def sampled_row_values(folder, corner):
    """Every value of each row at the corner and its samples, as name to list."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    where = re.compile(rf"^{re.escape(corner)}( sample [0-9]+)?$")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a table of rows")
        values = {}
        for entry in reader:
            if not where.match(entry["where"] or ""):
                continue
            try:
                value = number(entry["value"], path)
            except TableError:
                value = None
            values.setdefault(entry["row"], []).append(value)
    return values


def collect_samples(folder, bench, names, rows, count):
    """The corner and every sample's value of each asked figure."""
    corner, runs = sample_folders(folder, bench, count)
    status = exit_status(folder)
    if rows:
        values = sampled_row_values(folder, corner)
        unmeasured = [row for row in rows if not values.get(row) or None in values[row]]
        if unmeasured:
            raise TableError(f"{folder}: rows {', '.join(unmeasured)} were not measured (exit {status})")
    elif status != 0:
        raise TableError(f"{folder}: the run exited with {status}")
    samples = {name: [] for name in names}
    for run in runs:
        figures = printed(run, set(names))
        missing = [name for name in names if name not in figures]
        if missing:
            raise TableError(f"{run}: no {', '.join(missing)}")
        for name in names:
            samples[name].append(figures[name])
    return corner, samples


def worst(values, end):
    return min(values) if end == "min" else max(values)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def markdown(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    def row(cells):
        return "| " + " | ".join(str(cell).rjust(width) for cell, width in zip(cells, widths)) + " |"
    return "\n".join([row(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
                     + [row(cells) for cells in lines])


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of figures from signoff sim runs")
    parser.add_argument("bench")
    parser.add_argument("folders", nargs="+", type=Path, help="--out folders, one a corner")
    parser.add_argument("--figures", required=True, help="names, with commas; {code} expands over --codes")
    parser.add_argument("--codes", help="first and last code, as 0-10: one table a figure, a row a code")
    parser.add_argument("--rows", default="",
                        help="rows of the bench, with commas: a run that missed one still counts when all were measured")
    parser.add_argument("--samples", type=int,
                        help="mismatch samples of each run: the worst and the median of each figure, "
                             "named as NAME:min or NAME:max by the end that is worst")
    arguments = parser.parse_args(argv)
    if arguments.samples is not None:
        return sampled_table(parser, arguments)

    templates = [name.strip() for name in arguments.figures.split(",") if name.strip()]
    codes = [None]
    if arguments.codes:
        first, _, last = arguments.codes.partition("-")
        codes = list(range(int(first), int(last) + 1))
    names = [template.format(code=code) for template in templates for code in codes]
    rows = [row.strip() for row in arguments.rows.split(",") if row.strip()]

    results, failures = [], []
    for folder in arguments.folders:
        try:
            results.append(collect(folder, arguments.bench, names, rows))
        except TableError as error:
            failures.append(str(error))

    if results and arguments.codes:
        for template in templates:
            header = ["code"] + [corner for corner, _ in results]
            lines = [[code] + [f"{figures[template.format(code=code)]:.2f}" for _, figures in results]
                     for code in codes]
            print(f"\n{template.format(code='N')}\n")
            print(markdown(header, lines))
    elif results:
        lines = [[corner] + [f"{figures[name]:.2f}" for name in names] for corner, figures in results]
        print()
        print(markdown(["corner"] + names, lines))
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


def sampled_table(parser, arguments):
    if arguments.samples < 1 or arguments.codes:
        parser.error("--samples needs a count of at least 1 and takes no --codes")
    ends = {}
    for entry in arguments.figures.split(","):
        name, _, end = entry.strip().partition(":")
        if not name:
            continue
        if end not in ("min", "max"):
            parser.error(f"{entry.strip()}: name the worst end of a sampled figure, as NAME:min or NAME:max")
        ends[name] = end
    if not ends:
        parser.error("no figures")
    rows = [row.strip() for row in arguments.rows.split(",") if row.strip()]

    results, failures = [], []
    for folder in arguments.folders:
        try:
            results.append(collect_samples(folder, arguments.bench, list(ends), rows, arguments.samples))
        except TableError as error:
            failures.append(str(error))

    if results:
        header = ["figure", "over samples"] + [corner for corner, _ in results]
        lines = []
        for name, end in ends.items():
            lines.append([name, f"worst ({end})"] + [f"{worst(samples[name], end):.2f}" for _, samples in results])
            lines.append([name, "median"] + [f"{statistics.median(samples[name]):.2f}" for _, samples in results])
        print(f"\n{arguments.samples} mismatch samples at each corner\n")
        print(markdown(header, lines))
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
