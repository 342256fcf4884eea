import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import heads  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "heads_core_excerpt.spice")
INPUT = [(4000, 500)]
BACK = [(24750, 520)] * 5


def excerpt(tmp_path, drop=None):
    path = tmp_path / "cells.spice"
    with open(CASE) as handle:
        lines = [line for line in handle if not (drop and line.startswith(drop + " "))]
    path.write_text("".join(lines))
    return path


def test_numbers_with_spice_suffixes():
    assert heads.number("24.75u") == pytest.approx(24.75e-6)
    assert heads.number("35e-6") == pytest.approx(35e-6)
    assert heads.number("1meg") == pytest.approx(1e6)
    with pytest.raises(heads.HeadsError):
        heads.number("4x")


def test_input_termination_leaves_out_the_damping_resistor():
    assert heads.termination_geometry(heads.TERMINATIONS[0]) == INPUT


def test_back_termination_takes_every_segment_in_its_chain():
    path = heads.TERMINATIONS[1]
    found = heads.termination_geometry(path)
    segments = [line for line in path.read_text().splitlines() if heads.RPPD.match(line)]
    assert len(found) == len(segments) > 1
    assert len(set(found)) == 1


def test_broken_chain_fails(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt t a b gnd\nxr1 a m gnd rppd w=4u l=0.5u b=0\n.ends t\n")
    with pytest.raises(heads.HeadsError, match="no single rppd path"):
        heads.termination_geometry(cell)


def test_only_the_terminations_get_their_own_heads(tmp_path):
    netlist = excerpt(tmp_path)
    assert heads.scale_heads(netlist, INPUT + BACK, 42e-6) == 6
    scaled = [line.split()[0] for line in netlist.read_text().splitlines() if "rzspec=4.2e-05" in line]
    assert scaled == ["X89", "X105", "X114", "X131", "X298", "X313"]


def test_missing_termination_resistor_fails(tmp_path):
    netlist = excerpt(tmp_path, drop="X313")
    with pytest.raises(heads.HeadsError, match="expected"):
        heads.scale_heads(netlist, INPUT + BACK, 42e-6)


def test_netlist_without_terminations_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X10 emitter xc1_es gnd rppd l=0.5u w=15u\n")
    with pytest.raises(heads.HeadsError):
        heads.scale_heads(netlist, INPUT + BACK, 42e-6)


def test_heads_scaled_twice_fails(tmp_path):
    netlist = excerpt(tmp_path)
    heads.scale_heads(netlist, INPUT + BACK, 42e-6)
    with pytest.raises(heads.HeadsError, match="already scaled"):
        heads.scale_heads(netlist, INPUT + BACK, 42e-6)


def test_kit_value_read_from_the_run_models(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "resistors_mod.lib").write_text(
        ".subckt rsil 1 2 bn\n.param rzspec=4.5e-6\n.ends rsil\n"
        ".subckt rppd 1 2 bn\n.param w=0.5e-6\n+rzspec=35e-6\n.ends rppd\n")
    run = tmp_path / "run.sp"
    run.write_text(f"* run\n.lib {models}/cornerRES.lib res_wcs\n")
    assert heads.kit_rzspec(run) == pytest.approx(35e-6)
    run.write_text("* run\n")
    with pytest.raises(heads.HeadsError, match="cornerRES"):
        heads.kit_rzspec(run)


def test_figures_need_every_measure(tmp_path):
    log = tmp_path / "run.log"
    good = "".join(f"{name} = 0.5\n" for name in heads.FIGURES)
    log.write_text(good)
    assert heads.figures(log)["s21_ripple_db"] == 0.5
    log.write_text(good.replace("s11_max_db = 0.5", "s11_max_db = 999"))
    with pytest.raises(heads.HeadsError, match="did not run"):
        heads.figures(log)
    log.write_text(good.replace("s11_max_db = 0.5\n", ""))
    with pytest.raises(heads.HeadsError, match="not printed"):
        heads.figures(log)
    log.write_text("Error: unknown subckt: rppd\n" + good)
    with pytest.raises(heads.HeadsError, match="unknown subckt"):
        heads.figures(log)


def test_missing_run_folder_fails(tmp_path):
    assert heads.main(["heads.py", str(tmp_path / "none"), "0.8"]) == 1
