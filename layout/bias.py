from kit import Block, Channel, terminals, GATPOLY, CONT, NWELL, METAL1, METAL2, METAL4, TOPMETAL1, db

THICK_OXIDE = (44, 0)

block = Block("bias")

# routing channel, one metal3 bus per net, bottom to top
BUS_ORDER = [
    "vss", "sensesrc", "coresrc", "ready", "senseb", "sense", "copy", "fold", "ngate", "ibias", "pgate", "vdd",
]
# The switch-only bias's buses go under the others, so the buses, pins and rows above keep their places.
SHORT_BUSES = ["ibias_short", "shortingb", "shorting", "shortsrc"]
channel = Channel(block, SHORT_BUSES + BUS_ORDER, base=0.6 - 0.7 * len(SHORT_BUSES))
bus_y, bus_points = channel.y, channel.points
free, route = channel.free, channel.route
box, via1 = block.box, block.via1
CHANNEL_TOP = bus_y["vdd"] + 0.6
PMOS_EDGE = CHANNEL_TOP + 2.0
NMOS_EDGE = -2.5
TAP_SPACING = 12.0

PORTS = ["ibias", "ibias_short", "shorting", "ready", "vdd", "vss"]

gate_pins = {}


def mos(kind, w, l, x, edge, up):
    """One ng=1 device with its pins on the Activ edge at edge, the top edge if up, else the bottom."""
    block.place_active(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, edge - w if up else edge)
    sign = 1 if up else -1
    pins = terminals(l, x, edge, up)
    if l >= 1:
        block.rect(GATPOLY, x + 0.34, edge, x + 0.34 + l, edge + sign * 0.37)
    else:
        block.rect(GATPOLY, x - 0.57, edge + sign * 0.14, x + 0.34 + l, edge + sign * 0.44)
    box(CONT, *pins["g"], 0.08)
    return pins


def tap(kind, x, y, width=1.0):
    return block.place_active(kind, {"w": f"{width}u", "l": "1u"}, x, y)


def device_pins(pins, nets):
    return [(net, *pins[name], True) for name, net in zip("dgs", nets)]


def place_row(devices, x, edge, up, kind, tap_kind=None, tap_net=None, last_tap=None):
    """Place devices left to right, each moved right until its drops clear the ones already drawn.

    With a tap kind, a tap goes in front of a device once the last one (at last_tap, if the row goes on
    from another) is more than TAP_SPACING behind, and one closes the row.
    """
    tap_y = edge - 1.0 if up else edge
    taps = []

    def add_tap(x):
        while not free([(tap_net, x + 0.5, tap_y + 0.5, True)]):
            x += 0.1
        taps.append(tap(tap_kind, x, tap_y))
        route([(tap_net, x + 0.5, tap_y + 0.5, True)])
        return x

    last_tap = x - 100 if last_tap is None else last_tap
    actives = []
    for name, w, l, drain, gate, source in devices:
        if tap_kind and x - last_tap > TAP_SPACING:
            last_tap = add_tap(x)
            x = last_tap + 2.0
        if l < 1:
            x += 0.6
        nets = (drain, gate, source)
        while not free(device_pins(terminals(l, x, edge, up), nets)):
            x += 0.1
        pins = mos(kind, w, l, x, edge, up)
        route(device_pins(pins, nets))
        gate_pins.setdefault(name, pins["g"])
        actives.append(db.DBox(x, edge - w if up else edge, x + l + 0.68, edge if up else edge + w))
        x += l + 0.68 + 0.8
    if tap_kind:
        add_tap(x)
    return taps, actives


def span(boxes):
    return min(b.left for b in boxes), max(b.right for b in boxes)


# resistor array under the nmos row, lying along x with its terminals at the left end
NMOS_HEIGHT = 4.0
SEGMENT_PITCH = 1.4
CORE = [f"core{index}" for index in range(1, 21)]
SENSE = [f"sense{index}" for index in range(1, 17)]
ARRAY = ["dummy_sense"] + SENSE[::-1] + CORE + ["dummy_core"]
LENGTH = {"core": 120, "sense": 180, "dummy_sense": 180, "dummy_core": 120}

core_drop_x = 0.5
sense_drop_x = 1.3
array_left = 2.5
strip_top = NMOS_EDGE - NMOS_HEIGHT - 1.5
array_top = strip_top - 1.0 - 1.5
right_end = array_left + max(LENGTH.values()) + 1.22

heads = {}
for index, name in enumerate(ARRAY):
    length = LENGTH[name.rstrip("0123456789")]
    middle = array_top - index * SEGMENT_PITCH
    outline = block.place("rhigh", {"w": "0.5u", "l": f"{length}u", "b": "0"}, array_left, middle - 0.45, rot=90)
    region = db.Region(block.top.begin_shapes_rec_overlapping(block.layout.layer(*METAL1), outline.to_itype(0.001)))
    ends = [p.bbox().to_dtype(0.001) for p in region.merged().each()]
    heads[name] = tuple(sorted((b for b in ends if outline.contains(b.center())), key=lambda b: b.left))
array_bottom = array_top - (len(ARRAY) - 1) * SEGMENT_PITCH


def bridge(upper, lower):
    block.rect(METAL1, upper.left, lower.bottom, upper.right, upper.top)


# each chain starts on the left, so its even joints are on the left and its odd ones on the right
for chain in (SENSE, CORE):
    for index in range(len(chain) - 1):
        side = 1 if index % 2 == 0 else 0
        first, second = heads[chain[index]][side], heads[chain[index + 1]][side]
        bridge(*sorted((first, second), key=lambda b: -b.top))
bridge(heads["dummy_sense"][0], heads[SENSE[-1]][0])
bridge(heads[CORE[-1]][0], heads["dummy_core"][0])

for net, drop_x, name in (("coresrc", core_drop_x, CORE[0]), ("sensesrc", sense_drop_x, SENSE[0])):
    head = heads[name][0]
    y = head.center().y
    block.rect(METAL1, drop_x, y - 0.13, head.right, y + 0.13)
    route([(net, drop_x, y, True)])


# nmos row: the diode and the sense copy each sit in the middle of their four ratio units
NMOS_ROW = [
    ("xnratio", 4, 10, "pgate", "ngate", "coresrc"),
    ("xnratio", 4, 10, "pgate", "ngate", "coresrc"),
    ("xndiode", 4, 10, "ngate", "ngate", "vss"),
    ("xnratio", 4, 10, "pgate", "ngate", "coresrc"),
    ("xnratio", 4, 10, "pgate", "ngate", "coresrc"),
    ("xnsense", 4, 10, "sense", "copy", "sensesrc"),
    ("xnsense", 4, 10, "sense", "copy", "sensesrc"),
    ("xncopy", 4, 10, "copy", "copy", "vss"),
    ("xnsense", 4, 10, "sense", "copy", "sensesrc"),
    ("xnsense", 4, 10, "sense", "copy", "sensesrc"),
    ("xnfold", 4, 20, "fold", "copy", "vss"),
    ("xnhold", 4, 4, "vss", "sense", "vss"),
    ("xnbuf1", 0.3, 8, "senseb", "sense", "vss"),
    ("xnbuf2", 0.3, 2, "ready", "senseb", "vss"),
    ("xshortingn", 0.3, 0.45, "shortingb", "shorting", "vss"),
]
assert max(w for _, w, *_ in NMOS_ROW) <= NMOS_HEIGHT
nmos_taps, _ = place_row(NMOS_ROW, array_left + 0.5, NMOS_EDGE, True, "nmosHV", "ptap1", "vss")
nmos_left, nmos_right = span(nmos_taps)
block.rect(THICK_OXIDE, nmos_left - 1.0, NMOS_EDGE - NMOS_HEIGHT - 1.0, nmos_right + 0.5, NMOS_EDGE + 1.0)

# substrate ties above and below the array, joined on the right and up to the row's own ties
strip_right = max(right_end + 1.0, nmos_right)
top_strip = tap("ptap1", array_left, strip_top - 1.0, strip_right - array_left)
bottom_strip = tap("ptap1", array_left, array_bottom - 1.5 - 1.0, right_end + 1.0 - array_left)
for head in heads["dummy_sense"]:
    block.rect(METAL1, head.left, head.bottom, head.right, top_strip.center().y)
for head in heads["dummy_core"]:
    block.rect(METAL1, head.left, bottom_strip.center().y, head.right, head.top)
block.rect(METAL1, right_end + 0.35, bottom_strip.center().y, right_end + 0.65, top_strip.center().y)
for tie in nmos_taps:
    x = tie.center().x
    block.rect(METAL1, x - 0.15, top_strip.center().y, x + 0.15, tie.center().y)


# pmos in one well tied to vdd: output and mirror around the diode, then the sense pull-ups on a second tier
PMOS_ROW = [
    ("xpout", 8, 10, "ibias", "pgate", "vdd"),
    ("xpdiode", 8, 10, "pgate", "pgate", "vdd"),
    ("xpmirror", 8, 10, "ngate", "pgate", "vdd"),
    ("xpout", 8, 10, "ibias", "pgate", "vdd"),
    ("xpcopy", 8, 40, "copy", "pgate", "vdd"),
    ("xpfold", 0.5, 40, "fold", "fold", "vdd"),
    ("xpkick", 0.3, 4, "ngate", "sense", "vdd"),
    ("xpbuf1", 1, 2, "senseb", "sense", "vdd"),
    ("xpbuf2", 0.6, 2, "ready", "senseb", "vdd"),
]
PMOS_TIER = [("xpsense", 0.5, 40, "sense", "fold", "vdd")] * 4
pmos_taps, pmos_actives = place_row(PMOS_ROW, 0.5, PMOS_EDGE, False, "pmosHV", "ntap1", "vdd")
pmos_left, pmos_right = span(pmos_taps)

# The 40 um devices are longer than twice the latch-up distance, so a tie strip runs between the two
# tiers and is joined to the row's own ties on metal1. The upper tier has no ties of its own.
strip_y = PMOS_EDGE + max(active.height() for active in pmos_actives) + 1.0
tier_edge = strip_y + 2.5
_, tier_actives = place_row(PMOS_TIER, pmos_left + 2.0, tier_edge, False, "pmosHV")

# switch-only bias, on from the row's last tie, after the tier so that its drops move no device of the tier
SHORT_ROW = [
    ("xpshort", 4, 10, "shortsrc", "pgate", "vdd"),
    ("xpshortsw", 1, 0.4, "ibias_short", "shortingb", "shortsrc"),
    ("xshortingp", 0.3, 0.4, "shortingb", "shorting", "vdd"),
]
short_taps, _ = place_row(SHORT_ROW, pmos_taps[-1].left + 2.0, PMOS_EDGE, False, "pmosHV", "ntap1", "vdd",
                          last_tap=pmos_taps[-1].left)
pmos_taps += short_taps
pmos_right = max(span(pmos_taps)[1], span(tier_actives)[1] + 1.0)

# Capacitor on shortsrc over the channel, its bottom plate on the vdd bus at its left edge. The top plate
# is strapped down on TopMetal1 to the shortsrc bus, which runs under the channel.
CAP_SIZE = 5.6
strap_x = sum(bus_points["shortsrc"]) / len(bus_points["shortsrc"])
cap_x = strap_x - CAP_SIZE + 1.0
cap_y = bus_y["vdd"] - CAP_SIZE
cap = block.layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_SIZE}u", "l": f"{CAP_SIZE}u"})
block.top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(cap_x, cap_y)))
for x, y, top_layer in ((cap_x - 0.2, bus_y["vdd"], "Metal5"), (strap_x, bus_y["shortsrc"], "TopMetal1")):
    block.via_stack("Metal3", top_layer, x, y, 1, 1)
    box(METAL4, x, y, 0.2)
bus_points["vdd"].append(cap_x - 0.2)
block.rect(TOPMETAL1, strap_x - 0.82, bus_y["shortsrc"], strap_x + 0.82, cap_y + 1.72)

well_strip = tap("ntap1", pmos_left, strip_y, pmos_right - pmos_left)
for tie in pmos_taps:
    x = tie.center().x
    block.rect(METAL1, x - 0.15, tie.center().y, x + 0.15, well_strip.center().y)
well = db.DBox(pmos_left - 1.5, PMOS_EDGE - 1.2, pmos_right + 1.5, max(a.top for a in tier_actives) + 1.0)
block.rect(NWELL, well.left, well.bottom, well.right, well.top)
block.rect(THICK_OXIDE, well.left, well.bottom, well.right, well.top)


channel.draw()

for net in PORTS:
    block.label(METAL2, net, min(bus_points[net]), bus_y[net])
block.label(METAL1, "ngate", *gate_pins["xndiode"])

print(block.write())
