# -----------------------------------------------------------------------------
# vga_cmfb.py    drawn common-mode sense and error amplifier
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import grid  # noqa: E402
from rows import RAIL, SPACE, Rows, mirrored  # noqa: E402

CELL = "vga_cmfb"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
RES_NARROW = "sky130_fd_pr__res_high_po_1p41"
CAP = "sky130_fd_pr__cap_mim_m3_1"

# -----------------------------------------------------------------------------
# Floorplan, in um
# -----------------------------------------------------------------------------

WEST     = 6.0    # port stubs west of the first group
CAP_GAP  = 4.0    # groups to the first capacitor column, and between columns
TAB      = 2.0    # sense capacitor's plate edge to its output track
STRAP    = 2.0    # capacitor's west edge to its top plates' met4 strap
LEG      = 1.6    # met3 leg from the loop capacitors to the vss rail

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

MOS = {"guard": 0, "topc": 0}
DEVICES = {
    "cmfb_pair":    (PFET, {"w": 12.5, "l": 5, "nf": 1, **MOS}),
    "cmfb_tail":    (PFET, {"w": 2, "l": 2, "nf": 1, **MOS}),
    "cmfb_mirror":  (NFET, {"w": 1, "l": 8, "nf": 1, **MOS}),
    "cmfb_rs":      (RES_NARROW, {"l": 41, "guard": 0}),
    "cmfb_cs":      (CAP, {"w": 16, "l": 16}),
    "cmfb_cm":      (CAP, {"w": 25, "l": 25}),
}

# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------
# Each group is one guard ring around a row of devices, given as (name, kind,
# ring net, devices, bar order). MOSFET nets are (source, drain, gate),
# resistor nets (top, bottom).
#
# The two sense strings interleave as ABBAABBAAB, xrs1 to xrs5 (A) from the
# west and xrs6 to xrs10 (B) from the east, so the mirror about the row's
# centre turns each unit into its twin. The error amplifier's pair takes the
# op-amp pair's pattern, xes as A and xer as B.

STRING_UNITS = {
    "A1": ("outp", "ns1"), "A2": ("ns2", "ns1"), "A3": ("ns2", "ns3"), "A4": ("ns4", "ns3"), "A5": ("ns4", "sense"),
    "B1": ("outn", "ns6"), "B2": ("ns7", "ns6"), "B3": ("ns7", "ns8"), "B4": ("ns9", "ns8"), "B5": ("ns9", "sense"),
}
STRING_ORDER = ["A1", "B5", "B4", "A2", "A3", "B3", "B2", "A4", "A5", "B1"]
RDUMMY = ("cmfb_rs", ("vss", "vss"))

STRING = ("string", "r", "vss",
          [RDUMMY] + [("cmfb_rs", STRING_UNITS[unit]) for unit in STRING_ORDER] + [RDUMMY],
          ["vss", "outp", "outn", "ns2", "ns7", "ns4", "ns9", "ns1", "ns6", "ns3", "ns8", "sense"])

AMPLIFIER = ("amplifier", "p", "vdd", mirrored("BAABABBA", {
    "A": ("cmfb_pair", ("etail", "cmc", "sense")),
    "B": ("cmfb_pair", ("etail", "cmr", "cm")),
}, ("cmfb_pair", ("vdd", "vdd", "vdd"))) + [("cmfb_tail", ("vdd", "etail", "pbias"))],
    ["vdd", "etail", "cmc", "cmr", "sense", "cm", "pbias"])

MIRROR = ("mirror", "n", "vss", [
    ("cmfb_mirror", ("vss", "vss", "vss")),
    ("cmfb_mirror", ("vss", "cmr", "cmr")),
    ("cmfb_mirror", ("vss", "cmc", "cmr")),
    ("cmfb_mirror", ("vss", "vss", "vss")),
], None)

TOP_ROW = [AMPLIFIER]
BOTTOM_ROW = [STRING, MIRROR]

PORTS = ["outp", "outn", "cmc", "pbias", "cm"]

# Channel tracks from the bottom up, outn lowest and outp highest, so that
# each sense capacitor's plate reaches its own track over the same length.
# cm and pbias, their neighbours, run as far as they do. sense stays off the
# cmc track, where coupling would act as a Miller capacitance across xes.
TRACKS = ["outn", "cm", "sense", "cmr", "cmc", "pbias", "outp"]

# port -> (metal, (x1, y1, x2, y2)) in the cell's um, filled by draw()
PINS = {}


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

class Cmfb(Rows):

    def __init__(self, layout, device_folder):
        super().__init__(layout, CELL, DEVICES, device_folder)

    def plate(self, cap):
        return [shape for shape in self.canvas.shapes_of(cap, "met4") if shape.width() > 5][0]

    # The generator draws a met4 strip on the bottom plate along the east edge,
    # so the top plates are joined west of the capacitors.

    def sense_caps(self, x0, track_y):
        """xcs1 over the channel on outp and xcs2 under it on outn, top plates joined to the west."""
        c = self.canvas
        cap = self.devices["cmfb_cs"]
        box, plate = cap.dbbox(), self.plate(cap)
        x = grid(x0 - box.left)
        strap = grid(x + box.left - STRAP)
        ys = {"outp": grid(track_y["outp"] + TAB - box.bottom), "outn": grid(track_y["outn"] - TAB - box.top)}
        for net, y in ys.items():
            c.place(cap, x, y)
            edge = y + (box.bottom if net == "outp" else box.top)
            c.box("met3", x - 0.4, min(edge, track_y[net]) - 0.4, x + 0.4, max(edge, track_y[net]) + 0.4)
            c.via("via2", x, track_y[net])
            c.box("met4", strap - 0.5, y - 2, x + plate.left + 1, y + 2)
        c.box("met4", strap - 0.5, ys["outn"], strap + 0.5, ys["outp"])
        c.stack("met2", "met4", strap, track_y["sense"])
        c.box("met3", strap - 0.4, track_y["sense"] - 0.4, strap + 0.4, track_y["sense"] + 0.4)
        return x, strap, x + box.right

    def loop_caps(self, x0, track_y):
        """xccm1 and xccm2 over the vss rail, top plates joined to the west and up to cmc."""
        c = self.canvas
        cap = self.devices["cmfb_cm"]
        box, plate = cap.dbbox(), self.plate(cap)
        x = grid(x0 + STRAP - box.left)
        strap = grid(x + box.left - STRAP)
        lower = grid(RAIL + SPACE - box.bottom)
        upper = grid(lower + box.height() + SPACE)
        for y in (lower, upper):
            c.place(cap, x, y)
            c.box("met4", strap - 0.5, y - 2, x + plate.left + 1, y + 2)

        # Bottom plates joined, and down to the rail by a leg east of the
        # plates, which keeps the via2 cuts clear of capm.
        c.box("met3", x - 2, lower, x + 2, upper)
        leg = x + box.right + LEG / 2
        c.box("met3", x + box.right - 0.1, RAIL / 2 - 1, leg + LEG / 2, lower + box.bottom + 3)
        c.via("via2", leg, RAIL / 2, 2, 4)

        c.box("met4", strap - 0.5, lower, strap + 0.5, track_y["cmc"])
        c.stack("met2", "met4", strap, track_y["cmc"])
        c.box("met3", strap - 0.4, track_y["cmc"] - 0.4, strap + 0.4, track_y["cmc"] + 0.4)
        return strap, leg + LEG / 2

    def draw(self, height=None):
        # nets on more than one group or band go through the channel
        seen = self.places((("top", [group[:4] for group in TOP_ROW]),
                            ("bottom", [group[:4] for group in BOTTOM_ROW])))
        self.channel_nets = {net for net, places in seen.items() if len(places) > 1}
        self.channel_nets |= set(PORTS)

        # bottom row on the vss rail, then the channel
        x, bottom_rings = WEST, []
        for _, kind, rail, units, order in BOTTOM_ROW:
            ring = self.group(kind, rail, units, x, RAIL + SPACE, order)
            bottom_rings.append(ring)
            x = ring.right + SPACE
        track_y, _, channel_top = self.channel(bottom_rings, TRACKS)

        # top row on the channel
        _, kind, rail, units, order = AMPLIFIER
        amplifier = self.group(kind, rail, units, WEST, channel_top, order)
        self.nwell([amplifier])

        # capacitor columns east of both rows
        east = max(ring.right for ring in bottom_rings + [amplifier]) + CAP_GAP
        plate_x, sense_x, east = self.sense_caps(east, track_y)
        cmc_x, east = self.loop_caps(east + CAP_GAP, track_y)

        width = grid(east + SPACE)
        height = max(amplifier.top + SPACE + RAIL, height or 0)
        self.supplies(width, height, bottom_rings, [amplifier], PINS)
        extra = {"sense": [sense_x], "cmc": [cmc_x], **{net: [plate_x] for net in ("outp", "outn", "cm", "pbias")}}
        self.tracks(track_y, PORTS, PINS, extra)
        return self.cell


def draw(layout, device_folder, height=None):
    """The cell, its vdd rail raised to height where given, to line up with a neighbour's."""
    return Cmfb(layout, device_folder).draw(height)


def main():
    kit.build(draw, "cmfb")
    for net, (metal, box) in PINS.items():
        print(f"  {net:6s} {metal} " + " ".join(f"{value:8.2f}" for value in box))


if __name__ == "__main__":
    main()
