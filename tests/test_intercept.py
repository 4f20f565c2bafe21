# -----------------------------------------------------------------------------
# test_intercept.py    iip3 bench post script on written waveforms
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from embvga import intercept
from embvga.harmonics import MeasurementError
from embvga.waveforms import WaveformError, read_wrdata

TIME = np.arange(0, 12e-6 + 0.5e-9, 1e-9)
F1, F2 = 0.9e6, 1.1e6

# gain and cubic term of a memoryless channel with a known intercept
LINEAR = 3.5
CUBIC = -2.0
IIP3_PEAK = np.sqrt(4 * LINEAR / (3 * abs(CUBIC)))


def two_tone(peak):
    return peak * (np.sin(2 * np.pi * F1 * TIME) + np.sin(2 * np.pi * F2 * TIME))


def cubic_channel(peak, linear=LINEAR, cubic=CUBIC):
    signal = two_tone(peak)
    return 0.5 + signal, 0.8 + linear * signal + cubic * signal ** 3


def tone(amplitude, frequency):
    return amplitude * np.sin(2 * np.pi * frequency * TIME)


def write_wave(path, pin, out, rows=None):
    table = np.column_stack([TIME, pin, TIME, out])
    lines = [" ".join(f"{number:.12e}" for number in row) for row in table]
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")


# Known intercept

def test_cubic_channel_gives_its_intercept():
    pin, out = cubic_channel(0.05)
    result = intercept.intercept(TIME, pin, out)
    assert result["iip3_dbv"] == pytest.approx(20 * np.log10(IIP3_PEAK / np.sqrt(2)), abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(result["iip3_dbv"] + 13.01, abs=0.01)
    assert result["pin_tone_pk_mv"] == pytest.approx(50.0, rel=1e-3)
    assert result["out_f1_dbv"] == pytest.approx(20 * np.log10(LINEAR * 0.05 / np.sqrt(2)), abs=0.05)
    assert result["out_im3_low_dbv"] == pytest.approx(result["out_im3_high_dbv"], abs=0.01)
    assert result["im3_dbc"] == pytest.approx(20 * np.log10(0.75 * abs(CUBIC) / LINEAR * 0.05 ** 2), abs=0.05)


def test_intercept_does_not_follow_the_tone_level():
    small = intercept.intercept(TIME, *cubic_channel(0.025))
    large = intercept.intercept(TIME, *cubic_channel(0.05))
    assert small["iip3_dbv"] == pytest.approx(large["iip3_dbv"], abs=0.05)
    slopes = intercept.slopes(large, small)
    assert slopes["low"] == pytest.approx(3.0, abs=0.02)
    assert slopes["high"] == pytest.approx(3.0, abs=0.02)


def test_stronger_cubic_lowers_the_intercept():
    weak = intercept.intercept(TIME, *cubic_channel(0.05, cubic=-2.0))
    strong = intercept.intercept(TIME, *cubic_channel(0.05, cubic=-8.0))
    assert weak["iip3_dbv"] - strong["iip3_dbv"] == pytest.approx(10 * np.log10(4), abs=0.05)


# Unequal sidebands

@pytest.mark.parametrize("lower, upper", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_worse_sideband_is_taken(lower, upper):
    peak, gain = 0.05, 3.5
    pin = 0.5 + two_tone(peak)
    out = (0.8 + tone(gain * peak, F1) + tone(gain * peak, F2)
           + tone(lower, 2 * F1 - F2) + tone(upper, 2 * F2 - F1))
    result = intercept.intercept(TIME, pin, out)
    worst = max(lower, upper)
    assert result["iip3_dbv"] == pytest.approx(20 * np.log10(np.sqrt(peak ** 2 * gain * peak / worst) / np.sqrt(2)),
                                               abs=0.02)
    assert result["im3_dbc"] == pytest.approx(20 * np.log10(worst / (gain * peak)), abs=0.02)
    assert result["out_im3_low_dbv"] == pytest.approx(20 * np.log10(lower / np.sqrt(2)), abs=0.02)
    assert result["out_im3_high_dbv"] == pytest.approx(20 * np.log10(upper / np.sqrt(2)), abs=0.02)


# Inputs that must fail

def test_im3_at_the_floor_fails():
    pin, out = cubic_channel(0.05)
    with pytest.raises(MeasurementError, match="above the floor"):
        intercept.intercept(TIME, pin, out + tone(1e-4, 1.0e6))


def test_missing_tone_fails():
    pin = 0.5 + tone(0.05, F1)
    with pytest.raises(MeasurementError, match="missing"):
        intercept.intercept(TIME, pin, 0.8 + 3.5 * (pin - 0.5))


def test_coarse_waveform_fails():
    pin, out = cubic_channel(0.05)
    with pytest.raises(MeasurementError, match="coarsely"):
        intercept.intercept(TIME[::200], pin[::200], out[::200])


def test_truncated_file_fails(tmp_path, monkeypatch, capsys):
    for code, pin_mv in intercept.CASES:
        write_wave(tmp_path / f"iip3_c{code}_{pin_mv}mv.txt", *cubic_channel(pin_mv / 1000), rows=6000)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert intercept.main() == 1
    assert "short of" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert intercept.main() == 1


def test_empty_file_fails(tmp_path):
    (tmp_path / "iip3_c10_50mv.txt").write_text("")
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(tmp_path / "iip3_c10_50mv.txt", intercept.NAMES)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "iip3_c10_50mv.txt").write_text("0 0.5 0 0.8\n1e-9 0.5 1e-9 nan?\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "iip3_c10_50mv.txt", intercept.NAMES)


# Whole post script

def test_main_prints_every_case(tmp_path, monkeypatch, capsys):
    for code, pin_mv in intercept.CASES:
        write_wave(tmp_path / f"iip3_c{code}_{pin_mv}mv.txt", *cubic_channel(pin_mv / 1000))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert intercept.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 20 * np.log10(IIP3_PEAK / np.sqrt(2))
    assert float(printed["iip3_dbv_c10_50mv"]) == pytest.approx(expected, abs=0.05)
    assert float(printed["iip3_dbv_c0_25mv"]) == pytest.approx(expected, abs=0.05)
    assert float(printed["im3_low_slope_c10"]) == pytest.approx(3.0, abs=0.02)
    assert float(printed["im3_high_slope_c0"]) == pytest.approx(3.0, abs=0.02)
