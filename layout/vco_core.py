# VCO24 oscillator core from the SG13_dev PCells, run from the project root
import os

import pya

# device sizes in um, as in ip/vco_core.spice
NMOS_W = 64.0
NMOS_L = 0.13
NMOS_NG = 16
PMOS_W = 80.0
PMOS_L = 0.13
PMOS_NG = 16
CCPL_W = 44.7
CCPL_L = 44.7
RDC_W = 3.5
RDC_L = 1.0
CB_W = 30.0
CB_L = 30.0
CG_W = 5.0
CG_L = 5.0
RB_W = 1.0
RB_L = 5.8

# drawing dimensions in um
GRID = 0.005
TAP = 1.0            # tie strips, 1 um for NBL.a on the ntap1
TIE_GAP = 0.6        # tie to transistor and tie to well edge
WELL_EDGE = 0.5      # NWell beyond its ntaps and gate bars
TAP_GAP = 0.8        # ntap to PMOS, keeps the ntap's nBuLay 0.5 um from P+
TRACK_EDGE = 0.1
TRACK_GAP = 0.4
BAR_GAP = 0.2        # gate end to the poly bar of the other device
BAR = 0.4            # poly and Metal1 gate bar
BAR_STRAP = 1.0      # Metal2 and Metal3 over the gate bar
LINK = 1.6           # Metal4 links and pads
ISLAND = 3.0         # Metal5 islands under the TopMetal1 leads
TM1_SPACE = 1.64
M5_SPACE = 0.6       # Metal5 next to the MIM plates, which are wider than 10 um
TAB = 1.2            # Metal5 tab from a Cg plate down to its gate row
CB_TAB = 2.0
ROW = 1.0            # Metal4 gate rows under the divider
ROW_GAP = 0.6
RES_GAP = 1.6        # Rdc to the column
RES_PAD = 1.2        # Metal1 to Metal5 stack beyond each Rdc head
RB_PAD = 0.7
DIVIDER_GAP = 1.0    # between the rows, the Cg and the Cb
CG_GAP = 2.0         # between the two Cg plates
RB_GAP = 1.0
OVERLAP = 0.1

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
    "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut under each metal: layer, size, space, enclosure
# Via1 to Via4 take the 0.29 um array space (V1.b1) everywhere, so that no array size needs a check.
VIAS = {
    "Metal2": ("Via1", 0.19, 0.29, 0.05),
    "Metal3": ("Via2", 0.19, 0.29, 0.05),
    "Metal4": ("Via3", 0.19, 0.29, 0.05),
    "Metal5": ("Via4", 0.19, 0.29, 0.05),
    "TopMetal1": ("TopVia1", 0.42, 0.42, 0.42),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_core")


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{round(value, 4):g}u"


def rect(cell, name, left, bottom, right, upper):
    box = pya.DBox(snap(left), snap(bottom), snap(right), snap(upper))
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)
    return box


def draw(name, box, cell=top):
    return rect(cell, name, box.left, box.bottom, box.right, box.top)


def cuts(cell, name, box, size, space):
    pitch = size + space
    columns = int((box.width() + space) / pitch + 1e-6)
    rows = int((box.height() + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} in {box}")
    left = snap(box.center().x - (columns * pitch - space) / 2)
    bottom = snap(box.center().y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, name, x, y, x + size, y + size)


def via(upper, box, cell=top):
    name, size, space, enclosure = VIAS[upper]
    cuts(cell, name, box.enlarged(-enclosure, -enclosure), size, space)


def stack(box, low, high, cell=top):
    names = METALS[METALS.index(low):METALS.index(high) + 1]
    for name in names:
        draw(name, box, cell)
    for name in names[1:]:
        via(name, box, cell)
    return box


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the PCell {name} is missing")
    return cell


def pieces(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def mirror(box):
    return pya.DBox(-box.right, box.bottom, -box.left, box.top)


def side(box, flip):
    return mirror(box) if flip else box


# interdigitated pair: fingers in pairs around a drain, ABBA ABBA ..., one dummy at each end
def mos_pair(kind, width, length, fingers):
    if fingers % 2:
        raise ValueError("the pair needs an even finger count")
    finger = width / fingers
    count = 2 * fingers + 2
    device = pcell(kind, w=um(finger * count), l=um(length), ng=count)
    pair = layout.create_cell(f"vco_core_{kind}_pair")
    pair.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    gates = sorted(pieces(device, "GatPoly"), key=lambda box: box.left)
    strips = sorted([box for box in pieces(device, "Metal1") if box.height() >= finger - 1e-6], key=lambda box: box.left)
    active = pieces(device, "Activ")[0]
    if len(gates) != count or len(strips) != count + 1:
        raise RuntimeError(f"unexpected {kind} PCell: {len(gates)} gates, {len(strips)} strips")

    def owner(unit):
        return "a" if (unit + 1) // 2 % 2 == 0 else "b"

    gate_net = ["dummy"] + [owner((index - 1) // 2) for index in range(1, count - 1)] + ["dummy"]
    strip_net = ["s" if index % 2 or index in (0, count) else owner((index - 2) // 2) for index in range(count + 1)]

    # tracks across the fingers: drain a on top, source in the middle, drain b below
    height = snap((finger - 2 * TRACK_EDGE - 2 * TRACK_GAP) / 3)
    tracks = {
        "b": pya.DBox(active.left, TRACK_EDGE, active.right, TRACK_EDGE + height),
        "s": pya.DBox(active.left, snap(finger / 2 - height / 2), active.right, snap(finger / 2 + height / 2)),
        "a": pya.DBox(active.left, finger - TRACK_EDGE - height, active.right, finger - TRACK_EDGE),
    }
    for track in tracks.values():
        draw("Metal2", track, pair)
        draw("Metal3", track, pair)
        via("Metal3", track, pair)

    # strips to their tracks, the outer two go to the dummy ties
    for strip, net in zip(strips, strip_net):
        if strip in (strips[0], strips[-1]):
            continue
        middle = strip.center().x
        pad = draw("Metal1", pya.DBox(middle - 0.105, tracks[net].bottom, middle + 0.105, tracks[net].top), pair)
        cuts(pair, "Via1", pad.enlarged(-0.01, -0.05), 0.19, 0.29)

    # gate bars: device a below the fingers, device b above
    bars = {}
    for net, below in (("a", True), ("b", False)):
        chosen = [gate for gate, owner_net in zip(gates, gate_net) if owner_net == net]
        end = chosen[0].bottom if below else chosen[0].top
        near = end - BAR_GAP if below else end + BAR_GAP
        far = near - BAR if below else near + BAR
        low, high = min(near, far), max(near, far)
        bar = pya.DBox(chosen[0].left, low, chosen[-1].right, high)
        for gate in chosen:
            rect(pair, "GatPoly", gate.left, min(end, near), gate.right, max(end, near))
        draw("GatPoly", bar, pair)
        cuts(pair, "Cont", bar.enlarged(-0.07, -0.07), 0.16, 0.2)
        draw("Metal1", bar, pair)
        strap_far = near - BAR_STRAP if below else near + BAR_STRAP
        strap = pya.DBox(bar.left, min(near, strap_far), bar.right, max(near, strap_far))
        draw("Metal2", strap, pair)
        draw("Metal3", strap, pair)
        cuts(pair, "Via1", bar.enlarged(-0.05, -0.05), 0.19, 0.29)
        via("Metal3", strap, pair)
        bars[net] = strap

    # dummies: gate and both strips on the source net, above the fingers
    for index in (0, count - 1):
        gate = gates[index]
        near = gate.top + BAR_GAP
        middle = gate.center().x
        rect(pair, "GatPoly", gate.left, gate.top, gate.right, near)
        pad = rect(pair, "GatPoly", middle - 0.15, near, middle + 0.15, near + BAR)
        cuts(pair, "Cont", pad.enlarged(-0.07, -0.07), 0.16, 0.2)
        rect(pair, "Metal1", strips[index].left, strips[index].top, strips[index + 1].right, near + BAR)

    return {"cell": pair, "finger": finger, "length": active.width(), "tracks": tracks, "bars": bars}


# fingers run across the column, drain a to the left, gate a to the right
def column_trans(pair, bottom):
    return pya.DCplxTrans(1, 90, False, snap(pair["finger"] / 2), snap(bottom))


def label(text, number, point):
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(point.x), snap(point.y)))


def turned_box(cell, angle):
    return pya.DCplxTrans(1, angle, False, 0, 0) * cell.dbbox()


def fitted(cell, angle, target):
    box = turned_box(cell, angle)
    return pya.DCplxTrans(1, angle, False, snap(target.left - box.left), snap(target.bottom - box.bottom))


def plate_of(cell, box):
    return pieces(cell, "TopMetal1")[0].moved(pya.DVector(box.left - cell.dbbox().left, box.bottom - cell.dbbox().bottom))


nmos = mos_pair("nmos", NMOS_W, NMOS_L, NMOS_NG)
pmos = mos_pair("pmos", PMOS_W, PMOS_L, PMOS_NG)
half = snap(max(pair["finger"] / 2 - pair["bars"]["a"].bottom for pair in (nmos, pmos)) + WELL_EDGE)

# column from the bottom: ptap, NMOS, ptap, ntap, PMOS, ntap
tie_bottom = 0.0
nmos_bottom = tie_bottom + TAP + TIE_GAP
nmos_top = snap(nmos_bottom + nmos["length"])
tie_middle = nmos_top + TIE_GAP
well_bottom = tie_middle + TAP + TIE_GAP
tap_middle = well_bottom + WELL_EDGE
pmos_bottom = tap_middle + TAP + TAP_GAP
pmos_top = snap(pmos_bottom + pmos["length"])
tap_top = pmos_top + TAP_GAP
well_top = tap_top + TAP + WELL_EDGE
middle = snap((nmos_top + pmos_bottom) / 2)

ntrans = place(nmos["cell"], column_trans(nmos, nmos_bottom))
ptrans = place(pmos["cell"], column_trans(pmos, pmos_bottom))
ntracks = {net: ntrans * box for net, box in nmos["tracks"].items()}
ptracks = {net: ptrans * box for net, box in pmos["tracks"].items()}
nbars = {net: ntrans * box for net, box in nmos["bars"].items()}
pbars = {net: ptrans * box for net, box in pmos["bars"].items()}

# ties and the PMOS well
ties = {}
for name, kind, bottom, width in (("bottom", "ptap1", tie_bottom, 2 * half), ("middle", "ptap1", tie_middle, 2 * half),
                                  ("well_bottom", "ntap1", tap_middle, 2 * (half - WELL_EDGE)),
                                  ("well_top", "ntap1", tap_top, 2 * (half - WELL_EDGE))):
    place(pcell(kind, w=um(width), l=um(TAP)), pya.DCplxTrans(1, 0, False, snap(-width / 2), snap(bottom)))
    ties[name] = rect(top, "Metal1", -width / 2, bottom, width / 2, bottom + TAP)
rect(top, "NWell", -half, well_bottom, half, well_top)

# sources to the ties
for track, tie, below in ((ntracks["s"], ties["bottom"], True), (ntracks["s"], ties["middle"], False),
                          (ptracks["s"], ties["well_bottom"], True), (ptracks["s"], ties["well_top"], False)):
    if below:
        rect(top, "Metal2", track.left, tie.bottom, track.right, track.bottom)
    else:
        rect(top, "Metal2", track.left, track.top, track.right, tie.top)
    if tie is not ties["well_top"]:
        via("Metal2", pya.DBox(track.left, tie.bottom, track.right, tie.top))
ts_bus = draw("Metal2", ties["well_top"])
via("Metal2", ts_bus)

# passive devices
rdc = pcell("rppd", w=um(RDC_W), l=um(RDC_L), b=0)
ccpl = pcell("cmim", w=um(CCPL_W), l=um(CCPL_L))
cb = pcell("cmim", w=um(CB_W), l=um(CB_L))
cg = pcell("cmim", w=um(CG_W), l=um(CG_L))
rb = pcell("rppd", w=um(RB_W), l=um(RB_L), b=0)
plate_inset = pieces(cb, "TopMetal1")[0].left - cb.dbbox().left

# Below, every box is drawn for the dp side (x < 0) and mirrored for the dn side.

# drain bridge from the NMOS drain track to the PMOS one, each half as wide as its own track
bridge_low = pya.DBox(ntracks["a"].left, nmos_top, ntracks["a"].right, middle + LINK / 2)
bridge_high = pya.DBox(ptracks["a"].left, middle - LINK / 2, ptracks["a"].right, pmos_bottom)
bridge = bridge_low + bridge_high
island_inner = -TM1_SPACE / 2
island_outer = bridge.left - 1.0

# Rdc beside the column at the bridge, with a stack beyond each head
rdc_size = turned_box(rdc, 90)
rdc_box = pya.DBox(-(half + RES_GAP) - rdc_size.width(), middle - rdc_size.height() / 2, -(half + RES_GAP),
                   middle + rdc_size.height() / 2)
heads = sorted([fitted(rdc, 90, rdc_box) * box for box in pieces(rdc, "Metal1")], key=lambda box: box.left)
rdc_outer = pya.DBox(heads[0].left - RES_PAD, heads[0].bottom, heads[0].left, heads[0].top)
rdc_inner = pya.DBox(heads[1].right, heads[1].bottom, heads[1].right + RES_PAD, heads[1].top)

# Ccpl, its plate edge at the outer Rdc stack
ccpl_edge = snap(rdc_outer.left)
ccpl_box = pya.DBox(ccpl_edge - ccpl.dbbox().width(), middle - ccpl.dbbox().height() / 2, ccpl_edge, middle + ccpl.dbbox().height() / 2)
ccpl_plate = plate_of(ccpl, ccpl_box)

# tank pads: a Metal5 tab off the Ccpl plate and a stack on the NMOS gate bar
tank_y = nbars["b"].center().y
tank_pad = pya.DBox(ccpl_edge, tank_y - LINK / 2, ccpl_edge + TAB, tank_y + LINK / 2)
gate_pad = pya.DBox(nbars["b"].left, tank_y - LINK / 2, nbars["b"].right, tank_y + LINK / 2)
tank_wire = pya.DBox(tank_pad.right - OVERLAP, tank_y - LINK / 2, gate_pad.left + OVERLAP, tank_y + LINK / 2)
if tank_pad.bottom < ccpl_box.bottom + M5_SPACE:
    raise ValueError("the Ccpl plate is too small to reach the NMOS gate bar")

# divider: gp row below, gn row above, Cg over the rows, Cb above the Cg
row_bottom = snap(max(well_top, ccpl_box.top) + DIVIDER_GAP)
rows = {"gp": pya.DBox(0, row_bottom, 0, row_bottom + ROW),
        "gn": pya.DBox(0, row_bottom + ROW + ROW_GAP, 0, row_bottom + 2 * ROW + ROW_GAP)}
cg_bottom = rows["gn"].top + DIVIDER_GAP
cg_box = pya.DBox(-CG_GAP / 2 - cg.dbbox().width(), cg_bottom, -CG_GAP / 2, cg_bottom + cg.dbbox().height())
cg_plate = plate_of(cg, cg_box)
cg_tab = pya.DBox(cg_box.right - TAB, rows["gp"].bottom, cg_box.right, cg_bottom)
cg_island = pya.DBox(cg_box.left - M5_SPACE - 2 * TAB, rows["gp"].bottom, cg_box.left - M5_SPACE, cg_box.top)
cg_lead = pya.DBox(cg_island.left, cg_plate.bottom, cg_plate.left + OVERLAP, cg_plate.top)

cb_bottom = cg_box.top + DIVIDER_GAP
cb_island = pya.DBox(island_outer, cb_bottom + plate_inset, island_inner, cb_bottom + plate_inset + ISLAND)
cb_right = snap(island_outer - TM1_SPACE + plate_inset - 2 * GRID)
cb_box = pya.DBox(cb_right - cb.dbbox().width(), cb_bottom, cb_right, cb_bottom + cb.dbbox().height())
cb_plate = plate_of(cb, cb_box)
cb_tab = pya.DBox(cb_box.left, rows["gp"].bottom, cb_box.left + CB_TAB, cb_bottom)
cb_wire = pya.DBox(cb_plate.right - OVERLAP, cb_island.bottom, cb_island.left + OVERLAP, cb_island.top)
if cb_tab.right + M5_SPACE > cg_island.left:
    raise ValueError("the Cb plate is too small to clear the Cg island")

# Rb outside the Cb, lower head on the gate rows, upper head on the vbp bus
rb_heads = sorted(pieces(rb, "Metal1"), key=lambda box: box.bottom)
rb_box = pya.DBox(cb_box.left - RB_GAP - rb.dbbox().width(), rows["gp"].top - rb_heads[0].top + rb.dbbox().bottom,
                  cb_box.left - RB_GAP, rows["gp"].top - rb_heads[0].top + rb.dbbox().top)
rb_low, rb_high = [fitted(rb, 0, rb_box) * box for box in rb_heads]
rb_pad = pya.DBox(rb_low.left, rows["gp"].bottom, rb_low.right, rows["gp"].top)
vbp_pad = pya.DBox(rb_high.left, rb_high.bottom, rb_high.right, rb_high.top + RB_PAD)

# PMOS gate straps: up from the bar, then stepped out clear of the other side's row
strap_inner = min(pbars["b"].right, cg_tab.left - ROW_GAP)
strap_outer = min(pbars["b"].left, strap_inner - pbars["b"].width())
strap_step = row_bottom - ROW_GAP

# each row spans its own side out to the Rb and reaches the other side's Cg tab
rows["gp"] = pya.DBox(cg_tab.left, rows["gp"].bottom, -rb_pad.left, rows["gp"].top)
rows["gn"] = pya.DBox(rb_pad.left, rows["gn"].bottom, -cg_tab.left, rows["gn"].top)

for flip in (False, True):
    drain, tank, gate, other = ("dn", "tn", "gp", "gn") if flip else ("dp", "tp", "gn", "gp")

    def at(box):
        return side(box, flip)

    # Ccpl and Rdc
    place(ccpl, fitted(ccpl, 0, at(ccpl_box)))
    place(rdc, fitted(rdc, 270 if flip else 90, at(rdc_box)))
    stack(at(rdc_outer), "Metal1", "Metal5")
    stack(at(rdc_inner), "Metal1", "Metal4")
    draw("Metal5", at(pya.DBox(ccpl_edge - OVERLAP, rdc_outer.bottom, rdc_outer.right, rdc_outer.top)))

    # drain node between the pairs: bridge, link to Rdc, island and the Ccpl lead
    draw("Metal3", at(bridge_low))
    draw("Metal3", at(bridge_high))
    link = draw("Metal4", at(pya.DBox(rdc_inner.left, middle - LINK / 2, bridge.right, middle + LINK / 2)))
    via("Metal4", link & at(bridge_low))
    island = draw("Metal5", at(pya.DBox(island_outer, middle - ISLAND / 2, island_inner, middle + ISLAND / 2)))
    via("Metal5", island & link)
    draw("TopMetal1", island)
    via("TopMetal1", island)
    draw("TopMetal1", at(pya.DBox(ccpl_plate.right - 2 * OVERLAP, island.bottom, island_inner, island.top)))
    label(drain, 30, at(bridge_low).center())

    # tank pads for the cross-coupled NMOS gate
    stack(at(tank_pad), "Metal4", "Metal5")
    stack(at(gate_pad), "Metal3", "Metal4")
    label(tank, 67, at(tank_pad).center())

    # PMOS gate strap up to its own row
    bar = pbars["a" if flip else "b"]
    gate_strap = draw("Metal4", pya.DBox(bar.left, bar.top - LINK, bar.right, strap_step))
    draw("Metal4", at(pya.DBox(strap_outer, strap_step - LINK, strap_inner, rows[gate].top)))
    via("Metal4", gate_strap & bar)

    # drain strap up to the Cb island
    track = ptracks["b" if flip else "a"]
    strap = rect(top, "Metal3", track.left, pmos_top, track.right, at(cb_island).top)
    stack(at(cb_island), "Metal4", "TopMetal1")
    via("Metal4", at(cb_island) & strap)

    # Cg: top plate to its own row through the island, bottom plate to the other row
    place(cg, fitted(cg, 0, at(cg_box)))
    draw("Metal5", at(cg_tab))
    via("Metal5", at(cg_tab) & rows[other])
    draw("Metal5", at(cg_island))
    via("Metal5", at(cg_island) & rows[gate])
    draw("TopMetal1", at(cg_lead))
    via("TopMetal1", at(cg_island) & at(cg_lead))

    # Cb: bottom plate to its own row
    place(cb, fitted(cb, 0, at(cb_box)))
    draw("Metal5", at(cb_tab))
    via("Metal5", at(cb_tab) & rows[gate])

    # Rb from its own row to vbp
    place(rb, fitted(rb, 0, at(rb_box)))
    stack(at(rb_pad), "Metal1", "Metal4")
    draw("Metal4", at(pya.DBox(rb_pad.left, rb_pad.bottom, rb_pad.right, rows[gate].top)))
    stack(at(vbp_pad), "Metal1", "Metal2")

for name, row in rows.items():
    draw("Metal4", row)
    label(name, 50, pya.DPoint(row.right - 0.5 if name == "gp" else row.left + 0.5, row.center().y))
vbp_bus = rect(top, "Metal2", vbp_pad.left, vbp_pad.bottom, -vbp_pad.left, vbp_pad.top)
label("vbp", 10, vbp_bus.center())
label("ts", 10, ts_bus.center())
label("vss", 8, ties["bottom"].center())

# cross-coupling wires, one shape each
tp_to_mn2_gate = draw("Metal4", tank_wire)
tn_to_mn1_gate = draw("Metal4", mirror(tank_wire))
dp_to_cb2 = draw("TopMetal1", cb_wire)
dn_to_cb1 = draw("TopMetal1", mirror(cb_wire))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/vco_core.gds")
print(f"vco_core {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
