# -----------------------------------------------------------------------------
# vga_tap_string.py    gain-control tap string and switches, drawn
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

CELL = "vga_tap_string"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_high_po_5p73"

# -----------------------------------------------------------------------------
# String
# -----------------------------------------------------------------------------
# Segment k runs from tap k-1 (vg_lo for k = 0) to tap k (vg_hi for k = 10):
# units in series, then the network that sets the fraction of a unit.

SEGMENTS = [(11, "3/5"), (3, ""), (3, "3/4"), (4, "3/4"), (6, ""), (7, "1/2"),
            (9, "2/5"), (12, ""), (15, ""), (19, ""), (24, "")]

# from the last series node n to the tap t through inner nodes m1 and m2
NETWORKS = {
    "":    [],
    "1/2": [("n", "t"), ("n", "t")],
    "3/4": [("n", "t"), ("n", "m1"), ("m1", "m2"), ("m2", "t")],
    "3/5": [("n", "t"), ("n", "m1"), ("m1", "t"), ("m1", "t")],
    "2/5": [("n", "t"), ("n", "t"), ("n", "m1"), ("m1", "t")],
}

TAPS = [f"tap{code}" for code in range(10)] + ["vg_hi"]
UNITS = 131 + 2                 # the string and a dummy at each end

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Each MOSFET keeps the generator's own guard ring, which carries no metal,
# so its source and drain strips leave on met1 across the ring. Pfets take
# their gate contact at the bottom and nfets at the top, so both bands meet
# with their strips in the channel between them.

DEVICES = {
    "tapstring_res": (RES,  {"l": 1.10, "nx": UNITS}),
    "tapstring_xp":  (PFET, {"w": 10, "l": 0.15, "topc": 0}),
    "tapstring_xip": (PFET, {"w": 0.84, "l": 0.15, "topc": 0}),
    "tapstring_xn":  (NFET, {"w": 1, "l": 0.15, "botc": 0}),
    "tapstring_xin": (NFET, {"w": 0.42, "l": 0.15, "botc": 0}),
}

# -----------------------------------------------------------------------------
# Floorplan, um, from the south edge
# -----------------------------------------------------------------------------

VSS_RAIL     = (0.0, 2.0)
VDD_RAIL     = (2.5, 4.5)
XP_BOTTOM    = 6.0          # pfet band, tall switch pfets from here
GATE_VIA     = 0.5          # switch pfet gate via below its device
SEL_LOW      = 0.46         # inverter pfet gate bar below its device
SELB_JOG     = 1.0          # selb crosses to the switch column this far lower
CHANNEL      = 3.0          # pfet band to nfet band
SELB_VIA     = 0.76         # channel vias above the pfet band
BUS          = 1.46         # vgc bus
TAP_VIA      = 2.16
SEL_BAR      = 0.98         # nfet gate bar above the nfet band
TAP_BUS      = 1.0          # tap bus above the gate bar
ARRAY_GAP    = 1.0          # tap bus to the resistor array
NORTH_GAP    = 1.2          # array to the north edge
WEST_MARGIN  = 1.0
EAST_MARGIN  = 1.0

# inside one switch, x from the inverter column
SWITCH_X     = 2.6          # switch column
TIE_X        = -1.5         # vdd tie, west of the westmost pfet
VSS_X        = -2.3         # vss riser
SEL_X        = -3.3         # select riser
GROUP_PITCH  = 10.0         # least pitch of the switches along the row
HEAD_VIA     = 1.5          # tap vias off the unit's centre, bottom west, top east

WIRE         = 0.32         # met2 runs
RISER        = 0.4          # met3 runs
BUS_WIDTH    = 0.4
TAP_WIDTH    = 0.5

PORTS = ["vg_lo", "vg_hi"] + [f"sel{code}" for code in range(11)] + ["vgc", "vg2", "vdd", "vss"]

# port -> (metal, (x1, y1, x2, y2)) in the cell's um, filled by draw()
PINS = {}



# -----------------------------------------------------------------------------
# String order
# -----------------------------------------------------------------------------

def string_units():
    """(net, net) of every unit, vg_lo upwards, as the schematic lists them."""
    units, start = [], "vg_lo"
    for code, (series, network) in enumerate(SEGMENTS):
        tap = TAPS[code]
        node = start
        for index in range(1, series + 1):
            end = tap if index == series and not network else f"n{code}_{index:02d}"
            units.append((node, end))
            node = end
        names = {"n": node, "t": tap,
                 "m1": f"n{code}_{series + 1:02d}", "m2": f"n{code}_{series + 2:02d}"}
        units += [(names[a], names[b]) for a, b in NETWORKS[network]]
        start = tap
    assert len(units) == UNITS - 2, len(units)
    return units


def heads():
    """(bottom, top) net of every unit of the row, each unit turned to share a
    head with its west neighbour where it can, dummies on vss."""
    row = []
    for a, b in string_units():
        if row and b in row[-1] and a not in row[-1]:
            a, b = b, a
        side = row[-1].index(a) if row and a in row[-1] else 0
        row.append((a, b) if side == 0 else (b, a))
    return [("vss", "vss")] + row + [("vss", "vss")]


def clusters(row):
    """Runs of neighbouring heads on one net: net -> [(side, first, last)]."""
    found = {}
    for side in (0, 1):
        start = 1
        for index in range(2, len(row)):
            if row[index][side] != row[start][side] or index == len(row) - 1:
                found.setdefault(row[start][side], []).append((side, start, index - 1))
                start = index
    return found


# -----------------------------------------------------------------------------
# Kit devices as placed
# -----------------------------------------------------------------------------

class Fet:
    """A placed MOSFET: its source and drain strips, gate pad and ring sides."""

    def __init__(self, canvas, cell, x, y):
        canvas.place(cell, x, y)
        move = lambda box: box.moved(db.DVector(x, y))  # noqa: E731
        metal = [move(box) for box in canvas.shapes_of(cell, "met1")]
        self.gate = [box for box in metal if abs(box.center().x - x) < 0.01][0]
        self.strips = sorted((box for box in metal if abs(box.center().x - x) >= 0.01),
                             key=lambda box: box.left)
        taps = [move(box) for box in canvas.shapes_of(cell, "tap")]
        sides = [box for box in taps if box.height() > box.width()]
        ends = [box for box in taps if box.width() > box.height()]
        self.ring_bottom = min(ends, key=lambda box: box.bottom)
        self.ring_top = max(ends, key=lambda box: box.top)
        self.ring_left = min(sides, key=lambda box: box.left)
        self.ring_right = max(sides, key=lambda box: box.right)
        self.box = move(cell.dbbox())
        assert len(self.strips) == 2


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

class TapString:
    def __init__(self, layout, device_folder):
        self.cell = layout.create_cell(CELL)
        self.canvas = kit.Canvas(layout, self.cell)
        paths = kit.generate(DEVICES, device_folder)
        self.devices = {name: kit.load(layout, path) for name, path in paths.items()}
        heights = {name: cell.dbbox().height() for name, cell in self.devices.items()}

        # band heights
        self.p_top = XP_BOTTOM + heights["tapstring_xp"]
        self.n_bottom = self.p_top + CHANNEL
        self.n_top = self.n_bottom + heights["tapstring_xn"]
        self.sel_bar = self.n_top + SEL_BAR
        self.tap_bus = self.sel_bar + TAP_BUS
        self.array_bottom = self.tap_bus + ARRAY_GAP
        self.north = self.array_bottom + heights["tapstring_res"] + NORTH_GAP
        self.tap_line = {}

    # --- resistor row --------------------------------------------------------

    def array(self):
        c = self.canvas
        res = self.devices["tapstring_res"]
        box = res.dbbox()
        x0, y0 = WEST_MARGIN - box.left, self.array_bottom - box.bottom
        c.place(res, x0, y0)
        pads = [pad.moved(db.DVector(x0, y0)) for pad in c.shapes_of(res, "met1")]
        assert len(pads) == 2 * UNITS
        self.pads = [(pads[2 * index], pads[2 * index + 1]) for index in range(UNITS)]
        self.unit_x = [bottom.center().x for bottom, _ in self.pads]
        taps = [tap.moved(db.DVector(x0, y0)) for tap in c.shapes_of(res, "tap")]
        self.ring_y = kit.grid(min(taps, key=lambda tap: tap.bottom).center().y)
        self.ring_top_y = kit.grid(max(taps, key=lambda tap: tap.top).center().y)
        self.east = x0 + box.right + EAST_MARGIN

    def string(self, row):
        c = self.canvas

        # neighbouring heads on one net joined on met1
        for index in range(1, len(row) - 2):
            for side in (0, 1):
                if row[index][side] == row[index + 1][side]:
                    pad = self.pads[index][side]
                    c.box("met1", pad.center().x, pad.bottom, self.unit_x[index + 1], pad.top)

        # dummies onto the ring
        for index in (0, len(row) - 1):
            x = self.unit_x[index]
            bottom, top = self.pads[index]
            c.box("li1", x - 1.0, self.ring_y - 0.08, x + 1.0, bottom.top - 0.5)
            c.box("li1", x - 1.0, top.bottom + 0.5, x + 1.0, self.ring_top_y + 0.08)

    def tap_vias(self, found, avoid):
        """Via x of every head run of each tap net, and met2 down to the tap bus."""
        c = self.canvas
        xs = {}
        for net in ["vg_lo"] + TAPS:
            for side, first, last in found[net]:
                index = (first + last) // 2
                x = self.unit_x[index] + (HEAD_VIA if side else -HEAD_VIA)
                while any(abs(x - other) < 0.8 for other in avoid):
                    x += 1.0 if side else -1.0
                pad = self.pads[index][side]
                x, y = kit.grid(x), kit.grid(pad.center().y)
                c.via("via1", x, y)
                c.box("met2", x - WIRE / 2, self.tap_bus, x + WIRE / 2, y + WIRE / 2)
                xs.setdefault(net, []).append(x)
        for net, runs in found.items():
            assert net in xs or len(runs) == 1, (net, runs)
        return xs

    # --- switches ------------------------------------------------------------

    def switch(self, origin, sel, tap, out, inverter=True):
        """One transmission gate with its inverter, or M2's switch with its gates tied."""
        c = self.canvas
        dev = self.devices
        sw = origin + SWITCH_X
        xp = Fet(c, dev["tapstring_xp"], sw, XP_BOTTOM + dev["tapstring_xp"].dbbox().height() / 2)
        xn = Fet(c, dev["tapstring_xn"], sw, self.n_bottom + dev["tapstring_xn"].dbbox().height() / 2)
        pfets, nfets = [xp], [xn]
        if inverter:
            xip = Fet(c, dev["tapstring_xip"], origin, self.p_top - dev["tapstring_xip"].dbbox().height() / 2)
            xin = Fet(c, dev["tapstring_xin"], origin, self.n_bottom + dev["tapstring_xin"].dbbox().height() / 2)
            pfets.insert(0, xip)
            nfets.insert(0, xin)
        west_p, west_n = pfets[0], nfets[0]
        tie_y = west_p.box.center().y
        ntie_y = self.n_bottom + dev["tapstring_xin"].dbbox().height() / 2

        # switch strips across the channel, tap west and out east
        for upper, lower in zip(xp.strips, xn.strips):
            c.box("met1", upper.left, upper.top - 0.1, upper.right, lower.bottom + 0.1)
        tap_x, out_x = xp.strips[0].center().x, xp.strips[1].center().x
        c.via("via1", tap_x, self.p_top + TAP_VIA)
        c.box("met2", tap_x - WIRE / 2, self.p_top + TAP_VIA - WIRE / 2, tap_x + WIRE / 2, self.tap_bus)
        self.tap_line[tap] = tap_x

        # wells, rings and supply ties
        if inverter:
            c.box("nwell", xip.box.left, XP_BOTTOM, xp.box.right, self.p_top)
            c.box("li1", xip.ring_right.left, tie_y - 0.15, xp.ring_left.right, tie_y + 0.15)
            c.box("li1", xin.ring_right.left, ntie_y - 0.15, xn.ring_left.right, ntie_y + 0.15)
        tie_x = west_p.box.center().x + TIE_X
        c.box("li1", tie_x, tie_y - 0.15, west_p.ring_left.right, tie_y + 0.15)
        c.stack("li1", "met2", tie_x, tie_y)
        c.box("met2", tie_x - WIRE / 2, VDD_RAIL[1] - 0.2, tie_x + WIRE / 2, tie_y)
        vss_x = origin + VSS_X
        c.box("li1", vss_x, ntie_y - 0.15, west_n.ring_left.right, ntie_y + 0.15)
        c.stack("li1", "met3", vss_x, ntie_y)
        c.stack("li1", "met3", vss_x, self.ring_y)
        c.box("met3", vss_x - RISER / 2, sum(VSS_RAIL) / 2 - 0.2, vss_x + RISER / 2, self.ring_y + 0.2)
        c.via("via2", vss_x, sum(VSS_RAIL) / 2)

        # nfet gates up to the select bar, select riser to the south edge
        sel_x = origin + SEL_X
        for fet in nfets:
            c.box("met1", fet.gate.left, fet.gate.bottom, fet.gate.right, self.sel_bar + 0.15)
        c.box("met1", sel_x - 0.2, self.sel_bar - 0.15, xn.gate.right, self.sel_bar + 0.15)
        c.stack("met1", "met3", sel_x, self.sel_bar)
        bottom = 0.0 if inverter else sum(VDD_RAIL) / 2 - 0.2
        c.box("met3", sel_x - RISER / 2, bottom, sel_x + RISER / 2, self.sel_bar + 0.2)
        if not inverter:
            c.via("via2", sel_x, sum(VDD_RAIL) / 2)

        # switch pfet gate via below the band
        gate_y = XP_BOTTOM - GATE_VIA
        c.box("met1", xp.gate.left, gate_y, xp.gate.right, xp.gate.top)
        if not inverter:
            c.stack("met1", "met3", sw, gate_y)
            c.box("met3", sw - RISER / 2, sum(VSS_RAIL) / 2 - 0.2, sw + RISER / 2, gate_y + 0.2)
            c.via("via2", sw, sum(VSS_RAIL) / 2)

            # vg2 straight up to the north edge
            c.stack("met1", "met3", out_x, self.p_top + BUS)
            c.box("met3", out_x - RISER / 2, self.p_top + BUS - 0.2, out_x + RISER / 2, self.north)
            PINS["vg2"] = ("met3", (out_x - RISER / 2, self.north - 1.0, out_x + RISER / 2, self.north))
            return xp

        c.via("via1", sw, gate_y)

        # inverter: supplies onto the rings, selb across the channel
        vdd_strip, selb_strip = xip.strips
        c.box("met1", vdd_strip.left, vdd_strip.top - 0.1, vdd_strip.right, xip.ring_top.top + 0.06)
        c.box("mcon", vdd_strip.center().x - 0.085, xip.ring_top.bottom,
              vdd_strip.center().x + 0.085, xip.ring_top.top)
        vss_strip = xin.strips[0]
        c.box("met1", vss_strip.left, xin.ring_bottom.bottom - 0.06, vss_strip.right, vss_strip.bottom + 0.1)
        c.box("mcon", vss_strip.center().x - 0.085, xin.ring_bottom.bottom,
              vss_strip.center().x + 0.085, xin.ring_bottom.top)
        c.box("met1", selb_strip.left, selb_strip.top - 0.1, selb_strip.right, xin.strips[1].bottom + 0.1)

        # selb down to the switch pfet gate
        selb_x = selb_strip.center().x
        selb_y = self.p_top + SELB_VIA
        low_y = xip.box.bottom - SEL_LOW
        jog_y = low_y - SELB_JOG
        c.via("via1", selb_x, selb_y)
        c.wire("met2", [(selb_x, selb_y), (selb_x, jog_y), (sw, jog_y), (sw, gate_y)], WIRE)

        # inverter pfet gate to the select riser
        c.box("met1", xip.gate.left, low_y - 0.15, xip.gate.right, xip.gate.top)
        c.box("met1", sel_x - 0.2, low_y - 0.15, xip.gate.right, low_y + 0.15)
        c.stack("met1", "met3", sel_x, low_y)

        # vgc onto the bus
        c.via("via1", out_x, self.p_top + BUS)
        PINS[sel] = ("met3", (sel_x - RISER / 2, 0.0, sel_x + RISER / 2, 1.0))
        return xp

    # --- whole cell ----------------------------------------------------------

    def draw(self):
        c = self.canvas
        PINS.clear()
        self.array()
        row = heads()
        self.string(row)
        found = clusters(row)

        # each switch under the first unit on its tap, pushed east where they crowd
        first = {}
        for index, nets in enumerate(row):
            for net in nets:
                first.setdefault(net, index)
        origins, x = [], None
        for net in ["vg_lo"] + TAPS:
            target = self.unit_x[first[net]] - HEAD_VIA - (SWITCH_X - 0.22)
            x = target if x is None else max(target, x + GROUP_PITCH)
            origins.append(x)
        assert origins[0] + SEL_X - RISER / 2 > 0

        outs = []
        self.switch(origins[0], "vdd", "vg_lo", "vg2", inverter=False)
        for code, origin in enumerate(origins[1:]):
            xp = self.switch(origin, f"sel{code}", TAPS[code], "vgc")
            outs.append(xp.strips[1].center().x)

        # tap runs and the tap bus, vg_lo and vg_hi out to the ends
        avoid = [origin + VSS_X for origin in origins]
        xs = self.tap_vias(found, avoid)
        spans = []
        for net in ["vg_lo"] + TAPS:
            points = xs[net] + [self.tap_line[net]]
            low, high = min(points) - TAP_WIDTH / 2, max(points) + TAP_WIDTH / 2
            if net == "vg_lo":
                low = 0.0
            if net == "vg_hi":
                high = self.east
            for other_low, other_high in spans:
                assert high + 0.3 < other_low or low > other_high + 0.3, net
            spans.append((low, high))
            c.box("met2", low, self.tap_bus - TAP_WIDTH / 2, high, self.tap_bus + TAP_WIDTH / 2)
        PINS["vg_lo"] = ("met2", (0.0, self.tap_bus - TAP_WIDTH / 2, 1.0, self.tap_bus + TAP_WIDTH / 2))
        PINS["vg_hi"] = ("met2", (self.east - 1.0, self.tap_bus - TAP_WIDTH / 2,
                                  self.east, self.tap_bus + TAP_WIDTH / 2))

        # vgc bus, and its riser midway between taps 4 and 5
        bus_y = self.p_top + BUS
        c.box("met2", outs[0] - 0.2, bus_y - BUS_WIDTH / 2, outs[-1] + 0.2, bus_y + BUS_WIDTH / 2)
        vgc_x = (origins[5] + origins[6]) / 2
        c.via("via2", vgc_x, bus_y)
        c.box("met3", vgc_x - RISER / 2, bus_y - 0.2, vgc_x + RISER / 2, self.north)
        PINS["vgc"] = ("met3", (vgc_x - RISER / 2, self.north - 1.0, vgc_x + RISER / 2, self.north))

        # supply rails along the south edge
        for net, (y1, y2) in (("vss", VSS_RAIL), ("vdd", VDD_RAIL)):
            c.box("met2", 0.0, y1, self.east, y2)
            PINS[net] = ("met2", (0.0, y1, self.east, y2))

        for net in PORTS:
            metal, (x1, y1, x2, y2) = PINS[net]
            c.label(metal, net, (x1 + x2) / 2, (y1 + y2) / 2)
        return self.cell


def draw(layout, device_folder):
    return TapString(layout, device_folder).draw()


def main():
    kit.build(draw, "tapstring")
    for net in PORTS:
        metal, box = PINS[net]
        print(f"  {net:6s} {metal} " + " ".join(f"{value:8.2f}" for value in box))


if __name__ == "__main__":
    main()
