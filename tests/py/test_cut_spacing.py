# The planted cut-spacing fault (tests/faults/cut_spacing.py) on a tiny GDS made here:
# it must leave two Via1 cuts exactly V1.b minus one grid step apart, and refuse bad input.

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "tests", "faults", "cut_spacing.py")
VIA1, METAL1, METAL2 = (19, 0), (8, 0), (10, 0)


def rules_nm():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "drc", "rule_decks", "sg13g2_tech_default.json")
    with open(path) as f:
        r = json.load(f)["drc_rules"]
    return {k: round(float(r[k]) * 1000) for k in ("V1_a", "V1_b", "V1_c1", "grid")}


def write_gds(path, with_via=True):
    """One Via1 cut (V1.a square) under Metal1 and Metal2, 1 nm units. The metal is the cut
    grown by twice the endcap enclosure V1.c1: a 0.39 um square, above the M1.d and M2.d min. area."""
    r = rules_nm()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cut_case")
    cut = db.Box(0, 0, r["V1_a"], r["V1_a"])
    metal = cut.enlarged(2 * r["V1_c1"], 2 * r["V1_c1"])
    top.shapes(layout.layer(*METAL1)).insert(metal)
    top.shapes(layout.layer(*METAL2)).insert(metal)
    if with_via:
        top.shapes(layout.layer(*VIA1)).insert(cut)
    layout.write(str(path))


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_two_cuts_one_grid_step_too_close(tmp_path):
    gds = tmp_path / "cut_case.gds"
    write_gds(gds)
    res = run(gds)
    assert res.returncode == 0, res.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    cuts = [p.bbox() for p in db.Region(top.begin_shapes_rec(layout.find_layer(*VIA1))).each()]
    assert len(cuts) == 2
    a, b = cuts
    # edge to edge, in database units (1 nm): one axis overlaps, the other holds the gap
    gap = max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)
    r = rules_nm()
    assert gap == r["V1_b"] - r["grid"]
    assert a.width() == b.width() and a.height() == b.height()
    # both cuts under Metal1 and Metal2
    for layer in (METAL1, METAL2):
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(*layer)))
        assert (db.Region(a) + db.Region(b) - metal).is_empty()


def test_missing_file_fails(tmp_path):
    res = run(tmp_path / "none.gds")
    assert res.returncode != 0
    assert "no such GDS file" in res.stderr


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a GDS stream\n" * 8)
    res = run(gds)
    assert res.returncode != 0
    assert "cannot read" in res.stderr


def test_no_via1_fails(tmp_path):
    gds = tmp_path / "no_via.gds"
    write_gds(gds, with_via=False)
    res = run(gds)
    assert res.returncode != 0
    assert "no Via1 cut" in res.stderr
