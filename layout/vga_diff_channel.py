# -----------------------------------------------------------------------------
# vga_diff_channel.py    differential channel assembled from its drawn blocks
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import vga_bias  # noqa: E402
import vga_diff_core  # noqa: E402
import vga_tap_string  # noqa: E402
from vga_channel import pin_box, tie  # noqa: E402
from vga_core import unlabelled  # noqa: E402

CELL = "vga_diff_channel"

# -----------------------------------------------------------------------------
# Floorplan, um
# -----------------------------------------------------------------------------
# The tap string lies along the south edge as drawn, its gate outputs facing
# the core above it. The core's gate, body and input ports face west, so the
# gates and vcm climb the west side in columns that nest without crossing,
# and inp and inn run straight out to the west edge. The bias stands east of
# the core, and the supplies are joined by straps past the string's east end,
# clear of the string's own met3.

STRING_GAP  = 8.0       # string's north edge to the core's vss rail
RAIL        = 3.0
RUN         = 0.6       # met3 and met4 runs
STUB        = 0.4       # met2 tracks

# west columns, from the core's west edge
VCM_COLUMN  = 4.0
VGC_COLUMN  = 7.0
VG2_COLUMN  = 10.0

# tracks in the gap, from the string's north edge
VGC_TRACK   = 2.0
VCM_TRACK   = 4.0
IB_TRACK    = 6.0

# bias east of the core, its ib1 riser west of it
BIAS_GAP    = 8.0
IB_RISER    = 3.0

# straps and tie, from the string's east edge
VDD_STRAP   = (1.0, 4.0)
VSS_STRAP   = (5.0, 8.0)
TIE         = (6.25, 6.75)

SELECTS = [f"sel{index}" for index in range(11)]


def draw(layout, device_folder):
    folder = Path(device_folder)
    core = vga_diff_core.draw(layout, folder)
    core_pins = dict(vga_diff_core.PINS)
    unlabelled(layout, core)
    string = vga_tap_string.draw(layout, folder / "taps")
    string_pins = dict(vga_tap_string.PINS)
    unlabelled(layout, string)
    bias = vga_bias.draw(layout, folder / "bias")
    bias_pins = dict(vga_bias.PINS)
    unlabelled(layout, bias)

    cell = layout.create_cell(CELL)
    c = kit.Canvas(layout, cell)

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------
    # The string is shifted west until its vg2 riser stands in the vg2 column.

    string_box, core_box, bias_box = string.dbbox(), core.dbbox(), bias.dbbox()
    _, (vg2_left, _, vg2_right, _) = string_pins["vg2"]
    string_x = kit.grid(-VG2_COLUMN - (vg2_left + vg2_right) / 2)
    string_top = string_box.height()
    string_east = string_x + string_box.width()
    core_y = string_top + STRING_GAP
    core_east = core_box.width()
    core_top = core_y + core_box.height()
    bias_x = core_east + BIAS_GAP
    taps = c.place(string, string_x, 0.0)
    c.place(core, 0.0, core_y)
    biasing = c.place(bias, bias_x, core_y)

    def at_core(port):
        _, (x1, y1, x2, y2) = core_pins[port]
        return (x1 + x2) / 2, core_y + (y1 + y2) / 2

    def at_string(net):
        point = pin_box(taps, string_pins, net).center()
        return point.x, point.y

    # -------------------------------------------------------------------------
    # Supplies
    # -------------------------------------------------------------------------
    # Every rail is met2 and runs east to a met3 strap, vdd's nearer, so the
    # vss bars pass under the vdd strap and never the other way round.

    straps = {net: (string_east + inner, string_east + outer)
              for net, (inner, outer) in (("vdd", VDD_STRAP), ("vss", VSS_STRAP))}

    def to_strap(net, west, bottom, top):
        x1, x2 = straps[net]
        rows = int((top - bottom - 0.4) // 0.4)
        c.box("met2", west, bottom, x2, top)
        c.via("via2", (x1 + x2) / 2, (bottom + top) / 2, 6, rows)

    string_vss = pin_box(taps, string_pins, "vss")
    string_vdd = pin_box(taps, string_pins, "vdd")
    bias_vdd = pin_box(biasing, bias_pins, "vdd")
    to_strap("vss", string_east - 1.0, string_vss.bottom, string_vss.top)
    to_strap("vdd", string_east - 1.0, string_vdd.bottom, string_vdd.top)
    to_strap("vss", core_east - 1.0, core_y, core_y + RAIL)
    to_strap("vdd", core_east - 1.0, core_top - RAIL, core_top)
    to_strap("vdd", bias_x + bias_box.width() - 1.0, bias_vdd.bottom, bias_vdd.top)

    x1, x2 = straps["vdd"]
    c.box("met3", x1, string_vdd.bottom, x2, core_top)
    c.label("met3", "vdd", (x1 + x2) / 2, (string_vdd.bottom + core_top) / 2)
    x1, x2 = straps["vss"]
    c.box("met3", x1, string_vss.bottom, x2, core_y + RAIL)
    c.label("met3", "vss", (x1 + x2) / 2, (string_vss.bottom + core_y + RAIL) / 2)

    # substrate tie under the vss strap
    x1, x2 = string_east + TIE[0], string_east + TIE[1]
    tie(c, x1, string_vss.bottom, x2, core_y + RAIL)
    c.via("via1", (x1 + x2) / 2, string_vss.center().y, 1, 4)
    c.via("via1", (x1 + x2) / 2, core_y + RAIL / 2, 1, 6)

    # -------------------------------------------------------------------------
    # Gap between the string and the core
    # -------------------------------------------------------------------------
    # Each net drops on met3 to its own met2 track. vgc runs lowest, nearest
    # the string, and ib1 highest, so only the vcm drop crosses another track.

    vgc_x, vgc_y = at_string("vgc")
    track = string_top + VGC_TRACK
    column = -VGC_COLUMN
    g1_x, g1_y = at_core("g1")
    c.box("met3", vgc_x - RUN / 2, vgc_y, vgc_x + RUN / 2, track + RUN / 2)
    c.via("via2", vgc_x, track)
    c.box("met2", column - STUB / 2, track - STUB / 2, vgc_x + STUB / 2, track + STUB / 2)
    c.via("via2", column, track)
    c.wire("met3", [(column, track), (column, g1_y), (g1_x, g1_y)], RUN)

    vcm_x, vcm_y = at_core("vcm")
    track = string_top + VCM_TRACK
    column = -VCM_COLUMN
    body_x, body_y = at_core("body")
    c.box("met3", vcm_x - RUN / 2, track - RUN / 2, vcm_x + RUN / 2, vcm_y)
    c.via("via2", vcm_x, track)
    c.wire("met2", [(vcm_x, track), (column, track), (column, body_y), (body_x, body_y)], STUB)
    c.label("met2", "vcm", column, (track + body_y) / 2)

    ib_x, ib_y = at_core("ib")
    track = string_top + IB_TRACK
    pin = pin_box(biasing, bias_pins, "ib1")
    riser = bias_x - IB_RISER
    c.box("met2", riser - STUB / 2, pin.bottom, pin.right - 1.0, pin.top)
    c.via("via2", riser, pin.center().y)
    c.box("met3", riser - RUN / 2, track - RUN / 2, riser + RUN / 2, pin.center().y)
    c.via("via2", riser, track)
    c.box("met2", ib_x - STUB / 2, track - STUB / 2, riser + STUB / 2, track + STUB / 2)
    c.via("via2", ib_x, track)
    c.box("met3", ib_x - RUN / 2, track - RUN / 2, ib_x + RUN / 2, ib_y)

    # -------------------------------------------------------------------------
    # West edge
    # -------------------------------------------------------------------------
    # vg2 climbs on met4 because it crosses inp and inn, which leave on the
    # core's own met3 with equal lengths and one crossing each.

    x, y = at_string("vg2")
    g2_x, g2_y = at_core("g2")
    top = pin_box(taps, string_pins, "vg2").top
    c.via("via3", x, top - 0.5)
    c.box("met4", x - RUN / 2, top - 0.5, x + RUN / 2, g2_y)
    c.via("via3", x, g2_y)
    c.box("met3", x - RUN / 2, g2_y - RUN / 2, g2_x, g2_y + RUN / 2)

    for net in ("inp", "inn"):
        _, (_, y1, _, y2) = core_pins[net]
        pin_x, _ = at_core(net)
        c.box("met3", string_x, core_y + y1, pin_x, core_y + y2)
        c.label("met3", net, string_x + 0.5, core_y + (y1 + y2) / 2)

    # -------------------------------------------------------------------------
    # Outputs and string ports
    # -------------------------------------------------------------------------

    for net in ("outp", "outn"):
        x, _ = at_core(net)
        c.label("met3", net, x, core_top - 0.5)
    for net in SELECTS + ["vg_lo", "vg_hi"]:
        metal, _ = string_pins[net]
        c.label(metal, net, *at_string(net))
    return cell


def main():
    kit.build(draw, "diff_channel")


if __name__ == "__main__":
    main()
