# -----------------------------------------------------------------------------
# thd_level.py    input level at 1 % THD, codes 0, 5 and 10
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

from embvga.harmonics import MeasurementError, distortion
from embvga.waveforms import WaveformError, read_wrdata

FREQUENCY     = 1e6
CYCLES        = 4
LIMIT_PCT     = 1.0
PIN_TOLERANCE = 0.05
CODES         = (0, 5, 10)

# levels at the pins in mV peak (differential for the differential channel),
# in the order that each deck steps them
LEVELS_MV = {
    "single": (60, 85, 110, 135, 160, 185, 210, 240, 280, 330),
    "diff":   (70, 100, 140, 200, 280, 400, 560, 800),
}
NAMES = {
    "single": ("in", "out"),
    "diff":   ("inp", "inn", "outp", "outn"),
}
FILE = re.compile(r"^thd_level_c(\d+)_(\d+)mv\.txt$")


class RangeError(ValueError):
    """A sweep that gives no level at the THD limit."""


def file_name(code, level_mv):
    return f"thd_level_c{code}_{level_mv}mv.txt"


def point(time, waves, channel, level_mv):
    """Pin level in mV peak and THD in percent of one run at one level."""
    if channel == "single":
        pin, out = waves["in"], waves["out"]
    else:
        pin, out = waves["inp"] - waves["inn"], waves["outp"] - waves["outn"]
    pin_mv = 1000 * distortion(time, pin, FREQUENCY, CYCLES)["fundamental"]
    if abs(pin_mv - level_mv) > PIN_TOLERANCE * level_mv:
        raise MeasurementError(
            f"the pin sees {pin_mv:.2f} mV peak, where {level_mv} mV was set")
    return pin_mv, distortion(time, out, FREQUENCY, CYCLES)["thd_pct"]


def crossing(levels, thds, limit=LIMIT_PCT):
    """Level where THD first rises through limit, interpolated on log scales.

    levels must rise. The level below the crossing must be under the limit, so
    a sweep that starts above it or never reaches it gives no answer.
    """
    if len(levels) != len(thds) or len(levels) < 2:
        raise RangeError("a sweep needs at least two levels with one THD each")
    if any(second <= first for first, second in zip(levels, levels[1:])):
        raise RangeError("the levels do not rise")
    if any(not (math.isfinite(value) and value > 0) for value in list(levels) + list(thds)):
        raise RangeError("a level or THD is not a positive number")
    if thds[0] >= limit:
        raise RangeError(f"THD is {thds[0]:.3g} % at the lowest level, {levels[0]:.4g} mV")
    for index in range(1, len(levels)):
        if thds[index] >= limit:
            low, high = levels[index - 1], levels[index]
            fraction = (math.log(limit) - math.log(thds[index - 1])) / \
                       (math.log(thds[index]) - math.log(thds[index - 1]))
            return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
    raise RangeError(f"THD stays under {limit:g} % up to {levels[-1]:.4g} mV")


def sweeps(folder, channel):
    """Pin levels and THD of every code, and the error of every code that failed."""
    folder = Path(folder)
    expected = {file_name(code, level): (code, level)
                for code in CODES for level in LEVELS_MV[channel]}
    found = {path.name for path in folder.glob("thd_level_c*")}
    unexpected = sorted(found - set(expected))
    if unexpected:
        raise WaveformError(f"{folder}: {', '.join(unexpected)} not in the level list")

    results, errors = {}, {}
    for code in CODES:
        points = []
        try:
            for level in LEVELS_MV[channel]:
                time, waves = read_wrdata(folder / file_name(code, level), NAMES[channel])
                points.append((level, *point(time, waves, channel, level)))
        except (WaveformError, MeasurementError) as error:
            errors[code] = str(error)
            continue
        results[code] = points
    return results, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="input level at 1 % THD from the thd_level runs")
    parser.add_argument("channel", choices=sorted(LEVELS_MV))
    parser.add_argument("folder", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    arguments = parser.parse_args(argv)

    try:
        results, errors = sweeps(arguments.folder, arguments.channel)
    except WaveformError as error:
        print(f"thd_level: {error}", file=sys.stderr)
        return 1

    # THD at every level, then the level at the limit
    for code, points in results.items():
        for level, pin_mv, thd in points:
            print(f"pin_mv_c{code}_{level}mv = {pin_mv:.6g}")
            print(f"thd_pct_c{code}_{level}mv = {thd:.6g}")
    for code, points in results.items():
        try:
            level = crossing([pin for _, pin, _ in points], [thd for _, _, thd in points])
        except RangeError as error:
            errors[code] = str(error)
            continue
        print(f"level_1pct_mv_c{code} = {level:.6g}")

    for code in sorted(errors):
        print(f"thd_level: code {code}: {errors[code]}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
