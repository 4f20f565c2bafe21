# -----------------------------------------------------------------------------
# test_harmonics.py    tone, gain and distortion measurements
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from embvga.harmonics import MeasurementError, distortion, spectrum, tone_gain

FREQUENCY = 1e6


def tone(harmonics, cycles=10, step=1e-9, offset=0.5, phase=0.3):
    """A waveform with the given peak amplitude of each order, on a slightly uneven grid."""
    time = np.arange(0, cycles / FREQUENCY, step)
    time[1:-1] += 0.2 * step * np.sin(np.arange(1, time.size - 1))
    values = np.full_like(time, offset)
    for order, amplitude in harmonics.items():
        values += amplitude * np.sin(2 * np.pi * order * FREQUENCY * time + order * phase)
    return time, values


# known answers

def test_fundamental_amplitude():
    time, values = tone({1: 0.1})
    assert distortion(time, values, FREQUENCY)["fundamental"] == pytest.approx(0.1, rel=1e-3)


def test_double_amplitude_reads_double():
    time, values = tone({1: 0.2})
    assert distortion(time, values, FREQUENCY)["fundamental"] == pytest.approx(0.2, rel=1e-3)


def test_known_harmonics():
    time, values = tone({1: 0.5, 2: 0.004, 3: 0.0015})
    result = distortion(time, values, FREQUENCY)
    assert result["hd2_pct"] == pytest.approx(0.8, rel=1e-2)
    assert result["hd3_pct"] == pytest.approx(0.3, rel=1e-2)
    assert result["thd_pct"] == pytest.approx(np.hypot(0.8, 0.3), rel=1e-2)


def test_third_harmonic_is_not_read_as_second():
    time, values = tone({1: 0.5, 3: 0.005})
    result = distortion(time, values, FREQUENCY)
    assert result["hd2_pct"] < 0.01
    assert result["hd3_pct"] == pytest.approx(1.0, rel=1e-2)


def test_higher_harmonic_counts_in_thd():
    time, values = tone({1: 0.5, 7: 0.0025})
    assert distortion(time, values, FREQUENCY)["thd_pct"] == pytest.approx(0.5, rel=1e-2)


def test_mean_is_kept_apart():
    time, values = tone({1: 0.1}, offset=0.8)
    assert spectrum(time, values, FREQUENCY)[0].real == pytest.approx(0.8, abs=1e-4)


def test_gain_and_its_sign():
    time, stimulus = tone({1: 0.1})
    _, response = tone({1: 0.35}, offset=0.8)
    gain = tone_gain(time, stimulus, response, FREQUENCY)
    assert gain.real == pytest.approx(3.5, rel=1e-3)
    inverted = 1.6 - response
    assert tone_gain(time, stimulus, inverted, FREQUENCY).real == pytest.approx(-3.5, rel=1e-3)


def test_gain_is_not_inverted_by_argument_order():
    time, small = tone({1: 0.1})
    _, large = tone({1: 0.4})
    assert abs(tone_gain(time, small, large, FREQUENCY)) == pytest.approx(4.0, rel=1e-3)
    assert abs(tone_gain(time, large, small, FREQUENCY)) == pytest.approx(0.25, rel=1e-3)


# inputs that must fail

def test_truncated_waveform_fails():
    time, values = tone({1: 0.1}, cycles=5)
    with pytest.raises(MeasurementError, match="short of"):
        distortion(time, values, FREQUENCY, cycles=8)


def test_empty_waveform_fails():
    with pytest.raises(MeasurementError, match="empty"):
        distortion(np.array([]), np.array([]), FREQUENCY)


def test_not_a_number_fails():
    time, values = tone({1: 0.1})
    values[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        distortion(time, values, FREQUENCY)


def test_time_going_back_fails():
    time, values = tone({1: 0.1})
    time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasurementError, match="does not increase"):
        distortion(time, values, FREQUENCY)


def test_coarse_sampling_fails():
    time, values = tone({1: 0.1}, step=2e-7)
    with pytest.raises(MeasurementError, match="coarsely"):
        distortion(time, values, FREQUENCY)


def test_lengths_must_agree():
    time, values = tone({1: 0.1})
    with pytest.raises(MeasurementError):
        distortion(time, values[:-1], FREQUENCY)


def test_silent_stimulus_fails():
    time, values = tone({1: 0.1})
    with pytest.raises(MeasurementError, match="no tone"):
        tone_gain(time, np.zeros_like(time), values, FREQUENCY)
