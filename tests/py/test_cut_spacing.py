#------------------------------------------------------------------------------
# test_cut_spacing.py  Tests of the planted Via1 spacing fault
#------------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "tests", "faults", "cut_spacing.py")
VIA1, METAL1, METAL2 = (19, 0), (8, 0), (10, 0)


# PDK rules in nm
def rules_nm():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "drc", "rule_decks", "sg13g2_tech_default.json")
    with open(path) as handle:
        rules = json.load(handle)["drc_rules"]
    return {key: round(float(rules[key]) * 1000) for key in ("V1_a", "V1_b", "V1_c1", "grid")}


# Via1 cut under both metals
def write_gds(path, with_via=True):
    rules = rules_nm()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cut_case")
    cut = db.Box(0, 0, rules["V1_a"], rules["V1_a"])

    # The metal is the cut grown by twice V1.c1 (a 0.39 um square), so it stays above the M1.d
    # and M2.d minimum area.
    metal = cut.enlarged(2 * rules["V1_c1"], 2 * rules["V1_c1"])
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
    result = run(gds)
    assert result.returncode == 0, result.stderr

    # cuts after the fault
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    cuts = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.find_layer(*VIA1))).each()]
    assert len(cuts) == 2
    first, second = cuts

    # edge-to-edge gap in nm
    gap = max(second.left - first.right, first.left - second.right,
              second.bottom - first.top, first.bottom - second.top)
    rules = rules_nm()
    assert gap == rules["V1_b"] - rules["grid"]
    assert first.width() == second.width() and first.height() == second.height()

    # both cuts under both metals
    for layer in (METAL1, METAL2):
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(*layer)))
        assert (db.Region(first) + db.Region(second) - metal).is_empty()


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no such GDS file" in result.stderr


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a GDS stream\n" * 8)
    result = run(gds)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_no_via1_fails(tmp_path):
    gds = tmp_path / "no_via.gds"
    write_gds(gds, with_via=False)
    result = run(gds)
    assert result.returncode != 0
    assert "no Via1 cut" in result.stderr
