# -----------------------------------------------------------------------------
# vga_fdopamp.py    drawn fully differential Miller op-amp cell
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import grid  # noqa: E402
from rows import RAIL, RING, SPACE, TAP, WIRE, Rows, mirrored  # noqa: E402

CELL = "vga_fdopamp"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_5p73"
RES_NARROW = "sky130_fd_pr__res_high_po_1p41"
CAP = "sky130_fd_pr__cap_mim_m3_1"

# -----------------------------------------------------------------------------
# Floorplan, in um
# -----------------------------------------------------------------------------
# The cell is mirrored about its vertical axis: every outp and n1n device
# west of it has its outn and n1p twin east of it, and the pair, the loads
# and the tail straddle it.

WEST   = 6.0    # port stubs west of the first group
WELL   = 3.0    # ring to ring across two nwells on different nets
INSET  = 3.5    # Miller capacitor's edge inside its source group's outer edge

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Every MOSFET is drawn without its own guard ring and with gate contacts on
# the bottom side only, so the drains and sources leave upwards.

MOS = {"guard": 0, "topc": 0}
DEVICES = {
    "fdopamp_pair":    (PFET, {"w": 50, "l": 1, "nf": 1, **MOS}),
    "fdopamp_pout":    (PFET, {"w": 25, "l": 2, "nf": 6, **MOS}),
    "fdopamp_tail":    (PFET, {"w": 25, "l": 2, "nf": 10, **MOS}),
    "fdopamp_pdummy":  (PFET, {"w": 25, "l": 2, "nf": 1, **MOS}),
    "fdopamp_pref":    (PFET, {"w": 10, "l": 2, "nf": 1, **MOS}),
    "fdopamp_load":    (NFET, {"w": 12, "l": 1, "nf": 1, **MOS}),
    "fdopamp_cmload":  (NFET, {"w": 3, "l": 1, "nf": 1, **MOS}),
    "fdopamp_nout":    (NFET, {"w": 9.5, "l": 1, "nf": 6, **MOS}),
    "fdopamp_ndummy":  (NFET, {"w": 9.5, "l": 1, "nf": 1, **MOS}),
    "fdopamp_bias":    (NFET, {"w": 4, "l": 2, "nf": 1, **MOS}),
    "fdopamp_rm":      (RES_NARROW, {"l": 102.5, "guard": 0}),
    "fdopamp_rz":      (RES, {"l": 15, "guard": 0}),
    "fdopamp_cc":      (CAP, {"w": 30, "l": 30}),
}


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------
# Each group is one guard ring around a row of devices, given as (name, kind,
# ring net, devices, bar order). MOSFET nets are (source, drain, gate),
# resistor nets (top, bottom).
#
# The pair takes the pattern BAABABBA three times over (A is xinp, B xinn).
# Both devices then share one centroid, and the mirror about the axis turns
# every xinp unit into an xinn unit. The loads do the same with xld (A, B).
# xlc (a, b) and the two bias devices sit between them as abNPba, which
# shares the centroid but maps each xlc onto itself. Tap columns between the
# blocks keep the 50 um fingers within latch-up reach of an n-tap.

PAIR = mirrored("BAABABBA BAABABBA BAABABBA", {
    "A": ("fdopamp_pair", ("tail", "n1n", "inp")),
    "B": ("fdopamp_pair", ("tail", "n1p", "inn")),
}, ("fdopamp_pair", ("tail", "tail", "tail")))

LOADS = mirrored("BAABabNPbaABBA", {
    "A": ("fdopamp_load", ("vss", "n1n", "ncm")),
    "B": ("fdopamp_load", ("vss", "n1p", "ncm")),
    "a": ("fdopamp_cmload", ("vss", "n1n", "cmc")),
    "b": ("fdopamp_cmload", ("vss", "n1p", "cmc")),
    "N": ("fdopamp_bias", ("vss", "ib", "ib")),
    "P": ("fdopamp_bias", ("vss", "pbias", "ib")),
}, ("fdopamp_load", ("vss", "vss", "vss")))

PDUMMY = ("fdopamp_pdummy", ("vdd", "vdd", "vdd"))
NDUMMY = ("fdopamp_ndummy", ("vss", "vss", "vss"))

XPOP = ("fdopamp_pout", ("vdd", "outp", "pbias"))
XPON = ("fdopamp_pout", ("vdd", "outn", "pbias"))
XTAIL = ("fdopamp_tail", ("vdd", "tail", "pbias"))

# xpref has a dummy of its own size as its twin east of the axis
TOP_WEST = ("source_west", "p", "vdd", [
    PDUMMY, XPOP, TAP, XPOP, TAP, XTAIL, TAP,
    ("fdopamp_pref", ("vdd", "pbias", "pbias")),
], ["vdd", "outp", "tail", "pbias"])
TOP_CENTRE = ("pair", "p", "tail", PAIR, ["n1n", "tail", "n1p", "inp", "inn"])
TOP_EAST = ("source_east", "p", "vdd", [
    ("fdopamp_pref", ("vdd", "vdd", "vdd")),
    TAP, XTAIL, TAP, XPON, TAP, XPON, PDUMMY,
], ["vdd", "outn", "tail", "pbias"])

BOTTOM_WEST = ("sink_west", "n", "vss", [NDUMMY, ("fdopamp_nout", ("vss", "outp", "n1n")), NDUMMY], None)
BOTTOM_CENTRE = ("loads", "n", "vss", LOADS, ["vss", "n1n", "n1p", "ib", "pbias", "ncm", "cmc"])
BOTTOM_EAST = ("sink_east", "n", "vss", [NDUMMY, ("fdopamp_nout", ("vss", "outn", "n1p")), NDUMMY], None)

# xrm and the zero resistors stand west and east of both rows, as tall as the cell
SIDE_WEST = ("resistor_west", "r", "vss", [
    ("fdopamp_rm", ("nm1", "n1n")),
    ("fdopamp_rm", ("nm1", "ncm")),
    ("fdopamp_rz", ("czp", "n1n")),
], ["nm1", "czp", "n1n", "ncm"])
SIDE_EAST = ("resistor_east", "r", "vss", [
    ("fdopamp_rz", ("czn", "n1p")),
    ("fdopamp_rm", ("nm3", "ncm")),
    ("fdopamp_rm", ("nm3", "n1p")),
], ["nm3", "czn", "n1p", "ncm"])

TOP_ROW = [TOP_WEST, TOP_CENTRE, TOP_EAST]
BOTTOM_ROW = [BOTTOM_WEST, BOTTOM_CENTRE, BOTTOM_EAST]
SIDES = [SIDE_WEST, SIDE_EAST]

PORTS = ["inp", "inn", "ib", "outp", "outn", "cmc", "pbias"]

# Channel tracks from the bottom up, mirrored about inp and inn. A vss
# shield runs on each side of the input pair, outp and outn stand one track
# further out, and n1n and n1p one further still, so each net of a pair sees
# neighbours of the same kind as its twin. The inputs and the outputs share
# one centre height, which lets the core reach both pairs with runs of equal
# length. Nets from the bottom row only stay below the pair and tail stays
# above it, so that few risers cross the input tracks.
TRACKS = ["ib", "ncm", "cmc", "pbias", "n1n", "outp", "vss_low",
          "inp", "inn", "vss_high", "outn", "n1p", "tail"]
SHIELDS = ("vss_low", "vss_high")

# ports whose tracks also reach the east edge, towards the CMFB cell
THROUGH = ("outp", "outn", "cmc", "pbias")

# parallel risers for the nets that carry the tail and output currents
HEAVY = {"tail": 3, "outp": 2, "outn": 2}

# port -> (metal, (x1, y1, x2, y2)) in the cell's um, filled by draw()
PINS = {}

# shield -> (metal, (x1, y1, x2, y2)) of its west end, filled by draw()
SHIELD_ENDS = {}


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

class Fdopamp(Rows):
    heavy = HEAVY

    def __init__(self, layout, device_folder):
        super().__init__(layout, CELL, DEVICES, device_folder)

    def place_group(self, group, x0, y0):
        _, kind, rail, units, order = group
        return self.group(kind, rail, units, grid(x0), y0, order)

    def cap(self, side, source, plate_net, top_net):
        """Miller capacitor over an output source group, bottom plate to the zero resistor's bar."""
        c = self.canvas
        cap = self.devices["fdopamp_cc"]
        box = cap.dbbox()
        plate = [shape for shape in c.shapes_of(cap, "met4") if shape.width() > 5][0]

        # over the output device, its top level with the resistor group's, mirrored east of the axis
        east = side.left > source.right
        if east:
            plate = db.DBox(-plate.right, plate.bottom, -plate.left, plate.top)
            box = db.DBox(-box.right, box.bottom, -box.left, box.top)
        x = grid(source.right - box.right - INSET if east else source.left - box.left + INSET)
        y = grid(side.top - box.top)
        c.place(cap, x, y, mirror=east)

        # bottom plate out to the zero resistor's bar, the outermost of its group
        low, high, bar_y = self.bars[plate_net][0]
        head = (low + high) / 2
        c.via("via2", head, bar_y)
        edge = x + (box.right - 1 if east else box.left + 1)
        c.box("met3", min(head, edge) - 0.3, bar_y - 0.3, max(head, edge) + 0.3, bar_y + 0.3)

        # top plate down to the output bar's riser nearest under it
        risers = [(rx, ry) for rx, ry in self.risers[top_net] if source.left < rx < source.right]
        rx, ry = min(risers, key=lambda point: abs(point[0] - x))
        if not x + plate.left + 0.5 < rx < x + plate.right - 0.5:
            raise RuntimeError(f"no {top_net} riser under the Miller capacitor")
        c.via("via3", rx, ry)
        c.box("met4", rx - 0.4, ry - 0.3, rx + 0.4, y + plate.bottom + 1)

    def shields(self, track_y, loads):
        """vss tracks beside inp and inn, tied to the loads' vss bar east of both risers."""
        c = self.canvas
        end = max(rx for net in ("inp", "inn") for rx, _ in self.risers[net])
        rx = self.riser_x(end, loads.right - RING - 0.5, end)
        bar_y = [y for low, high, y in self.bars["vss"]
                 if low <= rx <= high and loads.bottom < y < loads.top][0]
        top = max(track_y[name] for name in SHIELDS)
        c.box("met3", rx - WIRE / 2, bar_y - 0.2, rx + WIRE / 2, top + 0.2)
        c.via("via2", rx, bar_y)
        for name in SHIELDS:
            y = track_y[name]
            c.via("via2", rx, y)
            c.box("met2", 0, y - WIRE / 2, rx + WIRE / 2, y + WIRE / 2)
            SHIELD_ENDS[name] = ("met2", (0, y - WIRE / 2, 2, y + WIRE / 2))
        return end

    def draw(self):
        groups = {name: self.width(kind, units) for name, kind, _, units, _ in TOP_ROW + BOTTOM_ROW + SIDES}

        # nets on more than one group or band go through the channel
        seen = self.places((("top", [group[:4] for group in TOP_ROW]),
                            ("bottom", [group[:4] for group in BOTTOM_ROW + SIDES])))
        self.channel_nets = {net for net, places in seen.items() if len(places) > 1}
        self.channel_nets |= set(PORTS) | set(SHIELDS)

        # axis on a half micron, so that riser columns mirror onto riser columns
        top_half = groups["pair"] / 2 + WELL + groups["source_west"]
        bottom_half = groups["loads"] / 2 + SPACE + groups["sink_west"]
        half = max(top_half, bottom_half)
        axis = math.ceil((WEST + groups["resistor_west"] + SPACE + half) * 2) / 2
        width = 2 * axis

        # bottom row on the vss rail, outer groups against the resistors
        y = RAIL + SPACE
        sink_west = self.place_group(BOTTOM_WEST, axis - half, y)
        loads = self.place_group(BOTTOM_CENTRE, axis - groups["loads"] / 2, y)
        sink_east = self.place_group(BOTTOM_EAST, axis + half - groups["sink_east"], y)
        bottom_rings = [sink_west, loads, sink_east]
        track_y, _, channel_top = self.channel(bottom_rings, TRACKS)

        # top row on the channel, the pair in an nwell of its own on tail
        source_west = self.place_group(TOP_WEST, axis - half, channel_top)
        pair = self.place_group(TOP_CENTRE, axis - groups["pair"] / 2, channel_top)
        source_east = self.place_group(TOP_EAST, axis + half - groups["source_east"], channel_top)
        for ring in (source_west, pair, source_east):
            self.nwell([ring])

        # resistor groups as tall as the cell
        side_x = axis - half - SPACE - groups["resistor_west"]
        side_west = self.place_group(SIDE_WEST, side_x, y)
        side_east = self.place_group(SIDE_EAST, width - side_x - groups["resistor_east"], y)
        height = max(side_west.top, pair.top) + SPACE + RAIL

        # Miller capacitors over the output sources
        self.cap(side_west, source_west, "czp", "outp")
        self.cap(side_east, source_east, "czn", "outn")

        self.supplies(width, height, bottom_rings + [side_west, side_east], [source_west, source_east], PINS)

        # inp and inn run to the same end, between their shields
        end = self.shields(track_y, loads)
        for name in SHIELDS:
            del track_y[name]
        extra = {net: [width - WIRE / 2] for net in THROUGH}
        extra.update({net: [end] for net in ("inp", "inn")})
        self.tracks(track_y, PORTS, PINS, extra)
        for net in THROUGH:
            y = track_y[net]
            PINS[net] = ("met2", (0, y - WIRE / 2, width, y + WIRE / 2))
        return self.cell


def draw(layout, device_folder):
    return Fdopamp(layout, device_folder).draw()


def main():
    kit.build(draw, "fdopamp")
    for net, (metal, box) in PINS.items():
        print(f"  {net:6s} {metal} " + " ".join(f"{value:8.2f}" for value in box))


if __name__ == "__main__":
    main()
