# -----------------------------------------------------------------------------
# vga_quad.py    cross-coupled triode quad with R and Cf, drawn
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from vga_triode_pair import draw_dummy_ends, tap_bar, tap_ring  # noqa: E402

CELL = "vga_quad"

# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_5p73"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Fingers carry no guard ring and one gate contact, so that the isolated
# p-well's ring and its middle tap bar serve all forty.
DEVICES = {
    "quad_nfet": (NFET, {"w": 6.25, "l": 5, "guard": 0, "botc": 0}),
    "quad_r":    (RES,  {"l": 33, "nx": 8}),
    "quad_cf":   (MIM,  {"w": 12, "l": 12}),
}

# -----------------------------------------------------------------------------
# Geometry of the generated devices, um
# -----------------------------------------------------------------------------

STRIP          = 2.645     # source and drain met1 centres from the gate centre
STRIP_EDGE     = 2.53      # inner edge of those strips
DIFF_END       = 3.28      # strip end towards the source and drain channel
GATE_PAD       = (3.13, 3.36)
FINGER_HALF    = 2.76      # half width over the strips

UNIT_PITCH     = 6.21
UNIT_PAD       = 17.4975   # pad centres from the array's centre line
UNIT_HALF_X    = 25.375    # array edges, implant included
UNIT_HALF_Y    = 19.355
UNIT_EDGE      = 2.855     # li ring beyond half the body length
R_LENGTH       = 33

CAP_HALF       = 6.93      # met3 bottom plate
CAP_TOP_EDGE   = 6.535     # top plate met4 edge, west when drawn

# -----------------------------------------------------------------------------
# Floorplan, um, about the centre of the quad
# -----------------------------------------------------------------------------

PITCH          = 7.0       # finger columns
ROW_SHIFT      = 1.75      # rows 1 and 4 west, rows 2 and 3 east
ROW_Y          = (16.92, 5.36, -5.36, -16.92)
MIRRORED       = (False, True, False, True)
STUB           = 0.32      # met1 stubs to the met2 tracks
GATE_STUB      = 0.4       # met1, gate pads to their tracks
TRACK          = 0.5       # met2 tracks in the array
RUN            = 0.6       # met3 verticals and port runs
TRUNK          = 0.8       # met4 to the Cf top plates

# Ma is A and so on. Neighbours share a source or drain net, and every
# device has two fingers in every row, so all four centroids fall on (0, 0)
# although rows 1 and 4 stand half a column west of rows 2 and 3.
ROWS = ("ABDCCDBA", "BACDDCAB", "BACDDCAB", "ABDCCDBA")
assert ROWS[1] == ROWS[2]
TERMINALS = {
    "A": ("inp", "g1", "xa"),
    "B": ("inp", "g2", "xb"),
    "C": ("inn", "g2", "xa"),
    "D": ("inn", "g1", "xb"),
}

# Track order in the channel between rows 1 and 2, top to bottom. Rows 3 and
# 4 mirror rows 2 and 1, and their channel mirrors this one, so xa and xb
# take equal stub lengths in both.
CHANNEL_NETS   = ("inp", "xa", "xb", "inn")
CHANNEL_TOP    = ROW_Y[0] - DIFF_END - 1.0
GATE_TRACKS    = {"g1": (21.08, 1.2, -21.08), "g2": (22.08, -1.2, -22.08)}

VERTICAL = {
    "g1":  -21.0,
    "xa":  -14.0,
    "inp": -7.0,
    "inn": 7.0,
    "xb":  14.0,
    "g2":  21.0,
}

BODY_RING      = (37.5, 23.6)
DEEP_NWELL     = (39.5, 25.6)
NTAP           = (30.0, DEEP_NWELL[1] - 0.315)
BODY_X         = -28.0
VDD_X          = 28.0

R_Y            = -(DEEP_NWELL[1] + 0.4 + 2.5 + UNIT_HALF_Y)
CAP_X          = UNIT_HALF_X + 2.0 + CAP_HALF
CAP_Y          = R_Y - 8.0
# met2 tracks under the R array: series links, then the outputs to Cf
LINK_Y         = {"nra1": R_Y - 20.2, "nrb1": R_Y - 21.0, "outp": R_Y - 21.8, "outn": R_Y - 22.6}

RING_X         = 43.5
RING_TOP       = DEEP_NWELL[1] + 0.4 + 2.0
RING_BOTTOM    = R_Y - 24.0
EDGE           = 0.375
WEST, EAST     = -RING_X - EDGE, RING_X + EDGE
SOUTH, NORTH   = RING_BOTTOM - EDGE, RING_TOP + EDGE

# R units west to east, as (top, bottom) pads, with a dummy at each end.
# Three units a side cannot share one centroid. The order ABBAAB (A for xra,
# B for xrb) leaves them a third of a pitch apart, the least possible, and
# mirrored with A and B swapped it is itself, so xb's routes mirror xa's.
R_PADS = [
    ("vss", "vss"),
    ("xa", "nra1"),       # xra1
    ("nrb2", "outp"),     # xrb3
    ("nrb2", "nrb1"),     # xrb2
    ("nra2", "nra1"),     # xra2
    ("nra2", "outn"),     # xra3
    ("xb", "nrb1"),       # xrb1
    ("vss", "vss"),
]


def column_x(row, column):
    """Finger centre of column 0 to 9 of a row, dummies at 0 and 9."""
    return (column - 4.5) * PITCH + (ROW_SHIFT if row in (1, 2) else -ROW_SHIFT)


def unit_x(index):
    return (index - 3.5) * UNIT_PITCH


def channel_y(row, net):
    """Track of a source or drain net in the channel that a row faces."""
    y = CHANNEL_TOP - CHANNEL_NETS.index(net)
    return y if row < 2 else -y


# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------


def _ports():
    half = RUN / 2
    ports = {}
    for name in ("g1", "inp", "inn", "g2"):
        x = VERTICAL[name]
        ports[name] = ("met3", (x - half, NORTH - 1.0, x + half, NORTH))
    for name, x in (("body", BODY_X), ("vdd", VDD_X), ("vss", 0.0)):
        ports[name] = ("met2", (x - half, NORTH - 1.0, x + half, NORTH))
    for name, x in (("xa", VERTICAL["xa"]), ("outp", unit_x(2)),
                    ("outn", unit_x(5)), ("xb", VERTICAL["xb"])):
        ports[name] = ("met3", (x - half, SOUTH, x + half, SOUTH + 1.0))
    return ports


PORTS = _ports()

# the cell's origin is its lower left corner
PINS = {name: (metal, (round(x1 - WEST, 3), round(y1 - SOUTH, 3),
                       round(x2 - WEST, 3), round(y2 - SOUTH, 3)))
        for name, (metal, (x1, y1, x2, y2)) in PORTS.items()}

# -----------------------------------------------------------------------------
# Quad
# -----------------------------------------------------------------------------


def strip_nets(pattern):
    """(west, east) source and drain nets of every finger, shared with its neighbours."""
    first, second = TERMINALS[pattern[0]][0::2], TERMINALS[pattern[1]][0::2]
    shared = set(first) & set(second)
    west = (set(first) - shared).pop()
    nets = []
    for kind in pattern:
        pair = TERMINALS[kind][0::2]
        assert west in pair, pattern
        east = pair[1] if west == pair[0] else pair[0]
        nets.append((west, east))
        west = east
    return nets


def draw_row(canvas, nfet, row):
    c = canvas
    y, mirrored = ROW_Y[row], MIRRORED[row]
    sign = -1 if mirrored else 1
    end = y - sign * DIFF_END
    nets = strip_nets(ROWS[row])
    body_x = BODY_RING[0]

    for column in range(10):
        x = column_x(row, column)
        c.cell.insert(db.DCellInstArray(nfet.cell_index(), db.DCplxTrans(1, 0, mirrored, x, y)))
        if column in (0, 9):
            outer = -body_x if column == 0 else body_x
            inner = x + (FINGER_HALF if column == 0 else -FINGER_HALF)
            c.box("met1", outer, end, inner, y + sign * GATE_PAD[1])
            continue

        # gate to its track, one stub for rows 2 and 3, which share every column's gate net
        gate = TERMINALS[ROWS[row][column - 1]][1]
        pad = y + sign * GATE_PAD[0]
        if row == 1:
            c.box("met1", x - GATE_STUB / 2, ROW_Y[2] + GATE_PAD[0], x + GATE_STUB / 2, pad)
            c.via("via1", x, GATE_TRACKS[gate][1])
        elif row in (0, 3):
            track = GATE_TRACKS[gate][0 if row == 0 else 2]
            c.box("met1", x - GATE_STUB / 2, pad, x + GATE_STUB / 2, track + sign * 0.16)
            c.via("via1", x, track)

    # sources and drains, joined across each gap to a stub at its middle
    stubs = [(column_x(row, 1) - STRIP, nets[0][0])]
    for column in range(1, 8):
        x = column_x(row, column)
        c.box("met1", x + STRIP_EDGE, end - sign * 0.4, x + PITCH - STRIP_EDGE, end + sign * 0.05)
        stubs.append((x + PITCH / 2, nets[column - 1][1]))
    stubs.append((column_x(row, 8) + STRIP, nets[7][1]))
    for x, net in stubs:
        track = channel_y(row, net)
        c.box("met1", x - STUB / 2, end + sign * 0.05, x + STUB / 2, track + sign * 0.16)
        c.via("via1", x, track)


def draw_quad(canvas, nfet):
    c = canvas
    for row in range(4):
        draw_row(c, nfet, row)

    # tracks, all of one length
    span = column_x(1, 8) + STRIP + 0.5
    for net in CHANNEL_NETS:
        for row in (0, 3):
            y = channel_y(row, net)
            c.box("met2", -span, y - TRACK / 2, span, y + TRACK / 2)
    for tracks in GATE_TRACKS.values():
        for y in tracks:
            c.box("met2", -span, y - TRACK / 2, span, y + TRACK / 2)

    # verticals, each pair of equal length
    for net in CHANNEL_NETS:
        x = VERTICAL[net]
        for row in (0, 3):
            c.via("via2", x, channel_y(row, net))
    for net in GATE_TRACKS:
        for y in GATE_TRACKS[net]:
            c.via("via2", VERTICAL[net], y)
    for net in ("xa", "xb"):
        x = VERTICAL[net]
        c.box("met3", x - RUN / 2, SOUTH, x + RUN / 2, channel_y(0, "xa") + 0.3)
    for net in ("inp", "inn"):
        x = VERTICAL[net]
        c.box("met3", x - RUN / 2, channel_y(3, "inp") - 0.3, x + RUN / 2, NORTH)
    for net in ("g1", "g2"):
        x = VERTICAL[net]
        c.box("met3", x - RUN / 2, GATE_TRACKS["g2"][2] - 0.3, x + RUN / 2, NORTH)

    # body ring, and a tap bar that keeps rows 2 and 3 within latch-up reach
    body_x, body_y = BODY_RING
    tap_ring(c, -body_x, -body_y, body_x, body_y, "psdm")
    tap_bar(c, -body_x, 0.0, body_x, 0.0, "psdm", metal=False)

    # deep n-well and its nwell ring with the vdd strip
    dx, dy = DEEP_NWELL
    c.box("dnwell", -dx, -dy, dx, dy)
    inner_x, inner_y, outer_x, outer_y = dx - 1.03, dy - 1.03, dx + 0.4, dy + 0.4
    for x1, y1, x2, y2 in ((-outer_x, inner_y, outer_x, outer_y),
                           (-outer_x, -outer_y, outer_x, -inner_y),
                           (-outer_x, -outer_y, -inner_x, outer_y),
                           (inner_x, -outer_y, outer_x, outer_y)):
        c.box("nwell", x1, y1, x2, y2)
    tap_bar(c, -NTAP[0], NTAP[1], NTAP[0], NTAP[1], "nsdm")

    # body and vdd to the north edge
    for x, y in ((BODY_X, body_y), (VDD_X, NTAP[1])):
        c.via("via1", x, y)
        c.box("met2", x - RUN / 2, y - 0.16, x + RUN / 2, NORTH)


# -----------------------------------------------------------------------------
# R and Cf
# -----------------------------------------------------------------------------


def draw_resistors(canvas, resistor):
    c = canvas
    c.place(resistor, 0, R_Y)
    top, bottom = kit.grid(R_Y + UNIT_PAD), kit.grid(R_Y - UNIT_PAD)
    for index, (upper, lower) in enumerate(R_PADS):
        x = unit_x(index)
        if upper == "vss":
            draw_dummy_ends(c, x, R_LENGTH, R_LENGTH / 2 + UNIT_EDGE, R_Y)
            continue

        # series links over the top pads
        if index + 1 < len(R_PADS) and R_PADS[index + 1][0] == upper:
            c.box("met1", x, top - 1.0, x + UNIT_PITCH, top + 1.0)

        # bottom pads down to their tracks
        y = LINK_Y[lower]
        c.box("met1", x - STUB / 2, y - 0.16, x + STUB / 2, bottom)
        c.via("via1", x, y)
        if lower in ("outp", "outn"):
            c.via("via2", x, y)

    for net in ("nra1", "nrb1"):
        xs = [unit_x(index) for index, pads in enumerate(R_PADS) if pads[1] == net]
        y = LINK_Y[net]
        c.box("met2", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)

    # xa and xb onto the outer units' top pads
    for net in ("xa", "xb"):
        c.stack("met1", "met3", VERTICAL[net], top)

    # outputs to the south edge
    for net, index in (("outp", 2), ("outn", 5)):
        x = unit_x(index)
        c.box("met3", x - RUN / 2, SOUTH, x + RUN / 2, LINK_Y[net] + 0.2)


def draw_feedback(canvas, cap):
    """xcfa west, mirrored, and xcfb east, so that both top plates face the R array."""
    c = canvas
    for sign, top, bottom in ((-1, "xa", "outn"), (1, "xb", "outp")):
        x = sign * CAP_X
        c.place(cap, x, CAP_Y, mirror=sign < 0)

        # top plate to the xa or xb vertical on met4
        vertical = VERTICAL[top]
        plate_edge = x - sign * CAP_TOP_EDGE
        c.box("met4", plate_edge + sign * 1.5, CAP_Y - TRUNK / 2, vertical - sign * 0.3, CAP_Y + TRUNK / 2)
        c.via("via3", vertical, CAP_Y)

        # bottom plate to the other side's output track, which runs under the R array
        y = LINK_Y[bottom]
        c.box("met3", x - TRUNK / 2, y - 0.3, x + TRUNK / 2, CAP_Y)
        c.via("via2", x, y)
        output_x = unit_x(5 if bottom == "outn" else 2)
        c.box("met2", min(x, output_x) - 0.3, y - 0.2, max(x, output_x) + 0.3, y + 0.2)


def check_devices(canvas, devices):
    """Stop where a generator draws other geometry than the routing assumes."""
    metal = canvas.shapes_of(devices["quad_nfet"], "met1")
    centres = sorted(round(box.center().x, 3) for box in metal)
    assert centres == [-STRIP, 0.0, STRIP], centres
    assert abs(min(box.bottom for box in metal) + DIFF_END) < 0.003
    assert abs(max(box.top for box in metal) - GATE_PAD[1]) < 0.003
    pads = canvas.shapes_of(devices["quad_r"], "met1")
    assert len(pads) == 16
    assert abs(pads[0].center().x - unit_x(0)) < 0.003
    assert abs(pads[0].center().y + UNIT_PAD) < 0.003
    box = devices["quad_r"].dbbox()
    assert abs(box.right - UNIT_HALF_X) < 0.003 and abs(box.top - UNIT_HALF_Y) < 0.003
    plate = canvas.shapes_of(devices["quad_cf"], "met3")[0]
    assert abs(plate.width() / 2 - CAP_HALF) < 0.003
    top_plate = canvas.shapes_of(devices["quad_cf"], "met4")[0]
    assert abs(top_plate.left + CAP_TOP_EDGE) < 0.003


def draw(layout, device_folder):
    """Build vga_quad in layout from kit devices written to device_folder."""
    paths = kit.generate(DEVICES, device_folder)
    devices = {name: kit.load(layout, path) for name, path in paths.items()}
    cell = layout.create_cell(CELL)
    canvas = kit.Canvas(layout, cell)
    check_devices(canvas, devices)

    draw_quad(canvas, devices["quad_nfet"])
    draw_resistors(canvas, devices["quad_r"])
    draw_feedback(canvas, devices["quad_cf"])

    # substrate ring and vss
    tap_ring(canvas, -RING_X, RING_BOTTOM, RING_X, RING_TOP, "psdm")
    canvas.via("via1", 0.0, RING_TOP)
    canvas.box("met2", *PORTS["vss"][1])

    for name, (metal, (x1, y1, x2, y2)) in PORTS.items():
        canvas.label(metal, name, (x1 + x2) / 2, (y1 + y2) / 2)

    cell.transform(db.DTrans(db.DVector(-WEST, -SOUTH)))
    return cell


def main():
    kit.build(draw, "quad")


if __name__ == "__main__":
    main()
