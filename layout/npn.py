#!/usr/bin/env python3
"""Writes the kit's npn13G2 PCell, flattened, as build/layout/npn/npn13G2_nxN.gds for each N given."""

import os
import sys

import klayout.db as db

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [TECH, os.path.join(TECH, "pycell4klayout-api", "source", "python")]

import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def write(nx, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if device is None:
        raise SystemExit(f"npn.py: the kit gave no npn13G2 PCell for Nx = {nx}")
    top = layout.create_cell(f"npn13G2_nx{nx}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(index)
    path = os.path.join(folder, f"npn13G2_nx{nx}.gds")
    layout.write(path)
    box = top.bbox()
    print(f"{path}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: npn.py NX [NX ...]")
    folder = os.path.join("build", "layout", "npn")
    os.makedirs(folder, exist_ok=True)
    for nx in argv[1:]:
        write(int(nx), folder)


if __name__ == "__main__":
    main(sys.argv)
