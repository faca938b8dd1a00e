import sys

import kit
from kit import db, ACTIV, PSD, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5

CUT = 0.19
ARRAY_PITCH = 0.48           # cut pitch of via arrays, rule Vn.b1
PAD = 0.4                    # landing pads of 0.16 um2, above the 0.144 um2 minimum
SIGNAL = 0.4
SUPPLY = 1.0
GAP = 1.0
RING = 1.0
PORT_LABEL = {METAL2: (10, 25), METAL4: (50, 25), METAL5: (67, 25)}
CUTS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}
ABOVE = {METAL1: METAL2, METAL2: METAL3, METAL3: METAL4, METAL4: METAL5}

macro = kit.Block("rectifier")


def outline(layout, cell, x_from):
    """Bounding box of a cell's drawn shapes right of x_from, in its own um."""
    region = db.Region()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (0, 2):
            region += db.Region(cell.begin_shapes_rec(index))
    return (region & db.Region(db.DBox(x_from, -1e4, 1e4, 1e4).to_itype(layout.dbu))).bbox().to_dtype(layout.dbu)


class Placed:
    """One block read from the GDS of its own script and placed by the lower left corner of its bounding box."""

    def __init__(self, name):
        self.source = db.Layout()
        self.source.read(f"build/layout/{name}.gds")
        self.name = name
        self.cell = self.source.top_cell()
        self.ports = {}
        for index in self.source.layer_indexes():
            for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                metal = self.source.find_layer(self.source.get_info(index).layer, 0)
                self.ports[shape.dtext.string] = (shape.dtext.x, shape.dtext.y, metal)

    def place(self, x, y, flip=False):
        copy = macro.layout.create_cell(self.name)
        copy.copy_tree(self.cell)

        # the macro's ports are labelled on its own top cell, so the blocks' labels are dropped
        for index in macro.layout.layer_indexes():
            if macro.layout.get_info(index).datatype == 25:
                for cell in [copy.cell_index(), *copy.called_cells()]:
                    macro.layout.cell(cell).shapes(index).clear()

        turn = db.DCplxTrans(1.0, 0, flip, 0, 0)
        box = self.cell.dbbox().transformed(turn)
        self.trans = db.DCplxTrans(x - box.left, y - box.bottom) * turn
        macro.top.insert(db.DCellInstArray(copy.cell_index(), self.trans))
        self.box = self.cell.dbbox().transformed(self.trans)
        return self

    def at(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y

    def port_end(self, net, end, inset=0.3):
        """A point inset from the top or bottom end of the metal drop under a port label."""
        x, y, metal = self.ports[net]
        dbu = self.source.dbu
        shapes = db.Region(self.cell.shapes(metal)).merged()
        drop = next(p.bbox().to_dtype(dbu) for p in shapes.each() if p.bbox().to_dtype(dbu).contains(db.DPoint(x, y)))
        return self.at(x, drop.top - inset if end == "top" else drop.bottom + inset)


def square(layer, x, y, size):
    macro.box(layer, x, y, size / 2)


def stack(point, bottom, top):
    """Single cuts from layer bottom up to layer top, with a pad on each layer above bottom."""
    layer = bottom
    while layer != top:
        square(CUTS[layer], *point, CUT)
        layer = ABOVE[layer]
        square(layer, *point, PAD)


def via_array(cut, x1, y1, x2, y2):
    columns = int((x2 - x1 - 0.1 - CUT) / ARRAY_PITCH) + 1
    rows = int((y2 - y1 - 0.1 - CUT) / ARRAY_PITCH) + 1
    left = (x1 + x2 - (columns - 1) * ARRAY_PITCH) / 2
    bottom = (y1 + y2 - (rows - 1) * ARRAY_PITCH) / 2
    for column in range(columns):
        for row in range(rows):
            square(cut, left + column * ARRAY_PITCH, bottom + row * ARRAY_PITCH, CUT)


def plates(bottom, top, x1, y1, x2, y2):
    """Via arrays and plates over one box from layer bottom up to layer top."""
    layer = bottom
    while layer != top:
        via_array(CUTS[layer], x1, y1, x2, y2)
        layer = ABOVE[layer]
        macro.rect(layer, x1, y1, x2, y2)


def wire(layer, width, *points):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        macro.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def guard_ring(box):
    """ptap strips on the four sides of box, 0.3 um apart at the corners and closed there with Activ and Metal1."""
    inner = box.enlarged(-RING, -RING)
    for x1, y1, x2, y2 in (
        (box.left, box.bottom, box.right, inner.bottom),
        (box.left, inner.top, box.right, box.top),
        (box.left, inner.bottom + 0.3, inner.left, inner.top - 0.3),
        (inner.right, inner.bottom + 0.3, box.right, inner.top - 0.3),
    ):
        macro.place_active("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
    for x1, x2 in ((box.left, inner.left), (inner.right, box.right)):
        for y1, y2 in ((inner.bottom - 0.1, inner.bottom + 0.4), (inner.top - 0.4, inner.top + 0.1)):
            macro.rect(ACTIV, x1, y1, x2, y2)
            macro.rect(PSD, x1 - 0.03, y1, x2 + 0.03, y2)
            macro.rect(METAL1, x1 + 0.08, y1 - 0.4, x2 - 0.08, y2 + 0.4)


def port(layer, net, x, y):
    macro.top.shapes(macro.layout.layer(*PORT_LABEL[layer])).insert(db.DText(net, x, y))


# placement, bottom to top: the bridge in its guard ring on the bottom edge, the series switch above its
# right half, the comparator with its empty lower right corner over both, and the bias reference turned
# over so that its ports face the comparator's
bridge = Placed("bridge").place(90.26, GAP + RING + 0.5)
ring_box = bridge.box.enlarged(GAP + RING, GAP + RING)
switch = Placed("series_switch").place(158.5, ring_box.top + GAP)
comparator = Placed("comparator")
corner = outline(comparator.source, comparator.cell, switch.box.left - GAP - comparator.cell.dbbox().left)
comparator.place(0.0, switch.box.top + GAP - (corner.bottom - comparator.cell.dbbox().bottom))
bias = Placed("bias").place(0.0, comparator.box.top + GAP, flip=True)
guard_ring(ring_box)

# power path, strapped at 1 mA per um of metal width for the 3 mA peak
VRECT_STRAP = (167.0, 182.0)
VOUT_STRAP = 184.5
BUS = 3.0
right = switch.box.right
x1, x2 = VRECT_STRAP
vrect_bus = bridge.at(0.0, 41.5)[1], bridge.at(0.0, 44.5)[1]
switch_vrect = switch.at(0.0, 5.2)[1], switch.at(0.0, 9.8)[1]
switch_vout = switch.at(0.0, 0.2)[1], switch.at(0.0, 4.8)[1]
plates(METAL2, METAL4, x1, vrect_bus[0], x2, vrect_bus[1])
macro.rect(METAL4, x1, vrect_bus[0], x2, switch_vrect[1])
via_array(VIA3, x1, switch_vrect[0], x2, switch_vrect[1])
via_array(VIA3, VOUT_STRAP, switch_vout[0], switch.at(32.3, 0.0)[0], switch_vout[1])
macro.rect(METAL4, VOUT_STRAP, switch_vout[0], right, switch_vout[1])
port(METAL4, "vout", right - 0.5, sum(switch_vout) / 2)

# transducer terminals down to the bottom edge, beside the bridge and over its guard ring
middle_bus = bridge.at(0.0, 21.0)[1], bridge.at(0.0, 24.0)[1]
inp_x = bridge.at(0.0, 0.0)[0] - 0.3
macro.rect(METAL2, inp_x - BUS, 0.0, inp_x, middle_bus[1])
macro.rect(METAL2, inp_x - BUS, middle_bus[0], inp_x + 0.5, middle_bus[1])
port(METAL2, "inp", inp_x - BUS / 2, 0.5)
inn_x = bridge.at(114.0, 0.0)[0] + 0.3
macro.rect(METAL2, inn_x, 0.0, inn_x + BUS, middle_bus[1])
macro.rect(METAL2, inn_x - 0.5, middle_bus[0], inn_x + BUS, middle_bus[1])
port(METAL2, "inn", inn_x + BUS / 2, 0.5)

# vss: the bridge's bus runs down to the edge, where the guard ring and every other block's vss join it
vss_pin = (152.0, 162.0)
macro.rect(METAL2, vss_pin[0], 0.0, vss_pin[1], bridge.at(0.0, 1.0)[1])
via_array(VIA1, vss_pin[0], ring_box.bottom, vss_pin[1], ring_box.bottom + RING)
port(METAL2, "vss", sum(vss_pin) / 2, 0.5)
star = (switch.at(-3.1, 0.0)[0], 1.0)
plates(METAL2, METAL4, star[0] - 0.5, star[1] - 0.5, star[0] + 0.5, star[1] + 0.5)
switch_vss = switch.at(-3.1, 16.1)
stack(switch_vss, METAL3, METAL4)
wire(METAL4, 0.6, switch_vss, star)
left_vss = bias.port_end("vss", "bottom")
stack(comparator.port_end("vss", "bottom"), METAL2, METAL4)
stack(left_vss, METAL2, METAL4)
wire(METAL4, SUPPLY, star, (0.7, star[1]), (0.7, left_vss[1]), left_vss)

# ibias leaves the comparator below its capacitors, so it climbs right of them
ibias_low = comparator.port_end("ibias", "bottom")
ibias_turn = (comparator.at(121.0, 0.0)[0], ibias_low[1])
stack(ibias_low, METAL2, METAL4)
wire(METAL4, SIGNAL, ibias_low, ibias_turn)

# Signal and supply tracks on Metal5 in a band over the comparator's top row, above its capacitors, each
# reached by Metal4 risers from the pins below or above it. The comparator takes vrect and vout from the
# switch's own busses (Kelvin), at the ends away from the power straps.
TRACKS = {"vdd": SUPPLY, "vrect": SIGNAL, "vout": SIGNAL, "ibias": SIGNAL, "ready": SIGNAL, "cmp": SIGNAL,
          "mode": SIGNAL}
RISERS = {
    "vdd": [(comparator.port_end("vdd", "top"), METAL2), (bias.port_end("vdd", "top"), METAL2),
            (switch.at(-2.0, 16.8), METAL3)],
    "vrect": [(comparator.port_end("vrect", "top"), METAL2), (switch.at(0.5, 7.5), METAL3)],
    "vout": [(comparator.port_end("vout", "top"), METAL2), (switch.at(-4.3, 2.5), METAL3)],
    "mode": [(comparator.port_end("mode", "top"), METAL2)],
    "ibias": [(ibias_turn, METAL4), (bias.port_end("ibias", "top"), METAL2)],
    "ready": [(comparator.port_end("ready", "top"), METAL2), (bias.port_end("ready", "top"), METAL2)],
    "cmp": [(comparator.port_end("cmp", "top"), METAL2), (switch.at(-0.9, 17.5), METAL3)],
}
y = comparator.at(0.0, 24.8)[1] + 0.8
for net, width in TRACKS.items():
    y += width / 2
    for point, layer in RISERS[net]:
        if layer != METAL4:
            stack(point, layer, METAL4)
        wire(METAL4, SIGNAL, point, (point[0], y))
        stack((point[0], y), METAL4, METAL5)
    xs = [point[0] for point, _ in RISERS[net]]

    # vdd and mode run on to the right edge
    if net in ("vdd", "mode"):
        xs.append(right - width / 2)
        port(METAL5, net, right - 0.5, y)
    wire(METAL5, width, (min(xs), y), (max(xs), y))
    y += width / 2 + 0.4

print(macro.write())
