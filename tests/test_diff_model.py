# -----------------------------------------------------------------------------
# test_diff_model.py    tests of the differential model and its bench
# -----------------------------------------------------------------------------

import os
import stat
from dataclasses import replace

import numpy as np
import pytest

from embvga import diff_model_bench, model

IDEAL = model.OpAmp(gain=1e9, gbw=1e20, noise=0.0)
DEVICE = model.Triode(kprime=3.2e-3, vt=0.46, theta=0.16)
FLAT = ((-1.0, -1e9j), (0.0, -1e9j), (1.0, -1e9j))
R = 5800.0
FOUR_KT = 4 * model.BOLTZMANN * 300.0
DB = 20 / np.log(10)


def channel(**changes):
    values = dict(
        quad=(DEVICE,) * 4,
        vgc=tuple(1.25 + 0.025 * 1.259 ** code for code in model.CODES), vg2=1.25,
        ra=R, rb=R, cf=0.0, amp=IDEAL, temperature=300.0, swing=FLAT,
    )
    values.update(changes)
    return model.DiffChannel(**values)


def levels(ideal, code):
    """G1 at vgc and G0 at vg2 by hand, sources at vcm."""
    g1 = DEVICE.kprime * (ideal.vgc[code] - 0.5 - 0.46) / (1 + 0.16 * (ideal.vgc[code] - 0.5 - 0.46))
    g0 = DEVICE.kprime * (1.25 - 0.5 - 0.46) / (1 + 0.16 * (1.25 - 0.5 - 0.46))
    return g1, g0


# -----------------------------------------------------------------------------
# Gain and input impedance
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 5, 10])
def test_gain_with_an_ideal_op_amp_is_r_times_the_conductance_difference(code):
    ideal = channel()
    g1, g0 = levels(ideal, code)
    gain = model.diff_gain(ideal, code)
    assert gain.real == pytest.approx(R * (g1 - g0), rel=1e-6)
    assert abs(gain.imag) < 1e-9


def test_finite_gain_lowers_the_gain_by_the_loop_term():
    amp = model.OpAmp(gain=200.0, gbw=1e20, noise=0.0)
    g1, g0 = levels(channel(), 10)
    expected = R * (g1 - g0) / (1 + (1 + R * (g1 + g0)) / 200.0)
    assert model.diff_gain(channel(amp=amp), 10).real == pytest.approx(expected, rel=1e-6)


def test_cf_rolls_the_gain_off_as_its_pole():
    g1, g0 = levels(channel(), 10)
    frequency = 1 / (2 * np.pi * R * 1e-12)
    gain = model.diff_gain(channel(cf=1e-12), 10, frequency)
    assert gain == pytest.approx(R * (g1 - g0) / (1 + 1j), rel=1e-6)


def test_swapped_gates_invert_and_equal_gates_give_nothing():
    ideal = channel()
    swapped = channel(vgc=(1.25,) * 11, vg2=ideal.vgc[10])
    assert model.diff_gain(swapped, 10).real == pytest.approx(-model.diff_gain(ideal, 10).real, rel=1e-6)
    assert abs(model.diff_gain(channel(vgc=(1.25,) * 11), 10)) < 1e-9


def test_gain_follows_the_mean_resistance():
    ideal = channel()
    double = channel(ra=2 * R, rb=2 * R)
    assert model.diff_gain(double, 3).real == pytest.approx(2 * model.diff_gain(ideal, 3).real, rel=1e-6)
    skewed = channel(ra=1.01 * R, rb=0.99 * R)
    assert model.diff_gain(skewed, 3) == pytest.approx(model.diff_gain(channel(ra=0.99 * R, rb=1.01 * R), 3))


def test_input_impedance_with_an_ideal_op_amp():
    ideal = channel()
    g1, g0 = levels(ideal, 10)
    assert model.diff_input_impedance(ideal, 10) == pytest.approx(1 / (g1 + g0), rel=1e-6)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_noise_shares_match_the_hand_figures_and_add_in_power():
    noisy = channel(amp=model.OpAmp(gain=1e9, gbw=1e20, noise=3e-9))
    g1, g0 = levels(noisy, 10)
    shares = model.diff_noise_shares(noisy, 10, source_ohm=1e-3)
    assert shares["quad"] == pytest.approx(np.sqrt(2 * FOUR_KT * (g1 + g0)) / (g1 - g0), rel=1e-5)
    assert shares["r"] == pytest.approx(np.sqrt(2 * FOUR_KT * R) / (R * (g1 - g0)), rel=1e-5)
    assert shares["opamp"] == pytest.approx(3e-9 * (1 + R * (g1 + g0)) / (R * (g1 - g0)), rel=1e-5)
    assert shares["total"] ** 2 == pytest.approx(
        sum(value ** 2 for block, value in shares.items() if block != "total"), rel=1e-12)


def test_noise_figure_from_a_stiff_source_is_the_channel_over_both_sources():
    ideal = channel()
    total = model.diff_noise_shares(ideal, 10, source_ohm=0.01)["total"]
    expected = 10 * np.log10(1 + total ** 2 / (2 * FOUR_KT * 0.01))
    assert model.diff_noise_figure_db(ideal, 10, source_ohm=0.01) == pytest.approx(expected, rel=1e-5)


def test_noise_figure_falls_as_the_gain_rises():
    ideal = channel()
    figures = [model.diff_noise_figure_db(ideal, code) for code in model.CODES]
    assert all(np.diff(figures) < 0)


# -----------------------------------------------------------------------------
# Distortion
# -----------------------------------------------------------------------------

def test_quad_without_mobility_is_linear():
    flat = model.Triode(3.2e-3, 0.46, 0.0)
    assert model.diff_distortion_figures(channel(quad=(flat,) * 4))["thd_pct"] < 1e-6


def test_mobility_leaves_an_odd_residual_that_follows_amplitude():
    small = model.diff_distortion_figures(channel(), amplitude=0.05)
    large = model.diff_distortion_figures(channel(), amplitude=0.1)
    assert large["hd3_pct"] > 0.02
    assert large["hd3_pct"] / small["hd3_pct"] == pytest.approx(2.0, rel=0.1)
    assert large["hd2_pct"] < 1e-6


def test_distortion_refuses_an_output_beyond_the_swing_data():
    narrow = channel(swing=((-0.1, -1e9j), (0.0, -1e9j), (0.1, -1e9j)))
    with pytest.raises(model.ModelError):
        model.diff_distortion_figures(narrow)


LINEAR = model.Triode(kprime=3.2e-3, vt=0.46, theta=0.0)
FINE = np.linspace(-1.0, 1.0, 201)


def linear_figures(code=10):
    """G1 - G0, the noise gain and the output at 100 mV of the linear quad with an ideal op-amp."""
    g1, g0 = (float(LINEAR.conductance(gate - 0.5)) for gate in (channel().vgc[code], 1.25))
    return g1 - g0, 1 + R * (g1 + g0), R * (g1 - g0) * 0.1


def amp_only(inverse, **changes):
    """The linear quad with an op-amp whose 1/A(1 MHz) follows inverse(level)."""
    swing = tuple((level, 1 / inverse(level)) for level in FINE)
    values = dict(quad=(LINEAR,) * 4, swing=swing)
    values.update(changes)
    return model.diff_distortion_figures(channel(**values))


def test_static_gain_loss_is_integrated_over_the_swing():
    # 1/A = (1 + c y^2) / A0 as a small-signal gain leaves u = (y + c y^3 / 3) / A0
    _, noise_gain, ideal = linear_figures()
    peak = ideal / (1 + noise_gain / 1000.0)
    expected = 100 * noise_gain * 10.0 * peak ** 2 / (12 * (1000.0 + noise_gain))
    figures = amp_only(lambda level: (1 + 10.0 * level ** 2) / 1000.0)
    assert figures["hd3_pct"] == pytest.approx(expected, rel=0.05)
    assert figures["hd2_pct"] < 1e-6


def test_falling_gain_bandwidth_distorts_through_the_slope():
    # 1/A = j (1 + c y^2) / X0 leaves u = (1 + c y^2) dy/dt / (2 pi f X0)
    _, noise_gain, ideal = linear_figures()
    peak = ideal / abs(1 + 1j * noise_gain / 100.0)
    expected = 100 * noise_gain * peak ** 2 / (4 * 100.0 * abs(1 + 3j * noise_gain / 100.0))
    figures = amp_only(lambda level: 1j * (1 + level ** 2) / 100.0)
    assert figures["hd3_pct"] == pytest.approx(expected, rel=0.05)


def test_quad_cubic_gives_its_hand_figure_with_an_ideal_op_amp():
    # i(xa) - i(xb) = K' (Vc s + cubic_slope Vc s^3 / 4) with s the differential drive
    device = replace(LINEAR, cubic=0.7, cubic_slope=-8.0)
    figures = model.diff_distortion_figures(channel(quad=(device,) * 4))
    expected = 100 * (8.0 * 0.1 ** 2 / 16) / (1 - 3 * 8.0 * 0.1 ** 2 / 16)
    assert figures["hd3_pct"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("sign", [+1, -1])
def test_op_amp_and_quad_compression_add_and_expansion_cancels(sign):
    device = replace(LINEAR, cubic_slope=-4.0)
    flat = ((-1.0, 1000.0), (0.0, 1000.0), (1.0, 1000.0))
    quad = model.diff_distortion_figures(channel(quad=(device,) * 4, swing=flat))["hd3_pct"]
    amp = amp_only(lambda level: (1 + 10.0 * sign * level ** 2) / 1000.0)["hd3_pct"]
    both = amp_only(lambda level: (1 + 10.0 * sign * level ** 2) / 1000.0, quad=(device,) * 4)["hd3_pct"]
    assert quad > 0.2 and amp > 0.2
    assert both == pytest.approx(abs(quad + sign * amp), abs=0.03)


def test_common_mode_of_the_virtual_grounds_distorts_through_its_slope():
    # the quad's square law moves the virtual grounds by -R K' s^2 / (4 noise gain)
    _, noise_gain, _ = linear_figures()
    flat = ((-1.0, 1e4), (0.0, 1e4), (1.0, 1e4))
    quiet = model.diff_distortion_figures(channel(quad=(LINEAR,) * 4, swing=flat))
    moved = model.diff_distortion_figures(channel(quad=(LINEAR,) * 4, swing=flat, swing_common=0.5))
    expected = 100 * 0.5 * R * LINEAR.kprime * 0.1 ** 2 / (16 * (1 + noise_gain / 1e4))
    assert quiet["hd3_pct"] < 0.01
    assert moved["hd3_pct"] == pytest.approx(expected, rel=0.03)


def test_drive_fit_recovers_eta_and_abulk():
    drive = np.linspace(-0.075, 0.075, 61)
    truth = model.Triode(3.2e-3, 0.46, 0.16, eta=0.3, abulk=1.2)
    gates = (1.5, 1.25)
    currents = [truth.current(gate, model.VCM + drive, model.VCM) for gate in gates]
    (fitted, _), worst = model.fit_quad_drive((DEVICE, DEVICE), gates, drive, currents)
    assert fitted.eta == pytest.approx(0.3, abs=1e-4)
    assert fitted.abulk == pytest.approx(1.2, abs=1e-4)
    assert abs(fitted.cubic) < 1e-3 and abs(fitted.cubic_slope) < 1e-3
    assert worst < 1e-6


def test_drive_fit_recovers_the_odd_cubic():
    drive = np.linspace(-0.075, 0.075, 61)
    truth = model.Triode(3.2e-3, 0.46, 0.16, eta=0.2, abulk=1.15, cubic=0.6, cubic_slope=-1.9)
    gates = (1.5, 1.25)
    currents = [truth.current(gate, model.VCM + drive, model.VCM) for gate in gates]
    (fitted, _), _ = model.fit_quad_drive((DEVICE, DEVICE), gates, drive, currents)
    assert fitted.cubic == pytest.approx(0.6, rel=0.02)
    assert fitted.cubic_slope == pytest.approx(-1.9, rel=0.02)


def test_drive_fit_refuses_a_short_sweep():
    drive = np.linspace(-0.075, 0.075, 61)
    currents = [DEVICE.current(1.5, model.VCM + drive, model.VCM)[:-1]] * 2
    with pytest.raises(model.ModelError):
        model.fit_quad_drive((DEVICE, DEVICE), (1.5, 1.25), drive, currents)


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

def test_match_of_the_quad_is_its_vt_over_the_conductance_difference():
    ideal = channel()
    g1, g0 = levels(ideal, 0)
    slope1 = DEVICE.kprime / (1 + 0.16 * (ideal.vgc[0] - 0.96)) ** 2
    slope0 = DEVICE.kprime / (1 + 0.16 * 0.29) ** 2
    single = DB * 0.3e-3 * np.sqrt(2 * (slope1 / 2) ** 2 + 2 * (slope0 / 2) ** 2) / (g1 - g0)
    terms = model.diff_match_sigma_db(ideal, 0, {"vt": 0.3e-3, "kprime": 0.0, "r": 0.0})
    assert terms["quad_vt"] == pytest.approx(np.sqrt(2) * single, rel=2e-3)
    assert terms["total"] == pytest.approx(terms["quad_vt"])


def test_match_of_the_resistors_is_their_mean():
    terms = model.diff_match_sigma_db(channel(), 10, {"vt": 0.0, "kprime": 0.0, "r": 1e-3})
    assert terms["r"] == pytest.approx(DB * 1e-3, rel=2e-3)


def test_match_refuses_a_negative_sigma():
    with pytest.raises(model.ModelError):
        model.diff_match_sigma_db(channel(), 0, {"vt": -1e-3, "kprime": 0.0, "r": 0.0})


def test_quad_offset_takes_ma_and_md_against_mb_and_mc():
    assert model.quad_offset({"a": 1e-3, "b": 0.0, "c": 0.0, "d": 0.0}) == pytest.approx(-0.5e-3)
    assert model.quad_offset({"a": 0.0, "b": 0.0, "c": 2e-3, "d": 0.0}) == pytest.approx(1e-3)


def test_an_offset_on_vc_is_read_back_and_the_window_brackets_the_step():
    ideal = channel()
    shifted = model.with_diff_delta(ideal, 1e-3)
    assert model.diff_equivalent_delta(ideal, shifted) == pytest.approx(1e-3, rel=1e-6)
    low, high = model.diff_delta_window(ideal)
    assert high < 0 < low
    assert model.diff_first_step_db(ideal, low) == pytest.approx(1.6, abs=1e-6)
    assert model.diff_first_step_db(ideal, high) == pytest.approx(2.4, abs=1e-6)


def test_copy_fit_recovers_a_vt_shift():
    gates = np.array(diff_model_bench.SAMPLE_GATES)
    shifted = model.Triode(DEVICE.kprime * 1.001, DEVICE.vt + 0.4e-3, DEVICE.theta)
    fitted = diff_model_bench.fit_copies(DEVICE, gates, [shifted.conductance(gates - model.VCM)])
    assert fitted[0, 1] == pytest.approx(DEVICE.vt + 0.4e-3, abs=1e-7)
    assert fitted[0, 0] == pytest.approx(DEVICE.kprime * 1.001, rel=1e-6)
    with pytest.raises(diff_model_bench.BenchError):
        diff_model_bench.fit_copies(DEVICE, gates, [np.array([1e-3, -1e-3])])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def test_parser_reads_figures():
    text = "Circuit: diff model\ngain_0 = -8.25\nnoise_nv = 2.35E+01\n"
    assert diff_model_bench.parse_figures(text, "deck") == {"gain_0": -8.25, "noise_nv": 23.5}


@pytest.mark.parametrize("text", [
    "gain_0 = eight",                          # garbled
    "gain_0 = nan",                            # not finite
    "Error: no such vector v(outp)\ngain_0 = 1",
])
def test_parser_refuses_garbled_logs(text):
    with pytest.raises(diff_model_bench.BenchError):
        diff_model_bench.parse_figures(text, "deck")


@pytest.mark.parametrize("text", ["", "gain_0 = 1.0\ngain_1 =", "gain_0 = 1.0\ngain_1"])
def test_empty_or_truncated_logs_leave_a_value_missing(text):
    values = diff_model_bench.parse_figures(text, "deck")
    with pytest.raises(diff_model_bench.BenchError):
        diff_model_bench.take(values, ["gain_0", "gain_1"], "deck")


def opamp_figures():
    values = {"a0": 227.0, "en": 5e-9, "out_cm": 0.5, "a1meg_re": 100.0, "a1meg_im": -113.0}
    for index, level in enumerate(diff_model_bench.SWING_LEVELS):
        values.update({f"swing_level_{index}": level, f"swing_re_{index}": 100.0, f"swing_im_{index}": -113.0})
    values.update({"common_level_0": 0.49, "common_re_0": 90.0, "common_im_0": -110.0,
                   "common_level_1": 0.51, "common_re_1": 110.0, "common_im_1": -116.0})
    return values


def test_opamp_figures_give_a_single_pole():
    amp, swing, common = diff_model_bench.opamp_from(opamp_figures())
    assert abs(amp.response(1e6)) == pytest.approx(abs(complex(100.0, -113.0)), rel=1e-9)
    assert len(swing) == len(diff_model_bench.SWING_LEVELS)
    assert common == pytest.approx((1 / complex(110.0, -116.0) - 1 / complex(90.0, -110.0)) / 0.02, rel=1e-9)


@pytest.mark.parametrize("change", [{"a0": 50.0}, {"out_cm": 1.34}, {"swing_re_3": None},
                                    {"common_level_1": 0.49}, {"common_im_0": None}])
def test_opamp_figures_refuse_a_bad_or_missing_value(change):
    values = opamp_figures()
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(diff_model_bench.BenchError):
        diff_model_bench.opamp_from(values)


@pytest.mark.parametrize("content", ["", "0.0 1.0 0.0\n", "0.0 1.0\n0.1 one\n"])
def test_columns_refuse_empty_truncated_or_garbled_files(tmp_path, content):
    (tmp_path / "wave.txt").write_text(content)
    with pytest.raises(diff_model_bench.BenchError):
        diff_model_bench.columns(tmp_path, "wave.txt", ("ga",), "deck")


def fake_ngspice(folder, text, status=0):
    """An ngspice on PATH that prints text and exits with status."""
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n")
    return tmp_path


def test_simulate_reads_echoed_values(bench_folder):
    fake_ngspice(bench_folder, "gain_0 = -8.25\nnoise_nv = 20.5")
    assert diff_model_bench.simulate(bench_folder, "deck", "") == {"gain_0": -8.25, "noise_nv": 20.5}


def test_simulate_refuses_a_failed_run(bench_folder):
    fake_ngspice(bench_folder, "gain_0 = -8.25", 1)
    with pytest.raises(diff_model_bench.BenchError):
        diff_model_bench.simulate(bench_folder, "deck", "")


def test_mismatch_header_switches_the_kit_on_with_its_own_seed(bench_folder):
    text = diff_model_bench.header_copy(bench_folder, 1, 7).read_text()
    assert ".param MC_MM_SWITCH=1" in text and "seed=7" in text and "seed=1 " not in text
    nominal = diff_model_bench.header_copy(bench_folder, 0).read_text()
    assert ".param MC_MM_SWITCH=0" in nominal


def test_mismatch_header_refuses_a_header_without_the_switch(bench_folder):
    (bench_folder / "header.spice").write_text("* tt\n.option seed=1\n")
    with pytest.raises(diff_model_bench.BenchError):
        diff_model_bench.header_copy(bench_folder, 1, 7)
