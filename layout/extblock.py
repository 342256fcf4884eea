#!/usr/bin/env python3
"""Marks the poly resistors of a GDS that Magic wrote, in place.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), so the
kit's checks find no resistor or the wrong one. Each resistor is a subcell that Magic named
after its device (rppd_*, rhigh_*); its body is the 128/0 shape. EXTBlock covers the body
and its heads, grown by 0.18 um, and an rhigh body gets nSD as well."""

import sys

import klayout.db as db

GROW_UM = 0.18


def mark(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(GROW_UM / layout.dbu))
    extblock = layout.layer(111, 0)
    nsd = layout.layer(7, 0)
    marked = {"rppd": 0, "rhigh": 0}
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in marked:
            continue
        body = db.Region(cell.shapes(layout.layer(128, 0)))
        if body.is_empty():
            raise SystemExit(f"extblock.py: {cell.name} in {path} has no body (128/0)")
        heads = db.Region(cell.shapes(layout.layer(5, 0))).interacting(body.sized(1))
        cell.shapes(extblock).insert((body + heads).merged().sized(grow))
        if kind == "rhigh":
            cell.shapes(nsd).insert((body + heads).merged().sized(grow))
        marked[kind] += 1
    if not any(marked.values()):
        raise SystemExit(f"extblock.py: {path} holds no rppd or rhigh")
    layout.write(path)
    print(f"{path}: marked {marked['rppd']} rppd and {marked['rhigh']} rhigh cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    mark(sys.argv[1])
