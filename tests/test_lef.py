import os
import subprocess
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# A 20 x 10 um block: a Metal2 strap with pin a at its left end, a Metal3 pad with pin b, and
# a Metal1 shape that belongs to no pin. Written as Magic writes ports: a pin shape on
# datatype 2 with its label on datatype 25.
DRAW = textwrap.dedent(
    """
    import sys
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("blk")
    box = lambda *c: db.DBox(*c).to_itype(layout.dbu)
    cell.shapes(layout.layer(8, 0)).insert(box(0, 0, 20, 10))
    cell.shapes(layout.layer(10, 0)).insert(box(0, 4, 12, 5))
    cell.shapes(layout.layer(10, 2)).insert(box(0, 4, 1, 5))
    cell.shapes(layout.layer(10, 25)).insert(db.Text("a", db.Trans(box(0, 4, 1, 5).center())))
    cell.shapes(layout.layer(30, 0)).insert(box(18, 8, 20, 10))
    cell.shapes(layout.layer(30, 2)).insert(box(18, 8, 20, 10))
    cell.shapes(layout.layer(30, 25)).insert(db.Text("b", db.Trans(box(18, 8, 20, 10).center())))
    layout.write(sys.argv[1])
    """
)


def write_lef(tmp_path, ports):
    gds = tmp_path / "blk.gds"
    subprocess.run([PYTHON, "-c", DRAW, str(gds)], check=True)
    schematic = tmp_path / "blk.sp"
    schematic.write_text(f"* block\n.subckt blk {ports}\n.ends blk\n")
    lef = tmp_path / "blk.lef"
    command = [PYTHON, os.path.join(ROOT, "layout", "lef.py"), str(gds), str(schematic), str(lef)]
    done = subprocess.run(command, capture_output=True, text=True)
    return done, lef


def test_pins_outline_and_obstructions(tmp_path):
    done, lef = write_lef(tmp_path, "a b")
    assert done.returncode == 0, done.stderr
    text = lef.read_text()
    assert "CLASS BLOCK ;" in text
    assert "SIZE 20.000 BY 10.000 ;" in text
    assert "PIN a" in text and "PIN b" in text

    # the pins themselves are no obstruction, the rest of their metal is
    obstructions = text[text.index("  OBS") :]
    assert "RECT 0.000 4.000 1.000 5.000" not in obstructions
    assert "RECT 1.000 4.000 12.000 5.000" in obstructions
    assert "LAYER Metal3" not in obstructions
    assert "RECT 0.000 0.000 20.000 10.000" in obstructions


def test_port_without_a_pin_fails(tmp_path):
    done, lef = write_lef(tmp_path, "a b c")
    assert done.returncode != 0
    assert "ports without a pin ['c']" in done.stderr
    assert not lef.exists()


def test_label_that_is_no_port_fails(tmp_path):
    done, lef = write_lef(tmp_path, "a")
    assert done.returncode != 0
    assert "labels that are no port ['b']" in done.stderr
