# -----------------------------------------------------------------------------
# model_bench.py    block simulations, model and channel at one corner
# -----------------------------------------------------------------------------
"""Command bench of the model.

Simulates the triode pair, the tap string, the resistor units and the op-amp
each alone through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, builds the model
from them, then simulates the channel's gain at every code and its noise at
code 10 in the same run and prints both side by side.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from embvga import model
from embvga.harmonics import MeasurementError, distortion
from embvga.waveforms import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# DC levels of the resistors in the channel, each unit simulated at its own
UNITS = {
    "r62": (62.0, 0.50),     # R1, R2 units, s to o
    "r34_o": (34.0, 0.63),   # R3, R5, o to A3's inputs
    "r34_f": (34.0, 0.78),   # R4, R6 units, A3's inputs to out and vocm
    "r34_a": (34.0, 0.50),   # R7, R8
    "r231": (2.31, 0.80),    # R4's 100 ohm end, two in parallel
}

# op-amp placements: input common mode, output level, Thevenin load (V, ohm, F)
PLACEMENTS = {
    "t": (0.50, 0.50, 0.518, 474.0, 0.0),       # A1, A2 into R || Ri
    "d": (0.54, 0.80, 0.335, 3790.0, 2e-12),    # A3 into Rf || 10 kohm || 2 pF
    "r": (0.50, 0.50, 0.50, 2000.0, 0.0),       # A4 into R8
}
SWING_LEVELS = (0.15, 0.30, 0.45, 0.60, 0.80, 1.00, 1.15, 1.30, 1.45)



def code_loop(body):
    """Control lines that run body at every code, the selects stepped in one loaded circuit."""
    return [
        "let high = @vdd[dc]",
        "let code = 0",
        "dowhile code < 11",
        "  if code > 0",
        "    alter vsel{$&code} dc = $&high",
        "    let previous = code - 1",
        "    alter vsel{$&previous} dc = 0",
        "  end",
    ] + [f"  {line}" for line in body] + ["  destroy", "  let code = code + 1", "end"]


PAIR_SWEEP = (1.235, 1.515, 0.005)   # gate voltage over the string, both devices, V
PAIR_STEP = 0.0025                   # drain and source each way, so vds is 10 mV across
DRIVE_SWEEP = (-0.15, 0.15, 0.005)   # v of the balanced drive, V


class BenchError(RuntimeError):
    """A simulation that failed or printed less than it should."""


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def simulate(folder, name, body):
    """Runs one deck in folder and returns the 'name = value' lines it echoed."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    deck = folder / f"{name}.sp"
    deck.write_text(f"model {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"{name}: {line.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: unreadable value in '{line.strip()}'") from None
    return values


def take(values, names, deck):
    """The named values, each finite, or an error naming the first missing."""
    result = []
    for name in names:
        if name not in values:
            raise BenchError(f"{deck}: no value {name}")
        if not np.isfinite(values[name]):
            raise BenchError(f"{deck}: {name} is not finite")
        result.append(values[name])
    return result


# -----------------------------------------------------------------------------
# Block decks
# -----------------------------------------------------------------------------

def pair_deck():
    start, stop, step = PAIR_SWEEP
    held = ["s1", "s2", "o1", "o2", "dn", "dp", "out", "vocm", "an", "ao", "body"]
    lines = ["vdd   vdd   0  {vdd}", "vin   in    0  0.5", "vgate gate  0  1.25"]
    lines += [f"vh{node:<4} {node:<5} 0  0.5" for node in held]
    lines += [
        "* every other node held at vcm, so the sources take M1's and M2's current alone",
        "xpair in gate gate s1 s2 o1 o2 dn dp out vocm an ao body vdd 0 vga_triode_pair",
        ".control",
        "set num_threads=1",
        "* Drains and sources move apart about vcm, as the balanced drive moves them,",
        "* because BSIM4's conductance at vds = 0 differs slightly between the two.",
    ]
    for sign in (+1, -1):
        lines += [f"alter vin dc = {0.5 + sign * PAIR_STEP}"]
        lines += [f"alter vh{node} dc = {0.5 - sign * PAIR_STEP}" for node in ("s1", "s2", "o1", "o2")]
        lines += [f"dc vgate {start} {stop} {step}"]
    lines += [
        f"let g1 = (dc1.vhs1#branch - dc2.vhs1#branch) / {4 * PAIR_STEP}",
        f"let g2 = (dc1.vhs2#branch - dc2.vhs2#branch) / {4 * PAIR_STEP}",
        "wrdata pair_sweep.txt g1 g2",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def drive_deck(gates):
    """Both devices under the balanced drive at the gate voltages of codes 0 and 10."""
    start, stop, step = DRIVE_SWEEP
    lines = ["vdd   vdd   0  {vdd}", "vin   in    0  0.5",
             f"vg1   g1    0  {gates[0]}", f"vg2   g2    0  {gates[1]}"]
    for node in ("s1", "s2"):
        lines += [f"b{node}   {node}x  0  v = 1.0 - v(in)", f"vam{node} {node}x {node}  0"]
    lines += ["bo1   o1    0  v = 1.0 - v(in)", "bo2   o2    0  v = 1.0 - v(in)"]
    lines += [f"vh{node:<4} {node:<5} 0  0.5" for node in ("dn", "dp", "out", "vocm", "an", "ao", "body")]
    lines += [
        "* sources mirror the drain about vcm, as A4 moves them",
        "xpair in g1 g2 s1 s2 o1 o2 dn dp out vocm an ao body vdd 0 vga_triode_pair",
        ".control",
        "set num_threads=1",
        f"dc vin {0.5 + start} {0.5 + stop} {step}",
        "let i1 = -vams1#branch",
        "let i2 = -vams2#branch",
        "wrdata pair_drive.txt i1 i2",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
        'echo "vgc_$&code = $&tap"',
        'echo "vg2_$&code = $&low"',
    ]) + [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def units_deck():
    lines = []
    for name, (length, level) in UNITS.items():
        lines += [f"v{name}a {name}a 0  {level + 0.05}",
                  f"v{name}b {name}b 0  {level - 0.05}",
                  f"x{name}  {name}a {name}b 0  sky130_fd_pr__res_high_po  w=5.73 l={length}"]
    lines += [".control", "set num_threads=1", "op"]
    for name in UNITS:
        lines += [f"let ohm = 0.1 / v{name}b#branch", f'echo "{name} = $&ohm"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def opamp_deck():
    """Each placement open loop, its DC closed through 1 Gohm and 1 F to a level shift."""
    lines = ["vdd   vdd   0  {vdd}", "xbias ibt ibd ibr ibn vdd 0 vga_bias"]
    for name, (common, level, load_v, load_ohm, load_f) in PLACEMENTS.items():
        lines += [
            f"vin{name}  inp{name} 0  {common} ac 1",
            f"xamp{name} inp{name} inn{name} out{name} ib{name} vdd 0 vga_opamp",
            f"vsh{name}  out{name} fb{name} {level - common}",
            f"rfb{name}  fb{name} inn{name} 1g",
            f"cfb{name}  inn{name} cm{name} 1",
            f"vcm{name}  cm{name} 0  dc 0 ac 0",
            f"vl{name}   load{name} 0  {load_v}",
            f"rl{name}   out{name} load{name} {load_ohm}",
        ]
        if load_f:
            lines.append(f"cl{name}   out{name} 0  {load_f}")
    lines += [
        "* unity follower for en",
        "vinn  inpn  0  0.5 ac 1",
        "xampn inpn outn outn ibn vdd 0 vga_opamp",
        "cln   outn  0  3p",
        ".control",
        "set num_threads=1",
        "noise v(outn) vinn lin 2 1meg 1.001meg",
        "setplot noise1",
        "let en = inoise_spectrum[0]",
        'echo "en = $&en"',
        "ac dec 1 10 10",
    ]
    for name in PLACEMENTS:
        lines += [f"let gain = mag(v(out{name}) / (v(inp{name}) - v(inn{name})))",
                  f'echo "a0_{name} = $&gain"']
    for frequency in ("100k", "1meg"):
        lines.append(f"ac lin 1 {frequency} {frequency}")
        for name in PLACEMENTS:
            lines += [f"let gain = v(out{name}) / (v(inp{name}) - v(inn{name}))",
                      "let part = real(gain)", f'echo "a{frequency}_re_{name} = $&part"',
                      "let part = imag(gain)", f'echo "a{frequency}_im_{name} = $&part"',
                      "let gain = mag(gain)", f'echo "a{frequency}_{name} = $&gain"']
    lines += ["* both inputs moved together, for the common-mode error"]
    lines += [f"alter @vcm{name}[acmag] = 1" for name in PLACEMENTS]
    lines.append("ac lin 1 100k 100k")
    for name in PLACEMENTS:
        lines += [f"let part = real(v(out{name}))", f'echo "cm_re_{name} = $&part"',
                  f"let part = imag(v(out{name}))", f'echo "cm_im_{name} = $&part"']
    lines += [f"alter @vcm{name}[acmag] = 0" for name in PLACEMENTS]
    common, level = PLACEMENTS["d"][:2]
    for index, swing in enumerate(SWING_LEVELS):
        lines += [f"alter vshd dc = {swing - common}",
                  "op",
                  "let level = v(outd)",
                  f'echo "swing_level_{index} = $&level"',
                  "ac lin 1 1meg 1meg",
                  "let gain = v(outd) / (v(inpd) - v(innd))",
                  "let part = real(gain)", f'echo "swing_re_{index} = $&part"',
                  "let part = imag(gain)", f'echo "swing_im_{index} = $&part"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Channel deck
# -----------------------------------------------------------------------------

def channel_lines(source, resistor, fixture):
    """The channel between the references and its load, from a 50 ohm source."""
    return [
        f'.include "{ROOT}/spice/vga_channel.spice"',
        "vdd   vdd   0     {vdd}",
        f'.include "{ROOT}/benches/fixture/references.sp"',
        f"vsrc  src   0     {source}",
        f"rsrc  src   in    {resistor}",
        f'.include "{ROOT}/benches/fixture/{fixture}.sp"',
        f'.include "{ROOT}/benches/fixture/wiring.sp"',
        "xdut  in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 vga_channel",
        "xwire in out vcm xdut.vgc xdut.vg2 xdut.ao xdut.an xdut.dn xdut.dp 0 vga_channel_wiring",
        ".control",
        "set num_threads=1",
    ]

def channel_deck():
    lines = channel_lines("dc 0.50 ac 1", "50", "code0") + code_loop([
        "ac lin 1 100k 100k",
        "let gain = db(v(out)/v(in))",
        'echo "gain_$&code = $&gain"',
    ]) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_noise_deck():
    """Noise at 1 MHz and code 10, as the noise bench."""
    lines = channel_lines("dc 0.50 ac 1", "50 noisy=0", "code10") + [
        "set sqrnoise",
        "noise v(out) vsrc lin 1 1meg 1meg 1",
        "setplot noise1",
        "let density = onoise_spectrum",
        "ac lin 1 1meg 1meg",
        "let gain = mag(v(out)/v(in))",
        "let input_nv = sqrt(noise1.density) / gain * 1e9",
        'echo "noise_nv = $&input_nv"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


THD_CYCLES = 3          # analysed, after two cycles of start


def channel_thd_deck():
    """A shorter copy of the thd bench: 100 mV peak at the pin, 1 MHz, code 10."""
    lines = channel_lines("dc 0.50 ac 1 sin(0.50 0.1 1meg)", "50", "code10") + [
        "ac lin 1 1meg 1meg",
        f"let amplitude = {model.THD_AMPLITUDE} / mag(v(in)/v(src))",
        "alter @vsrc[sin] = [ 0.50 $&amplitude 1meg ]",
        f"tran 2n {THD_CYCLES + 2}u 0 2n",
        "wrdata thd_wave.txt v(in) v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def channel_distortion(folder):
    simulate(folder, "channel_thd", channel_thd_deck())
    try:
        time, waves = read_wrdata(folder / "thd_wave.txt", ("in", "out"))
        pin = distortion(time, waves["in"], model.THD_FREQUENCY, cycles=THD_CYCLES)["fundamental"]
        figures = distortion(time, waves["out"], model.THD_FREQUENCY, cycles=THD_CYCLES)
    except (WaveformError, MeasurementError) as error:
        raise BenchError(f"channel_thd: {error}") from None
    if abs(pin - model.THD_AMPLITUDE) > 0.01 * model.THD_AMPLITUDE:
        raise BenchError(f"channel_thd: {1e3 * pin:.2f} mV peak at the pin, not {1e3 * model.THD_AMPLITUDE:.0f}")
    return figures


# -----------------------------------------------------------------------------
# Model from the blocks
# -----------------------------------------------------------------------------

def build(folder):
    """Simulates every block and returns the model's Channel and the worst misses of its fits."""
    simulate(folder, "pair", pair_deck())
    try:
        vgate, sweep = read_wrdata(folder / "pair_sweep.txt", ("g1", "g2"))
    except WaveformError as error:
        raise BenchError(f"pair: {error}") from None
    vgs = vgate - model.VCM
    m1, worst1 = model.fit_triode(vgs, sweep["g1"])
    m2, worst2 = model.fit_triode(vgs, sweep["g2"])

    taps = simulate(folder, "taps", taps_deck())
    vgc = take(taps, [f"vgc_{code}" for code in model.CODES], "taps")
    vg2 = float(np.mean(take(taps, [f"vg2_{code}" for code in model.CODES], "taps")))

    simulate(folder, "drive", drive_deck((vgc[-1], vg2)))
    try:
        drive, currents = read_wrdata(folder / "pair_drive.txt", ("i1", "i2"))
    except WaveformError as error:
        raise BenchError(f"drive: {error}") from None
    (m1, m2), drive_worst = model.fit_drive((m1, m2), (vgc[-1], vg2), drive - model.VCM,
                                            (currents["i1"], currents["i2"]))

    units = dict(zip(UNITS, take(simulate(folder, "units", units_deck()), list(UNITS), "units")))

    amps = simulate(folder, "opamp", opamp_deck())
    en = take(amps, ["en"], "opamp")[0]
    placement = {}
    for name in PLACEMENTS:
        a0, a1meg = take(amps, [f"a0_{name}", f"a1meg_{name}"], "opamp")
        real, imag, cm_real, cm_imag = take(amps, [f"a100k_re_{name}", f"a100k_im_{name}",
                                                   f"cm_re_{name}", f"cm_im_{name}"], "opamp")
        placement[name] = model.OpAmp(gain=a0, gbw=a1meg * 1e6 / np.sqrt(1 - (a1meg / a0) ** 2), noise=en,
                                      common=complex(cm_real, cm_imag) / complex(real, imag))
    indices = range(len(SWING_LEVELS))
    levels = take(amps, [f"swing_level_{index}" for index in indices], "opamp")
    real = take(amps, [f"swing_re_{index}" for index in indices], "opamp")
    imag = take(amps, [f"swing_im_{index}" for index in indices], "opamp")
    swing = tuple((level, complex(x, y)) for level, x, y in zip(levels, real, imag))

    channel = model.Channel(
        m1=m1, m2=m2, vgc=tuple(vgc), vg2=vg2,
        r1=units["r62"] / 4, r2=units["r62"] / 4,
        r3=units["r34_o"] / 2, r4=3 * units["r34_f"] + units["r231"] / 2,
        r5=units["r34_o"] / 2, r6=3 * units["r34_f"],
        r7=units["r34_a"], r8=units["r34_a"],
        a1=placement["t"], a2=placement["t"], a3=placement["d"], a4=placement["r"],
        temperature=float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15,
        swing=swing,
    )
    return channel, {"fit_worst_pct": 100 * max(worst1, worst2), "drive_worst_pct": 100 * drive_worst}


def worst_error(model_db, channel_db):
    """Largest |model - channel| over the codes, with its code."""
    if len(model_db) != len(channel_db) or not model_db:
        raise BenchError("the model and the channel give different numbers of codes")
    errors = [abs(m - c) for m, c in zip(model_db, channel_db)]
    code = int(np.argmax(errors))
    return errors[code], code


# -----------------------------------------------------------------------------
# Sweeps for the datasheet
# -----------------------------------------------------------------------------

def channel_figure_deck(code):
    """Noise figure from the 50 ohm source at one code, the source's own noise counted."""
    lines = channel_lines("dc 0.50 ac 1", "50", "code0") + [
        "set sqrnoise",
    ]
    if code:
        lines += ["let high = @vdd[dc]", "alter vsel0 dc = 0", f"alter vsel{code} dc = $&high"]
    lines += [
        "noise v(out) vsrc lin 1 1meg 1meg 1",
        "setplot noise1",
        "let figure = 10 * log10(onoise_spectrum / onoise_rsrc)",
        f'echo "channel_nf_{code}_db = $&figure"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


NF_CODES = (0, 5, 10)


def datasheet(folder, with_channel):
    """The model at every code, and the channel's noise figure at three codes, into model.json."""
    channel, fits = build(folder)
    result = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "gain_db": [model.gain_db(channel, code) for code in model.CODES],
        "zin_ohm": [abs(model.input_impedance(channel, code)) for code in model.CODES],
        "noise_nv": [model.noise_shares(channel, code)["total"] * 1e9 for code in model.CODES],
        "nf_db": [model.noise_figure_db(channel, code) for code in model.CODES],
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
# Mismatch terms of the step budget
# -----------------------------------------------------------------------------

def pair_resistors_deck():
    """R1 to R6 of the pair alone, M1 and M2 off: R3 to R6 first, then R1 and R2."""
    nodes = ("s1", "s2", "o1", "o2", "dn", "dp", "out", "vocm", "an", "ao", "body", "in")
    lines = ["vdd   vdd   0  {vdd}", "vgate gate  0  0"]
    lines += [f"vh{node:<4} {node:<5} 0  0.5" for node in nodes]
    lines += [
        "xpair in gate gate s1 s2 o1 o2 dn dp out vocm an ao body vdd 0 vga_triode_pair",
        ".control",
        "set num_threads=1",
        "alter vhdn dc = 0.6",
        "alter vhdp dc = 0.6",
        "op",
        "let ohm = 0.1 / abs(vho1#branch)", 'echo "r3 = $&ohm"',
        "let ohm = 0.1 / abs(vhout#branch)", 'echo "r4 = $&ohm"',
        "let ohm = 0.1 / abs(vho2#branch)", 'echo "r5 = $&ohm"',
        "let ohm = 0.1 / abs(vhvocm#branch)", 'echo "r6 = $&ohm"',
        "alter vhdn dc = 0.5",
        "alter vhdp dc = 0.5",
        "alter vhs1 dc = 0.6",
        "alter vhs2 dc = 0.6",
        "op",
        "let ohm = 0.1 / abs(vhs1#branch)", 'echo "r1 = $&ohm"',
        "let ohm = 0.1 / abs(vhs2#branch)", 'echo "r2 = $&ohm"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def opamp_offset_deck():
    """Two op-amps as followers into A1's load, each with its own mismatch."""
    common, level, load_v, load_ohm, _ = PLACEMENTS["t"]
    lines = ["vdd   vdd   0  {vdd}", "xbias ib1 ib2 ib3 ib4 vdd 0 vga_bias",
             f"vin   inp   0  {common}"]
    for index in (1, 2):
        lines += [f"xamp{index} inp out{index} out{index} ib{index} vdd 0 vga_opamp",
                  f"rl{index}   out{index} load 474"]
    lines += [f"vload load  0  {load_v}",
              "xlib3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xlib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              ".control", "set num_threads=1", "op",
              "let offset = v(out1) - v(inp)", 'echo "vos1 = $&offset"',
              "let offset = v(out2) - v(inp)", 'echo "vos2 = $&offset"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_budget(folder):
    """Each term of delta at this corner and sample, and the window of the first step, into delta.json."""
    channel, fits = build(folder)
    resistors = dict(zip(("r1", "r2", "r3", "r4", "r5", "r6"),
                         take(simulate(folder, "pair_resistors", pair_resistors_deck()),
                              ["r1", "r2", "r3", "r4", "r5", "r6"], "pair_resistors")))
    vos1, vos2 = take(simulate(folder, "opamp_offset", opamp_offset_deck()), ["vos1", "vos2"], "opamp_offset")
    vc = [tap - channel.vg2 for tap in channel.vgc]
    terms = model.delta_terms(channel, vos1, vos2, resistors, vc[0] - vc[10] / 10)
    low, high = model.delta_window(model.matched(channel))
    result = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", ""),
              "terms_mv": {name: value * 1e3 for name, value in terms.items()},
              "window_mv": [low * 1e3, high * 1e3], "fits": fits}
    (folder / "delta.json").write_text(json.dumps(result, indent=1))
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model bench of the embvga channel")
    parser.add_argument("--sweep", action="store_true", help="the model alone, for the code sweep over temperature")
    parser.add_argument("--nf", action="store_true", help="the model's noise figure and the channel's at three codes")
    parser.add_argument("--delta", action="store_true", help="the mismatch terms of the step budget")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if options.delta:
        try:
            result = mismatch_budget(folder)
        except (BenchError, model.ModelError, subprocess.TimeoutExpired) as failure:
            print(f"model: {failure}", file=sys.stderr)
            return 1
        for name, value in result["terms_mv"].items():
            print(f"delta_{name}_mv = {value:.5f}")
        print(f"window_low_mv = {result['window_mv'][0]:.5f}")
        print(f"window_high_mv = {result['window_mv'][1]:.5f}")
        return 0
    if options.sweep or options.nf:
        try:
            result = datasheet(folder, options.nf)
        except (BenchError, model.ModelError, subprocess.TimeoutExpired) as failure:
            print(f"model: {failure}", file=sys.stderr)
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
        model_db = [model.gain_db(channel, code) for code in model.CODES]
        error, code = worst_error(model_db, channel_db)
        shares = model.noise_shares(channel)
        thd = model.distortion_figures(channel)
        channel_thd = channel_distortion(folder)
    except (BenchError, model.ModelError, subprocess.TimeoutExpired) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    for index in model.CODES:
        print(f"model_gain_{index}_db = {model_db[index]:.5f}")
        print(f"channel_gain_{index}_db = {channel_db[index]:.5f}")
    print(f"gain_error_db = {error:.5f}")
    print(f"gain_error_code = {code}")
    print(f"kprime_ma_v2 = {channel.m2.kprime * 1e3:.5f}")
    print(f"vt_v = {channel.m2.vt:.5f}")
    print(f"theta_per_v = {channel.m2.theta:.5f}")
    print(f"dvt_mv = {channel.dvt * 1e3:.5f}")
    print(f"eta = {channel.m2.eta:.5f}")
    print(f"abulk = {channel.m2.abulk:.5f}")
    for name, value in fits.items():
        print(f"{name} = {value:.5f}")
    for name, amp in (("a1", channel.a1), ("a3", channel.a3), ("a4", channel.a4)):
        print(f"{name}_gain_db = {20 * np.log10(amp.gain):.3f}")
        print(f"{name}_gbw_mhz = {amp.gbw / 1e6:.3f}")
    print(f"en_nv = {channel.a1.noise * 1e9:.4f}")
    for block, value in shares.items():
        print(f"noise_{block}_nv = {value * 1e9:.4f}")
    print(f"channel_noise_nv = {noise_nv:.4f}")
    for name, value in thd.items():
        print(f"{name} = {value:.5f}")
        print(f"channel_{name} = {channel_thd[name]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
