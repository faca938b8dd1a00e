import sys

import kit
from kit import GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, NWELL

# Straps carry the 3 mA conduction peak at 1 mA per um of metal width, an assumed figure because the kit's
# current-density table was not found in a readable document here. The lower devices' path (the vss bus,
# the lower stripes and the inp and inn busses out to their ends) carries the 20 mA peak of the short
# switch's return at the same 1 mA per um, with metal layers in parallel counted together. One lower
# device shares that peak among 16 source stripes, 1.25 mA each, which run on three 0.5 um layers.
BUS = 3.0
STRIPE = 0.5
CUTS = {METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}
RING = 1.0
GAP = 0.4
EDGE = 3.0                   # ring outer edge to the array's first diffusion
COLUMN = 56.0                # one pmos array and its ring
SPACE = 2.0                  # between the two columns

block = kit.Block("bridge")


def via_column(cut, x, y1, y2):
    y = y1 + 0.1
    while y + 0.19 <= y2 - 0.1:
        block.rect(cut, x - 0.095, y, x + 0.095, y + 0.19)
        y += 0.41


def via_array(cut, x1, y1, x2, y2):
    """Cuts at a 0.48 um pitch, which meets the wider spacing of large arrays (Vn.b1), centred in the box."""
    columns = int((x2 - x1 - 0.29) / 0.48) + 1
    rows = int((y2 - y1 - 0.29) / 0.48) + 1
    left = (x1 + x2 - (columns - 1) * 0.48) / 2
    bottom = (y1 + y2 - (rows - 1) * 0.48) / 2
    for column in range(columns):
        for row in range(rows):
            block.box(cut, left + column * 0.48, bottom + row * 0.48, 0.095)


def plates(layers, x1, y1, x2, y2):
    """The same box on each layer, each pair joined by a via array over all of it."""
    for layer in layers:
        block.rect(layer, x1, y1, x2, y2)
    for layer in layers[:-1]:
        via_array(CUTS[layer], x1, y1, x2, y2)


def array(pcell, params, x, y, even_to, odd_to, width=0.29):
    """One multi-finger device: Metal2 over every stripe, even stripes run to even_to, odd ones to odd_to."""
    active = block.place_active(pcell, params, x, y)
    _, stripes, fingers = kit.mos_fingers(block, active)
    for index, stripe in enumerate(stripes):
        middle = stripe.center().x
        target = even_to if index % 2 == 0 else odd_to
        block.rect(METAL1, middle - 0.145, active.bottom, middle + 0.145, active.top)
        block.rect(METAL2, middle - width / 2, min(active.bottom, target), middle + width / 2, max(active.top, target))
        via_column(VIA1, middle, active.bottom, active.top)
    return active, stripes, fingers


def gate_bar(active, fingers, x_end):
    """Poly bar under the fingers with a contact on each, Metal1 over it out to x_end; returns its middle."""
    bottom = active.bottom
    left, right = min(fingers[0].left, x_end - 0.5), max(fingers[-1].right, x_end + 0.5)
    block.rect(GATPOLY, left, bottom - 0.55, right, bottom - 0.17)
    for finger in fingers:
        middle = finger.center().x
        block.rect(CONT, middle - 0.08, bottom - 0.46, middle + 0.08, bottom - 0.30)
    block.rect(METAL1, left, bottom - 0.51, right, bottom - 0.25)
    return bottom - 0.38


def tap_strip(pcell, x, y, width, height):
    return block.place_active(pcell, {"w": f"{width:.2f}u", "l": f"{height:.2f}u"}, x, y)


def ring(pcell, x1, y1, x2, y2):
    """Four tap strips with gaps at the corners, which Metal1 bridges."""
    for x in (x1, x2 - RING):
        tap_strip(pcell, x, y1, RING, y2 - y1)
    for y in (y1, y2 - RING):
        tap_strip(pcell, x1 + RING + GAP, y, x2 - x1 - 2 * (RING + GAP), RING)
    for x in (x1 + 0.5, x2 - RING - GAP - 0.5):
        for y in (y1, y2 - RING):
            block.rect(METAL1, x, y + 0.09, x + GAP + 1.0, y + RING - 0.09)


# rows, bottom to top
VSS_BUS = (0.0, 6.0)
NRING = (4.0, 20.0)
MID_BUS = (21.0, 21.0 + BUS)
MID_PLATE = (17.5, 27.5)
PRING = (25.5, 40.5)
VRECT_BUS = (41.5, 41.5 + BUS)
WIDTH = 2 * COLUMN + SPACE

nmos = {"w": "320u", "l": "0.45u", "ng": "32"}
pmos = {"w": "640u", "l": "0.4u", "ng": "64"}
middle = sum(MID_BUS) / 2
gates = {}
for side, (left, right) in {"left": (0.0, COLUMN), "right": (COLUMN + SPACE, WIDTH)}.items():
    nwidth = 32 * 0.83 + 0.3
    if side == "left":
        ring("ptap1", left, NRING[0], left + nwidth + 2 * EDGE, NRING[1])
    else:
        ring("ptap1", right - nwidth - 2 * EDGE, NRING[0], right, NRING[1])
    ring("ntap1", left, PRING[0], right, PRING[1])
    gate_x = left + 1.9 if side == "left" else right - 1.9

    # lower device: drain up to its terminal bus, source down to vss, ring tied where the sources cross it
    x = left + EDGE if side == "left" else right - EDGE - nwidth
    active, stripes, fingers = array("nmosHV", nmos, x, NRING[0] + EDGE, middle, sum(VSS_BUS) / 2, STRIPE)
    lower_gate = gate_bar(active, fingers, gate_x)
    for stripe in stripes[1::2]:
        block.rect(VIA1, stripe.center().x - 0.095, NRING[0] + 0.4, stripe.center().x + 0.095, NRING[0] + 0.59)

    # Metal3 and Metal4 over every lower stripe: drains up under the middle plates, stopping short of the
    # cross-coupling links on Metal3, and sources down into the vss plates
    for index, stripe in enumerate(stripes):
        if index % 2 == 0:
            y1, y2 = active.bottom, MID_BUS[0]
        else:
            y1, y2 = VSS_BUS[1] - 0.5, active.top
        middle_x = stripe.center().x
        for layer in (METAL3, METAL4):
            block.rect(layer, middle_x - STRIPE / 2, y1, middle_x + STRIPE / 2, y2)
        for cut in (VIA2, VIA3):
            via_column(cut, middle_x, max(y1, VSS_BUS[1] + 0.2), y2)

    # upper device: drain up to vrect, source down to its terminal bus, ring tied where the drains cross it
    pwidth = 64 * 0.78 + 0.3
    x = left + EDGE if side == "left" else right - EDGE - pwidth
    active, stripes, fingers = array("pmosHV", pmos, x, PRING[0] + EDGE, sum(VRECT_BUS) / 2, middle)
    upper_gate = gate_bar(active, fingers, gate_x)
    for stripe in stripes[0::2]:
        top = PRING[1] - RING
        block.rect(VIA1, stripe.center().x - 0.095, top + 0.4, stripe.center().x + 0.095, top + 0.59)

    # gates of one side on a Metal3 riser
    for y in (lower_gate, upper_gate):
        block.via_stack("Metal1", "Metal3", gate_x, y)
    block.rect(METAL3, gate_x - 0.3, lower_gate - 0.3, gate_x + 0.3, upper_gate + 0.3)
    block.rect(METAL2, left, MID_BUS[0], right, MID_BUS[1])
    gates[side] = gate_x

    # terminal plates over the middle bus, with all four layers joined at the outer end, clear of the riser
    plates((METAL4, METAL5), left, MID_PLATE[0], right, MID_PLATE[1])
    end = (left, gate_x - 0.65) if side == "left" else (gate_x + 0.65, right)
    plates((METAL2, METAL3, METAL4), end[0], MID_PLATE[0], end[1], MID_PLATE[1])

# one well for both upper arrays, which share vrect as bulk
block.rect(NWELL, -0.24, PRING[0] - 0.24, WIDTH + 0.24, PRING[1] + 0.24)
plates((METAL2, METAL3, METAL4, METAL5), 0.0, VSS_BUS[0], WIDTH, VSS_BUS[1])
block.rect(METAL2, 0.0, VRECT_BUS[0], WIDTH, VRECT_BUS[1])

# cross-coupling: left gates to the inn bus, right gates to the inp bus
inn_link = MID_BUS[0] + 0.8
block.rect(METAL3, gates["left"] - 0.3, inn_link - 0.3, COLUMN + SPACE + 3.0, inn_link + 0.3)
block.via_stack("Metal2", "Metal3", COLUMN + SPACE + 2.6, inn_link)
inp_link = MID_BUS[1] - 0.8
block.rect(METAL3, COLUMN - 3.0, inp_link - 0.3, gates["right"] + 0.3, inp_link + 0.3)
block.via_stack("Metal2", "Metal3", COLUMN - 2.6, inp_link)

# ports
block.label(METAL2, "vss", WIDTH / 2, sum(VSS_BUS) / 2)
block.label(METAL2, "vrect", WIDTH / 2, sum(VRECT_BUS) / 2)
block.label(METAL2, "inp", COLUMN / 2, middle)
block.label(METAL2, "inn", COLUMN + SPACE + COLUMN / 2, middle)

print(block.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
