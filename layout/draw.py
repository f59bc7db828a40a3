import math
import os
import subprocess
from pathlib import Path

import klayout.db as db

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

# GDS LAYERS
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

# CUTS
# lower layer, upper layer, cut size, cut space, lower enclosure, upper enclosure
VIAS = {
    "mcon": ("li", "m1", 0.17, 0.19, 0.05, 0.06),
    "via1": ("m1", "m2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("m2", "m3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("m3", "m4", 0.20, 0.20, 0.09, 0.065),
    "via4": ("m4", "m5", 0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]
CUT_BETWEEN = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3", ("m4", "m5"): "via4"}


REGIONS = {"mvdeep_nwell": "mvdeep_nwell_draw", "subconn": "subconn_draw"}


def make_devices(specs, folder):
    """Draws each kit device with Magic's generators and returns the cells by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        stale.unlink()
    regions = {name: (device, params) for name, (device, params) in specs.items() if device in REGIONS}
    lines = []
    for name, (device, params) in regions.items():
        # Drawn by the kit's own procedure around a box centred on the origin
        width, height = params["w"], params["h"]
        lines += [f"load {name}", f"box values -{width / 2}um -{height / 2}um {width / 2}um {height / 2}um",
                  f"sky130::{REGIONS[device]}"]
        for x0, y0, x1, y1 in params.get("nwell", []):
            lines += [f"box values {x0}um {y0}um {x1}um {y1}um", "paint nwell"]
        lines += [f"gds write {name}.gds"]
    lines += ["load devices", "box 0 0 0 0"]
    for name, (device, params) in specs.items():
        if name in regions:
            continue
        words = " ".join(f"{key} {value}" for key, value in params.items())
        lines.append(f"magic::gencell sky130::{device} {name} {words}")
    lines.append("set out [open names.txt w]")
    for name in specs:
        if name in regions:
            lines.append(f'puts $out "{name} {name}"')
        else:
            lines.append(f'puts $out "{name} [instance list celldef {name}]"')
    lines += ["close $out", "gds write devices.gds", "quit -noprompt"]
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")
    rc = PDK / "libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "devices.tcl"],
                         cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    names = folder / "names.txt"
    if run.returncode != 0 or not (folder / "devices.gds").exists() or not names.exists():
        raise SystemExit(f"Magic failed to draw the devices:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    layout = db.Layout()
    layout.read(str(folder / "devices.gds"))
    for name in regions:
        layout.read(str(folder / f"{name}.gds"))
    cells = {}
    for line in names.read_text().split("\n"):
        if line.strip():
            name, cell = line.split()
            cells[name] = layout.cell(cell)
    return layout, cells


def finish(layout, top, path):
    """Drops every cell that the top does not use and writes the GDS."""
    keep = {top.cell_index()} | set(top.called_cells())
    for cell in list(layout.each_cell()):
        if cell.cell_index() not in keep:
            layout.delete_cell(cell.cell_index())
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.dbu = layout.dbu

    def layer(self, name):
        number, datatype = LAYERS[name] if name in LAYERS else name
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(layer)).insert(db.DBox(x0, y0, x1, y1))

    def via(self, cut, x0, y0, x1, y1):
        """An array of cuts that fills the box, with both metals grown around it."""
        lower, upper, size, space, enclose_lower, enclose_upper = VIAS[cut]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        enclose = max(enclose_lower, enclose_upper)
        nx = max(1, math.floor((x1 - x0 - 2 * enclose + space) / (size + space) + 1e-9))
        ny = max(1, math.floor((y1 - y0 - 2 * enclose + space) / (size + space) + 1e-9))
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        cx, cy = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        left, bottom = snap(cx - span_x / 2), snap(cy - span_y / 2)
        for i in range(nx):
            for j in range(ny):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(cut, x, y, x + size, y + size)
        right, top = left + span_x, bottom + span_y
        self.box(lower, min(x0, left - enclose_lower), min(y0, bottom - enclose_lower),
                 max(x1, right + enclose_lower), max(y1, top + enclose_lower))
        self.box(upper, min(x0, left - enclose_upper), min(y0, bottom - enclose_upper),
                 max(x1, right + enclose_upper), max(y1, top + enclose_upper))

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Cuts from one metal up to another over the same box."""
        start, end = STACK.index(lower), STACK.index(upper)
        for index in range(start, end):
            self.via(CUT_BETWEEN[(STACK[index], STACK[index + 1])], x0, y0, x1, y1)

    def label(self, metal, name, x0, y0, x1, y1):
        self.box(metal, x0, y0, x1, y1)
        self.box(PINS[metal], x0, y0, x1, y1)
        text = db.DText(name, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2)))
        self.cell.shapes(self.layer(LABELS[metal])).insert(text)

    def place(self, device, x, y, mirror=False, angle=0):
        """Places a cell with its own origin at (x, y), mirrored left to right or turned."""
        trans = db.DCplxTrans(1, (angle + 180) % 360 if mirror else angle, mirror, x, y)
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))
        return Device(device, trans)


def snap(value, grid=0.005):
    return round(value / grid) * grid


class Device:
    """Where the pieces of a placed kit device are, in the top cell's um."""

    def __init__(self, cell, trans):
        self.cell = cell
        self.trans = trans
        layout = cell.layout()
        self.dbu = layout.dbu

        def boxes(name):
            number, datatype = LAYERS[name]
            index = layout.find_layer(number, datatype)
            if index is None:
                return []
            region = db.Region(cell.begin_shapes_rec(index))
            return [self._box(polygon.bbox()) for polygon in region.merged().each()]

        self.bbox = self._box(cell.bbox())
        diff = boxes("diff")
        self.diff = _union(diff) if diff else None
        taps = boxes("tap")
        self.ring = _union(taps) if taps else None
        self.li = boxes("li")
        self.metal1 = boxes("m1")
        self.metal3 = boxes("m3")
        self.metal4 = boxes("m4")
        if self.diff:
            x0, y0, x1, y1 = self.diff
            inside = [b for b in self.metal1 if b[1] >= y0 - 0.2 and b[3] <= y1 + 0.2 and b[0] > x0 - 0.3 and b[2] < x1 + 0.3]
            self.strips = sorted(inside, key=lambda b: b[0])
            self.gates_top = sorted([b for b in self.metal1 if b[1] >= y1 and b not in inside and (not self.ring or b[3] < self.ring[3] - 0.3)], key=lambda b: b[0])
            self.gates_bottom = sorted([b for b in self.metal1 if b[3] <= y0 and b not in inside and (not self.ring or b[1] > self.ring[1] + 0.3)], key=lambda b: b[0])

    def _box(self, box):
        dbox = self.trans * db.DBox(box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu)
        return (snap(dbox.left), snap(dbox.bottom), snap(dbox.right), snap(dbox.top))


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def fingers(canvas, device, x, left, right, even_left=True, pitch=0.9, height=0.5):
    """Metal 2 bars across a device's strips, each strip's bars cut down to the spine of its side.

    left and right are spans of metal 3 beside x (left may be None when every strip goes right, and the
    other way round). Even strips go to the left spine when even_left is true.
    """
    strips = device.strips
    first, last = strips[0][0], strips[-1][2]
    y0, y1 = strips[0][1], strips[0][3]
    count = max(1, int((y1 - y0 - 1.4) / pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        centre = start + index * pitch
        bottom, top = centre - height / 2, centre + height / 2
        to_left = (index % 2 == 0) == even_left
        if left is None:
            to_left = False
        if right is None:
            to_left = True
        canvas.box("m2", first - 0.1, bottom, last + 0.1, top)
        for number, strip in enumerate(strips):
            if number % 2 == index % 2 or left is None or right is None:
                canvas.via("via1", strip[0] - 0.045, centre - 0.16, strip[2] + 0.045, centre + 0.16)
        span = left if to_left else right
        canvas.via("via2", x + span[0] + 0.1, bottom, x + span[1] - 0.1, top)
