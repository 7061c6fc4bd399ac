# VCO24 switched capacitor bank from the SG13_dev PCells
import os

import pya

# device sizes of ip/vco_bank.spice (um)
TRIM_CAP = 19.05
UNIT_CAP = 10.2
SWITCH_W = 30.0
SWITCH_NG = 3
SWITCH_L = 0.13
BIAS_W = 0.5
BIAS_L = 10.3
BIAS_BENDS = 13
BIAS_SPACE = 0.18
INVERTER_NMOS_W = 0.5
INVERTER_PMOS_W = 1.0
INVERTER_L = 0.13

# units from the drivers upwards, and the bit that biases each
UNITS = [("u0", 0), ("u1a", 1), ("u1b", 1), ("u2a", 2), ("u2b", 2), ("u2c", 2), ("u2d", 2)]

# drawing (um)
RESISTOR_CLEARANCE = 0.3
RESISTOR_LIFT = 0.1
ROW_H = 0.5
EDGE_W = 0.4
BUS_W = 0.8
EXTENSION = 0.3
GATE_GAP = 1.0
PLATE_INSET = 0.45
RAIL_INSET = 0.06
BAND_H = 2.0
BAND_W = 1.8
GAP = 1.2
BIAS_LINE_X = {2: 1.0, 1: 1.6, 0: 2.2}
DRIVER_X = {0: -1.5, 1: 0.0, 2: 1.5}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}
VIA = {"Via1": (0.19, 0.22), "TopVia1": (0.42, 0.42)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# instance orientations, MIRROR maps the tp side onto the tn side
MIRROR = pya.DTrans.M90
FLIP = pya.DTrans.M0
TURN = pya.DTrans.R90

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def both(cell, name, x1, y1, x2, y2):
    rect(cell, name, x1, y1, x2, y2)
    rect(cell, name, -x2, y1, -x1, y2)


def vias(cell, name, x1, y1, x2, y2):
    size, space = VIA[name]
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            rect(cell, name, x, y, x + size, y + size)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(parent, child, x, y, turn=pya.DTrans.R0):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(snap(x), snap(y)) * turn))


def boxes(cell, key, turn=pya.DTrans.R0):
    found = [turn * shape.dbbox() for shape in cell.shapes(layout.layer(*key)).each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def label(cell, metal, text, x1, y1, x2, y2):
    rect(cell, metal, x1, y1, x2, y2)
    cell.shapes(layout.layer(*PIN[metal])).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(*TEXT[metal])).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def stack(cell, bottom, top, x, y, columns, rows):
    # the via counts stay integers, because the via_stack PCell compares them with numbers
    # and draws no vias from strings
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)


def post(cell, bottom, top, x, y, size=0.4):
    # single vias with square pads, because the PCell's one-via pads miss the Mx.d minimum area
    first = METALS.index(bottom)
    for index, metal in enumerate(METALS[first:METALS.index(top) + 1]):
        rect(cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if index:
            rect(cell, f"Via{first + index}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# devices
switch = pcell("nmos", w=f"{SWITCH_W:g}u", l=f"{SWITCH_L:g}u", ng=str(SWITCH_NG))
unit_cap = pcell("cmim", w=f"{UNIT_CAP:g}u", l=f"{UNIT_CAP:g}u")
trim_cap = pcell("cmim", w=f"{TRIM_CAP:g}u", l=f"{TRIM_CAP:g}u")
# ps stays under 0.36 um, because from there up to 0.67 um the PCell fails in its pSD notch fill
# for three strips or more and leaves a broken resistor
bias = pcell("rppd", w=f"{BIAS_W:g}u", l=f"{BIAS_L:g}u", b=str(BIAS_BENDS), ps=f"{BIAS_SPACE:g}u")
inverter_nmos = pcell("nmos", w=f"{INVERTER_NMOS_W:g}u", l=f"{INVERTER_L:g}u", ng="1")
inverter_pmos = pcell("pmos", w=f"{INVERTER_PMOS_W:g}u", l=f"{INVERTER_L:g}u", ng="1")

# the switch is turned so that its fingers run from the x bus on the left to the y bus on the right
active = max(boxes(switch, LAYERS["Activ"], TURN), key=lambda box: box.area())
rows = sorted((box for box in boxes(switch, LAYERS["Metal1"], TURN) if box.width() >= active.width() - 0.01),
              key=lambda box: box.bottom)
gates = boxes(switch, LAYERS["GatPoly"], TURN)
half = active.width() / 2
cap_plate = boxes(unit_cap, LAYERS["Metal5"])[0]
trim_plate = boxes(trim_cap, LAYERS["Metal5"])[0]
bias_box = FLIP * bias.dbbox()
heads = boxes(bias, PIN["Metal1"], FLIP)
x_head = min(heads, key=lambda box: box.left)
bias_head = max(heads, key=lambda box: box.right)

# unit: the tp side is drawn at x < 0 and mirrored onto the tn side
unit = layout.create_cell("vco_bank_unit")
reach = EXTENSION + BUS_W

# bias resistors folded under the plates with both heads at the top, x outside and bias inside
bias_x = snap(-half - reach - RESISTOR_CLEARANCE - bias_box.right)
bias_y = snap(ROW_H + RESISTOR_LIFT - bias_box.bottom)
place(unit, bias, bias_x, bias_y, FLIP)
place(unit, bias, -bias_x, bias_y, FLIP * MIRROR)
x_post = post(unit, "Metal1", "Metal5", bias_x + x_head.center().x, bias_y + x_head.center().y)
post(unit, "Metal1", "Metal5", -(bias_x + x_head.center().x), bias_y + x_head.center().y)
bias_line_y = bias_y + bias_head.center().y
rect(unit, "Metal1", bias_x + bias_head.left, bias_y + bias_head.bottom, -(bias_x + bias_head.left), bias_y + bias_head.top)

# plates from the x post to just short of the gate contacts, over the x bus
plate_right = -half - PLATE_INSET
plate_x = plate_right - cap_plate.width()
plate_top = x_post.top
cap_x = plate_x - cap_plate.left
cap_y = plate_top - cap_plate.top
place(unit, unit_cap, cap_x, cap_y)
place(unit, unit_cap, -cap_x, cap_y, MIRROR)
unit_h = snap(max(bias_y + bias_head.top + 0.25, bias_y + bias_box.top + 0.1, cap_plate.height() + 0.6))
edge = snap(bias_x - 0.6)

# Two identical halves stacked, so that the switch is symmetric under a half turn about its
# centre, which exchanges x and y. In each half x takes diffusions 0 and 2 and y takes 1 and 3.
column = 2 * active.height() + GATE_GAP
half_b = snap((ROW_H + bias_y + bias_head.bottom - column) / 2)
half_a = snap(half_b + active.height() + GATE_GAP)
gate_y = snap(half_b + active.height() + GATE_GAP / 2)
for y in (half_b, half_a):
    shift = pya.DVector(-active.center().x, y - active.bottom)
    place(unit, switch, shift.x, shift.y, TURN)
    for index, row in enumerate(rows):
        middle = row.center().y + shift.y
        if index % 2 == 0:
            low, high, bus = -half - reach, -half + 0.05, -half - reach
        else:
            low, high, bus = half - 0.05, half + reach, half + EXTENSION
        rect(unit, "Metal1", low, middle - 0.105, high, middle + 0.105)
        vias(unit, "Via1", bus + 0.05, middle - 0.095, bus + BUS_W - 0.05, middle + 0.095)

# gate ring down both ends of the fingers, contacted in the gap between the halves
lowest = half_b - active.bottom + gates[0].bottom
highest = half_a - active.bottom + gates[-1].top
both(unit, "GatPoly", -half - 0.35, lowest, -half - 0.1, highest)
both(unit, "GatPoly", -half - 0.42, gate_y - 0.15, -half - 0.1, gate_y + 0.15)
both(unit, "Cont", -half - 0.34, gate_y - 0.08, -half - 0.18, gate_y + 0.08)
rect(unit, "Metal1", -half - 0.39, gate_y - 0.13, half + 0.39, gate_y + 0.13)
post(unit, "Metal1", "Metal3", 0, gate_y)

# buses up to the plates, x on the left and y on the right
x_span = (half_b - active.bottom + rows[0].center().y - 0.25, half_a - active.bottom + rows[2].center().y + 0.25)
y_span = (half_b - active.bottom + rows[1].center().y - 0.25, half_a - active.bottom + rows[3].center().y + 0.25)
for sign, (low, high) in ((1, x_span), (-1, y_span)):
    x1, x2 = sorted((sign * (-half - reach), sign * (-half - EXTENSION)))
    rect(unit, "Metal2", x1, low, x2, high)
    stack(unit, "Metal2", "Metal5", (x1 + x2) / 2, (low + high) / 2, 2, int((high - low - 0.3) // 0.41) + 1)

# vdd on the centre line
rect(unit, "Metal3", -0.2, 0, 0.2, unit_h)

# substrate row and vss edges
tap = pcell("ptap1", w=f"{2 * half:g}u", l="0.3u")
rect(unit, "Metal1", edge, 0, -edge, ROW_H)
both(unit, "Metal1", edge, 0, edge + EDGE_W, unit_h)
place(unit, tap, -half, 0.1)

# tp and tn rails
rail_left = snap(cap_x + RAIL_INSET)
rail_right = snap(cap_x + UNIT_CAP - RAIL_INSET)
both(unit, "TopMetal1", rail_left, 0, rail_right, unit_h)

# bias inverters
drivers = layout.create_cell("vco_bank_drivers")
drivers_h = 6.9
nmos_y = 1.2
pmos_y = 3.2
input_y = 2.45
tap_y = 4.9
rect(drivers, "Metal1", edge, 0, -edge, ROW_H)
both(drivers, "Metal1", edge, 0, edge + EDGE_W, drivers_h)
place(drivers, tap, -half, 0.1)
source, drain = boxes(inverter_nmos, LAYERS["Metal1"])[:2]
gate = boxes(inverter_nmos, LAYERS["GatPoly"])[0]
origins = {}
for order, (bit, centre) in enumerate(sorted(DRIVER_X.items())):
    x0 = centre - inverter_nmos.dbbox().center().x
    origins[bit] = x0
    place(drivers, inverter_nmos, x0, nmos_y)
    place(drivers, inverter_pmos, x0, pmos_y)
    rect(drivers, "GatPoly", x0 + gate.left, nmos_y + gate.top, x0 + gate.right, pmos_y - 0.18)
    rect(drivers, "GatPoly", x0 - 0.22, input_y - 0.2, x0 + gate.right, input_y + 0.2)
    rect(drivers, "Cont", x0 - 0.13, input_y - 0.08, x0 + 0.03, input_y + 0.08)
    rect(drivers, "Metal1", x0 - 0.2, input_y - 0.15, x0 + 0.1, input_y + 0.15)
    rect(drivers, "Via1", x0 - 0.145, input_y - 0.095, x0 + 0.045, input_y + 0.095)
    rect(drivers, "Metal1", x0 + source.left, ROW_H - 0.1, x0 + source.right, nmos_y + 0.1)
    rect(drivers, "Metal1", x0 + source.left, pmos_y + INVERTER_PMOS_W - 0.1, x0 + source.right, tap_y + 0.1)
    rect(drivers, "Metal1", x0 + drain.left, nmos_y + 0.1, x0 + drain.right, pmos_y + INVERTER_PMOS_W - 0.1)

    # input on Metal2 to the left edge, each bit on its own track
    track = 1.45 - 0.6 * order
    rect(drivers, "Metal2", x0 - 0.2, track - 0.15, x0 + 0.1, input_y + 0.15)
    rect(drivers, "Metal2", edge, track - 0.15, x0 + 0.1, track + 0.15)

    # output strap on Metal3 to the pair of bias lines
    strap = 2.05 + 0.75 * order
    output_x = x0 + drain.center().x
    d = BIAS_LINE_X[bit]
    post(drivers, "Metal1", "Metal3", output_x, strap)
    rect(drivers, "Metal3", min(-d, output_x) - 0.2, strap - 0.2, max(d, output_x) + 0.2, strap + 0.2)
    for x in (-d, d):
        post(drivers, "Metal3", "Metal4", x, strap)
well_left = min(origins.values()) - 0.6
well_right = max(origins.values()) + 1.4
place(drivers, pcell("ntap1", w=f"{well_right - well_left - 0.6:g}u", l="1u"), well_left + 0.3, tap_y)
rect(drivers, "NWell", well_left, pmos_y - 0.31, well_right, tap_y + 1.24)
rect(drivers, "Metal1", well_left + 0.3, tap_y + 0.03, well_right - 0.3, tap_y + 0.97)
post(drivers, "Metal1", "Metal3", 0, tap_y + 0.5)
rect(drivers, "Metal3", -0.2, tap_y + 0.3, 0.2, drivers_h)

# stack from the bottom: cf2, drivers, units, cf1
top = layout.create_cell("vco_bank")
drivers_y = trim_plate.height() + GAP
units_y = drivers_y + drivers_h
units_top = units_y + len(UNITS) * unit_h
place(top, drivers, 0, drivers_y)
for index, (name, bit) in enumerate(UNITS):
    y = units_y + index * unit_h
    place(top, unit, 0, y)
    for x in (-BIAS_LINE_X[bit], BIAS_LINE_X[bit]):
        post(top, "Metal1", "Metal4", x, y + bias_line_y)

# each bias line is a pair about the centre line, so that x and y see the same
for order, (bit, d) in enumerate(sorted(BIAS_LINE_X.items())):
    highest = max(index for index, (name, unit_bit) in enumerate(UNITS) if unit_bit == bit)
    for x in (-d, d):
        rect(top, "Metal4", x - 0.15, drivers_y + 2.05 + 0.75 * order,
             x + 0.15, units_y + highest * unit_h + bias_line_y)

# cf1 at the top left with its bottom plate reaching under the tn rail, and cf2 the same
# turned by 180 degrees at the bottom right
cf1_y = units_top + GAP - (unit_h - plate_top)
cf2_y = 0.0
trims = {
    1: (plate_x, cf1_y, cf1_y),
    -1: (-plate_x - trim_plate.width(), cf2_y, cf2_y + trim_plate.height() - BAND_H),
}
for side, (x, y, band_y) in trims.items():
    mim_x = x - trim_plate.left
    mim_y = y - trim_plate.bottom
    place(top, trim_cap, mim_x, mim_y)
    rect(top, "TopMetal1", mim_x + RAIL_INSET, mim_y + RAIL_INSET, mim_x + TRIM_CAP - RAIL_INSET,
         mim_y + TRIM_CAP - RAIL_INSET)
    rail_edge = -side * rail_right
    band = sorted((x + (trim_plate.width() if side == 1 else 0), rail_edge + side * BAND_W))
    rect(top, "Metal5", band[0], band_y, band[1], band_y + BAND_H)
    via_x = sorted((rail_edge + side * 0.42, rail_edge + side * (BAND_W - 0.1)))
    if side == 1:
        vias(top, "TopVia1", via_x[0], band_y + 0.1, via_x[1], band_y + BAND_H - 0.42)
    else:
        vias(top, "TopVia1", via_x[0], band_y + 0.42, via_x[1], band_y + BAND_H - 0.1)

# rails between the blocks
cf1_rail = cf1_y - trim_plate.bottom + RAIL_INSET + 1.0
cf2_rail = cf2_y - trim_plate.bottom + TRIM_CAP - RAIL_INSET - 1.0
rect(top, "TopMetal1", rail_left, cf2_y + trim_plate.height() - BAND_H, rail_right, units_y)
rect(top, "TopMetal1", rail_left, units_top, rail_right, cf1_rail)
rect(top, "TopMetal1", -rail_right, cf2_rail, -rail_left, units_y)
rect(top, "TopMetal1", -rail_right, units_top, -rail_left, cf1_y + BAND_H)

# ports
label(top, "TopMetal1", "tp", rail_left, units_y - 2, rail_right, units_y)
label(top, "TopMetal1", "tn", -rail_right, units_y - 2, -rail_left, units_y)
label(top, "Metal3", "vdd", -0.2, units_y - 0.6, 0.2, units_y)
label(top, "Metal1", "vss", edge, drivers_y, edge + EDGE_W, drivers_y + ROW_H)
for order, bit in enumerate(sorted(DRIVER_X)):
    track = drivers_y + 1.45 - 0.6 * order
    label(top, "Metal2", f"b{bit}", edge, track - 0.15, edge + 0.6, track + 0.15)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/vco_bank.gds")
print(f"vco_bank {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, unit pitch {unit_h:.2f} um")
