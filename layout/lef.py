#!/usr/bin/env python3
"""Writes the LEF abstract of a drawn block from its GDS and its schematic's port list."""

import sys

import klayout.db as db

# tech LEF name and GDS layer number
METALS = [
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
DRAWING, PIN, TEXT = 0, 2, 25

# direction and use by port; the rest are signal inputs
OUTPUTS = {"ot1", "ot2", "ot3", "ot4"}
PASSIVE = {"iend", "oend"}
POWER = {"vcc", "vdd_core"}
GROUND = {"gnd"}


class LefError(Exception):
    pass


def subcircuit_ports(path, name):
    """Ports of `.subckt name` in a SPICE file, continuation lines included."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for more in lines[index + 1 :]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise LefError(f"{path}: no .subckt {name}")


def metal_region(layout, cell, number):
    region = db.Region()
    for datatype in (DRAWING, PIN):
        index = layout.find_layer(number, datatype)
        if index is not None:
            region.insert(db.RecursiveShapeIterator(layout, cell, index))
    return region.merged()


def check_layers(layout):
    # A metal shape on some other datatype would be left out of both pins and obstructions.
    numbers = {number for _, number in METALS}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in numbers and info.datatype not in (DRAWING, PIN, TEXT):
            raise LefError(f"metal on {info.layer}/{info.datatype}, which the abstract does not map")


def find_pins(layout, cell):
    """Pin rectangles by port name, (layer name, box) pairs: each label in the top cell and
    the one pin shape (datatype 2) under it."""
    pins = {}
    for name, number in METALS:
        text = layout.find_layer(number, TEXT)
        shape_layer = layout.find_layer(number, PIN)
        if text is None:
            continue
        shapes = list(cell.shapes(shape_layer).each()) if shape_layer is not None else []
        for label in cell.shapes(text).each():
            if not label.is_text():
                continue
            point = label.text.trans.disp
            under = [shape.bbox() for shape in shapes if shape.bbox().contains(point)]
            if len(under) != 1:
                raise LefError(f"label {label.text_string} on {name} sits on {len(under)} pin shapes, not one")
            pins.setdefault(label.text_string, []).append((name, under[0]))
    return pins


def um(value, layout):
    return f"{value * layout.dbu:.3f}"


def rect(box, layout):
    corners = (box.left, box.bottom, box.right, box.top)
    return "RECT " + " ".join(um(value, layout) for value in corners) + " ;"


def direction(port):
    if port in OUTPUTS:
        return "OUTPUT", "SIGNAL"
    if port in PASSIVE:
        return "INOUT", "SIGNAL"
    if port in POWER:
        return "INOUT", "POWER"
    if port in GROUND:
        return "INOUT", "GROUND"
    return "INPUT", "SIGNAL"


def write_lef(gds, schematic, path):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds}: {len(tops)} top cells, expected one")
    cell = tops[0]
    check_layers(layout)

    ports = subcircuit_ports(schematic, cell.name)
    pins = find_pins(layout, cell)
    missing = [port for port in ports if port not in pins]
    extra = sorted(set(pins) - set(ports))
    if missing or extra:
        raise LefError(f"{gds}: ports without a pin {missing}, labels that are no port {extra}")

    outline = cell.bbox()
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(-outline.left, layout)} {um(-outline.bottom, layout)} ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(outline.width(), layout)} BY {um(outline.height(), layout)} ;",
        "  SYMMETRY X Y ;",
    ]

    for port in ports:
        pin_direction, use = direction(port)
        lines += [f"  PIN {port}", f"    DIRECTION {pin_direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, box in pins[port]:
            lines += [f"      LAYER {layer} ;", f"        {rect(box, layout)}"]
        lines += ["    END", f"  END {port}"]

    # Obstructions are the metal itself less the pins, not the whole outline, so that the
    # empty parts of the floor plan stay open to the level above.
    lines.append("  OBS")
    for name, number in METALS:
        metal = metal_region(layout, cell, number)
        for port in ports:
            for layer, box in pins[port]:
                if layer == name:
                    metal -= db.Region(box)
        if metal.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        for piece in metal.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            if piece.is_box():
                lines.append(f"      {rect(piece.bbox(), layout)}")
            else:
                points = " ".join(f"{um(point.x, layout)} {um(point.y, layout)}" for point in piece.each_point_hull())
                lines.append(f"      POLYGON {points} ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return cell.name, len(ports)


def main(argv):
    if len(argv) != 4:
        print("usage: lef.py GDS SCHEMATIC LEF", file=sys.stderr)
        return 2
    try:
        name, count = write_lef(*argv[1:])
    except (LefError, OSError) as error:
        print(f"lef.py: {error}", file=sys.stderr)
        return 1
    print(f"{argv[3]}: {name}, {count} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
