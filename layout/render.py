#!/usr/bin/env python3
"""Draws doc/core_layout.png from the blocks' GDS in build/layout: the four gain cells on
their 75 um pitch, the terminations at the row's ends, and the bias and power-down blocks
below. The blocks are placed as the floor plan assumes; the wiring between them is not
drawn (its capacitance is estimated in cells/wire_loads.sp)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ("gain_cell", "termination", "bias", "power_down")
PITCH = 75.0


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.join("build", "layout")
    output = argv[2] if len(argv) > 2 else os.path.join("doc", "core_layout.png")
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for name in BLOCKS:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"render.py: {path} is missing; run make gds first")
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path)
        tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before and cell.name == name]
        if len(tops) != 1:
            raise SystemExit(f"render.py: {path} has no top cell named {name}")
        cells[name] = tops[0]

    core = layout.create_cell("core_floor_plan")
    um = lambda value: int(round(value / layout.dbu))
    cell_box = cells["gain_cell"].bbox()
    row_y = 0
    for index in range(4):
        x = um(40.0 + index * PITCH) - cell_box.left
        core.insert(db.CellInstArray(cells["gain_cell"].cell_index(), db.Trans(x, row_y - cell_box.bottom)))
    termination_box = cells["termination"].bbox()
    for x in (um(-5.0) - termination_box.width(), um(40.0 + 4 * PITCH + 5.0)):
        core.insert(db.CellInstArray(cells["termination"].cell_index(), db.Trans(x - termination_box.left, -termination_box.bottom)))
    bias_box = cells["bias"].bbox()
    core.insert(db.CellInstArray(cells["bias"].cell_index(), db.Trans(-bias_box.left, um(-20.0) - bias_box.top)))
    down_box = cells["power_down"].bbox()
    core.insert(db.CellInstArray(cells["power_down"].cell_index(),
                                 db.Trans(bias_box.width() + um(20.0) - down_box.left, um(-20.0) - down_box.top)))

    merged = os.path.join(folder, "core_floor_plan.gds")
    options = db.SaveLayoutOptions()
    options.select_cell(core.cell_index())
    layout.write(merged, options)

    view = lay.LayoutView()
    view.load_layout(merged, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(output, 1400, 900)
    print(f"{output}: {core.bbox().width() / 1000:.0f} x {core.bbox().height() / 1000:.0f} um")


if __name__ == "__main__":
    main(sys.argv)
