# -----------------------------------------------------------------------------
# kit.py    SKY130 layers, kit devices and drawing helpers
# -----------------------------------------------------------------------------

import os
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
BUILD = Path(__file__).resolve().parent.parent / "build"

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

LAYERS = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "li1":     (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "capm":    (89, 44),
    "substrate_cut": (81, 53),
}

LABELS = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# cut size, cut spacing, lower and upper metal enclosure, all in um
# Enclosures are the larger of each rule's two values, on every side, so a
# via needs no thought about which edges carry the wider one.
VIAS = {
    "mcon": (0.17, 0.19, "li1", 0.08, "met1", 0.06),
    "via1": (0.15, 0.17, "met1", 0.085, "met2", 0.085),
    "via2": (0.20, 0.20, "met2", 0.085, "met3", 0.065),
    "via3": (0.20, 0.20, "met3", 0.09, "met4", 0.065),
}

# least area of a metal pad, um2
MIN_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
STACK = ["li1", "met1", "met2", "met3", "met4"]
CUTS = ["mcon", "via1", "via2", "via3"]


def grid(value):
    """value snapped to the 5 nm grid"""
    return round(value / 0.005) * 0.005


# -----------------------------------------------------------------------------
# Kit devices from Magic's generators
# -----------------------------------------------------------------------------


def generate(devices, folder):
    """Write each kit device as its own GDS through Magic's sky130 generators.

    devices maps a cell name to (device, parameters), for example
    {"pair_m1": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 6.25, "l": 5})}.
    Returns the GDS path of every cell.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, (device, parameters) in devices.items():
        lines.append(f"load {name} -silent")
        lines.append(f"set p [sky130::{device}_defaults]")
        for key, value in parameters.items():
            lines.append(f"dict set p {key} {value}")
        lines.append(f"sky130::{device}_draw $p")
        lines.append(f"gds write {folder.resolve() / name}.gds")
    lines.append("quit -noprompt")
    with tempfile.TemporaryDirectory() as work:
        script = Path(work) / "generate.tcl"
        script.write_text("\n".join(lines) + "\n")
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
            cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    paths = {name: folder / f"{name}.gds" for name in devices}
    missing = [name for name, path in paths.items() if not path.exists()]
    if run.returncode != 0 or missing:
        raise RuntimeError(f"Magic did not write {missing or 'every cell'}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return paths


def load(layout, path):
    """Read one generated device into layout and return its cell."""
    name = Path(path).stem
    source = db.Layout()
    source.read(str(path))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def build(draw, folder):
    """A new layout holding what draw(layout, device_folder) builds, written to build/gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout, BUILD / "devices" / folder)
    out = BUILD / "gds" / f"{cell.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = cell.dbbox()
    print(f"{out}: {box.width():.2f} x {box.height():.2f} um")
    return cell


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def layer(self, name):
        number, datatype = LAYERS[name] if name in LAYERS else LABELS[name.removesuffix(".label")]
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def wire(self, layer, points, width):
        """A path of straight segments with square ends."""
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.cell.shapes(self.layer(layer)).insert(path)

    def via(self, cut, x, y, columns=1, rows=1, pitch=None):
        """An array of one cut, centred on (x, y), with both metals around it."""
        size, spacing, lower, lower_enclosure, upper, upper_enclosure = VIAS[cut]
        pitch = pitch or size + spacing
        width = size + (columns - 1) * pitch
        height = size + (rows - 1) * pitch
        left, bottom = x - width / 2, y - height / 2
        for column in range(columns):
            for row in range(rows):
                cx, cy = left + column * pitch, bottom + row * pitch
                self.box(cut, cx, cy, cx + size, cy + size)
        for metal, enclosure in ((lower, lower_enclosure), (upper, upper_enclosure)):
            self.box(metal, left - enclosure, bottom - enclosure,
                     left + width + enclosure, bottom + height + enclosure)

    def stack(self, lower, upper, x, y, columns=1, rows=1):
        """Cuts from metal lower up to metal upper at one place."""
        first, last = STACK.index(lower), STACK.index(upper)
        for level in range(first, last):
            self.via(CUTS[level], x, y, columns, rows)

        # A lone pad between two cuts can fall under its metal's least area.
        for metal in STACK[first + 1:last]:
            half = MIN_AREA[metal] ** 0.5 / 2 + 0.005
            self.box(metal, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y):
        """A port label on the metal's label purpose."""
        number, datatype = LABELS[metal]
        self.cell.shapes(self.layout.layer(number, datatype)).insert(
            db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, child, x, y, rotation=0, mirror=False):
        """An instance of child with its origin at (x, y); mirror flips about the y axis."""
        # DCplxTrans mirrors about the x axis, so a turn of 180 degrees more mirrors about y
        trans = db.DCplxTrans(1, rotation + (180 if mirror else 0), mirror, x, y)
        return self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def shapes_of(self, child, layer):
        """Boxes of one layer in child, in child's own um, sorted by x then y."""
        boxes = []
        iterator = child.begin_shapes_rec(self.layer(layer))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                boxes.append(shape.dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return sorted(boxes, key=lambda box: (box.left, box.bottom))
