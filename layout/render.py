#!/usr/bin/env python3
"""Draws doc/core_layout.png from build/layout/core.gds, the whole core as drawn: the four gain
cells on their 75 um pitch with the terminations at the row's ends, the input termination's
capacitors below the band kept for the input line's inductors, bias and power-down beside the
row, and the rails and supply straps between them."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join("build", "layout", "core.gds")
    output = argv[2] if len(argv) > 2 else os.path.join("doc", "core_layout.png")
    if not os.path.exists(path):
        raise SystemExit(f"render.py: {path} is missing; run make gds first")
    layout = db.Layout()
    layout.read(path)
    tops = [cell for cell in layout.top_cells() if cell.name == "core"]
    if len(tops) != 1:
        raise SystemExit(f"render.py: {path} has no top cell named core")

    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(output, 1600, 560)
    box = tops[0].dbbox()
    print(f"{output}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
