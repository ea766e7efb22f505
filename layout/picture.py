import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MAX_BYTES = 300_000


def main():
    parser = argparse.ArgumentParser(description="PNG of a layout in the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH)
    arguments = parser.parse_args()

    kit = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"picture: no layer properties at {properties}", file=sys.stderr)
        return 2
    if not os.path.isfile(arguments.gds):
        print(f"picture: no such file: {arguments.gds}", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    try:
        index = view.load_layout(arguments.gds, True)
    except RuntimeError as error:
        print(f"picture: unreadable layout: {error}", file=sys.stderr)
        return 2
    layout = view.cellview(index).layout()
    if layout.top_cell() is None or layout.top_cell().bbox().empty():
        print(f"picture: empty layout: {arguments.gds}", file=sys.stderr)
        return 2

    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(1, round(arguments.width * box.height() / max(box.width(), 1e-9)))
    height = min(height, 2 * arguments.width)
    view.save_image_with_options(arguments.png, arguments.width, height, 0, 2, 0, db.DBox(), False)

    size = os.path.getsize(arguments.png)
    if size > MAX_BYTES:
        print(f"picture: {arguments.png} is {size} bytes, above {MAX_BYTES}", file=sys.stderr)
        return 1
    print(f"{arguments.png}: {arguments.width} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
