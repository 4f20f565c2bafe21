# -----------------------------------------------------------------------------
# vga_diff_core.py    quad with its differential TIA and CMFB, drawn
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import vga_cmfb  # noqa: E402
import vga_fdopamp  # noqa: E402
import vga_quad  # noqa: E402
from vga_core import unlabelled  # noqa: E402

CELL = "vga_diff_core"

# -----------------------------------------------------------------------------
# Floorplan, um
# -----------------------------------------------------------------------------
# The quad is turned by 90 degrees, so that its xa, xb and output runs face
# the op-amp's west ports and its inputs, gates and body face the core's west
# edge. The CMFB cell stands east of the op-amp, its rails on the op-amp's.
# Between the cells every horizontal run is met2 and every vertical one met3.

WEST       = 4.0       # core edge to the quad, room for the vdd strap
RAIL       = 3.0       # vdd and vss rails, as the op-amp's own
SPACE      = 1.5       # vss rail to the quad
RUN        = 0.6       # met3 columns
STUB       = 0.4       # met2 runs, as high as the blocks' port tracks
VDD_STRAP  = 1.3       # centre of the quad's vdd strap from the west edge

# columns east of the quad, each pair in one, then east of the op-amp
QUAD_COLUMNS  = {"xa": 2.0, "xb": 2.0, "outp": 4.0, "outn": 4.0, "ib": 8.0}
QUAD_GAP      = 10.0
CMFB_COLUMNS  = {"pbias": 2.0, "cmc": 4.0, "outp": 6.0, "outn": 8.0, "cm": 10.0}
CMFB_GAP      = 12.0

# quad ports that leave at the core's west edge
WEST_PORTS = ("body", "g1", "inp", "inn", "g2")

# port -> (metal, (x1, y1, x2, y2)) in the core's um, filled by draw()
PINS = {}


def centre(box):
    x1, y1, x2, y2 = box
    return (x1 + x2) / 2, (y1 + y2) / 2


def draw(layout, device_folder):
    quad = vga_quad.draw(layout, Path(device_folder) / "quad")
    amp = vga_fdopamp.draw(layout, Path(device_folder) / "fdopamp")
    amp_box = amp.dbbox()
    cmfb = vga_cmfb.draw(layout, Path(device_folder) / "cmfb", amp_box.height())
    amp_pins = dict(vga_fdopamp.PINS)
    cmfb_pins = dict(vga_cmfb.PINS)
    for block in (quad, amp, cmfb):
        unlabelled(layout, block)

    cell = layout.create_cell(CELL)
    c = kit.Canvas(layout, cell)
    quad_box = quad.dbbox()

    # The quad stands with xa as far below inp as xb is above inn, so that both
    # runs turn at the same height and mirror each other. The op-amp's outputs
    # share the inputs' centre, as the quad's do, so the output runs mirror
    # too. The op-amp and the CMFB are raised where the quad would otherwise
    # reach under the vss rail.
    xa_u, _ = centre(vga_quad.PINS["xa"][1])
    xb_u, _ = centre(vga_quad.PINS["xb"][1])
    outp_u, _ = centre(vga_quad.PINS["outp"][1])
    outn_u, _ = centre(vga_quad.PINS["outn"][1])
    _, inp_y = centre(amp_pins["inp"][1])
    _, inn_y = centre(amp_pins["inn"][1])
    _, outp_y = centre(amp_pins["outp"][1])
    _, outn_y = centre(amp_pins["outn"][1])
    assert inp_y < inn_y and outp_y < inp_y
    assert abs(outp_u + outn_u - xa_u - xb_u) < 0.01 and abs(outp_y + outn_y - inp_y - inn_y) < 0.01
    quad_y = RAIL + SPACE
    amp_y = kit.grid(max(0.0, quad_y + (xa_u + xb_u) / 2 - (inp_y + inn_y) / 2))
    quad_y = kit.grid(amp_y + (inp_y + inn_y) / 2 - (xa_u + xb_u) / 2)
    assert quad_y >= RAIL + SPACE and quad_y + quad_box.width() < amp_y + amp_box.height() - RAIL - SPACE

    # placement
    quad_east = WEST + quad_box.height()
    amp_x = quad_east + QUAD_GAP
    cmfb_x = amp_x + amp_box.width() + CMFB_GAP
    width = cmfb_x + cmfb.dbbox().width()
    height = amp_y + amp_box.height()
    quad_trans = db.DCplxTrans(1, 90, False, quad_east, quad_y)
    cell.insert(db.DCellInstArray(quad.cell_index(), quad_trans))
    c.place(amp, amp_x, amp_y)
    c.place(cmfb, cmfb_x, amp_y)

    def at_quad(port):
        metal, box = vga_quad.PINS[port]
        placed = quad_trans * db.DBox(*box)
        return metal, placed

    def at(pins, origin, port, east=False):
        """(x, y) of a block's port at its west edge, or its east edge."""
        _, (x1, y1, x2, y2) = pins[port]
        return origin + (x2 if east else x1), amp_y + (y1 + y2) / 2

    def column(x, y1, y2):
        """A met3 column between two vias, or from a via to the core's edge."""
        low = 0.0 if min(y1, y2) == 0.0 else min(y1, y2) - RUN / 2
        high = height if max(y1, y2) == height else max(y1, y2) + RUN / 2
        c.box("met3", x - RUN / 2, low, x + RUN / 2, high)

    def run(y, x1, x2):
        c.box("met2", min(x1, x2) - 0.2, y - STUB / 2, max(x1, x2) + 0.2, y + STUB / 2)

    # rails, with the vss rail widened to the op-amp's and the CMFB's, which stand higher
    for metal in ("met1", "met2"):
        c.box(metal, 0.0, 0.0, width, RAIL)
        c.box(metal, quad_east + 0.5, 0.0, width, amp_y + RAIL)
        c.box(metal, 0.0, height - RAIL, width, height)
    c.label("met2", "vss", width / 2, RAIL / 2)
    c.label("met2", "vdd", width / 2, height - RAIL / 2)
    PINS["vss"] = ("met2", (0.0, 0.0, width, RAIL))
    PINS["vdd"] = ("met2", (0.0, height - RAIL, width, height))

    # quad's substrate ring down to vss, and its n-well ring up to vdd
    c.box("met1", WEST + 0.5, RAIL - 0.1, quad_east - 0.5, quad_y + 0.375)
    _, box = at_quad("vdd")
    y = box.center().y
    c.box("met2", VDD_STRAP - RUN / 2, y - RUN / 2, box.right, y + RUN / 2)
    c.box("met2", VDD_STRAP - RUN / 2, y - RUN / 2, VDD_STRAP + RUN / 2, height - RAIL + 0.1)

    # quad ports out to the west edge
    for port in WEST_PORTS:
        metal, box = at_quad(port)
        c.box(metal, 0.0, box.bottom, box.right, box.top)
        c.label(metal, port, 0.5, box.center().y)
        PINS[port] = (metal, (0.0, box.bottom, 2.0, box.top))

    # quad to the op-amp's west ports
    for port, target in (("xa", "inp"), ("xb", "inn"), ("outp", "outp"), ("outn", "outn")):
        _, box = at_quad(port)
        y = box.center().y
        x = quad_east + QUAD_COLUMNS[port]
        pin_x, pin_y = at(amp_pins, amp_x, target)
        c.box("met3", quad_east - 0.5, box.bottom, quad_east + 0.7, box.top)
        c.via("via2", quad_east + 0.5, y)
        run(y, quad_east + 0.5, x)
        c.via("via2", x, y)
        column(x, y, pin_y)
        c.via("via2", x, pin_y)
        run(pin_y, x, pin_x + 1.0)

    # op-amp's vss shields on along the xa and xb runs
    x = quad_east + QUAD_COLUMNS["xa"] + RUN
    for _, (_, y1, _, y2) in vga_fdopamp.SHIELD_ENDS.values():
        c.box("met2", x, amp_y + y1, amp_x + 1.0, amp_y + y2)

    # ib from the south edge
    x = quad_east + QUAD_COLUMNS["ib"]
    pin_x, pin_y = at(amp_pins, amp_x, "ib")
    column(x, 0.0, pin_y)
    c.via("via2", x, pin_y)
    run(pin_y, x, pin_x + 1.0)
    c.label("met3", "ib", x, 0.5)
    PINS["ib"] = ("met3", (x - RUN / 2, 0.0, x + RUN / 2, 1.0))

    # op-amp's east ports to the CMFB, outputs on to the north edge and cm from the south
    amp_east = amp_x + amp_box.width()
    for net, offset in CMFB_COLUMNS.items():
        x = amp_east + offset
        cmfb_pin_x, cmfb_y = at(cmfb_pins, cmfb_x, net)
        c.via("via2", x, cmfb_y)
        run(cmfb_y, x, cmfb_pin_x + 1.0)
        if net == "cm":
            column(x, 0.0, cmfb_y)
            c.label("met3", "vcm", x, 0.5)
            PINS["vcm"] = ("met3", (x - RUN / 2, 0.0, x + RUN / 2, 1.0))
            continue
        amp_pin_x, amp_pin_y = at(amp_pins, amp_x, net, east=True)
        c.via("via2", x, amp_pin_y)
        run(amp_pin_y, amp_pin_x - 1.0, x)
        if net in ("outp", "outn"):
            column(x, amp_pin_y, height)
            c.label("met3", net, x, height - 0.5)
            PINS[net] = ("met3", (x - RUN / 2, height - 1.0, x + RUN / 2, height))
        else:
            column(x, amp_pin_y, cmfb_y)

    return cell


def main():
    kit.build(draw, "diff_core")
    for net, (metal, box) in PINS.items():
        print(f"  {net:6s} {metal} " + " ".join(f"{value:8.2f}" for value in box))


if __name__ == "__main__":
    main()
