# -----------------------------------------------------------------------------
# vga_opamp.py    drawn folded-cascode op-amp cell
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from rows import RAIL, SPACE, Rows  # noqa: E402

CELL = "vga_opamp"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_5p73"
RES_NARROW = "sky130_fd_pr__res_high_po_1p41"
CAP = "sky130_fd_pr__cap_mim_m3_1"

# -----------------------------------------------------------------------------
# Floorplan, in um
# -----------------------------------------------------------------------------

WEST   = 6.0    # port stubs west of the first group

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Every MOSFET is drawn without its own guard ring and with gate contacts on
# the bottom side only, so the drains and sources leave upwards.

MOS = {"guard": 0, "topc": 0}
DEVICES = {
    "opamp_pair":    (PFET, {"w": 50, "l": 0.5, "nf": 2, **MOS}),
    "opamp_tail":    (PFET, {"w": 34, "l": 2, "nf": 7, **MOS}),
    "opamp_mirror":  (PFET, {"w": 18, "l": 1.5, "nf": 2, **MOS}),
    "opamp_xpout":   (PFET, {"w": 10, "l": 0.5, "nf": 10, **MOS}),
    "opamp_xpab":    (PFET, {"w": 10, "l": 0.5, "nf": 2, **MOS}),
    "opamp_bias20":  (PFET, {"w": 20, "l": 2, "nf": 1, **MOS}),
    "opamp_xpnab":   (PFET, {"w": 10, "l": 2, "nf": 1, **MOS}),
    "opamp_xpabr":   (PFET, {"w": 2.5, "l": 0.5, "nf": 1, **MOS}),
    "opamp_xporep":  (PFET, {"w": 6, "l": 0.5, "nf": 1, **MOS}),
    "opamp_sink":    (NFET, {"w": 20, "l": 1, "nf": 2, **MOS}),
    "opamp_cascode": (NFET, {"w": 10, "l": 0.5, "nf": 2, **MOS}),
    "opamp_xnout":   (NFET, {"w": 6, "l": 0.3, "nf": 10, **MOS}),
    "opamp_xnab":    (NFET, {"w": 8, "l": 0.5, "nf": 1, **MOS}),
    "opamp_bias4":   (NFET, {"w": 4, "l": 2, "nf": 1, **MOS}),
    "opamp_xnsr":    (NFET, {"w": 8, "l": 1, "nf": 1, **MOS}),
    "opamp_xncn":    (NFET, {"w": 4.4, "l": 0.5, "nf": 1, **MOS}),
    "opamp_xnabr":   (NFET, {"w": 1, "l": 0.5, "nf": 1, **MOS}),
    "opamp_xnorep":  (NFET, {"w": 3, "l": 0.3, "nf": 1, **MOS}),
    "opamp_xnpabs":  (NFET, {"w": 2, "l": 2, "nf": 1, **MOS}),
    "opamp_rs":      (RES, {"l": 8.4, "guard": 0}),
    "opamp_rt":      (RES, {"l": 16.8, "guard": 0}),
    "opamp_rz":      (RES, {"l": 22.5, "guard": 0}),
    "opamp_rsr":     (RES, {"l": 40.9, "guard": 0}),
    "opamp_rcn":     (RES_NARROW, {"l": 37.18, "guard": 0}),
    "opamp_cc":      (CAP, {"w": 26.1, "l": 26.1}),
}

TAP = ("tap", ())


def matched(cell, a, b, rail, repeat=1):
    """ABBA units of two devices with a dummy at each end.

    a and b are the (source, drain, gate) nets of one unit of each device. A tap
    column between repeats keeps every diffusion within latch-up reach.
    """
    dummy = (cell, (rail, rail, rail))
    order = [dummy]
    for index in range(repeat):
        if index:
            order.append(TAP)
        order += [(cell, a), (cell, b), (cell, b), (cell, a)]
    return order + [dummy]


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------
# Each group is one guard ring around a row of devices, given as (name, kind,
# ring net, devices). MOSFET nets are (source, drain, gate), resistor nets
# (top, bottom).

TAIL = ("opamp_tail", ("vdd", "tail", "pbias"))

TOP_ROW = [
    ("pair", "p", "vdd", matched("opamp_pair", ("tail", "mirror", "inn"), ("tail", "fold", "inp"), "vdd", 6)),
    ("tail", "p", "vdd", [TAIL, TAP, TAIL, TAP, TAIL, TAP, TAIL]),
    ("mirror", "p", "vdd", matched("opamp_mirror", ("tdeg1", "left", "left"), ("tdeg2", "pgate", "left"), "vdd", 2)),
    ("output", "p", "vdd", [
        ("opamp_xpout", ("vdd", "out", "pgate")),
        ("opamp_xpab", ("pgate", "ngate", "pab")),
    ]),
    ("bias", "p", "vdd", [
        ("opamp_bias20", ("vdd", "pbias", "pbias")),
        ("opamp_bias20", ("vdd", "nsink", "pbias")),
        ("opamp_bias20", ("vdd", "ncas", "pbias")),
        ("opamp_xpnab", ("vdd", "nab", "pbias")),
        ("opamp_xpabr", ("prep", "pab", "pab")),
        ("opamp_xporep", ("vdd", "prep", "prep")),
    ]),
]

BOTTOM_ROW = [
    ("sink", "n", "vss", matched("opamp_sink", ("sdeg1", "mirror", "nsink"), ("sdeg2", "fold", "nsink"), "vss", 3)),
    ("cascode", "n", "vss", matched("opamp_cascode", ("mirror", "left", "ncas"), ("fold", "ngate", "ncas"), "vss")),
    ("output", "n", "vss", [
        ("opamp_xnout", ("vss", "out", "ngate")),
        ("opamp_xnab", ("ngate", "pgate", "nab")),
    ]),
    ("bias", "n", "vss", [
        ("opamp_bias4", ("vss", "ib", "ib")),
        ("opamp_bias4", ("vss", "pbias", "ib")),
        ("opamp_xnpabs", ("vss", "pab", "ib")),
        ("opamp_xnsr", ("sdeg", "nsink", "nsink")),
        ("opamp_xncn", ("nres", "ncas", "ncas")),
        ("opamp_xnabr", ("nrep", "nab", "nab")),
        ("opamp_xnorep", ("vss", "nrep", "nrep")),
    ]),
    ("resistor", "r", "vss", [
        ("opamp_rs", ("sdeg1", "vss")),
        ("opamp_rs", ("sdeg2", "vss")),
        ("opamp_rt", ("vdd", "tdeg1")),
        ("opamp_rt", ("vdd", "tdeg2")),
        ("opamp_rz", ("compn", "ngate")),
        ("opamp_rz", ("compp", "pgate")),
        ("opamp_rsr", ("sdeg", "sdeg_1")),
        ("opamp_rsr", ("sdeg_2", "sdeg_1")),
        ("opamp_rsr", ("sdeg_2", "sdeg_3")),
        ("opamp_rsr", ("sdeg_4", "sdeg_3")),
        ("opamp_rsr", ("sdeg_4", "sdeg_5")),
        ("opamp_rsr", ("vss", "sdeg_5")),
        ("opamp_rcn", ("nres", "nres_1")),
        ("opamp_rcn", ("nres_2", "nres_1")),
        ("opamp_rcn", ("nres_2", "vss")),
    ]),
]

PORTS = ["inp", "inn", "out", "ib"]

# parallel risers for the nets that carry the tail and output currents
HEAVY = {"tail": 4, "out": 3, "vdd": 3}

# port -> (metal, (x1, y1, x2, y2)) in the cell's um, filled by draw()
PINS = {}


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

class Opamp(Rows):
    heavy = HEAVY

    def __init__(self, layout, device_folder):
        super().__init__(layout, CELL, DEVICES, device_folder)
        self.extra = {}

    def caps(self, x0, track_y, channel_bottom, channel_top):
        """Halves of xccn below the channel and of xccp above it, top plates joined on met4 to the west."""
        c = self.canvas
        cap = self.devices["opamp_cc"]
        box = cap.dbbox()
        plate = [shape for shape in c.shapes_of(cap, "met4") if shape.width() > 5][0]
        strip = x0 + 1
        centre_x = strip + 3 - box.left
        self.extra = {"out": [strip], "compn": [centre_x], "compp": [centre_x]}
        rows = {
            "compn": [channel_bottom - 3 - box.top, channel_bottom - 6 - box.top - box.height()],
            "compp": [channel_top + 1 - box.bottom, channel_top + 4 - box.bottom + box.height()],
        }
        centres = []
        for net, ys in rows.items():
            for y in ys:
                c.place(cap, centre_x, y)
                c.box("met4", strip - 1, y + plate.bottom + 2, centre_x + plate.left + 1, y + plate.top - 2)
                centres.append(y)

            # bottom plates joined on met3, then down or up to the track
            c.box("met3", centre_x - 2, min(ys), centre_x + 2, max(ys))
            edge = ys[0] + (box.top if net == "compn" else box.bottom)
            c.box("met3", centre_x - 0.3, min(edge, track_y[net]) - 0.3, centre_x + 0.3, max(edge, track_y[net]) + 0.3)
            c.via("via2", centre_x, track_y[net])
        c.box("met4", strip - 1, min(centres), strip + 1, max(centres))
        c.stack("met2", "met4", strip, track_y["out"])
        c.box("met3", strip - 0.4, track_y["out"] - 0.4, strip + 0.4, track_y["out"] + 0.4)
        return centre_x + box.right

    def draw(self):
        # nets on more than one group or band go through the channel
        seen = self.places((("top", TOP_ROW), ("bottom", BOTTOM_ROW)))
        self.channel_nets = {net for net, places in seen.items() if len(places) > 1}
        self.channel_nets |= set(PORTS) | {"compn", "compp", "vdd"}

        # bottom row on the vss rail, then the channel with inn and out as neighbours
        bottom_rings, east = self.row(BOTTOM_ROW, WEST, RAIL + SPACE)
        track_y, channel_bottom, channel_top = self.channel(bottom_rings, PORTS)

        # top row on the channel, all in one nwell
        top_rings, x = self.row(TOP_ROW, WEST, channel_top)
        east = max(east, x)
        self.nwell(top_rings)

        width = self.caps(east + 6, track_y, channel_bottom, channel_top) + SPACE
        height = max(ring.top for ring in top_rings) + SPACE + RAIL
        self.supplies(width, height, bottom_rings, top_rings, PINS)
        self.tracks(track_y, PORTS, PINS, self.extra)
        return self.cell


def draw(layout, device_folder):
    opamp = Opamp(layout, device_folder)
    cell = opamp.draw()
    return cell


def main():
    kit.build(draw, "opamp")
    for net, (metal, box) in PINS.items():
        print(f"  {net:4s} {metal} " + " ".join(f"{value:.2f}" for value in box))


if __name__ == "__main__":
    main()
