import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import hbt_vce  # noqa: E402

LISTING = os.path.join(ROOT, "tests", "cases", "listing_three_hbts.txt")


def test_every_hbt_with_its_collector_and_emitter():
    with open(LISTING) as handle:
        devices = hbt_vce.hbts(handle.read())
    assert devices == [
        ("q.x1.xq1.qnpn13g2", "x1.x", "x1.e"),
        ("q.x1.xq2.qnpn13g2", "c", "x1.x"),
        ("q.x2.xq.qnpn13g2", "d", "0"),
    ]


def test_script_takes_collector_less_emitter_and_ground_as_zero():
    script = hbt_vce.control_script([("q.a", "c", "e"), ("q.b", "d", "0")], "vce_max_v")
    assert "vecmax(v(c) - v(e))" in script
    assert "vecmax(v(d) - 0)" in script
    assert "echo hbt_count = 2" in script
    assert script.rstrip().endswith(".end")


def test_missing_listing_fails(tmp_path):
    assert hbt_vce.main(["hbt_vce.py", str(tmp_path / "none.txt"), str(tmp_path / "out.cir")]) == 1


def test_listing_without_hbt_fails(tmp_path):
    listing = tmp_path / "empty.txt"
    listing.write_text("   194 : vcc vcc 0 2.5\n")
    assert hbt_vce.main(["hbt_vce.py", str(listing), str(tmp_path / "out.cir")]) == 1
    assert not (tmp_path / "out.cir").exists()


def test_listing_cut_short_fails(tmp_path):
    with open(LISTING) as handle:
        lines = handle.read().splitlines()
    # drop the last HBT's instance line but keep its model, as a cut listing would
    listing = tmp_path / "cut.txt"
    listing.write_text("\n".join(line for line in lines if "q.x2.xq.qnpn13g2" not in line) + "\n")
    assert hbt_vce.main(["hbt_vce.py", str(listing), str(tmp_path / "out.cir")]) == 1
