# -----------------------------------------------------------------------------
# rows.py    device groups in tap rings, with bars and risers
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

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


def band_sides(kind):
    return ("top", "bottom") if kind == "r" else ("top", "top", "bottom")


# -----------------------------------------------------------------------------
# Unit patterns
# -----------------------------------------------------------------------------

TAP = ("tap", ())


def flipped(unit):
    """A MOSFET unit with source and drain swapped, for the east half of a mirrored group."""
    device, (source, drain, gate) = unit
    return device, (drain, source, gate)


def mirrored(pattern, units, dummy):
    """Units of a pattern string, flipped east of its centre, with a dummy at each end.

    Each letter names a unit in units, and a space is a tap column.
    """
    half = len(pattern) // 2
    order = []
    for index, letter in enumerate(pattern):
        if letter == " ":
            order.append(TAP)
        else:
            order.append(units[letter] if index < half else flipped(units[letter]))
    return [dummy] + order + [dummy]


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------
# A group is one tap ring around a row of devices, given as (name, kind, ring
# net, devices). MOSFET nets are (source, drain, gate) and resistor nets (top,
# bottom). Inside a group every net has one met2 bar, S/D and resistor tops
# above the devices and gates and resistor bottoms below. Nets that leave a
# group take a met3 riser to their own met2 track in the channel between the
# bottom row, on the vss rail, and the top row, under the vdd rail.

class Rows:
    # parallel risers of a net, one where absent
    heavy = {}
    # whether a bar on the ring's own net also takes a riser
    rail_risers = True

    def __init__(self, layout, name, devices, device_folder):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = kit.Canvas(layout, self.cell)
        paths = kit.generate(devices, device_folder)
        self.devices = {device: kit.load(layout, path) for device, path in paths.items()}
        self.risers = {}
        self.bars = {}
        self.used_columns = set()
        self.channel_nets = set()

    def terminals(self, cell, kind):
        """Metal 1 of one device in its own um: S/D strips and gate pads, or the two resistor heads."""
        metal = self.canvas.shapes_of(cell, "met1")
        if kind == "r":
            heads = sorted(metal, key=lambda box: box.bottom)
            return {"top": heads[-1], "bottom": heads[0]}
        strips = [box for box in metal if box.height() > 0.5]
        bottom = min(box.bottom for box in strips)
        gates = [box for box in metal if box.top < bottom]
        return {"strips": sorted(strips, key=lambda box: box.left), "gates": gates}

    def gate_stub(self, terms, box, dx, dy, y):
        """Gate pads joined, and a stub from them down to the bar at y; returns its x."""
        c = self.canvas
        pads = terms["gates"]
        pad_top = dy + max(pad.top for pad in pads)
        c.box("met1", dx + min(pad.left for pad in pads), dy + min(pad.bottom for pad in pads),
              dx + max(pad.right for pad in pads), pad_top)
        cx = dx + box.center().x
        c.box("met1", cx - 0.16, y - 0.16, cx + 0.16, pad_top)
        return cx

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

    def width(self, kind, units):
        """Width of the ring that group() draws around units."""
        gap = 0.9 if kind == "r" else 0.4
        widths = [1.3 if device == "tap" else self.devices[device].dbbox().width() for device, _ in units]
        return 2 * (RING + MARGIN) + sum(widths) + (len(widths) - 1) * gap

    def group(self, kind, rail, units, x0, y0, order=None):
        """One group with its ring's lower left corner at (x0, y0); returns the ring box.

        A unit named "tap" is a tap column across the ring between devices.
        order, where given, lists nets in the order of their bars from the
        devices outwards, so that a mirrored group keeps its bar heights.
        """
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
            placed.append((cell, self.terminals(cell, kind), box, nets, x - box.left))
            x += box.width() + gap
        east = x - gap

        # bar heights, devices centred on y = 0
        top_nets, bottom_nets = [], []
        for _, _, _, nets, _ in placed:
            for net, side in zip(nets, band_sides(kind)):
                (top_nets if side == "top" else bottom_nets).append(net)
        top_nets = list(dict.fromkeys(top_nets))
        bottom_nets = list(dict.fromkeys(bottom_nets))
        if order:
            top_nets.sort(key=order.index)
            bottom_nets.sort(key=order.index)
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
            y = bar["bottom", gate]
            cx = self.gate_stub(terms, box, dx, dy, y)
            c.via("via1", cx, y)
            spans.setdefault(("bottom", gate), []).append(cx)

        # ring and tap columns
        ring = db.DBox(x0, y0, east + MARGIN + RING, dy + ring_top)
        self.ring(kind, ring)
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
            if net in self.channel_nets and (net != rail or self.rail_risers):
                count = self.heavy.get(net, 1)
                for index in range(count):
                    centre = low + (index + 0.5) * (high - low) / count
                    rx = self.riser_x(ring.left + RING + 0.5, ring.right - RING - 0.5, centre)
                    self.risers.setdefault(net, []).append((rx, y))
                    low, high = min(low, rx), max(high, rx)
                    c.via("via2", rx, y)
            c.box("met2", low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)
            self.bars.setdefault(net, []).append((low, high, y))
        return ring

    # -------------------------------------------------------------------------
    # Rows and channel
    # -------------------------------------------------------------------------

    def places(self, rows):
        """{net: {(row, group, side)}} of every net off its ring's own net."""
        seen = {}
        for row, groups in rows:
            for name, kind, rail, units in groups:
                for _, nets in units:
                    for net, side in zip(nets, band_sides(kind)):
                        if net != rail:
                            seen.setdefault(net, set()).add((row, name, side))
        return seen

    def row(self, groups, x, y):
        """Groups side by side from x, rings' bottoms at y; returns the rings and the next x."""
        rings = []
        for _, kind, rail, units in groups:
            ring = self.group(kind, rail, units, x, y)
            rings.append(ring)
            x = ring.right + SPACE
        return rings, x

    def channel(self, bottom_rings, ports):
        """Track heights over the bottom row, ports lowest; returns them and the channel's edges."""
        bottom = max(ring.top for ring in bottom_rings) + 2 * PITCH
        tracks = sorted(self.channel_nets, key=lambda net: (ports.index(net) if net in ports else len(ports), net))
        track_y = {net: bottom + index * PITCH for index, net in enumerate(tracks)}
        return track_y, bottom, bottom + (len(tracks) + 1) * PITCH

    def nwell(self, rings):
        well = db.DBox(rings[0].left, min(ring.bottom for ring in rings),
                       rings[-1].right, max(ring.top for ring in rings)).enlarged(0.5, 0.5)
        self.canvas.box("nwell", well.left, well.bottom, well.right, well.top)

    def supplies(self, width, height, bottom_rings, top_rings, pins):
        """vss and vdd rails on met1 and met2, and a strap from each ring to its rail."""
        c = self.canvas
        for net, bottom in (("vss", 0), ("vdd", height - RAIL)):
            c.box("met1", 0, bottom, width, bottom + RAIL)
            c.box("met2", 0, bottom, width, bottom + RAIL)
            for x in range(1, int(width) - 1, 4):
                c.via("via1", x + 0.5, bottom + RAIL / 2, 1, 3, 0.5)
            c.label("met2", net, width / 2, bottom + RAIL / 2)
            pins[net] = ("met2", (0, bottom, width, bottom + RAIL))
        for ring in bottom_rings:
            c.box("met1", ring.left, RAIL - 0.1, ring.left + 2, ring.bottom + RING)
        for ring in top_rings:
            c.box("met1", ring.left, ring.top - RING, ring.left + 2, height - RAIL + 0.1)

    def tracks(self, track_y, ports, pins, extra=None):
        """Risers up to their tracks, and each track from its first to its last riser.

        A port's track runs on to the west edge, where it is labelled. extra
        gives more x positions that a track must reach.
        """
        c = self.canvas
        extra = extra or {}
        for net, points in self.risers.items():
            y = track_y[net]
            for rx, ry in points:
                c.box("met3", rx - WIRE / 2, min(ry, y) - 0.2, rx + WIRE / 2, max(ry, y) + 0.2)
                c.via("via2", rx, y)
        for net, y in track_y.items():
            xs = [rx for rx, _ in self.risers.get(net, [])] + extra.get(net, [])
            low = 0 if net in ports else min(xs) - WIRE / 2
            c.box("met2", low, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)
            if net in ports:
                c.label("met2", net, 1, y)
                pins[net] = ("met2", (0, y - WIRE / 2, 2, y + WIRE / 2))
