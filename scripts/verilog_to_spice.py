#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# verilog_to_spice.py    gate netlist to kit-cell SPICE subcircuit
# ---------------------------------------------------------------------------
"""Generates a SPICE subcircuit from a flat Yosys gate netlist.

The output file is generated and must not be edited or committed. Every cell
becomes an instance of the kit's own subcircuit with the kit's pin order.
Anything that cannot be mapped stops the script with an error.
"""

import argparse
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"


class MappingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

def read_kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE file."""
    pins = {}
    logical = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)
    for line in logical:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise MappingError(f"no .subckt found in {path}")
    return pins


# ---------------------------------------------------------------------------
# Verilog netlist
# ---------------------------------------------------------------------------

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_netlist(text, top):
    text = strip_comments(text)
    if "\\" in text:
        raise MappingError("escaped identifiers are not supported")

    modules = re.findall(r"\bmodule\s+(" + IDENTIFIER + r")", text)
    if modules != [top]:
        raise MappingError(f"expected exactly one module {top}, found {modules}")
    body = re.search(r"\bmodule\s+" + top + r"\s*\((.*?)\)\s*;(.*)\bendmodule\b",
                     text, flags=re.S)
    if not body:
        raise MappingError(f"cannot read the header of module {top}")
    port_order = [name.strip() for name in body.group(1).split(",") if name.strip()]

    widths = {}
    directions = {}
    instances = []
    aliases = []
    for statement in body.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue

        declaration = re.fullmatch(r"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(.+)",
                                   statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            if msb is not None and int(lsb) != 0:
                raise MappingError(f"bus with a non-zero low index: {statement}")
            width = int(msb) + 1 if msb is not None else 1
            for name in names.split(","):
                name = name.strip()
                if not re.fullmatch(IDENTIFIER, name):
                    raise MappingError(f"cannot read declaration: {statement}")
                if widths.get(name, width) != width:
                    raise MappingError(f"width of {name} declared twice differently")
                widths[name] = width
                if kind != "wire":
                    directions[name] = kind
            continue

        assignment = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", statement)
        if assignment:
            aliases.append(assignment.groups())
            continue

        instance = re.fullmatch(r"(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)",
                                statement)
        if instance:
            cell, name, connections = instance.groups()
            pins = {}
            for item in re.split(r",\s*(?=\.)", connections.strip()):
                pin = re.fullmatch(r"\.(" + IDENTIFIER + r")\s*\(\s*(.*?)\s*\)", item.strip())
                if not pin:
                    raise MappingError(f"{name}: cannot read connection '{item}'")
                if pin.group(1) in pins:
                    raise MappingError(f"{name}: pin {pin.group(1)} connected twice")
                pins[pin.group(1)] = pin.group(2)
            instances.append((cell, name, pins))
            continue

        raise MappingError(f"unsupported construct: {statement}")

    for name in port_order:
        if name not in directions:
            raise MappingError(f"port {name} has no direction")
    return port_order, widths, instances, aliases


# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

class Nets:
    """Verilog bits to SPICE node names, with assign statements merged."""

    def __init__(self, widths, ports):
        self.widths = widths
        self.ports = set(ports)
        self.parent = {}

    def bit(self, reference):
        if re.fullmatch(r"\d*'[bBhHdDoO].*|\d+", reference):
            raise MappingError(f"constant {reference} in the netlist, which hilomap should have mapped")
        if reference.startswith("{"):
            raise MappingError(f"concatenation {reference} is not supported")
        select = re.fullmatch(r"(" + IDENTIFIER + r")(?:\[(\d+)\])?", reference)
        if not select:
            raise MappingError(f"cannot read net {reference}")
        name, index = select.group(1), select.group(2)
        if name not in self.widths:
            raise MappingError(f"net {name} is not declared")
        width = self.widths[name]
        if index is None:
            if width != 1:
                raise MappingError(f"whole bus {name} used where one bit is expected")
            return (name, None)
        if int(index) >= width:
            raise MappingError(f"{reference} is out of range")
        return (name, int(index)) if width > 1 else (name, None)

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, left, right):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        if left[0] in self.ports and right[0] in self.ports:
            raise MappingError(f"ports {left} and {right} are shorted by an assign")
        if right[0] in self.ports:
            left, right = right, left
        self.parent[right] = left

    def node(self, bit):
        name, index = self.find(bit)
        if name in self.ports:
            return name if index is None else f"{name}{index}"
        return name if index is None else f"{name}_{index}"


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

def write_spice(netlist_path, kit_path, top, expected_ports, out_path):
    kit_pins = read_kit_pins(kit_path)
    with open(netlist_path) as handle:
        port_order, widths, instances, aliases = parse_netlist(handle.read(), top)

    nets = Nets(widths, port_order)
    for left, right in aliases:
        nets.join(nets.bit(left), nets.bit(right))

    subckt_ports = []
    for name in port_order:
        if widths[name] == 1:
            subckt_ports.append(nets.node((name, None)))
        else:
            subckt_ports.extend(f"{name}{index}" for index in range(widths[name]))
    if expected_ports is not None:
        if sorted(subckt_ports) != sorted(expected_ports):
            raise MappingError(f"ports {subckt_ports} differ from {expected_ports}")
        subckt_ports = list(expected_ports)
    for supply in ("vdd", "vss"):
        if supply in subckt_ports or supply in widths:
            raise MappingError(f"net {supply} clashes with the supply node")
    subckt_ports += ["vdd", "vss"]

    # Internal node names must stay distinct from port names
    owners = {}
    for name in widths:
        bits = [(name, None)] if widths[name] == 1 else [(name, i) for i in range(widths[name])]
        for bit in bits:
            node = nets.node(bit)
            root = nets.find(bit)
            if owners.setdefault(node, root) != root:
                raise MappingError(f"two nets map to SPICE node {node}")

    lines = []
    instance_names = set()
    cell_count = {}
    for cell, name, pins in instances:
        if cell not in kit_pins:
            raise MappingError(f"{name}: cell {cell} is not in {kit_path}")
        spice_name = "X" + name
        if spice_name in instance_names:
            raise MappingError(f"instance name {spice_name} repeats")
        instance_names.add(spice_name)

        unknown = set(pins) - set(kit_pins[cell])
        if unknown:
            raise MappingError(f"{name}: {cell} has no pin {sorted(unknown)}")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in POWER_PINS:
                if pin in pins:
                    raise MappingError(f"{name}: supply pin {pin} is wired in the netlist")
                nodes.append(POWER_PINS[pin])
            elif pin not in pins:
                raise MappingError(f"{name}: pin {pin} of {cell} is not connected")
            elif pins[pin] == "":
                # Explicitly open output, such as the unused side of conb
                nodes.append(f"open_{name}_{pin}")
            else:
                nodes.append(nets.node(nets.bit(pins[pin])))
        lines.append(f"{spice_name} {' '.join(nodes)} {cell}")
        cell_count[cell] = cell_count.get(cell, 0) + 1

    if not lines:
        raise MappingError("the netlist holds no cells")

    with open(out_path, "w") as handle:
        handle.write(f"* {out_path}    generated by scripts/verilog_to_spice.py\n")
        handle.write(f"* from {netlist_path}, do not edit or commit\n")
        handle.write(f"* {len(lines)} cells of the kit's {kit_path.split('/')[-1]}\n\n")
        handle.write(f".subckt {top} {' '.join(subckt_ports)}\n")
        for line in lines:
            handle.write(line + "\n")
        handle.write(f".ends {top}\n")
    return cell_count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--kit", required=True, help="the kit's cell SPICE file")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", help="subcircuit port order, space separated")
    arguments = parser.parse_args()

    expected = arguments.ports.split() if arguments.ports else None
    try:
        cell_count = write_spice(arguments.netlist, arguments.kit, arguments.top,
                                 expected, arguments.output)
    except (MappingError, OSError) as error:
        sys.exit(f"verilog_to_spice: error: {error}")
    total = sum(cell_count.values())
    print(f"verilog_to_spice: {arguments.output}: {total} cells")
    for cell in sorted(cell_count):
        print(f"  {cell_count[cell]:4d}  {cell}")


if __name__ == "__main__":
    main()
