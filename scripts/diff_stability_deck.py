#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# diff_stability_deck.py    writes the differential stability deck
# -----------------------------------------------------------------------------
"""Writes benches/diff/stability.sp, with its probe copies typed from spice/.

Usage: python3 scripts/diff_stability_deck.py > benches/diff/stability.sp
"""

from pathlib import Path

from stability_deck import renamer, subckt

ROOT = Path(__file__).resolve().parent.parent
OPAMP = ROOT / "spice" / "vga_fdopamp.spice"
CORE = ROOT / "spice" / "vga_diff_core.spice"
CHANNEL = ROOT / "spice" / "vga_diff_channel.spice"
WIRING = ROOT / "benches" / "fixture" / "diff_wiring.sp"

# Token indexes of the nodes moved to NODE_drive: outp and outn of the
# op-amp instance, the CMFB cell's output cmc, and the averaging resistors'
# ends at the first-stage loads' gates.
DIFFERENTIAL_CUT = {"xamp": (3, 4), "xcmfb": (4,)}
COMMON_MODE_CUT = {"xrm2": (2,), "xrm4": (2,)}
PROBES = {"outp_drive": "pxp", "outn_drive": "pxn", "cmc_drive": "pxc", "ncm_drive": "pxm"}

# inner nets that the wiring estimates reach, below the channel instance
INNER = {"xa": "xcore.xa", "xb": "xcore.xb", "n1n": "xcore.xamp.n1n",
         "n1p": "xcore.xamp.n1p", "sense": "xcore.xcmfb.sense"}


def probe_copy(path, cell, name, cuts=None, swap=None):
    """Copies a subcircuit under a new name, with the nodes at the given
    token indexes of each instance in cuts moved to NODE_drive and both ends
    brought out as ports. swap = (instance, cell, nodes) calls another cell
    with extra nodes."""
    cuts = cuts or {}
    ports, body = subckt(path, cell)
    extra, found = [], set()

    def bring_out(node):
        if node not in ports + extra:
            extra.append(node)

    for tokens in body:
        instance = tokens[0].lower()
        for index in cuts.get(instance, ()):
            node = tokens[index]
            tokens[index] = f"{node}_drive"
            bring_out(f"{node}_drive")
            bring_out(node)
            found.add(instance)
        if swap and instance == swap[0]:
            tokens[-1:] = swap[2] + [swap[1]]
            for node in swap[2]:
                bring_out(node)
            found.add(instance)

    missing = set(cuts) | ({swap[0]} if swap else set())
    if missing - found:
        raise SystemExit(f"{path.name}: {cell} has no instance {' '.join(sorted(missing - found))}")
    text = [f".subckt {name} {' '.join(ports + extra)}"]
    text += [" ".join(tokens) for tokens in body]
    text.append(f".ends {name}")
    return ports, extra, text


def deck():
    _, opamp_extra, opamp_text = probe_copy(
        OPAMP, "vga_fdopamp", "vga_fdopamp_probe", cuts=COMMON_MODE_CUT)
    _, core_extra, core_text = probe_copy(
        CORE, "vga_diff_core", "vga_diff_core_probe", cuts=DIFFERENTIAL_CUT,
        swap=("xamp", "vga_fdopamp_probe", opamp_extra))
    ports, channel_extra, channel_text = probe_copy(
        CHANNEL, "vga_diff_channel", "vga_diff_channel_probe",
        swap=("xcore", "vga_diff_core_probe", core_extra))
    top = renamer("", ports + channel_extra, PROBES)

    wiring_ports, _ = subckt(WIRING, "vga_diff_channel_wiring")
    wires = [top(node) if node in ports or node == "vss" else f"xdut.{INNER.get(node, node)}"
             for node in wiring_ports]

    out = []
    write = out.append
    write("embvga_diff stability bench")
    write("* " + "-" * 77)
    write("* stability.sp    differential and common-mode loops of the TIA")
    write("* " + "-" * 77)
    write("* Written by scripts/diff_stability_deck.py. Edit the script, not this file.")
    write("*")
    write("* The TIA's loops close inside vga_diff_core, so the channel runs on")
    write("* probe copies of spice/vga_diff_core.spice and spice/vga_fdopamp.spice.")
    write("* The differential loop is broken where the op-amp's outputs leave it,")
    write("* with the quad, R and Cf beyond the break. The CMFB loop is broken at")
    write("* cmc, the error amplifier's output, and the first stage's own")
    write("* common-mode loop at ncm, its loads' gates, with cmc held by chold.")
    write("* Loop gain follows Tian: a voltage and a current injection at the")
    write("* break, each in its own ac run. The differential loop takes equal")
    write("* injections of opposite sign on the two sides and reads the half")
    write("* differences, which leaves the common mode still. Phase margin is")
    write("* 180 deg plus the loop-gain phase at the unity crossing.")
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
    write("* probe copies, common-mode break inside the differential one")
    out.extend(opamp_text)
    write("")
    out.extend(core_text)
    write("")
    out.extend(channel_text)
    write("")
    write("* channel and loop probes")
    write(f"xdut  {' '.join(top(node) for node in ports + channel_extra)} vga_diff_channel_probe")
    write(f"xwire {' '.join(wires)} vga_diff_channel_wiring")
    for node, probe in PROBES.items():
        load = node.removesuffix("_drive")
        side = probe[-1]
        write(f"vi{side}   {probe} {load}  dc 0 ac 0")
        write(f"ii{side}   0   {probe}  dc 0 ac 0")
    write("")
    write("* holds cmc still while the first stage's own loop is measured")
    write("chold cmc   0     1e-18")
    write("")
    write(CONTROL)
    write(".end")
    return "\n".join(out) + "\n"


CONTROL = """\
.control
set num_threads=1
option klu noopiter
save v(pxp) v(pxn) v(pxc) v(pxm) vip#branch vin#branch vic#branch vim#branch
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

  * common-mode loops at the ends of the range: the CMFB's through cmc, and
  * the first stage's own through ncm with cmc held, which opens the CMFB
  if code = 0 | code = 10
    foreach side c m
      strcmp other "$side" "c"
      if $other = 0
        set figure = cm
      else
        set figure = stage1_cm
        alter chold = 1
      end
      destroy all
      alter vi{$side} ac = 1
      ac dec 20 1k 2g
      set voltage_run = $curplot
      alter vi{$side} ac = 0
      alter ii{$side} ac = 1
      ac dec 20 1k 2g
      alter ii{$side} ac = 0
      alter chold = 1e-18
      let vv = {$voltage_run}.v(px{$side})
      let vi = {$voltage_run}.i(vi{$side})
      let iv = v(px{$side})
      let ii = i(vi{$side})
@MARGIN_COMMON_MODE@

      * The CMFB loop's phase passes -135 deg at or below its lowest
      * non-dominant pole, which must stay above three times its crossover.
      if $other = 0
        meas ac pole when phase=-135 fall=1
        let pole_mhz = pole / 1e6
        let pole_ratio = pole / crossing
        echo "cm_pole_mhz = $&pole_mhz"
        echo "cm_pole_ratio = $&pole_ratio"
      end
    end
  end
  let code = code + 1
end
.endc"""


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
    "@MARGIN_COMMON_MODE@", margin(6, "{$figure}_", "{$figure}"))


if __name__ == "__main__":
    print(deck(), end="")
