# -----------------------------------------------------------------------------
# test_noise_post.py    block shares of the noise bench
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from embvga.noise_post import NoiseError, main, shares
from embvga.waveforms import read_ascii_raw


def summary(**densities):
    vectors = {name.replace("__", "."): np.array([value]) for name, value in densities.items()}
    return vectors


DEVICES = {
    "onoise.m.xdut.xcore.xpair.xm1a.msky130_fd_pr__nfet_01v8_lvt": 1e-16,
    "onoise.m.xdut.xcore.xpair.xm1a.msky130_fd_pr__nfet_01v8_lvt.id": 1e-16,
    "onoise_r.xdut.xcore.xpair.xr1a.rbody": 3e-16,
    "onoise_r.xdut.xcore.xpair.xr1a.rbody_thermal": 3e-16,
    "onoise.m.xdut.xcore.xa2.xm1.msky130_fd_pr__pfet_01v8_lvt": 4e-16,
    "onoise_r.xdut.xcore.xpair.xr4b.rhead": 2e-16,
    "onoise_rload": 0.5e-16,
    "onoise_rload_thermal": 0.5e-16,
}


def vectors(total=10.5e-16, input_nv=20.0):
    result = {name: np.array([value]) for name, value in DEVICES.items()}
    result["onoise_spectrum"] = np.array([total])
    result["input_nv"] = np.array([input_nv])
    return result


def test_shares_add_in_power():
    result = shares(vectors())
    assert result["m1_m2"] == pytest.approx(20 * np.sqrt(1 / 10.5))
    assert result["a1_a2"] == pytest.approx(20 * np.sqrt(4 / 10.5))
    assert result["a3_ri_rf"] == pytest.approx(20 * np.sqrt(2 / 10.5))
    assert result["other"] == pytest.approx(20 * np.sqrt(0.5 / 10.5))
    assert np.sqrt(sum(value ** 2 for value in result.values())) == pytest.approx(20)


def test_partial_sources_are_not_counted_twice():
    result = shares(vectors())
    assert result["r1_r2"] == pytest.approx(20 * np.sqrt(3 / 10.5))


def test_sum_that_misses_the_total_fails():
    with pytest.raises(NoiseError, match="add to"):
        shares(vectors(total=20e-16))


def test_extracted_core_counts_as_one_block():
    data = {name.replace("xcore.xpair.xm1a", "xcore.x24").replace("xcore.xa2.xm1", "xcore.x7"): value
            for name, value in vectors().items()}
    result = shares(data)
    assert result["core"] == pytest.approx(20 * np.sqrt(5 / 10.5))
    assert "m1_m2" not in result and "a1_a2" not in result
    assert result["r1_r2"] == pytest.approx(20 * np.sqrt(3 / 10.5))


def test_missing_total_fails():
    data = vectors()
    del data["input_nv"]
    with pytest.raises(NoiseError, match="input_nv"):
        shares(data)


def test_raw_file_round_trip(tmp_path):
    data = vectors()
    names = list(data)
    lines = ["Title: test", "Plotname: noise", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines += ["Values:"] + [f" {'0' if index == 0 else ''}\t{data[name][0]:.8e}" for index, name in enumerate(names)]
    (tmp_path / "noise_devices.raw").write_text("\n".join(lines) + "\n")
    assert shares(read_ascii_raw(tmp_path / "noise_devices.raw"))["a1_a2"] == pytest.approx(20 * np.sqrt(4 / 10.5))


def test_main_fails_on_a_garbled_or_missing_raw_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    (tmp_path / "noise_devices.raw").write_text("Title: x\nNo. Variables: two\n")
    assert main() == 1
