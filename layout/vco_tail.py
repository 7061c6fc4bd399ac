# VCO24 tail mirror, gate filter, fast start, enable and vbp bias from the SG13_dev PCells
import os

import pya

# device sizes in um, as in ip/vco_tail.spice
FINGER = 4.0
MIRROR_L = 0.3
SWITCH_L = 0.13
REPLICA_FINGER = 4.25
FILTER_L, FILTER_BENDS = 13.11, 13
DELAY1_L, DELAY1_BENDS = 8.99, 7
DELAY2_L, DELAY2_BENDS = 14.08, 31
BEND_SPACE = 0.18

# drawing dimensions in um
GRID = 0.005
PAD = 0.4            # via landing on every metal
WIRE = 0.3           # signal wires on Metal3 and Metal4
PITCH = 0.8          # Metal4 tracks in the channel
BAR_GAP = 0.2
BAR = 0.4
STRAP = 1.0
GATE_REACH = 1.2     # gate pad to the left of the first gate
DRAIN_REACH = 0.8    # drain pin to the right of the last drain
COMB_GAP = 0.3
RAIL_GAP = 1.0       # active to the supply rail
DEVICE_GAP = 0.9
PLATE_GAP = 1.2      # Metal5 island below a MIM plate, twice M5.f
ISLAND = 2.2
TAB = 2.2

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal2": ("Via1", 0.19, 0.29, 0.05), "Metal3": ("Via2", 0.19, 0.29, 0.05),
        "Metal4": ("Via3", 0.19, 0.29, 0.05), "Metal5": ("Via4", 0.19, 0.29, 0.05),
        "TopMetal1": ("TopVia1", 0.42, 0.42, 0.42)}
TEXT = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_tail")
pcells = {}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{round(value, 4):g}u"


def box(left, bottom, right, upper):
    return pya.DBox(snap(left), snap(bottom), snap(right), snap(upper))


def rect(name, left, bottom, right, upper):
    shape = box(left, bottom, right, upper)
    top.shapes(layout.layer(*LAYERS[name])).insert(shape)
    return shape


def draw(name, shape):
    return rect(name, shape.left, shape.bottom, shape.right, shape.top)


def cuts(name, area, size, space):
    pitch = size + space
    columns = int((area.width() + space) / pitch + 1e-6)
    rows = int((area.height() + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} in {area}")
    left = snap(area.center().x - (columns * pitch - space) / 2)
    bottom = snap(area.center().y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(name, x, y, x + size, y + size)


def via(upper, area):
    name, size, space, enclosure = CUTS[upper]
    cuts(name, area.enlarged(-enclosure, -enclosure), size, space)


def stack(area, low, high):
    names = METALS[METALS.index(low):METALS.index(high) + 1]
    for name in names:
        draw(name, area)
    for name in names[1:]:
        via(name, area)
    return area


def post(x, y, low, high):
    return stack(box(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2), low, high)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"the PCell {name} is missing")
        pcells[key] = cell
    return pcells[key]


def pieces(cell, name, trans=pya.DCplxTrans()):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return [trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def label(net, name, point):
    top.shapes(layout.layer(TEXT[name], 25)).insert(pya.DText(net, snap(point[0]), snap(point[1])))


# a net's Metal4 track with Metal3 drops to its pins; a pin is (x, y, kind), where kind is the
# pin's metal or "jog" for a Metal4 run straight to the track
def route(net, track, pins, width=WIRE):
    xs = []
    for x, y, kind in sorted(pins):
        low, high = sorted((y, track))
        wide = width if high - low > 1.0 else PAD
        shared = bool(xs) and x - xs[-1] < 1.0
        if kind == "jog":
            rect("Metal4", x - wide / 2, low, x + wide / 2, high)
            post(x, y, "Metal4", "Metal4")
            post(x, track, "Metal4", "Metal4")
        else:
            if kind == "Metal2":
                post(x, y, "Metal2", "Metal3")
            elif kind == "Metal4":
                post(x, y, "Metal3", "Metal4")
            else:
                post(x, y, "Metal3", "Metal3")
            rect("Metal3", x - wide / 2, low, x + wide / 2, high)
            # a pin next to the last one shares its via
            if shared:
                rect("Metal3", xs[-1], track - PAD / 2, x + PAD / 2, track + PAD / 2)
            else:
                post(x, track, "Metal3", "Metal4")
        if not shared:
            xs.append(x)
    rect("Metal4", min(xs) - PAD / 2, track - width / 2, max(xs) + PAD / 2, track + width / 2)


# single devices: gate pad left of the fingers, drain strap through the middle with its pin on the
# right, sources combed on the rail side or run into the rail
def mos(kind, width, length, fingers, x, bottom, flip, nets, rail=None):
    finger = width / fingers
    cell = pcell(kind, w=um(width), l=um(length), ng=fingers)
    if flip:
        trans = pya.DCplxTrans(1, 0, True, snap(x), snap(bottom + finger))
    else:
        trans = pya.DCplxTrans(1, 0, False, snap(x), snap(bottom))
    place(cell, trans)
    gates = sorted(pieces(cell, "GatPoly"), key=lambda item: item.left)
    strips = sorted([item for item in pieces(cell, "Metal1") if item.height() >= finger - 1e-6], key=lambda item: item.left)
    active = max(pieces(cell, "Activ"), key=lambda item: item.area())

    def local(left, low, right, high):
        return trans * pya.DBox(left, low, right, high)

    # gate bar below the fingers in the cell's own frame
    bar_left = gates[0].left - GATE_REACH
    rect("GatPoly", *corners(local(bar_left, -0.7, gates[-1].right + 0.1, -0.3)))
    for gate in gates:
        rect("GatPoly", *corners(local(gate.left, -0.3, gate.right, gate.bottom + 0.01)))
    pad = local(bar_left, -0.7, bar_left + PAD, -0.3)
    cuts("Cont", pad.enlarged(-0.12, -0.12), 0.16, 0.2)
    draw("Metal1", pad)
    via("Metal2", pad)
    draw("Metal2", pad)
    pins = {"g": (pad.center().x, pad.center().y, "Metal2")}

    # drains
    drains = strips[1::2]
    middle = finger / 2
    for strip in drains:
        centre = strip.center().x
        landing = local(centre - 0.105, middle - 0.2, centre + 0.105, middle + 0.2)
        draw("Metal1", landing)
        cuts("Via1", landing.enlarged(-0.01, -0.05), 0.19, 0.29)
    end = drains[-1].center().x + DRAIN_REACH
    draw("Metal2", local(drains[0].center().x - 0.2, middle - 0.2, end + 0.2, middle + 0.2))
    pins["d"] = ((trans * pya.DPoint(end, middle)).x, (trans * pya.DPoint(end, middle)).y, "Metal2")

    # sources
    sources = strips[0::2]
    if rail is not None:
        reach = abs(rail - (trans * pya.DPoint(0, finger)).y) + 0.05
        for strip in sources:
            draw("Metal1", local(strip.left, finger - 0.01, strip.right, finger + reach))
    else:
        for strip in sources:
            draw("Metal1", local(strip.left, finger - 0.01, strip.right, finger + COMB_GAP))
        left = min(sources[0].left, sources[0].center().x - PAD / 2)
        right = max(sources[-1].right, sources[-1].center().x + PAD / 2)
        comb = local(left, finger + COMB_GAP, right, finger + COMB_GAP + PAD)
        draw("Metal1", comb)
        landing = local(sources[0].center().x - PAD / 2, finger + COMB_GAP, sources[0].center().x + PAD / 2,
                        finger + COMB_GAP + PAD) if len(sources) == 1 else comb
        centre = landing.center()
        via("Metal2", box(centre.x - PAD / 2, centre.y - PAD / 2, centre.x + PAD / 2, centre.y + PAD / 2))
        rect("Metal2", centre.x - PAD / 2, centre.y - PAD / 2, centre.x + PAD / 2, centre.y + PAD / 2)
        pins["s"] = (centre.x, centre.y, "Metal2")
    span = local(bar_left, -0.7, end + 0.2, finger + COMB_GAP + PAD)
    return {"pins": pins, "active": trans * active, "span": span, "finger": finger}


def corners(item):
    return item.left, item.bottom, item.right, item.top


# mirror array: pairs of fingers around a drain in the order of the plan, one dummy at each end,
# gate bars on top (one a run of fingers), dummies tied to the source below; nets gives each
# device's gate and drain
def mirror_array(x, width_per_finger, length, plan, nets, source):
    count = 2 * len(plan) + 2
    cell = pcell("pmos", w=um(width_per_finger * count), l=um(length), ng=count)
    trans = place(cell, pya.DCplxTrans(1, 0, False, snap(x), 0))
    finger = width_per_finger
    gates = sorted(pieces(cell, "GatPoly", trans), key=lambda item: item.left)
    strips = sorted([item for item in pieces(cell, "Metal1", trans) if item.height() >= finger - 1e-6],
                    key=lambda item: item.left)
    active = max(pieces(cell, "Activ", trans), key=lambda item: item.area())
    if len(gates) != count or len(strips) != count + 1:
        raise RuntimeError(f"unexpected PMOS array: {len(gates)} gates, {len(strips)} strips")
    gate_owner = [None] + [plan[(index - 1) // 2] for index in range(1, count - 1)] + [None]
    strip_owner = ["s"] * (count + 1)
    for unit, owner in enumerate(plan):
        strip_owner[2 * unit + 2] = owner

    # tracks: drain a on top, source in the middle, drain b below
    height = (finger - 0.2 - 0.8) / 3
    rows = {"a": (finger - 0.1 - height, finger - 0.1), "s": (finger / 2 - height / 2, finger / 2 + height / 2),
            "b": (0.1, 0.1 + height)}
    tracks = {}
    for owner in sorted(set(plan)) + ["s"]:
        chosen = [strip for strip, name in zip(strips, strip_owner) if name == owner]
        low, high = rows[owner]
        if owner == "s":
            track = box(active.left - 1.2, low, active.right + 1.2, high)
            draw("Metal2", track)
            inner = box(active.left, low, active.right, high)
            draw("Metal3", inner)
            via("Metal3", inner)
        else:
            track = box(chosen[0].left - 0.05, low, chosen[-1].right + 0.05, high)
            draw("Metal2", track)
            draw("Metal3", track)
            via("Metal3", track)
        tracks[owner] = track
        for strip in chosen:
            if strip in (strips[0], strips[-1]):
                continue
            centre = strip.center().x
            landing = rect("Metal1", centre - 0.105, low, centre + 0.105, high)
            cuts("Via1", landing.enlarged(-0.01, -0.05), 0.19, 0.29)

    # gate bars, one for each run of fingers
    straps = []
    index = 1
    while index < count - 1:
        owner = gate_owner[index]
        last = index
        while last + 1 < count - 1 and gate_owner[last + 1] == owner:
            last += 1
        left, right = gates[index].left, gates[last].right
        near = finger + 0.18 + BAR_GAP
        for gate in gates[index:last + 1]:
            rect("GatPoly", gate.left, gate.top - 0.01, gate.right, near)
        bar = rect("GatPoly", left, near, right, near + BAR)
        cuts("Cont", bar.enlarged(-0.07, -0.07), 0.16, 0.2)
        draw("Metal1", bar)
        strap = box(left, near, right, near + STRAP)
        draw("Metal2", strap)
        draw("Metal3", strap)
        cuts("Via1", bar.enlarged(-0.05, -0.05), 0.19, 0.29)
        via("Metal3", strap)
        straps.append((owner, strap))
        index = last + 1

    # dummies: gate and both strips on the source, below the fingers
    for index in (0, count - 1):
        gate = gates[index]
        middle = gate.center().x
        rect("GatPoly", gate.left, -0.38, gate.right, gate.bottom + 0.01)
        pad = rect("GatPoly", middle - 0.15, -0.78, middle + 0.15, -0.38)
        cuts("Cont", pad.enlarged(-0.07, -0.07), 0.16, 0.2)
        rect("Metal1", strips[index].left, -0.78, strips[index + 1].right, 0.01)
    return {"active": active, "tracks": tracks, "straps": straps}


def resistor(width, length, bends, x, y, nets):
    if bends:
        cell = pcell("rppd", w=um(width), l=um(length), b=bends, ps=um(BEND_SPACE))
    else:
        cell = pcell("rppd", w=um(width), l=um(length), b=0)
    trans = place(cell, pya.DCplxTrans(1, 0, False, snap(x), snap(y)))
    heads = sorted(pieces(cell, "Metal1", trans), key=lambda item: item.left if bends else item.bottom)
    pins = []
    for index, (head, net) in enumerate(zip(heads, nets)):
        centre = head.center()
        if head.width() > 1.5:
            centre = pya.DPoint(head.left + 0.4 if index == 0 else head.right - 0.4, centre.y)
        if net is None:
            pins.append(head)
            continue
        landing = box(centre.x - PAD / 2, centre.y - PAD / 2, centre.x + PAD / 2, centre.y + PAD / 2)
        draw("Metal1", landing)
        via("Metal2", landing)
        draw("Metal2", landing)
        pins.append((centre.x, centre.y, "Metal2"))
    return {"pins": pins, "box": trans * cell.dbbox()}


# MIM with its top plate led down to a Metal5 island and a Metal5 tab off the bottom plate
def mim(size, x, y, lead_x, tab_x):
    place(pcell("cmim", w=um(size), l=um(size)), pya.DCplxTrans(1, 0, False, snap(x), snap(y)))
    plate_bottom = y - 0.6
    island = box(lead_x, plate_bottom - PLATE_GAP - ISLAND, lead_x + ISLAND, plate_bottom - PLATE_GAP)
    draw("Metal5", island)
    draw("TopMetal1", box(lead_x, island.bottom, lead_x + ISLAND, y + 0.18 + 1.0))
    via("TopMetal1", island)
    draw("Metal4", island)
    via("Metal5", island)
    tab = box(tab_x, island.bottom, tab_x + TAB, plate_bottom + 0.1)
    draw("Metal5", tab)
    landing = box(tab_x, island.bottom, tab_x + TAB, island.top)
    draw("Metal4", landing)
    via("Metal5", landing)
    return {"top": island, "bottom": landing, "box": box(x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)}


# main PMOS row: tail and reference, vbp mirror and boost diode, one NWell with ntaps above and below
TAP_LOW = (-2.0, -1.0)
TAP_HIGH = (FINGER + 2.2, FINGER + 3.2)
tail_plan = ["a"] * 24 + ["b"] * 2 + ["a"] * 24
tail = mirror_array(0.0, FINGER, MIRROR_L, tail_plan, {"a": ("vg", "ts"), "b": ("iref", "x")}, "vdd")
bias = mirror_array(tail["active"].right + 3.0, FINGER, MIRROR_L, ["a"] * 3, {"a": ("vg", "y")}, "vdd")
boost = mirror_array(bias["active"].right + 3.0, FINGER, MIRROR_L, ["a"] * 24, {"a": ("bg", "bd")}, "vdd")
arrays = (tail, bias, boost)
row_left = tail["active"].left - 1.7
row_right = boost["active"].right + 1.7
for low, high in (TAP_LOW, TAP_HIGH):
    place(pcell("ntap1", w=um(row_right - row_left), l=um(high - low)), pya.DCplxTrans(1, 0, False, row_left, low))
    rect("Metal1", row_left, low, row_right, high)
rect("NWell", row_left - 0.5, TAP_LOW[0] - 0.5, row_right + 0.5, TAP_HIGH[1] + 0.5)
for array in arrays:
    for edge in (array["active"].left - 1.2, array["active"].right + 0.4):
        stub = rect("Metal2", edge, TAP_LOW[0], edge + 0.8, TAP_HIGH[1])
        for low, high in (TAP_LOW, TAP_HIGH):
            via("Metal2", box(stub.left, low, stub.right, high))

# the drains out on Metal4, the vg bars joined across the gap
ts_strap = tail["tracks"]["a"]
stack(box(ts_strap.left, ts_strap.bottom, ts_strap.right, ts_strap.top), "Metal3", "Metal4")
vg_bars = [strap for array in (tail, bias) for owner, strap in array["straps"] if owner == "a"]
vg_y = vg_bars[0].center().y
for strap in vg_bars:
    via("Metal4", strap)
rect("Metal4", vg_bars[0].left, vg_bars[0].bottom, vg_bars[-1].right, vg_bars[0].top)
iref_strap = [strap for owner, strap in tail["straps"] if owner == "b"][0]
x_track = tail["tracks"]["b"]
y_track = bias["tracks"]["a"]
bd_track = boost["tracks"]["a"]
bg_strap = boost["straps"][0][1]

# columns of an NMOS over the ptap rail and a PMOS under the ntap rail, where a pair shares a
# column its gate pads and drain pins line up
COLUMNS = [  # NMOS (name, width, fingers, drain, gate, source), PMOS (name, width, length, fingers, ...)
    (("xtsoff", 2, 1, "ts", "enb", "vss"), None),
    (("xienn", 0.5, 1, "enb", "en", "vss"), ("xienp", 1, SWITCH_L, 1, "enb", "en", "vdd")),
    (("xibn", 0.5, 1, "enbuf", "enb", "vss"), ("xibp", 1, SWITCH_L, 1, "enbuf", "enb", "vdd")),
    (("xrs1", 1, 1, "d1", "enb", "vss"), None),
    (("xrs2", 1, 1, "d2", "enb", "vss"), None),
    (("xbon1", 1, 1, "boost", "enb", "vss"), ("xbop1", 4, SWITCH_L, 1, "bs", "enb", "vdd")),
    (("xbon2", 1, 1, "boost", "d1", "vss"), ("xbop2", 4, SWITCH_L, 1, "boost", "d1", "bs")),
    (("xbin", 0.5, 1, "boostb", "boost", "vss"), ("xbip", 1, SWITCH_L, 1, "boostb", "boost", "vdd")),
    (("xfan", 0.5, 1, "sharp1", "d2", "vss"), ("xfap", 1, SWITCH_L, 1, "sharp1", "d2", "vdd")),
    (("xs2n", 0.5, 1, "sharp2", "sharp1", "vss"), ("xs2p", 1, SWITCH_L, 1, "sharp2", "sharp1", "vdd")),
    (("xs3n", 1, 1, "fast", "sharp2", "vss"), ("xs3p", 2, SWITCH_L, 1, "fast", "sharp2", "vdd")),
    (("xfin", 2, 1, "filtered", "fast", "vss"), ("xfip", 4, SWITCH_L, 1, "filtered", "fast", "vdd")),
    (("xbsb", 12, 3, "bm", "boost", "vss"), ("xbgoff", 2, SWITCH_L, 1, "bg", "boost", "vdd")),
    (("xbsa", 12, 3, "vg", "boost", "bd"), None),
    (("xbgn", 2, 1, "vg", "boost", "bg"), ("xbgp", 2, SWITCH_L, 1, "vg", "boostb", "bg")),
    (("xbydn", 10, 2, "vg", "filtered", "vg"), ("xbydp", 4, SWITCH_L, 1, "vg", "fast", "vg")),
    (("xbyn", 16, 4, "iref", "fast", "vg"), ("xen", 4, 0.5, 1, "vg", "en", "vdd")),
    (None, ("xbyp", 8, SWITCH_L, 2, "iref", "filtered", "vg")),
]

# NMOS row over a ptap rail, PMOS row under an ntap rail, Metal4 channel between them
N_RAIL = (TAP_HIGH[1] + 1.2, TAP_HIGH[1] + 1.8)
N_BOTTOM = N_RAIL[1] + RAIL_GAP
CHANNEL = N_BOTTOM + FINGER + 1.5
# Where an NMOS pin and a PMOS pin of two nets share a column, the NMOS net's track lies lower
# (boost below bs and boostb, filtered below fast, fast below en), so that their drops never meet.
TRACKS = ["iref", "ts", "vg", "boost", "bs", "boostb", "filtered", "fast", "en", "enb", "enbuf", "d1", "d2",
          "sharp1", "sharp2", "bg", "bd", "bm"]
# an NMOS gate tied high takes a vdd track at the top of the channel
TRACKS += ["vdd"] if any(nmos and nmos[4] == "vdd" for nmos, pmos in COLUMNS) else []
track_y = {net: snap(CHANNEL + PITCH * index) for index, net in enumerate(TRACKS)}
P_TOP = snap(CHANNEL + PITCH * len(TRACKS) + 0.7 + FINGER + 0.7)
P_RAIL = (P_TOP + RAIL_GAP, P_TOP + RAIL_GAP + 1.0)

# keep the reference's gate drop clear of the NMOS row
KEEPOUT = (iref_strap.left - 0.5, iref_strap.right + 0.5)
pins = {}
devices = {}
x = 3.0
n_right = p_right = x
for nmos, pmos in COLUMNS:
    if x - GATE_REACH < KEEPOUT[1] and x + 4.0 > KEEPOUT[0]:
        x = KEEPOUT[1] + GATE_REACH + 0.3
    right = x
    if nmos:
        name, width, fingers, drain, gate, source = nmos
        rail = N_RAIL[1] if source == "vss" else None
        device = mos("nmos", width, SWITCH_L, fingers, x, N_BOTTOM, True, {"d": drain, "g": gate, "s": source}, rail)
        devices[name] = device
        for key, net in (("d", drain), ("g", gate), ("s", source)):
            if key in device["pins"]:
                pins.setdefault(net, []).append(device["pins"][key])
        right = max(right, device["span"].right)
        n_right = device["span"].right
    if pmos:
        name, width, length, fingers, drain, gate, source = pmos
        rail = P_RAIL[0] if source == "vdd" else None
        device = mos("pmos", width, length, fingers, x, P_TOP - width / fingers, False,
                     {"d": drain, "g": gate, "s": source}, rail)
        devices[name] = device
        for key, net in (("d", drain), ("g", gate), ("s", source)):
            if key in device["pins"]:
                pins.setdefault(net, []).append(device["pins"][key])
        right = max(right, device["span"].right)
        p_right = device["span"].right
    x = right + DEVICE_GAP + GATE_REACH
n_right += DEVICE_GAP
p_right += DEVICE_GAP
rows_right = max(n_right, p_right)

# NMOS rail and PMOS well
place(pcell("ptap1", w=um(rows_right + 2.0), l="0.3u"), pya.DCplxTrans(1, 0, False, -1.0, N_RAIL[0] + 0.15))
rect("Metal1", -1.0, N_RAIL[0], rows_right + 1.0, N_RAIL[1])
place(pcell("ntap1", w=um(p_right), l="1u"), pya.DCplxTrans(1, 0, False, 0.0, P_RAIL[0]))
rect("Metal1", 0.0, P_RAIL[0], p_right, P_RAIL[1])
p_low = min(device["active"].bottom for name, device in devices.items() if device["active"].top > CHANNEL)
rect("NWell", -0.5, p_low - 0.5, p_right + 0.5, P_RAIL[1] + 0.5)

# resistors beside the rows, heads down, the long ones folded; xrbst above xrd1
bd_x = snap(boost["active"].right + 1.6)
bg_x = snap(bg_strap.left + 0.4)
cf_lead = snap(p_right + 1.5)
res_bottom = N_BOTTOM + 0.8
resistors = {}


def add_resistor(name, width, length, bends, x, y, nets):
    item = resistor(width, length, bends, x, y, nets)
    resistors[name] = item
    for pin, net in zip(item["pins"], nets):
        pins.setdefault(net, []).append(pin)
    return item


rf = add_resistor("xrf", 0.5, FILTER_L, FILTER_BENDS, max(rows_right, bg_x + 1.0, cf_lead + ISLAND + 0.6) + 0.5,
                  res_bottom, ("iref", "vg"))
rd1 = add_resistor("xrd1", 0.5, DELAY1_L, DELAY1_BENDS, rf["box"].right + 1.5, res_bottom, ("enbuf", "d1"))
add_resistor("xrbst", 4.0, 5.8, 0, rd1["box"].left + 0.85, rd1["box"].top + 1.5, ("bd", "bm"))
rd2 = add_resistor("xrd2", 0.5, DELAY2_L, DELAY2_BENDS, rd1["box"].right + 1.5, res_bottom, ("enbuf", "d2"))
res_right = rd2["box"].right

# replicas in wells of their own: xmbr on y, then xms on x
replica_left = row_right + 0.5 + 1.8 + 0.6
xmbr = mos("pmos", 12.75, SWITCH_L, 3, replica_left + 0.1 + GATE_REACH, 0.0, False, {"d": "vbp", "g": "vbp", "s": "y"},
           REPLICA_FINGER + RAIL_GAP)
xms_left = xmbr["active"].right + 0.6 + 1.8 + 0.6
xms = mos("pmos", 8.5, SWITCH_L, 2, xms_left, 0.0, False, {"d": "iref", "g": "vbp", "s": "x"}, REPLICA_FINGER + RAIL_GAP)
replica_rails = {}
for device, net in ((xmbr, "y"), (xms, "x")):
    active = device["active"]
    low = REPLICA_FINGER + RAIL_GAP
    place(pcell("ntap1", w=um(active.width() + 0.6), l="1u"), pya.DCplxTrans(1, 0, False, active.left - 0.3, low))
    rail = rect("Metal1", active.left - 0.3, low, active.right + 0.3, low + 1.0)
    rect("NWell", active.left - 0.6, active.bottom - 0.6, active.right + 0.6, low + 1.5)
    replica_rails[net] = rail
    post(rail.left + 0.3, rail.center().y, "Metal1", "Metal4")

# MIMs: ts on the left and the gate filter's beside it, the delays' and vbp's in a column
mim_y = snap(P_RAIL[1] + 0.5 + ISLAND + PLATE_GAP + 0.6)
cts = mim(52.0, 0.0, mim_y, 3.0, 0.0)
cf_x = 55.0
cf = mim(64.0, cf_x, mim_y, cf_lead, cf_x + 1.0)
column_x = snap(max(cf_x + 64.0 + 2.5, xms["span"].right + 1.0, res_right + 1.0))
MIM_GAP = 6.0
cd1 = mim(18.0, column_x, mim_y, column_x, column_x + 11.8)
cd2 = mim(18.0, column_x, mim_y + 18 + MIM_GAP, column_x + 4.0, column_x + 11.8)
cb = mim(14.0, column_x, mim_y + 36 + 2 * MIM_GAP, column_x + 8.0, column_x + 11.8)

# vbp resistor right of the column's vss drop, its lower head run into the NMOS rail
rb = resistor(1.0, 3.3, 0, column_x + 16.0, N_RAIL[1] + 1.2, (None, "vbp"))
rail_right = rb["box"].right + 1.0
rect("Metal1", rb["pins"][0].left, N_RAIL[1] - 0.05, rb["pins"][0].right, rb["pins"][0].top)
place(pcell("ptap1", w=um(rail_right - rows_right - 2.0), l="0.3u"),
      pya.DCplxTrans(1, 0, False, rows_right + 1.0, N_RAIL[0] + 0.15))
rect("Metal1", rows_right, N_RAIL[0], rail_right, N_RAIL[1])

# supplies
rect("Metal1", -3.6, N_RAIL[0], 0.0, N_RAIL[1])
vss_left = -3.2
rect("Metal4", vss_left - 0.2, cts["bottom"].bottom, cts["bottom"].right, cts["bottom"].top)
post(vss_left, cts["bottom"].center().y, "Metal3", "Metal4")
rect("Metal3", vss_left - 0.2, N_RAIL[0], vss_left + 0.2, cts["bottom"].center().y)
post(vss_left, (N_RAIL[0] + N_RAIL[1]) / 2, "Metal1", "Metal3")
vss_right = cd1["bottom"].center().x
rect("Metal4", vss_right - 0.2, cd1["bottom"].center().y, vss_right + 0.2, cb["bottom"].center().y)
post(vss_right, cd1["bottom"].center().y, "Metal3", "Metal4")
rect("Metal3", vss_right - 0.2, N_RAIL[0], vss_right + 0.2, cd1["bottom"].center().y)
post(vss_right, (N_RAIL[0] + N_RAIL[1]) / 2, "Metal1", "Metal3")

vdd_x = -1.1
rect("Metal1", -1.7, P_RAIL[0], 0.0, P_RAIL[1])
rect("Metal3", vdd_x - 0.2, (TAP_HIGH[0] + TAP_HIGH[1]) / 2, vdd_x + 0.2, (P_RAIL[0] + P_RAIL[1]) / 2)
post(vdd_x, (TAP_HIGH[0] + TAP_HIGH[1]) / 2, "Metal2", "Metal3")
post(vdd_x, (P_RAIL[0] + P_RAIL[1]) / 2, "Metal1", "Metal3")
cf_tab = cf["bottom"]
rect("Metal4", cf_tab.left, P_RAIL[0], cf_tab.right, cf_tab.top)
stack(box(cf_tab.left, P_RAIL[0], cf_tab.right, P_RAIL[1]), "Metal1", "Metal4")

# ts: the tail's drains out to the left of the array, xtsoff and the MIM
ts_x = -2.4
rect("Metal4", ts_x - 0.2, ts_strap.bottom, ts_strap.left, ts_strap.top)
pins["ts"].append((ts_x, ts_strap.center().y, "Metal4"))
pins["ts"].append((cts["top"].center().x, cts["top"].center().y, "Metal4"))

# vg: the bars' Metal4, the filter MIM
link_x = snap(n_right + 0.3)
pins["vg"].append((link_x, vg_y, "Metal4"))
rect("Metal4", vg_bars[0].left, vg_bars[0].bottom, max(vg_bars[-1].right, link_x + PAD / 2), vg_bars[0].top)
rect("Metal3", vg_bars[-1].right - 0.1, vg_bars[0].bottom, link_x + PAD / 2, vg_bars[0].top)
pins["vg"].append((cf["top"].center().x, cf["top"].center().y, "Metal4"))

# iref: the reference's bar and the replica's drain
pins["iref"].append((iref_strap.center().x, iref_strap.center().y, "Metal3"))
pins["iref"].append(xms["pins"]["d"])

# bd and bg from the boost diode, the drains led out to the gap on Metal4
rect("Metal4", bd_track.left, bd_track.bottom, bd_x + 0.2, bd_track.top)
via("Metal4", bd_track)
pins["bd"].append((bd_x, bd_track.center().y, "Metal4"))
pins["bg"].append((bg_x, bg_strap.center().y, "Metal3"))

# d1, d2 from their MIMs
pins["d1"].append((cd1["top"].center().x, cd1["top"].center().y, "Metal4"))
pins["d2"].append((cd2["top"].center().x, cd2["top"].center().y, "Metal4"))

if "vdd" in TRACKS:
    pins["vdd"].append((vdd_x, track_y["vdd"], "Metal3"))
for net in TRACKS:
    route(net, track_y[net], pins[net])

# local nets below the main row: x, y and vbp
route("x", x_track.center().y, [(x_track.center().x, x_track.center().y, "Metal3"),
                                (replica_rails["x"].left + 0.3, replica_rails["x"].center().y, "jog")])
stack(box(y_track.left, y_track.bottom, y_track.right, y_track.top), "Metal3", "Metal4")
route("y", 2.0, [(y_track.center().x, y_track.center().y, "jog"),
                 (replica_rails["y"].left + 0.3, replica_rails["y"].center().y, "jog")])
route("vbp", -1.6, [xmbr["pins"]["g"], xmbr["pins"]["d"], xms["pins"]["g"], rb["pins"][1],
                    (cb["top"].center().x, cb["top"].center().y, "Metal4")])

# labels on the routing metal
for net in TRACKS:
    label(net, "Metal4", (min(x for x, y, kind in pins[net]), track_y[net]))
label("x", "Metal4", (x_track.center().x, x_track.center().y))
label("y", "Metal4", (y_track.center().x, 2.0))
label("vbp", "Metal4", (xmbr["pins"]["g"][0], -1.6))
label("vdd", "Metal1", (-1.0, (P_RAIL[0] + P_RAIL[1]) / 2))
label("vss", "Metal1", (-3.0, (N_RAIL[0] + N_RAIL[1]) / 2))


os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/vco_tail.gds")
print(f"vco_tail {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
