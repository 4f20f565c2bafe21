# -----------------------------------------------------------------------------
# vga_bias.py    constant-gm bias with start-up, drawn
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

CELL = "vga_bias"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# -----------------------------------------------------------------------------
# Grid, in um
# -----------------------------------------------------------------------------

PITCH  = 1.0    # bars, tracks and risers
WIRE   = 0.4    # met2 bars and tracks, met3 risers
GAP    = 0.8    # device edge to first bar
RING   = 0.5    # tap ring width
MARGIN = 1.2    # last bar to ring
SPACE  = 1.5    # ring to ring
RAIL   = 3.0    # supply rail height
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
# Device terminals
# -----------------------------------------------------------------------------

def terminals(canvas, cell, kind):
    """Metal 1 of one device in its own um: S/D strips and gate pad, or the two resistor heads."""
    metal = canvas.shapes_of(cell, "met1")
    if kind == "r":
        heads = sorted(metal, key=lambda box: box.bottom)
        return {"top": heads[-1], "bottom": heads[0]}
    gate = min(metal, key=lambda box: box.top)
    strips = [box for box in metal if box != gate]
    return {"strips": sorted(strips, key=lambda box: box.left), "gate": gate}


def band_sides(kind):
    return ("top", "bottom") if kind == "r" else ("top", "top", "bottom")


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
# Inside a group every net has one met2 bar, S/D and resistor tops above the
# devices and gates and resistor bottoms below. Nets that leave a group take a
# met3 riser to their own met2 track in the channel between the two rows.

class Bias:
    def __init__(self, layout, device_folder):
        self.layout = layout
        self.cell = layout.create_cell(CELL)
        self.canvas = kit.Canvas(layout, self.cell)
        paths = kit.generate(DEVICES, device_folder)
        self.devices = {name: kit.load(layout, path) for name, path in paths.items()}
        self.risers = {}
        self.used_columns = set()
        self.channel_nets = set()

    def ring(self, kind, box):
        """Tap ring with li1 and met1 over it, n-tap for pfets and p-tap otherwise."""
        c = self.canvas
        implant = "nsdm" if kind == "p" else "psdm"
        x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
        sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
        for sx1, sy1, sx2, sy2 in sides:
            c.box("tap", sx1, sy1, sx2, sy2)
            c.box(implant, sx1 - 0.13, sy1 - 0.13, sx2 + 0.13, sy2 + 0.13)
            c.box("li1", sx1, sy1, sx2, sy2)
            c.box("met1", sx1, sy1, sx2, sy2)
            horizontal = sx2 - sx1 > sy2 - sy1
            length = (sx2 - sx1) if horizontal else (sy2 - sy1)
            for index in range(int((length - 2 * RING - 0.4) // 0.5)):
                offset = RING + 0.2 + index * 0.5
                cx = sx1 + offset if horizontal else (sx1 + sx2) / 2
                cy = (sy1 + sy2) / 2 if horizontal else sy1 + offset
                c.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                c.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)

    def riser_x(self, low, high, centre):
        """Free riser column inside [low, high] nearest to centre, unique over the cell."""
        slots = sorted(range(int(low // PITCH) + 1, int(high // PITCH)),
                       key=lambda slot: abs(slot * PITCH + 0.5 - centre))
        for slot in slots:
            if slot not in self.used_columns:
                self.used_columns.add(slot)
                return slot * PITCH + 0.5
        raise RuntimeError("no free riser column")

    def group(self, kind, rail, units, x0, y0):
        """One group with its ring's lower left corner at (x0, y0); returns the ring box."""
        c = self.canvas

        # devices from west to east
        gap = 0.9 if kind == "r" else 0.4
        placed = []
        x = x0 + RING + MARGIN
        for device, nets in units:
            cell = self.devices[device]
            box = cell.dbbox()
            placed.append((cell, terminals(c, cell, kind), box, nets, x - box.left))
            x += box.width() + gap
        east = x - gap

        # bar heights, devices centred on y = 0
        top_nets, bottom_nets = [], []
        for _, _, _, nets, _ in placed:
            for net, side in zip(nets, band_sides(kind)):
                (top_nets if side == "top" else bottom_nets).append(net)
        top_nets = list(dict.fromkeys(top_nets))
        bottom_nets = list(dict.fromkeys(bottom_nets))
        device_top = max(box.top for _, _, box, _, _ in placed)
        device_bottom = min(box.bottom for _, _, box, _, _ in placed)
        bar = {("top", net): device_top + GAP + index * PITCH for index, net in enumerate(top_nets)}
        bar.update({("bottom", net): device_bottom - GAP - index * PITCH for index, net in enumerate(bottom_nets)})
        ring_top = device_top + GAP + (len(top_nets) - 1) * PITCH + WIRE / 2 + MARGIN + RING
        ring_bottom = device_bottom - GAP - (len(bottom_nets) - 1) * PITCH - WIRE / 2 - MARGIN - RING
        dy = y0 - ring_bottom
        bar = {key: dy + y for key, y in bar.items()}

        # devices and their stubs
        spans = {}
        for cell, terms, box, nets, dx in placed:
            c.place(cell, dx, dy)
            if kind == "r":
                for side, net in zip(("top", "bottom"), nets):
                    head = terms[side]
                    cx, y = dx + head.center().x, bar[side, net]
                    end = dy + (head.top if side == "top" else head.bottom)
                    c.box("met1", cx - 0.6, min(end, y) - 0.2, cx + 0.6, max(end, y) + 0.2)
                    c.via("via1", cx, y, 2, 1, 0.4)
                    spans.setdefault((side, net), []).append(cx)
                continue
            source, drain, gate = nets
            for index, strip in enumerate(terms["strips"]):
                net = source if index % 2 == 0 else drain
                cx, y = dx + strip.center().x, bar["top", net]
                c.box("met1", dx + strip.left, dy + strip.top - 0.1, dx + strip.right, y + 0.16)
                c.via("via1", cx, y)
                spans.setdefault(("top", net), []).append(cx)
            pad = terms["gate"]
            cx, y = dx + pad.center().x, bar["bottom", gate]
            c.box("met1", cx - 0.16, y - 0.16, cx + 0.16, dy + pad.top)
            c.via("via1", cx, y)
            spans.setdefault(("bottom", gate), []).append(cx)

        ring = db.DBox(x0, y0, east + MARGIN + RING, dy + ring_top)
        self.ring(kind, ring)

        # bars, tied to the ring on both sides when they carry its net
        for key, xs in spans.items():
            net, y = key[1], bar[key]
            low, high = min(xs), max(xs)
            if net == rail:
                low, high = ring.left + RING / 2, ring.right - RING / 2
                c.via("via1", low, y)
                c.via("via1", high, y)
            elif net in self.channel_nets:
                rx = self.riser_x(ring.left + RING + 0.5, ring.right - RING - 0.5, (low + high) / 2)
                self.risers.setdefault(net, []).append((rx, y))
                low, high = min(low, rx), max(high, rx)
                c.via("via2", rx, y)
            c.box("met2", low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)
        return ring

    def draw(self):
        c = self.canvas

        # nets on more than one group or band go through the channel, and so
        # does a supply that reaches the row of the other supply
        seen = {}
        rails = {"top": set(), "bottom": set()}
        for row, groups in (("top", TOP_ROW), ("bottom", BOTTOM_ROW + [RESISTOR])):
            for name, kind, rail, units in groups:
                rails[row].add(rail)
                for _, nets in units:
                    for net, side in zip(nets, band_sides(kind)):
                        if net != rail:
                            seen.setdefault(net, set()).add((row, name, side))
        self.channel_nets = {net for net, places in seen.items() if len(places) > 1 or net in SUPPLIES}
        self.channel_nets |= set(PORTS)

        # bottom row on the vss rail
        x = WEST
        bottom_rings = []
        for _, kind, rail, units in BOTTOM_ROW:
            ring = self.group(kind, rail, units, x, RAIL + SPACE)
            bottom_rings.append(ring)
            x = ring.right + SPACE
        east = x

        # channel, ports lowest
        channel_bottom = max(ring.top for ring in bottom_rings) + 2 * PITCH
        tracks = sorted(self.channel_nets, key=lambda net: (PORTS.index(net) if net in PORTS else len(PORTS), net))
        track_y = {net: channel_bottom + index * PITCH for index, net in enumerate(tracks)}
        channel_top = channel_bottom + (len(tracks) + 1) * PITCH

        # top row on the channel, all in one nwell
        x = WEST
        top_rings = []
        for _, kind, rail, units in TOP_ROW:
            ring = self.group(kind, rail, units, x, channel_top)
            top_rings.append(ring)
            x = ring.right + SPACE
        east = max(east, x)
        well = db.DBox(top_rings[0].left, min(ring.bottom for ring in top_rings),
                       top_rings[-1].right, max(ring.top for ring in top_rings)).enlarged(0.5, 0.5)
        c.box("nwell", well.left, well.bottom, well.right, well.top)

        # source resistor east of both rows
        _, kind, rail, units = RESISTOR
        resistor = self.group(kind, rail, units, east, RAIL + SPACE)
        bottom_rings.append(resistor)
        width = resistor.right + SPACE
        height = max(ring.top for ring in top_rings + [resistor]) + SPACE + RAIL

        # supply rails and ring straps
        for net, bottom in (("vss", 0), ("vdd", height - RAIL)):
            c.box("met1", 0, bottom, width, bottom + RAIL)
            c.box("met2", 0, bottom, width, bottom + RAIL)
            for x in range(1, int(width) - 1, 4):
                c.via("via1", x + 0.5, bottom + RAIL / 2, 1, 3, 0.5)
            c.label("met2", net, width / 2, bottom + RAIL / 2)
            PINS[net] = ("met2", (0, bottom, width, bottom + RAIL))
        for ring in bottom_rings:
            c.box("met1", ring.left, RAIL - 0.1, ring.left + 2, ring.bottom + RING)
        for ring in top_rings:
            c.box("met1", ring.left, ring.top - RING, ring.left + 2, height - RAIL + 0.1)

        # A supply in the channel is tied to its own rail by one riser west of
        # the groups, so that no rail bar inside a ring needs a riser.
        for net in SUPPLIES:
            if net in track_y:
                rail_y = RAIL / 2 if net == "vss" else height - RAIL / 2
                self.risers.setdefault(net, []).append((TIE, rail_y))
                c.via("via2", TIE, rail_y)

        # risers and tracks
        for net, points in self.risers.items():
            y = track_y[net]
            for rx, ry in points:
                c.box("met3", rx - WIRE / 2, min(ry, y) - 0.2, rx + WIRE / 2, max(ry, y) + 0.2)
                c.via("via2", rx, y)
        for net, y in track_y.items():
            xs = [rx for rx, _ in self.risers.get(net, [])]
            low = 0 if net in PORTS else min(xs) - WIRE / 2
            c.box("met2", low, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)
            if net in PORTS:
                c.label("met2", net, 1, y)
                PINS[net] = ("met2", (0, y - WIRE / 2, 2, y + WIRE / 2))
        return self.cell


def draw(layout, device_folder):
    return Bias(layout, device_folder).draw()


def main():
    kit.build(draw, "bias")
    for net, (metal, box) in PINS.items():
        print(f"  {net:4s} {metal} " + " ".join(f"{value:.2f}" for value in box))


if __name__ == "__main__":
    main()
