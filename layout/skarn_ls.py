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
Cnt_a = 0.16
Cnt_d = 0.07
NW_e1 = 0.62
NW_d = 0.31
TGO_b = 0.27
TM1_a = 1.64

TRACK = 0.3
RAIL = 0.8
PITCH = 0.6

# heights: logic row, vss strap, nmos row tops, channel tracks, pmos row bottoms, avdd strap
Y_DVDD = 0.5
Y_LOGIC = 2.6
Y_VSS = 4.6
Y_NMOS = 9.2
TRACKS = {name: 10.8 + PITCH * i for i, name in enumerate(["input", "drive", "out", "latch", "set_cross", "reset_cross"])}
Y_PMOS = 15.2
Y_AVDD = 19.5

# latch and driver columns from the axis outwards, and the capacitors beyond them
COLUMNS = [3.0, 5.71, 8.27]
RISER = 2.4
JOG = 1.44
CAP = 3.7
CAP_X = 14.0
CAP_Y = 10.6
CAP_TIE = 12.3
CAP_SUPPLY = 19.0
EDGE = 19.6
WELL = 11.3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("skarn_ls")
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
L = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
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


def place(cell, x, y, flip=db.DTrans.R0):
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


def tie(pin, y, layer="Metal2", landing=True):
    via(pin.x, pin.y, pin.layer, "Metal3")
    low, high = min(pin.y, y) - 0.1, max(pin.y, y) + 0.1
    if high - low < 0.8:
        low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
    rect("Metal3", pin.x - Mn_a / 2, low, pin.x + Mn_a / 2, high)
    if landing:
        via(pin.x, y, "Metal3", layer)


def track(y, x1, x2, layer="Metal2", width=TRACK):
    rect(layer, min(x1, x2) - 0.3, y - width / 2, max(x1, x2) + 0.3, y + width / 2)


def net(name, y, pins, reach=()):
    current[0] = name
    landed = []
    for pin in pins:
        # an nmos and a pmos pin nearly above each other share one landing, since two overlapping
        # Via2 squares merge into one of the wrong size (V2.a)
        near = any(abs(pin.x - x) < 0.4 for x in landed)
        tie(pin, y, landing=not near)
        if not near:
            landed.append(pin.x)
    xs = [p.x for p in pins] + list(reach)
    track(y, min(xs), max(xs))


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
    def __init__(self, kind, w, l, ng, x, y, flip=db.DTrans.R0):
        cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        self.trans = trans = place(cell, x, y, flip)
        strips = boxes(cell, "Metal1")
        fingers = boxes(cell, "GatPoly")
        wf = w / ng
        # a contact needs 0.3 um of poly (Cnt.a plus Cnt.d each side), wider than a short gate
        head = max(l, Cnt_a + 2 * Cnt_d) / 2
        for f in fingers:
            c = f.center().x
            self.draw("GatPoly", f.left, wf, f.right, wf + 1.0)
            self.draw("GatPoly", c - head, wf + 0.64, c + head, wf + 1.0)
            self.draw("Cont", c - 0.08, wf + 0.72, c + 0.08, wf + 0.88)
        self.draw("GatPoly", fingers[0].center().x - head, wf + 0.64, fingers[-1].center().x + head, wf + 1.0)
        gx = strips[-1].center().x + 0.75
        self.draw("Metal1", fingers[0].center().x - head - 0.05, wf + 0.62, gx + 0.2, wf + 0.98)
        self.g = self.pin(gx, wf + 0.8)
        centers = [s.center().x for s in strips]
        self.source_strips = centers[0::2]
        self.drain_strips = centers[1::2]
        self.s_mid = [self.pin(c, wf / 2) for c in centers[0::2]]
        self.d_mid = [self.pin(c, wf / 2) for c in centers[1::2]]
        self.d_gate = [self.pin(c, max(wf - 0.2, wf / 2)) for c in centers[1::2]]
        self.s_gate = [self.pin(c, max(wf - 0.2, wf / 2)) for c in centers[0::2]]
        self.center = trans * boxes(cell, "Activ")[0].center()

    def draw(self, layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(self.trans * db.DBox(x1, y1, x2, y2))

    def pin(self, x, y):
        p = self.trans * db.DPoint(x, y)
        return Pin(p.x, p.y)

    # Metal1 from the far end of each listed strip to a tap strap
    def strap(self, name, strips, y):
        current[0] = name
        for c in strips:
            end = self.trans * db.DPoint(c, 0.0)
            rect("Metal1", end.x - 0.08, end.y, end.x + 0.08, y)


# the left half is the right half mirrored about the axis; the pmos are turned over as well, so
# that their gates face the tracks
def mirror(s):
    return db.DTrans.R0 if s > 0 else db.DTrans.M90


def mirror_up(s):
    return db.DTrans.M0 if s > 0 else db.DTrans.R180


def nmos(w, l, x, s=1):
    return Mos("nmosHV", w, l, 1, s * x, Y_NMOS - w, mirror(s))


def pmos(w, l, ng, x, s=1):
    return Mos("pmosHV", w, l, ng, s * x, Y_PMOS + w / ng, mirror_up(s))


# taps and supply rails

def rail(name, y, x1, x2):
    current[0] = name
    rect("Metal2", x1, y - RAIL / 2, x2, y + RAIL / 2)
    label(name, "Metal2", x1 + 0.4, y)


def stacks(name, x1, x2, y):
    current[0] = name
    x = x1 + 0.8
    while x < x2 - 0.6:
        place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=2), x, y)
        x += 2.0


def ptap(x1, x2, y):
    current[0] = "vss"
    place(pcell("ptap1", w="%gu" % (x2 - x1), l="1u"), x1, y - 0.5)
    stacks("vss", x1, x2, y)


def ntap(name, x1, x2, y):
    current[0] = name
    place(pcell("ntap1", w="%gu" % (x2 - x1), l="1u"), x1, y - 0.5)
    stacks(name, x1, x2, y)


# logic inverter on dvdd, on the axis below the vss strap

def logic():
    xmpi = Mos("pmos", 1.0, 0.3, 1, -1.48, Y_LOGIC - 1.0)
    xmni = Mos("nmos", 0.5, 0.13, 1, 1.31, Y_LOGIC - 0.5, db.DTrans.M90)
    current[0] = None
    rect("NWell", -2.2, Y_DVDD - 0.8, 0.0, Y_LOGIC + NW_d)
    ntap("dvdd", -1.9, -0.4, Y_DVDD)
    rail("dvdd", Y_DVDD, -EDGE, -0.4)
    xmpi.strap("dvdd", xmpi.source_strips, Y_DVDD)

    # drains joined between the devices and taken down to the inb line below the nmos
    current[0] = "inb"
    rect("Metal1", xmpi.d_mid[0].x, Y_LOGIC - 0.4, xmni.d_mid[0].x, Y_LOGIC - 0.1)
    rect("Metal1", -0.08, Y_LOGIC - 0.4, 0.08, 1.2)
    via(0.0, 1.3, "Metal1", "Metal2")
    track(1.3, 0.0, RISER)
    trunk("inb", RISER, 1.3, TRACKS["input"])

    # the two gate pads meet on the axis
    current[0] = "in"
    via(xmpi.g.x - 0.35, xmpi.g.y, "Metal1", "Metal2")
    track(xmpi.g.y, xmpi.g.x - 0.35, -EDGE + 0.3)
    label("in", "Metal2", -EDGE + 0.4, xmpi.g.y)
    trunk("in", -RISER, xmpi.g.y, TRACKS["input"])
    return xmni


# latch, keeper and drivers

def latch(xmni):
    ptap(-EDGE, EDGE, Y_VSS)
    tie(xmni.s_mid[0], Y_VSS)
    rail("vss", Y_VSS, -EDGE, EDGE)
    current[0] = None
    rect("ThickGateOx", -WELL, Y_VSS + 0.5 + TGO_b + 0.13, WELL, Y_AVDD + 0.5 + NW_e1 + 0.1)

    # the keeper sits on the axis, its gate on the set side and its drain on the reset side
    keeper = Mos("nmosHV", 0.3, 1.0, 1, 0.84, Y_NMOS - 0.3, db.DTrans.M90)
    keeper.strap("vss", keeper.drain_strips, Y_VSS)
    # its 0.3 um strip with one via pad is under the Metal1 area (M1.d)
    current[0] = "nreset"
    pad = keeper.s_gate[0]
    rect("Metal1", pad.x - 0.145, pad.y - 0.16, pad.x + 0.145, pad.y + 0.16)
    pins = {"nset": [keeper.g], "nreset": keeper.s_gate}

    sides = {}
    for s, node, other, gate, drive, out in ((-1, "nset", "nreset", "in", "ndriveb", "outb"),
                                            (1, "nreset", "nset", "inb", "ndrive", "out")):
        pull_down = nmos(3.0, 0.45, COLUMNS[0], s)
        pull_up = pmos(1.0 if s < 0 else 0.5, 0.6, 1, COLUMNS[0], s)
        first_n = nmos(0.5, 0.45, COLUMNS[1], s)
        first_p = pmos(1.0, 0.4, 1, COLUMNS[1], s)
        out_n = nmos(3.0, 0.45, COLUMNS[2], s)
        out_p = pmos(6.0, 0.4, 2, COLUMNS[2], s)
        mark("latch_nmos", node, pull_down)
        mark("latch_pmos", node, pull_up)
        for device in (pull_down, first_n, out_n):
            device.strap("vss", device.source_strips, Y_VSS)
        for device in (pull_up, first_p, out_p):
            device.strap("avdd", device.source_strips, Y_AVDD)
        pins.setdefault(node, []).extend(pull_down.d_gate + pull_up.d_gate + [first_n.g, first_p.g])
        pins.setdefault(other + "_cross", []).append(pull_up.g)
        net(gate, TRACKS["input"], [pull_down.g], reach=[s * RISER])
        net(drive, TRACKS["drive"], first_n.d_gate + first_p.d_gate + [out_n.g, out_p.g])
        net(out, TRACKS["out"], out_n.d_gate + out_p.d_gate, reach=[s * EDGE - s * 0.3])
        label(out, "Metal2", s * (EDGE - 0.4), TRACKS["out"])
        sides[s] = capacitor(s, node)
        pins[node].append(sides[s])

    # each latch node on its own half, crossing to the other half's pmos gate one track up
    net("nset", TRACKS["latch"], pins["nset"])
    net("nreset", TRACKS["latch"], pins["nreset"])
    trunk("nset", -JOG, TRACKS["latch"], TRACKS["set_cross"])
    net("nset", TRACKS["set_cross"], pins["nset_cross"], reach=[-JOG])
    trunk("nreset", JOG, TRACKS["latch"], TRACKS["reset_cross"])
    net("nreset", TRACKS["reset_cross"], pins["nreset_cross"], reach=[JOG])

    current[0] = None
    rect("NWell", -WELL, Y_PMOS - 1.3, WELL, Y_AVDD + 0.5 + NW_e1 + 0.08)
    ntap("avdd", -WELL + NW_e1 + 0.08, WELL - NW_e1 - 0.08, Y_AVDD)
    rail("avdd", Y_AVDD, -EDGE, EDGE)


# power-up capacitors: the top plate on the latch node, the bottom plate on avdd (set) or vss (reset)

def capacitor(s, node):
    current[0] = None
    cell = pcell("cmim", w="%gu" % CAP, l="%gu" % CAP)
    trans = place(cell, s * CAP_X, CAP_Y, mirror(s))
    mid = CAP / 2
    top.shapes(L["TopMetal1"]).insert(trans * db.DBox(CAP_TIE - CAP_X - 0.9, mid - TM1_a / 2 - 0.03, 0.5, mid + TM1_a / 2 + 0.03))
    top.shapes(L["Metal5"]).insert(trans * db.DBox(CAP + 0.5, mid - 0.6, CAP_SUPPLY - CAP_X + 0.6, mid + 0.6))
    mark("capacitors", node, trans * cell.dbbox().center())
    current[0] = "avdd" if s < 0 else "vss"
    tie(Pin(s * CAP_SUPPLY, CAP_Y + mid, "Metal5"), Y_AVDD if s < 0 else Y_VSS)
    return Pin(s * CAP_TIE, CAP_Y + mid, "TopMetal1")


latch(logic())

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

# the two halves are mirror images, so their centroids are the mirrored distance apart
CHECKS = [("latch_nmos", "nset", "nreset", None), ("latch_pmos", "nset", "nreset", None),
          ("capacitors", "nset", "nreset", None)]
rows = centroid.measure(placed, CHECKS)
print("\n".join(centroid.report(rows)))
box = top.dbbox()
print("skarn_ls: %.2f um x %.2f um, %.1f um2" % (box.width(), box.height(), box.width() * box.height()))
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/skarn_ls.gds")
