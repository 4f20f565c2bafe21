# -----------------------------------------------------------------------------
# diff_intercept.py    two-tone intercept figures of the differential iip3 bench
# -----------------------------------------------------------------------------

import sys

import numpy as np

from embvga import intercept
from embvga.harmonics import MeasurementError
from embvga.waveforms import read_wrdata, run_post

# The intercept in dBm is the differential pin voltage taken across the
# 100 ohm of the two sources in series, not the power that the pins take.
DBM_100_OHM = 10 * np.log10(1e3 / 100)

NAMES = ("inp", "inn", "outp", "outn")


def differential(time, waves):
    """Tone and IM3 figures of one case, read differentially at the pins."""
    case = intercept.intercept(time, waves["inp"] - waves["inn"], waves["outp"] - waves["outn"])
    case["iip3_dbm"] = case["iip3_dbv"] + DBM_100_OHM
    return case


def figures(folder):
    """Figures of every case, with the IM3 slope of each code."""
    result = {}
    cases = {}
    for code, pin_mv in intercept.CASES:
        time, waves = read_wrdata(folder / f"iip3_c{code}_{pin_mv}mv.txt", NAMES)
        cases[code, pin_mv] = differential(time, waves)
        for name, value in cases[code, pin_mv].items():
            result[f"{name}_c{code}_{pin_mv}mv"] = value
    for code in sorted({code for code, _ in intercept.CASES}, reverse=True):
        levels = sorted(pin_mv for case, pin_mv in intercept.CASES if case == code)
        for side, slope in intercept.slopes(cases[code, levels[-1]], cases[code, levels[0]]).items():
            result[f"im3_{side}_slope_c{code}"] = slope
    return result


def main():
    return run_post("diff_intercept", figures, (MeasurementError,))


if __name__ == "__main__":
    sys.exit(main())
