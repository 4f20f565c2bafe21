# -----------------------------------------------------------------------------
# vga_bias.py    constant-gm bias with start-up, drawn
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from rows import RAIL, SPACE, Rows  # noqa: E402

CELL = "vga_bias"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# -----------------------------------------------------------------------------
# Floorplan, in um
# -----------------------------------------------------------------------------

WEST   = 6.0    # port stubs west of the first group
TIE    = 3.0    # riser from a supply rail to its channel track

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Every MOSFET is drawn without its own guard ring and with its gate contact
# on the bottom side only, so the drains and sources leave upwards.

MOS = {"guard": 0, "topc": 0}
DEVICES = {
    "bias_n":      (NFET, {"w": 4, "l": 2, "nf": 1, **MOS}),
    "bias_p":      (PFET, {"w": 8, "l": 2, "nf": 1, **MOS}),
    "bias_pullup": ("sky130_fd_pr__pfet_01v8", {"w": 0.42, "l": 20, "nf": 1, **MOS}),
    "bias_inject": (NFET, {"w": 1, "l": 1, "nf": 1, **MOS}),
    "bias_rs":     ("sky130_fd_pr__res_high_po_1p41", {"l": 41, "guard": 0}),
}

# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------
# Each group is one guard ring around a row of devices, given as (name, kind,
# ring net, devices). MOSFET nets are (source, drain, gate), resistor nets
# (top, bottom). Dummies have every terminal on the ring's net.

DUMMY_N = ("bias_n", ("vss", "vss", "vss"))
DUMMY_P = ("bias_p", ("vdd", "vdd", "vdd"))
XMN2 = ("bias_n", ("ns", "pg", "ng"))
XMO = [("bias_p", ("vdd", f"ib{index}", "pg")) for index in range(1, 5)]

BOTTOM_ROW = [
    ("core", "n", "vss", [DUMMY_N, XMN2, XMN2, ("bias_n", ("vss", "ng", "ng")), XMN2, XMN2, DUMMY_N]),
    ("startup", "n", "vss", [
        ("bias_n", ("vss", "kick", "ng")),
        ("bias_inject", ("ng", "pg", "kick")),
    ]),
]

TOP_ROW = [
    ("mirror", "p", "vdd", [
        DUMMY_P, XMO[0], XMO[1],
        ("bias_p", ("vdd", "ng", "pg")),
        ("bias_p", ("vdd", "pg", "pg")),
        XMO[2], XMO[3], DUMMY_P,
    ]),
    ("startup", "p", "vdd", [("bias_pullup", ("vdd", "kick", "vss"))]),
]

# The source resistor stands east of both rows, as tall as the cell.
RESISTOR = ("resistor", "r", "vss", [("bias_rs", ("vss", "ns"))])

PORTS = ["ib1", "ib2", "ib3", "ib4"]
SUPPLIES = ("vss", "vdd")

# port -> (metal, (x1, y1, x2, y2)) in the cell's um, filled by draw()
PINS = {}


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
# The supplies run in the channel too, but a bar on its ring's own net takes
# no riser, because each supply track is tied to its rail west of the groups.

class Bias(Rows):
    rail_risers = False

    def __init__(self, layout, device_folder):
        super().__init__(layout, CELL, DEVICES, device_folder)

    def terminals(self, cell, kind):
        """Metal 1 of one device in its own um: S/D strips and gate pad, or the two resistor heads."""
        if kind == "r":
            return super().terminals(cell, kind)
        metal = self.canvas.shapes_of(cell, "met1")
        gate = min(metal, key=lambda box: box.top)
        strips = [box for box in metal if box != gate]
        return {"strips": sorted(strips, key=lambda box: box.left), "gate": gate}

    def gate_stub(self, terms, box, dx, dy, y):
        """A stub from the gate pad down to the bar at y; returns its x."""
        pad = terms["gate"]
        cx = dx + pad.center().x
        self.canvas.box("met1", cx - 0.16, y - 0.16, cx + 0.16, dy + pad.top)
        return cx

    def draw(self):
        c = self.canvas

        # nets on more than one group or band go through the channel, and so
        # do the supplies
        seen = self.places((("top", TOP_ROW), ("bottom", BOTTOM_ROW + [RESISTOR])))
        self.channel_nets = {net for net, places in seen.items() if len(places) > 1 or net in SUPPLIES}
        self.channel_nets |= set(PORTS)

        # bottom row on the vss rail, then the channel, ports lowest
        bottom_rings, east = self.row(BOTTOM_ROW, WEST, RAIL + SPACE)
        track_y, _, channel_top = self.channel(bottom_rings, PORTS)

        # top row on the channel, all in one nwell
        top_rings, x = self.row(TOP_ROW, WEST, channel_top)
        east = max(east, x)
        self.nwell(top_rings)

        # source resistor east of both rows
        _, kind, rail, units = RESISTOR
        resistor = self.group(kind, rail, units, east, RAIL + SPACE)
        bottom_rings.append(resistor)
        width = resistor.right + SPACE
        height = max(ring.top for ring in top_rings + [resistor]) + SPACE + RAIL
        self.supplies(width, height, bottom_rings, top_rings, PINS)

        # A supply in the channel is tied to its own rail by one riser west of
        # the groups, so that no rail bar inside a ring needs a riser.
        for net in SUPPLIES:
            if net in track_y:
                rail_y = RAIL / 2 if net == "vss" else height - RAIL / 2
                self.risers.setdefault(net, []).append((TIE, rail_y))
                c.via("via2", TIE, rail_y)

        self.tracks(track_y, PORTS, PINS)
        return self.cell


def draw(layout, device_folder):
    return Bias(layout, device_folder).draw()


def main():
    kit.build(draw, "bias")
    for net, (metal, box) in PINS.items():
        print(f"  {net:4s} {metal} " + " ".join(f"{value:.2f}" for value in box))


if __name__ == "__main__":
    main()
