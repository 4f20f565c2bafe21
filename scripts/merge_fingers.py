#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# merge_fingers.py    parallel MOSFET fingers of an extraction merged
# -----------------------------------------------------------------------------
"""Writes a drawn cell's netlist with its parallel fingers merged.

Usage: python3 scripts/merge_fingers.py EXTRACTED OUT SCHEMATIC...

EXTRACTED is the flat netlist that `signoff extract` writes from Magic's
extraction, with the schematic's net names. Every group of n MOSFET fingers of
one model, length and width on the same gate, bulk and pair of source and
drain nets becomes one finger with m=n and mult=n. ngspice's m multiplies the
finger's currents and charges, so the group simulates as its n fingers do.
The kit scales a device's mismatch by 1/sqrt(w*l*mult) and uses mult for
nothing else, so the merged device draws once from the fingers' whole area.
One device of the summed width with nf=n would not do: the kit's model gives
it about 5 % more current than its fingers apart. Devices with every terminal
on one net (the drawn dummies) are left out. Resistors, capacitors and every
parasitic capacitor stay as extracted.

A merged device takes the name of the schematic device with the same model,
length and nets (the first in order where several match, as for copies in
parallel), so that probes such as @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
still reach it. One that matches none keeps Magic's name.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

KIT = "sky130_fd_pr__"
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """A netlist that cannot be read as expected."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_device(line):
    """(name, nets, model, parameters) of one instance line."""
    tokens = line.split()
    words = [token for token in tokens[1:] if "=" not in token]
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
    if not words:
        raise NetlistError(f"no nets in: {line}")
    return tokens[0], words[:-1], words[-1], parameters


def subckts(text):
    """{name: (ports, body lines)} of every subcircuit in a netlist."""
    cells, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            current = tokens[1]
            cells[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif word == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    return cells


# -----------------------------------------------------------------------------
# Schematic names
# -----------------------------------------------------------------------------

def flatten(cells, cell, nets=None, path=""):
    """Kit devices of a schematic cell as (name, nets, model, parameters),
    with inner nets named as the extraction names them (x1/n becomes x1_n)."""
    ports, body = cells[cell]
    nets = nets or {port: port for port in ports}
    devices = []

    def net(name):
        return nets.get(name, f"{path}{name}")

    for line in body:
        name, terminals, model, parameters = split_device(line)
        if model.startswith(KIT):
            devices.append((f"{path}{name}".lower(), [net(t) for t in terminals], model, parameters))
        elif model in cells:
            child_ports = cells[model][0]
            if len(child_ports) != len(terminals):
                raise NetlistError(f"{name} has {len(terminals)} nets for {model}'s {len(child_ports)} ports")
            mapping = {port: net(t) for port, t in zip(child_ports, terminals)}
            devices += flatten(cells, model, mapping, f"{path}{name}_")
        elif name[0].lower() == "x":
            raise NetlistError(f"{name} calls {model}, which no schematic file defines")
    return devices


def signature(nets, model, parameters):
    drain, gate, source, bulk = nets
    return model, gate, bulk, frozenset((drain, source)), float(parameters["l"])


def schematic_names(cells, cell):
    names = defaultdict(list)
    for name, nets, model, parameters in flatten(cells, cell):
        if MOSFET.match(model):
            names[signature(nets, model, parameters)].append(name)
    return {key: sorted(found)[0] for key, found in names.items()}


# -----------------------------------------------------------------------------
# Merging
# -----------------------------------------------------------------------------

def number(text):
    return float(text)


def merge(ports, body, names):
    """Body lines with the fingers merged, and (fingers, devices, dropped)."""
    groups = defaultdict(list)
    kept, order = [], []
    dropped = 0
    for line in body:
        if line.split()[0][0].lower() != "x":
            kept.append(line)
            continue
        name, nets, model, parameters = split_device(line)
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if not MOSFET.match(model):
            kept.append(line)
            continue
        if len(nets) != 4 or "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"not a four-terminal MOSFET with w and l: {line}")
        if number(parameters.get("nf", "1")) != 1 or "m" in parameters or "mult" in parameters:
            raise NetlistError(f"a finger already carries nf, m or mult: {line}")
        key = signature(nets, model, parameters) + (number(parameters["w"]),)
        if key not in groups:
            order.append(key)
        groups[key].append((name, nets, parameters))

    merged = []
    for key in order:
        fingers = groups[key]
        model, gate, bulk, _, length, width = key
        drain, _, source, _ = fingers[0][1]
        areas = dict.fromkeys(AREAS, 0.0)
        for _, nets, parameters in fingers:
            swapped = nets[0] != drain
            for area in AREAS:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area] if swapped else area
                areas[area] += number(parameters.get(side, "0"))
        name = names.get(key[:5], fingers[0][0])
        count = len(fingers)
        sizes = " ".join(f"{area}={areas[area] / count:.6g}" for area in AREAS)
        copies = f" m={count} mult={count}" if count > 1 else ""
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} "
                      f"w={width:.6g} l={length:.6g} {sizes}{copies}")
    fingers = sum(len(group) for group in groups.values())
    return merged + kept, (fingers, len(merged), dropped)


def main(argv):
    if len(argv) < 4:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    extracted, out, schematics = Path(argv[1]), Path(argv[2]), [Path(p) for p in argv[3:]]
    try:
        layout_cells = subckts(extracted.read_text())
        if len(layout_cells) != 1:
            raise NetlistError(f"{extracted} holds {len(layout_cells)} subcircuits, not one")
        (cell, (ports, body)), = layout_cells.items()
        schematic_cells = {}
        for path in schematics:
            schematic_cells.update(subckts(path.read_text()))
        if cell not in schematic_cells:
            raise NetlistError(f"no schematic file defines {cell}")
        names = schematic_names(schematic_cells, cell)
        lines, (fingers, devices, dropped) = merge(ports, body, names)
    except (OSError, NetlistError, KeyError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    used = [line.split()[0].lower() for line in lines]
    repeated = sorted({name for name in used if used.count(name) > 1})
    if repeated:
        print(f"merge_fingers: names used twice: {' '.join(repeated)}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* {cell}, Magic's extraction with parallel fingers merged",
            f"* Written by scripts/merge_fingers.py from {extracted}.",
            f".subckt {cell} {' '.join(ports)}"] + lines + [f".ends {cell}"]
    out.write_text("\n".join(text) + "\n")
    print(f"{out}: {fingers} fingers into {devices} devices, {dropped} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
