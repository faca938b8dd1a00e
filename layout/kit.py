"""The kit's SG13_dev PCells and layers for the layout scripts of this directory.

Each block script places PCells one at a time and draws its own wires; this module only loads the
kit's library and writes the finished cell.
"""
import atexit
import os
import shutil
import sys
import tempfile

_KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_KIT, os.path.join(_KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# The kit's library writes preprocessed modules under fixed names in the temporary folder and removes them
# once loaded, so two scripts that load it at once (two planted faults' builds) remove each other's files.
# Each script loads it from a temporary folder of its own.
_PRIVATE = tempfile.mkdtemp(prefix="kit-")
atexit.register(shutil.rmtree, _PRIVATE, True)
tempfile.tempdir = _PRIVATE
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# (layer, datatype) of the kit's layer map
ACTIV, GATPOLY, CONT, PSD, NSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (7, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}


class Block:
    """One top cell named as the block, in um."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def place(self, pcell, params, x=0.0, y=0.0, rot=0):
        """Place one kit PCell with its lower left bounding-box corner at (x, y); return its box."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        trans = db.DCplxTrans(1.0, rot, False, 0, 0)
        box = cell.dbbox().transformed(trans)
        trans = db.DCplxTrans(1.0, rot, False, x - box.left, y - box.bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def place_at(self, pcell, params, x, y):
        """Place one kit PCell with its own origin at (x, y); return its box."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        outline = cell.dbbox()
        return self.place(pcell, params, x + outline.left, y + outline.bottom)

    def place_active(self, pcell, params, x=0.0, y=0.0):
        """Place one kit PCell with the lower left corner of its Activ at (x, y); return its Activ box."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        active = db.Region(cell.begin_shapes_rec(self.layout.layer(*ACTIV))).bbox().to_dtype(self.layout.dbu)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - active.left, y - active.bottom)))
        return db.DBox(x, y, x + active.width(), y + active.height())

    def via_stack(self, bottom, top, x, y, columns=2, rows=2):
        """The kit's via stack from layer name bottom to top, centred on (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        cell = self.layout.create_cell("via_stack", "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell.dbbox().moved(x, y)

    def box(self, layer, x, y, half_x, half_y=None):
        """A rectangle centred on (x, y)."""
        half_y = half_x if half_y is None else half_y
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via1(self, x, y):
        self.box(METAL1, x, y, 0.16)
        self.box(VIA1, x, y, 0.095)
        self.box(METAL2, x, y, 0.145)

    def via2(self, x, y):
        self.box(METAL2, x, y, 0.145)
        self.box(VIA2, x, y, 0.095)
        self.box(METAL3, x, y, 0.145)

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))

    def layer_boxes(self, pcell_box_layer):
        """Every box of a layer in the cell and its children, flattened, in um."""
        region = db.Region(self.top.begin_shapes_rec(self.layout.layer(*pcell_box_layer)))
        return [p.bbox().to_dtype(self.layout.dbu) for p in region.each()]

    def write(self, folder="build/layout"):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        return path


class Channel:
    """Metal3 buses, one a net at a fixed pitch, reached from device pins by Metal2 drops."""

    def __init__(self, block, order, pitch=0.7, base=0.6):
        self.block = block
        self.y = {net: base + pitch * index for index, net in enumerate(order)}
        self.drops = []
        self.points = {net: [] for net in order}
        self.pins = {net: [] for net in order}

    def span(self, net, y):
        return min(y, self.y[net]), max(y, self.y[net])

    def conflict(self, x, low, high):
        return any(abs(other_x - x) < 0.5 and low < other_high + 0.4 and other_low < high + 0.4
                   for other_x, other_low, other_high in self.drops)

    def free(self, pins):
        return not any(self.conflict(x, *self.span(net, y)) for net, x, y, _ in pins)

    def route(self, pins):
        """Drop every pin on Metal2 to its net's bus; pins on Metal1 get a via1 first."""
        for net, x, y, on_metal1 in pins:
            low, high = self.span(net, y)
            if on_metal1:
                self.block.via1(x, y)
            self.block.rect(METAL2, x - 0.12, low - 0.145, x + 0.12, high + 0.145)
            self.block.via2(x, self.y[net])
            self.drops.append((x, low, high))
            self.points[net].append(x)
            self.pins[net].append(x)

    def draw(self):
        for net, points in self.points.items():
            if points:
                self.block.rect(METAL3, min(points) - 0.3, self.y[net] - 0.15, max(points) + 0.3, self.y[net] + 0.15)


def terminals(l, x, edge, up):
    """Drain, gate and source contact points of a one-finger device whose pins sit on its Activ edge."""
    sign = 1 if up else -1
    pad_y = edge - sign * 0.16
    if l >= 1:
        gate = (x + 0.34 + l / 2, edge + sign * 0.22)
    else:
        # short gate, contact beside the source so the three drops keep their spacing
        gate = (x - 0.42, edge + sign * 0.29)
    return {"d": (x + l + 0.53, pad_y), "g": gate, "s": (x + 0.15, pad_y)}


def mos_fingers(block, box):
    """Activ and Metal1 geometry of a placed MOS PCell: (active box, source/drain stripe boxes, poly fingers)."""
    found = {}
    for lay in (ACTIV, METAL1, GATPOLY):
        region = db.Region(block.top.begin_shapes_rec_overlapping(block.layout.layer(*lay), box.to_itype(block.layout.dbu)))
        found[lay] = sorted((p.bbox().to_dtype(block.layout.dbu) for p in region.merged().each()), key=lambda b: b.left)
    active = max(found[ACTIV], key=lambda b: b.area())
    stripes = [b for b in found[METAL1] if b.bottom >= active.bottom - 1e-6 and b.top <= active.top + 1e-6]
    fingers = [b for b in found[GATPOLY]]
    return active, stripes, fingers
