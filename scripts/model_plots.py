#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_plots.py    datasheet plots and tables from the model runs
# -----------------------------------------------------------------------------
"""Plots the runs of benches/model.toml and benches/diff_model.toml and prints their tables in Markdown.

Usage: model_plots.py sweep SINGLE_FOLDER DIFF_FOLDER PNG
       model_plots.py nf SINGLE_FOLDER DIFF_FOLDER PNG
       model_plots.py delta RUN_FOLDER...
       model_plots.py diff_delta RUN_FOLDER...
"""

import json
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = range(11)


def runs(folder, bench):
    paths = sorted(Path(folder).glob(f"spec/{bench}/*/model.json"))
    if not paths:
        raise SystemExit(f"model_plots: no {bench} runs under {folder}")
    results = [json.loads(path.read_text()) for path in paths]
    return sorted(results, key=lambda result: result["temperature_c"])


CHANNELS = ("single-ended", "differential")


def sweep(folders, png):
    figure, axes = plt.subplots(1, 2, figsize=(10.4, 4.2), dpi=110, sharey=True)
    tables = []
    for axis, name, folder in zip(axes, CHANNELS, folders):
        results = runs(folder, "model_sweep")
        for result in results:
            axis.plot(CODES, result["gain_db"], marker="o", markersize=3, label=f"{result['temperature_c']:.0f} C")
        axis.plot(CODES, [-8 + 2 * code for code in CODES], color="black", linestyle=":", label="nominal")
        axis.set_xlabel("gain code")
        axis.set_title(f"{name.capitalize()} model, {results[0]['corner']}, {results[0]['vdd']:.2f} V")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, ncol=2)
        tables.append((name, results))
    axes[0].set_ylabel("gain at the pins (dB)")
    figure.tight_layout()
    figure.savefig(png)

    for name, results in tables:
        print(f"{name.capitalize()} channel, model gain:")
        print()
        temperatures = [f"{result['temperature_c']:.0f} C (dB)" for result in results]
        print("| code | " + " | ".join(temperatures) + " |")
        print("|---|" + "---|" * len(results))
        for code in CODES:
            print(f"| {code} | " + " | ".join(f"{result['gain_db'][code]:.2f}" for result in results) + " |")
        print()


def noise_figure(folders, png):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    tables = []
    for (name, folder), color in zip(zip(CHANNELS, folders), ("tab:blue", "tab:orange")):
        result = runs(folder, "model_nf")[0]
        measured = {int(code): value for code, value in result["channel_nf_db"].items()}
        axes.plot(result["gain_db"], result["nf_db"], marker="o", markersize=3, color=color,
                  label=f"{name} model, every code")
        axes.plot([result["gain_db"][code] for code in measured], list(measured.values()), linestyle="none",
                  marker="s", markersize=7, markerfacecolor="none", color=color,
                  label=f"{name} channel .noise, codes 0, 5, 10")
        tables.append((name, result, measured))
    axes.set_xlabel("gain at the pins (dB)")
    axes.set_ylabel("noise figure from 50 ohm at 1 MHz (dB)")
    axes.set_title(f"{tables[0][1]['corner']}, {tables[0][1]['temperature_c']:.0f} C, {tables[0][1]['vdd']:.2f} V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)

    for name, result, measured in tables:
        print(f"{name.capitalize()} channel, from 50 ohm on each input pin:")
        print()
        print("| code | gain (dB) | input impedance (ohm) | noise (nV/rtHz) | NF, model (dB) | NF, channel (dB) |")
        print("|---|---|---|---|---|---|")
        for code in CODES:
            channel = f"{measured[code]:.2f}" if code in measured else ""
            print(f"| {code} | {result['gain_db'][code]:.2f} | {result['zin_ohm'][code]:.0f} | "
                  f"{result['noise_nv'][code]:.1f} | {result['nf_db'][code]:.2f} | {channel} |")
        print()


DELTA_TERMS = ("pair", "opamps", "r1_r2", "ri_rf", "string", "total")


def delta(folders):
    print("| corner | samples | " + " | ".join(f"sigma {term} (mV)" for term in DELTA_TERMS)
          + " | worst total (mV) | window (mV) | least margin (mV) |")
    print("|---|---|" + "---|" * (len(DELTA_TERMS) + 3))
    for folder in folders:
        paths = sorted(Path(folder).glob("spec/model_delta/*/delta.json"))
        if len(paths) < 2:
            raise SystemExit(f"model_plots: fewer than two mismatch samples under {folder}")
        results = [json.loads(path.read_text()) for path in paths]
        sigma = [statistics.stdev(result["terms_mv"][term] for result in results) for term in DELTA_TERMS]
        totals = [result["terms_mv"]["total"] for result in results]
        worst = max(totals, key=abs)
        margin = min(min(low - total, total - high)
                     for (low, high), total in ((result["window_mv"], result["terms_mv"]["total"])
                                                for result in results))
        low = min(result["window_mv"][0] for result in results)
        high = max(result["window_mv"][1] for result in results)
        print(f"| {results[0]['corner']} | {len(results)} | " + " | ".join(f"{value:.2f}" for value in sigma)
              + f" | {worst:.2f} | {high:.1f} to {low:.1f} | {margin:.2f} |")


DIFF_DELTA_TERMS = ("quad", "string", "step", "r_mean")


def diff_delta(folders):
    print("| corner | samples | " + " | ".join(f"sigma {term} (mV)" for term in DIFF_DELTA_TERMS)
          + " | worst step (mV) | window (mV) | least margin (mV) |")
    print("|---|---|" + "---|" * (len(DIFF_DELTA_TERMS) + 3))
    for folder in folders:
        paths = sorted(Path(folder).glob("spec/model_delta/*/delta.json"))
        if len(paths) < 2:
            raise SystemExit(f"model_plots: fewer than two mismatch samples under {folder}")
        results = [json.loads(path.read_text()) for path in paths]
        sigma = [statistics.stdev(result["terms_mv"][term] for result in results) for term in DIFF_DELTA_TERMS]
        steps = [result["terms_mv"]["step"] for result in results]
        worst = max(steps, key=abs)
        margin = min(min(low - step, step - high)
                     for (low, high), step in ((result["window_mv"], result["terms_mv"]["step"])
                                               for result in results))
        low = min(result["window_mv"][0] for result in results)
        high = max(result["window_mv"][1] for result in results)
        print(f"| {results[0]['corner']} | {len(results)} | " + " | ".join(f"{value:.3f}" for value in sigma)
              + f" | {worst:.3f} | {high:.1f} to {low:.1f} | {margin:.2f} |")


def main(arguments):
    if len(arguments) >= 2 and arguments[0] in ("delta", "diff_delta"):
        (delta if arguments[0] == "delta" else diff_delta)(arguments[1:])
        return
    if len(arguments) != 4 or arguments[0] not in ("sweep", "nf"):
        raise SystemExit(__doc__)
    kind, single, differential, png = arguments
    (sweep if kind == "sweep" else noise_figure)((single, differential), png)


if __name__ == "__main__":
    main(sys.argv[1:])
