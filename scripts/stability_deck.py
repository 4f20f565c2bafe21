#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# stability_deck.py    writes the stability bench deck
# -----------------------------------------------------------------------------
"""Writes benches/stability.sp, with its channel copies typed from spice/.

Usage: python3 scripts/stability_deck.py > benches/stability.sp
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "vga_core.spice"
CHANNEL = ROOT / "spice" / "vga_channel.spice"
REFERENCES = ROOT / "benches" / "fixture" / "references.sp"
WIRING = ROOT / "benches" / "fixture" / "wiring.sp"

OUTPUT_PIN = 3           # token index of out in an op-amp instance line
INPUT = ("vsrc  src   0     dc 0.50", "rsrc  src   in    50")
SHARED = {"vdd", "0"} | {f"sel{n}" for n in range(11)}


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def subckt(path, name):
    lines = logical_lines(path)
    start = next(i for i, line in enumerate(lines)
                 if line.lower().split()[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start].split()[2:], [line.split() for line in lines[start + 1:end]]


def cut_copy(path, cell, name, cuts=None, swap=None):
    """Copies a subcircuit under a new name, with the nodes at the given
    token indexes of each instance in cuts moved to NODE_drive and both ends
    brought out as ports. swap = (instance, cell, nodes) calls another cell
    with extra nodes. Returns the ports, the nodes brought out and the text."""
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


def probe_copy(path, cell, name, breaks=(), swap=None):
    """A cut copy with the outputs of the op-amps in breaks moved to
    NODE_drive; returns its ports, its loops as (number, output) and its text."""
    ports, extra, text = cut_copy(path, cell, name, {inst: (OUTPUT_PIN,) for inst in breaks}, swap)
    loops = [(int(tokens[0][2:]), tokens[OUTPUT_PIN]) for tokens in subckt(path, cell)[1]
             if tokens[0].lower() in breaks]
    return ports + extra, loops, text


def renamer(suffix, ports, probes):
    def top(node):
        if node == "vss":
            return "0"
        if node in probes:
            return probes[node]
        if not suffix or node in SHARED or node not in ports:
            return node
        return f"{node}_{suffix}"
    return top


def deck():
    core_ports, core_loops, core_text = probe_copy(
        CORE, "vga_core", "vga_core_probe", breaks=("xa1", "xa2"))
    core_extra = [node for node in core_ports if node not in subckt(CORE, "vga_core")[0]]
    outer_ports, outer_loops, outer_text = probe_copy(
        CHANNEL, "vga_channel", "vga_channel_outer", breaks=("xa3", "xa4"))
    inner_ports, _, inner_text = probe_copy(
        CHANNEL, "vga_channel", "vga_channel_inner",
        swap=("xcore", "vga_core_probe", core_extra))

    copies = []
    for name, suffix, ports, loops in (("outer", "", outer_ports, outer_loops),
                                       ("inner", "inner", inner_ports, core_loops)):
        probes = {f"{node}_drive": f"px{number}" for number, node in loops}
        top = renamer(suffix, ports, probes)
        copies.append((name, top, ports, [(number, top(node)) for number, node in loops]))

    out = []
    write = out.append
    write("embvga stability bench")
    write("* " + "-" * 77)
    write("* stability.sp    loop gain of A1 to A4 at every code")
    write("* " + "-" * 77)
    write("* Written by scripts/stability_deck.py. Edit the script, not this file.")
    write("*")
    write("* The A3 and A4 loops are broken at out and ao around vga_core itself, so")
    write("* they see the extracted core once it is drawn. A1 and A2 sit inside the")
    write("* core, so a second channel runs on vga_core_probe, a copy of")
    write("* spice/vga_core.spice with their outputs brought out. The two channels")
    write("* share only ideal sources, so each ac run measures one loop in each.")
    write("* Loop gain follows Tian: a voltage and a current injection at the same")
    write("* point, each in its own ac run. Phase margin is 180 deg plus the")
    write("* loop-gain phase at the unity crossing.")
    write("")
    write('.include "spice/vga_channel.spice"')
    write('.include "benches/fixture/wiring.sp"')
    write("")
    write("vdd   vdd   0     {vdd}")
    write('.include "benches/fixture/references.sp"')
    for line in INPUT:
        write(line)
    write("")
    write("* references, load and source of the inner channel")
    _, top, ports, _ = copies[1]
    for line in logical_lines(REFERENCES) + list(INPUT):
        tokens = line.split()
        if tokens[0].lower().startswith("v"):
            continue
        nodes = [top(node) for node in tokens[1:3]]
        write(" ".join([f"{tokens[0]}_inner"] + nodes + tokens[3:]))
    write("")
    write("* select drivers, code 0 to start")
    write('.include "benches/fixture/code0.sp"')
    write("")
    write("* A3 and A4 loops around vga_core")
    out.extend(outer_text)
    write("")
    write("* A1 and A2 loops in a probe copy of vga_core")
    out.extend(core_text)
    write("")
    out.extend(inner_text)
    write("")
    write("* channels and loop probes")
    for name, top, ports, loops in copies:
        cell = f"vga_channel_{name}"
        write(f"x{name} {' '.join(top(node) for node in ports)} {cell}")

        # estimates on the copy's nets between blocks, reached by their hierarchical names
        wiring_ports, _ = subckt(WIRING, "vga_channel_wiring")
        nodes = [top(node) if node in ports or node == "vss" else f"x{name}.{node}" for node in wiring_ports]
        write(f"xwire_{name} {' '.join(nodes)} vga_channel_wiring")
    for name, top, ports, loops in sorted(copies, key=lambda copy: copy[3][0][0]):
        for number, node in loops:
            write(f"vi{number}   px{number} {node}  dc 0 ac 0")
            write(f"ii{number}   0   px{number}  dc 0 ac 0")
    write("")
    write(CONTROL)
    write(".end")
    return "\n".join(out) + "\n"


CONTROL = """\
.control
set num_threads=1
* KLU and noopiter left all 220 printed figures unchanged at tt in two thirds
* of the time.
option klu noopiter
save v(px1) v(px2) v(px3) v(px4) vi1#branch vi2#branch vi3#branch vi4#branch
let high = @vdd[dc]
let code = 0
dowhile code < 11
  if code > 0
    alter vsel{$&code} dc = $&high
    let previous = code - 1
    alter vsel{$&previous} dc = 0
  end

  * loops 1 and 3, then 2 and 4, one in each channel
  let pair = 1
  dowhile pair < 3
    destroy all
    let outer = pair + 2
    alter vi{$&pair} ac = 1
    alter vi{$&outer} ac = 1
    ac dec 20 1k 2g
    set voltage_run = $curplot
    alter vi{$&pair} ac = 0
    alter vi{$&outer} ac = 0
    alter ii{$&pair} ac = 1
    alter ii{$&outer} ac = 1
    ac dec 20 1k 2g
    alter ii{$&pair} ac = 0
    alter ii{$&outer} ac = 0

    let loop = pair
    dowhile loop < 5
      let vv = {$voltage_run}.v(px{$&loop})
      let vi = {$voltage_run}.i(vi{$&loop})
      let iv = v(px{$&loop})
      let ii = i(vi{$&loop})
      let loop_gain = -1/(1-1/(2*(vi*iv-vv*ii)+vv+ii))
      let magnitude = db(loop_gain)
      let phase = 180/pi*cph(loop_gain)
      meas ac crossing when magnitude=0 fall=1
      meas ac crossing_phase find phase when magnitude=0 fall=1
      meas ac dc_phase find phase at=1k
      let pm = 180 + crossing_phase
      let crossing_mhz = crossing / 1e6
      echo "pm_deg = $&pm"
      echo "loop a$&loop code $&code: margin $&pm deg, crossing $&crossing_mhz MHz, phase at 1 kHz $&dc_phase deg"
      let loop = loop + 2
    end
    let pair = pair + 1
  end
  let code = code + 1
end
.endc"""


if __name__ == "__main__":
    print(deck(), end="")
