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
Mn_b = 0.21
TM2_a = 2.0

# tracks sit on a 0.6 um pitch, so a 0.3 um track leaves more than Mn_b beside it
TRACK = 0.3
RAIL = 0.8
EDGE = 123.0
XSS = 52.0
XDD = 57.0
# bias columns run between the inner and outer unit rows of the p side; hold and vcm reach lowest, so they come first
BIAS = {name: -67.5 - 0.6 * i for i, name in enumerate(["hold", "vcm", "vbp", "vcp", "vbn", "vcn", "clamp", "clampb"])}
OUTER = 73.0
CAPS = 74.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("skarn_core")
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
}
L = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "TopMetal2": (134, 25)}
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


def tie(pin, y, layer="Metal2"):
    via(pin.x, pin.y, pin.layer, "Metal3")
    low, high = min(pin.y, y) - 0.1, max(pin.y, y) + 0.1
    if high - low < 0.8:
        low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
    rect("Metal3", pin.x - Mn_a / 2, low, pin.x + Mn_a / 2, high)
    via(pin.x, y, "Metal3", layer)


def track(y, x1, x2, layer="Metal2", width=TRACK):
    rect(layer, min(x1, x2) - 0.3, y - width / 2, max(x1, x2) + 0.3, y + width / 2)


bias_rows = {}
placed = {}


def mark(group, member, *points):
    for point in points:
        point = getattr(point, "center", point)
        placed.setdefault(group, {}).setdefault(member, []).append((point.x, point.y))


def net(name, y, pins, layer="Metal2", reach=()):
    current[0] = name
    for pin in pins:
        tie(pin, y, layer)
    xs = [p.x for p in pins] + list(reach)
    if layer == "Metal4" and name in BIAS:
        bias_rows.setdefault(name, []).append(y)
        xs.append(BIAS[name])
    track(y, min(xs), max(xs), layer)


def trunk(name, x, y1, y2, layer="Metal3", bottom="Metal2", upper="Metal2"):
    current[0] = name
    rect(layer, x - Mn_a / 2, min(y1, y2) - 0.1, x + Mn_a / 2, max(y1, y2) + 0.1)
    via(x, y1, bottom, layer) if ORDER.index(bottom) < ORDER.index(layer) else via(x, y1, layer, bottom)
    via(x, y2, upper, layer) if ORDER.index(upper) < ORDER.index(layer) else via(x, y2, layer, upper)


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
        self.s_top = [self.pin(trans, c, wf - 0.2) for c in centers[0::2]]
        self.s_bot = [self.pin(trans, c, 0.2) for c in centers[0::2]]
        self.d_top = [self.pin(trans, c, wf - 0.2) for c in centers[1::2]]
        self.d_bot = [self.pin(trans, c, 0.2) for c in centers[1::2]]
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
    def __init__(self, nx, x, y, flip=False, diode=False):
        cell = pcell("npn13G2", Nx=nx)
        trans = place(cell, x, y, flip)
        if diode:
            Mos.draw(trans, "Metal1", -0.975, -1.26, -0.775, 1.25)
        self.c = Mos.pin(trans, -0.6, 1.13)
        self.b = Mos.pin(trans, -0.6, -1.14)
        self.b_up = Mos.pin(trans, 0.6, -1.14)
        e = Mos.pin(trans, 0.0, 0.0)
        self.e = Pin(e.x, e.y, "Metal2")
        self.center = trans * cell.dbbox().center()


class Res:
    def __init__(self, kind, w, l, x, y, b=0, flip=False):
        params = dict(w="%gu" % w, l="%gu" % l)
        if kind == "rppd":
            params["b"] = b
        cell = pcell(kind, **params)
        trans = place(cell, x, y, flip)
        ends = [trans * b.center() for b in boxes(cell, "Metal1")]
        self.ends = [Pin(p.x, p.y) for p in sorted(ends, key=lambda p: (p.y, p.x))]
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


def ptap(x1, x2, y, stacks=True, span=None):
    x1, x2 = sorted((x1, x2))
    current[0] = "avss"
    place(pcell("ptap1", w="%gu" % (x2 - x1), l="1u"), x1, y - 0.5)
    for x in frange(x1 + 1.0, x2 - 1.0, 4.0):
        place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=2), x, y)
    low, high = sorted(span) if span else (min(x1, -XSS - 1.5), max(x2, XSS + 1.5))
    rail("avss", y, low, high, stacks)


def ntap(x1, x2, y):
    current[0] = "avdd"
    place(pcell("ntap1", w="%gu" % (x2 - x1), l="1u"), x1, y - 0.5)
    for x in frange(x1 + 1.0, x2 - 1.0, 4.0):
        place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=2), x, y)
    rail("avdd", y, min(x1, -XDD - 1.5), max(x2, XDD + 1.5))


def rail(name, y, x1, x2, stacks=True):
    current[0] = name
    rect("Metal2", x1, y - RAIL / 2, x2, y + RAIL / 2)
    strap = XSS if name == "avss" else XDD
    if stacks:
        via(-strap, y, "Metal2", "TopMetal2")
        via(strap, y, "Metal2", "TopMetal2")


def riser(name, x, ys):
    current[0] = name
    rect("Metal3", x - Mn_a / 2, min(ys) - 0.1, x + Mn_a / 2, max(ys) + 0.1)
    for y in ys:
        via(x, y, "Metal2", "Metal3")


def column(name, ys):
    x = BIAS[name]
    current[0] = name
    rect("Metal3", x - Mn_a / 2, min(ys) - 0.5, x + Mn_a / 2, max(ys) + 0.5)
    for y in ys:
        via(x, y, "Metal3", "Metal4")


def well(x1, y1, x2, y2):
    current[0] = None
    rect("NWell", x1, y1, x2, y2)
    rect("ThickGateOx", x1, y1, x2, y2)


def thick(x1, y1, x2, y2):
    current[0] = None
    rect("ThickGateOx", x1, y1, x2, y2)


def span(l, ng):
    return ng * (l + 0.38) + 1.23


def frange(a, b, step):
    n = int((b - a) / step) + 1
    return [a + i * step for i in range(n)]


# bottom row: pin ties and the Rf strings, with Cf in the side columns

def inputs():
    ptap(-60, 60, 1.0)
    hold_pins = []
    for s, inp, fb, mid, mid_y in ((-1, "inp", "fbp", "midp", 14.0), (1, "inn", "fbn", "midn", 14.6)):
        tie_mos = Mos("nmosHV", 12, 0.45, 4, s * 50, 5.0, s > 0)
        cf = Cap(25.8, s * CAPS, 5.0, db.DTrans.R90 if s < 0 else db.DTrans.M90 * db.DTrans.R90)
        rf = [Res("rppd", 2, 7.435, s * x - 1.0, 5.0) for x in (4.5, -1.5)]
        mark("rf", inp[-1], *rf)
        mark("cf", inp[-1], cf)
        net(inp, 2.2, tie_mos.d_bot + [cf.bottom, Pin(rf[0].ends[0].x - 0.6, rf[0].ends[0].y)], reach=[s * 2.0])
        fb_end = Pin(rf[1].ends[0].x + 0.6, rf[1].ends[0].y)

        # the feedback ends cross at the centre, fbp above fbn, and then run at one height beside the pins
        if s < 0:
            net(fb, 4.0, [fb_end], reach=[-3.2])
            trunk(fb, -3.2, 3.4, 4.0)
            net(fb, 3.4, [cf.top], reach=[-3.2, s * EDGE])
        else:
            net(fb, 3.4, [cf.top, fb_end], reach=[s * EDGE])
        net(mid, mid_y, [rf[0].ends[1], rf[1].ends[1]])
        net("avss", 1.0, tie_mos.s_bot)
        hold_pins.append(tie_mos.g)
        trunk(inp, s * 2.0, 0.0, 2.2, bottom="Metal3")
        label(inp, "Metal3", s * 2.0, 0.2)
    net("hold", 4.0, hold_pins, "Metal4")
    for x in (-7.5, 7.5):
        dummy = Res("rppd", 2, 7.435, x - 1.0, 5.0)
        net("avss", 1.0, [Pin(dummy.ends[0].x - 0.6, dummy.ends[0].y), Pin(dummy.ends[1].x + 0.6, dummy.ends[1].y)])
    return 16.0


# input buffer

# unit kinds of the buffer arrays: emitters, collector track, base track (None for a diode), emitter resistor (l, b)
UNITS = {
    "q1": (1, 0, 1, None),
    "q3": (4, 0, None, (3.455, 8)),
    "q4": (1, 1, 0, (12.84, 10)),
    "q5": (1, 2, 0, (12.84, 10)),
}
WIDTH = {"q1": 7.3, "q3": 12.85, "q4": 8.2, "q5": 8.2}

# pin rows, slot by slot from the axis outwards and the same on both sides, so that each row is
# symmetric and the two rows cross-couple; a dummy unit ends every row
PIN_ROWS = ["nppnnp", "pnnppn"]


def head(y0, kinds):
    tops = [max(b.center().y for b in boxes(pcell("rppd", w="0.5u", l="%gu" % UNITS[k][3][0], b=UNITS[k][3][1]), "Metal1"))
            for k in kinds if UNITS[k][3]]
    return y0 + 2.2 + max(tops + [-0.2]) + 0.8


def array(y0, s, kinds, x_in, emitter_net, link=None):
    resistors, xs, x = [], [], x_in
    for kind in kinds:
        nx, c_track, b_track, res = UNITS[kind]
        xs.append(x)
        resistors.append(Res("rppd", 0.5, res[0], s * (x + (3.0 if nx > 1 else 0.0)), y0 + 2.2, b=res[1], flip=s < 0) if res else None)
        x += WIDTH[kind]
    # the npn13G2 keep 0.9 um of TRANS clear of unrelated poly (npnG2.d1), so they sit above the resistor heads
    link = max([r.ends[1].y + 0.8 for r in resistors if r] + [y0 + 2.8, link or y0])
    yn = link + 4.0
    pins, emitters, grounds = [[], [], []], [], []
    for i, (kind, x, r) in enumerate(zip(kinds, xs, resistors)):
        nx, c_track, b_track, res = UNITS[kind]
        q = Npn(nx, s * (x + 3.35), yn, s < 0, diode=b_track is None)
        mark("mirrors_" + emitter_net[-1], kind, q)
        pins[c_track].append(q.c)
        if b_track is not None:
            pins[b_track].append(q.b_up)
        if r:
            net("%s%d_%d_%d" % (emitter_net, round(y0 * 10), round(x_in), i), link, [q.e, r.ends[1]])
            grounds.append(r.ends[0])
        else:
            emitters.append(q.e)
    return dict(tracks=[yn + 4.4, yn + 5.0, yn + 5.6], pins=pins, emitters=emitters, grounds=grounds,
                link=link, rail=y0 + 0.6, top=yn + 6.2)


# each band holds an inner and an outer row a side, with the trunks and bias columns between them; the inner
# rows hold as many q3 units as copies and every row is a palindrome or pairs with one, so q3, q4 and q5 of a
# side share one centroid, and the bands balance the q3 units against the copies in height
MIRROR_BANDS = [(["q3"] * 4, ["q3"] * 4),
                (["q4", "q3", "q5", "q5", "q3", "q4"], ["q4", "q5", "q4", "q5", "q4", "q5"]),
                (["q5", "q3", "q4", "q4", "q3", "q5"], ["q5", "q4", "q5", "q4", "q5", "q4"]),
                (["q3"] * 4, ["q3"] * 4),
                (["q5", "q3", "q4", "q4", "q3", "q5"], ["q4", "q3", "q3", "q5"]),
                (["q4", "q3", "q5", "q5", "q3", "q4"], ["q3"] * 4)]
BESIDE_COPIES = ["q5", "q3", "q3", "q4"]
TRUNK = {"inp": 60.4, "feed": 61.0, "sink": 61.6, "mir": 62.2, "cp": 62.8, "avss": 63.4}
trunks = {}


def inbuf(y0):
    # pin transistors q1 cross-coupled about the axis, the reference q0 on their centroid
    y = y0
    q0, r0 = {}, {}
    for row in range(2):
        rail_y = y + 0.6
        ptap(-58.0, 58.0, rail_y, stacks=row == 0)
        rail("avss", rail_y, -TRUNK["avss"] - 0.2, TRUNK["avss"] + 0.2, stacks=False)
        trunks.setdefault("avss", []).append(rail_y)
        yn = y + 6.8
        # the pins swap heights from row to row, so each sees the avss rail below it equally
        low = {"p": y + 2.8, "n": y + 2.2} if row == 0 else {"p": y + 2.2, "n": y + 2.8}
        high = {"p": yn + 4.4, "n": yn + 5.6} if row == 0 else {"p": yn + 5.6, "n": yn + 4.4}
        ref_y = yn + 5.0
        emitters, collectors, ref, grounds = {"p": [], "n": []}, {"p": [], "n": []}, [], []
        for s in (-1, 1):
            for k, n in enumerate(PIN_ROWS[row] + "d"):
                q = Npn(1, s * (11.35 + 7.3 * k), yn, s < 0, diode=n == "d")
                if n == "d":
                    grounds += [q.e, q.b_up]
                    continue
                mark("q1", n, q)
                emitters[n].append(q.e)
                collectors[n].append(q.c)
                ref.append(q.b_up)

        # q0a with r0b in row 0, r0a with q0b in row 1, diagonal about the centre
        side = -1 if row == 0 else 1
        name = "ab"[row]
        q0[name] = Npn(1, side * 3.75, yn, side < 0, diode=True)
        mark("q1", "q0", q0[name])
        ref.append(q0[name].c)
        r0["ba"[row]] = Res("rppd", 1, 3.875, -side * 3.25, y + (5.0 if row == 0 else 4.0), b=1, flip=side > 0)
        for n in "pn":
            pin = "inp" if n == "p" else "inn"
            net(pin, low[n], emitters[n], reach=[(-1 if n == "p" else 1) * TRUNK["inp"]])
            trunks.setdefault(pin, []).append(low[n])
            reach = [(-1 if n == "p" else 1) * x for x in ([TRUNK["cp"], 101.0] if row == 1 else [TRUNK["cp"]])]
            net("c" + n, high[n], collectors[n], reach=reach)
            trunks.setdefault("c" + n, []).append(high[n])
        net("avss", rail_y, grounds)
        net("ref", ref_y, ref, reach=[0.0])
        trunks.setdefault("ref", []).append(ref_y)
        if row == 0:
            vcm_y = yn + 4.4
        y = yn + 6.2
    inner = {n: min(r0[n].ends, key=lambda p: abs(abs(p.x) - 3.75)) for n in "ab"}
    outer = [p for n in "ab" for p in r0[n].ends if p is not inner[n]]
    for n in "ab":
        net("deg" + n, inner[n].y, [q0[n].e, inner[n]])
    net("vcm", vcm_y, outer, "Metal4")
    for s, n in ((-1, "p"), (1, "n")):
        c1 = Cap(18, s * 104.0, 20.0, db.DTrans.R90 if s < 0 else db.DTrans.M90 * db.DTrans.R90)
        net("c" + n, trunks["c" + n][-1], [c1.top])
        net("avss", 1.0, [c1.bottom], reach=[s * 60.0])
    trunks["inp"].append(2.2)
    trunks["inn"].append(2.2)

    # mirror arrays: q3 diodes, q4 and q5 copies, each unit with its emitter resistor
    for band, (inner, outer) in enumerate(MIRROR_BANDS):
        ptap(-122.0, 122.0, y + 0.6, stacks=False)
        trunks["avss"].append(y + 0.6)
        grounds = []
        for s, n in ((-1, "p"), (1, "n")):
            link = head(y, inner + outer)
            rows = [array(y, s, inner, 1.5, "e3" + n, link), array(y, s, outer, OUTER, "e3" + n, link)]
            r = rows[0]

            # q2 ends the first band, beside the trunks that it joins
            if band == 0:
                yq = r["link"] + 4.0
                q2 = Npn(1, s * 56.25, yq, s < 0)
                pin = "inp" if s < 0 else "inn"
                net(pin, yq + 2.4, [q2.c], reach=[s * TRUNK["inp"]])
                trunks[pin].append(yq + 2.4)
                net("c" + n, yq - 2.0, [q2.b_up], reach=[s * TRUNK["cp"]])
                trunks["c" + n].append(yq - 2.0)
                net("mir" + n, yq + 3.0, [q2.e], reach=[s * TRUNK["mir"]])
                trunks["mir" + n] = [yq + 3.0]
            for k, name in enumerate(("mir", "sink", "feed")):
                pins = [p for row in rows for p in row["pins"][k]]
                if pins:
                    net(name + n, r["tracks"][k], pins, reach=[s * TRUNK[name]])
                    trunks.setdefault(name + n, []).append(r["tracks"][k])
            grounds += [p for row in rows for p in row["grounds"]]
        net("avss", y + 0.6, grounds)
        y = r["top"]

    # copy cascodes, switches and the load of a, an; then the pmos row
    c1 = y + 1.2
    y2 = y + 4.2
    ptap(-122.0, 122.0, y + 0.6)
    for s, n in ((-1, "p"), (1, "n")):
        r = array(y, s, BESIDE_COPIES, OUTER, "e3" + n)
        for track, name, pins in zip(r["tracks"], ("mir", "sink", "feed"), r["pins"]):
            net(name + n, track, pins, reach=[s * TRUNK[name]])
            trunks[name + n].append(track)
        net("avss", y + 0.6, r["grounds"])
    c2 = y2 + 10.6
    y3 = c2 + 5.0
    yn = y3 + 15.5
    ntap(-58.0, 58.0, yn)
    well(-59.6, y3 - 1.5, 59.6, yn + 1.2)
    thick(-23.0, y2 - 0.6, 23.0, y2 + 9.3)
    m0 = Mos("pmosHV", 16, 1, 2, -1.53, y3)
    supply, avdd, vbp, hold, avss = [], m0.s_top, [m0.g], [], []
    across = {"a": [], "an": []}
    pin_currents = {"p": [], "n": []}
    for s, n, a, cross in ((-1, "p", "a", "an"), (1, "n", "an", "a")):
        flip = s < 0
        m4 = Mos("nmosHV", 16, 0.5, 2, s * 10.0, y2, flip)
        m5 = Mos("nmosHV", 16, 0.5, 2, s * 13.5, y2, flip)
        mc = Mos("nmosHV", 2, 0.5, 1, s * 17.0, y2, flip)
        md = Mos("nmosHV", 2, 0.5, 1, s * 20.0, y2, flip)
        rload = Res("rppd", 0.5, 9.06, s * 25.0 - (12.74 if s < 0 else 0.0), y2 + 9.6, b=19, flip=db.DTrans.M0)

        # the m1 units of both pins share gate and source, so each half of the row is one 16-finger device
        # whose drains alternate in pairs; the right half is the complement, so each pin owns one end of each half
        x = s * 4.3
        m1 = Mos("pmosHV", 208, 1, 16, x, y3, flip)
        for drain, owner in zip(m1.drains, "pnnppnnp" if s < 0 else "nppnnppn"):
            mark("m1", owner, drain)
        for pin, owner in zip(m1.d_bot, "pnnppnnp" if s < 0 else "nppnnppn"):
            pin_currents[owner].append(pin)
        x += s * (span(1, 16) + 0.3)

        msw = Mos("pmosHV", 20, 0.5, 2, x, y3, flip)
        x += s * (span(0.5, 2) + 0.3)

        # m6 and m7 share gate and source too: one 8-finger device, drains ABBA, between two dummies
        dummies = [Mos("pmosHV", 4, 2, 1, x, y3, flip)]
        x += s * (span(2, 1) + 0.3)
        copy = Mos("pmosHV", 32, 2, 8, x, y3, flip)
        x += s * (span(2, 8) + 0.3)
        dummies.append(Mos("pmosHV", 4, 2, 1, x, y3, flip))
        mark("m6_m7_" + n, "m6", copy.drains[0], copy.drains[3])
        mark("m6_m7_" + n, "m7", copy.drains[1], copy.drains[2])
        for dummy in dummies:
            avdd += dummy.s_top + dummy.d_top + [dummy.g]
        supply += msw.d_bot
        avdd += msw.s_top
        hold.append(msw.g)
        cp = "c" + n
        net("sink" + n, c1 + 0.6, m4.s_bot, reach=[s * TRUNK["sink"]])
        net("feed" + n, c1 + 1.2, m5.s_bot, reach=[s * TRUNK["feed"]])
        net(cp, c1 + 1.8, mc.d_bot, reach=[s * TRUNK["cp"]])
        trunks["sink" + n].append(c1 + 0.6)
        trunks["feed" + n].append(c1 + 1.2)
        trunks[cp].append(c1 + 1.8)
        avss += mc.s_bot + md.s_bot
        across[a] += m4.d_top + [rload.ends[0 if s < 0 else 1]]
        across[cross] += [copy.d_bot[1], copy.d_bot[2]]
        net("diode" + n, c2 + 0.6, m5.d_top + md.d_top + [copy.d_bot[0], copy.d_bot[3], copy.g])
        supply += copy.s_bot
        pin_currents[n] += [m4.g, m5.g]
        vbp.append(m1.g)
        avdd += m1.s_top
        hold += [mc.g, md.g]
        net("vba", c2 + 1.8, [rload.ends[1 if s < 0 else 0]], "Metal4", reach=[-59.5])
    for n, level in (("p", c2 + 3.0), ("n", c2 + 4.2)):
        net("c" + n, level, pin_currents[n], reach=[TRUNK["cp"] * (-1 if n == "p" else 1)])
        trunks["c" + n].append(level)
    net("ref", c2 + 3.6, m0.d_bot, reach=[0.0])
    trunks["ref"].append(c2 + 3.6)
    net("a", c2, across["a"], reach=[-2.6])
    net("an", c2 + 1.2, across["an"], reach=[2.6])
    net("g0supply", c2 + 2.4, supply, "Metal4")
    net("avss", y + 0.6, avss)
    net("hold", c2 + 0.6, hold, "Metal4")
    net("vbp", yn + 1.5, vbp, "Metal4")
    net("avdd", yn, avdd)
    trunks["avss"].append(y + 0.6)
    top_y = yn + 3.0
    trunk("a", -2.6, c2, top_y + 3.4)
    trunk("an", 2.6, c2 + 1.2, top_y + 2.8)
    trunk("vba", -59.5, c2 + 1.8, top_y + 4.6, bottom="Metal4")
    return top_y


def risers():
    for name, ys in trunks.items():
        side = -1 if name.endswith("p") else 1
        x = 0.0 if name == "ref" else side * TRUNK[{"inn": "inp", "cn": "cp"}.get(name, name if name in TRUNK else name[:-1])]
        if name == "avss":
            riser(name, -TRUNK["avss"], ys)
            riser(name, TRUNK["avss"], ys)
        else:
            riser(name, x, ys)


# first stage and common-mode feedback

def gain1(y0):
    ptap(-50, 50, y0 + 1.0)
    y1 = y0 + 7.5
    c1 = y1 + 4.6
    ptap(-37, 37, y1 + 11.0)
    y2 = y1 + 13.0
    c2 = y2 + 9.7
    y3 = y2 + 16.2
    yn = y3 + 12.5
    ntap(-23.5, 23.5, yn)
    well(-24.5, y3 - 1.5, 24.5, yn + 1.2)
    qba = Npn(1, -26.5, y1, diode=True)
    qwa = Npn(1, 26.5, y1, diode=True)
    qwb = Npn(1, 34.0, y1, diode=True)
    thick(-29.8, y2 - 0.6, 29.8, y2 + 9.3)
    net("a", y0 + 3.4, [qwa.b, qwb.e], reach=[-1.0])
    net("an", y0 + 2.8, [qwa.e, qwb.b], reach=[1.0])
    mt = Mos("nmosHV", 16, 1, 2, -1.46, y2)
    mct = Mos("nmosHV", 8, 1, 1, -4.5, y2, True)
    msw = Mos("pmosHV", 160, 1, 16, -11.12, y3)
    mba = Mos("pmosHV", 2, 1, 1, -22.0, y3, True)
    rs = [Res("rppd", 0.5, 19.305, -66.0, y2, b=23), Res("rppd", 0.5, 19.305, 49.86, y2, b=23)]
    rbt = Res("rppd", 0.5, 18.545, -48.62, y2, b=9)
    rbb = Res("rppd", 0.5, 21.06, -41.0, y2, b=5)
    rref = Res("rppd", 0.5, 19.335, 40.5, y2, b=11)
    net("vba", y0 + 4.6, [qba.b], reach=[-31.0, -59.5])
    net("vba", c2 + 4.2, mba.d_bot, reach=[-31.0])
    trunk("vba", -31.0, y0 + 4.6, c2 + 4.2)
    net("g1tail", c1 + 0.6, mt.d_bot)
    net("g1dropba", c1 + 3.0, [qba.e, rbt.ends[1], rbb.ends[1]])
    net("vcm", c1 + 3.6, [rbt.ends[0]], "Metal4")
    net("vrb", c1 + 3.6, [rref.ends[1]], reach=[39.0])
    trunk("vrb", 39.0, c1 + 3.6, y3 + 15.0 + 3.0)
    supply = msw.d_bot
    net("vbn", c2, [mt.g, mct.g], "Metal4")
    net("vbp", yn + 1.5, [msw.g, mba.g], "Metal4")
    net("avdd", yn, msw.s_top + mba.s_top)
    avss_low, avss_high = [], [rbb.ends[0]] + mt.s_bot + mct.s_bot
    sense = [rs[0].ends[1], rs[1].ends[0]]
    tail = mt.d_bot
    cmo, other, cmtail = [], [], [mct.d_top[0]]
    for s, n in ((-1, "p"), (1, "n")):
        flip = s < 0
        q9 = Npn(1, s * 4.0, y1, flip)
        q11 = Npn(1, s * 11.5, y1, flip)
        dummy = Npn(1, s * 19.0, y1, flip, diode=True)
        mark("q9_q10", "q9" if s < 0 else "q10", q9)
        mark("q11_q12", "q11" if s < 0 else "q12", q11)
        cs = Cap(8, s * 37.5 - (8.0 if s < 0 else 0.5), y1 + 5.0, db.DTrans.M0)
        rd = Res("rppd", 1, 3.5, s * 9.0 - 0.5, y2)
        mbl = Mos("nmosHV", 2, 1, 1, s * 12.0, y2, flip)
        mcbb = Mos("nmosHV", 4, 0.5, 1, s * 15.0, y2, flip)
        msb = Mos("nmosHV", 2, 0.5, 1, s * 18.0, y2, flip)
        mbl1 = Mos("nmosHV", 2, 1.7, 1, s * 21.0, y2, flip)
        mcb1 = Mos("nmosHV", 2, 0.5, 1, s * 25.0, y2, flip)
        msc = Mos("nmosHV", 2, 0.5, 1, s * 28.0, y2, flip)
        mwk = Mos("pmosHV", 6, 0.5, 1, s * 31.5, y2, flip)
        m9 = Mos("pmosHV", 8, 1, 1, s * 14.0, y3, flip)
        m11 = Mos("pmosHV", 4, 1, 1, s * 18.0, y3, flip)
        current[0] = None
        place(pcell("ntap1", w="1u", l="6u"), s * 34.7 - 0.5, y2)
        well(s * 30.7, y2 - 0.7, s * 36.2, y2 + 7.4)
        tap = Pin(s * 34.7, y2 + 3.0)
        b, a, deg, bleed, bleed1 = ("b", "a", "g1degsense", "g1bleedb", "g1bleedcmo") if s < 0 else ("bn", "an", "g1degref", "g1bleedbn", "g1bleedother")
        mine = cmo if s < 0 else other
        net(a, y0 + (3.4 if s < 0 else 2.8), [q9.b], reach=[s * 1.0])
        avss_low += [dummy.b, dummy.e]
        if s < 0:
            sense.append(q11.b_up)
        else:
            net("g1refbase", c1 + 3.0, [q11.b_up, rref.ends[0]])
        net(b, c1, [q9.c, rs[0 if s < 0 else 1].ends[0 if s < 0 else 1], cs.top], reach=[s * 10.3])
        tail.append(q9.e)
        net("g1other" if s < 0 else "g1cmo", c1 + 1.2, [q11.c], reach=[-3.0 if s < 0 else 4.5])
        net(deg, c1 + 1.8, [q11.e, rd.ends[0]])
        sense += [cs.bottom, mwk.g]
        avss_high += mbl.s_bot + msb.s_bot + mbl1.s_bot + msc.s_bot + mwk.d_bot
        net(b, c2 + 1.8, mcbb.d_top + msb.d_top + m9.d_bot, reach=[s * 10.3, s * 17.2])
        trunk(b, s * 10.3, c1, c2 + 1.8)
        trunk(b, s * 17.2, c2 + 1.8, y3 + 15.0, upper="Metal3")
        net(bleed, c2, mbl.d_top + mcbb.s_top)
        net(bleed1, c2 + 0.6, mbl1.d_top + mcb1.s_top)
        cmtail.append(rd.ends[1])
        mine += mcb1.d_top + msc.d_top + mwk.s_top + [tap]
        cmo.append(m9.g)
        mine += [m11.g] + m11.d_bot
        supply += m9.s_bot + m11.s_bot
        net("vbn", c2, [mbl.g, mbl1.g], "Metal4")
        net("vcn", c2 + 0.6, [mcbb.g, mcb1.g], "Metal4")
        net("hold", c2 + 1.2, [msb.g, msc.g], "Metal4")
    trunk("g1other", -3.0, c1 + 1.2, c2 + 3.0)
    trunk("g1cmo", 4.5, c1 + 1.2, c2 + 2.4)
    net("g1cmo", c2 + 2.4, cmo, reach=[4.5])
    net("g1other", c2 + 3.0, other, reach=[-3.0])
    net("g1tail", c1 + 0.6, tail)
    net("g1sense", c1 + 2.4, sense)
    net("g1cmtail", c2 + 1.2, cmtail)
    net("g1supply", c2 + 3.6, supply)
    net("avss", y0 + 1.0, avss_low)
    net("avss", y1 + 11.0, avss_high)
    return y3 + 15.0


# class-ab stage

def gain2(y0):
    ptap(-50, 50, y0 + 1.0)
    y1 = y0 + 9.5
    ch1 = y1 + 9.2
    ptap(-50, 50, ch1)
    y2 = y1 + 14.5
    yn = y2 + 14.5
    ntap(-21.5, 21.5, yn)
    well(-22.5, y2 - 1.5, 22.5, yn + 1.2)
    qra = Npn(1, -4.0, y1, diode=True)
    qrb = Npn(1, 4.0, y1, diode=True)
    mstop = Mos("nmosHV", 2, 0.5, 1, 49.0, y1 - 4.0)
    mr = Mos("pmosHV", 24, 1, 2, -1.55, y2)
    rra = Res("rppd", 0.5, 11.395, -27.0, y2, b=5)
    rrb = Res("rppd", 0.5, 11.395, -32.5, y2, b=5)
    ct = Cap(18, 26.0, y2 + 2.0)
    top_pins = [qra.c, mstop.d_top[0], mr.d_bot[0], rra.ends[0], ct.top]
    hold_pins = [mstop.g]
    vbp_pins = [mr.g]
    vrb_pins = [rra.ends[1], rrb.ends[1]]
    vrb_low = []
    avss_low = [qrb.e, mstop.s_bot[0]]
    avss_high = [ct.bottom]
    avdd_pins = mr.s_top
    vcp_pins = []
    for s, n in ((-1, "p"), (1, "n")):
        flip = s < 0
        q13 = Npn(1, s * 12.0, y1, flip)
        q14 = Npn(1, s * 19.5, y1, flip)
        q15 = Npn(2, s * 27.0, y1, flip)
        mqc = Mos("nmosHV", 40, 0.45, 4, s * 34.0, y1 - 5.0, flip)
        msy = Mos("nmosHV", 2, 0.5, 1, s * 40.0, y1 - 4.0, flip)
        msi = Mos("nmosHV", 2, 0.5, 1, s * 43.0, y1 - 4.0, flip)
        msc = Mos("nmosHV", 2, 0.5, 1, s * 46.0, y1 - 4.0, flip)
        mc = Mos("pmosHV", 24, 0.5, 2, s * 6.0, y2, flip)
        ms = Mos("pmosHV", 72, 1, 6, s * 10.5, y2, flip)
        b, yy, cp, xx, ip, src = ("b" if s < 0 else "bn"), "y" + n, "g2c" + n, "g2x" + n, "i" + n, "g2src" + n
        net(b, y0 + 2.4, [q14.b], reach=[s * 17.2])
        vrb_low.append(q13.b)
        net(yy, ch1 - 2.2, [q13.c, q15.b_up, msy.d_top[0], mc.d_bot[0]], reach=[s * 21.0])
        net(cp, ch1 - 1.6, [q14.c] + mqc.s_top + msc.d_top)
        net(xx, ch1 - 1.0, [q13.e, q14.e, q15.c])
        net(ip, ch1 + 1.0, mqc.d_top + msi.d_top, reach=[s * 22.2])
        net(src, ch1 + 1.6, mc.s_bot + ms.d_bot)
        avss_low += [q15.e] + msy.s_bot + msi.s_bot + msc.s_bot
        top_pins.append(mqc.g)
        hold_pins += [msy.g, msi.g, msc.g]
        vbp_pins.append(ms.g)
        vcp_pins.append(mc.g)
        avdd_pins += ms.s_top
        trunk(yy, s * 21.0, ch1 - 2.2, yn + 3.0, upper="Metal3")
        trunk(ip, s * 22.2, ch1 + 1.0, yn + 3.0, upper="Metal3")
        trunk(b, s * 17.2, y0 - 1.0, y0 + 2.4, bottom="Metal3")
    net("g2top", ch1 + 2.2, top_pins)
    net("g2mid", ch1 + 2.8, [qra.e, qrb.c, rrb.ends[0]])
    net("vrb", ch1 + 3.4, vrb_pins, reach=[-8.4])
    net("vrb", y0 + 3.0, vrb_low, reach=[-39.0, 39.0])
    trunk("vrb", -8.4, y0 + 3.0, ch1 + 3.4)
    net("avss", y0 + 1.0, avss_low)
    net("avss", ch1, avss_high)
    net("hold", ch1 - 2.2, hold_pins, "Metal4")
    net("vbp", yn + 1.5, vbp_pins, "Metal4")
    net("vcp", yn + 2.1, vcp_pins, "Metal4")
    net("avdd", yn, avdd_pins)
    return yn + 3.0


# output stage and clamp

def outstage(y0):
    ptap(-50, 50, y0 + 1.0)
    y1 = y0 + 4.5
    ch1 = y1 + 11.5
    y2 = ch1 + 8.4
    yn = y2 + 14.5
    ntap(-47.5, 47.5, yn)
    well(-48.5, y2 - 1.5, 48.5, yn + 1.2)
    cln = Mos("nmosHV", 4, 0.45, 2, -0.9, y1)

    # both offset sources as one 12-finger device on the axis, drains pnnppn
    offset = Mos("pmosHV", 144, 1, 12, -span(1, 12) / 2, y2)
    sources = {"p": [], "n": []}
    for drain, pin, owner in zip(offset.drains, offset.d_bot, "pnnppn"):
        mark("offset", "mo" + owner, drain)
        sources[owner].append(pin)
    rail_pins, hold_pins, avdd_pins = [], [], offset.s_top
    vcp_pins, vbp_pins, vcn_pins, avss_pins = [], [offset.g], [], []
    outs = {"outp": cln.d_bot, "outn": cln.s_bot}
    for s, n, out, cross in ((-1, "p", "outp", "outn"), (1, "n", "outn", "outp")):
        flip = s < 0
        q = Npn(2, s * 8.0, y1 + 5.0, flip)
        mc = Mos("nmosHV", 40, 0.5, 4, s * 15.0, y1, flip)
        mse = Mos("nmosHV", 1, 0.5, 1, s * 24.0, y1, flip)
        x = s * 12.0
        m_in_c = Mos("pmosHV", 40, 0.45, 4, x, y2, flip)
        x += s * (span(0.45, 4) + 0.3)
        dummies = [Mos("pmosHV", 10, 0.45, 1, x, y2, flip)]
        x += s * (span(0.45, 1) + 0.3)
        # m19 and m20 share gate and source, so one eight-finger device carries both, drains ABBA
        mirror = Mos("pmosHV", 80, 0.45, 8, x, y2, flip)
        x += s * (span(0.45, 8) + 0.3)
        dummies.append(Mos("pmosHV", 10, 0.45, 1, x, y2, flip))
        x += s * (span(0.45, 1) + 0.3)
        m_out_c = Mos("pmosHV", 40, 0.45, 4, x, y2, flip)
        x += s * (span(0.45, 4) + 0.3)
        pair = "m19_m20" if s < 0 else "m22_m23"
        mark(pair, pair[:3], mirror.drains[0], mirror.drains[3])
        mark(pair, pair[4:], mirror.drains[1], mirror.drains[2])
        moc = Mos("pmosHV", 24, 0.5, 2, x, y2, flip)
        x += s * (span(0.5, 2) + 0.3)
        msw = Mos("pmosHV", 60, 0.5, 6, x, y2, flip)
        x += s * (span(0.5, 6) + 0.3)

        # the clamp pmos ends the n side and a dummy of its size the p side
        end = Mos("pmosHV", 8, 0.45, 2, x, y2, flip)
        if s < 0:
            avdd_pins += end.s_top + end.d_top + [end.g]
        else:
            clp = end
            outs["outp"] += clp.d_bot
            outs["outn"] += clp.s_bot
        rail_pins += msw.d_bot
        hold_pins.append(msw.g)
        avdd_pins += msw.s_top
        y, i, e, d_in, d_out, so = "y" + n, "i" + n, "os_e" + n, "os_din" + n, "os_dout" + n, "os_so" + n
        net(y, y0 + 2.4, [q.b], reach=[s * 21.0])
        avss_pins += [q.e] + mse.s_bot
        net(e, ch1, [q.c] + mc.s_top + mse.d_top)
        outs[out] += mc.d_top + moc.d_bot
        outs[cross] += m_out_c.d_bot
        net(i, ch1 + 4.2, [mirror.g] + m_in_c.d_bot, reach=[s * 22.2])
        rail_pins += mirror.s_bot
        net(d_in, ch1 + 4.8, [mirror.d_bot[0], mirror.d_bot[3]] + m_in_c.s_bot)
        net(d_out, ch1 + 5.4, [mirror.d_bot[1], mirror.d_bot[2]] + m_out_c.s_bot)
        net(so, ch1 + (6.0 if s < 0 else 6.6), sources[n] + moc.s_bot)
        vcn_pins.append(mc.g)
        hold_pins.append(mse.g)
        vcp_pins += [m_in_c.g, m_out_c.g, moc.g]
        for dummy in dummies:
            avdd_pins += dummy.s_top + dummy.d_top + [dummy.g]
        trunk(i, s * 22.2, y0 - 1.0, ch1 + 4.2, bottom="Metal3")
        trunk(y, s * 21.0, y0 - 1.0, y0 + 2.4, bottom="Metal3")
        trunk(out, s * 49.5, ch1 + (1.2 if s < 0 else 2.4), yn + 3.0, upper="Metal3")

    # both outputs cross the whole core, so each runs between two avss shields
    net("outp", ch1 + 1.2, outs["outp"], reach=[-49.5])
    net("outn", ch1 + 2.4, outs["outn"], reach=[49.5])
    for y in (ch1 + 0.6, ch1 + 1.8, ch1 + 3.0):
        net("avss", y, [], reach=[-122.1, 122.1])
    for x in (-XSS, XSS):
        riser("avss", x, [ch1 + 0.6, ch1 + 1.8, ch1 + 3.0])
        via(x, ch1 + 1.8, "Metal2", "TopMetal2")
    net("os_rail", ch1 + 3.6, rail_pins)
    net("avss", y0 + 1.0, avss_pins)
    net("clamp", ch1, [cln.g], "Metal4")
    net("vcn", ch1 + 0.6, vcn_pins, "Metal4")
    net("hold", ch1 + 3.0, hold_pins, "Metal4")
    net("vbp", yn + 1.5, vbp_pins, "Metal4")
    net("vcp", yn + 2.1, vcp_pins, "Metal4")
    net("clampb", yn + 2.7, [clp.g], "Metal4")
    net("avdd", yn, avdd_pins)
    return yn + 3.0


# miller capacitors and nulling resistors, one column each side

def comp(y0, y_b, y_out):
    for s, a, b, same, cross in ((-1, "a", "b", "outp", "outn"), (1, "an", "bn", "outn", "outp")):
        turn = db.DTrans.R90 if s < 0 else db.DTrans.M90 * db.DTrans.R90
        outer = Cap(15, s * 80.0, y0 + 5.0, turn)
        inner = Cap(40, s * 80.0, y0 + 30.0, turn)
        r_outer = Res("rsil", 0.5, 20, s * 98.0 - 0.25, y0 + 5.0)
        r_inner = Res("rsil", 0.5, 20, s * 104.0 - 0.25, y0 + 5.0)
        n = "p" if s < 0 else "n"
        mark("miller_outer", n, outer)
        mark("miller_inner", n, inner)
        net(a, y0 + (3.4 if s < 0 else 2.8), [outer.top], reach=[s * 3.4])
        net("map" if s < 0 else "man", y0 + 4.0, [outer.bottom, r_outer.ends[0]])
        net(cross, y0 + 26.0, [r_outer.ends[1]], reach=[s * 121.5])
        net("mb" + n, y0 + 28.6, [inner.bottom, r_inner.ends[1]])
        net(same, y0 + 4.0, [r_inner.ends[0]], reach=[s * 122.1])
        net(b, y_b + 2.4, [inner.top], reach=[s * 17.2])
        out_y = {"outp": y_out + 17.2, "outn": y_out + 18.4}
        trunk(cross, s * 121.5, y0 + 26.0, out_y[cross])
        trunk(same, s * 122.1, y0 + 4.0, out_y[same])
    net("outp", y_out + 17.2, [], reach=[-122.1, 122.1])
    net("outn", y_out + 18.4, [], reach=[-122.1, 122.1])


y_gain1 = inbuf(inputs())
y_gain2 = gain1(y_gain1)
y_out = gain2(y_gain2)
y_band = outstage(y_out)
comp(y_gain1, y_gain2, y_out)
risers()
y_top = y_band + 6.0

# ports: inputs at the bottom, outputs and feedback ends at the top, bias and control lines on the left
for s, out, fb, fb_y in ((-1, "outp", "fbp", 3.4), (1, "outn", "fbn", 3.4)):
    trunk(out, s * 49.5, y_band - 1.0, y_top, bottom="Metal3", upper="Metal3")
    label(out, "Metal3", s * 49.5, y_top - 0.3)
    trunk(fb, s * EDGE, fb_y, y_top, upper="Metal3")
    label(fb, "Metal3", s * EDGE, y_top - 0.3)
for i, name in enumerate(list(BIAS) + ["holdb"]):
    y = y_band + 0.6 + 0.6 * i
    net(name, y, [], "Metal4", reach=[-EDGE - 1.5])
    label(name, "Metal4", -EDGE - 1.3, y)
for name, ys in bias_rows.items():
    column(name, ys)

# supply straps
for x, name in ((-XSS, "avss"), (XSS, "avss"), (-XDD, "avdd"), (XDD, "avdd")):
    current[0] = name
    rect("TopMetal2", x - TM2_a / 2 - 0.25, 0.0, x + TM2_a / 2 + 0.25, y_top)
label("avss", "TopMetal2", -XSS, y_top - 1.0)
label("avdd", "TopMetal2", XDD, y_top - 1.0)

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
CHECKS = [("q1", "p", "n", 1.0), ("q1", "p", "q0", 1.0), ("q1", "n", "q0", 1.0), ("m1", "p", "n", 1.0)]
CHECKS += [("mirrors_" + n, "q3", copy, 2.0) for n in "pn" for copy in ("q4", "q5")]
CHECKS += [("m6_m7_" + n, "m6", "m7", 1.0) for n in "pn"]
CHECKS += [("q9_q10", "q9", "q10", None), ("q11_q12", "q11", "q12", None)]
CHECKS += [("m19_m20", "m19", "m20", 1.0), ("m22_m23", "m22", "m23", 1.0), ("offset", "mop", "mon", 1.0)]
CHECKS += [("rf", "p", "n", 3.0), ("cf", "p", "n", None), ("miller_outer", "p", "n", None), ("miller_inner", "p", "n", None)]
rows = centroid.measure(placed, CHECKS)
print("\n".join(centroid.report(rows)))
for group, pair, value, limit in centroid.over(rows):
    print("%s %s: %.2f um, above %g um" % (group, pair, value, limit))
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/skarn_core.gds")
