#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_plots.py    datasheet plots and tables from the model runs
# -----------------------------------------------------------------------------
"""Plots the runs of benches/model.toml and prints their tables in Markdown.

Usage: model_plots.py sweep RUN_FOLDER PNG
       model_plots.py nf RUN_FOLDER PNG
       model_plots.py delta RUN_FOLDER...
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


def sweep(folder, png):
    results = runs(folder, "model_sweep")
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    for result in results:
        axes.plot(CODES, result["gain_db"], marker="o", markersize=3, label=f"{result['temperature_c']:.0f} C")
    axes.plot(CODES, [-8 + 2 * code for code in CODES], color="black", linestyle=":", label="nominal")
    axes.set_xlabel("gain code")
    axes.set_ylabel("gain at the pin (dB)")
    axes.set_title(f"Model, {results[0]['corner']} process, {results[0]['vdd']:.2f} V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(png)

    temperatures = [f"{result['temperature_c']:.0f} C (dB)" for result in results]
    print("| code | " + " | ".join(temperatures) + " |")
    print("|---|" + "---|" * len(results))
    for code in CODES:
        print(f"| {code} | " + " | ".join(f"{result['gain_db'][code]:.2f}" for result in results) + " |")


def noise_figure(folder, png):
    result = runs(folder, "model_nf")[0]
    measured = {int(code): value for code, value in result["channel_nf_db"].items()}
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    axes.plot(result["gain_db"], result["nf_db"], marker="o", markersize=3, label="model, every code")
    axes.plot([result["gain_db"][code] for code in measured], list(measured.values()), linestyle="none",
              marker="s", markersize=7, markerfacecolor="none", color="black",
              label="channel .noise, codes 0, 5, 10")
    axes.set_xlabel("gain at the pin (dB)")
    axes.set_ylabel("noise figure from 50 ohm at 1 MHz (dB)")
    axes.set_title(f"{result['corner']}, {result['temperature_c']:.0f} C, {result['vdd']:.2f} V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)

    print("| code | gain (dB) | input impedance (ohm) | noise (nV/rtHz) | NF, model (dB) | NF, channel (dB) |")
    print("|---|---|---|---|---|---|")
    for code in CODES:
        channel = f"{measured[code]:.2f}" if code in measured else ""
        print(f"| {code} | {result['gain_db'][code]:.2f} | {result['zin_ohm'][code]:.0f} | "
              f"{result['noise_nv'][code]:.1f} | {result['nf_db'][code]:.2f} | {channel} |")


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


def main(arguments):
    if len(arguments) >= 2 and arguments[0] == "delta":
        delta(arguments[1:])
        return
    if len(arguments) != 3 or arguments[0] not in ("sweep", "nf"):
        raise SystemExit(__doc__)
    kind, folder, png = arguments
    (sweep if kind == "sweep" else noise_figure)(folder, png)


if __name__ == "__main__":
    main(sys.argv[1:])
