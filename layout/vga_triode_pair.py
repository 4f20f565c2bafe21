# -----------------------------------------------------------------------------
# vga_triode_pair.py    triode pair, its resistors and Cf, drawn
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

CELL = "vga_triode_pair"

# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_5p73"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# The finger is drawn without its own guard ring and with its gate contact on
# one side only, so the isolated p-well's ring serves all twelve fingers.
DEVICES = {
    "pair_nfet":  (NFET, {"w": 6.25, "l": 5, "guard": 0, "botc": 0}),
    "pair_r12":   (RES,  {"l": 62, "nx": 10}),
    "pair_rdiff": (RES,  {"l": 34, "nx": 14}),
    "pair_r4d":   (RES,  {"l": 2.31, "nx": 4}),
    "pair_cf":    (MIM,  {"w": 16, "l": 16}),
}

# -----------------------------------------------------------------------------
# Geometry of the generated devices, um
# -----------------------------------------------------------------------------

FINGER_STRIP   = 2.645     # source and drain met1 centres from the gate centre
FINGER_DIFF    = (-3.28, 2.97)
FINGER_GATE_Y  = 3.245     # gate contact met1 centre
FINGER_TOP     = 3.36      # top of the gate contact met1
FINGER_HALF    = 2.76      # half width over the source and drain met1

UNIT_PITCH     = 6.21      # res_high_po_5p73 units of one array
UNIT_PAD       = 0.9975    # pad centre beyond half the body length
UNIT_EDGE      = 2.855     # array edge beyond half the body length

CAP_HALF       = 8.93      # met3 bottom plate, half width
CAP_HALF_Y     = 8.2
CAP_TOP_EDGE   = 8.535     # top plate met4 edge, towards the trunk

# -----------------------------------------------------------------------------
# Floorplan, um, about the centre of the R1/R2 array
# -----------------------------------------------------------------------------

ROW_Y          = 5.2       # finger rows at +-ROW_Y in the pair's own frame
COLUMN_PITCH   = 7.0
ROW_SHIFT      = 0.4       # rows offset in x so that their met1 strips pass
TRACK          = 0.7       # met2 track width in the channel
PAD_TRACK      = 0.8       # met2 track width over resistor pads
TRUNK          = 0.8       # met3 trunk width
RUN            = 0.6       # width of every run to a port

SOURCE_TRACK   = 1.2       # s1 above, s2 below the drain track in the channel
GATE_NEAR      = 9.4
GATE_FAR       = 10.6
GATE_RISER     = 22.0
BODY_RING      = (23.5, 12.0)
DEEP_NWELL     = (25.5, 14.0)
NTAP_Y         = 13.685

R12_HALF_Y     = 31 + UNIT_EDGE
RDIFF_HALF_Y   = 17 + UNIT_EDGE
PAIR_Y         = R12_HALF_Y + 2.0 + DEEP_NWELL[1] + 0.4
RDIFF_Y        = -(R12_HALF_Y + 1.5 + RDIFF_HALF_Y)
OUT_TRUNK      = (1 - 6.5) * UNIT_PITCH      # o1 over R3a, o2 over R5a
CAP_X          = -OUT_TRUNK + TRUNK / 2 + 1.6 + CAP_HALF
CAP_Y          = 12.0
R4D_X          = -CAP_X
R4D_Y          = -18.0
R4D_LENGTH     = 2.31
OUT_PORT_Y     = -4.0

RING_X         = 56.3                        # vss ring centre lines
RING_TOP       = PAIR_Y + DEEP_NWELL[1] + 0.4 + 1.95
RING_BOTTOM    = RDIFF_Y - RDIFF_HALF_Y - 1.535
EDGE           = 0.375                       # ring centre to the cell edge
WEST, EAST     = -RING_X - EDGE, RING_X + EDGE
SOUTH, NORTH   = RING_BOTTOM - EDGE, RING_TOP + EDGE

# M1 is A, M2 is B, X a dummy
ROWS = ("XABBAX", "XBAABX")

# R1 is A, R2 is B
R12_ORDER = "XABBAABBAX"

# south array, west to east: pads (top, bottom) of every unit
RDIFF_PADS = [
    ("vss", "vss"),
    ("o1", "dn"), ("o1", "dn"),                      # R3a, R3b
    ("n4a", "dn"), ("n4a", "n4b"), ("n4c", "n4b"),   # R4a to R4c
    ("an", "in"), ("an", "ao"),                      # R7, R8
    ("vocm", "n6b"), ("n6a", "n6b"), ("n6a", "dp"),  # R6c to R6a
    ("o2", "dp"), ("o2", "dp"),                      # R5b, R5a
    ("vss", "vss"),
]


def unit_x(index, count):
    return (index - (count - 1) / 2) * UNIT_PITCH


def pad_y(length):
    return kit.grid(length / 2 + UNIT_PAD)


# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------


def _ports():
    """Every port as (metal, box) in the floorplan's frame."""
    half = RUN / 2
    north = {
        "g1":   ("met3", -GATE_RISER),
        "in":   ("met3", 0.0),
        "g2":   ("met3", GATE_RISER),
        "body": ("met2", -12.0),
        "vdd":  ("met2", 12.0),
        "vss":  ("met2", 30.0),
    }
    south = {
        "dn":   unit_x(2, 14),
        "out":  R4D_X - pad_y(R4D_LENGTH),
        "an":   0.0,
        "ao":   unit_x(7, 14),
        "vocm": unit_x(8, 14),
        "dp":   unit_x(11, 14),
    }
    ports = {}
    for name, (metal, x) in north.items():
        ports[name] = (metal, (x - half, NORTH - 1.0, x + half, NORTH))
    for name, x in south.items():
        ports[name] = ("met3", (x - half, SOUTH, x + half, SOUTH + 1.0))
    ports["s1"] = ("met3", (WEST, CAP_Y - 1.0, WEST + 1.0, CAP_Y + 1.0))
    ports["o1"] = ("met3", (WEST, OUT_PORT_Y - half, WEST + 1.0, OUT_PORT_Y + half))
    ports["s2"] = ("met3", (EAST - 1.0, CAP_Y - 1.0, EAST, CAP_Y + 1.0))
    ports["o2"] = ("met3", (EAST - 1.0, OUT_PORT_Y - half, EAST, OUT_PORT_Y + half))
    return ports


PORTS = _ports()

# the cell's origin is its lower left corner
PINS = {name: (metal, (round(x1 - WEST, 3), round(y1 - SOUTH, 3),
                       round(x2 - WEST, 3), round(y2 - SOUTH, 3)))
        for name, (metal, (x1, y1, x2, y2)) in PORTS.items()}

# -----------------------------------------------------------------------------
# Taps
# -----------------------------------------------------------------------------


def tap_bar(canvas, x1, y1, x2, y2, implant, metal=True):
    """A tap 0.5 um wide along one horizontal or vertical centre line."""
    horizontal = y1 == y2
    length = abs(x2 - x1) if horizontal else abs(y2 - y1)
    for layer, half in (("tap", 0.25), (implant, 0.375), ("li1", 0.165)):
        canvas.box(layer, x1 - half, y1 - half, x2 + half, y2 + half)
    if metal:
        canvas.box("met1", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    count = int((length - 1.2) / 0.5) + 1
    start = -(count - 1) * 0.5 / 2
    for index in range(count):
        offset = start + index * 0.5
        x = kit.grid((x1 + x2) / 2 + (offset if horizontal else 0))
        y = kit.grid((y1 + y2) / 2 + (0 if horizontal else offset))
        canvas.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if metal:
            canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def tap_ring(canvas, left, bottom, right, top, implant):
    tap_bar(canvas, left, bottom, right, bottom, implant)
    tap_bar(canvas, left, top, right, top, implant)
    tap_bar(canvas, left, bottom, left, top, implant)
    tap_bar(canvas, right, bottom, right, top, implant)


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------


def draw_pair(canvas, nfet):
    """M1 and M2 in an isolated p-well, centred on (0, PAIR_Y)."""
    c, y0 = canvas, PAIR_Y
    source_track = {"A": y0 + SOURCE_TRACK, "B": y0 - SOURCE_TRACK}
    gate_track = {
        0: {"A": y0 + GATE_NEAR, "B": y0 + GATE_FAR},
        1: {"A": y0 - GATE_FAR, "B": y0 - GATE_NEAR},
    }
    body_x, body_y = BODY_RING
    sources, drains = {"A": [], "B": []}, []

    for row, pattern in enumerate(ROWS):
        sign = 1 if row == 0 else -1
        y = y0 + sign * ROW_Y
        for column, kind in enumerate(pattern):
            x = (column - 2.5) * COLUMN_PITCH + sign * -ROW_SHIFT
            # the lower row is mirrored about x so both rows face the channel
            c.cell.insert(db.DCellInstArray(nfet.cell_index(),
                                            db.DCplxTrans(1, 0, row == 1, x, y)))
            gate_y = y + sign * FINGER_GATE_Y
            diff_end = y + sign * FINGER_DIFF[0]

            if kind == "X":
                outer = -body_x if column == 0 else body_x
                inner = x + (FINGER_HALF if column == 0 else -FINGER_HALF)
                c.box("met1", outer, y + sign * FINGER_DIFF[0], inner, y + sign * FINGER_TOP)
                continue

            # sources face the array's ends, so M2's routes mirror M1's
            outward = -1 if column < 3 else 1
            for strip, track in ((x + outward * FINGER_STRIP, source_track[kind]),
                                 (x - outward * FINGER_STRIP, y0)):
                c.box("met1", strip - 0.15, diff_end + sign * 0.3,
                      strip + 0.15, track - sign * 0.16)
                c.via("via1", strip, track)
            sources[kind].append(x + outward * FINGER_STRIP)
            drains.append(x - outward * FINGER_STRIP)

            # gate up to its track
            track = gate_track[row][kind]
            c.box("met1", x - 0.2, gate_y, x + 0.2, track + sign * 0.16)
            c.via("via1", x, track)

    # channel and gate tracks
    c.box("met2", -CAP_X - 0.3, source_track["A"] - TRACK / 2,
          max(sources["A"]) + 0.3, source_track["A"] + TRACK / 2)
    c.box("met2", min(sources["B"]) - 0.3, source_track["B"] - TRACK / 2,
          CAP_X + 0.3, source_track["B"] + TRACK / 2)
    c.box("met2", min(drains) - 0.3, y0 - TRACK / 2, max(drains) + 0.3, y0 + TRACK / 2)
    for row in gate_track.values():
        for track in row.values():
            c.box("met2", -GATE_RISER - 0.3, track - TRACK / 2,
                  GATE_RISER + 0.3, track + TRACK / 2)

    # gate risers to the north edge
    for x, kind in ((-GATE_RISER, "A"), (GATE_RISER, "B")):
        low = min(gate_track[0][kind], gate_track[1][kind])
        c.box("met3", x - RUN / 2, low - 0.3, x + RUN / 2, NORTH)
        for row in gate_track.values():
            c.via("via2", x, row[kind])

    # body ring, deep n-well and its nwell ring with the vdd strip
    tap_ring(c, -body_x, y0 - body_y, body_x, y0 + body_y, "psdm")
    dx, dy = DEEP_NWELL
    c.box("dnwell", -dx, y0 - dy, dx, y0 + dy)
    inner_x, inner_y, outer_x, outer_y = dx - 1.03, dy - 1.03, dx + 0.4, dy + 0.4
    for x1, y1, x2, y2 in ((-outer_x, inner_y, outer_x, outer_y),
                           (-outer_x, -outer_y, outer_x, -inner_y),
                           (-outer_x, -outer_y, -inner_x, outer_y),
                           (inner_x, -outer_y, outer_x, outer_y)):
        c.box("nwell", x1, y0 + y1, x2, y0 + y2)
    tap_bar(c, -20.0, y0 + NTAP_Y, 20.0, y0 + NTAP_Y, "nsdm")

    # body and vdd up to the north edge
    for name, y in (("body", y0 + body_y), ("vdd", y0 + NTAP_Y)):
        x = PORTS[name][1][0] + RUN / 2
        c.via("via1", x, y)
        c.box("met2", x - RUN / 2, y - 0.16, x + RUN / 2, NORTH)


def draw_dummy_ends(canvas, x, length, half_y, y):
    """Both pads of a dummy unit onto the array's li ring (vss)."""
    for sign in (1, -1):
        inner = y + sign * (length / 2 + 1.9)
        outer = y + sign * (half_y - 0.15)
        canvas.box("li1", x - 1.0, inner, x + 1.0, outer)


def draw_resistors(canvas, r12, rdiff, r4d):
    c = canvas

    # R1 and R2, s above and o below
    c.place(r12, 0, 0)
    top, bottom = pad_y(62), -pad_y(62)
    track = {"s1": top + 0.55, "s2": top - 0.55, "o1": bottom - 0.55, "o2": bottom + 0.55}
    for index, kind in enumerate(R12_ORDER):
        x = unit_x(index, 10)
        if kind == "X":
            draw_dummy_ends(c, x, 62, R12_HALF_Y, 0)
            continue
        side = "1" if kind == "A" else "2"
        c.via("via1", x, track["s" + side])
        c.via("via1", x, track["o" + side])
    for name, x1, x2 in (("s1", -CAP_X, unit_x(8, 10)), ("s2", unit_x(1, 10), CAP_X),
                         ("o1", OUT_TRUNK, unit_x(8, 10)), ("o2", unit_x(1, 10), -OUT_TRUNK)):
        c.box("met2", x1 - 0.4, track[name] - PAD_TRACK / 2, x2 + 0.4, track[name] + PAD_TRACK / 2)

    # difference and A4 resistors
    c.place(rdiff, 0, RDIFF_Y)
    top, bottom = RDIFF_Y + pad_y(34), RDIFF_Y - pad_y(34)
    for index, (upper, lower) in enumerate(RDIFF_PADS):
        x = unit_x(index, 14)
        if upper == "vss":
            draw_dummy_ends(c, x, 34, RDIFF_HALF_Y, RDIFF_Y)
            continue
        for y, net in ((top, upper), (bottom, lower)):
            if index + 1 < len(RDIFF_PADS) and RDIFF_PADS[index + 1][y == bottom] == net:
                c.box("met1", x, y - 1.0, x + UNIT_PITCH, y + 1.0)
    for index, y in ((2, bottom), (11, bottom), (7, bottom), (8, top)):
        x = unit_x(index, 14)
        c.stack("met1", "met3", x, y)
        c.box("met3", x - RUN / 2, SOUTH, x + RUN / 2, y + 0.2)
    c.stack("met1", "met3", 0.0, top)
    c.box("met3", -RUN / 2, SOUTH, RUN / 2, top + 0.2)

    # xr4d turned a quarter to fit beside R1/R2, out to the west and n4c east
    c.place(r4d, R4D_X, R4D_Y, rotation=90)
    reach = pad_y(R4D_LENGTH)
    half = R4D_LENGTH / 2 + UNIT_EDGE
    for index in (0, 3):
        y = R4D_Y + unit_x(index, 4)
        for sign in (1, -1):
            c.box("li1", R4D_X + sign * (R4D_LENGTH / 2 + 1.9), y - 1.0,
                  R4D_X + sign * (half - 0.15), y + 1.0)
    low, high = R4D_Y + unit_x(1, 4), R4D_Y + unit_x(2, 4)
    out_x, n4c_x = R4D_X - reach, R4D_X + reach
    for x in (out_x, n4c_x):
        c.box("met1", x - 1.0, low, x + 1.0, high)
        c.stack("met1", "met3", x, low)
    c.box("met3", out_x - RUN / 2, SOUTH, out_x + RUN / 2, low + 0.2)

    # n4c from R4c's top pad along the lower half of the pad row
    n4c_y = top - 0.6
    c.via("via1", unit_x(5, 14), n4c_y)
    c.box("met2", n4c_x - 0.2, n4c_y - 0.2, unit_x(5, 14) + 0.2, n4c_y + 0.2)
    c.via("via2", n4c_x, n4c_y)
    c.box("met3", n4c_x - RUN / 2, n4c_y - 0.2, n4c_x + RUN / 2, low + 0.2)

    return top


def draw_feedback(canvas, cf, rdiff_top):
    """Cf1 west and Cf2 east, with the s and o trunks of each side."""
    c = canvas
    for sign in (-1, 1):
        x = sign * CAP_X
        # Cf1 is mirrored so both top plates face the R1/R2 array
        c.place(cf, x, CAP_Y, mirror=sign < 0)

        # s: channel track, R array track and bottom plate on one trunk
        channel = PAIR_Y + SOURCE_TRACK * -sign
        for y in (channel, pad_y(62) + 0.55 * -sign):
            c.via("via2", x, y)
        c.box("met3", x - TRUNK / 2, CAP_Y + CAP_HALF_Y - 0.5, x + TRUNK / 2, channel + 0.3)
        c.box("met3", min(x, sign * (RING_X + EDGE)), CAP_Y - 1.0,
              max(x, sign * (RING_X + EDGE)), CAP_Y + 1.0)

        # o: top plate, R array track and the R3 or R5 pads on one trunk
        trunk = sign * -OUT_TRUNK
        plate_edge = x - sign * CAP_TOP_EDGE
        c.box("met4", plate_edge + sign * 1.5, CAP_Y - 0.6, trunk - sign * 0.3, CAP_Y + 0.6)
        c.via("via3", trunk, CAP_Y)
        o_track = -pad_y(62) + 0.55 * sign
        c.via("via2", trunk, o_track)
        pads = rdiff_top + 0.6
        c.stack("met1", "met3", trunk, pads)
        c.box("met3", trunk - TRUNK / 2, pads - 0.3, trunk + TRUNK / 2, CAP_Y + 0.3)
        c.box("met3", min(trunk, sign * (RING_X + EDGE)), OUT_PORT_Y - RUN / 2,
              max(trunk, sign * (RING_X + EDGE)), OUT_PORT_Y + RUN / 2)


def check_devices(canvas, devices):
    """Stop where a generator draws other geometry than the routing assumes."""
    strips = canvas.shapes_of(devices["pair_nfet"], "met1")
    centres = sorted(round(box.center().x, 3) for box in strips)
    assert centres == [-FINGER_STRIP, 0.0, FINGER_STRIP], centres
    assert abs(max(box.top for box in strips) - FINGER_TOP) < 0.003
    for name, length, count in (("pair_r12", 62, 10), ("pair_rdiff", 34, 14),
                                ("pair_r4d", R4D_LENGTH, 4)):
        pads = canvas.shapes_of(devices[name], "met1")
        first = pads[0].center()
        assert len(pads) == 2 * count, name
        assert abs(first.x - unit_x(0, count)) < 0.003, name
        assert abs(first.y + pad_y(length)) < 0.006, name
    plate = canvas.shapes_of(devices["pair_cf"], "met3")[0]
    assert abs(plate.width() / 2 - CAP_HALF) < 0.003


def draw(layout, device_folder):
    """Build vga_triode_pair in layout from kit devices written to device_folder."""
    paths = kit.generate(DEVICES, device_folder)
    devices = {name: kit.load(layout, path) for name, path in paths.items()}
    cell = layout.create_cell(CELL)
    canvas = kit.Canvas(layout, cell)
    check_devices(canvas, devices)

    draw_pair(canvas, devices["pair_nfet"])
    rdiff_top = draw_resistors(canvas, devices["pair_r12"], devices["pair_rdiff"],
                               devices["pair_r4d"])
    draw_feedback(canvas, devices["pair_cf"], rdiff_top)

    # in, from the north edge through the middle of the drain track to R7
    jog, r7, pad = -(R12_HALF_Y + 0.75), unit_x(6, 14), RDIFF_Y - pad_y(34)
    canvas.via("via2", 0.0, PAIR_Y)
    canvas.box("met3", -RUN / 2, jog - 0.2, RUN / 2, NORTH)
    for x in (0.0, r7):
        canvas.via("via2", x, jog)
    canvas.box("met2", r7 - 0.2, jog - 0.2, 0.2, jog + 0.2)
    canvas.stack("met1", "met3", r7, pad)
    canvas.box("met3", r7 - RUN / 2, pad - 0.2, r7 + RUN / 2, jog + 0.2)

    # substrate ring and vss
    tap_ring(canvas, -RING_X, RING_BOTTOM, RING_X, RING_TOP, "psdm")
    x = PORTS["vss"][1][0] + RUN / 2
    canvas.via("via1", x, RING_TOP)
    canvas.box("met2", x - RUN / 2, RING_TOP - 0.16, x + RUN / 2, NORTH)

    for name, (metal, (x1, y1, x2, y2)) in PORTS.items():
        canvas.label(metal, name, (x1 + x2) / 2, (y1 + y2) / 2)

    cell.transform(db.DTrans(db.DVector(-WEST, -SOUTH)))
    return cell


def main():
    kit.build(draw, "pair")


if __name__ == "__main__":
    main()
