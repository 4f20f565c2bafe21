# -----------------------------------------------------------------------------
# test_diff_thd_post.py    differential thd post script on written waveforms
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from embvga import diff_thd_post
from embvga.harmonics import MeasurementError
from embvga.waveforms import WaveformError, read_wrdata


def write_wave(path, pin_peak=0.1005, gain=3.5, hd3=0.004, hd2_p=0.0, cm_mv=0.0, skew=0.0,
               swapped=False, cycles=10, rows=None):
    """A wrdata file as the differential thd deck writes it.

    The pins carry pin_peak differential in antiphase, the outputs gain times
    that with hd3 on both and hd2_p on outp alone. skew moves outp up and
    outn down by the same amount, which leaves the differential output as it is.
    """
    time = np.arange(0, cycles * 1e-6, 1e-9)
    phase = 2 * np.pi * 1e6 * time
    pin = pin_peak * np.sin(phase)
    signal = gain * pin_peak
    out = signal * np.sin(phase) + hd3 * signal * np.sin(3 * phase)
    common = 0.5 + cm_mv / 1000
    outp = common + out / 2 + hd2_p * signal * np.cos(2 * phase) + skew
    outn = common - out / 2 - skew
    if swapped:
        outp, outn = outn, outp
    xa = 0.5 + 0.001 * np.sin(phase)
    xb = 0.5 - 0.001 * np.sin(phase)
    columns = [0.5 + pin / 2, 0.5 - pin / 2, outp, outn, np.full_like(time, 0.5), xa, xb]
    table = np.column_stack([value for column in columns for value in (time, column)])
    text = "\n".join(" ".join(f"{number:.12e}" for number in row) for row in table)
    if rows is not None:
        text = "\n".join(text.split("\n")[:rows])
    path.write_text(text + "\n")


def figures(path):
    return diff_thd_post.figures(*read_wrdata(path, diff_thd_post.NAMES))


def test_figures_from_known_waveform(tmp_path):
    write_wave(tmp_path / "thd_wave.txt")
    result = figures(tmp_path / "thd_wave.txt")
    assert result["pin_pk_mv"] == pytest.approx(100.5, rel=1e-3)
    assert result["out_pk_mv"] == pytest.approx(351.75, rel=1e-3)
    assert result["gain_db"] == pytest.approx(20 * np.log10(3.5), abs=0.01)
    assert result["gain_phase_deg"] == pytest.approx(0.0, abs=0.5)
    assert result["thd_pct"] == pytest.approx(0.4, rel=1e-2)
    assert result["hd3_pct"] == pytest.approx(0.4, rel=1e-2)
    assert result["hd2_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["virtual_ground_pk_mv"] == pytest.approx(2.0, rel=1e-3)
    assert result["outp_max_v"] == pytest.approx(0.5 + 0.35175 / 2, rel=1e-2)
    assert result["outn_min_v"] == pytest.approx(0.5 - 0.35175 / 2, rel=1e-2)


def test_swapped_outputs_read_near_180_deg(tmp_path):
    write_wave(tmp_path / "thd_wave.txt", swapped=True)
    result = figures(tmp_path / "thd_wave.txt")
    assert abs(result["gain_phase_deg"]) == pytest.approx(180.0, abs=0.5)
    assert result["gain_db"] == pytest.approx(20 * np.log10(3.5), abs=0.01)


def test_even_harmonic_of_one_side_reaches_the_difference(tmp_path):
    write_wave(tmp_path / "thd_wave.txt", hd3=0.0, hd2_p=0.01)
    result = figures(tmp_path / "thd_wave.txt")
    assert result["hd2_pct"] == pytest.approx(1.0, rel=1e-2)
    assert result["thd_pct"] == pytest.approx(1.0, rel=1e-2)


def test_output_common_mode_against_vcm(tmp_path):
    write_wave(tmp_path / "thd_wave.txt", cm_mv=-3.0)
    assert figures(tmp_path / "thd_wave.txt")["out_cm_mv"] == pytest.approx(-3.0, abs=1e-3)


@pytest.mark.parametrize("skew", (0.05, -0.05))
def test_each_output_keeps_its_own_extremes(tmp_path, skew):
    write_wave(tmp_path / "thd_wave.txt", skew=skew)
    result = figures(tmp_path / "thd_wave.txt")
    half = 0.35175 / 2
    assert result["outp_max_v"] == pytest.approx(0.5 + half + skew, abs=2e-3)
    assert result["outp_min_v"] == pytest.approx(0.5 - half + skew, abs=2e-3)
    assert result["outn_max_v"] == pytest.approx(0.5 + half - skew, abs=2e-3)
    assert result["outn_min_v"] == pytest.approx(0.5 - half - skew, abs=2e-3)
    assert result["out_cm_mv"] == pytest.approx(0.0, abs=1e-3)


def test_small_pin_amplitude_fails(tmp_path):
    write_wave(tmp_path / "thd_wave.txt", pin_peak=0.0503)
    with pytest.raises(MeasurementError, match="pins see"):
        figures(tmp_path / "thd_wave.txt")


def test_truncated_file_fails(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "thd_wave.txt", rows=3000)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert diff_thd_post.main() == 1
    assert "short of" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert diff_thd_post.main() == 1


def test_empty_file_fails(tmp_path):
    (tmp_path / "thd_wave.txt").write_text("")
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(tmp_path / "thd_wave.txt", diff_thd_post.NAMES)


def test_garbled_or_single_ended_file_fails(tmp_path):
    (tmp_path / "thd_wave.txt").write_text("0 0.5 0 0.8\n")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(tmp_path / "thd_wave.txt", diff_thd_post.NAMES)
    (tmp_path / "thd_wave.txt").write_text("0 0.5 0 0.5 0 0.5 0 0.5 0 0.5 0 0.5 0 nan\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "thd_wave.txt", diff_thd_post.NAMES)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "thd_wave.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert diff_thd_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_pct"]) == pytest.approx(0.4, rel=1e-2)
    assert float(printed["pin_pk_mv"]) == pytest.approx(100.5, rel=1e-3)
