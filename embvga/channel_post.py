# -----------------------------------------------------------------------------
# channel_post.py    gain figures of the channel bench
# -----------------------------------------------------------------------------

import sys

import numpy as np

from embvga.harmonics import MeasurementError, tone_gain
from embvga.waveforms import read_wrdata, run_post

FREQUENCY = 1e6
CYCLES = 4

# (code, end of its window in s)
WINDOWS = ((10, 6.0e-6), (0, 12.0e-6))


def gains(time, waves):
    """Gain in dB from the input pin to the output over each window."""
    result = {}
    for code, end in WINDOWS:
        if time[-1] < end * (1 - 1e-9):
            raise MeasurementError(f"the run ends at {time[-1]:.4g} s, before the code {code} window")
        inside = time <= end * (1 + 1e-9)
        gain = tone_gain(time[inside], waves["in"][inside], waves["out"][inside], FREQUENCY, CYCLES)
        if gain.real <= 0:
            raise MeasurementError(f"code {code}: the output is inverted")
        result[code] = 20 * np.log10(abs(gain))
    return result


def figures(time, waves):
    """Gain at code 10, gain at code 0 and the span between them."""
    result = gains(time, waves)
    return {"gain_db": result[10], "code0_db": result[0], "span_db": result[10] - result[0]}


def main():
    return run_post("channel_post", lambda folder: figures(*read_wrdata(folder / "channel_wave.txt", ("in", "out"))),
                    (MeasurementError,))


if __name__ == "__main__":
    sys.exit(main())
