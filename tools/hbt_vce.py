#!/usr/bin/env python3
"""Writes an ngspice control script that prints the highest collector-emitter
voltage of every HBT in an expanded listing (`listing e > FILE`), and the worst."""

import re
import sys

# "  74 : q.x1.xq.qnpn13g2 c b e s t model ..." in ngspice's expanded listing
DEVICE = re.compile(r"^\s*\d+\s*:\s*(q\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
# each instance of the kit's HBT subcircuit carries its own "... .model NAME npn ..." line
MODEL = re.compile(r"^\s*\d+\s*:\s*\.model\s+\S+\s+npn\b", re.IGNORECASE)


def hbts(listing):
    """(name, collector, emitter) of every HBT; fails where the listing holds a different
    number of HBT models, as it would if ngspice had cut the listing short."""
    found = []
    models = 0
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if match:
            name, collector, _base, emitter = match.groups()
            found.append((name, collector, emitter))
        elif MODEL.match(line):
            models += 1
    if models != len(found):
        raise ValueError(f"{len(found)} HBT instances but {models} npn models in the listing")
    return found


def voltage(name):
    return "0" if name.lower() in ("0", "gnd") else f"v({name})"


def control_script(devices, figure):
    lines = ["* collector-emitter voltage of every HBT", ".control", f"let {figure} = -1e9"]
    for index, (name, collector, emitter) in enumerate(devices):
        vector = f"vce_{index}"
        lines.append(f"let {vector} = vecmax({voltage(collector)} - {voltage(emitter)})")
        lines.append(f"if {vector} > {figure}")
        lines.append(f"  let {figure} = {vector}")
        lines.append(f"  echo worst HBT so far: {name} at $&{vector} V")
        lines.append("end")
    lines.append(f"echo hbt_count = {len(devices)}")
    lines.append(f"echo {figure} = $&{figure}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: hbt_vce.py LISTING OUTPUT [FIGURE]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            devices = hbts(handle.read())
    except OSError as error:
        print(f"hbt_vce: cannot read {argv[1]}: {error.strerror}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"hbt_vce: {argv[1]}: {error}", file=sys.stderr)
        return 1
    if not devices:
        print(f"hbt_vce: no HBT in {argv[1]}", file=sys.stderr)
        return 1
    figure = argv[3] if len(argv) == 4 else "vce_max_v"
    with open(argv[2], "w") as handle:
        handle.write(control_script(devices, figure))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
