import random

from kit import Block, Channel, terminals, GATPOLY, CONT, NWELL, METAL1, METAL2, METAL4, TOPMETAL1

THICK_OXIDE = (44, 0)

block = Block("comparator")

# routing channel, one metal3 bus per net, bottom to top
BUS_ORDER = [
    "reffast", "pref", "gatefast", "fast", "modeb", "mode", "ready", "cmp", "hystn", "hystp",
    "nand", "openb", "on", "vss", "sense", "ibias", "decb2", "dec", "decb", "hyst", "gate",
    "ndiode", "vrect", "vout", "s2p", "s1p", "vdd",
]
# The interlock's buses go under the others, so the buses, pins and rows above keep their places.
INTERLOCK_BUSES = ["nandshort", "shortb", "short"]
channel = Channel(block, INTERLOCK_BUSES + BUS_ORDER, base=0.6 - 0.7 * len(INTERLOCK_BUSES))
bus_y, bus_points, net_drops = channel.y, channel.points, channel.pins
free, route = channel.free, channel.route
box, via1, via2 = block.box, block.via1, block.via2
CHANNEL_TOP = bus_y["vdd"] + 0.6

PORTS = ["vrect", "vout", "cmp", "mode", "ibias", "ready", "short", "vdd", "vss"]



def mos(kind, w, l, x, y, up):
    """One ng=1 device with its Activ corner at (x, y) and its pins on the top edge if up, else the bottom."""
    block.place_at(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    sign = 1 if up else -1
    edge = y + w if up else y
    pins = terminals(l, x, edge, up)
    if l >= 1:
        block.rect(GATPOLY, x + 0.34, edge, x + 0.34 + l, edge + sign * 0.37)
    else:
        block.rect(GATPOLY, x - 0.57, edge + sign * 0.14, x + 0.34 + l, edge + sign * 0.44)
    box(CONT, *pins["g"], 0.08)
    return pins


def tap(kind, x, y):
    block.place_at(kind, {"w": "1u", "l": "1u"}, x, y)
    return x + 0.5, y + 0.5


def device_pins(pins, nets):
    return [(net, *pins[name], True) for name, net in zip("dgs", nets)]


# sink and reference arrays
UNIT_PITCH = 3.0
REFERENCE_ROWS, SINK_ROWS = 5, 19


def column_pitch(tracks):
    return 20.61 + 0.45 + 0.6 * (len(tracks) - 1) + 0.16 + 0.18 + 1.55


def centroid_plan(rows, counts, centre_group, triples, pitch):
    """Groups on a 3 x rows grid in point-symmetric pairs and zero-sum triples, so every centroid is the centre.

    Pairs are then swapped, from a fixed seed, to even out each group's second moments (a quadratic gradient)
    and to break up runs of one group.
    """
    centre = (1, rows // 2)
    plan = {centre: centre_group}
    for group, offsets in triples:
        for dc, dr in offsets:
            plan[(centre[0] + dc, centre[1] + dr)] = group
    pairs = [(c, r) for r in range(rows) for c in range(3)
             if (r > centre[1] or (r == centre[1] and c > centre[0])) and (c, r) not in plan]
    fixed = dict(plan)
    pool = []
    for group, count in counts.items():
        pool += [group] * ((count - sum(group == g for g in fixed.values())) // 2)
    assert len(pool) == len(pairs)

    def build(groups):
        built = dict(fixed)
        for (c, r), group in zip(pairs, groups):
            built[(c, r)] = built[(2 * centre[0] - c, 2 * centre[1] - r)] = group
        return built

    cells = list(build(pool))
    x_mean = sum(((c - centre[0]) * pitch) ** 2 for c, _ in cells) / len(cells)
    y_mean = sum(((r - centre[1]) * UNIT_PITCH) ** 2 for _, r in cells) / len(cells)

    def cost(groups):
        built = build(groups)
        total = 0.0
        for group, count in counts.items():
            mine = [((c - centre[0]) * pitch, (r - centre[1]) * UNIT_PITCH) for (c, r), g in built.items() if g == group]
            total += (sum(x * x - x_mean for x, _ in mine) / count) ** 2
            total += (sum(y * y - y_mean for _, y in mine) / count) ** 2
            total += (sum(x * y for x, y in mine) / count) ** 2
        runs = sum(built[(c, r)] == built.get((c, r + 1)) for c, r in built)
        return total + 5.0 * runs

    random_source = random.Random(1)
    best = cost(pool)
    for _ in range(4000):
        i, j = random_source.sample(range(len(pool)), 2)
        if pool[i] == pool[j]:
            continue
        pool[i], pool[j] = pool[j], pool[i]
        trial = cost(pool)
        if trial <= best:
            best = trial
        else:
            pool[i], pool[j] = pool[j], pool[i]

    plan = build(pool)
    for group, count in counts.items():
        mine = [cell for cell, g in plan.items() if g == group]
        assert len(mine) == count
        assert sum(c for c, _ in mine) == centre[0] * count and sum(r for _, r in mine) == centre[1] * count
    return plan


def unit_array(x0, top, plan, rows, gate_net, tracks, left_rail=True):
    """Three columns of 2u x 20u units under one gate net, a dummy row at each end; returns the pins and right edge."""
    pitch = column_pitch(tracks)
    bottom = top - (rows + 2) * UNIT_PITCH

    def column_x(c):
        return x0 + c * pitch

    def track_x(c, k):
        return column_x(c) + 21.06 + 0.6 * k

    def rail_x(c):
        return column_x(c) - 1.55, column_x(c) - 0.65

    spans = {}
    for row in range(rows + 2):
        y = bottom + row * UNIT_PITCH
        for c in range(3):
            x = column_x(c)
            block.place_at("nmosHV", {"w": "2u", "l": "20u", "ng": "1"}, x, y)

            # gate contacts on a poly tab above the drain end
            block.rect(GATPOLY, x + 18.4, y + 2.0, x + 20.34, y + 2.45)
            for index in range(5):
                box(CONT, x + 18.58 + 0.4 * index, y + 2.30, 0.08)
            block.rect(METAL1, rail_x(c)[1], y + 0.87, x + 0.23, y + 1.13)
            drain_net = plan.get((c, row - 1)) if 0 < row <= rows else None
            if drain_net is None:
                end = rail_x(c + 1)[0] + 0.1
                block.rect(METAL1, x + 20.45, y + 0.87, end, y + 1.13)
                block.rect(METAL1, x + 18.35, y + 2.19, end, y + 2.41)
                continue
            for net, pin_y in ((drain_net, y + 1.0), (gate_net, y + 2.30)):
                via1(track_x(c, tracks.index(net)), pin_y)
                low, high = spans.get((c, net), (pin_y, pin_y))
                spans[(c, net)] = (min(low, pin_y), max(high, pin_y))
            block.rect(METAL1, x + 20.45, y + 0.87, track_x(c, tracks.index(drain_net)), y + 1.13)
            block.rect(METAL1, x + 18.35, y + 2.19, track_x(c, tracks.index(gate_net)), y + 2.41)

    pins = []
    for c in range(3):
        for k, net in enumerate(tracks):
            if net == "vss":
                low = bottom + 1.0
            elif (c, net) in spans:
                low = spans[(c, net)][0]
            else:
                continue
            block.rect(METAL2, track_x(c, k) - 0.12, low - 0.2, track_x(c, k) + 0.12, top)
            pins.append((net, track_x(c, k), top, False))

    # substrate rails, one on each side of every column
    for c in range(0 if left_rail else 1, 4):
        left, right = rail_x(c)
        block.rect(METAL1, left, bottom - 0.5, right, top + 0.2)
        for row in range(0, rows + 2, 3):
            tap("ptap1", left - 0.05, bottom + row * UNIT_PITCH + 0.5)
        pins.append(("vss", (left + right) / 2, top, True))
    block.rect(THICK_OXIDE, x0 - 2.0, bottom - 1.0, column_x(3) - 0.2, top + 0.5)
    return pins, column_x(3)


# vss tracks with a free slot each side shield the sense track
SINK_TRACKS = ["vss", None, "sense", None, "vss", "gate", "gatefast", "hyst", "ndiode"]
REFERENCE_TRACKS = ["ibias", "pref", "reffast"]
sink_plan = centroid_plan(
    SINK_ROWS, {"sense": 22, "gate": 16, "gatefast": 4, "hyst": 9, "ndiode": 6}, "hyst", [],
    column_pitch(SINK_TRACKS))
reference_plan = centroid_plan(REFERENCE_ROWS, {"ibias": 2, "pref": 1, "reffast": 12}, "pref", [],
                               column_pitch(REFERENCE_TRACKS))

sink_pins, sink_right = unit_array(2.0, -3.0, sink_plan, SINK_ROWS, "ndiode", SINK_TRACKS)
reference_pins, _ = unit_array(sink_right, -7.0, reference_plan, REFERENCE_ROWS, "ibias",
                                             REFERENCE_TRACKS, left_rail=False)
route(sink_pins + reference_pins)


def place_row(devices, x, edge, up, kind, tap_kind, tap_net):
    """Place ng=1 devices left to right, each moved right until its drops clear the ones already drawn."""
    last_tap = x - 100
    left_edge = x
    for name, w, l, drain, gate, source in devices:
        if x - last_tap > 12:
            tap_y = edge - 1 if up else edge
            while not free([(tap_net, x + 0.5, tap_y + 0.5, True)]):
                x += 0.1
            route([(tap_net, *tap(tap_kind, x, tap_y), True)])
            last_tap = x
            x += 2.0
        start = x + (0.6 if l < 1 else 0.0)
        while not free(device_pins(terminals(l, start, edge, up), (drain, gate, source))):
            start += 0.1
        pins = mos(kind, w, l, start, edge - w if up else edge, up)
        route(device_pins(pins, (drain, gate, source)))
        x = start + l + 0.68 + 0.8
    return left_edge, x


NMOS_ROW = [
    ("xmodenn", 0.3, 0.45, "modeb", "mode", "vss"),
    ("xmodefn", 0.3, 0.45, "fast", "modeb", "vss"),
    ("xrefswitch", 1, 0.45, "pref", "fast", "reffast"),
    ("xsink2fswitch", 1, 0.45, "gate", "fast", "gatefast"),
    ("xhystn", 0.3, 0.45, "sense", "hystn", "hyst"),
    ("xclamp", 0.3, 20, "sense", "sense", "vss"),
    ("xs1n", 0.3, 0.45, "decb", "sense", "vss"),
    ("xs2n", 0.3, 0.45, "dec", "decb", "vss"),
    ("xs3n", 0.3, 8, "decb2", "dec", "vss"),
    ("xs4n", 0.3, 2, "on", "decb2", "vss"),
    ("xnandna", 0.5, 0.45, "openb", "on", "nand"),
    ("xnandnr", 0.5, 0.45, "nand", "ready", "nandshort"),
    ("xoutn", 2, 0.45, "cmp", "openb", "vss"),
    ("xhdn1", 0.3, 10, "hystp", "openb", "vss"),
    ("xhdn2", 0.3, 10, "hystn", "hystp", "vss"),
]
NMOS_EDGE = -2.5
nmos_left, nmos_right = place_row(NMOS_ROW, sink_right + 1.0, NMOS_EDGE, True, "nmosHV", "ptap1", "vss")


# input pair, one well per finger, dummies in their own wells at both ends
PMOS_EDGE = CHANNEL_TOP + 2.0
WELL_PITCH = 3.92 + 2.5
PAIR = [("dummy", None), ("xin1", ("sense", "gate", "vrect")), ("xin2", ("gate", "gate", "vout")),
        ("xin2", ("gate", "gate", "vout")), ("xin1", ("sense", "gate", "vrect")), ("dummy", None)]


def pair_pins(x):
    pins = []
    for index, (_, nets) in enumerate(PAIR):
        points = terminals(2, x + index * WELL_PITCH, PMOS_EDGE, False)
        pins += [("vdd", *points["g"], True)] if nets is None else device_pins(points, nets)
    return pins


pair_x = 2.0
while not free(pair_pins(pair_x)):
    pair_x += 0.1
for index, (_, nets) in enumerate(PAIR):
    well_x = pair_x + index * WELL_PITCH
    mos("pmosHV", 10, 2, well_x, PMOS_EDGE, False)
    tap("ntap1", well_x, PMOS_EDGE + 11.0)
    block.rect(NWELL, well_x - 0.62, PMOS_EDGE - 0.62, well_x + 3.30, PMOS_EDGE + 12.3)

    # source and well tie joined on metal1
    block.rect(METAL1, well_x + 0.07, PMOS_EDGE + 10.0, well_x + 0.23, PMOS_EDGE + 11.1)
    if nets is None:
        block.rect(METAL1, well_x + 2.45, PMOS_EDGE + 10.0, well_x + 2.61, PMOS_EDGE + 11.5)
        block.rect(METAL1, well_x + 0.07, PMOS_EDGE + 11.1, well_x + 2.61, PMOS_EDGE + 11.5)
        block.rect(METAL1, well_x + 0.07, PMOS_EDGE - 0.38, well_x + 1.34, PMOS_EDGE - 0.06)
        block.rect(METAL1, well_x + 0.07, PMOS_EDGE - 0.38, well_x + 0.23, PMOS_EDGE)
route(pair_pins(pair_x))
pair_right = pair_x + len(PAIR) * WELL_PITCH - 2.5

PMOS_ROW = [
    ("xmodenp", 0.3, 0.4, "modeb", "mode", "vdd"),
    ("xmodefp", 0.3, 0.4, "fast", "modeb", "vdd"),
    ("xpref", 1, 10, "pref", "pref", "vdd"),
    ("xpdiode", 1, 10, "ndiode", "pref", "vdd"),
    ("xhystp", 0.3, 0.4, "sense", "hystp", "hyst"),
    ("xs1lim", 4, 10, "s1p", "pref", "vdd"),
    ("xs1p", 0.3, 0.4, "decb", "sense", "s1p"),
    ("xs2lim", 12, 10, "s2p", "pref", "vdd"),
    ("xs2p", 0.3, 0.4, "dec", "decb", "s2p"),
    ("xs3p", 0.3, 8, "decb2", "dec", "vdd"),
    ("xs4p", 0.3, 2, "on", "decb2", "vdd"),
    ("xnandpa", 0.5, 0.4, "openb", "on", "vdd"),
    ("xnandpr", 0.5, 0.4, "openb", "ready", "vdd"),
    ("xoutp", 1.5, 0.4, "cmp", "openb", "vdd"),
    ("xhdp1", 0.3, 10, "hystp", "openb", "vdd"),
    ("xhdp2", 0.3, 10, "hystn", "hystp", "vdd"),
]
pmos_left, pmos_right = place_row(PMOS_ROW, pair_right + 4.0, PMOS_EDGE, False, "pmosHV", "ntap1", "vdd")


# designed capacitors over the channel, each plate taken down to its bus
CAPACITORS = [
    ("hystn", "vss", 5.6), ("hystp", "vss", 5.6), ("nand", "vss", 5.6), ("openb", "vss", 5.6),
    ("on", "vss", 5.6), ("decb2", "vss", 5.6), ("dec", "vss", 8), ("decb", "vss", 8),
    ("sense", "vss", 5.6), ("s1p", "vdd", 11.5), ("s2p", "vdd", 11.5),
]


def stack(x, y, top_layer):
    block.place_at("via_stack", {"vn_columns": 1, "vn_rows": 1, "b_layer": "Metal3", "t_layer": top_layer}, x, y)
    box(METAL4, x, y, 0.2)


# left to right in the order of their nets' pins, to keep the buses short
cap_x = 2.0
for top_net, bottom_net, size in sorted(CAPACITORS, key=lambda cap: sum(net_drops[cap[0]]) / len(net_drops[cap[0]])):
    top_y, bottom_y = bus_y[top_net], bus_y[bottom_net]
    cap_y = (top_y + bottom_y) / 2 - size / 2
    assert cap_y + 0.9 <= top_y <= cap_y + size - 0.9
    assert cap_y - 0.29 <= bottom_y <= cap_y + size + 0.29
    block.place_at("cmim", {"w": f"{size}u", "l": f"{size}u"}, cap_x, cap_y)
    stack(cap_x - 0.2, bottom_y, "Metal5")
    bus_points[bottom_net].append(cap_x - 0.2)
    strap_x = cap_x + size + 1.2
    block.rect(TOPMETAL1, cap_x + size - 1.0, top_y - 0.82, strap_x, top_y + 0.82)
    stack(strap_x, top_y, "TopMetal1")
    bus_points[top_net].append(strap_x)
    cap_x = cap_x + size + 3.8

# Short interlock at the right end of both rows. It goes in after the rows and the capacitors, so that
# its drops move none of their devices.
INTERLOCK_PMOS = [
    ("xshortp", 0.3, 0.4, "shortb", "short", "vdd"),
    ("xnandps", 0.5, 0.4, "openb", "shortb", "vdd"),
]
INTERLOCK_NMOS = [
    ("xshortn", 0.3, 0.45, "shortb", "short", "vss"),
    ("xnandns", 0.5, 0.45, "nandshort", "shortb", "vss"),
]
_, pmos_right = place_row(INTERLOCK_PMOS, pmos_right, PMOS_EDGE, False, "pmosHV", "ntap1", "vdd")
_, nmos_right = place_row(INTERLOCK_NMOS, nmos_right, NMOS_EDGE, True, "nmosHV", "ptap1", "vss")
block.rect(THICK_OXIDE, nmos_left - 1.4, NMOS_EDGE - 3.0, nmos_right, NMOS_EDGE + 1.0)
block.rect(NWELL, pmos_left - 1.5, PMOS_EDGE - 1.2, pmos_right + 0.5, PMOS_EDGE + 13.0)
block.rect(THICK_OXIDE, pmos_left - 1.5, PMOS_EDGE - 1.2, pmos_right + 0.5, PMOS_EDGE + 13.0)

channel.draw()

for net in PORTS:
    block.label(METAL2, net, min(net_drops[net]), bus_y[net])

print(block.write())
