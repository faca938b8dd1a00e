import kit
from kit import db

THICK_OXIDE = (44, 0)
VIA = {kit.METAL1: kit.VIA1, kit.METAL2: kit.VIA2, kit.METAL3: kit.VIA3, kit.METAL4: kit.VIA4}
ABOVE = {kit.METAL1: kit.METAL2, kit.METAL2: kit.METAL3, kit.METAL3: kit.METAL4, kit.METAL4: kit.METAL5}

CUT = 0.19
CUT_PITCH = 0.41
WIRE = 0.3
TRACK_PITCH = 0.7

# The kit's current-density figures were not found in a readable document, so the 3 mA path is sized
# on 1 mA per um of metal width: 0.68 um of Metal1 and Metal2 on each finger stripe, 4.6 um busses.
STRIPE_M1 = 0.28
STRIPE_M2 = 0.4
BUS_GAP = 0.4

block = kit.Block("series_switch")
m2_wires = []


def square(layer, x, y, size):
    block.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_column(layer, x, y_bottom, y_top):
    count = int((y_top - y_bottom + CUT_PITCH - CUT) / CUT_PITCH + 1e-6)
    start = (y_bottom + y_top - (count - 1) * CUT_PITCH) / 2
    for index in range(count):
        square(layer, x, start + index * CUT_PITCH, CUT)


def stack(x, y, bottom, top, pad=0.4):
    # own pads, because the kit's via_stack draws 0.29 x 0.2 um ones, below the 0.144 um2 area of Metal2 to Metal5
    layer = bottom
    while layer != top:
        square(VIA[layer], x, y, CUT)
        layer = ABOVE[layer]
        if layer != top:
            square(layer, x, y, pad)


def place_mos(pcell, width, length, x, y, fingers=1):
    box = block.place_active(pcell, {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}, x, y)
    return kit.mos_fingers(block, box)


def place_tap(pcell, width, length, x, y):
    return block.place_active(pcell, {"w": f"{width}u", "l": f"{length}u"}, x, y)


def gate_pad(active, fingers, side):
    """Join the fingers beyond one Activ edge and contact them left of the device; return the contact."""
    if side == "top":
        y0 = active.top + 0.18
    else:
        y0 = active.bottom - 0.52
    x = active.left - 0.5
    y = y0 + 0.17
    block.rect(kit.GATPOLY, x - 0.22, y0, fingers[-1].right, y0 + 0.34)
    square(kit.CONT, x, y, 0.16)
    block.rect(kit.METAL1, x - 0.2, y - 0.15, x + 0.2, y + 0.15)
    square(kit.VIA1, x, y, CUT)
    return x, y


def m2_wire(net, x, y0, y1):
    box = db.DBox(x - WIRE / 2, min(y0, y1), x + WIRE / 2, max(y0, y1))
    block.rect(kit.METAL2, box.left, box.bottom, box.right, box.top)
    m2_wires.append((net, box))


def clear_of_wires(x, y0, y1):
    probe = db.DBox(x - WIRE / 2, y0, x + WIRE / 2, y1).enlarged(0.25, 0.25)
    return not any(probe.overlaps(box) for _, box in m2_wires)


# main switch
array_active, array_stripes, array_fingers = place_mos("pmosHV", 300, 0.4, 0.0, 0.0, fingers=30)
middle = array_active.center().y
vout_bus = (array_active.bottom + 0.2, middle - BUS_GAP / 2)
vrect_bus = (middle + BUS_GAP / 2, array_active.top - 0.2)

for index, stripe in enumerate(array_stripes):
    x = stripe.center().x
    block.rect(kit.METAL1, x - STRIPE_M1 / 2, stripe.bottom, x + STRIPE_M1 / 2, stripe.top)
    block.rect(kit.METAL2, x - STRIPE_M2 / 2, stripe.bottom, x + STRIPE_M2 / 2, stripe.top)
    via_column(kit.VIA1, x, stripe.bottom + 0.05, stripe.top - 0.05)
    low, high = vout_bus if index % 2 == 0 else vrect_bus
    via_column(kit.VIA2, x, low + 0.05, high - 0.05)

# array gate
gate_y0 = array_active.top + 0.18
block.rect(kit.GATPOLY, array_fingers[0].left, gate_y0, array_fingers[-1].right, gate_y0 + 0.32)
for finger in array_fingers:
    square(kit.CONT, finger.center().x, gate_y0 + 0.16, 0.16)
array_gate_x = array_active.left - 0.7
block.rect(kit.METAL1, array_gate_x - 0.15, gate_y0 + 0.03, array_fingers[-1].right, gate_y0 + 0.29)
square(kit.VIA1, array_gate_x, gate_y0 + 0.16, CUT)

# well selectors and tie
selectors = []
for width, offset, y, source, gate, side in (
    (2, 1.6, 3.0, "vrect", "vout", "bottom"),
    (2, 4.1, 5.0, "vout", "vrect", "top"),
    (3, 6.6, 5.5, "vrect", "trigger", "top"),
):
    selectors.append((place_mos("pmosHV", width, 0.4, array_active.right + offset, y), source, gate, side))

well_right = array_active.right + 8.9
well_tie = place_tap("ntap1", well_right - 0.3, 1.0, -0.5, array_active.bottom - 1.8)

for (active, stripes, fingers), source, gate, side in selectors:
    low, high = vout_bus if source == "vout" else vrect_bus
    x = stripes[0].center().x
    y = min(max(active.center().y, low + 0.3), high - 0.3)
    block.rect(kit.METAL1, x - STRIPE_M1 / 2, min(active.bottom, y - 0.3), x + STRIPE_M1 / 2, max(active.top, y + 0.3))
    block.rect(kit.METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    square(kit.VIA1, x, y, CUT)
    square(kit.VIA2, x, y, CUT)

    x = stripes[-1].center().x
    block.rect(kit.METAL1, x - STRIPE_M1 / 2, well_tie.center().y, x + STRIPE_M1 / 2, active.top)

    x, y = gate_pad(active, fingers, side)
    if gate == "trigger":
        trigger_pad = (x, y)
    else:
        block.rect(kit.METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        square(kit.VIA2, x, y, CUT)

# switched well and busses
well = db.DBox(array_active.left - 1.3, well_tie.bottom - 0.8, well_right, array_active.top + 1.0)
block.rect(kit.NWELL, well.left, well.bottom, well.right, well.top)
block.rect(THICK_OXIDE, well.left, well.bottom, well.right, well.top)

bus_left = well.left - 3.3
bus_right = well.right - 0.3
block.rect(kit.METAL3, bus_left, vout_bus[0], bus_right, vout_bus[1])
block.rect(kit.METAL3, array_active.left, vrect_bus[0], bus_right, vrect_bus[1])

# substrate guard ring
ring_inner = well.enlarged(1.2, 1.2)
ring_outer = ring_inner.enlarged(1.0, 1.0)
for box in (
    db.DBox(ring_outer.left, ring_outer.bottom, ring_outer.right, ring_inner.bottom),
    db.DBox(ring_outer.left, ring_inner.top, ring_outer.right, ring_outer.top),
    db.DBox(ring_outer.left, ring_inner.bottom + 0.3, ring_inner.left, ring_inner.top - 0.3),
    db.DBox(ring_inner.right, ring_inner.bottom + 0.3, ring_outer.right, ring_inner.top - 0.3),
):
    place_tap("ptap1", box.width(), box.height(), box.left, box.bottom)

# The tap pieces are kept 0.3 um apart, because abutted ones put their contacts 0.16 um apart.
# The corners are closed with plain Activ and Metal1.
for x0, x1 in ((ring_outer.left, ring_inner.left), (ring_inner.right, ring_outer.right)):
    for y0, y1 in ((ring_inner.bottom - 0.1, ring_inner.bottom + 0.4), (ring_inner.top - 0.4, ring_inner.top + 0.1)):
        block.rect(kit.ACTIV, x0, y0, x1, y1)
        block.rect(kit.PSD, x0 - 0.03, y0, x1 + 0.03, y1)
        block.rect(kit.METAL1, x0 + 0.08, y0 - 0.4, x1 - 0.08, y1 + 0.4)

# driver channel
TRACKS = ["vout", "gate", "trigger", "vss", "vdd", "cmp", "upper", "lower", "drive"]
track_y = {net: ring_outer.top + 0.8 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
track_x = {net: [] for net in TRACKS}
row_y = track_y["drive"] + 2.0

m2_wire("gate", array_gate_x, gate_y0 + 0.02, track_y["gate"] + 0.15)
track_x["gate"].append(array_gate_x)

block.rect(kit.METAL3, bus_left, vout_bus[0], bus_left + 0.6, track_y["vout"] + 0.15)
track_x["vout"].append(bus_left)

# driver, pull and starved inverter
DEVICES = [
    ("vdd", "pmosHV", 0.3, 3.0, "vdd", "upper", "vss"),
    ("vdd", "pmosHV", 0.3, 1.0, "upper", "trigger", "cmp"),
    ("vdd", "pmosHV", 0.6, 0.4, "vdd", "drive", "trigger"),
    ("vdd", "pmosHV", 2.0, 0.4, "vdd", "gate", "drive"),
    ("vout", "pmosHV", 0.3, 1.0, "vout", "gate", "drive"),
    ("vss", "nmosHV", 0.3, 1.0, "trigger", "lower", "cmp"),
    ("vss", "nmosHV", 0.3, 3.0, "lower", "vss", "vdd"),
    ("vss", "nmosHV", 0.3, 0.45, "vss", "drive", "trigger"),
    ("vss", "nmosHV", 0.4, 0.45, "vss", "gate", "drive"),
]
GROUP_GAP = {"vout": 2.9, "vss": 2.4}


def row_tie(bulk, x):
    tie = place_tap("ptap1" if bulk == "vss" else "ntap1", 1.0, 1.0, x, row_y)
    x = tie.center().x
    square(kit.VIA1, x, tie.bottom + 0.3, CUT)
    m2_wire(bulk, x, tie.bottom + 0.45, track_y[bulk] - 0.15)
    track_x[bulk].append(x)
    return tie


x = 0.2
groups = {}
for bulk, pcell, width, length, left, right, gate in DEVICES:
    if bulk not in groups:
        if groups:
            previous = list(groups)[-1]
            tie = row_tie(previous, x)
            groups[previous].append(tie)
            x = tie.right + GROUP_GAP[bulk] + 1.6
        groups[bulk] = []
    active, stripes, fingers = place_mos(pcell, width, length, x, row_y)
    groups[bulk].append(active)
    for net, stripe in zip((left, right), (stripes[0], stripes[-1])):
        stripe_x = stripe.center().x
        block.rect(kit.METAL1, stripe_x - STRIPE_M1 / 2, active.bottom - 0.6, stripe_x + STRIPE_M1 / 2, active.top)
        square(kit.VIA1, stripe_x, active.bottom - 0.4, CUT)
        m2_wire(net, stripe_x, active.bottom - 0.25, track_y[net] - 0.15)
        track_x[net].append(stripe_x)
    pad_x, pad_y = gate_pad(active, fingers, "top")
    m2_wire(gate, pad_x, pad_y + 0.2, track_y[gate] - 0.15)
    track_x[gate].append(pad_x)
    x = active.right + 1.6
row_tie("vss", x)

for bulk in ("vdd", "vout"):
    boxes = groups[bulk]
    box = db.DBox(boxes[0].left - 1.1, row_y - 1.0, boxes[-1].right + 0.8, max(b.top for b in boxes) + 1.2)
    block.rect(kit.NWELL, box.left, box.bottom, box.right, box.top)
    block.rect(THICK_OXIDE, box.left, box.bottom, box.right, box.top)
boxes = groups["vss"]
block.rect(THICK_OXIDE, boxes[0].left - 1.0, row_y - 0.8, boxes[-1].right + 0.6, max(b.top for b in boxes) + 1.0)

# trigger drop
# The selector follows the array's right edge and can land under a driver drop, so the trigger drop
# jogs right on Metal2 to the first clear place.
pad_x, pad_y = trigger_pad
trigger_x = next(pad_x + step * 0.05 for step in range(200) if clear_of_wires(pad_x + step * 0.05, pad_y - 0.2, track_y["trigger"] + 0.15))
if trigger_x > pad_x:
    block.rect(kit.METAL2, pad_x - 0.2, pad_y - 0.15, trigger_x + WIRE / 2, pad_y + 0.15)
m2_wire("trigger", trigger_x, pad_y - 0.2, track_y["trigger"] + 0.15)
track_x["trigger"].append(trigger_x)

# guard ring to vss
ring_x = next(x / 10 for x in range(20, 160) if clear_of_wires(x / 10, ring_inner.top, track_y["vss"]))
square(kit.VIA1, ring_x, ring_inner.top + 0.5, CUT)
m2_wire("vss", ring_x, ring_inner.top + 0.3, track_y["vss"] + 0.15)
track_x["vss"].append(ring_x)

# designed capacitors over the channel
cap_x = 1.0
for top_net, bottom_net, size in (("upper", "vdd", 8.0), ("lower", "vss", 8.0), ("trigger", "vss", 8.0), ("drive", "vss", 5.6)):
    cap_y = ring_outer.top - 0.6 if size == 8.0 else track_y[top_net] + 1.1 - size
    block.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, cap_x - 0.6, cap_y - 0.6)
    stack(cap_x + 1.0, track_y[bottom_net], kit.METAL3, kit.METAL5)
    track_x[bottom_net].append(cap_x + 1.0)

    via_x = cap_x + size + 1.4
    y = track_y[top_net]
    stack(via_x, y, kit.METAL3, kit.METAL5)
    square(kit.METAL5, via_x, y, 0.62)
    square(kit.TOPVIA1, via_x, y, 0.42)
    block.rect(kit.TOPMETAL1, cap_x + size / 2, y - 0.82, via_x + 0.82, y + 0.82)
    track_x[top_net].append(via_x)
    cap_x += size + 4.0

# ports
port_x = bus_left + 1.5
for net in ("vss", "vdd", "cmp"):
    block.rect(kit.METAL2, port_x - 0.2, track_y[net] - 0.2, port_x + 0.2, track_y[net] + 0.2)
    square(kit.VIA2, port_x, track_y[net], CUT)
    track_x[net].append(port_x)
    block.label(kit.METAL2, net, port_x, track_y[net])
for index, net in enumerate(("vout", "vrect")):
    block.label(kit.METAL2, net, array_stripes[index].center().x, middle)

# tracks
for net, xs in track_x.items():
    y = track_y[net]
    block.rect(kit.METAL3, min(xs) - 0.3, y - WIRE / 2, max(xs) + 0.3, y + WIRE / 2)
    for wire_net, box in m2_wires:
        if wire_net == net and box.bottom - 1e-6 <= y <= box.top + 1e-6:
            square(kit.VIA2, box.center().x, y, CUT)

# The channel wires are placed by rule, so a crossing of two nets is caught here rather than in LVS.
for index, (net, box) in enumerate(m2_wires):
    for other_net, other in m2_wires[index + 1:]:
        if net != other_net and box.enlarged(0.21, 0.21).overlaps(other):
            raise SystemExit(f"Metal2 of {net} and {other_net} too close near {box.center()}")

print(block.write())
