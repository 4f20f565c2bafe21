# -----------------------------------------------------------------------------
# intercept.py    two-tone intercept figures of the iip3 bench
# -----------------------------------------------------------------------------

import sys

import numpy as np

from embvga.harmonics import MeasurementError, spectrum
from embvga.waveforms import read_wrdata, run_post

# tones as multiples of the 100 kHz common frequency
BASE = 1e5
TONE_LOW = 9
TONE_HIGH = 11
IM3_LOW = 2 * TONE_LOW - TONE_HIGH
IM3_HIGH = 2 * TONE_HIGH - TONE_LOW

# bins whose nearest products are of eighth order or higher
FLOOR_BINS = (8, 10, 12)

SAMPLES = 16384
FLOOR_MARGIN_DB = 20.0
TONES_APART_DB = 1.0

# The intercept in dBm is the pin voltage taken across a 50 ohm reference,
# not the power that the pin takes, because the pin is not matched.
DBM_50_OHM = 10 * np.log10(1e3 / 50)

# (code, peak of each tone at the pin in mV)
CASES = ((10, 50), (10, 25), (0, 50), (0, 25))
NAMES = ("in", "out")


def dbv(amplitude):
    """A peak amplitude in dB relative to 1 V rms."""
    return 20 * np.log10(np.abs(amplitude) / np.sqrt(2))


def tones(time, values):
    """Peak amplitudes at every multiple of BASE up to the highest bin read."""
    amplitudes = np.abs(spectrum(time, values, BASE, cycles=1, harmonics=max(FLOOR_BINS + (IM3_HIGH,)),
                                 samples_per_cycle=SAMPLES))
    time = np.asarray(time, dtype=float)
    window = time[1:] > time[-1] - 1 / BASE
    if np.max(np.diff(time)[window], initial=0.0) > 1 / (8 * IM3_HIGH * BASE):
        raise MeasurementError("the waveform is sampled too coarsely for the upper IM3 product")
    return amplitudes


def intercept(time, pin, out):
    """Tone and IM3 levels and the worse of the two input-referred intercepts."""
    source = tones(time, pin)
    response = tones(time, out)
    low, high = source[TONE_LOW], source[TONE_HIGH]
    if min(low, high) <= 0 or abs(dbv(low) - dbv(high)) > TONES_APART_DB:
        raise MeasurementError("a tone is missing at the pin, or the two differ by more than 1 dB")
    floor = max(response[index] for index in FLOOR_BINS)
    if min(response[TONE_LOW], response[TONE_HIGH]) <= 0 or min(response[IM3_LOW], response[IM3_HIGH]) <= 0:
        raise MeasurementError("a tone or an IM3 product is missing at the output")
    weaker = min(response[IM3_LOW], response[IM3_HIGH])
    if dbv(weaker) - dbv(floor) < FLOOR_MARGIN_DB:
        raise MeasurementError(
            f"IM3 stands {dbv(weaker) - dbv(floor):.1f} dB above the floor, short of {FLOOR_MARGIN_DB:.0f} dB")

    # For y = a1 x + a3 x^3, IM3 at 2f1-f2 over the f1 tone is 3/4 (a3/a1) A1 A2,
    # so the intercept peak is sqrt(A1 A2 F1 / IM3), and likewise for 2f2-f1.
    peaks = {
        "low": np.sqrt(low * high * response[TONE_LOW] / response[IM3_LOW]),
        "high": np.sqrt(low * high * response[TONE_HIGH] / response[IM3_HIGH]),
    }
    worse = min(peaks, key=peaks.get)
    adjacent = response[TONE_LOW] if worse == "low" else response[TONE_HIGH]
    worst_im3 = response[IM3_LOW] if worse == "low" else response[IM3_HIGH]
    return {
        "pin_tone_pk_mv": 1000 * np.sqrt(low * high),
        "pin_tone_dbv": dbv(np.sqrt(low * high)),
        "out_f1_dbv": dbv(response[TONE_LOW]),
        "out_f2_dbv": dbv(response[TONE_HIGH]),
        "out_im3_low_dbv": dbv(response[IM3_LOW]),
        "out_im3_high_dbv": dbv(response[IM3_HIGH]),
        "out_floor_dbv": dbv(floor),
        "im3_dbc": dbv(worst_im3) - dbv(adjacent),
        "iip3_dbv": dbv(peaks[worse]),
        "iip3_dbm": dbv(peaks[worse]) + DBM_50_OHM,
    }


def slopes(larger, smaller):
    """Rise of each IM3 product per dB of the pin tone between two levels."""
    rise = larger["pin_tone_dbv"] - smaller["pin_tone_dbv"]
    if rise < 1.0:
        raise MeasurementError("the two tone levels lie less than 1 dB apart")
    return {side: (larger[f"out_im3_{side}_dbv"] - smaller[f"out_im3_{side}_dbv"]) / rise
            for side in ("low", "high")}


def figures(folder):
    """Figures of every case, with the IM3 slope of each code."""
    result = {}
    cases = {}
    for code, pin_mv in CASES:
        time, waves = read_wrdata(folder / f"iip3_c{code}_{pin_mv}mv.txt", NAMES)
        cases[code, pin_mv] = intercept(time, waves["in"], waves["out"])
        for name, value in cases[code, pin_mv].items():
            result[f"{name}_c{code}_{pin_mv}mv"] = value
    for code in sorted({code for code, _ in CASES}, reverse=True):
        levels = sorted(pin_mv for case, pin_mv in CASES if case == code)
        for side, slope in slopes(cases[code, levels[-1]], cases[code, levels[0]]).items():
            result[f"im3_{side}_slope_c{code}"] = slope
    return result


def main():
    return run_post("intercept", figures, (MeasurementError,))


if __name__ == "__main__":
    sys.exit(main())
