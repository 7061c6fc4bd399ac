# Tuning varactor of VCO24: three SVaricaps in a row inside a substrate tie ring
import os

import pya

CELL = "vco_varactor"
VARICAP_W = "6.8u"
VARICAP_L = "0.8u"
VARICAP_NX = 10
VARICAPS = 3

# spacing in um
# Every well is on vtune, so the gap only needs the same-net nBuLay space (NBL.b) less the PCell's 0.24 um insets.
VARICAP_GAP = 1.1
RING_CLEARANCE = 1.0
RING_WIDTH = 0.4
RING_CORNER_GAP = 0.5
VIA1 = 0.19
VTUNE_WIDTH = 0.3
PAD_GROWTH = 0.05
NWELL_END = 0.1

METAL1, METAL1_PIN, METAL1_LABEL = (8, 0), (8, 2), (8, 25)
METAL2, METAL2_PIN, METAL2_LABEL = (10, 0), (10, 2), (10, 25)
VIA1_LAYER = (19, 0)
NWELL = (31, 0)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)


def layer(pair):
    return layout.layer(*pair)


def box(pair, left, bottom, right, top_edge):
    top.shapes(layer(pair)).insert(pya.DBox(left, bottom, right, top_edge))


def port(pair_pin, pair_label, name, area):
    top.shapes(layer(pair_pin)).insert(area)
    top.shapes(layer(pair_label)).insert(pya.DText(name, area.center().x, area.center().y))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"the PCell {name} could not be made")
    return cell


# varicap row
varicap = pcell("SVaricap", w=VARICAP_W, l=VARICAP_L, Nx=VARICAP_NX)
outline = varicap.dbbox()
pitch = outline.width() + VARICAP_GAP
places = [pya.DTrans(pya.DVector(index * pitch - outline.left, -outline.bottom)) for index in range(VARICAPS)]
for place in places:
    top.insert(pya.DCellInstArray(varicap.cell_index(), place))

# The PCell draws too little NWell at the ends of its narrowest width (NW.e).
if VARICAP_W == "3.74u":
    well = pya.DBox()
    for shape in varicap.shapes(layer(NWELL)).each():
        well += shape.dbbox()
    for place in places:
        grown = place * well
        box(NWELL, grown.left, grown.bottom - NWELL_END, grown.right, grown.top + NWELL_END)

# pins of the PCell: G1 along the bottom, G2 along the top, W at the left end
pins = sorted((shape.dbbox() for shape in varicap.shapes(layer(METAL1_PIN)).each()), key=lambda pin: pin.height())
well_pin = pins[-1]
gate_one, gate_two = sorted(pins[:2], key=lambda pin: pin.bottom)


def placed(pin):
    return [place * pin for place in places]


# tp along G1 and tn along G2, joined across the gaps
for pins_of_gate in (placed(gate_one), placed(gate_two)):
    for left, right in zip(pins_of_gate, pins_of_gate[1:]):
        box(METAL1, left.right - 0.1, left.bottom, right.left + 0.1, left.top)
tp_strip, tn_strip = placed(gate_one)[0], placed(gate_two)[0]
for name, strip in (("tp", tp_strip), ("tn", tn_strip)):
    port(METAL1_PIN, METAL1_LABEL, name, pya.DBox(strip.left, strip.bottom, strip.right, strip.top))

# vtune on Metal2 across the wells, dropped to each W contact
wells = placed(well_pin)
for pad in wells:
    box(METAL1, pad.left - PAD_GROWTH, pad.bottom, pad.right + PAD_GROWTH, pad.top)
    centre = pad.center()
    box(VIA1_LAYER, centre.x - VIA1 / 2, centre.y - VIA1 / 2, centre.x + VIA1 / 2, centre.y + VIA1 / 2)
middle = wells[0].center().y
vtune = pya.DBox(wells[0].center().x - VTUNE_WIDTH / 2 - 0.05, middle - VTUNE_WIDTH / 2,
                 wells[-1].center().x + VTUNE_WIDTH / 2 + 0.05, middle + VTUNE_WIDTH / 2)
box(METAL2, vtune.left, vtune.bottom, vtune.right, vtune.top)
port(METAL2_PIN, METAL2_LABEL, "vtune", pya.DBox(vtune.left, vtune.bottom, vtune.left + 1.0, vtune.top))

# substrate tie ring on vss
row = top.dbbox()
inner = row.enlarged(RING_CLEARANCE, RING_CLEARANCE)
length_x = inner.width() + 2 * RING_WIDTH
length_y = inner.height() - 2 * RING_CORNER_GAP
across = pcell("ptap1", w=f"{length_x:.3f}u", l=f"{RING_WIDTH:.3f}u")
upward = pcell("ptap1", w=f"{RING_WIDTH:.3f}u", l=f"{length_y:.3f}u")
ties = [
    (across, pya.DVector(inner.left - RING_WIDTH, inner.bottom - RING_WIDTH)),
    (across, pya.DVector(inner.left - RING_WIDTH, inner.top)),
    (upward, pya.DVector(inner.left - RING_WIDTH, inner.bottom + RING_CORNER_GAP)),
    (upward, pya.DVector(inner.right, inner.bottom + RING_CORNER_GAP)),
]
for cell, offset in ties:
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(offset)))
for corner_x in (inner.left - RING_WIDTH, inner.right):
    box(METAL1, corner_x, inner.bottom - RING_WIDTH, corner_x + RING_WIDTH, inner.top + RING_WIDTH)
tie_pin = pya.DBox()
for shape in across.shapes(layer(METAL1_PIN)).each():
    tie_pin += shape.dbbox()
tie_pin = tie_pin.moved(ties[0][1])
port(METAL1_PIN, METAL1_LABEL, "vss", pya.DBox(tie_pin.left + 1.0, tie_pin.bottom, tie_pin.left + 3.0, tie_pin.top))

corner = top.dbbox()
top.transform(pya.DTrans(pya.DVector(-corner.left, -corner.bottom)))

os.makedirs("build/gds", exist_ok=True)
layout.write(f"build/gds/{CELL}.gds")
print(f"{CELL}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
