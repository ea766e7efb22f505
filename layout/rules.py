import argparse
import math
import os
import sys

import klayout.db as db

# layers of the kit's layer properties (name.drawing unless noted)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0

# figure, rule, layers, width above, run above, least space (um)
WIDE_RULES = [
    ("m1_wide", "M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("m1_wide10", "M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("mx_wide", "Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("mx_wide10", "Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("tm2_wide", "TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

PLACES_SHOWN = 5

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"unreadable GDS: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{len(tops)} top cells in {path}, name one")
        top = tops[0]

    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} is empty")
    return layout, top


def flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    # 128 vertices on the circle, so a grown tie falls short of the true reach by 0.03 % at most
    return db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 128)


def grown(region, radius):
    if radius <= 0:
        return region.dup()
    return region.minkowski_sum(circle(radius)).merged()


def farthest(targets, ties, dbu):
    if targets.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    box = targets.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height()) * 1.01) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (targets - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def latchup(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, "Activ")
    psd = flat(layout, top, "pSD")
    digisub = flat(layout, top, "DigiSub")

    # substrate is everything outside NWell, PWell block and the 1 nm rim of DigiSub
    not_substrate = flat(layout, top, "NWell") + flat(layout, top, "PWell.block")
    not_substrate += digisub - digisub.sized(-round(0.001 / dbu))
    not_substrate.merge()

    nplus = activ - (psd + flat(layout, top, "nSD.block")) - not_substrate
    ties = (activ & psd) - not_substrate

    reach = round(LATCHUP_REACH / dbu)
    if ties.is_empty():
        outside = nplus.dup()
    else:
        outside = nplus - grown(ties, reach)

    places = []
    for polygon in outside.each():
        box = polygon.bbox()
        places.append(f"LU.b N+ beyond {LATCHUP_REACH:g} um of a tie, box "
                      f"{box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f}")
    return farthest(nplus, ties, dbu), places


def coincident(edge, edges):
    return (db.Edges([edge]) & edges).length()


def wide_spacing(metal, dbu, width, run, space, excluded):
    half = round(width / 2 / dbu)
    run = round(run / dbu)
    wide = (metal - excluded).sized(-half).sized(half)
    if wide.is_empty():
        return []

    # check the metal's own space and keep the pairs with one side on a wide line, because a separation check
    # of the metal against its wide part shields two facing wide lines away
    wide_edges = wide.edges()
    pairs = metal.space_check(round(space / dbu), False, db.Region.Euclidian, None, run + 1, None)
    return [pair for pair in pairs.each()
            if max(coincident(pair.first, wide_edges), coincident(pair.second, wide_edges)) > run]


def measure(layout, top):
    dbu = layout.dbu
    far, places = latchup(layout, top)
    counts = {"lu_b": len(places)}

    for figure, rule, layers, width, run, space in WIDE_RULES:
        counts[figure] = 0
        for name in layers:
            metal = flat(layout, top, name)
            excluded = flat(layout, top, "IND") if name == "TopMetal2" else db.Region()
            for pair in wide_spacing(metal, dbu, width, run, space, excluded):
                counts[figure] += 1
                center = pair.bbox().center()
                places.append(f"{rule} {name} space {pair.distance() * dbu:.3f} um, wider than {width:g} um, "
                              f"at {center.x * dbu:.3f} {center.y * dbu:.3f}")
    return far, counts, places


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of an IHP SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--check", action="store_true", help="exit 1 on any violation")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
        far, counts, places = measure(layout, top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    total = sum(counts.values())
    print(f"lu_b_far_um = {far:.3f}")
    for name, count in counts.items():
        print(f"{name}_violations = {count}")
    print(f"rule_violations = {total}")
    for place in places[:PLACES_SHOWN]:
        print(place)
    if len(places) > PLACES_SHOWN:
        print(f"{len(places) - PLACES_SHOWN} more violations")

    if arguments.check and total:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
