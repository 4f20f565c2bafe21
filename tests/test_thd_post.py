# -----------------------------------------------------------------------------
# test_thd_post.py    thd bench post script on written waveforms
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from embvga import thd_post
from embvga.harmonics import MeasurementError
from embvga.waveforms import WaveformError, read_ascii_raw, read_wrdata


def write_wave(path, pin_peak=0.1005, gain=3.5, hd3=0.004, cycles=10, rows=None):
    """A wrdata file as the thd deck writes it, with known gain and HD3."""
    time = np.arange(0, cycles * 1e-6, 1e-9)
    phase = 2 * np.pi * 1e6 * time
    pin = 0.5 + pin_peak * np.sin(phase)
    signal = gain * pin_peak
    out = 0.8 + signal * np.sin(phase) + hd3 * signal * np.sin(3 * phase)
    columns = [pin, out, 0.5 - 2 * (pin - 0.5), 0.5 - 1.5 * (pin - 0.5), np.full_like(time, 0.4)]
    table = np.column_stack([value for column in columns for value in (time, column)])
    text = "\n".join(" ".join(f"{number:.12e}" for number in row) for row in table)
    if rows is not None:
        text = "\n".join(text.split("\n")[:rows])
    path.write_text(text + "\n")


def test_figures_from_known_waveform(tmp_path):
    write_wave(tmp_path / "thd_wave.txt")
    time, waves = read_wrdata(tmp_path / "thd_wave.txt", thd_post.NAMES)
    result = thd_post.figures(time, waves)
    assert result["thd_pct"] == pytest.approx(0.4, rel=1e-2)
    assert result["hd3_pct"] == pytest.approx(0.4, rel=1e-2)
    assert result["gain_db"] == pytest.approx(20 * np.log10(3.5), abs=0.01)
    assert result["pin_pk_mv"] == pytest.approx(100.5, rel=1e-3)
    assert result["out_max_v"] > 0.8 + 0.3


def test_small_pin_amplitude_fails(tmp_path):
    write_wave(tmp_path / "thd_wave.txt", pin_peak=0.088)
    time, waves = read_wrdata(tmp_path / "thd_wave.txt", thd_post.NAMES)
    with pytest.raises(MeasurementError, match="pin sees"):
        thd_post.figures(time, waves)


def test_truncated_file_fails(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "thd_wave.txt", rows=3000)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd_post.main() == 1
    assert "short of" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd_post.main() == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "thd_wave.txt").write_text("0 0.5 0 0.8\nnot numbers\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "thd_wave.txt", thd_post.NAMES)


def test_empty_file_fails(tmp_path):
    (tmp_path / "thd_wave.txt").write_text("")
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(tmp_path / "thd_wave.txt", thd_post.NAMES)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "thd_wave.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_pct"]) == pytest.approx(0.4, rel=1e-2)


def test_raw_reader_cut_short_fails(tmp_path):
    (tmp_path / "cut.raw").write_text(
        "Title: x\nPlotname: noise\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage^2-density\nValues:\n 0\t1e6\n")
    with pytest.raises(WaveformError, match="expected 2"):
        read_ascii_raw(tmp_path / "cut.raw")
