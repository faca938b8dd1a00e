from kit import Block, Channel, terminals, GATPOLY, CONT, NWELL, METAL1, METAL2, METAL4, METAL5, TOPMETAL1

THICK_OXIDE = (44, 0)

# The sizes and nets come from the schematic; the tables below only place the devices.
SCHEMATIC = "cells/short_control.spice"

# sink units, 2u x 20u each with its gate on ibias_short: one row of the table a row of the array (top to
# bottom), each unit named by its drain net, None for a dummy
UNIT_PLAN = [
    ["timersrc", "timersrc", "timersrc"],
    ["timersrc", "timersrc", "timersrc"],
    ["dgatef", "dsensef", "dgatef"],
    ["dsensef", "dgate", "dsensef"],
    ["dgatef", "dsense", "dgatef"],
    ["dsensef", "ibias_short", "timersrc"],
    ["timersrc", "timersrc", "timersrc"],
]
UNIT_TRACKS = ["ibias_short", "dgate", "dgatef", "timersrc", "dsensef", "dsense"]

# detector, one well per device tied to its source
DETECTOR = ["xdetin", "xdetref"]

# ports along the top edge, left to right; the detector's two come from its well ties
PORTS = ["vrect", "vout", "cmp", "short", "vdd", "vss", "shorting", "mode", "ready", "ibias_short", "full"]

# channel buses, bottom to top: nmos-only nets, shared nets, pmos-only nets
# dgate, dsense and timer lie between static nets, so that no switching neighbour couples into them, and
# blank tracks beside timer keep its wiring load down (None is a blank track).
BUS_ORDER = [
    "vss", "ibias_short", "dgatef", "dsensef", "timersrc", "enmid", "setn", "orn", "mode", "dgate", "shorting",
    "dsense", "ready", "detslow", "detb", "det", "cmp", "armed", "armedb", "enb", "timerb", "full", None,
    "timer", None, "heldorb", "short", "setp", "armp1", "armp2", "orp", "orp2", "outp", "vdd",
]


def read_schematic(path):
    """Every instance of the subcircuit: its model, nets in order and numeric parameters (um)."""
    devices = {}
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        nets = [field for field in fields[1:] if "=" not in field]
        params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        devices[fields[0]] = {"model": nets[-1], "nets": nets[:-1],
                              **{key: float(value.rstrip("u")) for key, value in params.items()}}
    return devices


def row_device(name, rail):
    """(name, w, l, drain, gate, source) of a one-finger device whose bulk is the row's rail."""
    device = schematic[name]
    drain, gate, source, bulk = device["nets"]
    if bulk != rail or device.get("ng", 1) != 1:
        raise SystemExit(f"{name}: a row takes one-finger devices on bulk {rail}")
    if drain == rail:
        drain, source = source, drain
    return name, device["w"], device["l"], drain, gate, source


schematic = read_schematic(SCHEMATIC)
units = {name: device for name, device in schematic.items()
         if device["model"] == "sg13_hv_nmos" and device["l"] == 20}
capacitors = {name: device for name, device in schematic.items() if device["model"] == "cap_cmim"}

# The logic is placed in the schematic's order, nmos and pmos each in three rows whose outer drops pass
# through the inner rows to the channel.
nmos_devices = [row_device(name, "vss") for name, device in schematic.items()
                if device["model"] == "sg13_hv_nmos" and name not in units]
pmos_devices = [row_device(name, "vdd") for name, device in schematic.items()
                if device["model"] == "sg13_hv_pmos" and name not in DETECTOR]
unknown = sorted(name for name, device in schematic.items()
                 if device["model"] not in ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"))
nets = {net for device in schematic.values() for net in device["nets"]}
unrouted = sorted(nets - set(BUS_ORDER) - {"vrect", "vout"})
if unknown or unrouted:
    raise SystemExit(f"devices of no known kind: {unknown}; nets without a bus: {unrouted}")
for name, device in units.items():
    drain, gate, source, bulk = device["nets"]
    count, fingers = sum(row.count(drain) for row in UNIT_PLAN), device.get("ng", 1)
    if (gate, source, bulk) != ("ibias_short", "vss", "vss") or device["w"] != 2 * fingers or count != fingers:
        raise SystemExit(f"{name}: {fingers} units of 2u on {drain}, and UNIT_PLAN has {count}")
drains = {device["nets"][0] for device in units.values()}
if {net for row in UNIT_PLAN for net in row} - drains - {None}:
    raise SystemExit("UNIT_PLAN names units that the schematic lacks")
for name, device in capacitors.items():
    if device["nets"][1] != "vss" or device["w"] != device["l"]:
        raise SystemExit(f"{name}: the capacitors are squares to vss")
CAP_SIZE = max(device["w"] for device in capacitors.values())

block = Block("short_control")
box, via1 = block.box, block.via1

UNIT_PITCH = 3.0
UNIT_ROWS = len(UNIT_PLAN)
UNIT_BOTTOM = 1.0
UNIT_TOP = UNIT_BOTTOM + (UNIT_ROWS + 2) * UNIT_PITCH
RAIL_OFFSET = 1.4
ROW_PITCH = 2.6
LOGIC_ROWS = 3
NMOS_EDGE = UNIT_TOP + 2.8 + (LOGIC_ROWS - 1) * ROW_PITCH
NMOS_EDGES = [NMOS_EDGE - row * ROW_PITCH for row in range(LOGIC_ROWS)]

channel = Channel(block, BUS_ORDER, pitch=0.6, base=NMOS_EDGE + 1.0)
bus_y, bus_points = channel.y, channel.points
free, route = channel.free, channel.route
PMOS_EDGE = bus_y["vdd"] + 1.6
PMOS_EDGES = [PMOS_EDGE + row * ROW_PITCH for row in range(LOGIC_ROWS)]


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


def tap(kind, x, y, width=1.0):
    block.place_at(kind, {"w": f"{width}u", "l": "1u"}, x, y)
    return x + 0.5, y + 0.5


def device_pins(pins, nets):
    return [(net, *pins[name], True) for name, net in zip("dgs", nets) if net is not None]


def column_pitch(tracks):
    return 20.61 + 0.45 + 0.6 * (len(tracks) - 1) + 0.16 + 0.18 + 1.55


def unit_array(x0, bottom, plan, gate_net, tracks):
    """Columns of 2u x 20u units under one gate net, a dummy row at each end; returns the pins and right edge."""
    rows, columns = len(plan), len(plan[0])
    pitch = column_pitch(tracks)
    top = bottom + (rows + 2) * UNIT_PITCH

    def column_x(c):
        return x0 + c * pitch

    def track_x(c, k):
        return column_x(c) + 21.06 + 0.6 * k

    def rail_x(c):
        return column_x(c) - 1.55, column_x(c) - 0.65

    spans = {}
    for row in range(rows + 2):
        y = bottom + row * UNIT_PITCH
        for c in range(columns):
            x = column_x(c)
            block.place_at("nmosHV", {"w": "2u", "l": "20u", "ng": "1"}, x, y)

            # gate contacts on a poly tab above the drain end
            block.rect(GATPOLY, x + 18.4, y + 2.0, x + 20.34, y + 2.45)
            for index in range(5):
                box(CONT, x + 18.58 + 0.4 * index, y + 2.30, 0.08)
            block.rect(METAL1, rail_x(c)[1], y + 0.87, x + 0.23, y + 1.13)
            drain_net = plan[rows - row][c] if 0 < row <= rows else None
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
    for c in range(columns):
        for k, net in enumerate(tracks):
            if (c, net) not in spans:
                continue
            low = spans[(c, net)][0]
            block.rect(METAL2, track_x(c, k) - 0.12, low - 0.2, track_x(c, k) + 0.12, top)
            pins.append((net, track_x(c, k), top, False))

    # substrate rails, one on each side of every column
    for c in range(columns + 1):
        left, right = rail_x(c)
        block.rect(METAL1, left, bottom - 0.5, right, top + 0.2)
        for row in range(0, rows + 2, 3):
            tap("ptap1", left - 0.05, bottom + row * UNIT_PITCH + 0.5)
        pins.append(("vss", (left + right) / 2, top, True))
    return pins, column_x(columns)


def place_rows(devices, x, edges, up, kind, tap_kind, rail_net):
    """Place ng=1 devices left to right in rows at edges, each in the row where its drops clear the ones
    already drawn furthest left.

    Sources on rail_net go to a metal1 rail beyond each row's far edge, which carries its taps.
    """
    sign = 1 if up else -1
    rails = [edge - sign * RAIL_OFFSET for edge in edges]
    cursors = [x] * len(edges)
    last_taps = [x - 100] * len(edges)
    for name, w, l, drain, gate, source in devices:
        nets = (drain, gate, None if source == rail_net else source)
        options = []
        for row, edge in enumerate(edges):
            start, tap_x = cursors[row], None
            if start - last_taps[row] > 12:
                tap_x = start
                while not free([(rail_net, tap_x + 0.5, rails[row], True)]):
                    tap_x += 0.1
                start = tap_x + 2.0
            start += 0.6 if l < 1 else 0.0
            while not free(device_pins(terminals(l, start, edge, up), nets)):
                start += 0.1
            options.append((start, row, tap_x))
        start, row, tap_x = min(options)
        edge = edges[row]
        if tap_x is not None:
            route([(rail_net, *tap(tap_kind, tap_x, rails[row] - 0.5), True)])
            last_taps[row] = tap_x
        pins = mos(kind, w, l, start, edge - w if up else edge, up)
        route(device_pins(pins, nets))
        if source == rail_net:
            block.rect(METAL1, start + 0.07, rails[row], start + 0.23, edge - sign * w)
        cursors[row] = start + l + 0.68 + 0.8
    for rail, end in zip(rails, cursors):
        block.rect(METAL1, x, rail - 0.15, end, rail + 0.15)
    return max(cursors)


# sink units under the logic rows
unit_pins, unit_right = unit_array(2.0, UNIT_BOTTOM, UNIT_PLAN, "ibias_short", UNIT_TRACKS)
route(unit_pins)


# detector wells at the left end of the pmos rows
# The sources go to their well ties on metal1 and leave the block from there, so vrect and vout have no bus.
FINGER_PITCH = 3.4
WELL_GAP = 2.5
BLOCK_TOP = max(PMOS_EDGE + max(schematic[name]["w"] / schematic[name].get("ng", 1) for name in DETECTOR) + 2.62,
                PMOS_EDGES[-1] + RAIL_OFFSET + 0.5 + 0.62)
port_taps = {}


def detector_pins(x, fingers, l, nets):
    pins = []
    for index in range(len(fingers)):
        pins += device_pins(terminals(l, x + index * FINGER_PITCH, PMOS_EDGE, False), nets)
    return pins


well_x = 1.0
for name in DETECTOR:
    device = schematic[name]
    drain, gate, source, bulk = device["nets"]
    if bulk != source:
        raise SystemExit(f"{name}: each detector well is tied to its device's source")
    l, count = device["l"], int(device.get("ng", 1))
    fingers = [device["w"] / count] * count
    height = max(fingers)
    while not free(detector_pins(well_x, fingers, l, (drain, gate, None))):
        well_x += 0.1
    for index, width in enumerate(fingers):
        x = well_x + index * FINGER_PITCH
        mos("pmosHV", width, l, x, PMOS_EDGE, False)
        block.rect(METAL1, x + 0.07, PMOS_EDGE + width, x + 0.23, PMOS_EDGE + height + 1.97)
    route(detector_pins(well_x, fingers, l, (drain, gate, None)))
    tie_width = (len(fingers) - 1) * FINGER_PITCH + 1.0
    port_taps[source] = tap("ntap1", well_x, PMOS_EDGE + height + 1.0, tie_width)
    right = well_x + (len(fingers) - 1) * FINGER_PITCH + l + 0.68
    block.rect(NWELL, well_x - 0.62, PMOS_EDGE - 0.62, right + 0.62, PMOS_EDGE + height + 2.62)
    well_x = right + 0.62 + WELL_GAP + 0.62
detector_right = right + 0.62


# port stubs on metal2 up to the top edge, placed before the logic so that its drops go round them
# room for a 0.4 um landing pad on each stub
PORT_PITCH = 1.0
port_x = {}
for net, (x, y) in port_taps.items():
    via1(x, y)
    block.rect(METAL2, x - 0.15, y, x + 0.15, BLOCK_TOP)
    channel.drops.append((x, y, BLOCK_TOP))
    port_x[net] = x
x = detector_right + 1.0
for net in PORTS:
    if net in port_x:
        continue
    while not free([(net, x, BLOCK_TOP - 0.145, False)]):
        x += 0.1
    route([(net, x, BLOCK_TOP - 0.145, False)])
    port_x[net] = x
    x += PORT_PITCH


# logic rows
nmos_right = place_rows(nmos_devices, 1.0, NMOS_EDGES, True, "nmosHV", "ptap1", "vss")
pmos_left = detector_right + WELL_GAP + 1.5
pmos_right = place_rows(pmos_devices, pmos_left, PMOS_EDGES, False, "pmosHV", "ntap1", "vdd")
block.rect(NWELL, pmos_left - 1.5, PMOS_EDGE - 1.2, pmos_right + 0.5, PMOS_EDGES[-1] + RAIL_OFFSET + 0.5 + 0.62)


# capacitors over the channel, four to a column on one vss plate
# Each top plate reaches its bus through a metal4 riser of its own, so any net can sit under any slot.
CAP_ROWS = 4
CAP_PLATE = CAP_SIZE + 1.2
RISER_PITCH = 0.6
# the last riser's TopMetal1 pad keeps its 1.64 um space to the next column's plate
CAP_PITCH = CAP_PLATE + (CAP_ROWS - 1) * RISER_PITCH + 2.2


def stack(x, y, bottom_layer, top_layer):
    block.place_at("via_stack", {"vn_columns": 1, "vn_rows": 1, "b_layer": bottom_layer, "t_layer": top_layer}, x, y)


def mean_x(net):
    return sum(channel.pins[net]) / len(channel.pins[net])


cap_bottom = bus_y["vss"]
sizes = {device["nets"][0]: device["w"] for device in capacitors.values()}
ordered = sorted((device["nets"][0] for device in capacitors.values()), key=mean_x)
for column in range(0, len(ordered), CAP_ROWS):
    cap_x = 2.0 + (column // CAP_ROWS) * CAP_PITCH
    nets = sorted(ordered[column:column + CAP_ROWS], key=lambda net: bus_y[net])
    for row, net in enumerate(nets):
        cap_y = cap_bottom + row * CAP_PLATE
        size = sizes[net]
        block.place_at("cmim", {"w": f"{size}u", "l": f"{size}u"}, cap_x, cap_y)
        riser_x = cap_x + CAP_PLATE + row * RISER_PITCH
        middle = cap_y + size / 2
        block.rect(TOPMETAL1, cap_x + size - 1.0, middle - 0.82, riser_x, middle + 0.82)
        stack(riser_x, middle, "Metal4", "TopMetal1")
        stack(riser_x, bus_y[net], "Metal3", "Metal4")
        low, high = sorted((middle, bus_y[net]))
        block.rect(METAL4, riser_x - 0.15, low - 0.3, riser_x + 0.15, high + 0.3)
        bus_points[net].append(riser_x)
    plate_top = cap_bottom + len(nets) * CAP_PLATE - 0.6
    block.rect(METAL5, cap_x - 0.6, cap_bottom - 0.6, cap_x + CAP_SIZE + 0.6, plate_top)
    stack(cap_x + 0.3, bus_y["vss"], "Metal3", "Metal5")
    box(METAL4, cap_x + 0.3, bus_y["vss"], 0.2)
    bus_points["vss"].append(cap_x + 0.3)

channel.draw()

# one thick-oxide region over the whole block
right = max(unit_right, nmos_right, pmos_right) + 1.0
block.rect(THICK_OXIDE, 0.0, 0.0, right, BLOCK_TOP)

for net in PORTS:
    block.label(METAL2, net, port_x[net], BLOCK_TOP - 0.3)

print(block.write())
