#------------------------------------------------------------------------------
# test_gds_fix.py  Tests of the rhigh layers added to a GDS
#------------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import klayout.db as db

ROOT   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "gallery", "gds_fix.py")
GATPOLY, NSD, METAL1, PSD, SALBLOCK, EXTBLOCK, POLYRES = (5, 0), (7, 0), (8, 0), (14, 0), (28, 0), (111, 0), (128, 0)

# Magic's rhigh geometry in nm
WIDTH, LENGTH, HEAD = 500, 2000, 430


# PDK rules in nm
def rules_nm():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "drc", "rule_decks", "sg13g2_tech_default.json")
    with open(path) as handle:
        rules = json.load(handle)["drc_rules"]
    return {key: round(float(rules[key]) * 1000) for key in ("Rhi_c", "Rppd_b", "Sal_c")}


def write_gds(path, with_body=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rhigh_case")
    body = db.Box(0, HEAD, WIDTH, HEAD + LENGTH)
    if with_body:
        top.shapes(layout.layer(*POLYRES)).insert(body)
        top.shapes(layout.layer(*PSD)).insert(db.Box(-180, -180, WIDTH + 180, LENGTH + 2 * HEAD + 180))
        top.shapes(layout.layer(*SALBLOCK)).insert(body.enlarged(200, 0))
        top.shapes(layout.layer(*GATPOLY)).insert(db.Box(0, 0, WIDTH, HEAD))
        top.shapes(layout.layer(*GATPOLY)).insert(db.Box(0, HEAD + LENGTH, WIDTH, LENGTH + 2 * HEAD))
    top.shapes(layout.layer(*METAL1)).insert(db.Box(20, 50, WIDTH - 20, 250))
    layout.write(str(path))


def region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *map(str, paths)], capture_output=True, text=True)


def test_body_gets_both_layers_as_the_pcell_draws_them(tmp_path):
    gds = tmp_path / "rhigh_case.gds"
    write_gds(gds)
    result = run(gds)
    assert result.returncode == 0, result.stderr

    # The PCell grows each head all round and the body across only.
    rules = rules_nm()
    implant = max(rules["Rhi_c"], rules["Rppd_b"])
    body = db.Box(0, HEAD, WIDTH, HEAD + LENGTH)
    heads = db.Region(db.Box(0, 0, WIDTH, HEAD)) + db.Region(db.Box(0, HEAD + LENGTH, WIDTH, LENGTH + 2 * HEAD))
    nsd = (db.Region(body.enlarged(implant, 0)) + heads.sized(implant)).merged()
    extblock = (db.Region(body.enlarged(rules["Sal_c"], 0)) + heads.sized(implant)).merged()
    assert (region(gds, NSD) ^ nsd).is_empty()
    assert (region(gds, EXTBLOCK) ^ extblock).is_empty()


def test_second_run_leaves_the_file_alone(tmp_path):
    gds = tmp_path / "rhigh_case.gds"
    write_gds(gds)
    assert run(gds).returncode == 0
    before = gds.read_bytes()
    result = run(gds)
    assert result.returncode == 0, result.stderr
    assert gds.read_bytes() == before


def test_file_without_rhigh_is_unchanged(tmp_path):
    gds = tmp_path / "metal_only.gds"
    write_gds(gds, with_body=False)
    before = gds.read_bytes()
    result = run(gds)
    assert result.returncode == 0, result.stderr
    assert "no rhigh body" in result.stdout
    assert gds.read_bytes() == before


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no such GDS file" in result.stderr
