# -----------------------------------------------------------------------------
# diff_thd_post.py    distortion figures of the differential thd bench
# -----------------------------------------------------------------------------

import sys

import numpy as np

from embvga.harmonics import MeasurementError, distortion, spectrum, tone_gain
from embvga.waveforms import read_wrdata, run_post

FREQUENCY = 1e6
CYCLES = 8
PIN_PEAK_MIN = 0.100
NAMES = ("inp", "inn", "outp", "outn", "vcm", "xa", "xb")


def figures(time, waves):
    """Every figure of the bench, read differentially at the pins."""
    pin = waves["inp"] - waves["inn"]
    out = waves["outp"] - waves["outn"]
    drive = distortion(time, pin, FREQUENCY, CYCLES)
    if drive["fundamental"] < PIN_PEAK_MIN:
        raise MeasurementError(
            f"the pins see {1000 * drive['fundamental']:.2f} mV peak differential, "
            f"short of {1000 * PIN_PEAK_MIN:.0f} mV")
    output = distortion(time, out, FREQUENCY, CYCLES)
    gain = tone_gain(time, pin, out, FREQUENCY, CYCLES)
    window = time >= time[-1] - CYCLES / FREQUENCY
    common = (waves["outp"] + waves["outn"]) / 2 - waves["vcm"]
    virtual = spectrum(time, waves["xa"] - waves["xb"], FREQUENCY, CYCLES, 1)
    result = {
        "pin_pk_mv": 1000 * drive["fundamental"],
        "thd_pct": output["thd_pct"],
        "hd2_pct": output["hd2_pct"],
        "hd3_pct": output["hd3_pct"],
        "gain_db": 20 * np.log10(abs(gain)),
        "gain_phase_deg": np.degrees(np.angle(gain)),
        "out_pk_mv": 1000 * output["fundamental"],
        "virtual_ground_pk_mv": 1000 * abs(virtual[1]),
        "out_cm_mv": 1000 * np.mean(common[window]),
    }
    for name in ("outp", "outn"):
        result[f"{name}_max_v"] = waves[name][window].max()
        result[f"{name}_min_v"] = waves[name][window].min()
    return result


def main():
    return run_post("diff_thd_post", lambda folder: figures(*read_wrdata(folder / "thd_wave.txt", NAMES)),
                    (MeasurementError,))


if __name__ == "__main__":
    sys.exit(main())
