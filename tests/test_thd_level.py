# -----------------------------------------------------------------------------
# test_thd_level.py    level at 1 % THD from written sweeps
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from embvga import thd_level
from embvga.harmonics import MeasurementError
from embvga.waveforms import WaveformError, read_wrdata

SINGLE = thd_level.LEVELS_MV["single"]


def tone(level_mv, thd_pct, gain=3.0, cycles=6, step=2e-9):
    """Pin and output of one run, the output with HD3 alone at thd_pct."""
    time = np.arange(0, cycles * 1e-6 + step / 2, step)
    phase = 2 * np.pi * 1e6 * time
    peak = level_mv / 1000
    pin = peak * np.sin(phase)
    out = gain * peak * (np.sin(phase) + thd_pct / 100 * np.sin(3 * phase))
    return time, pin, out


def write_run(path, channel, level_mv, thd_pct, rows=None, **keywords):
    time, pin, out = tone(level_mv, thd_pct, **keywords)
    if channel == "single":
        columns = [0.5 + pin, 0.8 + out]
    else:
        columns = [0.5 + pin / 2, 0.5 - pin / 2, 0.5 + out / 2, 0.5 - out / 2]
    table = np.column_stack([value for column in columns for value in (time, column)])
    lines = [" ".join(f"{number:.12e}" for number in row) for row in table]
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, channel, knee_mv, pin_scale=1.0):
    """Every run of a deck, THD = (level / knee)^2 % at each code."""
    for code in thd_level.CODES:
        for level in thd_level.LEVELS_MV[channel]:
            write_run(folder / thd_level.file_name(code, level), channel,
                      level * pin_scale, (level / knee_mv[code]) ** 2)


def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines())}


# known tone

@pytest.mark.parametrize("channel", ["single", "diff"])
def test_known_tone(tmp_path, channel):
    path = tmp_path / "run.txt"
    write_run(path, channel, 140, 0.8)
    time, waves = read_wrdata(path, thd_level.NAMES[channel])
    pin_mv, thd = thd_level.point(time, waves, channel, 140)
    assert pin_mv == pytest.approx(140, rel=1e-3)
    assert thd == pytest.approx(0.8, rel=1e-2)


def test_pin_off_its_level_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, "single", 70, 0.5)
    time, waves = read_wrdata(path, thd_level.NAMES["single"])
    with pytest.raises(MeasurementError, match="pin sees"):
        thd_level.point(time, waves, "single", 140)


# crossing

def test_crossing_on_log_scales():
    levels = [100, 140, 200, 280, 400]
    thds = [(level / 240) ** 2 for level in levels]
    assert thd_level.crossing(levels, thds) == pytest.approx(240, rel=1e-9)


def test_crossing_between_bracketing_levels():
    # 1 % lies a third of the way from 0.5 to 4 % on a log scale
    assert thd_level.crossing([100, 800], [0.5, 4.0]) == pytest.approx(200, rel=1e-9)


def test_first_crossing_taken():
    levels = [100, 200, 300, 400]
    assert thd_level.crossing(levels, [0.5, 2.0, 0.9, 3.0]) == pytest.approx(100 * 2 ** 0.5)


@pytest.mark.parametrize("thds", [[0.1, 0.2, 0.4, 0.8], [1.5, 2.0, 3.0, 4.0]])
def test_no_crossing_fails(thds):
    with pytest.raises(thd_level.RangeError):
        thd_level.crossing([100, 200, 300, 400], thds)


@pytest.mark.parametrize("levels, thds", [([], []), ([100], [2.0]), ([200, 100], [0.5, 2.0]),
                                          ([100, 200], [0.5, float("nan")]), ([100, 200], [0.5])])
def test_bad_sweep_fails(levels, thds):
    with pytest.raises(thd_level.RangeError):
        thd_level.crossing(levels, thds)


# whole sweeps

@pytest.mark.parametrize("channel", ["single", "diff"])
def test_sweep_prints_each_code(tmp_path, capsys, channel):
    knee = {"single": {0: 260, 5: 210, 10: 160}, "diff": {0: 500, 5: 330, 10: 220}}[channel]
    write_sweep(tmp_path, channel, knee)
    assert thd_level.main([channel, str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    for code in thd_level.CODES:
        assert figures[f"level_1pct_mv_c{code}"] == pytest.approx(knee[code], rel=1e-3)
    lowest = thd_level.LEVELS_MV[channel][0]
    assert figures[f"thd_pct_c0_{lowest}mv"] == pytest.approx((lowest / knee[0]) ** 2, rel=1e-2)


def test_code_that_never_crosses_fails(tmp_path, capsys):
    write_sweep(tmp_path, "single", {0: 2000, 5: 210, 10: 160})
    assert thd_level.main(["single", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert "level_1pct_mv_c0" not in figures
    assert figures["level_1pct_mv_c10"] == pytest.approx(160, rel=1e-3)
    assert "code 0" in captured.err


def test_pin_at_half_its_level_fails(tmp_path, capsys):
    write_sweep(tmp_path, "diff", {0: 500, 5: 330, 10: 220}, pin_scale=0.5)
    assert thd_level.main(["diff", str(tmp_path)]) == 1
    assert "level_1pct" not in capsys.readouterr().out


def test_empty_folder_fails(tmp_path, capsys):
    assert thd_level.main(["single", str(tmp_path)]) == 1
    assert "level_1pct" not in capsys.readouterr().out


def test_missing_run_fails(tmp_path, capsys):
    write_sweep(tmp_path, "single", {0: 260, 5: 210, 10: 160})
    (tmp_path / thd_level.file_name(5, SINGLE[-1])).unlink()
    assert thd_level.main(["single", str(tmp_path)]) == 1
    figures = printed(capsys.readouterr().out)
    assert "level_1pct_mv_c5" not in figures


def test_stray_run_fails(tmp_path):
    write_sweep(tmp_path, "single", {0: 260, 5: 210, 10: 160})
    write_run(tmp_path / thd_level.file_name(5, 1000), "single", 1000, 10)
    assert thd_level.main(["single", str(tmp_path)]) == 1


def test_truncated_run_fails(tmp_path, capsys):
    write_sweep(tmp_path, "single", {0: 260, 5: 210, 10: 160})
    write_run(tmp_path / thd_level.file_name(10, SINGLE[2]), "single", SINGLE[2], 0.4, rows=1500)
    assert thd_level.main(["single", str(tmp_path)]) == 1
    assert "short of" in capsys.readouterr().err


def test_empty_run_fails(tmp_path):
    write_sweep(tmp_path, "single", {0: 260, 5: 210, 10: 160})
    (tmp_path / thd_level.file_name(0, SINGLE[0])).write_text("")
    assert thd_level.main(["single", str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.5 0 0.8\nnot numbers\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, thd_level.NAMES["single"])
    write_sweep(tmp_path, "diff", {0: 500, 5: 330, 10: 220})
    (tmp_path / thd_level.file_name(0, thd_level.LEVELS_MV["diff"][0])).write_text("0 0.5 0 0.5 0 0.5\n")
    assert thd_level.main(["diff", str(tmp_path)]) == 1
