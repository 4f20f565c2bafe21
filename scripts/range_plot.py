#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# range_plot.py    THD against input level, both channels
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_table import TableError, printed, run_folder  # noqa: E402

CODES  = (0, 5, 10)
COLORS = {0: "tab:blue", 5: "tab:green", 10: "tab:red"}
POINT  = re.compile(r"^thd_pct_c(\d+)_(\d+)mv$")


def sweeps(folder):
    """Pin level and THD of every level, by code, from one thd_level run."""
    corner, run = run_folder(folder, "thd_level")
    figures = printed(run)
    curves = {code: [] for code in CODES}
    for name, thd in figures.items():
        match = POINT.match(name)
        if not match or int(match[1]) not in curves:
            continue
        pin = figures.get(f"pin_mv_c{match[1]}_{match[2]}mv")
        if pin is None:
            raise TableError(f"{run}: {name} has no pin level")
        curves[int(match[1])].append((pin, thd))
    empty = [str(code) for code, points in curves.items() if len(points) < 2]
    if empty:
        raise TableError(f"{run}: no sweep at code {', '.join(empty)}")
    return corner, {code: sorted(points) for code, points in curves.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot of THD against input level")
    parser.add_argument("single", type=Path, help="--out folder of the single-ended run")
    parser.add_argument("diff", type=Path, help="--out folder of the differential run")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)

    try:
        channels = [("single-ended", "-", *sweeps(arguments.single)),
                    ("differential", "--", *sweeps(arguments.diff))]
    except TableError as error:
        print(f"range_plot: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for label, style, corner, curves in channels:
        for code, points in curves.items():
            pins, thds = zip(*points)
            axes.loglog(pins, thds, style, marker="o", markersize=3, color=COLORS[code],
                        label=f"{label}, code {code} ({corner})")
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%.0f"))
    axes.tick_params(axis="x", which="minor", labelsize=7)
    axes.set_xlabel("input level at the pins (mV peak)")
    axes.set_ylabel("THD (%)")
    axes.set_title("THD at 1 MHz against input level")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
