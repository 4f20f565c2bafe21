#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# settle_deck.py    writes the settle bench deck
# -----------------------------------------------------------------------------
"""Writes benches/settle.sp, whose stimulus and measures follow one timeline.

Usage: python3 scripts/settle_deck.py > benches/settle.sp
       python3 scripts/settle_deck.py --differential > benches/diff/settle.sp
"""

import argparse

PERIOD = 200e-9          # 5 MHz, the slowest clock
FIRST_EDGE = 100e-9      # rising edges at FIRST_EDGE + k * PERIOD
RESET_RELEASE = 150e-9
DELTA = 0.05             # DC input step about the common mode, each sign
RAMP = 1e-9              # logic edges
INPUT_RAMP = 5e-9

SETTLE_TIME = 1.0e-6     # each change read over the 100 ns before this

# Waits in clock periods. At ss_cold a level stops moving in the measure's
# seventh digit 800 ns after a load or a sign swap, and is one step of that
# digit off 600 ns after a swap. A static read must not start before
# SETTLE_TIME after its load, so that a slow tail shows as a difference from
# the change read instead of cancelling in it.
STATIC_WAIT = 5          # code load to the first static read
SWAP_WAIT = 3            # sign swap to the second static read
CHANGE_GAP = 6           # last load of one change to the first of the next
STOP_MARGIN = 20e-9
TIME_TOLERANCE = 1e-12
WIRED = ("vgc", "vg2", "ao", "an", "dn", "dp")   # channel nets under the wiring estimates
DIFF_WIRED = ("vgc", "vg2")

STATIC_CODES = tuple(range(10, -1, -1))

# (new code, input sign, codes loaded on consecutive edges, kind)
CHANGES = (
    (10, +1, (10,), "0 to 10"),
    (0, -1, (0,), "10 to 0"),
    (4, +1, (4,), "0 to 4"),
    (6, -1, (6,), "4 to 6, mid-string"),
    (10, +1, (13,), "6 to 13, clamped"),
    (0, -1, (0,), "13 to 0"),
    (10, +1, (15,), "0 to 15, clamped"),
    (7, -1, (3, 8, 7), "strobe held three edges"),
)


def edge(index):
    return FIRST_EDGE + index * PERIOD


def ns(seconds):
    return f"{seconds * 1e9:.1f}n"


class Pwl:
    """A piecewise-linear source that steps between levels with a fixed ramp."""

    def __init__(self, level, ramp=RAMP):
        self.points = [(0.0, level)]
        self.ramp = ramp

    def set(self, time, level):
        if level == self.points[-1][1]:
            return
        if time <= self.points[-1][0]:
            raise ValueError(f"a step at {time} s does not follow the one at {self.points[-1][0]} s")
        self.points += [(time, self.points[-1][1]), (time + self.ramp, level)]

    def scaled(self, gain):
        """A copy whose excursions from the common mode are multiplied by gain."""
        copy = Pwl(0.5 + gain * (self.points[0][1] - 0.5), self.ramp)
        copy.points = [(time, 0.5 + gain * (level - 0.5)) for time, level in self.points]
        return copy

    def text(self, high):
        words = []
        for time, level in self.points:
            value = high if level == "high" else "0" if level == "low" else f"{level:.4f}"
            words.append(f"{ns(time)} {value}")
        lines, line = [], []
        for word in words:
            line.append(word)
            if len(line) == 6:
                lines.append(" ".join(line))
                line = []
        if line:
            lines.append(" ".join(line))
        return "pwl(" + "\n+     ".join(lines) + ")"


def timeline():
    if STATIC_WAIT * PERIOD < SETTLE_TIME - TIME_TOLERANCE:
        raise ValueError("a static read would start before the change reads")
    strobe = Pwl("low")
    code = [Pwl("low") for _ in range(4)]
    reset = Pwl("low")
    source = Pwl(0.5 + DELTA, INPUT_RAMP)
    reset.set(RESET_RELEASE, "high")
    measures = []

    def load(index, values):
        start = edge(index) - PERIOD / 2
        strobe.set(start, "high")
        for offset, value in enumerate(values):
            for bit in range(4):
                code[bit].set(start + offset * PERIOD, "high" if value >> bit & 1 else "low")
        strobe.set(start + len(values) * PERIOD, "low")

    # static levels of every code, each sign
    index = 2
    for value in STATIC_CODES:
        load(index, (value,))
        plus = index + STATIC_WAIT
        measures.append((f"plus{value}", edge(plus), edge(plus + 1)))
        source.set(edge(plus + 1), 0.5 - DELTA)
        minus = plus + 1 + SWAP_WAIT
        measures.append((f"minus{value}", edge(minus), edge(minus + 1)))
        source.set(edge(minus + 1), 0.5 + DELTA)
        index = minus + 2

    # code changes, each after a sign swap one period ahead
    changes = []
    for number, (final, sign, loads, kind) in enumerate(CHANGES):
        source.set(edge(index - 1), 0.5 + sign * DELTA)
        load(index, loads)
        last = edge(index + len(loads) - 1)
        measures.append((f"change{number}", last + SETTLE_TIME - 0.1e-6, last + SETTLE_TIME))
        changes.append((number, final, sign, kind))
        index += len(loads) - 1 + CHANGE_GAP

    # reset asserted between edges
    number = len(CHANGES)
    source.set(edge(index - 1), 0.5 + DELTA)
    asserted = edge(index) + PERIOD / 4
    reset.set(asserted, "low")
    reset.set(asserted + PERIOD / 2, "high")
    measures.append((f"change{number}", asserted + SETTLE_TIME - 0.1e-6, asserted + SETTLE_TIME))
    changes.append((number, 0, +1, "reset mid-run, 7 to 0"))
    stop = asserted + SETTLE_TIME + STOP_MARGIN

    quiet(measures, (strobe, *code, reset, source))
    return strobe, code, reset, source, measures, changes, stop


def quiet(measures, sources):
    """Raises when a stimulus moves inside a read window."""
    for pwl in sources:
        for (begin, before), (end, after) in zip(pwl.points, pwl.points[1:]):
            if before == after:
                continue
            for _, start, stop in measures:
                if begin < stop - TIME_TOLERANCE and end > start + TIME_TOLERANCE:
                    raise ValueError(f"a stimulus moves from {begin} s to {end} s, "
                                     f"inside the read from {start} s to {stop} s")


# title line, banner description and origin of each deck, by differential
BANNERS = {
    False: ("embvga settle bench",
            "gain settling after code changes through the register",
            ("* Written by scripts/settle_deck.py. Edit the script, not this file.",)),
    True: ("embvga_diff settle bench",
           "differential gain settling through the register",
           ("* Written by scripts/settle_deck.py --differential. Edit the script, not",
            "* this file.")),
}


def deck(differential=False):
    strobe, code, reset, source, measures, changes, stop = timeline()
    out = []
    write = out.append
    title, description, written = BANNERS[differential]
    write(title)
    write("* " + "-" * 77)
    write(f"* settle.sp    {description}")
    write("* " + "-" * 77)
    for line in written:
        write(line)
    write("*")
    write("* The static level of every code is read first, at a DC input of each sign,")
    write("* then each change is read over the 100 ns before 1 us and compared with the")
    write("* static level of the same code and sign, about that code's own midpoint so")
    write("* that offset cancels. The static levels also give the gain steps through the")
    write("* register, which a crossed select wire would break. No static read starts")
    write("* earlier than 1 us after its load, so none is less settled than a change read.")
    if differential:
        write("* Every level is v(outp) - v(outn), and the sources give 50 mV")
        write("* differential of each sign about vcm.")
    write("")
    blocks = ("vga_diff_channel", "embvga_diff") if differential else ("vga_channel", "embvga")
    for name in blocks:
        write(f'.include "spice/{name}.spice"')
    write('.include "build/gain_reg/gain_reg.spice"')
    write(f'.include "benches/fixture/{"diff_wiring" if differential else "wiring"}.sp"')
    write("")
    write("vdd   vdd   0     {vdd}")
    write(f'.include "benches/fixture/{"diff_references" if differential else "references"}.sp"')
    write("")
    write("* clock, 5 MHz")
    write(f"vclk  clks  0     pulse(0 {{vdd}} {ns(FIRST_EDGE - RAMP / 2)} 1n 1n 99n 200n)")
    write("rclk  clks  clk   100")
    write("")
    write("* logic inputs through 100 ohm")
    write(f"vrst  rsts  0     {reset.text('{vdd}')}")
    write("rrst  rsts  rst_n 100")
    write(f"vstb  stbs  0     {strobe.text('{vdd}')}")
    write("rstb  stbs  strobe 100")
    for bit in range(4):
        write(f"vc{bit}   c{bit}s   0     {code[bit].text('{vdd}')}")
        write(f"rc{bit}   c{bit}s   code{bit} 100")
    write("")
    if differential:
        write("* DC input of each sign, each pin from its own 50 ohm in antiphase")
        write(f"vsrcp srcp  0     {source.scaled(0.5).text('')}")
        write("rsrcp srcp  inp   50")
        write(f"vsrcn srcn  0     {source.scaled(-0.5).text('')}")
        write("rsrcn srcn  inn   50")
        write("")
        write("xdut  inp inn outp outn vcm vg_lo vg_hi clk rst_n strobe code0 code1 code2 code3 vdd 0 embvga_diff")
        write("xwire inp inn outp outn vcm " + " ".join(f"xdut.xchan.{net}" for net in DIFF_WIRED)
              + " 0 vga_diff_channel_wiring")
    else:
        write("* DC input of each sign, 50 ohm source")
        write(f"vsrc  src   0     {source.text('')}")
        write("rsrc  src   in    50")
        write("")
        write("xdut  in out vcm vocm vg_lo vg_hi clk rst_n strobe code0 code1 code2 code3 vdd 0 embvga")
        write("xwire in out vcm " + " ".join(f"xdut.xchan.{net}" for net in WIRED) + " 0 vga_channel_wiring")
    write("")
    write(".control")
    write("set num_threads=1")
    if differential:
        write("* The kit's flip-flops missed clock edges under trap, so gear is used. Gear")
        write("* with the default truncation tolerance, KLU and a 4 ns step limit are the")
        write("* single-ended settle bench's, where each left every figure the same to")
        write("* seven digits and cut the register's transient time.")
    else:
        write("* The kit's flip-flops missed clock edges under trap, so gear is used. Gear")
        write("* with the default truncation tolerance read every figure the same to seven")
        write("* digits as with trtol=1 at each corner, in two thirds of the iterations, and")
        write("* KLU cut the transient time by about a quarter with the same figures.")
    write("option method=gear klu")
    if differential:
        write("save v(outp) v(outn)")
    else:
        write("* A 2 ns step limit gave every level the same to seven digits as 1 ns at tt")
        write("* and ff_hot, and 4 ns the same as 2 ns at tt, ss_cold and ff_hot, with the")
        write("* extracted core.")
        write("save v(out)")
    write(f"tran 4n {ns(stop)} 0 4n")
    write("")
    write("* static and change levels")
    level = "output"
    if differential:
        write("let output = v(outp) - v(outn)")
    else:
        level = "v(out)"
    for name, start, end in measures:
        write(f"meas tran {name} avg {level} from={ns(start)} to={ns(end)}")
    write("")
    write("* gain steps through the register")
    write("let previous = plus0 - minus0")
    for value in range(1, 11):
        write(f"let swing = plus{value} - minus{value}")
        write("let step = 20 * log10(swing / previous)")
        write('echo "step_db = $&step"')
        write("let previous = swing")
    write("")
    write("* error 1 us after each change")
    for number, final, sign, kind in changes:
        level = f"plus{final}" if sign > 0 else f"minus{final}"
        write(f"* {kind}")
        write(f"let middle = (plus{final} + minus{final}) / 2")
        write(f"let error = abs(20 * log10((change{number} - middle) / ({level} - middle)))")
        write('echo "error_db = $&error"')
    write(".endc")
    write(".end")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Writes the settle bench deck to standard output.")
    parser.add_argument("--differential", action="store_true",
                        help="the deck of the differential channel, embvga_diff")
    print(deck(parser.parse_args().differential), end="")
