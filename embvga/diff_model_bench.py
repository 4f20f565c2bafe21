# -----------------------------------------------------------------------------
# diff_model_bench.py    differential model against its channel, one corner
# -----------------------------------------------------------------------------
"""Command bench of the differential channel's model.

Simulates one quad device, the tap string, the R and Cf units and the
op-amp with its CMFB each alone through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
builds the model, then simulates vga_diff_channel's gain at every code, its
noise and a short transient in the same run and prints both side by side.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from embvga import model
from embvga.harmonics import MeasurementError, distortion
from embvga.model_bench import FIGURE, SPICEINIT, BenchError, code_loop, worst_error
from embvga.waveforms import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

GATE_SWEEP   = (1.235, 1.515, 0.005)    # Ma's gate over the string, V
GATE_STEP    = 0.0025                   # drain and source each way, so vds is 10 mV across
DRIVE_SWEEP  = (-0.075, 0.075, 0.0025)  # drain about vcm, source at vcm, V
R_UNITS      = 3                        # res_high_po units in series a side
R_UNIT       = "w=5.73 l=33"
CF_UNIT      = "w=12 l=12"
WIRE_F       = 40e-15                   # route estimate on each output, as diff_wiring.sp
LOAD_OHM     = 10e3
LOAD_F       = 2e-12
SWING_LEVELS = tuple(round(0.1 * step, 1) for step in range(-8, 9))
COMMON_STEP  = 0.01                     # op-amp's input common mode each way about vcm, V

# mismatch decks
MISMATCH_SEED   = 7
MISMATCH_COPIES = 128
FINGERS         = 8
FINGER          = "w=6.25 l=5 ad=1.81 as=1.81 pd=13.08 ps=13.08"
MISMATCH_GATES  = (1.25, 1.375, 1.50)

THD_CYCLES = 2                          # analysed, after two cycles of start


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

ERROR = re.compile(r"\berror\b", re.IGNORECASE)


def parse_figures(text, deck):
    """The 'name = value' lines of a log, every value a finite number."""
    values = {}
    for line in text.splitlines():
        if ERROR.search(line) and "no error" not in line.lower():
            raise BenchError(f"{deck}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{deck}: unreadable value in '{line.strip()}'") from None
        if not np.isfinite(value):
            raise BenchError(f"{deck}: {match.group(1)} is not finite")
        values[match.group(1)] = value
    return values


def take(values, names, deck):
    """The named values, or an error naming the first missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck}: no value {missing[0]}")
    return [values[name] for name in names]


def signoff_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return Path(header), Path(netlist)


def header_copy(folder, switch, seed=None):
    """A copy of the corner's header with the kit's mismatch switched on or off.

    A sample run's header has the switch on, so the model's nominal blocks
    take a copy with it off, and the mismatch deck one with it on and a
    seed of its own.
    """
    header, _ = signoff_files()
    text = header.read_text()
    text, switches = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", f".param MC_MM_SWITCH={switch}", text,
                             flags=re.MULTILINE | re.IGNORECASE)
    if switches != 1:
        raise BenchError(f"{header}: expected one MC_MM_SWITCH, found {switches}")
    name = "header_nominal.spice"
    if seed is not None:
        text, seeds = re.subn(r"\bseed\s*=\s*\d+", f"seed={seed}", text, flags=re.IGNORECASE)
        if seeds != 1:
            raise BenchError(f"{header}: expected one seed, found {seeds}")
        name = "header_mismatch.spice"
    path = (folder / name).resolve()
    path.write_text(text)
    return path


def simulate(folder, name, body, header=None):
    """Runs one deck in folder and returns the 'name = value' lines of its log."""
    default, netlist = signoff_files()
    deck = folder / f"{name}.sp"
    deck.write_text(f"diff model {name}\n.include \"{header or default}\"\n.include \"{netlist}\"\n{body}")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    return parse_figures(result.stdout + result.stderr, name)


def columns(folder, file, names, deck):
    try:
        return read_wrdata(folder / file, names)
    except WaveformError as error:
        raise BenchError(f"{deck}: {error}") from None


def deck(lines):
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def device_lines(name, drain, gate, source):
    """One quad device as the quad draws it, eight fingers of 6.25/5 with the body on vcm."""
    return [f"x{name}_{finger} {drain} {gate} {source} body sky130_fd_pr__nfet_01v8_lvt {FINGER}"
            for finger in range(1, FINGERS + 1)]


def quad_deck():
    """One device with its gate swept over the string."""
    start, stop, step = GATE_SWEEP
    lines = ["vdd   vdd   0  {vdd}", "vbody body  0  0.5", "vg    g     0  1.25",
             "vhd   d     0  0.5", "vhs   s     0  0.5"]
    lines += device_lines("ma", "d", "g", "s") + [
        ".control",
        "set num_threads=1",
        "* Drain and source move apart about vcm, as the signal moves them,",
        "* because BSIM4's conductance at vds = 0 differs slightly between the two.",
    ]
    for sign in (+1, -1):
        lines += [f"alter vhd dc = {0.5 + sign * GATE_STEP}", f"alter vhs dc = {0.5 - sign * GATE_STEP}",
                  f"dc vg {start} {stop} {step}"]
    lines += [f"let ga = (dc1.vhs#branch - dc2.vhs#branch) / {4 * GATE_STEP}", "wrdata quad_sweep.txt ga"]
    return deck(lines)


def quad_drive_deck(gates):
    """Ma at the gate of code 10 and Mb at vg2, their drain swept, sources at vcm."""
    start, stop, step = DRIVE_SWEEP
    lines = ["vdd   vdd   0  {vdd}", "vbody body  0  0.5", f"vg1   g1    0  {gates[0]}",
             f"vg2   g2    0  {gates[1]}", "vhd   d     0  0.5", "vhsa  sa    0  0.5", "vhsb  sb    0  0.5"]
    lines += device_lines("ma", "d", "g1", "sa") + device_lines("mb", "d", "g2", "sb") + [
        ".control",
        "set num_threads=1",
        f"dc vhd {0.5 + start} {0.5 + stop} {step}",
        "let ia = vhsa#branch",
        "let ib = vhsb#branch",
        "wrdata quad_drive.txt ia ib",
    ]
    return deck(lines)


def taps_deck():
    lines = [
        "vdd   vdd   0  {vdd}",
        "vglo  vglos 0  1.25",
        "rglo  vglos vg_lo 100",
        "vghi  vghis 0  1.50",
        "rghi  vghis vg_hi 100",
        f'.include "{ROOT}/benches/fixture/code0.sp"',
        "xtaps vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vgc vg2 vdd 0 vga_tap_string",
        ".control",
        "set num_threads=1",
    ] + code_loop([
        "op",
        "let tap = v(vgc)",
        "let low = v(vg2)",
        "let control = v(vgc) - v(vg2)",
        'echo "vgc_$&code = $&tap"',
        'echo "vg2_$&code = $&low"',
        'echo "vc_$&code = $&control"',
    ])
    return deck(lines)


def units_deck():
    """One side's R at its DC level about vcm, and Cf at 1 MHz."""
    lines = ["va    ra    0  0.55", "vb    rb    0  0.45"]
    nodes = ["ra"] + [f"rn{index}" for index in range(1, R_UNITS)] + ["rb"]
    lines += [f"xr{index}   {nodes[index]} {nodes[index + 1]} 0  sky130_fd_pr__res_high_po  {R_UNIT}"
              for index in range(R_UNITS)]
    lines += ["vc    ca    0  dc 0.5 ac 1", "vcb   cb    0  0.5",
              f"xcf   ca    cb  sky130_fd_pr__cap_mim_m3_1  {CF_UNIT}",
              ".control", "set num_threads=1", "op",
              "let ohm = 0.1 / vb#branch", 'echo "r_side = $&ohm"',
              "ac lin 1 1meg 1meg",
              "let farad = mag(vcb#branch) / (2 * pi * 1e6)", 'echo "cf = $&farad"']
    return deck(lines)


def opamp_deck(resistance, cf):
    """The op-amp with its CMFB and bias, open loop, loaded as in the channel.

    Each output drives its R and Cf to a quiet vcm, as the virtual grounds
    hold the far ends, and 10 kohm || 2 pF to vss. DC is closed through
    1 Gohm to the opposite input, and a differential drive reaches the inputs
    through 1 F. Every load is noiseless, so that the noise is the op-amp's.
    The DC feedback holds the inputs' common mode at vcm, as the quad and R
    hold the virtual grounds. Fed back from the outputs, it latched the pair
    off at ss_hot. A(1 MHz) is read against the differential output level and
    against the inputs' common mode, which the quad's even current moves.
    """
    lines = [
        "vdd   vdd   0  {vdd}",
        "vcm   vcm   0  0.5",
        "xbias ib1 ib2 ib3 ib4 vdd 0 vga_bias",
        "xamp  inp inn outp outn cmc pbias ib1 vdd 0 vga_fdopamp",
        "xcmfb outp outn vcm cmc pbias vdd 0 vga_cmfb",
        "vd    vd    0  dc 0 ac 1",
        "edp   drp   vcm vd 0  0.5",
        "edn   drn   vcm vd 0  -0.5",
        "cdp   drp   inp 1",
        "cdn   drn   inn 1",
        "vlev  lev   0  0",
        "vicm  icm   0  0.5",
        "bfbp  fbp   0  v = v(icm) - (v(outp) - v(outn) - v(lev)) / 2",
        "bfbn  fbn   0  v = v(icm) + (v(outp) - v(outn) - v(lev)) / 2",
        "rfbp  fbp   inp 1g noisy=0",
        "rfbn  fbn   inn 1g noisy=0",
    ]
    for side in ("p", "n"):
        lines += [
            f"rr{side}   out{side} vcm {resistance} noisy=0",
            f"xcf{side}  out{side} vcm sky130_fd_pr__cap_mim_m3_1  {CF_UNIT}",
            f"rl{side}   out{side} 0   {LOAD_OHM} noisy=0",
            f"cl{side}   out{side} 0   {LOAD_F + WIRE_F}",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let level = (v(outp) + v(outn)) / 2",
        'echo "out_cm = $&level"',
        "noise v(outp, outn) vd lin 1 1meg 1meg 1",
        "setplot noise1",
        "let en = inoise_spectrum",
        'echo "en = $&en"',
        "ac lin 1 10 10",
        "let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
        'echo "a0 = $&gain"',
    ]
    for frequency in ("100k", "1meg"):
        lines += [
            f"ac lin 1 {frequency} {frequency}",
            "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))",
            "let part = real(gain)", f'echo "a{frequency}_re = $&part"',
            "let part = imag(gain)", f'echo "a{frequency}_im = $&part"',
        ]
    for index, level in enumerate(SWING_LEVELS):
        lines += [
            f"alter vlev dc = {level}",
            "op",
            "let level = v(outp) - v(outn)",
            f'echo "swing_level_{index} = $&level"',
            "ac lin 1 1meg 1meg",
            "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))",
            "let part = real(gain)", f'echo "swing_re_{index} = $&part"',
            "let part = imag(gain)", f'echo "swing_im_{index} = $&part"',
        ]
    lines += ["alter vlev dc = 0"]
    for index, shift in enumerate((-COMMON_STEP, COMMON_STEP)):
        lines += [
            f"alter vicm dc = {0.5 + shift}",
            "op",
            "let level = (v(inp) + v(inn)) / 2",
            f'echo "common_level_{index} = $&level"',
            "ac lin 1 1meg 1meg",
            "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))",
            "let part = real(gain)", f'echo "common_re_{index} = $&part"',
            "let part = imag(gain)", f'echo "common_im_{index} = $&part"',
        ]
    return deck(lines)


# -----------------------------------------------------------------------------
# Mismatch decks
# -----------------------------------------------------------------------------

def mismatch_deck():
    """Independent copies of one quad device (eight fingers each) and of one side's R.

    Every finger and unit is its own instance, so that each draws its own
    mismatch. Each device copy has its source on its own source, which
    reads its current.
    """
    lines = ["vdd   vdd   0  {vdd}", "vbody body  0  0.5", f"vg    g     0  {MISMATCH_GATES[0]}",
             f"vdr   d     0  {0.5 + GATE_STEP}", "vra   ra    0  0.55"]
    names = []
    for copy in range(MISMATCH_COPIES):
        lines.append(f"vs{copy}  s{copy}  0  {0.5 - GATE_STEP}")
        lines += device_lines(f"m{copy}", "d", "g", f"s{copy}")
        nodes = ["ra"] + [f"r{copy}_{index}" for index in range(1, R_UNITS)] + [f"rb{copy}"]
        lines += [f"xr{copy}_{index} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_high_po {R_UNIT}"
                  for index in range(R_UNITS)]
        lines.append(f"vr{copy}  rb{copy}  0  0.45")
        names += [f"i{copy}", f"r{copy}"]
    lines += [".control", "set num_threads=1"]
    for sign in (+1, -1):
        lines += [f"alter vdr dc = {0.5 + sign * GATE_STEP}"]
        lines += [f"alter vs{copy} dc = {0.5 - sign * GATE_STEP}" for copy in range(MISMATCH_COPIES)]
        lines += [f"dc vg {MISMATCH_GATES[0]} {MISMATCH_GATES[-1]} {MISMATCH_GATES[1] - MISMATCH_GATES[0]}"]
    for copy in range(MISMATCH_COPIES):
        lines += [f"let i{copy} = (dc1.vs{copy}#branch - dc2.vs{copy}#branch) / {4 * GATE_STEP}",
                  f"let r{copy} = 0.1 / dc1.vr{copy}#branch"]
    lines += [f"wrdata mismatch.txt {' '.join(names)}"]
    return deck(lines), names


def fit_copies(device, gates, conductances):
    """K' and Vt of each copy, theta held at the device's own."""
    gates = np.asarray(gates, dtype=float)
    fitted = []
    for conductance in conductances:
        conductance = np.asarray(conductance, dtype=float)
        if conductance.shape != gates.shape or np.any(conductance <= 0):
            raise BenchError("a mismatch copy is not in triode")

        def residual(parameters):
            kprime, vt = parameters
            return model.Triode(kprime, vt, device.theta).conductance(gates - model.VCM) / conductance - 1

        result = least_squares(residual, (device.kprime, device.vt), x_scale=(device.kprime, 0.01))
        if not result.success or np.max(np.abs(result.fun)) > 1e-3:
            raise BenchError("the fit of a mismatch copy misses its points")
        fitted.append(result.x)
    return np.array(fitted)


def mismatch_terms(folder, device):
    """sigma of one device's Vt (V) and K' (relative), and of one side's R (relative)."""
    text, names = mismatch_deck()
    simulate(folder, "mismatch", text, header=header_copy(folder, 1, MISMATCH_SEED))
    gates, waves = columns(folder, "mismatch.txt", names, "mismatch")
    if not np.allclose(gates, MISMATCH_GATES, atol=1e-6):
        raise BenchError(f"mismatch: gate points {gates}, expected {MISMATCH_GATES}")
    fitted = fit_copies(device, gates, [waves[f"i{copy}"] for copy in range(MISMATCH_COPIES)])
    sides = np.array([waves[f"r{copy}"][0] for copy in range(MISMATCH_COPIES)])
    if np.any(sides <= 0):
        raise BenchError("mismatch: a resistor copy reads no current")
    sigma = {
        "vt": float(np.std(fitted[:, 1], ddof=1)),
        "kprime": float(np.std(fitted[:, 0], ddof=1) / np.mean(fitted[:, 0])),
        "r": float(np.std(sides, ddof=1) / np.mean(sides)),
    }
    if sigma["vt"] <= 0 or sigma["r"] <= 0:
        raise BenchError("mismatch: the copies do not spread, so the kit's mismatch is off")
    return sigma


# -----------------------------------------------------------------------------
# Channel decks
# -----------------------------------------------------------------------------

def channel_lines(source, fixture, noisy=True):
    """vga_diff_channel between its references and loads, each pin from its own 50 ohm."""
    positive, negative = source
    quiet = "" if noisy else " noisy=0"
    return [
        f'.include "{ROOT}/spice/vga_diff_channel.spice"',
        f'.include "{ROOT}/benches/fixture/diff_wiring.sp"',
        "vdd   vdd   0     {vdd}",
        f'.include "{ROOT}/benches/fixture/diff_references.sp"',
        f"vsrcp srcp  0     {positive}",
        f"rsrcp srcp  inp   50{quiet}",
        f"vsrcn srcn  0     {negative}",
        f"rsrcn srcn  inn   50{quiet}",
        f'.include "{ROOT}/benches/fixture/{fixture}.sp"',
        "xdut  inp inn outp outn vcm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0"
        " vga_diff_channel",
        "xwire inp inn outp outn vcm xdut.vgc xdut.vg2 0 vga_diff_channel_wiring",
        ".control",
        "set num_threads=1",
    ]


ANTIPHASE = ("dc 0.50 ac 0.5", "dc 0.50 ac 0.5 180")


def channel_deck():
    """The gain bench's loop: every code at 100 kHz, selects altered in one circuit."""
    lines = channel_lines(ANTIPHASE, "code0") + ["option klu noopiter"] + code_loop([
        "ac lin 1 100k 100k",
        "let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
        'echo "gain_$&code = $&gain"',
    ])
    return deck(lines)


def channel_noise_deck():
    """As the noise bench: 1 MHz, code 10, sources noiseless, sparse solver."""
    lines = channel_lines(ANTIPHASE, "code10", noisy=False) + [
        "set sqrnoise",
        "ac lin 1 1meg 1meg",
        "let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
        "noise v(outp, outn) vsrcp lin 1 1meg 1meg 1",
        "setplot noise1",
        "let input_nv = sqrt(onoise_spectrum) / ac1.gain * 1e9",
        'echo "noise_nv = $&input_nv"',
    ]
    return deck(lines)


def channel_thd_deck():
    """A shorter copy of the thd bench: 100 mV peak differential at the pins, 1 MHz, code 10."""
    source = ("dc 0.50 ac 0.5 sin(0.50 0.05 1meg)", "dc 0.50 ac 0.5 180 sin(0.50 -0.05 1meg)")
    lines = channel_lines(source, "code10") + [
        "ac lin 1 1meg 1meg",
        f"let amplitude = {model.DIFF_AMPLITUDE} / mag((v(inp) - v(inn)) / (v(srcp) - v(srcn)))",
        "let side = amplitude / 2",
        "alter @vsrcp[sin] = [ 0.50 $&side 1meg ]",
        "alter @vsrcn[sin] = [ 0.50 -$&side 1meg ]",
        "save v(inp) v(inn) v(outp) v(outn)",
        f"tran 2n {THD_CYCLES + 2}u 0 2n",
        "wrdata thd_wave.txt v(inp) v(inn) v(outp) v(outn)",
    ]
    return deck(lines)


def channel_distortion(folder):
    simulate(folder, "channel_thd", channel_thd_deck())
    time, waves = columns(folder, "thd_wave.txt", ("inp", "inn", "outp", "outn"), "channel_thd")
    try:
        pin = distortion(time, waves["inp"] - waves["inn"], model.THD_FREQUENCY, cycles=THD_CYCLES)["fundamental"]
        figures = distortion(time, waves["outp"] - waves["outn"], model.THD_FREQUENCY, cycles=THD_CYCLES)
    except MeasurementError as error:
        raise BenchError(f"channel_thd: {error}") from None
    if abs(pin - model.DIFF_AMPLITUDE) > 0.01 * model.DIFF_AMPLITUDE:
        raise BenchError(f"channel_thd: {1e3 * pin:.2f} mV peak at the pins, not {1e3 * model.DIFF_AMPLITUDE:.0f}")
    return figures


# -----------------------------------------------------------------------------
# Model from the blocks
# -----------------------------------------------------------------------------

def opamp_from(values):
    """The op-amp's single-pole gain, en, swing data and common-mode slope of 1/A from the opamp deck."""
    a0, en, common = take(values, ["a0", "en", "out_cm"], "opamp")
    if abs(common - model.VCM) > 0.05:
        raise BenchError(f"opamp: the outputs' common mode sits at {common:.3f} V, not at vcm")
    real, imag = take(values, ["a1meg_re", "a1meg_im"], "opamp")
    a1meg = abs(complex(real, imag))
    if not 0 < a1meg < a0:
        raise BenchError(f"opamp: |A(1 MHz)| of {a1meg:.4g} is not below A0 of {a0:.4g}")
    amp = model.OpAmp(gain=a0, gbw=a1meg * 1e6 / np.sqrt(1 - (a1meg / a0) ** 2), noise=en)
    indices = range(len(SWING_LEVELS))
    levels = take(values, [f"swing_level_{index}" for index in indices], "opamp")
    real = take(values, [f"swing_re_{index}" for index in indices], "opamp")
    imag = take(values, [f"swing_im_{index}" for index in indices], "opamp")
    swing = tuple((level, complex(x, y)) for level, x, y in zip(levels, real, imag))

    low, high = take(values, ["common_level_0", "common_level_1"], "opamp")
    if not high - low > COMMON_STEP:
        raise BenchError(f"opamp: the inputs' common mode moves {1e3 * (high - low):.2f} mV, "
                         f"not {2e3 * COMMON_STEP:.0f} mV")
    gains = [complex(*take(values, [f"common_re_{index}", f"common_im_{index}"], "opamp")) for index in (0, 1)]
    slope = (1 / gains[1] - 1 / gains[0]) / (high - low)
    return amp, swing, slope


def build(folder, header=None):
    """Simulates every block and returns the model's DiffChannel and the worst misses of its fits."""
    simulate(folder, "quad", quad_deck(), header)
    vgate, sweep = columns(folder, "quad_sweep.txt", ("ga",), "quad")
    device, worst = model.fit_triode(vgate - model.VCM, sweep["ga"])

    taps = simulate(folder, "taps", taps_deck(), header)
    vgc = take(taps, [f"vgc_{code}" for code in model.CODES], "taps")
    vg2 = float(np.mean(take(taps, [f"vg2_{code}" for code in model.CODES], "taps")))

    simulate(folder, "quad_drive", quad_drive_deck((vgc[-1], vg2)), header)
    drain, currents = columns(folder, "quad_drive.txt", ("ia", "ib"), "quad_drive")
    (high, low), drive_worst = model.fit_quad_drive((device, device), (vgc[-1], vg2), drain - model.VCM,
                                                    (currents["ia"], currents["ib"]))
    device = high

    resistance, cf = take(simulate(folder, "units", units_deck(), header), ["r_side", "cf"], "units")
    amp, swing, common_slope = opamp_from(simulate(folder, "opamp", opamp_deck(resistance, cf), header))

    channel = model.DiffChannel(
        quad=(device,) * 4, vgc=tuple(vgc), vg2=vg2, ra=resistance, rb=resistance, cf=cf, amp=amp,
        temperature=float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15, swing=swing, swing_common=common_slope)
    return channel, {"fit_worst_pct": 100 * worst, "drive_worst_pct": 100 * drive_worst}


# -----------------------------------------------------------------------------
# Sweeps for the datasheet
# -----------------------------------------------------------------------------

NF_CODES = (0, 5, 10)


def channel_figure_deck(code):
    """Noise figure from the two 50 ohm sources at one code, their own noise counted."""
    lines = channel_lines(ANTIPHASE, "code0") + ["set sqrnoise"]
    if code:
        lines += ["let high = @vdd[dc]", "alter vsel0 dc = 0", f"alter vsel{code} dc = $&high"]
    lines += [
        "noise v(outp, outn) vsrcp lin 1 1meg 1meg 1",
        "setplot noise1",
        "let figure = 10 * log10(onoise_spectrum / (onoise_rsrcp + onoise_rsrcn))",
        f'echo "channel_nf_{code}_db = $&figure"',
    ]
    return deck(lines)


def datasheet(folder, with_channel):
    """The model at every code, and the channel's noise figure at three codes, into model.json."""
    channel, fits = build(folder)
    result = {
        "channel": "differential",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "gain_db": [model.diff_gain_db(channel, code) for code in model.CODES],
        "zin_ohm": [abs(model.diff_input_impedance(channel, code, model.NOISE_FREQUENCY)) for code in model.CODES],
        "noise_nv": [model.diff_noise_shares(channel, code)["total"] * 1e9 for code in model.CODES],
        "nf_db": [model.diff_noise_figure_db(channel, code) for code in model.CODES],
        "fits": fits,
    }
    if with_channel:
        result["channel_nf_db"] = {
            code: take(simulate(folder, f"channel_nf_{code}", channel_figure_deck(code)),
                       [f"channel_nf_{code}_db"], "channel_nf")[0]
            for code in NF_CODES}
    (folder / "model.json").write_text(json.dumps(result, indent=1))
    return result


# -----------------------------------------------------------------------------
# Mismatch terms of the first step
# -----------------------------------------------------------------------------

SAMPLE_GATES = (1.25, 1.50)


def quad_sample_deck():
    """The quad block: each device's conductance at two gates, then each R with the devices off.

    One pin and both virtual grounds move apart about vcm, and the other pin
    stays with the virtual grounds, so xa reads Ma or Mc and xb reads Mb or
    Md alone.
    """
    lines = ["vdd   vdd   0  {vdd}", "vbody body  0  0.5", "vg1   g1    0  0", "vg2   g2    0  0"]
    lines += [f"vh{node:<4} {node:<5} 0  0.5" for node in ("inp", "inn", "xa", "xb", "outp", "outn")]
    lines += ["xquad inp inn g1 g2 xa xb outp outn body vdd 0 vga_quad", ".control", "set num_threads=1"]
    for index, gate in enumerate(SAMPLE_GATES):
        lines += [f"alter vg1 dc = {gate}", f"alter vg2 dc = {gate}"]
        for pin, other in (("inp", "inn"), ("inn", "inp")):
            for sign, mark in ((+1, "p"), (-1, "n")):
                lines += [f"alter vh{pin} dc = {0.5 + sign * GATE_STEP}"]
                lines += [f"alter vh{node} dc = {0.5 - sign * GATE_STEP}"
                          for node in (other, "xa", "xb", "outp", "outn")]
                lines += ["op",
                          "let current = vhxa#branch", f'echo "i_xa_{pin}_{mark}_{index} = $&current"',
                          "let current = vhxb#branch", f'echo "i_xb_{pin}_{mark}_{index} = $&current"']
    lines += ["alter vg1 dc = 0", "alter vg2 dc = 0", "alter vhinp dc = 0.5", "alter vhinn dc = 0.5",
              "alter vhxa dc = 0.55", "alter vhxb dc = 0.55", "alter vhoutn dc = 0.45", "alter vhoutp dc = 0.45",
              "op",
              "let ohm = 0.1 / vhoutn#branch", 'echo "ra = $&ohm"',
              "let ohm = 0.1 / vhoutp#branch", 'echo "rb = $&ohm"']
    return deck(lines)


# device, the pin that drives it, the virtual ground that reads it
SAMPLE_READS = {"a": ("inp", "xa"), "b": ("inp", "xb"), "c": ("inn", "xa"), "d": ("inn", "xb")}


def quad_sample(folder, name, header, device):
    """Vt of each of the four devices, with K' free and theta held, and the two R."""
    values = simulate(folder, name, quad_sample_deck(), header)
    conductances = []
    for pin, ground in SAMPLE_READS.values():
        row = []
        for index in range(len(SAMPLE_GATES)):
            high, low = take(values, [f"i_{ground}_{pin}_p_{index}", f"i_{ground}_{pin}_n_{index}"], name)
            row.append((high - low) / (4 * GATE_STEP))
        conductances.append(row)
    fitted = fit_copies(device, SAMPLE_GATES, conductances)
    ra, rb = take(values, ["ra", "rb"], name)
    if ra <= 0 or rb <= 0:
        raise BenchError(f"{name}: a resistor reads no current")
    return {key: fitted[index, 1] for index, key in enumerate(SAMPLE_READS)}, ra, rb


def mismatch_budget(folder):
    """Each term of the offset on Vc at this corner and sample, and the window of the first step."""
    nominal = header_copy(folder, 0)
    channel, fits = build(folder, nominal)
    device = channel.quad[0]
    vt_nominal, ra_nominal, rb_nominal = quad_sample(folder, "quad_nominal", nominal, device)
    vt_sample, ra_sample, rb_sample = quad_sample(folder, "quad_sample", None, device)
    shift = {key: vt_sample[key] - vt_nominal[key] for key in vt_sample}

    taps = simulate(folder, "taps_sample", taps_deck())
    vc = take(taps, [f"vc_{code}" for code in model.CODES], "taps_sample")

    changed = replace(channel, ra=channel.ra * ra_sample / ra_nominal, rb=channel.rb * rb_sample / rb_nominal)
    terms = {"quad": model.quad_offset(shift), "string": vc[0] - vc[10] / 10}
    terms["step"] = terms["quad"] + terms["string"]
    terms["r_mean"] = model.diff_equivalent_delta(channel, changed)
    low, high = model.diff_delta_window(channel)
    result = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", ""),
              "terms_mv": {name: value * 1e3 for name, value in terms.items()},
              "window_mv": [low * 1e3, high * 1e3], "fits": fits}
    (folder / "delta.json").write_text(json.dumps(result, indent=1))
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model bench of the embvga differential channel")
    parser.add_argument("--sweep", action="store_true", help="the model alone, for the code sweep over temperature")
    parser.add_argument("--nf", action="store_true", help="the model's noise figure and the channel's at three codes")
    parser.add_argument("--delta", action="store_true", help="the mismatch terms of the first step")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    failures = (BenchError, model.ModelError, subprocess.TimeoutExpired)
    if options.delta:
        try:
            result = mismatch_budget(folder)
        except failures as failure:
            print(f"diff_model: {failure}", file=sys.stderr)
            return 1
        for name, value in result["terms_mv"].items():
            print(f"delta_{name}_mv = {value:.5f}")
        print(f"window_low_mv = {result['window_mv'][0]:.5f}")
        print(f"window_high_mv = {result['window_mv'][1]:.5f}")
        return 0
    if options.sweep or options.nf:
        try:
            result = datasheet(folder, options.nf)
        except failures as failure:
            print(f"diff_model: {failure}", file=sys.stderr)
            return 1
        print(f"model_full_scale_db = {result['gain_db'][-1]:.5f}")
        print(f"model_nf_10_db = {result['nf_db'][-1]:.5f}")
        for code, value in result.get("channel_nf_db", {}).items():
            print(f"channel_nf_{code}_db = {value:.5f}")
        return 0

    try:
        channel, fits = build(folder)
        measured = simulate(folder, "channel", channel_deck())
        channel_db = take(measured, [f"gain_{code}" for code in model.CODES], "channel")
        noise_nv = take(simulate(folder, "channel_noise", channel_noise_deck()), ["noise_nv"], "channel_noise")[0]
        model_db = [model.diff_gain_db(channel, code) for code in model.CODES]
        error, code = worst_error(model_db, channel_db)
        shares = model.diff_noise_shares(channel)
        thd = model.diff_distortion_figures(channel)
        channel_thd = channel_distortion(folder)
        sigma = mismatch_terms(folder, channel.quad[0])
        match = {code: model.diff_match_sigma_db(channel, code, sigma) for code in model.MATCH_CODES}
    except failures as failure:
        print(f"diff_model: {failure}", file=sys.stderr)
        return 1

    for index in model.CODES:
        print(f"model_gain_{index}_db = {model_db[index]:.5f}")
        print(f"channel_gain_{index}_db = {channel_db[index]:.5f}")
    print(f"gain_error_db = {error:.5f}")
    print(f"gain_error_code = {code}")
    device = channel.quad[0]
    print(f"kprime_ma_v2 = {device.kprime * 1e3:.5f}")
    print(f"vt_v = {device.vt:.5f}")
    print(f"theta_per_v = {device.theta:.5f}")
    print(f"eta = {device.eta:.5f}")
    print(f"abulk = {device.abulk:.5f}")
    print(f"cubic_per_v = {device.cubic:.5f}")
    print(f"cubic_slope_per_v2 = {device.cubic_slope:.5f}")
    for name, value in fits.items():
        print(f"{name} = {value:.5f}")
    print(f"r_kohm = {channel.ra / 1e3:.5f}")
    print(f"cf_pf = {channel.cf * 1e12:.5f}")
    print(f"a0_db = {20 * np.log10(channel.amp.gain):.4f}")
    print(f"gbw_mhz = {channel.amp.gbw / 1e6:.4f}")
    print(f"en_nv = {channel.amp.noise * 1e9:.4f}")
    for block, value in shares.items():
        print(f"noise_{block}_nv = {value * 1e9:.4f}")
    print(f"channel_noise_nv = {noise_nv:.4f}")
    for name, value in thd.items():
        print(f"{name} = {value:.5f}")
        print(f"channel_{name} = {channel_thd[name]:.5f}")
    print(f"sigma_vt_mv = {sigma['vt'] * 1e3:.5f}")
    print(f"sigma_kprime_pct = {sigma['kprime'] * 100:.5f}")
    print(f"sigma_r_pct = {sigma['r'] * 100:.5f}")
    for code, terms in match.items():
        for term, value in terms.items():
            if term != "total":
                print(f"model_match_{term}_c{code}_db = {value:.5f}")
        print(f"model_match_sigma_c{code}_db = {terms['total']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
