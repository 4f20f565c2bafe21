# -----------------------------------------------------------------------------
# test_model.py    tests of the behavioural model and its bench
# -----------------------------------------------------------------------------

import os
import stat

import numpy as np
import pytest

from embvga import model, model_bench

IDEAL = model.OpAmp(gain=1e9, gbw=1e15, noise=0.0)
DEVICE = model.Triode(kprime=1.5e-3, vt=0.45, theta=0.2)


def channel(**changes):
    values = dict(
        m1=DEVICE, m2=DEVICE,
        vgc=tuple(1.25 + 0.025 * 1.259 ** code for code in model.CODES), vg2=1.25,
        r1=900.0, r2=900.0, r3=1000.0, r4=6100.0, r5=1000.0, r6=6000.0, r7=2000.0, r8=2000.0,
        a1=IDEAL, a2=IDEAL, a3=IDEAL, a4=IDEAL, temperature=300.0,
        swing=((0.0, -1e9j), (0.9, -1e9j), (1.8, -1e9j)),
    )
    values.update(changes)
    return model.Channel(**values)


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def test_fit_recovers_a_known_device():
    vgs = np.linspace(0.72, 1.02, 40)
    device, worst = model.fit_triode(vgs, DEVICE.conductance(vgs))
    assert device.kprime == pytest.approx(1.5e-3, rel=1e-4)
    assert device.vt == pytest.approx(0.45, abs=1e-5)
    assert device.theta == pytest.approx(0.2, abs=1e-4)
    assert worst < 1e-6


@pytest.mark.parametrize("conductance", [
    np.linspace(1e-3, 0.5e-3, 10),                      # falling, not triode
    np.r_[np.linspace(0.4e-3, 0.8e-3, 9), np.nan],      # garbled
])
def test_fit_refuses_bad_sweeps(conductance):
    with pytest.raises(model.ModelError):
        model.fit_triode(np.linspace(0.72, 1.02, 10), conductance)


def test_fit_refuses_a_truncated_sweep():
    vgs = np.linspace(0.72, 1.02, 3)
    with pytest.raises(model.ModelError):
        model.fit_triode(vgs, DEVICE.conductance(vgs))


def test_drive_fit_recovers_eta_and_abulk():
    drive = np.linspace(-0.15, 0.15, 61)
    truth = [model.Triode(1.5e-3, 0.45, 0.2, eta=0.4, abulk=1.3)] * 2
    gates = (1.50, 1.25)
    currents = [device.current(gate, model.VCM + drive, model.VCM - drive) for device, gate in zip(truth, gates)]
    (fitted, _), worst = model.fit_drive((DEVICE, DEVICE), gates, drive, currents)
    assert fitted.eta == pytest.approx(0.4, abs=1e-4)
    assert fitted.abulk == pytest.approx(1.3, abs=1e-4)
    assert worst < 1e-6


def test_drive_fit_refuses_a_short_current():
    drive = np.linspace(-0.15, 0.15, 61)
    currents = [DEVICE.current(1.5, model.VCM + drive, model.VCM - drive)[:-1]] * 2
    with pytest.raises(model.ModelError):
        model.fit_drive((DEVICE, DEVICE), (1.5, 1.25), drive, currents)


def test_current_is_odd_and_matches_the_conductance():
    drive = np.array([-1e-4, 1e-4])
    current = DEVICE.current(1.4, model.VCM + drive, model.VCM - drive)
    assert current[0] == pytest.approx(-current[1])
    assert current[1] / 2e-4 == pytest.approx(DEVICE.conductance(1.4 - model.VCM), rel=1e-3)


# -----------------------------------------------------------------------------
# Gain and input impedance
# -----------------------------------------------------------------------------

def test_gain_is_the_multiplier_equation_with_ideal_op_amps():
    # R6 plus vocm's 100 ohm equals R4, so A3 is balanced
    ideal = channel()
    for code in (0, 5, 10):
        g1, g2 = model.conductances(ideal, code)
        expected = 2 * 900.0 * (g1 - g2) * 6.1
        assert model.gain(ideal, code) == pytest.approx(expected, rel=1e-6)


def test_gain_follows_finite_op_amp_gain():
    # A3 alone finite: out falls by 1 / (1 + 7.1 / A)
    amp = model.OpAmp(gain=710.0, gbw=1e15, noise=0.0)
    finite = channel(a3=amp)
    ratio = model.gain(finite, 10) / model.gain(channel(), 10)
    assert ratio == pytest.approx(1 / (1 + 7.1 / 710.0), rel=1e-6)


def test_common_mode_error_leaks_a4_drive():
    # the leak is (1 + R4/R3) R6'/(R5 + R6') c times o2, with o2 = -v - R g2 2v
    common = 1e-3
    leaky = channel(a3=model.OpAmp(gain=1e9, gbw=1e15, noise=0.0, common=common))
    g1, g2 = model.conductances(leaky, 0)
    o2 = -1 - 900.0 * g2 * 2
    leak = 7.1 * (6100.0 / 7100.0) * common * o2
    assert model.gain(leaky, 0) - model.gain(channel(), 0) == pytest.approx(leak, rel=1e-3)


def test_input_impedance_with_ideal_op_amps():
    ideal = channel()
    g1, g2 = model.conductances(ideal, 10)
    expected = 1 / (1 / 2000.0 + 2 * (g1 + g2))
    assert model.input_impedance(ideal, 10) == pytest.approx(expected, rel=1e-6)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_pair_noise_is_its_conductance_over_twice_its_difference():
    ideal = channel()
    g1, g2 = model.conductances(ideal, 10)
    expected = np.sqrt(4 * model.BOLTZMANN * 300.0 * (g1 + g2)) / (2 * (g1 - g2))
    shares = model.noise_shares(ideal, 10)
    assert shares["m1_m2"] == pytest.approx(expected, rel=1e-6)
    assert shares["a1_a2"] == 0.0
    assert shares["total"] ** 2 == pytest.approx(
        sum(value ** 2 for block, value in shares.items() if block != "total"), rel=1e-9)


def test_op_amp_noise_refers_through_its_noise_gain():
    noisy = model.OpAmp(gain=1e9, gbw=1e15, noise=3e-9)
    ideal = channel(a1=noisy)
    g1, g2 = model.conductances(ideal, 10)
    expected = 3e-9 * (1 + 900.0 * g1) / (900.0 * (g1 - g2) * 2)
    assert model.noise_shares(ideal, 10)["a1_a2"] == pytest.approx(expected, rel=1e-6)


def test_noise_figure_of_a_quiet_channel_is_the_divider_alone():
    quiet = channel(temperature=300.0)
    shares = model.noise_shares(quiet, 10)
    impedance = abs(model.input_impedance(quiet, 10, model.NOISE_FREQUENCY))
    source = 4 * model.BOLTZMANN * 300.0 * 50.0 * (impedance / (impedance + 50.0)) ** 2
    expected = 10 * np.log10(1 + shares["total"] ** 2 / source)
    assert model.noise_figure_db(quiet, 10) == pytest.approx(expected, rel=1e-9)


# -----------------------------------------------------------------------------
# Distortion
# -----------------------------------------------------------------------------

def test_balanced_drive_without_mobility_is_linear():
    linear = channel(m1=model.Triode(1.5e-3, 0.45, 0.0), m2=model.Triode(1.5e-3, 0.45, 0.0))
    assert model.distortion_figures(linear)["thd_pct"] < 1e-6


def test_mobility_gives_hd3_that_grows_with_amplitude():
    small = model.distortion_figures(channel(), amplitude=0.05)
    large = model.distortion_figures(channel(), amplitude=0.1)
    assert large["hd3_pct"] > 0.05
    assert large["hd3_pct"] / small["hd3_pct"] == pytest.approx(2.0, rel=0.1)
    assert large["hd2_pct"] < 1e-6


def test_distortion_refuses_an_output_beyond_the_swing_data():
    narrow = channel(swing=((0.7, -1e9j), (0.8, -1e9j), (0.9, -1e9j)))
    with pytest.raises(model.ModelError):
        model.distortion_figures(narrow)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("model_db, channel_db, code", [
    ([1.0, 2.0, 3.5], [1.0, 2.1, 3.0], 2),
    ([1.0, 2.5, 3.0], [1.0, 2.0, 3.1], 1),
])
def test_worst_error_picks_the_largest_in_either_order(model_db, channel_db, code):
    error, worst = model_bench.worst_error(model_db, channel_db)
    assert worst == code
    assert error == pytest.approx(abs(model_db[code] - channel_db[code]))
    assert model_bench.worst_error(channel_db, model_db) == (error, code)


@pytest.mark.parametrize("model_db, channel_db", [([], []), ([1.0, 2.0], [1.0])])
def test_worst_error_refuses_missing_codes(model_db, channel_db):
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_error(model_db, channel_db)


def test_take_refuses_a_missing_or_infinite_value():
    with pytest.raises(model_bench.BenchError):
        model_bench.take({"a": 1.0}, ["a", "b"], "deck")
    with pytest.raises(model_bench.BenchError):
        model_bench.take({"a": float("nan")}, ["a"], "deck")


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
    return tmp_path


def test_simulate_reads_echoed_values(bench_folder):
    fake_ngspice(bench_folder, "gain_0 = -8.25\nnoise_nv = 20.5")
    assert model_bench.simulate(bench_folder, "deck", "") == {"gain_0": -8.25, "noise_nv": 20.5}


@pytest.mark.parametrize("text, status", [
    ("gain_0 = -8.25", 1),                               # ngspice failed
    ("Error: no such vector v(out)\ngain_0 = 1", 0),     # an error in the log
    ("gain_0 = eight", 0),                               # garbled value
])
def test_simulate_refuses_a_failed_run(bench_folder, text, status):
    fake_ngspice(bench_folder, text, status)
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(bench_folder, "deck", "")


def test_simulate_needs_the_signoff_files(bench_folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(bench_folder, "deck", "")


# -----------------------------------------------------------------------------
# Step budget
# -----------------------------------------------------------------------------

def test_a_fall_of_vt_is_read_back_as_its_own_offset():
    ideal = channel()
    shifted = model.with_delta(ideal, 1e-3)
    assert model.equivalent_delta(ideal, shifted) == pytest.approx(1e-3, rel=1e-6)
    assert model.equivalent_delta(ideal, model.with_delta(ideal, -2e-3)) == pytest.approx(-2e-3, rel=1e-6)


def test_window_brackets_the_first_step_limits():
    ideal = channel()
    low, high = model.delta_window(ideal)
    assert high < 0 < low
    assert model.first_step_db(ideal, low) == pytest.approx(1.6, abs=1e-6)
    assert model.first_step_db(ideal, high) == pytest.approx(2.4, abs=1e-6)


def test_matched_parts_give_no_terms_and_offsets_enter_at_half_weight():
    ideal = channel()
    resistors = {"r1": 900.0, "r2": 900.0, "r3": 1000.0, "r4": 6100.0, "r5": 1000.0, "r6": 6000.0}
    terms = model.delta_terms(ideal, 1e-3, 0.0, resistors, 0.0)
    assert terms["pair"] == pytest.approx(0.0, abs=1e-9)
    assert terms["r1_r2"] == pytest.approx(0.0, abs=1e-9)
    assert terms["ri_rf"] == pytest.approx(0.0, abs=1e-9)
    assert terms["opamps"] == pytest.approx(-0.5e-3)
    assert terms["total"] == pytest.approx(-0.5e-3, abs=1e-9)


def test_r1_above_r2_reads_as_more_vc():
    ideal = channel()
    resistors = {"r1": 901.8, "r2": 898.2, "r3": 1000.0, "r4": 6100.0, "r5": 1000.0, "r6": 6000.0}
    assert model.delta_terms(ideal, 0.0, 0.0, resistors, 0.0)["r1_r2"] > 0
    swapped = dict(resistors, r1=898.2, r2=901.8)
    assert model.delta_terms(ideal, 0.0, 0.0, swapped, 0.0)["r1_r2"] < 0
