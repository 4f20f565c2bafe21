# -----------------------------------------------------------------------------
# model.py    behavioural model of the embvga channel
# -----------------------------------------------------------------------------
"""Gain, input impedance, noise and distortion of the channel from block parameters.

The gain follows the multiplier equation

    vout - vocm = K' R (Rf/Ri) Vc vds,    vds = 2 v

with each term taken from the blocks instead of its nominal value: the
conductance of M1 and M2 at their own Vt and mobility degradation theta, the
two transimpedances R1 and R2, the two ratios of A3, A4's inverting gain and
the finite loop gain of every op-amp.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, least_squares

from embvga.harmonics import distortion

BOLTZMANN = 1.380649e-23
CODES = tuple(range(11))

GAIN_FREQUENCY = 100e3       # as the gain bench
NOISE_FREQUENCY = 1e6        # as the noise bench
THD_FREQUENCY = 1e6
THD_AMPLITUDE = 0.1          # peak at the pin
VCM = 0.50
VOCM = 0.80
REFERENCE_OHM = 100.0        # every reference pin is fed through 100 ohm
SOURCE_OHM = 50.0


class ModelError(ValueError):
    """Block data that cannot give the parameters of the model."""


# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Triode:
    """One device of the pair: id = K' (vov vds - abulk vds^2 / 2) / (1 + theta vov)."""

    kprime: float            # mu Cox W/L, A/V2
    vt: float                # V, body at vcm
    theta: float             # 1/V
    eta: float = 0.0         # fall of Vt with the lower terminal below the body, V/V
    abulk: float = 1.0       # bulk-charge factor
    cubic: float = 0.0       # odd vds^3 term over K', 1/V
    cubic_slope: float = 0.0 # its change with vg - vt - vcm, 1/V2

    def conductance(self, vgs):
        """Small-signal conductance at vds = 0, source and body at vcm."""
        overdrive = np.asarray(vgs, dtype=float) - self.vt
        return self.kprime * overdrive / (1 + self.theta * overdrive)

    def current(self, vg, vd, vs):
        """Large-signal current from drain to source, body at vcm.

        Overdrive and mobility are taken at the lower of the two terminals,
        as BSIM4 does once source and drain swap, so the balanced drive
        keeps a residual in |v|, which is odd in v and gives HD3. eta and
        abulk only shape that residual, since both vanish at vds = 0. cubic
        and cubic_slope add the odd vds^3 term that this form misses.
        """
        vd, vs = np.broadcast_arrays(np.asarray(vd, dtype=float), np.asarray(vs, dtype=float))
        lower = np.minimum(vd, vs)
        overdrive = vg - self.vt - lower + self.eta * (VCM - lower)
        vds = np.abs(vd - vs)
        magnitude = self.kprime * (overdrive * vds - self.abulk * vds ** 2 / 2) / (1 + self.theta * overdrive)
        odd = self.kprime * (self.cubic + self.cubic_slope * (vg - self.vt - VCM)) * (vd - vs) ** 3
        return np.sign(vd - vs) * magnitude + odd


@dataclass(frozen=True)
class OpAmp:
    """Single-pole op-amp: A(f) = A0 / (1 + j f A0 / GBW).

    common is the common-mode gain over A at the gain frequency, so the
    common mode vcm of its inputs acts as an input offset of common * vcm.
    """

    gain: float              # A0, V/V
    gbw: float               # Hz
    noise: float             # en at 1 MHz, V/rtHz
    common: complex = 0j     # 1 / CMRR

    def response(self, frequency):
        return self.gain / (1 + 1j * frequency * self.gain / self.gbw)


@dataclass(frozen=True)
class Channel:
    """Parameters of every block at one corner."""

    m1: Triode
    m2: Triode
    vgc: tuple               # M1's gate at each code, V
    vg2: float               # M2's gate, V
    r1: float                # transimpedances
    r2: float
    r3: float                # A3 input and feedback, the o1 side
    r4: float
    r5: float                # A3 input and to vocm, the o2 side
    r6: float
    r7: float                # A4 input and feedback
    r8: float
    a1: OpAmp
    a2: OpAmp
    a3: OpAmp
    a4: OpAmp
    temperature: float       # K
    swing: tuple = ()        # (output level V, A(1 MHz) complex V/V) of one op-amp, for distortion

    @property
    def dvt(self):
        """Vt of M1 less Vt of M2, an offset on Vc."""
        return self.m1.vt - self.m2.vt

    @property
    def r6_total(self):
        return self.r6 + REFERENCE_OHM


# -----------------------------------------------------------------------------
# Fitting
# -----------------------------------------------------------------------------

def fit_triode(vgs, conductance):
    """K', Vt and theta of one device from its conductance at vds = 0 against vgs."""
    vgs = np.asarray(vgs, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if vgs.ndim != 1 or vgs.shape != conductance.shape or vgs.size < 5:
        raise ModelError("the sweep needs at least five points of vgs and conductance")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(conductance))):
        raise ModelError("the sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0) or np.any(np.diff(conductance) <= 0) or conductance[0] <= 0:
        raise ModelError("the conductance does not rise with vgs, so the device is not in triode")

    # start from the straight line through the ends, theta zero
    slope = (conductance[-1] - conductance[0]) / (vgs[-1] - vgs[0])
    start = (slope, vgs[0] - conductance[0] / slope, 0.0)

    def residual(parameters):
        return Triode(*parameters).conductance(vgs) / conductance - 1

    result = least_squares(residual, start, x_scale=(slope, 0.1, 0.1))
    if not result.success:
        raise ModelError(f"the triode fit did not converge: {result.message}")
    device = Triode(*result.x)
    worst = np.max(np.abs(residual(result.x)))
    if worst > 0.01:
        raise ModelError(f"the triode fit misses a point by {100 * worst:.2f} %")
    return device, worst


def _drive_sweep(devices, gates, drive, currents):
    """The drive and current sweeps as arrays, checked, with the largest current."""
    drive = np.asarray(drive, dtype=float)
    currents = [np.asarray(current, dtype=float) for current in currents]
    if drive.ndim != 1 or drive.size < 9 or np.any(np.diff(drive) <= 0):
        raise ModelError("the drive sweep needs at least nine rising points")
    if len(devices) != len(gates) or len(devices) != len(currents):
        raise ModelError("one gate voltage and one current sweep a device")
    if any(current.shape != drive.shape or not np.all(np.isfinite(current)) for current in currents):
        raise ModelError("a current sweep does not match the drive or is not finite")
    scale = max(np.max(np.abs(current)) for current in currents)
    return drive, currents, scale


def fit_drive(devices, gates, drive, currents):
    """eta and abulk, shared by the devices, from their currents under the balanced drive.

    drive is v, with drains at vcm + v and sources at vcm - v, and currents
    holds one array a device, each at its own gate voltage.
    """
    drive, currents, scale = _drive_sweep(devices, gates, drive, currents)

    def residual(parameters):
        eta, abulk = parameters
        return np.concatenate([
            (replace(device, eta=eta, abulk=abulk).current(gate, VCM + drive, VCM - drive) - current) / scale
            for device, gate, current in zip(devices, gates, currents)])

    result = least_squares(residual, (0.0, 1.0))
    if not result.success:
        raise ModelError(f"the drive fit did not converge: {result.message}")
    worst = np.max(np.abs(residual(result.x)))
    if worst > 0.01:
        raise ModelError(f"the drive fit misses a point by {100 * worst:.2f} % of full scale")
    eta, abulk = result.x
    return [replace(device, eta=eta, abulk=abulk) for device in devices], worst


# -----------------------------------------------------------------------------
# Gain
# -----------------------------------------------------------------------------

def conductances(channel, code):
    """Conductance of M1 and M2 at a code, both sources at vcm."""
    g1 = float(channel.m1.conductance(channel.vgc[code] - VCM))
    g2 = float(channel.m2.conductance(channel.vg2 - VCM))
    return g1, g2


def stages(channel, code, frequency):
    """Small-signal transfer of every stage at a code and frequency.

    Returns a dict of complex factors. With v at the pin:
      ao = -k4 v, vds = (1 + k4) v,
      o1 = (ao (1 + R1 g1) - R1 g1 v) / (1 + (1 + R1 g1) / A1), o2 likewise,
      out = (b2 o2 - b1 o1) e3, b1 = R4/R3, b2 = (1 + R4/R3) R6/(R5 + R6) (1 + c3),
    where e3 = 1 / (1 + (1 + R4/R3) / A3), c3 is A3's common-mode error and R6
    holds vocm's 100 ohm.
    """
    g1, g2 = conductances(channel, code)
    a1, a2, a3, a4 = (amp.response(frequency) for amp in (channel.a1, channel.a2, channel.a3, channel.a4))
    divider = channel.r6_total / (channel.r5 + channel.r6_total)
    ratio4 = channel.r8 / channel.r7
    k4 = ratio4 / (1 + (1 + ratio4) / a4)
    noise_gain1 = 1 + channel.r1 * g1
    noise_gain2 = 1 + channel.r2 * g2
    e1 = 1 / (1 + noise_gain1 / a1)
    e2 = 1 / (1 + noise_gain2 / a2)
    b1 = channel.r4 / channel.r3
    b2 = (1 + b1) * divider
    e3 = 1 / (1 + (1 + b1) / a3)

    # A3's inputs follow o2 through R5 and R6, and its common-mode error with them
    b2 = b2 + (1 + b1) * divider * channel.a3.common
    return {"g1": g1, "g2": g2, "k4": k4, "a1": a1, "a2": a2, "a4": a4, "e1": e1, "e2": e2,
            "noise_gain1": noise_gain1, "noise_gain2": noise_gain2, "b1": b1, "b2": b2, "e3": e3}


def gain(channel, code, frequency=GAIN_FREQUENCY):
    """Complex gain from pin in to out."""
    s = stages(channel, code, frequency)
    ao = -s["k4"]
    o1 = (ao * s["noise_gain1"] - channel.r1 * s["g1"]) * s["e1"]
    o2 = (ao * s["noise_gain2"] - channel.r2 * s["g2"]) * s["e2"]
    return (s["b2"] * o2 - s["b1"] * o1) * s["e3"]


def gain_db(channel, code, frequency=GAIN_FREQUENCY):
    return 20 * np.log10(abs(gain(channel, code, frequency)))


# -----------------------------------------------------------------------------
# Step budget
# -----------------------------------------------------------------------------
# delta is an offset on Vc at every code, taken as a fall of M1's Vt, so
# that each mismatch term can be compared in millivolts.

STEP_LIMITS_DB = (1.6, 2.4)


def with_delta(channel, delta):
    return replace(channel, m1=replace(channel.m1, vt=channel.m1.vt - delta))


def _first_step(gain, shift, channel, delta):
    shifted = shift(channel, delta)
    return gain(shifted, 1) - gain(shifted, 0)


def _window(gain, shift, channel, reach):
    low, high = STEP_LIMITS_DB

    def miss(delta, limit):
        return _first_step(gain, shift, channel, delta) - limit

    try:
        return (brentq(miss, 0.0, reach, args=(low,)), brentq(miss, -reach, 0.0, args=(high,)))
    except ValueError:
        raise ModelError("the first step does not cross its limits within the reach of delta") from None


def _equivalent(gain, shift, channel, changed, reach):
    target = gain(changed, 0)

    def miss(delta):
        return gain(shift(channel, delta), 0) - target

    try:
        return brentq(miss, -reach, reach)
    except ValueError:
        raise ModelError("the change moves code 0 further than the reach of delta") from None


def first_step_db(channel, delta=0.0):
    """Step from code 0 to code 1 with an offset delta on Vc."""
    return _first_step(gain_db, with_delta, channel, delta)


def delta_window(channel, reach=0.02):
    """The offsets on Vc, low and high in V, at which the first step meets its limits."""
    return _window(gain_db, with_delta, channel, reach)


def equivalent_delta(channel, changed, reach=0.02):
    """The offset on Vc that moves the gain of code 0 as far as changed does."""
    return _equivalent(gain_db, with_delta, channel, changed, reach)


def matched(channel):
    """The channel with M1 made the same device as M2."""
    return replace(channel, m1=replace(channel.m2))


def delta_terms(channel, vos1, vos2, resistors, vc0_error):
    """Each mismatch term as an offset on Vc, in V, against the channel with matched devices.

    The pair's term takes every difference of M1 from M2 (Vt, K', theta)
    through the gain of code 0. An op-amp offset moves its source and with it
    the mid-channel potential of its device by half as much, since the drain
    stays at the pin. resistors holds measured values of r1 to r6, of which
    only the ratios between the two sides are taken, so that a common change
    of gain is not read as an offset. vc0_error is the string's own error at
    tap 0.
    """
    base = matched(channel)
    terms = {"pair": equivalent_delta(base, channel), "opamps": -(vos1 - vos2) / 2}
    split = np.sqrt(resistors["r1"] / resistors["r2"])
    terms["r1_r2"] = equivalent_delta(base, replace(base, r1=base.r1 * split, r2=base.r2 / split))
    measured = (resistors["r4"] / resistors["r3"]) / (resistors["r6"] / resistors["r5"])
    designed = (channel.r4 / channel.r3) / (channel.r6 / channel.r5)
    split = np.sqrt(measured / designed)
    terms["ri_rf"] = equivalent_delta(base, replace(base, r4=base.r4 * split, r6=base.r6 / split))
    terms["string"] = vc0_error
    terms["total"] = sum(terms.values())
    return terms


def input_impedance(channel, code, frequency=GAIN_FREQUENCY):
    """Impedance at pin in: R7 to A4's virtual ground, and M1 and M2 across 2v."""
    s = stages(channel, code, frequency)
    ao = -s["k4"]
    an = -ao / s["a4"]
    o1 = (ao * s["noise_gain1"] - channel.r1 * s["g1"]) * s["e1"]
    o2 = (ao * s["noise_gain2"] - channel.r2 * s["g2"]) * s["e2"]
    source1 = ao - o1 / s["a1"]
    source2 = ao - o2 / s["a2"]
    current = (1 - an) / channel.r7 + s["g1"] * (1 - source1) + s["g2"] * (1 - source2)
    return 1 / current


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def noise_shares(channel, code=10, frequency=NOISE_FREQUENCY):
    """Input-referred noise density of each block in V/rtHz, and the total.

    The channel noise of M1 and M2 at vds = 0 is that of their conductance,
    4kT g, and every source is carried to out by its own transfer and
    referred to the pin by the gain.
    """
    s = stages(channel, code, frequency)
    four_kt = 4 * BOLTZMANN * channel.temperature
    e3 = s["e3"]

    # transfers to out
    from_s1 = channel.r1 * s["e1"] * s["b1"] * e3            # current into s1
    from_s2 = -channel.r2 * s["e2"] * s["b2"] * e3           # current into s2
    from_a1 = -s["noise_gain1"] * s["e1"] * s["b1"] * e3     # voltage at A1's reference
    from_a2 = s["noise_gain2"] * s["e2"] * s["b2"] * e3
    from_ao = s["noise_gain2"] * s["e2"] * s["b2"] * e3 - s["noise_gain1"] * s["e1"] * s["b1"] * e3
    ratio4 = channel.r8 / channel.r7
    e4 = 1 / (1 + (1 + ratio4) / s["a4"])
    from_dn = (1 + s["b1"]) * e3                              # voltage at A3's input

    # R5 and R6 divide to A3's input, and vocm's own 100 ohm with them
    to_dp5 = channel.r6_total / (channel.r5 + channel.r6_total)
    to_dp6 = channel.r5 / (channel.r5 + channel.r6_total)
    power = {
        "m1_m2": four_kt * (s["g1"] * abs(from_s1) ** 2 + s["g2"] * abs(from_s2) ** 2),
        "r1_r2": four_kt * (abs(from_s1) ** 2 / channel.r1 + abs(from_s2) ** 2 / channel.r2),
        "a1_a2": channel.a1.noise ** 2 * abs(from_a1) ** 2 + channel.a2.noise ** 2 * abs(from_a2) ** 2,
        "a3_ri_rf": (channel.a3.noise ** 2 * abs(from_dn) ** 2
                     + four_kt * channel.r3 * abs(s["b1"] * e3) ** 2
                     + four_kt * channel.r4 * abs(e3) ** 2
                     + four_kt * (channel.r5 * to_dp5 ** 2 + channel.r6 * to_dp6 ** 2) * abs(from_dn) ** 2),
        "a4_rinv": (abs(from_ao) ** 2 * abs(e4) ** 2
                    * (channel.a4.noise ** 2 * (1 + ratio4) ** 2
                       + four_kt * channel.r7 * ratio4 ** 2 + four_kt * channel.r8)),
        "other": (four_kt * REFERENCE_OHM * abs(from_ao * e4 * (1 + ratio4)) ** 2
                  + four_kt * REFERENCE_OHM * to_dp6 ** 2 * abs(from_dn) ** 2),
    }
    reference = abs(gain(channel, code, frequency))
    shares = {block: np.sqrt(value) / reference for block, value in power.items()}
    shares["total"] = np.sqrt(sum(power.values())) / reference
    return shares


def noise_figure_db(channel, code, frequency=NOISE_FREQUENCY, source_ohm=SOURCE_OHM):
    """Noise figure from a source of source_ohm, the channel's noise referred to the pin."""
    shares = noise_shares(channel, code, frequency)
    impedance = abs(input_impedance(channel, code, frequency))
    divider = impedance / (impedance + source_ohm)
    source = 4 * BOLTZMANN * channel.temperature * source_ohm * divider ** 2
    return 10 * np.log10(1 + shares["total"] ** 2 / source)


# -----------------------------------------------------------------------------
# Distortion
# -----------------------------------------------------------------------------

def _swing_error(channel, level, noise_gain):
    """|1 / (1 + noise_gain / A)| of a stage at an output level, from A(1 MHz) against level.

    A is nearly imaginary at 1 MHz, so its magnitude alone would overstate
    the change of the loop error with level.
    """
    if len(channel.swing) < 3:
        raise ModelError("no op-amp swing data")
    levels = np.array([level for level, _ in channel.swing], dtype=float)
    amplitudes = np.array([gain for _, gain in channel.swing], dtype=complex)
    if np.any(np.diff(levels) <= 0):
        raise ModelError("the swing levels do not rise")
    if np.any(level < levels[0]) or np.any(level > levels[-1]):
        raise ModelError(f"an output reaches {np.min(level):.3f} to {np.max(level):.3f} V, "
                         f"outside the swing data ({levels[0]:.3f} to {levels[-1]:.3f} V)")
    gain = np.interp(level, levels, amplitudes.real) + 1j * np.interp(level, levels, amplitudes.imag)
    return np.abs(1 / (1 + noise_gain / gain))


def distortion_figures(channel, code=10, amplitude=THD_AMPLITUDE, frequency=THD_FREQUENCY):
    """HD2, HD3 and THD in percent for a tone of the given peak at the pin.

    M1 and M2 are taken large-signal at the sources' virtual grounds, and
    every op-amp's loop error is made to follow its output level through
    |A(1 MHz)| against level, read from the op-amp alone.
    """
    s = stages(channel, code, frequency)
    cycles = 2
    count = 1024
    time = np.arange(cycles * count + 1) / (count * frequency)
    signal = amplitude * np.sin(2 * np.pi * frequency * time)

    k4 = abs(s["k4"])
    ao = VCM - k4 * signal
    current1 = channel.m1.current(channel.vgc[code], VCM + signal, ao)
    current2 = channel.m2.current(channel.vg2, VCM + signal, ao)

    # transimpedance stages, each loop error at its output level
    def transimpedance(current, resistance, noise_gain, error):
        level = ao - resistance * current
        follow = _swing_error(channel, level, noise_gain) / _swing_error(channel, np.array([VCM]), noise_gain)[0]
        return ao - resistance * current * abs(error) * follow

    o1 = transimpedance(current1, channel.r1, s["noise_gain1"], s["e1"])
    o2 = transimpedance(current2, channel.r2, s["noise_gain2"], s["e2"])

    # difference amplifier
    noise_gain3 = 1 + abs(s["b1"])
    out = abs(s["e3"]) * (abs(s["b2"]) * (o2 - VCM) - abs(s["b1"]) * (o1 - VCM))
    quiet3 = _swing_error(channel, np.array([VOCM]), noise_gain3)[0]
    out = out * _swing_error(channel, VOCM + out, noise_gain3) / quiet3

    figures = distortion(time, VOCM + out, frequency, cycles=cycles)
    return {"hd2_pct": figures["hd2_pct"], "hd3_pct": figures["hd3_pct"], "thd_pct": figures["thd_pct"]}


# =============================================================================
# Differential channel
# =============================================================================
# The quad's four devices Ma to Md meet at two virtual grounds xa and xb,
# each closed by Zf = R || Cf to the opposite output of one fully
# differential op-amp. Nodes inp, inn, xa and xb are solved with the
# op-amp's outputs as ideal sources, outp - outn = A (xa - xb) and their
# common mode held still by the CMFB.

QUAD = ("a", "b", "c", "d")
# (drain pin, gate, virtual ground) of each device
QUAD_WIRING = {"a": ("inp", "vgc", "xa"), "b": ("inp", "vg2", "xb"),
               "c": ("inn", "vg2", "xa"), "d": ("inn", "vgc", "xb")}
NODES = ("inp", "inn", "xa", "xb", "outp", "outn")
DIFF_AMPLITUDE = 0.1         # peak differential at the pins
MATCH_CODES = (0, 10)


@dataclass(frozen=True)
class DiffChannel:
    """Parameters of the differential channel's blocks at one corner."""

    quad: tuple              # Triode of Ma, Mb, Mc and Md
    vgc: tuple               # gate of Ma and Md at each code, V
    vg2: float               # gate of Mb and Mc, V
    ra: float                # xa to outn
    rb: float                # xb to outp
    cf: float                # across each R, F
    amp: OpAmp               # differential open-loop gain and en
    temperature: float       # K
    swing: tuple = ()        # (vod V, A(1 MHz) complex V/V) of the op-amp, for distortion
    ground: float = VCM      # DC level of the virtual grounds
    swing_common: complex = 0j   # slope of 1/A(1 MHz) against the inputs' common mode, 1/V

    def device(self, name):
        return self.quad[QUAD.index(name)]

    def gate(self, name, code):
        return self.vgc[code] if QUAD_WIRING[name][1] == "vgc" else self.vg2


def quad_conductances(channel, code):
    """Small-signal conductance of each device, source at the virtual ground."""
    return {name: float(channel.device(name).conductance(channel.gate(name, code) - channel.ground))
            for name in QUAD}


def _solve(channel, code, frequency, pins=None, source_ohm=SOURCE_OHM, injected=None, amp_noise=0.0):
    """Node voltages for a drive at the pins and currents injected at nodes.

    pins = (vinp, vinn) holds the pins at those voltages; otherwise each pin
    sees source_ohm to ground. injected maps a node to a current into it.
    amp_noise is a voltage in series with the op-amp's input.
    """
    index = {node: number for number, node in enumerate(NODES)}
    matrix = np.zeros((6, 6), dtype=complex)
    right = np.zeros(6, dtype=complex)
    omega = 2 * np.pi * frequency
    conductance = quad_conductances(channel, code)

    def branch(node, other, admittance):
        row = index[node]
        matrix[row, row] += admittance
        matrix[row, index[other]] -= admittance

    for name in QUAD:
        pin, _, ground = QUAD_WIRING[name]
        branch(pin, ground, conductance[name])
        branch(ground, pin, conductance[name])
    branch("xa", "outn", 1 / channel.ra + 1j * omega * channel.cf)
    branch("xb", "outp", 1 / channel.rb + 1j * omega * channel.cf)
    for node, current in (injected or {}).items():
        if node not in ("inp", "inn", "xa", "xb"):
            raise ModelError(f"no current can be injected at {node}, which the op-amp drives")
        right[index[node]] += current

    for row, pin in enumerate(("inp", "inn")):
        if pins is None:
            matrix[row, row] += 1 / source_ohm
        else:
            matrix[row, :] = 0
            matrix[row, row] = 1
            right[row] = pins[row]

    # op-amp, differential, and its common mode held by the CMFB
    gain = channel.amp.response(frequency)
    matrix[4, [4, 5, 2, 3]] = (1, -1, -gain, gain)
    right[4] = gain * amp_noise
    matrix[5, [4, 5]] = (1, 1)
    return dict(zip(NODES, np.linalg.solve(matrix, right)))


def diff_gain(channel, code, frequency=GAIN_FREQUENCY):
    """Complex gain from v(inp) - v(inn) to v(outp) - v(outn)."""
    nodes = _solve(channel, code, frequency, pins=(0.5, -0.5))
    return nodes["outp"] - nodes["outn"]


def diff_gain_db(channel, code, frequency=GAIN_FREQUENCY):
    return 20 * np.log10(abs(diff_gain(channel, code, frequency)))


def diff_input_impedance(channel, code, frequency=GAIN_FREQUENCY):
    """Impedance of one pin under an antiphase drive, half the differential one."""
    nodes = _solve(channel, code, frequency, pins=(0.5, -0.5))
    conductance = quad_conductances(channel, code)
    current = sum(conductance[name] * (0.5 - nodes[QUAD_WIRING[name][2]])
                  for name in QUAD if QUAD_WIRING[name][0] == "inp")
    return 0.5 / current


def diff_noise_shares(channel, code=10, frequency=NOISE_FREQUENCY, source_ohm=SOURCE_OHM):
    """Noise density of each block referred to the pins in V/rtHz, and the total.

    Each pin sees source_ohm, noiseless. Every device and R is carried to
    the outputs as a current into its nodes, and the op-amp's en in series
    with its input. The quad's channel noise at vds = 0 is 4kT G.
    """
    four_kt = 4 * BOLTZMANN * channel.temperature
    conductance = quad_conductances(channel, code)

    def output(injected=None, amp_noise=0.0):
        nodes = _solve(channel, code, frequency, source_ohm=source_ohm, injected=injected, amp_noise=amp_noise)
        return nodes["outp"] - nodes["outn"]

    power = {"quad": 0.0, "r": 0.0, "opamp": 0.0}
    for name in QUAD:
        pin, _, ground = QUAD_WIRING[name]
        power["quad"] += four_kt * conductance[name] * abs(output({pin: -1.0, ground: 1.0})) ** 2
    power["r"] = four_kt * (abs(output({"xa": 1.0})) ** 2 / channel.ra + abs(output({"xb": 1.0})) ** 2 / channel.rb)
    power["opamp"] = channel.amp.noise ** 2 * abs(output(amp_noise=1.0)) ** 2
    reference = abs(diff_gain(channel, code, frequency))
    shares = {block: np.sqrt(value) / reference for block, value in power.items()}
    shares["total"] = np.sqrt(sum(power.values())) / reference
    return shares


def diff_noise_figure_db(channel, code, frequency=NOISE_FREQUENCY, source_ohm=SOURCE_OHM):
    """Noise figure from a source of source_ohm on each pin, both sources noisy."""
    four_kt = 4 * BOLTZMANN * channel.temperature

    def output(injected):
        nodes = _solve(channel, code, frequency, source_ohm=source_ohm, injected=injected)
        return nodes["outp"] - nodes["outn"]

    sources = four_kt / source_ohm * (abs(output({"inp": 1.0})) ** 2 + abs(output({"inn": 1.0})) ** 2)
    channel_power = (diff_noise_shares(channel, code, frequency, source_ohm)["total"]
                     * abs(diff_gain(channel, code, frequency))) ** 2
    return 10 * np.log10(1 + channel_power / sources)


# -----------------------------------------------------------------------------
# Differential distortion
# -----------------------------------------------------------------------------

def fit_quad_drive(devices, gates, drive, currents):
    """eta, abulk and the odd cubic terms, shared by the devices, from their currents.

    The drain sits at vcm + drive and the source at vcm, as each device of
    the quad sees its virtual ground, and currents holds one array a device
    at its own gate voltage.
    """
    drive, currents, scale = _drive_sweep(devices, gates, drive, currents)

    # The quad cancels the even part between its pins, so HD3 rests on the
    # odd part alone, which is a tenth of the even part and which eta and
    # abulk alone leave at half its size. The cubic terms take up the rest.
    def residual(parameters):
        eta, abulk, cubic, cubic_slope = parameters
        return np.concatenate([
            (replace(device, eta=eta, abulk=abulk, cubic=cubic, cubic_slope=cubic_slope).current(
                gate, VCM + drive, VCM) - current) / scale
            for device, gate, current in zip(devices, gates, currents)])

    result = least_squares(residual, (0.0, 1.0, 0.0, 0.0))
    if not result.success:
        raise ModelError(f"the drive fit did not converge: {result.message}")
    worst = np.max(np.abs(residual(result.x)))
    if worst > 0.01:
        raise ModelError(f"the drive fit misses a point by {100 * worst:.2f} % of full scale")
    eta, abulk, cubic, cubic_slope = result.x
    return [replace(device, eta=eta, abulk=abulk, cubic=cubic, cubic_slope=cubic_slope) for device in devices], worst


def _amp_error(channel, frequency):
    """The op-amp's input error against its differential output, from A(f) against level.

    Each level's A is a small-signal gain, so its inverse is taken as the
    slope of the error there: the in-phase part is integrated over level,
    and the quadrature part, which the Miller integrator sets, scales dy/dt.
    Returns the levels, the error and the quadrature part's factor at each,
    and 1/A at zero level.
    """
    if len(channel.swing) < 3:
        raise ModelError("no op-amp swing data")
    levels = np.array([level for level, _ in channel.swing], dtype=float)
    amplitudes = np.array([gain for _, gain in channel.swing], dtype=complex)
    if np.any(np.diff(levels) <= 0):
        raise ModelError("the swing levels do not rise")
    if not levels[0] < 0 < levels[-1]:
        raise ModelError("the swing data does not hold zero")
    if np.any(amplitudes == 0) or not np.all(np.isfinite(amplitudes)):
        raise ModelError("the swing data holds a gain of zero or one that is not finite")
    inverse = 1 / amplitudes
    steps = np.diff(levels) * (inverse.real[1:] + inverse.real[:-1]) / 2
    error = np.concatenate(([0.0], np.cumsum(steps)))
    error = error - np.interp(0.0, levels, error)
    quiet = complex(np.interp(0.0, levels, inverse.real), np.interp(0.0, levels, inverse.imag))
    return levels, error, inverse.imag / (2 * np.pi * frequency), quiet


def diff_distortion_figures(channel, code=10, amplitude=DIFF_AMPLITUDE, frequency=THD_FREQUENCY):
    """HD2, HD3 and THD in percent for a tone of the given peak differential at the pins.

    Each device is taken large-signal at its own virtual ground. The
    op-amp's error xa - xb follows the differential output through A(f)
    against level, and the virtual grounds' common mode, which the quad's
    even current moves at 2f, through the slope of 1/A against it. Both are
    read from the op-amp alone, with the outputs' common mode held by the
    CMFB. The loop is solved harmonic by harmonic about its small-signal
    response, with the large-signal rest as a source.
    """
    cycles = 2
    count = 1024
    samples = cycles * count
    time = np.arange(samples + 1) / (count * frequency)
    signal = amplitude * np.sin(2 * np.pi * frequency * time[:-1])
    pins = {"inp": VCM + signal / 2, "inn": VCM - signal / 2}
    levels, amp_error, quadrature, quiet = _amp_error(channel, frequency)
    omega = 2 * np.pi * frequency

    # small-signal loop, the op-amp at zero level
    harmonics = np.fft.rfftfreq(samples, d=1 / (count * frequency)) / frequency
    linear = quiet.real + 1j * quiet.imag * harmonics
    zfa = channel.ra / (1 + 1j * omega * harmonics * channel.ra * channel.cf)
    zfb = channel.rb / (1 + 1j * omega * harmonics * channel.rb * channel.cf)
    conductance = quad_conductances(channel, code)
    side_a = sum(conductance[name] for name in QUAD if QUAD_WIRING[name][2] == "xa")
    side_b = sum(conductance[name] for name in QUAD if QUAD_WIRING[name][2] == "xb")
    noise_gain = 1 + (zfa * side_a + zfb * side_b) / 2
    skew = zfa * side_a - zfb * side_b
    offset = np.zeros(harmonics.size)
    offset[0] = samples * (channel.ground - VCM)

    def currents(xa, xb):
        into = {"xa": np.zeros(samples), "xb": np.zeros(samples)}
        grounds = {"xa": xa, "xb": xb}
        for name in QUAD:
            pin, _, ground = QUAD_WIRING[name]
            into[ground] = into[ground] + channel.device(name).current(
                channel.gate(name, code), pins[pin], grounds[ground])
        return into["xa"], into["xb"]

    def slope(values):
        return np.fft.irfft(1j * omega * harmonics * np.fft.rfft(values), samples)

    # out is outp - outn, error xa - xb, and shift the virtual grounds' common mode less ground
    out = np.zeros(samples)
    error = np.zeros(samples)
    shift = np.zeros(samples)
    for _ in range(60):
        if np.any(out < levels[0]) or np.any(out > levels[-1]):
            raise ModelError(f"the output reaches {np.min(out):.3f} to {np.max(out):.3f} V differential, "
                             f"outside the swing data ({levels[0]:.3f} to {levels[-1]:.3f} V)")

        # the currents and the op-amp's error less their small-signal parts
        ia, ib = currents(channel.ground + shift + error / 2, channel.ground + shift - error / 2)
        drive_a = np.fft.rfft(ia + side_a * (shift + error / 2))
        drive_b = np.fft.rfft(ib + side_b * (shift - error / 2))
        rate = slope(out)
        rest = np.fft.rfft(np.interp(out, levels, amp_error) - quiet.real * out
                           + (np.interp(out, levels, quadrature) - quiet.imag / omega) * rate
                           + shift * (channel.swing_common.real * out + channel.swing_common.imag / omega * rate))

        # outputs' common mode at vcm: xa + xb - 2 vcm = Zfa ia + Zfb ib
        common = (zfa * drive_a + zfb * drive_b - skew * np.fft.rfft(error) / 2 - 2 * offset) / (2 * noise_gain)
        spectrum = (zfa * drive_a - zfb * drive_b - skew * common - noise_gain * rest) / (1 + noise_gain * linear)
        new_out = np.fft.irfft(spectrum, samples)
        new_error = np.fft.irfft(linear * spectrum + rest, samples)
        new_shift = np.fft.irfft(common, samples)
        change = max(np.max(np.abs(new_out - out)), np.max(np.abs(new_error - error)),
                     np.max(np.abs(new_shift - shift)))
        out, error, shift = new_out, new_error, new_shift
        if change < 1e-12:
            break
    else:
        raise ModelError("the large-signal loop does not converge")

    figures = distortion(time, np.append(out, out[0]), frequency, cycles=cycles)
    return {"hd2_pct": figures["hd2_pct"], "hd3_pct": figures["hd3_pct"], "thd_pct": figures["thd_pct"]}


# -----------------------------------------------------------------------------
# Differential mismatch
# -----------------------------------------------------------------------------
# An offset on Vc is taken as a fall of Vt in Ma and Md, so the quad's
# offset is -(Vt_a + Vt_d - Vt_b - Vt_c) / 2 in that sign.

def with_diff_delta(channel, delta):
    quad = tuple(replace(device, vt=device.vt - delta) if QUAD_WIRING[name][1] == "vgc" else device
                 for name, device in zip(QUAD, channel.quad))
    return replace(channel, quad=quad)


def quad_offset(vt):
    """Offset on Vc from the four devices' Vt, a dict by device."""
    return -(vt["a"] + vt["d"] - vt["b"] - vt["c"]) / 2


def diff_match_sigma_db(channel, code, sigma):
    """sigma in dB of the gain match of two channels at a code, term by term and in total.

    sigma holds one device's sigma of Vt (V) and of K' (relative) and one
    side's sigma of R (relative). Every device and side draws on its own,
    and each channel's share is doubled in power for the pair.
    """
    if any(value < 0 or not np.isfinite(value) for value in sigma.values()):
        raise ModelError("a mismatch sigma is negative or not finite")
    base = diff_gain_db(channel, code)
    step = 1e-4

    def moved(change):
        return (diff_gain_db(change, code) - base) / step

    def device_changed(name, **values):
        quad = tuple(replace(device, **{key: getattr(device, key) + value * (getattr(device, key) if key == "kprime"
                                                                             else 1) for key, value in values.items()})
                     if this == name else device for this, device in zip(QUAD, channel.quad))
        return replace(channel, quad=quad)

    vt = [moved(device_changed(name, vt=step)) for name in QUAD]
    kprime = [moved(device_changed(name, kprime=step)) for name in QUAD]
    r = [moved(replace(channel, ra=channel.ra * (1 + step))), moved(replace(channel, rb=channel.rb * (1 + step)))]
    terms = {
        "quad_vt": np.sqrt(2 * sum(value ** 2 for value in vt)) * sigma["vt"],
        "quad_kprime": np.sqrt(2 * sum(value ** 2 for value in kprime)) * sigma["kprime"],
        "r": np.sqrt(2 * sum(value ** 2 for value in r)) * sigma["r"],
    }
    terms["total"] = np.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def diff_first_step_db(channel, delta=0.0):
    """Step from code 0 to code 1 with an offset delta on Vc."""
    return _first_step(diff_gain_db, with_diff_delta, channel, delta)


def diff_delta_window(channel, reach=0.02):
    """The offsets on Vc, low and high in V, at which the first step meets its limits."""
    return _window(diff_gain_db, with_diff_delta, channel, reach)


def diff_equivalent_delta(channel, changed, reach=0.02):
    """The offset on Vc that moves the gain of code 0 as far as changed does."""
    return _equivalent(diff_gain_db, with_diff_delta, channel, changed, reach)
