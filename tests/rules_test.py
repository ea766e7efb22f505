import math
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
PICTURE = os.path.join(ROOT, "layout", "picture.py")
OUT = os.path.join(ROOT, "build", "tests", "rules")

# typed in from the kit's layer properties, apart from the script's own table
LAYERS = {
    "Activ": (1, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

FIGURES = ["lu_b_far_um", "lu_b_violations", "m1_wide_violations", "m1_wide10_violations",
           "mx_wide_violations", "mx_wide10_violations", "tm2_wide_violations", "rule_violations"]

passed = 0
failed = 0


def check(name, ok, detail):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {name}: {detail}")


def write(name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(OUT, name + ".gds")
    layout.write(path)
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def expect(name, shapes, wanted, tolerance=0.0):
    result, figures = run(write(name, shapes))
    if result.returncode != 0:
        check(name, False, f"exit {result.returncode}: {result.stderr.strip()}")
        return
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        check(name, False, f"missing {' '.join(missing)}")
        return
    wrong = [f"{figure} {figures[figure]} (expected {value})" for figure, value in wanted.items()
             if not math.isclose(figures[figure], value, abs_tol=tolerance + 1e-9)]
    check(name, not wrong, ", ".join(wrong))


def expect_failure(name, path, *options):
    result, figures = run(path, *options)
    check(name, result.returncode != 0 and not figures,
          f"exit {result.returncode} with {len(figures)} figures")


def tie(x, y):
    return [("Activ", (x, y, x + 2, y + 2)), ("pSD", (x - 0.2, y - 0.2, x + 2.2, y + 2.2))]


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def lines(layer, wide, narrow, gap, run, wide_first, wide_left):
    # a wide line and a neighbour of equal run, in either place and either writing order
    if wide_left:
        wide_box = (0, 0, wide, run)
        narrow_box = (wide + gap, 0, wide + gap + narrow, run)
    else:
        narrow_box = (0, 0, narrow, run)
        wide_box = (narrow + gap, 0, narrow + gap + wide, run)
    pair = [(layer, wide_box), (layer, narrow_box)]
    return pair if wide_first else pair[::-1]


def orders():
    for wide_first in (True, False):
        for wide_left in (True, False):
            yield f"{'wf' if wide_first else 'ws'}_{'left' if wide_left else 'right'}", wide_first, wide_left


def spacing_cases(prefix, layer, figure, wide, narrow, run, limit, below):
    for suffix, wide_first, wide_left in orders():
        expect(f"{prefix}_at_limit_{suffix}", lines(layer, wide, narrow, limit, run, wide_first, wide_left),
               {figure: 0, "rule_violations": 0})
        expect(f"{prefix}_below_{suffix}", lines(layer, wide, narrow, below, run, wide_first, wide_left),
               {figure: 1, "rule_violations": 1})


def main():
    os.makedirs(OUT, exist_ok=True)

    # latch-up reach, straight and diagonal
    expect("lu_inside", tie(0, 0) + nplus(20.5, 0, 21.5, 2), {"lu_b_far_um": 19.5, "lu_b_violations": 0}, 0.05)
    expect("lu_outside", tie(0, 0) + nplus(21.5, 0, 22.5, 2),
           {"lu_b_far_um": 20.5, "lu_b_violations": 1, "rule_violations": 1}, 0.05)
    expect("lu_diagonal_inside", tie(0, 0) + nplus(12.7, 16.6, 13.7, 17.6),
           {"lu_b_far_um": 19.5, "lu_b_violations": 0}, 0.05)
    expect("lu_diagonal_outside", tie(0, 0) + nplus(13.3, 17.4, 14.3, 18.4),
           {"lu_b_far_um": 20.5, "lu_b_violations": 1}, 0.05)
    expect("lu_long_area", tie(0, 0) + nplus(3, 0, 21.5, 2), {"lu_b_far_um": 19.5, "lu_b_violations": 0}, 0.05)
    expect("lu_long_area_beyond", tie(0, 0) + nplus(3, 0, 22.5, 2),
           {"lu_b_far_um": 20.5, "lu_b_violations": 1}, 0.05)

    # the worst of two areas, in both orders and on both sides
    near = nplus(-14, 0, -12, 2)
    far = nplus(20.5, 0, 21.5, 2)
    expect("lu_worst_far_first", far + tie(0, 0) + near, {"lu_b_far_um": 19.5}, 0.05)
    expect("lu_worst_far_last", near + tie(0, 0) + far, {"lu_b_far_um": 19.5}, 0.05)
    expect("lu_worst_far_left", nplus(-18.5, 0, -17.5, 2) + tie(0, 0) + nplus(12, 0, 14, 2),
           {"lu_b_far_um": 18.5}, 0.05)
    expect("lu_two_ties", tie(0, 0) + nplus(20.5, 0, 21.5, 2) + tie(30, 0), {"lu_b_far_um": 9.5}, 0.05)

    # wells: N+ in NWell is no concern, P+ in NWell is no tie
    expect("lu_nplus_in_well", tie(0, 0) + nplus(40, 0, 42, 2) + [("NWell", (38, -2, 44, 4))],
           {"lu_b_far_um": 0.0, "lu_b_violations": 0})
    expect("lu_pplus_in_well", tie(0, 0) + tie(25, 0) + [("NWell", (23, -2, 29, 4))] + nplus(31, 0, 32, 2),
           {"lu_b_far_um": 30.0, "lu_b_violations": 1}, 0.05)
    expect("lu_no_tie", nplus(0, 0, 2, 2) + [("Metal1", (0, 0, 1, 1))],
           {"lu_b_far_um": math.inf, "lu_b_violations": 1})

    # Metal1 beside a line wider than 0.3 um, run above 1 um
    spacing_cases("m1", "Metal1", "m1_wide_violations", 0.31, 0.2, 1.1, 0.22, 0.21)
    for suffix, wide_first, wide_left in orders():
        expect(f"m1_not_wide_{suffix}", lines("Metal1", 0.29, 0.2, 0.21, 1.1, wide_first, wide_left),
               {"m1_wide_violations": 0, "rule_violations": 0})
    expect("m1_exactly_0.3", lines("Metal1", 0.3, 0.2, 0.21, 1.1, True, True), {"m1_wide_violations": 0})
    expect("m1_run_1.0", lines("Metal1", 0.31, 0.2, 0.21, 1.0, True, True), {"m1_wide_violations": 0})
    expect("m1_short_overlap", [("Metal1", (0, 0, 0.31, 1.1)), ("Metal1", (0.52, 0.5, 0.72, 2.0))],
           {"m1_wide_violations": 0})
    expect("m1_narrow_pair_apart", lines("Metal1", 0.31, 0.2, 0.7, 1.1, True, True)
           + [("Metal1", (1.41, 0, 1.61, 1.1))], {"m1_wide_violations": 0})
    expect("m1_comb", [("Metal1", (0, 0, 3, 0.31))]
           + [("Metal1", (x, 0.31, x + 0.2, 1.81)) for x in (0, 0.41, 0.82, 1.23)], {"m1_wide_violations": 0})
    expect("m1_short_wide_part", [("Metal1", (0, 0, 0.31, 0.5)), ("Metal1", (0.11, 0, 0.31, 2.0)),
                                  ("Metal1", (0.52, 0, 0.72, 2.0))], {"m1_wide_violations": 0})
    expect("m1_long_wide_part", [("Metal1", (0, 0, 0.31, 1.1)), ("Metal1", (0.11, 0, 0.31, 2.0)),
                                 ("Metal1", (0.52, 0, 0.72, 2.0))], {"m1_wide_violations": 1})
    expect("m1_two_wide", lines("Metal1", 0.4, 0.4, 0.21, 1.1, True, True),
           {"m1_wide_violations": 1, "rule_violations": 1})
    spacing_cases("m1_10", "Metal1", "m1_wide10_violations", 10.1, 0.3, 10.1, 0.6, 0.59)

    # Metal2 to Metal5 beside a line wider than 0.39 um
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        spacing_cases(layer.lower(), layer, "mx_wide_violations", 0.4, 0.2, 1.1, 0.24, 0.23)
        expect(f"{layer.lower()}_not_wide", lines(layer, 0.38, 0.2, 0.23, 1.1, True, True),
               {"mx_wide_violations": 0})
        expect(f"{layer.lower()}_10_at_limit", lines(layer, 10.1, 0.3, 0.6, 10.1, True, True),
               {"mx_wide10_violations": 0, "rule_violations": 0})
        expect(f"{layer.lower()}_10_below", lines(layer, 10.1, 0.3, 0.59, 10.1, False, False),
               {"mx_wide10_violations": 1, "rule_violations": 1})
    spacing_cases("mx_10", "Metal3", "mx_wide10_violations", 10.1, 0.3, 10.1, 0.6, 0.59)
    expect("mx_10_run_10", lines("Metal2", 10.1, 0.3, 0.59, 10.0, True, True), {"mx_wide10_violations": 0})
    expect("mx_two_wide", lines("Metal2", 0.4, 0.4, 0.23, 1.1, False, True), {"mx_wide_violations": 1})
    expect("mx_other_layers", lines("Metal2", 0.4, 0.2, 0.23, 1.1, True, True)
           + [("Metal3", (0.4, 0, 0.6, 1.1))], {"mx_wide_violations": 1})

    # TopMetal2 beside a line wider than 5 um, run above 50 um
    spacing_cases("tm2", "TopMetal2", "tm2_wide_violations", 5.1, 3.0, 51, 5.0, 4.9)
    expect("tm2_not_wide", lines("TopMetal2", 5.0, 3.0, 4.9, 51, True, True), {"tm2_wide_violations": 0})
    expect("tm2_run_50", lines("TopMetal2", 5.1, 3.0, 4.9, 50, True, True), {"tm2_wide_violations": 0})
    expect("tm2_inductor", lines("TopMetal2", 5.1, 3.0, 4.9, 51, True, True) + [("IND", (-1, -1, 14, 52))],
           {"tm2_wide_violations": 0})
    expect("tm2_narrow_in_inductor", lines("TopMetal2", 5.1, 3.0, 4.9, 51, True, True)
           + [("IND", (9, -1, 14, 52))], {"tm2_wide_violations": 1})

    # every rule in one layout, and the total
    everything = (tie(0, 0) + nplus(21.5, 0, 22.5, 2)
                  + [(layer, (x + 100, y, x2 + 100, y2)) for layer, (x, y, x2, y2) in
                     lines("Metal1", 0.31, 0.2, 0.21, 1.1, True, True)
                     + lines("Metal2", 0.4, 0.2, 0.23, 1.1, True, True)
                     + lines("Metal5", 0.4, 0.2, 0.23, 1.1, False, True)]
                  + [(layer, (x, y + 100, x2, y2 + 100)) for layer, (x, y, x2, y2) in
                     lines("Metal1", 10.1, 0.3, 0.59, 10.1, True, True)
                     + lines("Metal4", 10.1, 0.3, 0.59, 10.1, True, False)
                     + lines("TopMetal2", 5.1, 3.0, 4.9, 51, True, True)])
    expect("all_rules", everything, {"lu_b_violations": 1, "m1_wide_violations": 1, "m1_wide10_violations": 1,
                                     "mx_wide_violations": 2, "mx_wide10_violations": 1,
                                     "tm2_wide_violations": 1, "rule_violations": 7})

    result, _ = run(os.path.join(OUT, "all_rules.gds"))
    check("places", "M1.e Metal1 space 0.210 um" in result.stdout and "LU.b N+ beyond 20 um" in result.stdout,
          result.stdout.strip().replace("\n", " | "))

    # gate mode
    result, _ = run(os.path.join(OUT, "all_rules.gds"), "--check")
    check("check_violations", result.returncode == 1, f"exit {result.returncode}")
    result, _ = run(os.path.join(OUT, "lu_inside.gds"), "--check")
    check("check_clean", result.returncode == 0, f"exit {result.returncode}")
    result, figures = run(os.path.join(OUT, "lu_inside.gds"), "top")
    check("named_top", result.returncode == 0 and "rule_violations" in figures, f"exit {result.returncode}")

    # inputs that must fail
    expect_failure("missing_gds", os.path.join(OUT, "missing.gds"))
    garbled = os.path.join(OUT, "garbled.gds")
    with open(garbled, "w") as stream:
        stream.write("this is no layout\n")
    expect_failure("garbled_gds", garbled)
    data = open(os.path.join(OUT, "all_rules.gds"), "rb").read()
    truncated = os.path.join(OUT, "truncated.gds")
    with open(truncated, "wb") as stream:
        stream.write(data[:len(data) // 2])
    expect_failure("truncated_gds", truncated)
    expect_failure("wrong_top", os.path.join(OUT, "lu_inside.gds"), "nocell")
    expect_failure("empty_layout", write("empty", []))

    # datasheet picture
    picture = os.path.join(OUT, "all_rules.png")
    if os.path.exists(picture):
        os.remove(picture)
    result = subprocess.run([sys.executable, PICTURE, os.path.join(OUT, "all_rules.gds"), picture],
                            capture_output=True, text=True)
    header = open(picture, "rb").read(24) if os.path.exists(picture) else b""
    width = int.from_bytes(header[16:20], "big") if header.startswith(b"\x89PNG") else 0
    size = os.path.getsize(picture) if header else 0
    check("picture", result.returncode == 0 and width == 800 and 0 < size < 300_000,
          f"exit {result.returncode}, width {width}, {size} bytes {result.stderr.strip()}")
    result = subprocess.run([sys.executable, PICTURE, os.path.join(OUT, "missing.gds"), picture],
                            capture_output=True, text=True)
    check("picture_missing_gds", result.returncode != 0, f"exit {result.returncode}")

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
