# -----------------------------------------------------------------------------
# vga_core.py    triode pair with A1 and A2, drawn
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import vga_opamp  # noqa: E402
import vga_triode_pair  # noqa: E402

CELL = "vga_core"

# -----------------------------------------------------------------------------
# Floorplan, um
# -----------------------------------------------------------------------------
# A1 is the op-amp cell mirrored about the core's vertical axis, A2 the same
# cell as drawn, so both see the pair on their port side.

GAP        = 24.0      # op-amp port edge to the pair
PAIR_Y     = 26.0      # pair lifted over the vss rail, the ao trunk and C8
TOP_MARGIN = 6.0       # pair's north edge to the core's
RAIL       = 3.0       # vdd and vss rails, as the op-amp's own
TRUNK_Y    = 6.0       # ao trunk under the pair
TRUNK      = 0.8
RUN        = 0.6       # met3 runs
STUB       = 0.4       # met2 stubs, as high as the op-amp's port tracks

# riser x of each op-amp net, from the op-amp's port edge towards the pair
RISER = {"inp": 3.0, "ib": 6.0, "inn": 10.0, "out": 15.0}
# pair port that each op-amp net meets
PAIR_PORT = {"inn": "s", "out": "o"}

# pair ports that leave the core at its north or south edge
NORTH = ("g1", "body", "in", "g2")
SOUTH = ("out", "dn", "an", "vocm", "dp")
VSS_STRAPS = (5.0, 31.0, 75.0, 105.0)      # pair ring to the vss rail, from the pair's west edge

# C8, A4's feedback capacitor, under the pair just west of the an port
C8 = ("sky130_fd_pr__cap_mim_m3_1", {"w": 16, "l": 16})
C8_SPACE   = 2.0       # bottom plate to the an riser
C8_Y       = 15.5      # centre
C8_HALF    = 8.93      # bottom plate half width, from the generator
C8_TAB_X   = -6.0      # bottom plate tab down to the trunk, from the centre
C8_TOP     = 8.535     # top plate met4 edge, east once turned by 180 deg
LABEL_LAYERS = ((67, 5), (68, 5), (69, 5), (70, 5), (71, 5))


def centre(box):
    x1, y1, x2, y2 = box
    return (x1 + x2) / 2, (y1 + y2) / 2


def unlabelled(layout, cell):
    """Drop a block's own port labels, which would name nets of the core twice."""
    for number, datatype in LABEL_LAYERS:
        index = layout.find_layer(number, datatype)
        if index is not None:
            cell.shapes(index).clear()


def draw(layout, device_folder):
    pair = vga_triode_pair.draw(layout, Path(device_folder) / "pair")
    opamp = vga_opamp.draw(layout, Path(device_folder) / "opamp")
    pair_pins = dict(vga_triode_pair.PINS)
    opamp_pins = dict(vga_opamp.PINS)
    unlabelled(layout, pair)
    unlabelled(layout, opamp)

    opamp_width, opamp_height = opamp.dbbox().width(), opamp.dbbox().height()
    pair_width, pair_height = pair.dbbox().width(), pair.dbbox().height()
    c8 = kit.load(layout, kit.generate({"core_c8": C8}, Path(device_folder) / "core")["core_c8"])

    cell = layout.create_cell(CELL)
    c = kit.Canvas(layout, cell)

    # placement
    a1_edge = opamp_width
    pair_x = a1_edge + GAP
    a2_edge = pair_x + pair_width + GAP
    width = a2_edge + opamp_width
    top = max(opamp_height, PAIR_Y + pair_height + TOP_MARGIN)
    c.place(opamp, a1_edge, 0.0, mirror=True)
    c.place(pair, pair_x, PAIR_Y)
    c.place(opamp, a2_edge, 0.0)

    def at_pair(port):
        metal, box = pair_pins[port]
        x, y = centre(box)
        return metal, pair_x + x, PAIR_Y + y

    # rails
    for metal in ("met1", "met2"):
        c.box(metal, 0.0, 0.0, width, RAIL)
    c.box("met2", 0.0, top - RAIL, width, top)
    for left, right in ((0.0, a1_edge), (a2_edge, width)):
        for metal in ("met1", "met2"):
            c.box(metal, left, opamp_height - RAIL, right, top)
    for offset in VSS_STRAPS:
        c.box("met1", pair_x + offset - 1.0, RAIL - 0.5, pair_x + offset + 1.0, PAIR_Y + 0.6)
    _, x, y = at_pair("vdd")
    c.box("met2", x - RUN / 2, y, x + RUN / 2, top - RAIL + 0.5)

    # ao trunk under the pair, to both op-amps' inp
    _, ao_x, ao_y = at_pair("ao")
    left, right = a1_edge + RISER["inp"], a2_edge - RISER["inp"]
    c.box("met2", left - TRUNK / 2, TRUNK_Y - TRUNK / 2, right + TRUNK / 2, TRUNK_Y + TRUNK / 2)
    c.box("met3", ao_x - RUN / 2, 0.0, ao_x + RUN / 2, ao_y)
    c.via("via2", ao_x, TRUNK_Y)
    c.label("met3", "ao", ao_x, 0.5)

    # C8 across R8, turned so that its top plate faces the an riser
    _, an_x, _ = at_pair("an")
    c8_x = an_x - RUN / 2 - C8_SPACE - C8_HALF
    c.place(c8, c8_x, C8_Y, rotation=180)
    tab = c8_x + C8_TAB_X
    c.box("met3", tab - RUN / 2, TRUNK_Y - RUN / 2, tab + RUN / 2, C8_Y)
    c.via("via2", tab, TRUNK_Y)
    c.box("met4", c8_x + C8_TOP - 1.0, C8_Y - 0.5, an_x + 0.3, C8_Y + 0.5)
    c.via("via3", an_x, C8_Y)

    # op-amp ports across the gaps
    for side, edge, direction in (("1", a1_edge, 1), ("2", a2_edge, -1)):
        for net, offset in RISER.items():
            _, pin = opamp_pins[net]
            _, y = centre(pin)
            x = edge + direction * offset
            c.box("met2", edge - direction * 1.0, y - STUB / 2, x + direction * STUB, y + STUB / 2)
            c.via("via2", x, y)
            if net == "inp":
                c.box("met3", x - RUN / 2, TRUNK_Y, x + RUN / 2, y)
                c.via("via2", x, TRUNK_Y)
            elif net == "ib":
                c.box("met3", x - RUN / 2, y, x + RUN / 2, top)
                c.label("met3", "ib" + side, x, top - 0.5)
            else:
                _, target_x, target_y = at_pair(PAIR_PORT[net] + side)
                c.box("met3", x - RUN / 2, min(y, target_y) - RUN / 2, x + RUN / 2, max(y, target_y) + RUN / 2)
                c.box("met3", min(x, target_x), target_y - RUN / 2, max(x, target_x), target_y + RUN / 2)

    # pair ports out to the core's edges
    for port in NORTH:
        metal, x, y = at_pair(port)
        if metal == "met2":
            # climb to met3 before the vdd rail, which is met2
            c.box("met2", x - RUN / 2, y, x + RUN / 2, top - RAIL - 2.0)
            c.via("via2", x, top - RAIL - 2.0)
        c.box("met3", x - RUN / 2, y if metal == "met3" else top - RAIL - 2.0, x + RUN / 2, top)
        c.label("met3", port, x, top - 0.5)
    for port in SOUTH:
        _, x, y = at_pair(port)
        c.box("met3", x - RUN / 2, 0.0, x + RUN / 2, y)
        c.label("met3", port, x, 0.5)

    c.label("met2", "vdd", width / 2, top - RAIL / 2)
    c.label("met2", "vss", width / 2, RAIL / 2)
    return cell


def main():
    kit.build(draw, "")

    # the op-amp cell alone, with its own port labels, for its own checks
    vga_opamp.main()


if __name__ == "__main__":
    main()
