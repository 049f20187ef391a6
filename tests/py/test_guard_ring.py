#------------------------------------------------------------------------------
# test_guard_ring.py  Tests of the guard ring rule check
#------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "rules", "guard_ring.py")
CASES  = os.path.join(ROOT, "tests", "cases", "guard_ring")

sys.path.insert(0, CASES)
import draw_cases  # noqa: E402

SIDES = draw_cases.SIDES


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)],
                          capture_output=True, text=True)


def check(tmp_path, name):
    return run(draw_cases.draw(name, tmp_path))


def report(result):
    return result.stdout + result.stderr


#------------------------------------------------------------------------------
# Rings that pass
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["complete", "complete_ntap", "exact", "array_both"])
def test_ring_passes(tmp_path, name):
    result = check(tmp_path, name)
    assert result.returncode == 0, report(result)
    assert ": OK" in result.stdout
    assert "FAIL" not in result.stdout


#------------------------------------------------------------------------------
# Rings that fail
#------------------------------------------------------------------------------

@pytest.mark.parametrize("side", SIDES)
def test_gap_of_one_grid_step_fails(tmp_path, side):
    result = check(tmp_path, f"gap_{side}")
    assert result.returncode == 1, report(result)
    assert "missing guard ring" in result.stdout


def test_ring_one_grid_step_narrow_fails(tmp_path):
    result = check(tmp_path, "narrow")
    assert result.returncode == 1, report(result)
    assert "guard ring narrower than Cnt.a + 2 Cnt.c = 0.300 um at" in result.stdout


def test_ring_of_wrong_type_fails(tmp_path):
    result = check(tmp_path, "wrong_type")
    assert result.returncode == 1, report(result)
    assert "guard ring of the wrong type (ntap around a ptap cell)" in result.stdout


def test_ring_round_another_cell_fails(tmp_path):
    result = check(tmp_path, "elsewhere")
    assert result.returncode == 1, report(result)
    assert "gal_cmp_pair at (6.000, 0.000) um: missing guard ring" in result.stdout


# unringed pair by its position
@pytest.mark.parametrize("name, bare_x", [("two_first", "8.000"), ("two_second", "0.000")])
def test_one_of_two_pairs_unringed_fails(tmp_path, name, bare_x):
    result = check(tmp_path, name)
    assert result.returncode == 1, report(result)
    assert result.stdout.count(": OK") == 1
    assert result.stdout.count(": FAIL") == 1
    assert f"gal_cmp_pair at ({bare_x}, 0.000) um: missing guard ring" in result.stdout


def test_array_member_unringed_fails(tmp_path):
    result = check(tmp_path, "array_one")
    assert result.returncode == 1, report(result)
    assert "gal_cmp_pair at (0.000, 0.000) um: missing guard ring" in result.stdout
    assert result.stdout.count(": OK") == 1


@pytest.mark.parametrize("side", SIDES)
def test_side_without_contacts_fails(tmp_path, side):
    result = check(tmp_path, f"bare_{side}")
    assert result.returncode == 1, report(result)
    assert f"guard ring has no contact along its {side} side" in result.stdout
    assert result.stdout.count("guard ring has no contact") == 1


@pytest.mark.parametrize("side", SIDES)
def test_side_without_metal1_fails(tmp_path, side):
    result = check(tmp_path, f"metal_{side}")
    assert result.returncode == 1, report(result)
    assert "guard ring not covered by Metal1 at" in result.stdout


#------------------------------------------------------------------------------
# Files that cannot be judged
#------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stderr


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a GDS stream\n" * 8)
    result = run(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_listed_cell_absent_fails(tmp_path):
    result = check(tmp_path, "absent")
    assert result.returncode == 2
    assert "holds none of the listed cells" in result.stderr


def test_listed_cell_only_as_top_fails(tmp_path):
    result = check(tmp_path, "top_only")
    assert result.returncode == 2
    assert "no instance of a listed cell" in result.stderr


def test_unjudged_file_outweighs_pass(tmp_path):
    result = run(draw_cases.draw("complete", tmp_path), tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stderr


#------------------------------------------------------------------------------
# Configuration errors
#------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ('[[ring]]\ncell = "gal_cmp_pair"\ntype = "ptap"\nwidth = 1\n', "unknown key width"),
    ('[[ring]]\ncell = "gal_cmp_pair"\ntype = "pwell"\n',           "neither ptap nor ntap"),
    ('[[ring]]\ntype = "ptap"\n',                                    "cell is missing"),
    ('[[ring]]\ncell = "gal_cmp_pair"\n',                            "type is missing"),
    ('[rings]\ncell = "gal_cmp_pair"\n',                             "unknown key rings"),
    ('[[ring]\ncell = "gal_cmp_pair"\n',                             "not valid TOML"),
])
def test_bad_config_fails(tmp_path, text, message):
    config = tmp_path / "guard_ring.toml"
    config.write_text(text)
    result = run("--config", config, draw_cases.draw("complete", tmp_path))
    assert result.returncode == 2
    assert message in result.stderr


#------------------------------------------------------------------------------
# Files found in a folder
#------------------------------------------------------------------------------

def test_find_checks_files_with_listed_instance(tmp_path):
    for name in ("complete", "absent", "top_only"):
        draw_cases.draw(name, tmp_path)
    result = run("--find", tmp_path)
    assert result.returncode == 0, report(result)
    assert "complete.gds" in result.stdout
    assert "absent.gds" not in result.stdout
    assert "top_only.gds" not in result.stdout


def test_find_fails_on_failing_file(tmp_path):
    for name in ("complete", "gap_left"):
        draw_cases.draw(name, tmp_path)
    result = run("--find", tmp_path)
    assert result.returncode == 1, report(result)
    assert "missing guard ring" in result.stdout


def test_find_without_listed_instance_fails(tmp_path):
    for name in ("absent", "top_only"):
        draw_cases.draw(name, tmp_path)
    result = run("--find", tmp_path)
    assert result.returncode == 2
    assert "places a listed cell" in result.stderr


def test_find_missing_folder_fails(tmp_path):
    result = run("--find", tmp_path / "gds")
    assert result.returncode == 2
    assert "no such folder" in result.stderr
