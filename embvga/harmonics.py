# -----------------------------------------------------------------------------
# harmonics.py    tone amplitude, gain and distortion
# -----------------------------------------------------------------------------

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def _window(time, values, frequency, cycles, samples_per_cycle):
    """The last whole cycles, resampled on a uniform grid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and values must be one-dimensional and of one length")
    if time.size < 2:
        raise MeasurementError("the waveform is empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if frequency <= 0 or cycles < 1:
        raise MeasurementError("the tone needs a positive frequency and at least one cycle")
    span = cycles / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError(
            f"the waveform spans {time[-1] - time[0]:.4g} s, short of {cycles} cycles ({span:.4g} s)")
    count = cycles * samples_per_cycle
    grid = time[-1] - span + np.arange(count) * (span / count)
    grid[0] = max(grid[0], time[0])
    coarsest = np.max(np.diff(time)[time[1:] > grid[0]], initial=0.0)
    if coarsest > 1 / (8 * frequency):
        raise MeasurementError("the waveform is sampled too coarsely for the tone")
    return np.interp(grid, time, values)


def spectrum(time, values, frequency, cycles=8, harmonics=9, samples_per_cycle=512):
    """Complex amplitudes (peak) of the fundamental and its harmonics, index 1 to harmonics.

    Index 0 holds the mean. The window is the last whole cycles, so no leakage
    window is needed.
    """
    if harmonics < 1 or 2 * harmonics >= samples_per_cycle:
        raise MeasurementError("harmonics must lie between 1 and half the samples of a cycle")
    grid = _window(time, values, frequency, cycles, samples_per_cycle)
    bins = np.fft.rfft(grid) / grid.size
    amplitudes = np.empty(harmonics + 1, dtype=complex)
    amplitudes[0] = bins[0].real
    for order in range(1, harmonics + 1):
        amplitudes[order] = 2 * bins[order * cycles]
    return amplitudes


def distortion(time, values, frequency, cycles=8, harmonics=9):
    """Fundamental peak, and HD2, HD3 and THD in percent of the fundamental."""
    amplitudes = np.abs(spectrum(time, values, frequency, cycles, harmonics))
    fundamental = amplitudes[1]
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    return {
        "fundamental": fundamental,
        "hd2_pct": 100 * amplitudes[2] / fundamental,
        "hd3_pct": 100 * amplitudes[3] / fundamental,
        "thd_pct": 100 * np.sqrt(np.sum(amplitudes[2:] ** 2)) / fundamental,
    }


def tone_gain(time, stimulus, response, frequency, cycles=8):
    """Complex gain of response over stimulus at the tone: its sign shows an inversion."""
    source = spectrum(time, stimulus, frequency, cycles, 1)[1]
    if abs(source) == 0:
        raise MeasurementError("no tone in the stimulus")
    return spectrum(time, response, frequency, cycles, 1)[1] / source
