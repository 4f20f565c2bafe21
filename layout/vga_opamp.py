# -----------------------------------------------------------------------------
# vga_opamp.py    drawn folded-cascode op-amp cell
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

CELL = "vga_opamp"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_5p73"
RES_NARROW = "sky130_fd_pr__res_high_po_1p41"
CAP = "sky130_fd_pr__cap_mim_m3_1"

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
    "opamp_rz":      (RES, {"l": 15, "guard": 0}),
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
# Device terminals
# -----------------------------------------------------------------------------

def terminals(canvas, cell, kind):
    """Metal 1 of one device in its own um: S/D strips and gate pads, or the two resistor heads."""
    metal = canvas.shapes_of(cell, "met1")
    if kind == "r":
        heads = sorted(metal, key=lambda box: box.bottom)
        return {"top": heads[-1], "bottom": heads[0]}
    strips = [box for box in metal if box.height() > 0.5]
    bottom = min(box.bottom for box in strips)
    gates = [box for box in metal if box.top < bottom]
    return {"strips": sorted(strips, key=lambda box: box.left), "gates": gates}


def band_sides(kind):
    return ("top", "bottom") if kind == "r" else ("top", "top", "bottom")


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
# Inside a group every net has one met2 bar, S/D and resistor tops above the
# devices and gates and resistor bottoms below. Nets that leave a group take a
# met3 riser to their own met2 track in the channel between the two rows.

class Opamp:
    def __init__(self, layout, device_folder):
        self.layout = layout
        self.cell = layout.create_cell(CELL)
        self.canvas = kit.Canvas(layout, self.cell)
        paths = kit.generate(DEVICES, device_folder)
        self.devices = {name: kit.load(layout, path) for name, path in paths.items()}
        self.risers = {}
        self.used_columns = set()
        self.extra = {}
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

    def column(self, kind, x, y1, y2):
        """Tap stripe from one side of the ring to the other."""
        c = self.canvas
        c.box("tap", x, y1, x + RING, y2)
        c.box("nsdm" if kind == "p" else "psdm", x - 0.13, y1, x + RING + 0.13, y2)
        c.box("li1", x, y1, x + RING, y2)
        y = y1 + RING + 0.2
        while y < y2 - RING - 0.4:
            c.box("licon", x + 0.165, y, x + 0.335, y + 0.17)
            y += 0.5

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
        placed, columns = [], []
        x = x0 + RING + MARGIN
        for device, nets in units:
            if device == "tap":
                columns.append(x + 0.2)
                x += 1.3 + gap
                continue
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
            pads = terms["gates"]
            pad_top = dy + max(pad.top for pad in pads)
            c.box("met1", dx + min(pad.left for pad in pads), dy + min(pad.bottom for pad in pads),
                  dx + max(pad.right for pad in pads), pad_top)
            cx, y = dx + box.center().x, bar["bottom", gate]
            c.box("met1", cx - 0.16, y - 0.16, cx + 0.16, pad_top)
            c.via("via1", cx, y)
            spans.setdefault(("bottom", gate), []).append(cx)

        # ring and tap columns
        ring = db.DBox(x0, y0, east + MARGIN + RING, dy + ring_top)
        self.ring("p" if kind == "p" else "n", ring)
        for column in columns:
            self.column(kind, column, ring.bottom, ring.top)

        # bars, tied to the ring on both sides when they carry its net
        for key, xs in spans.items():
            net, y = key[1], bar[key]
            low, high = min(xs), max(xs)
            if net == rail:
                low, high = ring.left + RING / 2, ring.right - RING / 2
                c.via("via1", low, y)
                c.via("via1", high, y)
            if net in self.channel_nets:
                count = HEAVY.get(net, 1)
                for index in range(count):
                    centre = low + (index + 0.5) * (high - low) / count
                    rx = self.riser_x(ring.left + RING + 0.5, ring.right - RING - 0.5, centre)
                    self.risers.setdefault(net, []).append((rx, y))
                    low, high = min(low, rx), max(high, rx)
                    c.via("via2", rx, y)
            c.box("met2", low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)
        return ring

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
        c = self.canvas

        # nets on more than one group or band go through the channel
        seen = {}
        for row, groups in (("top", TOP_ROW), ("bottom", BOTTOM_ROW)):
            for name, kind, rail, units in groups:
                for _, nets in units:
                    for net, side in zip(nets, band_sides(kind)):
                        if net != rail:
                            seen.setdefault(net, set()).add((row, name, side))
        self.channel_nets = {net for net, places in seen.items() if len(places) > 1}
        self.channel_nets |= set(PORTS) | {"compn", "compp", "vdd"}

        # bottom row on the vss rail
        x = WEST
        bottom_rings = []
        for _, kind, rail, units in BOTTOM_ROW:
            ring = self.group(kind, rail, units, x, RAIL + SPACE)
            bottom_rings.append(ring)
            x = ring.right + SPACE
        east = x

        # channel, ports first so that inn and out are neighbours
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

        width = self.caps(east + 6, track_y, channel_bottom, channel_top) + SPACE
        height = max(ring.top for ring in top_rings) + SPACE + RAIL

        # supply rails and ring straps
        for bottom, net in ((0, "vss"), (height - RAIL, "vdd")):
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

        # risers and tracks
        for net, points in self.risers.items():
            y = track_y[net]
            for rx, ry in points:
                c.box("met3", rx - WIRE / 2, min(ry, y) - 0.2, rx + WIRE / 2, max(ry, y) + 0.2)
                c.via("via2", rx, y)
        for net, y in track_y.items():
            xs = [rx for rx, _ in self.risers.get(net, [])] + self.extra.get(net, [])
            low = 0 if net in PORTS else min(xs) - WIRE / 2
            c.box("met2", low, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)
            if net in PORTS:
                c.label("met2", net, 1, y)
                PINS[net] = ("met2", (0, y - WIRE / 2, 2, y + WIRE / 2))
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
