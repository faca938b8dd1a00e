import kit
from kit import db, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4

THICK_OXIDE = (44, 0)
METAL4_LABEL = (50, 25)

CUT = 0.19
CUT_PITCH = 0.41
ARRAY_PITCH = 0.48           # cut pitch of via arrays, rule Vn.b1
RING = 1.0
CORNER_GAP = 0.4
CLEAR = 1.0                  # ring to devices, and between devices
MARGIN = 0.5                 # ThickGateOx beyond the ring

# Each leg carries a 40 mA peak for about 2 us in every ms (0.13 mA average, about 2 mA RMS). No credit
# is taken for that duty, because the kit's pulse figures are not known: every metal of the full current
# is sized on the peak itself at 1 mA per um. The ports and plates are at least 93 um wide, and each
# finger stripe of 0.5 um Metal1 and 0.5 um Metal2 carries at most one finger's 0.71 mA, because the inp
# and inn stripes reach their plates through vias along half their length.
STRIPE = 0.5

# The legs are one array of 112 fingers, with stripes in the order inp, vss, inn, vss, so every vss
# stripe sits between one finger of each leg. The return current through the other leg then turns
# inside the array instead of crossing a vss bus from one leg to the other.
LEG_NETS = ("inp", "vss", "inn", "vss")

block = kit.Block("short_switch")


def square(layer, x, y, size):
    block.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_column(layer, x, y_bottom, y_top):
    count = int((y_top - y_bottom + CUT_PITCH - CUT) / CUT_PITCH + 1e-6)
    start = (y_bottom + y_top - (count - 1) * CUT_PITCH) / 2
    for index in range(count):
        square(layer, x, start + index * CUT_PITCH, CUT)


def via_array(layer, box):
    columns = int((box.width() - CUT) / ARRAY_PITCH + 1e-6) + 1
    rows = int((box.height() - CUT) / ARRAY_PITCH + 1e-6) + 1
    x0 = box.center().x - (columns - 1) * ARRAY_PITCH / 2
    y0 = box.center().y - (rows - 1) * ARRAY_PITCH / 2
    for column in range(columns):
        for row in range(rows):
            square(layer, x0 + column * ARRAY_PITCH, y0 + row * ARRAY_PITCH, CUT)


def stripe(x, y_bottom, y_top, metal1=True):
    if metal1:
        block.rect(METAL1, x - STRIPE / 2, y_bottom, x + STRIPE / 2, y_top)
    block.rect(METAL2, x - STRIPE / 2, y_bottom, x + STRIPE / 2, y_top)


def place_mos(width, fingers, x, y):
    box = block.place_active("nmosHV", {"w": f"{width}u", "l": "0.45u", "ng": str(fingers)}, x, y)
    active, stripes, poly = kit.mos_fingers(block, box)
    for piece in stripes:
        middle = piece.center().x
        stripe(middle, active.bottom, active.top)
        via_column(VIA1, middle, active.bottom + 0.05, active.top - 0.05)
    return active, [piece.center().x for piece in stripes], poly


def gate_bar(active, poly):
    """Poly bar over the Activ's top edge with a contact on each finger; returns the bar's middle."""
    bottom = active.top + 0.18
    block.rect(GATPOLY, poly[0].left, bottom, poly[-1].right, bottom + 0.32)
    for finger in poly:
        square(CONT, finger.center().x, bottom + 0.16, 0.16)
    return bottom + 0.16


def tap_strip(x, y, width, height):
    return block.place_active("ptap1", {"w": f"{width:.2f}u", "l": f"{height:.2f}u"}, x, y)


def ring(box):
    """Four ptap1 strips with gaps at the corners, which Metal1 bridges."""
    for x in (box.left, box.right - RING):
        tap_strip(x, box.bottom, RING, box.height())
    for y in (box.bottom, box.top - RING):
        tap_strip(box.left + RING + CORNER_GAP, y, box.width() - 2 * (RING + CORNER_GAP), RING)
    for x in (box.left + 0.5, box.right - RING - CORNER_GAP - 0.5):
        for y in (box.bottom, box.top - RING):
            block.rect(METAL1, x, y + 0.09, x + CORNER_GAP + 1.0, y + RING - 0.09)


# legs and clamp
origin = RING + CLEAR + MARGIN
legs, leg_stripes, leg_poly = place_mos(1120, 112, origin, origin)
clamp_upper, upper_stripes, upper_poly = place_mos(80, 8, legs.right + CLEAR, origin)
clamp_lower, lower_stripes, lower_poly = place_mos(80, 8, clamp_upper.right + CLEAR, origin)
middle = legs.center().y

gate_y = gate_bar(legs, leg_poly)
gate_bar(clamp_upper, upper_poly)
gate_bar(clamp_lower, lower_poly)
block.rect(METAL1, leg_poly[0].left, gate_y - 0.13, upper_poly[-1].right, gate_y + 0.13)
block.rect(METAL1, lower_poly[0].left, gate_y - 0.13, lower_poly[-1].right, gate_y + 0.13)

# guard ring and substrate ties
ring_box = db.DBox(MARGIN, MARGIN, clamp_lower.right + CLEAR + RING, gate_y + 0.16 + CLEAR + RING)
ring(ring_box)
width = ring_box.right + MARGIN
block.rect(THICK_OXIDE, 0.0, 0.0, width, ring_box.top + MARGIN)
ring_middle = ring_box.bottom + RING / 2

# vss bus along the bottom edge, over the ring's lower strip
bus_top = legs.bottom - 0.6
block.rect(METAL2, 0.0, 0.0, width, bus_top)
x = ring_box.left + RING + CORNER_GAP + 0.5
while x < ring_box.right - RING - CORNER_GAP - 0.5:
    via_column(VIA1, x, ring_middle - 0.3, ring_middle + 0.3)
    x += 1.0


def drop_to_vss(x):
    block.rect(METAL1, x - STRIPE / 2, ring_middle, x + STRIPE / 2, legs.bottom)
    block.rect(METAL2, x - STRIPE / 2, bus_top - 0.1, x + STRIPE / 2, legs.bottom)


# leg stripes to their plates
lower_band = (legs.bottom + 0.1, middle - 0.3)
upper_band = (middle + 0.3, legs.top)
for index, x in enumerate(leg_stripes):
    net = LEG_NETS[index % 4]
    if net == "vss":
        drop_to_vss(x)
    elif net == "inp":
        via_column(VIA2, x, lower_band[0] + 0.05, lower_band[1] - 0.1)
    else:
        via_column(VIA2, x, upper_band[0] + 0.1, upper_band[1] - 0.15)

plate_left, plate_right = legs.left - 0.3, legs.right + 0.3
block.rect(METAL3, plate_left, 0.0, plate_right, lower_band[1])
block.rect(METAL3, plate_left, upper_band[0], plate_right, upper_band[1])
via_array(VIA3, db.DBox(plate_left + 0.1, upper_band[0] + 0.1, plate_right - 0.1, upper_band[1] - 0.1))
block.rect(METAL4, plate_left, 0.0, plate_right, upper_band[1])

# clamp: upper device from level to clampmid, lower one from clampmid to vss
# The drains that share a net with their own gate rise on Metal2 to the gate bar.
for x in upper_stripes[1::2] + lower_stripes[1::2]:
    block.rect(METAL2, x - STRIPE / 2, legs.top, x + STRIPE / 2, gate_y + 0.25)
    square(VIA1, x, gate_y, CUT)
for x in lower_stripes[0::2]:
    drop_to_vss(x)
mid_bar = (legs.bottom + 0.4, legs.bottom + 3.0)
for x in upper_stripes[0::2] + lower_stripes[1::2]:
    via_column(VIA2, x, mid_bar[0] + 0.05, mid_bar[1] - 0.05)
block.rect(METAL3, upper_stripes[0] - 0.3, mid_bar[0], lower_stripes[-2] + 0.3, mid_bar[1])

# gate resistor above the ring, level at its right head and short at its left one
riser_x = upper_stripes[3]
resistor_y = ring_box.top + MARGIN + CLEAR
outline = block.place("rhigh", {"w": "0.5u", "l": "37u", "b": "0"}, 0.0, resistor_y, rot=90)
heads = db.Region(block.top.begin_shapes_rec_overlapping(block.layout.layer(*METAL1), outline.to_itype(0.001)))
heads = [p.bbox().to_dtype(0.001) for p in heads.merged().each()]
heads = sorted((head for head in heads if outline.contains(head.center())), key=lambda head: head.left)
shift = riser_x - heads[-1].center().x
for instance in block.top.each_inst():
    if block.layout.cell(instance.cell_index).name.startswith("rhigh"):
        instance.transform(db.DTrans(shift, 0.0))
outline = outline.moved(shift, 0.0)
heads = [head.moved(shift, 0.0) for head in heads]

level_head, short_head = heads[-1].center(), heads[0].center()
square(VIA1, level_head.x, level_head.y, CUT)
block.rect(METAL2, riser_x - STRIPE / 2, gate_y, riser_x + STRIPE / 2, level_head.y + 0.25)

top = outline.top + 0.3
square(VIA1, short_head.x, short_head.y, CUT)
block.rect(METAL2, short_head.x - 0.5, short_head.y - 0.25, short_head.x + 0.5, top)

# ports and the gate level, which the macro's benches probe
label_x = legs.center().x
block.label(METAL2, "vss", label_x, bus_top / 2)
block.label(METAL3, "inp", label_x, bus_top / 2)
block.top.shapes(block.layout.layer(*METAL4_LABEL)).insert(db.DText("inn", label_x, bus_top / 2))
block.label(METAL2, "short", short_head.x, top - 0.3)
block.label(METAL2, "level", riser_x, (ring_box.top + level_head.y) / 2)

print(block.write())
