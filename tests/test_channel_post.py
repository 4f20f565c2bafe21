# -----------------------------------------------------------------------------
# test_channel_post.py    gain windows of the channel bench
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from embvga.channel_post import figures, main
from embvga.harmonics import MeasurementError


def run(gain_high=3.8, gain_low=0.35, end=12e-6, sign=1):
    time = np.arange(0, end + 1e-9, 2e-9)
    pin = 0.5 + 0.0176 * np.sin(2 * np.pi * 1e6 * time)
    gain = np.where(time <= 6.0e-6 + 1e-12, gain_high, gain_low)
    out = 0.8 + sign * gain * (pin - 0.5)
    return time, {"in": pin, "out": out}


def test_known_gains_and_span():
    result = figures(*run())
    assert result["gain_db"] == pytest.approx(20 * np.log10(3.8), abs=0.01)
    assert result["code0_db"] == pytest.approx(20 * np.log10(0.35), abs=0.01)
    assert result["span_db"] == pytest.approx(20 * np.log10(3.8 / 0.35), abs=0.02)


def test_windows_are_not_swapped():
    result = figures(*run(gain_high=0.35, gain_low=3.8))
    assert result["span_db"] < 0


def test_inverted_output_fails():
    with pytest.raises(MeasurementError, match="inverted"):
        figures(*run(sign=-1))


def test_run_cut_before_code0_window_fails():
    with pytest.raises(MeasurementError, match="before the code 0 window"):
        figures(*run(end=9e-6))


def test_main_fails_on_a_garbled_or_empty_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for text in ("0 0.5 0 0.8\n1e-9 0.5 garbled 0.8\n", ""):
        (tmp_path / "channel_wave.txt").write_text(text)
        assert main() == 1


def test_main_prints_the_known_gains(tmp_path, monkeypatch, capsys):
    time, waves = run()
    rows = np.column_stack([time, waves["in"], time, waves["out"]])
    np.savetxt(tmp_path / "channel_wave.txt", rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20 * np.log10(3.8), abs=0.01)
