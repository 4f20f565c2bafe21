#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# typical.py    channel benches side by side at tt
# -----------------------------------------------------------------------------
"""Runs the benches of one or more configurations at tt, a few at a time.

Usage: python3 scripts/typical.py --out DIR [--jobs N] CONFIG BENCH... [CONFIG BENCH...]

Each configuration (a .toml path) is followed by its benches, and every bench
of every configuration shares one pool of jobs. One results table is printed
for each configuration, copied row by row from the spec/table.md that signoff
leaves in each run folder, so every figure and status in it is signoff's.
"""

import argparse
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CORNER = "tt"
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
LOG_TAIL = 12


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def config_benches(path, seen=None):
    """Bench names of a configuration and of every file that it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    names = [bench["name"] for bench in data.get("bench", [])]
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        names += config_benches(include, seen)
    return names


def check_list(config, benches):
    known = config_benches(config)
    errors = []
    for bench in benches:
        if bench not in known:
            errors.append(f"{bench} is not a bench of {config}")
    for bench in known:
        if bench not in benches:
            errors.append(f"{bench} is a bench of {config} but is not in the list")
    repeated = sorted({bench for bench in benches if benches.count(bench) > 1})
    if repeated:
        errors.append("listed more than once: " + " ".join(repeated))
    return errors


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def clock(seconds):
    minutes, seconds = divmod(int(round(seconds)), 60)
    return f"{minutes:3d}:{seconds:02d}"


class Run:
    def __init__(self, config, bench, out):
        self.config = config
        self.bench = bench
        self.folder = out / bench
        self.log = out / f"{bench}.log"
        self.command = ["signoff", "sim", config, bench, "--corner", CORNER,
                        "--samples", "0", "-j", "1", "--out", str(self.folder)]
        self.process = None
        self.started = None
        self.seconds = None
        self.status = None

    def start(self):
        self.started = time.monotonic()
        with open(self.log, "w") as log:
            try:
                self.process = subprocess.Popen(self.command, stdout=log,
                                                stderr=subprocess.STDOUT)
            except OSError as error:
                log.write(f"{' '.join(self.command)}: {error}\n")

    def poll(self):
        if self.process is None:
            self.status = 127
            self.seconds = time.monotonic() - self.started
            return True
        status = self.process.poll()
        if status is None:
            return False
        self.status = status
        self.seconds = time.monotonic() - self.started
        return True


def run_all(runs, jobs):
    start = time.monotonic()
    waiting = list(runs)
    running = []
    done = 0

    def say(text):
        print(f"[{clock(time.monotonic() - start)}] {text}", flush=True)

    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                run = waiting.pop(0)
                run.start()
                running.append(run)
                say(f"started  {run.bench:<10} running: "
                    + " ".join(item.bench for item in running))
            time.sleep(1)
            for run in list(running):
                if run.poll():
                    running.remove(run)
                    done += 1
                    say(f"finished {run.bench:<10} in {clock(run.seconds).strip()}, "
                        f"exit {run.status} ({done} of {len(runs)} done)")
    except KeyboardInterrupt:
        started = [run.process for run in running if run.process is not None]
        for process in started:
            process.terminate()
        for process in started:
            process.wait()
        raise
    return time.monotonic() - start


# -----------------------------------------------------------------------------
# Results table
# -----------------------------------------------------------------------------

def table_rows(path):
    """Rows of one spec/table.md, each as a dict of its columns."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} has no header")
    header = tuple(cell.strip() for cell in lines[0].strip("|").split("|"))
    if header != TABLE_COLUMNS:
        raise ValueError(f"{path} has the header {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise ValueError(f"{path} has a row of {len(cells)} cells: {line}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def results(runs):
    table = [("bench", "row", "limit", "figure", "source")]
    problems = {}
    for run in runs:
        if run.status != 0:
            problems[run] = [f"signoff sim exited {run.status}"]
        path = run.folder / "spec" / "table.md"
        try:
            rows = table_rows(path)
        except (OSError, ValueError) as error:
            problems.setdefault(run, []).append(f"no results table ({error})")
            continue
        if not rows:
            table.append((run.bench, "(no row in its spec/table.md)", "", "", ""))
        for row in rows:
            figure = f"{row['Worst']} {row['Unit']}".strip()
            table.append((run.bench, row["Row"], row["Limit"], figure, row["Status"]))
    return table, problems


def print_table(table):
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    for number, line in enumerate(table):
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
        if number == 0:
            print("  ".join("-" * width for width in widths))


def write_table(table, path):
    lines = ["| " + " | ".join(table[0]) + " |", "|" + "---|" * len(table[0])]
    lines += ["| " + " | ".join(line) + " |" for line in table[1:]]
    path.write_text("\n".join(lines) + "\n")


def groups(items):
    """Configurations and their benches from CONFIG BENCH... [CONFIG BENCH...]."""
    result = []
    for item in items:
        if item.endswith(".toml"):
            result.append((item, []))
        elif not result:
            raise ValueError(f"bench {item} comes before any configuration")
        else:
            result[-1][1].append(item)
    if not result:
        raise ValueError("no configuration given")
    for config, benches in result:
        if not benches:
            raise ValueError(f"{config} has no bench listed")
    names = [Path(config).stem for config, _ in result]
    if len(set(names)) != len(names):
        raise ValueError("a configuration is listed twice")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("items", nargs="+", metavar="CONFIG BENCH...")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        configs = groups(args.items)
    except ValueError as error:
        parser.error(str(error))

    # bench lists against the configurations
    errors = []
    for config, benches in configs:
        errors += check_list(config, benches)
    if errors:
        for error in errors:
            print(f"typical: {error}", file=sys.stderr)
        return 2

    # benches in the order given, one folder a configuration when there are
    # several
    runs = []
    for config, benches in configs:
        out = args.out / Path(config).stem if len(configs) > 1 else args.out
        out.mkdir(parents=True, exist_ok=True)
        runs += [Run(config, bench, out) for bench in benches]
        print(f"{len(benches)} benches of {config} at {CORNER}, no mismatch samples, "
              f"in {out}/", flush=True)
    print(f"{args.jobs} at a time", flush=True)
    seconds = run_all(runs, args.jobs)

    # tables from signoff's own
    problems = {}
    for config, _ in configs:
        own = [run for run in runs if run.config == config]
        table, found = results(own)
        problems.update(found)
        write_table(table, own[0].log.parent / "table.md")
        print(f"\n{config}\n")
        print_table(table)
    print()
    print(f"wall time {clock(seconds).strip()}")
    for run, problem in problems.items():
        print(f"\n{run.config} {run.bench}: {', '.join(problem)}; last lines of {run.log}:")
        lines = run.log.read_text(errors="replace").splitlines()
        for line in lines[-LOG_TAIL:]:
            print(f"    {line}")
    if problems:
        failed = " ".join(f"{Path(run.config).stem}:{run.bench}" for run in problems)
        print(f"\ntypical: failed or missed a row: {failed}")
        return 1
    print("\ntypical: every run ended with exit 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
