#------------------------------------------------------------------------------
# test_gallery_png.py  Tests of the gallery picture script
#------------------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db

ROOT   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "gallery", "gallery_png.py")


def run(gds, png):
    return subprocess.run([sys.executable, SCRIPT, str(gds), str(png)],
                          capture_output=True, text=True)


def test_png_written(tmp_path):
    # A subcell of Metal1 and Via1 is placed twice, so the picture needs more than the top level.
    layout = db.Layout()
    layout.dbu = 0.001
    subcell = layout.create_cell("png_sub")
    subcell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2000, 500))
    subcell.shapes(layout.layer(19, 0)).insert(db.Box(100, 100, 290, 290))
    top = layout.create_cell("png_case")
    top.insert(db.CellInstArray(subcell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(subcell.cell_index(), db.Trans(0, 1000)))
    gds = tmp_path / "png_case.gds"
    layout.write(str(gds))

    # picture into a new folder
    png = tmp_path / "png" / "png_case.png"
    result = run(gds, png)
    assert result.returncode == 0, result.stderr
    assert png.is_file() and png.stat().st_size > 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    png = tmp_path / "none.png"
    result = run(tmp_path / "none.gds", png)
    assert result.returncode != 0
    assert "no such GDS file" in result.stderr
    assert not png.exists()
