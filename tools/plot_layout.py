#!/usr/bin/env python3
"""Draw a drawn cell's layout (default build/gds/vco.gds) to a PNG (default doc/img/vco_layout.png); run with KLayout's Python."""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype, name, fill colour, frame colour, dither pattern index)
LAYERS = [
    (64, 20, "nwell", 0xd8e8ff, 0x6080c0, 5),
    (65, 20, "diff", 0x7fc97f, 0x3a8a3a, 0),
    (65, 44, "tap", 0xb0e0a0, 0x3a8a3a, 0),
    (66, 20, "poly", 0xe41a1c, 0xa00000, 0),
    (67, 20, "li1", 0xc8a0e0, 0x8050a0, 0),
    (68, 20, "met1", 0x4a90e2, 0x1f4f90, 0),
    (69, 20, "met2", 0xf5a623, 0xa06000, 0),
    (70, 20, "met3", 0x2ca58d, 0x10604f, 0),
    (71, 20, "met4", 0xb05cc8, 0x6a2a80, 0),
    (89, 44, "capm", 0x404040, 0x000000, 2),
    # cuts last, over the metals
    (66, 44, "licon", 0x303030, 0x303030, 0),
    (67, 44, "mcon", 0x303030, 0x303030, 0),
    (68, 44, "via1", 0x202020, 0x202020, 0),
    (69, 44, "via2", 0x000000, 0x000000, 0),
    (70, 44, "via3", 0x000000, 0x000000, 0),
]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="?", default="build/gds/vco.gds")
    ap.add_argument("png", nargs="?", default="doc/img/vco_layout.png")
    ap.add_argument("--window", nargs=4, type=float, metavar=("X0", "Y0", "X1", "Y1"))
    ap.add_argument("--width", type=int, default=900)
    ap.add_argument("--text-size", default="1.2", help="port labels' height, um")
    a = ap.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", a.text_size)
    view.set_config("text-font", "1")
    try:
        view.load_layout(a.gds, True)
    except Exception as exc:  # a missing or unreadable GDS is a failure, not an empty picture
        sys.exit(f"plot_layout: cannot read {a.gds}: {exc}")
    view.max_hier()
    view.clear_layers()
    for ln, dt, name, fill, frame, dither in LAYERS:
        p = lay.LayerProperties()
        p.source = f"{ln}/{dt}@1"
        p.name = name
        p.fill_color = fill
        p.frame_color = frame
        p.dither_pattern = dither
        p.transparent = False
        view.insert_layer(view.end_layers(), p)
    # port labels (metal label purposes)
    for ln in (68, 69, 70, 71):
        p = lay.LayerProperties()
        p.source = f"{ln}/5@1"
        p.name = f"label{ln}"
        p.frame_color = 0x000000
        p.fill_color = 0x000000
        view.insert_layer(view.end_layers(), p)
    if a.window:
        bbox = db.DBox(*a.window)
    else:
        # room on the right for the port labels
        bbox = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
        bbox = db.DBox(bbox.left, bbox.bottom, bbox.right + 4.0 * float(a.text_size) / 1.2, bbox.top)
    height = max(int(a.width * bbox.height() / max(bbox.width(), 1e-9)), 100)
    view.resize(a.width, height)
    view.zoom_box(bbox)
    view.save_image(a.png, a.width, height)
    print(f"plot_layout: wrote {a.png} ({a.width} x {height} px)")


if __name__ == "__main__":
    main()
