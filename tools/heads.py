#!/usr/bin/env python3
"""Reruns a copy of a sparam run folder with the terminations' contact heads scaled."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TERMINATIONS = [ROOT / "cells" / "termination.sp", ROOT / "cells" / "back_termination.sp"]
FIGURES = ["s21_ripple_db", "s11_max_db", "s22_max_db", "s21_flat_db", "s21_1g_db"]

# "xr1 a m1 gnd rppd w=16.5u l=0.52u b=0" in a cell, "X105 oend n gnd rppd l=0.52u w=16.5u"
# in Magic's extraction
RPPD = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\b(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


class HeadsError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[unmp]?)", text.strip().lower())
    if not match:
        raise HeadsError(f"can't read the number {text!r}")
    if match.group(2) == "meg":
        return float(match.group(1)) * 1e6
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    return {key.lower(): value for key, value in PARAMETER.findall(text)}


def geometry(text):
    """(w, l) in nm, so that 16.5u and 16.50u compare equal."""
    values = parameters(text)
    if "w" not in values or "l" not in values:
        raise HeadsError(f"an rppd without w and l: {text.strip()!r}")
    return round(number(values["w"]) * 1e9), round(number(values["l"]) * 1e9)


def termination_geometry(path):
    """Geometry of every rppd on the path between a cell's first two ports; the vterm
    decoupling's damping resistor hangs off that path and is left out."""
    ports = None
    resistors = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = words[2:4]
        match = RPPD.match(line)
        if match and ports:
            resistors.append((match.group(2), match.group(3), geometry(match.group(4))))
    if not ports or not resistors:
        raise HeadsError(f"{path}: no subcircuit with rppd resistors")

    found = []
    node = ports[0]
    while node != ports[1]:
        step = [r for r in resistors if node in r[:2] and r not in found]
        if len(step) != 1:
            raise HeadsError(f"{path}: no single rppd path from {ports[0]} to {ports[1]}")
        found.append(step[0])
        node = step[0][1] if step[0][0] == node else step[0][0]
    return [r[2] for r in found]


def kit_rzspec(run_sp):
    """The kit's head resistance (ohm m) from the rppd subcircuit of the run's own models."""
    for line in run_sp.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].endswith("cornerRES.lib"):
            models = Path(words[1]).parent / "resistors_mod.lib"
            break
    else:
        raise HeadsError(f"{run_sp}: no cornerRES.lib among the models")
    match = re.search(r"\.subckt\s+rppd\b(.*?)\.ends", models.read_text(), re.S | re.I)
    value = match and re.search(r"\brzspec\s*=\s*(\S+)", match.group(1))
    if not value:
        raise HeadsError(f"{models}: no rzspec in the rppd subcircuit")
    return number(value.group(1))


def scale_heads(netlist, expected, rzspec):
    """Gives each termination resistor of the extraction its own rzspec; fails unless
    exactly the cells' resistors are found."""
    lines = netlist.read_text().splitlines()
    wanted = sorted(expected)
    matched = []
    for index, line in enumerate(lines):
        match = RPPD.match(line)
        if match and geometry(match.group(4)) in wanted:
            if "rzspec" in parameters(match.group(4)):
                raise HeadsError(f"{netlist}: heads already scaled in {match.group(1)}")
            lines[index] = f"{line} rzspec={rzspec:.6g}"
            matched.append(geometry(match.group(4)))
    if sorted(matched) != wanted:
        raise HeadsError(f"{netlist}: found termination resistors {sorted(matched)}, "
                         f"expected {wanted} (w, l in nm)")
    netlist.write_text("\n".join(lines) + "\n")
    return len(matched)


def figures(log):
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.I):
            raise HeadsError(f"{log}: {line.strip()}")
    found = {}
    for name in FIGURES:
        match = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise HeadsError(f"{log}: {name} not printed")
        value = float(match[-1])
        if abs(value) >= 999:
            raise HeadsError(f"{log}: {name} = {value}, its measure did not run")
        found[name] = value
    return found


def run(folder, factor, out):
    corners = sorted(p for p in (folder / "spec" / "sparam").glob("*") if (p / "run.sp").is_file())
    if not corners:
        raise HeadsError(f"{folder}: no sparam runs under spec/sparam")
    init = folder / "spice" / ".spiceinit"
    if not init.is_file():
        raise HeadsError(f"{init}: missing")
    expected = [g for path in TERMINATIONS for g in termination_geometry(path)]

    if out.exists():
        shutil.rmtree(out)
    shutil.copytree(folder, out, symlinks=True)

    results = {}
    for corner in corners:
        work = out / corner.relative_to(folder)
        rzspec = kit_rzspec(work / "run.sp") * factor
        count = scale_heads(work / "cells.spice", expected, rzspec)
        shutil.copy(init, work / ".spiceinit")
        for stale in ("run.log", "sparam_out.txt", "pulda.s2p"):
            (work / stale).unlink(missing_ok=True)

        # ngspice reads .spiceinit from its working folder
        environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(work))
        with open(work / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment)
        if done.returncode != 0:
            raise HeadsError(f"{work}: ngspice exited with {done.returncode}")
        results[corner.name] = figures(work / "run.log")
        print(f"{corner.name}: heads at {factor:g} times {rzspec / factor:.3g} ohm m "
              f"on {count} resistors")
        for name, value in results[corner.name].items():
            print(f"{name} = {value:.4f}")
    return results


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of signoff sim ... sparam --out")
    parser.add_argument("factor", type=float, help="head resistance against the kit's")
    parser.add_argument("--out", type=Path, help="copy to run in (default FOLDER-heads-FACTOR)")
    args = parser.parse_args(argv[1:])
    folder = args.folder.resolve()
    out = (args.out or folder.with_name(f"{folder.name}-heads-{args.factor:g}")).resolve()
    if out == folder:
        print("heads: the copy can't be the run folder itself", file=sys.stderr)
        return 1
    try:
        run(folder, args.factor, out)
    except (HeadsError, OSError) as error:
        print(f"heads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
