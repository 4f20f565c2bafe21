# -----------------------------------------------------------------------------
# channel_post.py    gain figures of the channel bench
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from embvga.harmonics import MeasurementError, tone_gain
from embvga.waveforms import WaveformError, read_wrdata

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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves = read_wrdata(folder / "channel_wave.txt", ("in", "out"))
        result = gains(time, waves)
    except (WaveformError, MeasurementError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {result[10]:.5g}")
    print(f"code0_db = {result[0]:.5g}")
    print(f"span_db = {result[10] - result[0]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
