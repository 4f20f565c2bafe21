# -----------------------------------------------------------------------------
# test_diff_noise_post.py    block shares of the differential noise bench
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from embvga import diff_noise_post
from embvga.noise_post import NoiseError, shares

DEVICES = {
    "onoise.m.xdut.xcore.xquad.xma1.msky130_fd_pr__nfet_01v8_lvt": 3e-16,
    "onoise.m.xdut.xcore.xquad.xma1.msky130_fd_pr__nfet_01v8_lvt.id": 3e-16,
    "onoise.m.xdut.xcore.xquad.xmd8.msky130_fd_pr__nfet_01v8_lvt": 1e-16,
    "onoise_r.xdut.xcore.xquad.xrb3.rbody": 0.5e-16,
    "onoise_r.xdut.xcore.xquad.xrb3.rbody_thermal": 0.5e-16,
    "onoise_r.xdut.xcore.xcmfb.xrs7.rhead": 0.2e-16,
    "onoise.m.xdut.xcore.xcmfb.xes.msky130_fd_pr__pfet_01v8_lvt": 0.3e-16,
    "onoise.m.xdut.xcore.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt": 4e-16,
    "onoise.m.xdut.xcore.xcmfb.xmc.msky130_fd_pr__nfet_01v8_lvt": 0.5e-16,
    "onoise.m.xdut.xtaps.xn3.msky130_fd_pr__nfet_01v8": 0.1e-16,
    "onoise_rloadp": 0.4e-16,
}
TOTAL = 10.0e-16


def vectors(total=TOTAL, input_nv=20.0):
    result = {name: np.array([value]) for name, value in DEVICES.items()}
    result["onoise_spectrum"] = np.array([total])
    result["input_nv"] = np.array([input_nv])
    return result


def share(fraction):
    return 20 * np.sqrt(fraction / 10.0)


def test_blocks_of_the_core():
    result = shares(vectors(), blocks=diff_noise_post.BLOCKS)
    assert result["quad"] == pytest.approx(share(4))
    assert result["r"] == pytest.approx(share(0.5))
    assert result["cmfb"] == pytest.approx(share(1.0))
    assert result["opamp"] == pytest.approx(share(4))
    assert result["taps"] == pytest.approx(share(0.1))
    assert result["other"] == pytest.approx(share(0.4))
    assert np.sqrt(sum(value ** 2 for value in result.values())) == pytest.approx(20)


def test_quad_devices_named_like_the_cmfb_mirror_stay_in_the_quad():
    data = vectors()
    data["onoise.m.xdut.xcore.xquad.xmc4.msky130_fd_pr__nfet_01v8_lvt"] = np.array([1e-16])
    data["onoise_spectrum"] = np.array([TOTAL + 1e-16])
    result = shares(data, blocks=diff_noise_post.BLOCKS)
    assert result["quad"] == pytest.approx(20 * np.sqrt(5 / 11))
    assert result["cmfb"] == pytest.approx(20 * np.sqrt(1 / 11))


def test_flat_names_of_a_drawn_core_fall_in_their_blocks():
    data = {name.replace("xcore.xquad.", "xcore.xquad_").replace("xcore.xcmfb.", "xcore.xcmfb_")
            .replace("xcore.xamp.", "xcore.xamp_"): value for name, value in vectors().items()}
    result = shares(data, blocks=diff_noise_post.BLOCKS)
    assert result["quad"] == pytest.approx(share(4))
    assert result["r"] == pytest.approx(share(0.5))
    assert result["cmfb"] == pytest.approx(share(1.0))
    assert result["opamp"] == pytest.approx(share(4))


def test_sum_that_misses_the_total_fails():
    with pytest.raises(NoiseError, match="add to"):
        shares(vectors(total=2 * TOTAL), blocks=diff_noise_post.BLOCKS)


def test_single_ended_blocks_are_still_the_default():
    result = shares(vectors())
    assert "quad" not in result
    assert result["core"] == pytest.approx(20 * np.sqrt(9.5 / 10))


def test_main_reads_the_raw_file(tmp_path, monkeypatch, capsys):
    data = vectors()
    names = list(data)
    lines = ["Title: test", "Plotname: noise", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines += ["Values:"] + [f" {'0' if index == 0 else ''}\t{data[name][0]:.8e}" for index, name in enumerate(names)]
    (tmp_path / "noise_devices.raw").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert diff_noise_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["share_quad_nv"]) == pytest.approx(share(4), rel=1e-5)


def test_main_fails_on_a_missing_cut_or_garbled_raw_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert diff_noise_post.main() == 1
    (tmp_path / "noise_devices.raw").write_text("")
    assert diff_noise_post.main() == 1
    (tmp_path / "noise_devices.raw").write_text(
        "Title: x\nPlotname: noise\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage^2-density\nValues:\n 0\t1e6\n")
    assert diff_noise_post.main() == 1
    (tmp_path / "noise_devices.raw").write_text("Title: x\nNo. Variables: two\n")
    assert diff_noise_post.main() == 1
