#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# diff_stability_deck.py    writes the differential stability deck
# -----------------------------------------------------------------------------
"""Writes benches/diff/stability.sp or, with --stage1, benches/diff/stage1.sp,
with their probe copies typed from spice/.

Usage: python3 scripts/diff_stability_deck.py [--stage1] > DECK
"""

import sys
from pathlib import Path

from stability_deck import cut_copy, renamer, subckt

ROOT = Path(__file__).resolve().parent.parent
OPAMP = ROOT / "spice" / "vga_fdopamp.spice"
CORE = ROOT / "spice" / "vga_diff_core.spice"
CHANNEL = ROOT / "spice" / "vga_diff_channel.spice"
WIRING = ROOT / "benches" / "fixture" / "diff_wiring.sp"

# Token indexes of the nodes moved to NODE_drive: outp and outn of the
# op-amp instance and the CMFB cell's output cmc in the core, and the
# averaging resistors' ends at the first-stage loads' gates in the op-amp.
DIFFERENTIAL_CUT = {"xamp": (3, 4), "xcmfb": (4,)}
STAGE1_CUT = {"xrm2": (2,), "xrm4": (2,)}
PROBES = {"outp_drive": "pxp", "outn_drive": "pxn", "cmc_drive": "pxc", "ncm_drive": "pxm"}


def deck(stage1=False):
    if stage1:
        _, opamp_extra, opamp_text = cut_copy(
            OPAMP, "vga_fdopamp", "vga_fdopamp_probe", cuts=STAGE1_CUT)
        _, core_extra, core_text = cut_copy(
            CORE, "vga_diff_core", "vga_diff_core_probe",
            swap=("xamp", "vga_fdopamp_probe", opamp_extra))
        copies = opamp_text + [""] + core_text
        probes = {"ncm_drive": PROBES["ncm_drive"]}
    else:
        _, core_extra, core_text = cut_copy(
            CORE, "vga_diff_core", "vga_diff_core_probe", cuts=DIFFERENTIAL_CUT)
        copies = core_text
        probes = {node: probe for node, probe in PROBES.items() if node != "ncm_drive"}
    ports, channel_extra, channel_text = cut_copy(
        CHANNEL, "vga_diff_channel", "vga_diff_channel_probe",
        swap=("xcore", "vga_diff_core_probe", core_extra))
    top = renamer("", ports + channel_extra, probes)

    wiring_ports, _ = subckt(WIRING, "vga_diff_channel_wiring")
    wires = [top(node) if node in ports or node == "vss" else f"xdut.{node}"
             for node in wiring_ports]
    core_wiring_ports, _ = subckt(WIRING, "vga_diff_core_probe_wiring")
    core_wires = [top(node) if node == "vss" else f"xdut.xcore.{node}"
                  for node in core_wiring_ports]

    out = []
    write = out.append
    if stage1:
        write("embvga_diff first-stage stability bench")
        write("* " + "-" * 77)
        write("* stage1.sp    first-stage common-mode loop of the op-amp")
        write("* " + "-" * 77)
        write("* Written by scripts/diff_stability_deck.py --stage1. Edit the script, not")
        write("* this file.")
        write("*")
        write("* The first stage holds its own common mode through its loads' gates,")
        write("* a loop inside the drawn op-amp that its extracted netlist cannot")
        write("* break. The channel runs on a probe copy of spice/vga_fdopamp.spice with")
        write("* the loop broken at ncm, inside a probe copy of spice/vga_diff_core.spice")
        write("* beside the drawn CMFB cell, and cmc is held still by chold. The drawn")
        write("* op-amp's loops are judged on the extracted core by its peaking.")
    else:
        write("embvga_diff stability bench")
        write("* " + "-" * 77)
        write("* stability.sp    differential and common-mode loops of the TIA")
        write("* " + "-" * 77)
        write("* Written by scripts/diff_stability_deck.py. Edit the script, not this file.")
        write("*")
        write("* The TIA's loops close inside vga_diff_core, so the channel runs on a")
        write("* probe copy of spice/vga_diff_core.spice, with the quad's schematic")
        write("* beside the drawn op-amp and CMFB cells. The differential loop is broken")
        write("* where the op-amp's outputs leave it, with the quad, R and Cf beyond the")
        write("* break, and the CMFB loop at cmc, between the CMFB cell and the op-amp.")
    write("* Loop gain follows Tian: a voltage and a current injection at the")
    write("* break, each in its own ac run.", )
    if not stage1:
        write("* The differential loop takes equal injections of")
        write("* opposite sign on the two sides and reads the half differences, which")
        write("* leaves the common mode still.")
    write("* Phase margin is 180 deg plus the loop-gain phase at the unity crossing.")
    write("")
    write('.include "benches/fixture/diff_wiring.sp"')
    write("")
    write("vdd   vdd   0     {vdd}")
    write('.include "benches/fixture/diff_references.sp"')
    write('.include "benches/fixture/code0.sp"')
    write("")
    write("* each pin from its own 50 ohm")
    write("vsrcp srcp  0     dc 0.50")
    write("rsrcp srcp  inp   50")
    write("vsrcn srcn  0     dc 0.50")
    write("rsrcn srcn  inn   50")
    write("")
    write("* probe copies")
    out.extend(copies)
    write("")
    out.extend(channel_text)
    write("")
    write("* channel and loop probes")
    write(f"xdut  {' '.join(top(node) for node in ports + channel_extra)} vga_diff_channel_probe")
    write(f"xwire {' '.join(wires)} vga_diff_channel_wiring")
    write(f"xcorewire {' '.join(core_wires)} vga_diff_core_probe_wiring")
    for node, probe in probes.items():
        load = node.removesuffix("_drive")
        side = probe[-1]
        write(f"vi{side}   {probe} {load}  dc 0 ac 0")
        write(f"ii{side}   0   {probe}  dc 0 ac 0")
    if stage1:
        write("")
        write("* cmc held still, which opens the CMFB loop")
        write("chold xdut.xcore.cmc 0 1")
    write("")
    write(STAGE1_CONTROL if stage1 else CONTROL)
    write(".end")
    return "\n".join(out) + "\n"


CONTROL = """\
.control
set num_threads=1
option klu noopiter
save v(pxp) v(pxn) v(pxc) vip#branch vin#branch vic#branch
let high = @vdd[dc]
let code = 0
dowhile code < 11
  if code > 0
    alter vsel{$&code} dc = $&high
    let previous = code - 1
    alter vsel{$&previous} dc = 0
  end

  * differential loop, opposite injections on the two sides
  destroy all
  alter vip ac = 1
  alter vin ac = -1
  ac dec 20 1k 2g
  set voltage_run = $curplot
  alter vip ac = 0
  alter vin ac = 0
  alter iip ac = 1
  alter iin ac = -1
  ac dec 20 1k 2g
  alter iip ac = 0
  alter iin ac = 0
  let vv = ({$voltage_run}.v(pxp) - {$voltage_run}.v(pxn)) / 2
  let vi = ({$voltage_run}.i(vip) - {$voltage_run}.i(vin)) / 2
  let iv = (v(pxp) - v(pxn)) / 2
  let ii = (i(vip) - i(vin)) / 2
@MARGIN_DIFFERENTIAL@

  * CMFB loop at the ends of the range
  if code = 0 | code = 10
@INJECT_COMMON_MODE@
@MARGIN_COMMON_MODE@

    * The loop's phase passes -135 deg at or below its lowest non-dominant
    * pole, which must stay above three times its crossover.
    meas ac pole when phase=-135 fall=1
    let pole_mhz = pole / 1e6
    let pole_ratio = pole / crossing
    echo "cm_pole_mhz = $&pole_mhz"
    echo "cm_pole_ratio = $&pole_ratio"
  end
  let code = code + 1
end
.endc"""


STAGE1_CONTROL = """\
.control
set num_threads=1
option klu noopiter
save v(pxm) vim#branch
let high = @vdd[dc]
let code = 0
dowhile code < 11
  if code = 10
    alter vsel10 dc = $&high
    alter vsel0 dc = 0
  end
@INJECT_STAGE1@
@MARGIN_STAGE1@
  let code = code + 10
end
.endc"""


def injections(indent, side):
    """Control lines of the two Tian runs at one single-ended break."""
    lines = [
        "destroy all",
        f"alter vi{side} ac = 1",
        "ac dec 20 1k 2g",
        "set voltage_run = $curplot",
        f"alter vi{side} ac = 0",
        f"alter ii{side} ac = 1",
        "ac dec 20 1k 2g",
        f"alter ii{side} ac = 0",
        f"let vv = {{$voltage_run}}.v(px{side})",
        f"let vi = {{$voltage_run}}.i(vi{side})",
        f"let iv = v(px{side})",
        f"let ii = i(vi{side})",
    ]
    return "\n".join(" " * indent + line for line in lines)


def margin(indent, figure, label):
    """Control lines that read a loop's margin from its Tian products."""
    lines = [
        "let loop_gain = -1/(1-1/(2*(vi*iv-vv*ii)+vv+ii))",
        "let magnitude = db(loop_gain)",
        "let phase = 180/pi*cph(loop_gain)",
        "meas ac crossing when magnitude=0 fall=1",
        "meas ac crossing_phase find phase when magnitude=0 fall=1",
        "meas ac dc_gain find magnitude at=1k",
        "let pm = 180 + crossing_phase",
        "let pm = pm - 360*floor((pm + 180)/360)",
        "let crossing_mhz = crossing / 1e6",
        f'echo "{figure}pm_deg = $&pm"',
        f'echo "{figure}ugf_mhz = $&crossing_mhz"',
        f'echo "{label} loop code $&code: margin $&pm deg, crossing $&crossing_mhz MHz, '
        'loop gain at 1 kHz $&dc_gain dB"',
    ]
    return "\n".join(" " * indent + line for line in lines)


CONTROL = CONTROL.replace(
    "@MARGIN_DIFFERENTIAL@", margin(2, "", "differential")).replace(
    "@INJECT_COMMON_MODE@", injections(4, "c")).replace(
    "@MARGIN_COMMON_MODE@", margin(4, "cm_", "CMFB"))
STAGE1_CONTROL = STAGE1_CONTROL.replace(
    "@INJECT_STAGE1@", injections(2, "m")).replace(
    "@MARGIN_STAGE1@", margin(2, "", "first-stage common-mode"))


if __name__ == "__main__":
    print(deck(stage1="--stage1" in sys.argv[1:]), end="")
