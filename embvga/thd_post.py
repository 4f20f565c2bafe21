# -----------------------------------------------------------------------------
# thd_post.py    distortion figures of the thd bench
# -----------------------------------------------------------------------------

import sys

import numpy as np

from embvga.harmonics import MeasurementError, distortion, tone_gain
from embvga.waveforms import read_wrdata, run_post

FREQUENCY = 1e6
CYCLES = 8
PIN_PEAK_MIN = 0.100
NAMES = ("in", "out", "o1", "o2", "a3_tail_vsd")


def figures(time, waves):
    """Every figure of the bench, from the waveforms of one run."""
    pin = distortion(time, waves["in"], FREQUENCY, CYCLES)
    if pin["fundamental"] < PIN_PEAK_MIN:
        raise MeasurementError(
            f"the pin sees {1000 * pin['fundamental']:.2f} mV peak, short of {1000 * PIN_PEAK_MIN:.0f} mV")
    output = distortion(time, waves["out"], FREQUENCY, CYCLES)
    gain = tone_gain(time, waves["in"], waves["out"], FREQUENCY, CYCLES)
    window = time >= time[-1] - CYCLES / FREQUENCY
    result = {
        "pin_pk_mv": 1000 * pin["fundamental"],
        "thd_pct": output["thd_pct"],
        "hd2_pct": output["hd2_pct"],
        "hd3_pct": output["hd3_pct"],
        "gain_db": 20 * np.log10(abs(gain)),
        "gain_phase_deg": np.degrees(np.angle(gain)),
    }
    for name in ("out", "o1", "o2"):
        result[f"{name}_max_v"] = waves[name][window].max()
        result[f"{name}_min_v"] = waves[name][window].min()
    result["a3_tail_vsd_min_v"] = waves["a3_tail_vsd"][window].min()
    return result


def main():
    return run_post("thd_post", lambda folder: figures(*read_wrdata(folder / "thd_wave.txt", NAMES)),
                    (MeasurementError,))


if __name__ == "__main__":
    sys.exit(main())
