import sys

import kit
from kit import db, ACTIV, PSD, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5

CUT = 0.19
ARRAY_PITCH = 0.48           # cut pitch of via arrays, rule Vn.b1
PAD = 0.4                    # landing pads of 0.16 um2, above the 0.144 um2 minimum
SIGNAL = 0.4
SUPPLY = 1.0
GAP = 1.0
CHANNEL = 10.0
RING = 1.0
PORT_LABEL = {METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}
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


# Placement, bottom to top: the short control in the lower left corner and the short switch on the bottom
# edge beside it, the bridge in its guard ring over the short switch, the series switch above the bridge's
# right half, the comparator with its empty lower right corner over both, and the bias reference turned
# over so that its ports face the comparator's. The terminals leave beside the bridge on drops wide enough
# for the short's return.
DROP = 7.0
control = Placed("short_control").place(1.5, 3.0)
short_switch = Placed("short_switch")
ss_left = control.box.right + GAP + DROP + 1.0
short_switch.place(ss_left, 0.0)
bridge = Placed("bridge")
bridge_bottom = short_switch.box.top + GAP + 2 * (GAP + RING)
bridge.place(ss_left + bridge.cell.dbbox().left, bridge_bottom)
ring_box = bridge.box.enlarged(GAP + RING, GAP + RING)
switch = Placed("series_switch").place(bridge.at(68.0, 0.0)[0], ring_box.top + GAP)
comparator = Placed("comparator")
corner = outline(comparator.source, comparator.cell, switch.box.left - GAP - comparator.cell.dbbox().left)
above_switch = switch.box.top + GAP - (corner.bottom - comparator.cell.dbbox().bottom)
above_left = max(control.box.top, bridge.at(0.0, 27.5)[1]) + GAP + CHANNEL
comparator.place(0.0, max(above_switch, above_left))
bias = Placed("bias").place(0.0, comparator.box.top + GAP, flip=True)
guard_ring(ring_box)

# power path, strapped at 1 mA per um of metal width for the 3 mA peak
VRECT_STRAP = (switch.at(8.5, 0.0)[0], switch.at(23.5, 0.0)[0])
VOUT_STRAP = switch.at(26.0, 0.0)[0]
BUS = 3.0
inp_drop = (bridge.at(0.0, 0.0)[0] - 0.6 - DROP, bridge.at(0.0, 0.0)[0] - 0.6)
inn_drop = (bridge.at(114.0, 0.0)[0] + 0.6, bridge.at(114.0, 0.0)[0] + 0.6 + DROP)
right = max(switch.box.right, inn_drop[1])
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

# Transducer terminals. The short switch's own plates on the bottom edge are the pins, inp on Metal3 and inn
# on Metal4, under vss on Metal5. The bridge reaches them on drops of Metal2, Metal4 and Metal5 beside it, 21 um of metal for
# the 20 mA of the short's return through the bridge's lower NMOS, joined at both ends. The drops carry no
# Metal3 below the joints, so the vss and short lines can pass under them.
end_low, end_high = bridge.at(0.0, 17.5)[1], bridge.at(0.0, 27.5)[1]
joint_low, joint_high = short_switch.at(0.0, 2.4)[1], short_switch.at(0.0, 7.2)[1]
for drop, bridge_end in ((inp_drop, (inp_drop[1], bridge.at(1.25, 0.0)[0])),
                         (inn_drop, (bridge.at(112.75, 0.0)[0], inn_drop[0]))):
    for layer in (METAL2, METAL4, METAL5):
        macro.rect(layer, drop[0], 0.0, drop[1], end_high)
        macro.rect(layer, bridge_end[0], end_low, bridge_end[1], end_high)
    plates(METAL2, METAL5, drop[0], joint_low, drop[1], joint_high)
macro.rect(METAL3, inp_drop[0], joint_low, short_switch.at(2.7, 0.0)[0], joint_high)
macro.rect(METAL4, short_switch.at(95.5, 0.0)[0], joint_low, inn_drop[1], short_switch.at(0.0, 12.5)[1])
port(METAL3, "inp", *short_switch.at(49.13, 0.95))
port(METAL4, "inn", *short_switch.at(49.13, 0.95))

# vss: Metal5 over the short switch joins the right end of its bus, where no plate lies above it, to the
# bridge's vss plates and guard ring, for the short's return, and reaches the bottom edge as the pin.
vss_vias = (short_switch.at(97.0, 0.0)[0], min(short_switch.at(113.6, 0.0)[0], inn_drop[0] - 1.0))
bus_low, bus_high = short_switch.at(0.0, 0.2)[1], short_switch.at(0.0, 1.7)[1]
plates(METAL2, METAL5, vss_vias[0], bus_low, vss_vias[1], bus_high)
plate_left, plate_right = inp_drop[1] + 1.5, inn_drop[0] - 1.0
macro.rect(METAL5, plate_left, 0.0, plate_right, bridge.at(0.0, 6.0)[1])
port(METAL5, "vss", (plate_left + plate_right) / 2, 0.5)
plates(METAL1, METAL5, plate_left + 2.0, ring_box.bottom + 0.1, plate_right - 2.0, ring_box.bottom + RING - 0.1)

# The other blocks take vss at the short switch's left end, which the short's current does not cross: a
# Metal3 line along the bottom edge under the inp drop, then Metal4 up the left edge.
star = short_switch.at(1.0, 0.95)
stack(star, METAL2, METAL3)
star_line_y = star[1]
wire(METAL3, SUPPLY, star, (0.7, star_line_y))
stack((0.7, star_line_y), METAL3, METAL4)
left_vss = bias.port_end("vss", "bottom")
stack(comparator.port_end("vss", "bottom"), METAL2, METAL4)
stack(left_vss, METAL2, METAL4)
wire(METAL4, SUPPLY, (0.7, star_line_y), (0.7, left_vss[1]), left_vss)

# the series switch takes vss from the bridge's guard ring just below it
switch_vss = switch.at(-3.1, 16.1)
ring_tap = (switch_vss[0], ring_box.top - RING / 2)
stack(switch_vss, METAL3, METAL4)
wire(METAL4, 0.6, switch_vss, ring_tap)
stack(ring_tap, METAL1, METAL4)

# ibias leaves the comparator below its capacitors, so it climbs right of them
ibias_low = comparator.port_end("ibias", "bottom")
ibias_turn = (comparator.at(121.0, 0.0)[0], ibias_low[1])
stack(ibias_low, METAL2, METAL4)
wire(METAL4, SIGNAL, ibias_low, ibias_turn)

# The short control's ports on its top edge rise on Metal2 into a channel under the comparator, each to its
# own height, and fan out there on Metal3. vss and full join the vss line on the left edge. The others climb
# on Metal4 through the comparator's lower body, which has no Metal3 or Metal4, at columns clear of the
# comparator's own Metal4 and risers, to the Metal5 band; short also runs along the short switch's top
# edge to its gate resistor.
def metal_boxes(placed, layer):
    index = placed.source.find_layer(layer, 0)
    boxes = []
    if index is None:
        return boxes
    shapes = placed.cell.begin_shapes_rec(index)
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans()).to_dtype(placed.source.dbu)
        boxes.append(box.transformed(placed.trans))
        shapes.next()
    return boxes


band_y = comparator.at(0.0, 24.8)[1] + 0.8
blocked = metal_boxes(comparator, 50) + metal_boxes(bias, 50)
taken = [0.7] + [comparator.port_end(net, "top")[0] for net in ("vdd", "vrect", "vout", "mode", "ready", "cmp",
                                                                    "short")]
CONTROL_NETS = ["vrect", "vout", "cmp", "short", "vdd", "shorting", "mode", "ready", "ibias_short"]
control_tops = {net: control.port_end(net, "top") for net in CONTROL_NETS + ["vss", "full"]}
channel_y = {net: control.box.top + 1.0 + 0.8 * index
             for index, net in enumerate(sorted(control_tops, key=lambda net: control_tops[net][0]))}


def free_column(x, low, high):
    while True:
        column = db.DBox(x - 0.7, low, x + 0.7, high)
        if not any(column.overlaps(box) for box in blocked) and all(abs(x - other) > 1.4 for other in taken):
            taken.append(x)
            return x
        x += 0.7


control_risers = {}
for net, (x, y) in sorted(control_tops.items(), key=lambda item: item[1][0]):
    wire(METAL2, 0.3, (x, y), (x, channel_y[net]))
    stack((x, channel_y[net]), METAL2, METAL3)
    if net in ("vss", "full"):
        wire(METAL3, SIGNAL, (x, channel_y[net]), (0.7, channel_y[net]))
        stack((0.7, channel_y[net]), METAL3, METAL4)
        continue
    column = free_column(x, channel_y[net], band_y + 20.0)
    wire(METAL3, SIGNAL, (x, channel_y[net]), (column, channel_y[net]))
    control_risers[net] = ((column, channel_y[net]), METAL3)

# short along the short switch's top edge, under the inp drop, to the control's left side and up its edge
short_pad = short_switch.at(61.84, 17.2)
short_y = short_pad[1]
stack(short_pad, METAL2, METAL3)
short_top = control_tops["short"]
wire(METAL3, SIGNAL, short_pad, (control.box.right + 0.6, short_y), (control.box.right + 0.6, channel_y["short"]),
     (short_top[0], channel_y["short"]))

# Signal and supply tracks on Metal5 in a band over the comparator's top row, above its capacitors, each
# reached by Metal4 risers from the pins below or above it. The comparator takes vrect and vout from the
# switch's own busses (Kelvin), at the ends away from the power straps.
TRACKS = {"vdd": SUPPLY, "vrect": SIGNAL, "vout": SIGNAL, "ibias": SIGNAL, "ready": SIGNAL, "cmp": SIGNAL,
          "mode": SIGNAL, "shorting": SIGNAL, "short": SIGNAL, "ibias_short": SIGNAL}
RISERS = {
    "vdd": [(comparator.port_end("vdd", "top"), METAL2), (bias.port_end("vdd", "top"), METAL2),
            (switch.at(-2.0, 16.8), METAL3)],
    "vrect": [(comparator.port_end("vrect", "top"), METAL2), (switch.at(0.5, 7.5), METAL3)],
    "vout": [(comparator.port_end("vout", "top"), METAL2), (switch.at(-4.3, 2.5), METAL3)],
    "mode": [(comparator.port_end("mode", "top"), METAL2)],
    "ibias": [(ibias_turn, METAL4), (bias.port_end("ibias", "top"), METAL2)],
    "ready": [(comparator.port_end("ready", "top"), METAL2), (bias.port_end("ready", "top"), METAL2)],
    "cmp": [(comparator.port_end("cmp", "top"), METAL2), (switch.at(-0.9, 17.5), METAL3)],
    "shorting": [(bias.port_end("shorting", "top"), METAL2)],
    "short": [(comparator.port_end("short", "top"), METAL2)],
    "ibias_short": [(bias.port_end("ibias_short", "top"), METAL2)],
}
for net, riser in control_risers.items():
    RISERS[net].append(riser)
# ibias_short, the gate of the timer's sink, keeps its distance from short's track: at the 0.4 um spacing
# their coupling kicked the gate up at each short's rise and ended the short early (design notes, Macro)
GAPS = {"ibias_short": 2.0}
y = band_y
for net, width in TRACKS.items():
    y += GAPS.get(net, 0.0) + width / 2
    for point, layer in RISERS[net]:
        if layer != METAL4:
            stack(point, layer, METAL4)
        wire(METAL4, SIGNAL, point, (point[0], y))
        stack((point[0], y), METAL4, METAL5)
    xs = [point[0] for point, _ in RISERS[net]]

    # vdd, mode and shorting run on to the right edge
    if net in ("vdd", "mode", "shorting"):
        xs.append(right - width / 2)
        port(METAL5, net, right - 0.5, y)
    wire(METAL5, width, (min(xs), y), (max(xs), y))
    y += width / 2 + 0.4

print(macro.write())
