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

TRACK = 0.3
RAIL = 0.8
EDGE = 27.8
ROW = 4.0
RES_ROW = 16.1
INVERTER_ROW = 33.5
TOP = 41.6

# tracks between the device row and the resistors, 0.6 um apart
T_INP, T_EQ, T_INN, T_GATE, T_AVSS, T_TIMER, T_HOLDB = 11.6, 12.2, 12.8, 13.4, 14.0, 14.6, 15.2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("skarn_pintie")
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
L = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
TEXT = {"Metal2": (10, 25), "Metal3": (30, 25)}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

cells = {}
drawn = {}
current = [None]
placed = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(L[layer]).insert(box)
    if current[0]:
        drawn.setdefault((layer, current[0]), db.Region()).insert(box.to_itype(layout.dbu))


def place(cell, x, y, flip=False):
    trans = db.DTrans(db.DVector(x, y)) * (db.DTrans.M90 if flip else db.DTrans.R0)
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
        if layer in ("Metal2", "Metal4"):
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


def net(name, y, pins, reach=()):
    current[0] = name
    for pin in pins:
        tie(pin, y)
    xs = [p.x for p in pins] + list(reach)
    rect("Metal2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)


def trunk(name, x, y1, y2):
    current[0] = name
    rect("Metal3", x - Mn_a / 2, min(y1, y2) - 0.1, x + Mn_a / 2, max(y1, y2) + 0.1)
    via(x, y1, "Metal2", "Metal3")
    via(x, y2, "Metal2", "Metal3")


def mark(group, member, *points):
    for point in points:
        point = getattr(point, "center", point)
        placed.setdefault(group, {}).setdefault(member, []).append((point.x, point.y))


# devices

class Mos:
    def __init__(self, kind, w, l, ng, x, y, flip=False):
        cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        trans = place(cell, x, y, flip)
        strips = boxes(cell, "Metal1")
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
        self.s_top = [self.pin(trans, c, wf - 0.2) for c in centers[0::2]]
        self.s_bot = [self.pin(trans, c, 0.2) for c in centers[0::2]]
        self.d_top = [self.pin(trans, c, wf - 0.2) for c in centers[1::2]]
        self.d_bot = [self.pin(trans, c, 0.2) for c in centers[1::2]]
        self.center = trans * boxes(cell, "Activ")[0].center()

    @staticmethod
    def draw(trans, layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(trans * db.DBox(x1, y1, x2, y2))

    @staticmethod
    def pin(trans, x, y):
        p = trans * db.DPoint(x, y)
        return Pin(p.x, p.y)


class Res:
    def __init__(self, l, b, x, y, flip=False):
        cell = pcell("rhigh", w="0.5u", l="%gu" % l, b=b)
        trans = place(cell, x, y, flip)
        ends = [trans * e.center() for e in boxes(cell, "Metal1")]
        self.inner, self.outer = [Pin(p.x, p.y) for p in sorted(ends, key=lambda p: abs(p.x))]
        self.center = trans * cell.dbbox().center()


class Cap:
    def __init__(self, side, x, y, flip=False):
        current[0] = None
        cell = pcell("cmim", w="%gu" % side, l="%gu" % side)
        trans = place(cell, x, y, flip)
        Mos.draw(trans, "Metal5", 0.5, -3.0, 2.5, 0)
        Mos.draw(trans, "TopMetal1", side - 3.5, -4.0, side - 0.5, 0.5)
        bottom = trans * db.DPoint(1.5, -2.0)
        upper = trans * db.DPoint(side - 2.0, -3.0)
        via(bottom.x, bottom.y, "Metal3", "Metal5")
        via(upper.x, upper.y, "Metal3", "TopMetal1")
        self.bottom = Pin(bottom.x, bottom.y, "Metal3")
        self.top = Pin(upper.x, upper.y, "Metal3")
        self.center = trans * cell.dbbox().center()


def ptap(x1, x2, y):
    current[0] = "avss"
    place(pcell("ptap1", w="%gu" % (x2 - x1), l="1u"), x1, y - 0.5)
    for x in frange(x1 + 1.0, x2 - 1.0, 4.0):
        place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=2), x, y)
    rect("Metal2", x1, y - RAIL / 2, x2, y + RAIL / 2)


def oxide(x1, y1, x2, y2, well=False):
    current[0] = None
    rect("ThickGateOx", x1, y1, x2, y2)
    if well:
        rect("NWell", x1, y1, x2, y2)


def frange(a, b, step):
    n = int((b - a) / step) + 1
    return [a + i * step for i in range(n)]


# device row, from the axis outwards

ptap(-EDGE, EDGE, 1.0)
oxide(-18.5, ROW - 0.6, 18.5, ROW + 7.3)
pins = {"inp": [], "inn": []}
gates = {"inp": [], "inn": []}
holdb, avss, eqgate, halves = [], [], [], {}
for s, pin, side in ((-1, "inp", "p"), (1, "inn", "n")):
    flip = s < 0

    # each half has its sources on its own pin and its drains on the other, so each pin sees nine strips
    half = Mos("nmosHV", 40, 0.45, 8, s * 0.6, ROW, flip)
    pins[pin] += half.s_bot
    halves[side] = half
    eqgate.append(half.g)
    mark("equalizer", side, half)

    ties = Mos("nmosHV", 24, 0.45, 4, s * 10.0, ROW, flip)
    off = Mos("nmosHV", 1, 0.5, 1, s * 16.0, ROW, flip)
    cap = Cap(6.5, s * 20.0, 8.0, flip)
    gate = Res(24.4, 5, s * 22.0, RES_ROW, flip)
    pins[pin] += ties.d_bot + [cap.top, gate.inner]
    gates[pin] += [ties.g, off.d_top[0], cap.bottom, gate.outer]
    avss += ties.s_bot + off.s_bot
    holdb.append(off.g)
    for group, item in (("ties", ties), ("offs", off), ("gate_caps", cap), ("gate_resistors", gate)):
        mark(group, side, item)
    net(pin, 2.2, pins[pin])
    net("gate" + side, T_GATE, gates[pin])
    trunk("avss", s * EDGE, 1.0, T_AVSS)

    # ports at the bottom edge, below the innermost source strip
    current[0] = pin
    rect("Metal3", s * 0.75 - Mn_a / 2, 0.0, s * 0.75 + Mn_a / 2, 2.3)
    label(pin, "Metal3", s * 0.75, 0.2)

net("avss", 1.0, avss)

# each half's drains cross the axis to the innermost source strip of the other half
net("inp", T_INP, halves["n"].d_top + halves["p"].s_top[:1])
net("inn", T_INN, halves["p"].d_top + halves["n"].s_top[:1])

# timer column on the axis
timing = Res(22.36, 15, -8.6, RES_ROW, True)
pulldown = Res(22.36, 15, 8.6, RES_ROW)
timer_cap = Cap(11.5, -5.75, 19.5)

oxide(-5.0, INVERTER_ROW - 0.6, -2.4, INVERTER_ROW + 3.3)
oxide(-1.0, INVERTER_ROW - 0.9, 5.2, INVERTER_ROW + 5.5, well=True)
inv_n = Mos("nmosHV", 2, 0.45, 1, -4.5, INVERTER_ROW)
inv_p = Mos("pmosHV", 4, 0.45, 1, 0.5, INVERTER_ROW)
current[0] = "holdb"
place(pcell("ntap1", w="1u", l="3u"), 3.3, INVERTER_ROW)
ptap(-6.0, -1.5, 40.6)

net("eqgate", 32.3, inv_n.d_bot + inv_p.d_bot, reach=[5.73])
net("holdb", 31.7, inv_p.s_bot + [Pin(3.8, INVERTER_ROW + 1.5)], reach=[-1.0])
net("timer", 39.2, [inv_n.g, inv_p.g], reach=[-2.0])
net("avss", 40.6, inv_n.s_top, reach=[-5.4])
trunk("eqgate", 5.73, T_EQ, 32.3)
trunk("holdb", -1.0, T_HOLDB, 31.7)
trunk("timer", -2.0, T_TIMER, 39.2)
trunk("avss", -5.4, T_AVSS, 40.6)

net("eqgate", T_EQ, eqgate + [pulldown.inner])
net("holdb", T_HOLDB, holdb + [timing.inner])
net("timer", T_TIMER, [timing.outer, timer_cap.top])
net("avss", T_AVSS, [pulldown.outer, timer_cap.bottom], reach=[-EDGE, EDGE])
label("avss", "Metal2", -EDGE + 0.4, 1.0)

# holdb leaves at the top edge, since a track to a side edge would pass the gate capacitors
current[0] = "holdb"
rect("Metal3", -1.0 - Mn_a / 2, 31.7, -1.0 + Mn_a / 2, TOP)
label("holdb", "Metal3", -1.0, TOP - 0.2)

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

# the halves load the twin pins, so each pair is mirrored about the axis and only recorded
CHECKS = [(group, "p", "n", None) for group in ("ties", "gate_resistors", "gate_caps", "offs", "equalizer")]
rows = centroid.measure(placed, CHECKS)
print("\n".join(centroid.report(rows)))
box = top.dbbox()
print("skarn_pintie: %.2f um x %.2f um" % (box.width(), box.height()))
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/skarn_pintie.gds")
