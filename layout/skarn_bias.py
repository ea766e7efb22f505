import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
import centroid  # noqa: E402

# kit rules, um
Mn_a = 0.20
TM2_a = 2.0

# tracks sit on a 0.6 um pitch, so a 0.3 um track leaves more than Mn_b beside it
TRACK = 0.3
PITCH = 0.6
RAIL = 0.8
XSS = -3.0
XDD = -8.0
RIGHT = 62.0
PORTS = ["vbp", "vbn", "vcp", "vcn", "vcm", "hold", "holdb", "en", "enb", "clamp"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("skarn_bias")
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
L = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal2": (134, 25)}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


drawn = {}
current = [None]


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(L[layer]).insert(box)
    if current[0]:
        drawn.setdefault((layer, current[0]), db.Region()).insert(box.to_itype(layout.dbu))


def place(cell, x, y, flip=False):
    if isinstance(flip, bool):
        flip = db.DTrans.M90 if flip else db.DTrans.R0
    trans = db.DTrans(db.DVector(x, y)) * flip
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(L[layer]))
    return sorted((b.bbox().to_dtype(layout.dbu) for b in region.each_merged()), key=lambda b: (b.left, b.bottom))


def via(x, y, bottom, upper):
    bottom, upper = sorted((bottom, upper), key=ORDER.index)
    if bottom == upper:
        return
    stack = pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1)
    place(stack, x, y)
    if current[0]:
        for layer in ORDER[ORDER.index(bottom):ORDER.index(upper) + 1]:
            region = db.Region(stack.begin_shapes_rec(L[layer])).moved(db.DVector(x, y).to_itype(layout.dbu))
            drawn.setdefault((layer, current[0]), db.Region()).insert(region)
    # a lone stack pad is under the minimum area (M2.d, 0.144 um2), so pad the layers it passes
    for layer in ORDER[ORDER.index(bottom) + 1:ORDER.index(upper)]:
        if layer in ("Metal2", "Metal3", "Metal4"):
            rect(layer, x - 0.26, y - 0.145, x + 0.26, y + 0.145)


def label(name, layer, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


class Pin:
    def __init__(self, x, y, layer="Metal1"):
        self.x, self.y, self.layer = x, y, layer


def tie(pin, y):
    via(pin.x, pin.y, pin.layer, "Metal3")
    low, high = min(pin.y, y) - 0.1, max(pin.y, y) + 0.1
    if high - low < 0.8:
        low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
    rect("Metal3", pin.x - Mn_a / 2, low, pin.x + Mn_a / 2, high)
    via(pin.x, y, "Metal3", "Metal2")


# every net that leaves its band runs to a Metal3 column of its own right of the devices
columns = {}


def column_x(name):
    if name not in columns:
        columns[name] = (RIGHT + 1.5 + PITCH * len(columns), [])
    return columns[name][0]


# the start-up kick must stay light, so it rises at once by charge sharing: it joins its rows
# through a riser beside them, not through a column
RISERS = {"kick": (RIGHT - 1.0, [])}


stacks = {}


def net(name, y, pins, local=False, width=TRACK, reach=()):
    current[0] = name
    for pin in pins:
        tie(pin, y)
    xs = [p.x for p in pins] + list(reach)
    if name in RISERS:
        xs.append(RISERS[name][0])
        RISERS[name][1].append(y)
    elif name in ("avss", "avdd"):
        strap = XSS if name == "avss" else XDD
        xs.append(strap)
        # stacks closer than their TopMetal1 spacing (TM1.b) share one, joined on Metal3
        near = [level for level in stacks.setdefault(name, []) if abs(level - y) < 3.0]
        if near:
            via(strap, y, "Metal2", "Metal3")
            rect("Metal3", strap - Mn_a / 2, min(near[0], y) - 0.1, strap + Mn_a / 2, max(near[0], y) + 0.1)
        else:
            via(strap, y, "Metal2", "TopMetal2")
            stacks[name].append(y)
    elif not local:
        xs.append(column_x(name))
        columns[name][1].append(y)
    rect("Metal2", min(xs) - 0.3, y - width / 2, max(xs) + 0.3, y + width / 2)


placed = {}


def mark(group, member, *points):
    for point in points:
        point = getattr(point, "center", point)
        placed.setdefault(group, {}).setdefault(member, []).append((point.x, point.y))


# devices

class Mos:
    def __init__(self, kind, w, l, ng, x, y, flip=False):
        cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        trans = place(cell, x, y, flip)
        strips = [b for b in boxes(cell, "Metal1")]
        fingers = boxes(cell, "GatPoly")
        wf = w / ng
        for f in fingers:
            self.draw(trans, "GatPoly", f.left, wf, f.right, wf + 1.0)
        self.draw(trans, "GatPoly", fingers[0].left, wf + 0.64, fingers[-1].right, wf + 1.0)
        for f in fingers:
            c = f.center().x
            self.draw(trans, "Cont", c - 0.08, wf + 0.72, c + 0.08, wf + 0.88)
        gx = strips[-1].center().x + 0.75
        self.draw(trans, "Metal1", fingers[0].left, wf + 0.62, gx + 0.2, wf + 0.98)
        self.g = self.pin(trans, gx, wf + 0.8)
        centers = [s.center().x for s in strips]
        # strips of a narrow finger are under the Metal1 area (M1.d), so widen them
        if wf < 0.6:
            for c in centers:
                self.draw(trans, "Metal1", c - 0.15, wf / 2 - 0.17, c + 0.15, wf / 2 + 0.17)
        self.s = [self.pin(trans, c, 0.2) for c in centers[0::2]]
        self.d = [self.pin(trans, c, 0.2) for c in centers[1::2]]
        self.width = strips[-1].right + 1.0
        self.height = wf + 1.0
        self.center = trans * boxes(cell, "Activ")[0].center()
        self.drains = [trans * db.DPoint(c, wf / 2) for c in centers[1::2]]

    @staticmethod
    def draw(trans, layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(trans * db.DBox(x1, y1, x2, y2))

    @staticmethod
    def pin(trans, x, y):
        p = trans * db.DPoint(x, y)
        return Pin(p.x, p.y)


class Npn:
    def __init__(self, x, y, diode=False):
        cell = pcell("npn13G2", Nx=1)
        trans = place(cell, x, y)
        if diode:
            Mos.draw(trans, "Metal1", -0.975, -1.26, -0.775, 1.25)
        self.c = Mos.pin(trans, -0.6, 1.13)
        self.b_up = Mos.pin(trans, 0.6, -1.14)
        e = Mos.pin(trans, 0.0, 0.0)
        self.e = Pin(e.x, e.y, "Metal2")
        self.center = trans * cell.dbbox().center()


class Res:
    def __init__(self, kind, w, l, x, y, turn=False, bends=0):
        cell = pcell(kind, w="%gu" % w, l="%gu" % l, b=bends)
        trans = place(cell, x, y, db.DTrans.R90 if turn else db.DTrans.R0)
        ends = [trans * b.center() for b in boxes(cell, "Metal1")]
        self.ends = [Pin(p.x, p.y) for p in sorted(ends, key=lambda p: (p.y, p.x))]
        self.center = trans * cell.dbbox().center()


class Cap:
    def __init__(self, side, x, y):
        current[0] = None
        cell = pcell("cmim", w="%gu" % side, l="%gu" % side)
        trans = place(cell, x, y)
        Mos.draw(trans, "Metal5", 0.5, -3.0, 2.5, 0)
        Mos.draw(trans, "TopMetal1", side - 3.5, -4.0, side - 0.5, 0.5)
        bottom = trans * db.DPoint(1.5, -2.0)
        upper = trans * db.DPoint(side - 2.0, -3.0)
        via(bottom.x, bottom.y, "Metal3", "Metal5")
        via(upper.x, upper.y, "Metal3", "TopMetal1")
        self.bottom = Pin(bottom.x, bottom.y, "Metal3")
        self.top = Pin(upper.x, upper.y, "Metal3")


def frange(a, b, step):
    n = int((b - a) / step) + 1
    return [a + i * step for i in range(n)]


def tap(kind, x1, x2, y):
    name = "avss" if kind == "ptap1" else "avdd"
    current[0] = name
    place(pcell(kind, w="%gu" % (x2 - x1), l="1u"), x1, y - 0.5)
    for x in frange(x1 + 1.0, x2 - 1.0, 4.0):
        place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=2), x, y)
    net(name, y, [], width=RAIL, reach=[x2])


def well(x1, y1, x2, y2, nwell=True):
    current[0] = None
    if nwell:
        rect("NWell", x1, y1, x2, y2)
    rect("ThickGateOx", x1, y1, x2, y2)


def tracks(y, names):
    return {name: y + PITCH * i for i, name in enumerate(names)}


# rows of transistors: the rail below, the source and drain tracks above it, the devices, then
# the gate tracks; each entry is (kind, w, l, ng, drains, gate, source)

def mos_row(y0, kind, devices, low, high, x0=0.0, gap=0.6):
    rail = y0 + 0.6
    tap("ptap1" if kind == "nmosHV" else "ntap1", x0, RIGHT, rail)
    below = tracks(rail + 1.2, low)
    y = rail + 1.2 + PITCH * len(low) + 0.6
    placed_devices, x = [], x0 + 0.5
    for device_kind, w, l, ng, drains, gate, source in devices:
        m = Mos(device_kind, w, l, ng, x, y)
        placed_devices.append(m)
        x += m.width + gap
    above = tracks(y + max(m.height for m in placed_devices) + 1.2, high)
    rail_name = "avss" if kind == "nmosHV" else "avdd"
    pins = {}
    for m, (device_kind, w, l, ng, drains, gate, source) in zip(placed_devices, devices):
        pins.setdefault(gate, ("g", []))[1].append(m.g)
        for pin in m.s:
            pins.setdefault(source, ("s", []))[1].append(pin)
        drains = drains if isinstance(drains, list) else [drains] * len(m.d)
        for pin, name in zip(m.d, drains):
            pins.setdefault(name, ("d", []))[1].append(pin)
    for name, (role, group) in pins.items():
        lower = [p for p in group if p.y < y + 0.5]
        upper = [p for p in group if p.y >= y + 0.5]
        if lower:
            net(name, rail if name == rail_name else below[name], lower, local=name in LOCAL, width=RAIL if name == rail_name else TRACK)
        if upper:
            net(name, above[name], upper, local=name in LOCAL)
    return placed_devices, above[high[-1]] + 1.0 if high else y + 4.0


# nets that stay inside one row
LOCAL = {"kicksource", "norhigh", "refsource"}


# delta-vbe pair: xq1 in the middle of a 3 x 3 array, xq2 as the eight units around it, and a
# ring of dummies; xq3 beside the ring's top row

def npn_array(y0):
    for k in range(5):
        y = y0 + 13.0 * k
        rail = y + 0.6
        tap("ptap1", -0.5, RIGHT, rail)
        yn = y + 6.8
        lanes = tracks(yn + 4.4, ["base", "collector", "emitter"])
        pins = {"base": [], "collector": [], "emitter": [], "avss": []}
        for j in range(5):
            inner = 1 <= k <= 3 and 1 <= j <= 3
            middle = k == 2 and j == 2
            q = Npn(3.65 + 7.3 * j, yn, diode=not inner or middle)
            if not inner:
                pins["avss"] += [q.e, q.b_up]
            elif middle:
                mark("npn", "xq1", q)
                pins["base"].append(q.b_up)
                pins["avss"].append(q.e)
            else:
                mark("npn", "xq2", q)
                pins["base"].append(q.b_up)
                pins["collector"].append(q.c)
                pins["emitter"].append(q.e)
        net("avss", rail, pins.pop("avss"), width=RAIL)
        for name, group in pins.items():
            if group:
                net(name, lanes[name], group)
        if k == 4:
            q3 = Npn(3.65 + 7.3 * 5 + 1.0, yn, diode=True)
            net("avss", rail, [q3.e], width=RAIL)
            net("refdiode", lanes["base"], [q3.b_up])
    return y0 + 13.0 * 5


# the resistors whose ratios matter, as unit segments: xr1 (A) among xr2 (B), and xrd1 (A) with
# xrd2 (B) ABBA; the series links of one resistor alternate top and bottom, and a dummy ends each row

R_ROW = "DBBBABBBBBBABBBD"
RD_ROW = "DABBAABBAABBAABBAD"


def segments(row, kind, w, l, x0, pitch, y):
    units = [Res(kind, w, l, x0 + pitch * i, y) for i in range(len(row))]
    return units


def chain(units, row, letter, start_top=True):
    members = [u for u, c in zip(units, row) if c == letter]
    links = []
    for i in range(len(members) - 1):
        upper = (i % 2 == 0) == start_top
        end = 1 if upper else 0
        links.append((members[i].ends[end], members[i + 1].ends[end], upper))
    first = members[0].ends[0 if links[0][2] else 1]
    last = members[-1].ends[0 if links[-1][2] else 1]
    return links, first, last


def resistors(y0):
    rail = y0 + 0.6
    tap("ptap1", -0.5, RIGHT, rail)
    low = tracks(rail + 1.2, ["ref", "refdiode", "emitter", "links"])
    y = low["links"] + 1.0
    r = segments(R_ROW, "rppd", 1, 10.46, 0.5, 2.4, y)
    mark_units("r1_r2", R_ROW, r, {"A": "xr1", "B": "xr2"})
    r_top = y + 10.74 + 1.0

    # xr2 runs from ref at its first unit to refdiode at its last, xr1 from emitter to avss
    links, first, last = chain(r, R_ROW, "B")
    for i, (a, b, upper) in enumerate(links):
        net("r2_%d" % (i + 1), r_top if upper else low["links"], [a, b], local=True)
    net("ref", low["ref"], [first])
    net("refdiode", low["refdiode"], [last])
    links, first, last = chain(r, R_ROW, "A")
    net("r1_1", r_top + PITCH, [links[0][0], links[0][1]], local=True)
    net("emitter", low["emitter"], [first])
    net("avss", rail, [last] + [end for unit in (r[0], r[-1]) for end in unit.ends], width=RAIL)

    # xrd1 from q1drop to base, xrd2 from q2drop to collector
    rail = r_top + 2 * PITCH + 0.8
    tap("ptap1", -0.5, RIGHT, rail)
    low = tracks(rail + 1.2, ["base", "q1drop", "links"])
    y = low["links"] + 1.0
    rd = segments(RD_ROW, "rppd", 0.5, 19.01, 0.5, 1.9, y)
    mark_units("rd", RD_ROW, rd, {"A": "xrd1", "B": "xrd2"})
    rd_top = y + 19.29 + 1.0
    links, first, last = chain(rd, RD_ROW, "A")
    for i, (a, b, upper) in enumerate(links):
        net("rd1_%d" % (i + 1), rd_top if upper else low["links"], [a, b], local=True)
    net("q1drop", low["q1drop"], [first])
    net("base", low["base"], [last])
    links, first, last = chain(rd, RD_ROW, "B", start_top=False)
    for i, (a, b, upper) in enumerate(links):
        net("rd2_%d" % (i + 1), rd_top + PITCH if upper else low["links"], [a, b], local=True)
    net("q2drop", rd_top + 2 * PITCH, [first])
    net("collector", rd_top + 3 * PITCH, [last])
    net("avss", rail, [end for unit in (rd[0], rd[-1]) for end in unit.ends], width=RAIL)
    return rd_top + 4 * PITCH + 0.6


def mark_units(group, row, units, names):
    for unit, c in zip(units, row):
        if c in names:
            mark(group, names[c], unit)


# vcm buffer resistors: xrb lies along the band, the others stand above it

def buffer_resistors(y0):
    rail = y0 + 0.6
    tap("ptap1", -0.5, RIGHT, rail)
    yb = rail + 1.8
    rb = Res("rhigh", 1, 37.89, 45.0, yb, turn=True, bends=1)
    low = tracks(yb + 2.6, ["tail", "feedback", "zero"])
    y = low["zero"] + 1.0
    rsa = Res("rhigh", 1, 14, 10.0, y)
    rsb = Res("rhigh", 1, 14, 13.0, y)
    ra = Res("rhigh", 1, 8, 20.0, y)
    rz = Res("rppd", 1, 10, 24.0, y)
    high = tracks(y + 14.28 + 1.0, ["sourcea", "sourceb", "vcm"])
    left, right = sorted(rb.ends, key=lambda p: p.x)
    net("avss", rail, [left], width=RAIL)
    net("feedback", low["feedback"], [right, ra.ends[0]])
    net("tail", low["tail"], [rsa.ends[0], rsb.ends[0]])
    net("zero", low["zero"], [rz.ends[0]])
    net("sourcea", high["sourcea"], [rsa.ends[1]])
    net("sourceb", high["sourceb"], [rsb.ends[1]])
    net("vcm", high["vcm"], [ra.ends[1], rz.ends[1]])
    return high["vcm"] + 1.0


# transistors

OFF_N = ["vbn", "vcn", "vcm", "ngate", "nbias", "collector", "base"]
OFF_P = ["vbp", "vcp", "pgate", "pbias", "det"]
MIRROR_N = ["pbias", "tail", "vbn", "vcp", "ngate"]
MIRROR_P = ["nbias", "pgate", "refsource", "vcn", "vbn", "q1top", "vbp"]
MIRROR_P_NAMES = {"nbias": "xmpbiasn", "pgate": "xmtop", "refsource": "xmp6", "vcn": "xmp4", "vbn": "xmp3",
                  "q1top": "xmp1", "vbp": "xmp2", "det": "xmdetp"}


def nmos(y0):
    # the vbn mirror as single fingers of the schematic's width, since a narrower finger moves vbn by
    # some 45 mV at slow; a dummy ends the row at each side
    dummy = ("nmosHV", 2, 1, 1, "avss", "avss", "avss")
    row1 = [dummy] + [("nmosHV", 2, 1, 1, name, "vbn", "avss") for name in MIRROR_N] + [dummy,
            ("nmosHV", 7, 0.5, 14, OFF_N, "enb", "avss"),
            ("nmosHV", 10, 1, 2, "mirror", "feedback", "sourcea"),
            ("nmosHV", 10, 1, 2, "pgate", "ref", "sourceb"),
            ("nmosHV", 1, 2.5, 1, "vcn", "vcn", "avss")]
    devices, y = mos_row(y0, "nmosHV", row1, ["pbias", "tail", "vbn", "vcp", "ngate", "vcn", "vcm", "nbias", "collector", "base", "mirror", "sourcea", "pgate", "sourceb"],
                         ["avss", "vbn", "enb", "feedback", "ref", "vcn"])
    mark("buffer_pair", "xmia", devices[-3])
    mark("buffer_pair", "xmib", devices[-2])
    row2 = [("nmosHV", 1, 1, 1, "pgate", "nbias", "ngate"),
            ("nmosHV", 2, 1, 1, "nbiasbottom", "nbiasbottom", "avss"),
            ("nmosHV", 2, 1, 1, "nbias", "nbias", "nbiasbottom"),
            ("nmosHV", 5, 1, 1, "vcm", "ngate", "avss"),
            ("nmosHV", 2, 1, 1, "det", "vcm", "avss"),
            ("nmosHV", 1, 0.5, 1, "holdb", "det", "avss"),
            ("nmosHV", 1, 0.5, 1, "holdb", "clamp", "avss"),
            ("nmosHV", 0.5, 2, 1, "hold", "holdb", "avss"),
            ("nmosHV", 2, 1, 1, "kick", "vbn", "avss"),
            ("nmosHV", 0.5, 0.5, 1, "kick", "enb", "avss"),
            ("nmosHV", 2, 0.5, 1, "collector", "kick", "avss")]
    _, y2 = mos_row(y, "nmosHV", row2, ["pgate", "ngate", "nbiasbottom", "nbias", "vcm", "det", "holdb", "hold", "kick", "collector"],
                    ["nbias", "nbiasbottom", "ngate", "vcm", "det", "clamp", "holdb", "vbn", "enb", "kick"])
    well(-0.5, y0 + 1.5, RIGHT + 0.5, y2 - 0.5, nwell=False)
    return y2


def pmos(y0):
    start = y0
    row1 = [("pmosHV", 1, 2, 1, "hold", "holdb", "avdd"),
            ("pmosHV", 4, 0.4, 1, "q1drop", "enb", "q1top"),
            ("pmosHV", 4, 0.4, 1, "q2drop", "enb", "vbp"),
            ("pmosHV", 0.3, 40, 1, "kicksource", "avss", "avdd"),
            ("pmosHV", 0.3, 0.5, 1, "kick", "enb", "kicksource")]
    devices, y = mos_row(y0, "pmosHV", row1, ["hold", "q1drop", "q1top", "q2drop", "vbp", "kicksource", "kick"], ["holdb", "enb", "avss"])
    mark("switches", "xmsw1", devices[1])
    mark("switches", "xmsw2", devices[2])

    # the vbp mirror: every device two fingers of 4 um placed symmetrically about xmdetp in the middle,
    # dummies at the ends
    order = MIRROR_P + ["det"] + MIRROR_P[::-1]
    dummy = ("pmosHV", 4, 1, 1, "avdd", "avdd", "avdd")
    row2 = [dummy] + [("pmosHV", 4, 1, 1, name, "vbp", "avdd") for name in order] + [dummy,
            ("pmosHV", 8, 1, 2, "ref", "vcp", "refsource"),
            ("pmosHV", 1.5, 1, 1, "vcp", "vcp", "avdd")]
    devices, y = mos_row(y, "pmosHV", row2, ["nbias", "pgate", "refsource", "vcn", "vbn", "q1top", "vbp", "det", "ref", "vcp"], ["avdd", "vbp", "vcp"])
    for device, name in zip(devices[1:], order):
        mark("vbp", MIRROR_P_NAMES[name], device)
    row3 = [("pmosHV", 8, 1, 8, ["mirror", "pgate", "pgate", "mirror"], "mirror", "avdd"),
            ("pmosHV", 4, 1, 1, "ngate", "pbias", "pgate"),
            ("pmosHV", 20, 1, 4, "vcm", "pgate", "avdd"),
            ("pmosHV", 8, 1, 2, "pbiastop", "pbiastop", "avdd"),
            ("pmosHV", 8, 1, 2, "pbias", "pbias", "pbiastop"),
            ("pmosHV", 5, 0.5, 10, OFF_P, "en", "avdd"),
            ("pmosHV", 4, 0.5, 1, "norhigh", "det", "avdd"),
            ("pmosHV", 4, 0.5, 1, "holdb", "clamp", "norhigh")]
    devices, y = mos_row(y, "pmosHV", row3, ["mirror", "pgate", "ngate", "vcm", "pbiastop", "pbias", "vbp", "vcp", "det", "norhigh", "holdb"],
                         ["mirror", "pbias", "pgate", "pbiastop", "en", "det", "clamp"])
    mark("load", "xmla", devices[0].drains[0], devices[0].drains[3])
    mark("load", "xmlb", devices[0].drains[1], devices[0].drains[2])
    rail = y + 0.6
    tap("ntap1", 0.0, RIGHT, rail)
    well(-1.0, start - 0.8, RIGHT + 1.0, rail + 1.2)
    return rail + 2.0


# capacitors: xcbase and xccoll of the delta-vbe loop beside its array, xcc of the buffer's miller
# loop beside the buffer

def loop_caps(y0):
    rail = y0 + 0.6
    tap("ptap1", -0.5, RIGHT, rail)
    low = tracks(rail + 1.2, ["base", "collector"])
    y = low["collector"] + 5.0
    cb = Cap(8, 1.0, y)
    cl = Cap(8, 12.0, y)
    net("base", low["base"], [cb.top])
    net("collector", low["collector"], [cl.top])
    net("avss", rail, [cb.bottom, cl.bottom], width=RAIL)
    return y + 9.0


def miller_cap(y0):
    rail = y0 + 0.6
    tap("ptap1", 0.0, RIGHT, rail)
    low = tracks(rail + 1.2, ["zero", "pgate"])
    y = low["pgate"] + 5.0
    cc = Cap(23, 1.0, y)
    net("zero", low["zero"], [cc.top])
    net("pgate", low["pgate"], [cc.bottom])
    return y + 24.0


y = npn_array(0.0)
y = loop_caps(y)
y = resistors(y)
y = buffer_resistors(y)
y = nmos(y + 1.0)
y = pmos(y + 3.0)
y_top = miller_cap(y + 3.0)

# risers, columns, the ports at the top edge
for name, (x, ys) in RISERS.items():
    current[0] = name
    rect("Metal3", x - Mn_a / 2, min(ys) - 0.3, x + Mn_a / 2, max(ys) + 0.3)
    for level in ys:
        via(x, level, "Metal2", "Metal3")
for name, (x, ys) in columns.items():
    if len(ys) < 2 and name not in PORTS:
        print("net %s has a column but one track" % name)
        sys.exit(1)
    current[0] = name
    high = y_top if name in PORTS else max(ys) + 0.3
    rect("Metal3", x - Mn_a / 2, min(ys) - 0.3, x + Mn_a / 2, high)
    for level in ys:
        via(x, level, "Metal2", "Metal3")
    if name in PORTS:
        label(name, "Metal3", x, y_top - 0.3)

# supply straps
for x, name in ((XSS, "avss"), (XDD, "avdd")):
    current[0] = name
    rect("TopMetal2", x - TM2_a / 2 - 0.25, 0.0, x + TM2_a / 2 + 0.25, y_top)
    label(name, "TopMetal2", x, y_top - 1.0)

# the wiring above is placed by hand, so refuse a layout in which two of its nets touch
shorts = 0
by_layer = {}
for (layer, name), region in drawn.items():
    by_layer.setdefault(layer, []).append((name, region.merged()))
for layer, nets in by_layer.items():
    for i, (name, region) in enumerate(nets):
        for other, region2 in nets[i + 1:]:
            if not region.interacting(region2).is_empty():
                shorts += 1
                print("%s touches %s on %s at %s" % (name, other, layer, region.interacting(region2).bbox().to_dtype(layout.dbu)))
if shorts:
    sys.exit(1)

# centroids of the matched groups, from the placed instances
CHECKS = [("npn", "xq1", "xq2", 1.0), ("r1_r2", "xr1", "xr2", 1.0), ("rd", "xrd1", "xrd2", 1.0)]
CHECKS += [("vbp", "xmp2", other, 1.0) for other in ("xmp1", "xmp3", "xmp4", "xmp6", "xmtop", "xmpbiasn", "xmdetp")]
CHECKS += [("load", "xmla", "xmlb", 1.0), ("switches", "xmsw1", "xmsw2", None), ("buffer_pair", "xmia", "xmib", None)]
rows = centroid.measure(placed, CHECKS)
print("\n".join(centroid.report(rows)))
for group, pair, value, limit in centroid.over(rows):
    print("%s %s: %.2f um, above %g um" % (group, pair, value, limit))
box = top.dbbox()
print("skarn_bias: %.1f um x %.1f um" % (box.width(), box.height()))
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/skarn_bias.gds")
