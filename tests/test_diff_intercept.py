# -----------------------------------------------------------------------------
# test_diff_intercept.py    differential iip3 post script on written waveforms
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from embvga import diff_intercept, intercept
from embvga.harmonics import MeasurementError
from embvga.waveforms import WaveformError, read_wrdata

TIME = np.arange(0, 12e-6 + 0.5e-9, 1e-9)
F1, F2 = 0.9e6, 1.1e6

# gain and cubic term of a memoryless differential channel
LINEAR = 3.5
CUBIC = -2.0
IIP3_PEAK = np.sqrt(4 * LINEAR / (3 * abs(CUBIC)))
IIP3_DBV = 20 * np.log10(IIP3_PEAK / np.sqrt(2))


def tone(amplitude, frequency):
    return amplitude * np.sin(2 * np.pi * frequency * TIME)


def two_tone(peak):
    return tone(peak, F1) + tone(peak, F2)


def channel(peak, cubic=CUBIC, common=0.0, extra=0.0):
    """Pins and outputs for a differential two-tone drive of peak per tone.

    common is a cubic term that both outputs carry alike, which the
    differential reading must reject, and extra is added to outp - outn.
    """
    pin = two_tone(peak)
    out = LINEAR * pin + cubic * pin ** 3 + extra
    shared = 0.5 + common * pin ** 3 + 0.3 * pin ** 2
    return {"inp": 0.5 + pin / 2, "inn": 0.5 - pin / 2, "outp": shared + out / 2, "outn": shared - out / 2}


def write_wave(path, waves, rows=None):
    table = np.column_stack([value for name in diff_intercept.NAMES for value in (TIME, waves[name])])
    lines = [" ".join(f"{number:.12e}" for number in row) for row in table]
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")


# Known intercept

def test_cubic_channel_gives_its_intercept():
    result = diff_intercept.differential(TIME, channel(0.05))
    assert result["pin_tone_pk_mv"] == pytest.approx(50.0, rel=1e-3)
    assert result["iip3_dbv"] == pytest.approx(IIP3_DBV, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(IIP3_DBV + 10.0, abs=0.05)
    assert result["out_f1_dbv"] == pytest.approx(20 * np.log10(LINEAR * 0.05 / np.sqrt(2)), abs=0.05)
    assert result["im3_dbc"] == pytest.approx(20 * np.log10(0.75 * abs(CUBIC) / LINEAR * 0.05 ** 2), abs=0.05)


def test_common_mode_terms_are_rejected():
    plain = diff_intercept.differential(TIME, channel(0.05))
    shared = diff_intercept.differential(TIME, channel(0.05, common=-20.0))
    assert shared["iip3_dbv"] == pytest.approx(plain["iip3_dbv"], abs=0.01)
    assert shared["out_im3_low_dbv"] == pytest.approx(plain["out_im3_low_dbv"], abs=0.01)


def test_stronger_cubic_lowers_the_intercept():
    weak = diff_intercept.differential(TIME, channel(0.05, cubic=-2.0))
    strong = diff_intercept.differential(TIME, channel(0.05, cubic=-8.0))
    assert weak["iip3_dbv"] - strong["iip3_dbv"] == pytest.approx(10 * np.log10(4), abs=0.05)


@pytest.mark.parametrize("lower, upper", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_worse_sideband_is_taken(lower, upper):
    peak = 0.05
    waves = channel(peak, cubic=0.0, extra=tone(lower, 2 * F1 - F2) + tone(upper, 2 * F2 - F1))
    result = diff_intercept.differential(TIME, waves)
    worst = max(lower, upper)
    expected = 20 * np.log10(np.sqrt(peak ** 2 * LINEAR * peak / worst) / np.sqrt(2))
    assert result["iip3_dbv"] == pytest.approx(expected, abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(expected + 10.0, abs=0.02)


# Inputs that must fail

def test_pins_in_phase_fail():
    waves = channel(0.05)
    waves["inn"] = waves["inp"].copy()
    with pytest.raises(MeasurementError, match="missing"):
        diff_intercept.differential(TIME, waves)


def test_truncated_file_fails(tmp_path, monkeypatch, capsys):
    for code, pin_mv in intercept.CASES:
        write_wave(tmp_path / f"iip3_c{code}_{pin_mv}mv.txt", channel(pin_mv / 2000), rows=6000)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert diff_intercept.main() == 1
    assert "short of" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert diff_intercept.main() == 1


def test_empty_file_fails(tmp_path, monkeypatch):
    for code, pin_mv in intercept.CASES:
        (tmp_path / f"iip3_c{code}_{pin_mv}mv.txt").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert diff_intercept.main() == 1
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(tmp_path / "iip3_c10_50mv.txt", diff_intercept.NAMES)


def test_single_ended_file_fails(tmp_path):
    write_wave(tmp_path / "iip3_c10_50mv.txt", channel(0.025))
    text = (tmp_path / "iip3_c10_50mv.txt").read_text().splitlines()
    (tmp_path / "iip3_c10_50mv.txt").write_text("\n".join(" ".join(line.split()[:4]) for line in text) + "\n")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(tmp_path / "iip3_c10_50mv.txt", diff_intercept.NAMES)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "iip3_c10_50mv.txt").write_text("0 0.5 0 0.5 0 0.8 0 0.8\n1e-9 0.5 1e-9 0.5 1e-9 nan? 1e-9 0.8\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "iip3_c10_50mv.txt", diff_intercept.NAMES)


# Whole post script

def test_main_prints_every_case(tmp_path, monkeypatch, capsys):
    for code, pin_mv in intercept.CASES:
        write_wave(tmp_path / f"iip3_c{code}_{pin_mv}mv.txt", channel(pin_mv / 1000))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert diff_intercept.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_dbv_c10_50mv"]) == pytest.approx(IIP3_DBV, abs=0.05)
    assert float(printed["iip3_dbm_c0_25mv"]) == pytest.approx(IIP3_DBV + 10.0, abs=0.05)
    assert float(printed["pin_tone_pk_mv_c0_25mv"]) == pytest.approx(25.0, rel=1e-3)
    assert float(printed["im3_low_slope_c10"]) == pytest.approx(3.0, abs=0.02)
    assert float(printed["im3_high_slope_c0"]) == pytest.approx(3.0, abs=0.02)
