# VCO24 output buffer from the SG13_dev PCells, run from the project root
import os

import pya

# device sizes in um, as in ip/vco_buffer.spice: kind, w, ng
DEVICES = {
    "ne": ("nmos", 0.5, 1), "pe": ("pmos", 1.0, 1), "pd": ("nmos", 0.5, 1),
    "swn": ("nmos", 1.0, 1), "swp": ("pmos", 2.0, 1),
    "n1": ("nmos", 5.0, 4), "p1": ("pmos", 7.5, 6),
    "n2": ("nmos", 10.0, 8), "p2": ("pmos", 15.0, 10),
}
LENGTH = 0.13
CC_W = 12.0
RF_W = 0.5
# Rf is folded into four strips. The kit's model takes leff = (b + 1) l + (2 weff / 1.85 + ps) b
# with weff = w + 6 nm, which is 60.00 um here as for a straight 60 um strip.
RF_L = 14.455
RF_BENDS = 3
RF_SPACE = 0.18

# drawing dimensions in um
GRID = 0.005
TAP = 1.0            # tie strips, 1 um for NBL.a on the ntap1
TIE_GAP = 0.6
TAP_GAP = 0.8        # ntap to PMOS, keeps the ntap's nBuLay 0.5 um from P+
WELL_EDGE = 0.5
BAR_GAP = 0.2        # gate end to its poly bar
BAR = 0.4
SLOT = 0.4           # channel tracks between the rows
SLOT_GAP = 0.3
LINE = 0.2           # Metal3 lines between the rows
STRAP = 0.3          # Metal1 from a gate bar to its bus
TRACK = 0.4          # Metal2 drain tracks
COLUMN_GAP = 1.0
PD_LEFT = 1.2
SWITCH_LEFT = 3.0
RF_GAP = 0.6         # NWell to the Rf implant
MIM_LEFT = 7.0       # inner edge of the Cc bottom plate

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_buffer")
pcells = {}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{round(value, 4):g}u"


def rect(name, left, bottom, right, upper):
    box = pya.DBox(snap(left), snap(bottom), snap(right), snap(upper))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)
    return box


def draw(name, box):
    return rect(name, box.left, box.bottom, box.right, box.top)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"the PCell {name} is missing")
        pcells[key] = cell
    return pcells[key]


def pieces(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


# The on side is drawn at x > 0 and mirrored onto the op side.
def mirror(box):
    return pya.DBox(-box.right, box.bottom, -box.left, box.top)


def both(name, box):
    draw(name, box)
    draw(name, mirror(box))


def square(x, y, size):
    return pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut(name, x, y, size=0.19):
    return draw(name, square(x, y, size))


def post(x, y, low, high, width=0.4, height=0.4, sides=(False, True)):
    """Pads from low to high metal with one cut each, on the chosen sides."""
    names = METALS[METALS.index(low):METALS.index(high) + 1]
    pad = pya.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for flip in sides:
        where = mirror(pad) if flip else pad
        for name in names:
            draw(name, where)
        for name in names[1:]:
            cut(CUTS[name], where.center().x, where.center().y)
    return pad


def label(text, metal, box, pin=True):
    number = LAYERS[metal][0]
    if pin:
        draw(metal, box)
        top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, box.center().x, box.center().y))


class Device:
    """A MOS PCell placed with its active at (left, bottom), its strips and gates in place."""

    def __init__(self, name, left, bottom, sides=(False, True)):
        kind, width, fingers = DEVICES[name]
        cell = pcell(kind, w=um(width), l=um(LENGTH), ng=fingers)
        active = max(pieces(cell, "Activ"), key=lambda box: box.area())
        shift = pya.DVector(snap(left - active.left), snap(bottom - active.bottom))
        for flip in sides:
            trans = pya.DCplxTrans(shift)
            if flip:
                trans = pya.DCplxTrans(pya.DTrans.M90) * trans
            top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.active = active.moved(shift)
        self.strips = [box.moved(shift) for box in pieces(cell, "Metal1") if box.height() >= active.height() - 1e-6]
        self.gates = [box.moved(shift) for box in pieces(cell, "GatPoly")]
        self.sides = sides
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise RuntimeError(f"unexpected {kind} PCell: {len(self.gates)} gates, {len(self.strips)} strips")

    def shapes(self, name, box):
        for flip in self.sides:
            draw(name, mirror(box) if flip else box)

    def bar(self, low, high):
        """Poly and Metal1 bar across the gates between low and high, returns the bar."""
        left = min(self.gates[0].left, self.gates[0].center().x - BAR / 2)
        right = max(self.gates[-1].right, self.gates[-1].center().x + BAR / 2)
        bar = pya.DBox(left, low, right, high)
        for gate in self.gates:
            if low >= gate.top:
                self.shapes("GatPoly", pya.DBox(gate.left, gate.top, gate.right, low))
            else:
                self.shapes("GatPoly", pya.DBox(gate.left, high, gate.right, gate.bottom))
        self.shapes("GatPoly", bar)
        self.shapes("Metal1", bar)
        inner = bar.enlarged(-0.07, -0.07)
        count = int((inner.width() + 0.2) / 0.36 + 1e-6)
        start = inner.center().x - (count * 0.36 - 0.2) / 2
        for index in range(count):
            x = start + index * 0.36 + 0.08
            for flip in self.sides:
                cut("Cont", -x if flip else x, bar.center().y, 0.16)
        return bar

    def tie(self, strips, level):
        """Metal1 from the given strips to a tie row at the level."""
        for strip in strips:
            if level < strip.bottom:
                self.shapes("Metal1", pya.DBox(strip.left, level, strip.right, strip.bottom))
            else:
                self.shapes("Metal1", pya.DBox(strip.left, strip.top, strip.right, level))

    def track(self, strips, y, left=None, right=None):
        """Metal2 track across the device, with a Via1 on each given strip."""
        track = pya.DBox(self.active.left if left is None else left, y - TRACK / 2,
                         self.active.right if right is None else right, y + TRACK / 2)
        self.shapes("Metal2", track)
        for strip in strips:
            self.landing(strip, y)
        return track

    def landing(self, strip, y):
        x = strip.center().x
        self.shapes("Metal1", pya.DBox(x - 0.105, y - 0.145, x + 0.105, y + 0.145))
        for flip in self.sides:
            cut("Via1", -x if flip else x, y)

    def drains(self):
        return self.strips[1::2]

    def sources(self):
        return self.strips[0::2]


def centred(name, middle):
    kind, width, fingers = DEVICES[name]
    return middle - (fingers * 0.51 + 0.3) / 2


# columns from the centre line out: enable inverter, pull-down, switch, first and second inverter
first_width = max(DEVICES[name][2] * 0.51 + 0.3 for name in ("n1", "p1"))
second_width = max(DEVICES[name][2] * 0.51 + 0.3 for name in ("n2", "p2"))
first_left = SWITCH_LEFT + 0.81 + COLUMN_GAP
first_middle = first_left + first_width / 2
second_left = first_left + first_width + COLUMN_GAP
second_middle = second_left + second_width / 2
half = snap(second_left + second_width + TIE_GAP)

# rows from the bottom: ptap, NMOS, gate bars and channel, PMOS, ntap
nmos_bottom = TAP + TIE_GAP
nmos_top = nmos_bottom + max(DEVICES[name][1] / DEVICES[name][2] for name in ("ne", "pd", "swn", "n1", "n2"))
nbar = (nmos_top + 0.18 + BAR_GAP, nmos_top + 0.18 + BAR_GAP + BAR)
slots = [(nbar[1] + SLOT_GAP, nbar[1] + SLOT_GAP + SLOT)]
slots.append((slots[0][1] + SLOT_GAP, slots[0][1] + SLOT_GAP + SLOT))
pbar = (slots[1][1] + SLOT_GAP, slots[1][1] + SLOT_GAP + BAR)
pmos_bottom = pbar[1] + BAR_GAP + 0.18
pmos_top = pmos_bottom + max(DEVICES[name][1] / DEVICES[name][2] for name in ("pe", "swp", "p1", "p2"))
tap_top = pmos_top + TAP_GAP
well_top = tap_top + TAP + WELL_EDGE
upper = (well_top + SLOT_GAP, well_top + SLOT_GAP + SLOT)
nmos_track = nmos_bottom + 0.75
pmos_track = pmos_bottom + 0.5

devices = {
    "ne": Device("ne", -0.405, nmos_bottom, (False,)),
    "pe": Device("pe", -0.405, pmos_bottom, (False,)),
    "pd": Device("pd", PD_LEFT, nmos_bottom),
    "swn": Device("swn", SWITCH_LEFT, nmos_bottom),
    "swp": Device("swp", SWITCH_LEFT, pmos_bottom),
    "n1": Device("n1", centred("n1", first_middle), nmos_bottom),
    "p1": Device("p1", centred("p1", first_middle), pmos_bottom),
    "n2": Device("n2", centred("n2", second_middle), nmos_bottom),
    "p2": Device("p2", centred("p2", second_middle), pmos_bottom),
}
nmos = [devices[name] for name in ("ne", "pd", "swn", "n1", "n2")]
pmos = [devices[name] for name in ("pe", "swp", "p1", "p2")]

# ties and the PMOS well
for kind, bottom in (("ptap1", 0.0), ("ntap1", tap_top)):
    top.insert(pya.DCellInstArray(pcell(kind, w=um(2 * half), l=um(TAP)).cell_index(),
                                  pya.DCplxTrans(pya.DVector(-half, snap(bottom)))))
ptap = rect("Metal1", -half + 0.21, 0.03, half - 0.21, TAP - 0.03)
ntap = rect("Metal1", -half + 0.21, tap_top + 0.03, half - 0.21, tap_top + TAP - 0.03)
rect("NWell", -half - WELL_EDGE, pmos_bottom - WELL_EDGE, half + WELL_EDGE, well_top)

# gate bars
bars = {device: device.bar(*nbar) for device in nmos}
bars.update({device: device.bar(*pbar) for device in pmos})

# sources to the ties, drains on Metal2 tracks
for device in nmos:
    device.tie(device.sources() if device is not devices["swn"] else [], ptap.top - 0.1)
for device in pmos:
    device.tie(device.sources() if device is not devices["swp"] else [], ntap.bottom + 0.1)
tracks = {}
for name, y in (("n1", nmos_track), ("n2", nmos_track), ("p1", pmos_track), ("p2", pmos_track)):
    tracks[name] = devices[name].track(devices[name].drains(), y)

# Metal3 lines between the rows, each from an NMOS strip to a PMOS strip
fb_line = devices["swn"].strips[1].center().x
gate_line = devices["swn"].strips[0].center().x
rf = pcell("rppd", w=um(RF_W), l=um(RF_L), b=RF_BENDS, ps=um(RF_SPACE))
heads = pieces(rf, "Metal1")
head_pitch = heads[1].center().x - heads[0].center().x
mid_line = fb_line + head_pitch
op_line = devices["n2"].drains()[-1].center().x
for name, box in (("n1", tracks["n1"]), ("p1", tracks["p1"])):
    if not box.left + LINE < mid_line < box.right - LINE:
        raise ValueError(f"the Rf head at {mid_line} misses the {name} drain track")

rf_bottom = well_top + RF_GAP - rf.dbbox().bottom
rf_shift = pya.DVector(snap(fb_line - heads[0].center().x), snap(rf_bottom))
for flip in (False, True):
    trans = pya.DCplxTrans(rf_shift)
    if flip:
        trans = pya.DCplxTrans(pya.DTrans.M90) * trans
    top.insert(pya.DCellInstArray(rf.cell_index(), trans))
rf_heads = [box.moved(rf_shift) for box in heads]

# switch strips: gate side and feedback side up to the upper region
switch_y = {"swn": nmos_bottom + 0.5, "swp": pmos_bottom + 1.0}
for name, y in switch_y.items():
    for strip in devices[name].strips:
        x = strip.center().x
        devices[name].landing(strip, y)
        post(x, y, "Metal2", "Metal3", width=0.2, height=0.72)
gate_top = upper[1]
both("Metal3", pya.DBox(gate_line - LINE / 2, switch_y["swn"] - 0.36, gate_line + LINE / 2, gate_top))
both("Metal3", pya.DBox(fb_line - LINE / 2, switch_y["swn"] - 0.36, fb_line + LINE / 2, rf_heads[0].top))

# Rf heads: feedback line and the first inverter's drains
for head in rf_heads:
    both("Metal1", pya.DBox(head.left, head.bottom - 0.35, head.right, head.top))
    post(head.center().x, head.top - 0.375, "Metal2", "Metal3", width=0.2, height=0.75)
    for flip in (False, True):
        cut("Via1", -head.center().x if flip else head.center().x, head.top - 0.375)
mid_box = pya.DBox(mid_line - LINE / 2, nmos_track - TRACK / 2, mid_line + LINE / 2, rf_heads[1].top)
both("Metal3", mid_box)
for flip in (False, True):
    for y in (nmos_track, pmos_track):
        cut("Via2", -mid_line if flip else mid_line, y)

# pull-down drain to the gate side of the switch
pd_drain = devices["pd"].strips[1]
pd_y = nmos_bottom + 0.25
devices["pd"].landing(pd_drain, pd_y)
both("Metal2", pya.DBox(pd_drain.center().x - 0.1, pd_y - 0.15, gate_line + 0.1, pd_y + 0.15))

# output lines
op_box = pya.DBox(op_line - LINE / 2, nmos_track - TRACK / 2, op_line + LINE / 2, pmos_track + TRACK / 2)
both("Metal3", op_box)
for flip in (False, True):
    for y in (nmos_track, pmos_track):
        cut("Via2", -op_line if flip else op_line, y)

# inverter gate straps and their Metal4 rows in the channel
for first, second in (("n1", "p1"), ("n2", "p2")):
    middle = devices[first].active.center().x
    both("Metal1", pya.DBox(middle - STRAP / 2, nbar[0], middle + STRAP / 2, pbar[1]))
gate_row = pya.DBox(gate_line - LINE / 2, slots[0][0], first_middle + 0.2, slots[0][1])
mid_row = pya.DBox(mid_line - LINE / 2, slots[1][0], second_middle + 0.2, slots[1][1])
both("Metal4", gate_row)
both("Metal4", mid_row)
post(first_middle, sum(slots[0]) / 2, "Metal1", "Metal4")
post(second_middle, sum(slots[1]) / 2, "Metal1", "Metal4")
for flip in (False, True):
    cut("Via3", -gate_line if flip else gate_line, sum(slots[0]) / 2)
    cut("Via3", -mid_line if flip else mid_line, sum(slots[1]) / 2)

# enable buses: en in the lower slot, en_b in the upper one
switch_gate = devices["swn"].gates[0].center().x
en_bus = rect("Metal2", -switch_gate - 0.2, slots[0][0] + 0.05, switch_gate + 0.2, slots[0][1] - 0.05)
en_b_bus = rect("Metal2", -switch_gate - 0.2, slots[1][0] + 0.05, switch_gate + 0.2, slots[1][1] - 0.05)
both("Metal1", pya.DBox(switch_gate - STRAP / 2, nbar[1] - 0.1, switch_gate + STRAP / 2, en_bus.top))
both("Metal1", pya.DBox(switch_gate - STRAP / 2, en_b_bus.bottom, switch_gate + STRAP / 2, pbar[0] + 0.1))
pd_gate = devices["pd"].gates[0].center().x
both("Metal1", pya.DBox(pd_gate - STRAP / 2, nbar[1] - 0.1, pd_gate + STRAP / 2, en_b_bus.top))
for flip in (False, True):
    cut("Via1", -switch_gate if flip else switch_gate, en_bus.center().y)
    cut("Via1", -switch_gate if flip else switch_gate, en_b_bus.center().y)
    cut("Via1", -pd_gate if flip else pd_gate, en_b_bus.center().y)

# enable inverter on the centre line: gate strap on en, drains on en_b
rect("Metal1", -STRAP / 2, nbar[0], STRAP / 2, pbar[1])
cut("Via1", 0, en_bus.center().y)
ne_drain = devices["ne"].strips[1]
pe_drain = devices["pe"].strips[1]
ne_y = nmos_bottom + 0.25
pe_y = pmos_bottom + 0.5
devices["ne"].landing(ne_drain, ne_y)
devices["pe"].landing(pe_drain, pe_y)
en_b_x = ne_drain.center().x
post(en_b_x, ne_y, "Metal2", "Metal3", width=0.2, height=0.72, sides=(False,))
post(en_b_x, pe_y, "Metal2", "Metal3", width=0.2, height=0.72, sides=(False,))
rect("Metal3", en_b_x - LINE / 2, ne_y - 0.36, en_b_x + LINE / 2, pe_y + 0.36)
cut("Via2", en_b_x, en_b_bus.center().y)

# Cc: bottom plate reached from the gate line in the upper region
cc = pcell("cmim", w=um(CC_W), l=um(CC_W))
plate = pieces(cc, "Metal5")[0]
cc_shift = pya.DVector(snap(MIM_LEFT - plate.left), snap(upper[0] - plate.bottom))
for flip in (False, True):
    trans = pya.DCplxTrans(cc_shift)
    if flip:
        trans = pya.DCplxTrans(pya.DTrans.M90) * trans
    top.insert(pya.DCellInstArray(cc.cell_index(), trans))
top_plate = pieces(cc, "TopMetal1")[0].moved(cc_shift)
plate_row = pya.DBox(gate_line - LINE / 2, upper[0], MIM_LEFT + 0.8, upper[1])
both("Metal4", plate_row)
for flip in (False, True):
    cut("Via3", -gate_line if flip else gate_line, sum(upper) / 2)
    cut("Via4", -(MIM_LEFT + 0.4) if flip else MIM_LEFT + 0.4, sum(upper) / 2)

# ports
label("vss", "Metal1", pya.DBox(-1.0, ptap.bottom, 1.0, ptap.top))
label("vdd", "Metal1", pya.DBox(-1.0, ntap.bottom, 1.0, ntap.top))
label("en", "Metal2", pya.DBox(-switch_gate + 0.3, en_bus.bottom, -switch_gate + 0.9, en_bus.top))
label("in", "TopMetal1", top_plate)
label("ip", "TopMetal1", mirror(top_plate))
output = pya.DBox(op_box.left, slots[0][0], op_box.right, slots[1][1])
label("on", "Metal3", output)
label("op", "Metal3", mirror(output))

# inner nets, the AC-coupled gates among them for the benches' probes
for suffix, flip in (("n", False), ("p", True)):
    def at(box):
        return mirror(box) if flip else box
    label(f"gate_{suffix}", "Metal4", at(gate_row), pin=False)
    label(f"mid_{suffix}", "Metal4", at(mid_row), pin=False)
    label(f"fb_{suffix}", "Metal3", at(pya.DBox(fb_line - 0.1, slots[0][0], fb_line + 0.1, slots[1][1])), pin=False)
label("en_b", "Metal2", en_b_bus, pin=False)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/vco_buffer.gds")
print(f"vco_buffer {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
