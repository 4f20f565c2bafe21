# -----------------------------------------------------------------------------
# vga_channel.py    analog channel assembled from its drawn blocks
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import vga_bias  # noqa: E402
import vga_core  # noqa: E402
import vga_tap_string  # noqa: E402

CELL = "vga_channel"

# -----------------------------------------------------------------------------
# Floorplan, um
# -----------------------------------------------------------------------------
# A3 (mirrored) and A4 sit under A1 and A2 with their ports facing the gap
# between them, and the core sits on top. The core's south ports drop through
# the gap to the op-amps, the bias fills the foot of the gap, and the tap
# string lies over the core with its gate outputs facing it.

ROW_GAP     = 4.0       # op-amp vdd rail to the core's vss rail
RAIL        = 3.0
RUN         = 0.6       # met3 and met4 runs
STUB        = 0.4       # met2 stubs, as high as the op-amp's port tracks

# west and east columns, outward from the blocks' edges
VDD_STRAP   = (0.5, 3.0)
VSS_STRAP   = (4.0, 7.0)
TIE         = (5.25, 5.75)          # p-tap under the vss strap
VCM_COLUMN  = 10.0
IN_END      = 8.0

# gap between A3 and A4, from the op-amp ports
IB3_X       = 3.0       # from A3's edge
IB4_X       = 3.0       # from A4's edge
VCM_X       = 8.0
VDD_DROP    = 26.0
FOOT        = -6.0      # vcm run under A4
BOTTOM      = -8.0      # south edge, where out and vocm end
VOCM_JOG    = 72.0
VOCM_DROP   = 336.0
IB_TAP      = 85.0      # ib1 and ib2 meet the core's ib risers this far up

# bias in the foot of the gap, ib ports west
BIAS_X      = 55.0                  # from A3's edge
IB_RISER    = (3.0, 4.5)            # ib4 and ib2 risers west of the bias
IB_TRACK    = (2.0, 3.5)            # their tracks over the bias

# tracks over the core, and the string
VCM_TRACK   = 3.0
IN_TRACK    = 6.0
VG2_TRACK   = 10.0
VGC_TRACK   = 12.0
STRING_GAP  = 16.0
STRING_X    = 0.5

# op-amp port of each channel net
A3_NETS = {"inp": "dp", "inn": "dn", "out": "out", "ib": "ib3"}
A4_NETS = {"inp": "vcm", "inn": "an", "out": "ao", "ib": "ib4"}
SELECTS = [f"sel{index}" for index in range(11)]


def port_points(layout, cell):
    """Port labels of a block's top cell, in its own um."""
    points = {}
    for number, datatype in vga_core.LABEL_LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points[shape.text_string] = (shape.text_dtrans.disp.x, shape.text_dtrans.disp.y)
    return points


def pin_box(instance, pins, net):
    """A block's PINS entry as a box in the channel's um."""
    _, (x1, y1, x2, y2) = pins[net]
    return instance.dcplx_trans * db.DBox(x1, y1, x2, y2)


def tie(c, x1, y1, x2, y2):
    """A p-tap stripe with li1 and met1 over it."""
    c.box("tap", x1, y1, x2, y2)
    c.box("psdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    c.box("li1", x1, y1, x2, y2)
    c.box("met1", x1, y1, x2, y2)
    cx = (x1 + x2) / 2
    y = y1 + 0.3
    while y < y2 - 0.3:
        c.box("licon", cx - 0.085, y, cx + 0.085, y + 0.17)
        c.box("mcon", cx - 0.085, y, cx + 0.085, y + 0.17)
        y += 0.5


def draw(layout, device_folder):
    folder = Path(device_folder)
    core = vga_core.draw(layout, folder)
    core_ports = port_points(layout, core)
    vga_core.unlabelled(layout, core)
    opamp = layout.cell(vga_core.vga_opamp.CELL)
    opamp_pins = dict(vga_core.vga_opamp.PINS)
    string = vga_tap_string.draw(layout, folder / "taps")
    string_pins = dict(vga_tap_string.PINS)
    vga_core.unlabelled(layout, string)
    bias = vga_bias.draw(layout, folder / "bias")
    bias_pins = dict(vga_bias.PINS)
    vga_core.unlabelled(layout, bias)

    cell = layout.create_cell(CELL)
    c = kit.Canvas(layout, cell)

    opamp_width, opamp_height = opamp.dbbox().width(), opamp.dbbox().height()
    core_width, core_height = core.dbbox().width(), core.dbbox().height()
    string_width, string_height = string.dbbox().width(), string.dbbox().height()
    core_y = opamp_height + ROW_GAP
    core_top = core_y + core_height
    string_y = core_top + STRING_GAP
    string_top = string_y + string_height
    west, east = 0.0, core_width

    def pin_y(net):
        _, (_, y1, _, y2) = opamp_pins[net]
        return (y1 + y2) / 2

    def core_port(name):
        x, y = core_ports[name]
        return x, core_y + y

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------
    # The string is turned so that its gate outputs face the core, by half a
    # turn when that keeps vgc west of vg2 as g1 is of g2, else by a flip.

    a3_edge = opamp_width
    a4_edge = core_width - opamp_width
    c.place(opamp, a3_edge, 0.0, mirror=True)
    c.place(opamp, a4_edge, 0.0)
    c.place(core, 0.0, core_y)
    turned = sum(string_pins["vgc"][1][::2]) > sum(string_pins["vg2"][1][::2])
    if turned:
        taps = c.place(string, STRING_X + string_width, string_top, rotation=180)
    else:
        taps = c.place(string, STRING_X, string_top, rotation=180, mirror=True)
    bias_x = a3_edge + BIAS_X
    biasing = c.place(bias, bias_x, 0.0)
    bias_width, bias_height = bias.dbbox().width(), bias.dbbox().height()

    # -------------------------------------------------------------------------
    # Supplies
    # -------------------------------------------------------------------------
    # Each side has a vdd strap next to the blocks and a vss strap outside it,
    # both on met3, so the met2 rails of one net pass under the other's strap.
    # Only the west pair climbs on to the string's rails.

    vdd_rails = [(opamp_height - RAIL, opamp_height), (core_top - RAIL, core_top)]
    vss_rails = [(0.0, RAIL), (core_y, core_y + RAIL)]
    string_rails = {net: pin_box(taps, string_pins, net) for net in ("vdd", "vss")}
    for edge, direction in ((west, -1), (east, 1)):
        top = string_top if direction < 0 else core_top
        for (inner, outer), net, rails, low in ((VDD_STRAP, "vdd", vdd_rails, opamp_height - RAIL),
                                                (VSS_STRAP, "vss", vss_rails, 0.0)):
            x1, x2 = edge + direction * inner, edge + direction * outer
            centre = (x1 + x2) / 2
            c.box("met3", x1, low, x2, top)
            for bottom, rail_top in rails:
                c.box("met2", x2, bottom, edge - direction * 1.0, rail_top)
                c.via("via2", centre, (bottom + rail_top) / 2, 6, 6)
            if direction < 0:
                rail = string_rails[net]
                c.box("met2", x2, rail.bottom, rail.left + 1.0, rail.top)
                c.via("via2", centre, rail.center().y, 6, int((rail.height() - 0.4) // 0.4))

        # substrate tie under the vss strap
        x1, x2 = edge + direction * TIE[0], edge + direction * TIE[1]
        tie(c, min(x1, x2), 0.0, max(x1, x2), core_y + RAIL)
        for bottom, rail_top in vss_rails:
            c.via("via1", (x1 + x2) / 2, (bottom + rail_top) / 2, 1, 6)

    c.label("met3", "vdd", west - sum(VDD_STRAP) / 2, core_y + core_height / 2)
    c.label("met3", "vss", west - sum(VSS_STRAP) / 2, core_y / 2)

    # -------------------------------------------------------------------------
    # Gap between A3 and A4
    # -------------------------------------------------------------------------
    # Signal nets run down from the core on met3 to met2 stubs at the op-amp
    # ports. Bias and reference nets cross them on met4.

    risers = {}
    for edge, direction, nets in ((a3_edge, 1, A3_NETS), (a4_edge, -1, A4_NETS)):
        for port, net in nets.items():
            y = pin_y(port)
            if net in core_ports:
                x, top = core_port(net)
                c.box("met3", x - RUN / 2, y - RUN / 2, x + RUN / 2, top + 1.0)
                c.via("via2", x, y)
            else:
                x = edge + direction * {"ib3": IB3_X, "ib4": IB4_X, "vcm": VCM_X}[net]
                c.stack("met2", "met4", x, y)
            c.box("met2", edge - direction * 1.0, y - STUB / 2, x + direction * STUB, y + STUB / 2)
            risers[net] = (x, y)

    # out and vocm leave at the south edge
    x, y = risers["out"]
    c.via("via3", x, y)
    c.box("met4", x - RUN / 2, BOTTOM, x + RUN / 2, y)
    c.label("met4", "out", x, BOTTOM + 0.5)
    x, top = core_port("vocm")
    c.via("via3", x, top + 1.0)
    c.wire("met4", [(x, top + 1.0), (x, VOCM_JOG), (VOCM_DROP, VOCM_JOG), (VOCM_DROP, BOTTOM + RUN / 2)], RUN)
    c.label("met4", "vocm", VOCM_DROP, BOTTOM + 0.5)

    # ib1 and ib2 climb into the core to its own ib risers
    for net in ("ib1", "ib2"):
        x, _ = core_ports[net]
        c.via("via3", x, core_y + IB_TAP)
        risers[net] = (x, core_y + IB_TAP)

    # -------------------------------------------------------------------------
    # Bias
    # -------------------------------------------------------------------------
    # The bias sits on the vss bar that joins A3's and A4's rails. Its vdd
    # comes down on met4 from A4's vdd rail. ib1 and ib3 leave west under the
    # out and vocm drops, and ib2 and ib4 go round over the bias.

    c.box("met2", a3_edge - 1.0, 0.0, a4_edge + 1.0, RAIL)
    vdd_y = pin_box(biasing, bias_pins, "vdd").center().y
    drop = a4_edge - VDD_DROP
    c.box("met2", bias_x + bias_width - 1.0, vdd_y - RAIL / 2, drop + 0.5, vdd_y + RAIL / 2)
    c.box("met2", drop - 0.5, opamp_height - RAIL, a4_edge + 1.0, opamp_height)
    c.stack("met2", "met4", drop, vdd_y, 2, 2)
    c.stack("met2", "met4", drop, opamp_height - RAIL / 2, 2, 2)
    c.box("met4", drop - 0.5, vdd_y, drop + 0.5, opamp_height - RAIL / 2)

    def at_bias(net):
        box = pin_box(biasing, bias_pins, net)
        return box.left, box.center().y

    for net in ("ib1", "ib3"):
        x, y = at_bias(net)
        target_x, target_y = risers[net]
        c.box("met2", target_x - STUB / 2, y - STUB / 2, x + 1.0, y + STUB / 2)
        c.stack("met2", "met4", target_x, y)
        c.box("met4", target_x - RUN / 2, y, target_x + RUN / 2, target_y)
    for net, riser, track in zip(("ib4", "ib2"), IB_RISER, IB_TRACK):
        x, y = at_bias(net)
        target_x, target_y = risers[net]
        riser_x, track_y = bias_x - riser, bias_height + track
        c.box("met2", riser_x - STUB / 2, y - STUB / 2, x + 1.0, y + STUB / 2)
        c.via("via2", riser_x, y)
        c.box("met3", riser_x - RUN / 2, y - RUN / 2, riser_x + RUN / 2, track_y + RUN / 2)
        c.via("via2", riser_x, track_y)
        c.box("met2", riser_x, track_y - STUB / 2, target_x + STUB / 2, track_y + STUB / 2)
        c.stack("met2", "met4", target_x, track_y)
        c.box("met4", target_x - RUN / 2, track_y, target_x + RUN / 2, target_y)

    # -------------------------------------------------------------------------
    # Over the core
    # -------------------------------------------------------------------------
    # vcm leaves eastwards on met4, crossing g2's met3 riser, and goes round
    # the east side and under A4 to A4's inp. in leaves westwards, crossing
    # g1's riser, so in and vcm never run side by side.

    x, top = core_port("body")
    c.box("met3", x - RUN / 2, top - 1.0, x + RUN / 2, top + VCM_TRACK + RUN / 2)
    c.via("via3", x, top + VCM_TRACK)
    column = east + VCM_COLUMN
    vcm_x, vcm_y = risers["vcm"]
    c.wire("met4", [(x, top + VCM_TRACK), (column, top + VCM_TRACK), (column, FOOT),
                    (vcm_x, FOOT), (vcm_x, vcm_y)], RUN)
    c.label("met4", "vcm", column, core_y)

    x, top = core_port("in")
    c.box("met3", x - RUN / 2, top - 1.0, x + RUN / 2, top + IN_TRACK + RUN / 2)
    c.via("via3", x, top + IN_TRACK)
    c.box("met4", west - IN_END, top + IN_TRACK - RUN / 2, x + RUN / 2, top + IN_TRACK + RUN / 2)
    c.label("met4", "in", west - IN_END + 0.5, top + IN_TRACK)

    # gates on met3, vg2 on the lower track so that the two never cross
    for port, net, track in (("g1", "vgc", VGC_TRACK), ("g2", "vg2", VG2_TRACK)):
        x, top = core_port(port)
        pin = pin_box(taps, string_pins, net)
        y, pin_x = top + track, pin.center().x
        c.wire("met3", [(x, top - 1.0), (x, y), (pin_x, y), (pin_x, string_y - 1.0)], RUN)
        c.box("met3", pin.left, string_y - 1.0, pin.right, pin.center().y)

    # -------------------------------------------------------------------------
    # String ports
    # -------------------------------------------------------------------------

    for net in SELECTS + ["vg_lo", "vg_hi"]:
        metal, _ = string_pins[net]
        box = pin_box(taps, string_pins, net)
        c.label(metal, net, box.center().x, box.center().y)
    return cell


def main():
    kit.build(draw, "channel")


if __name__ == "__main__":
    main()
