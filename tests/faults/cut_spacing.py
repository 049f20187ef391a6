# DELIBERATE TEST BUG: a planted fault, not part of the library.
# signoff's [[fault]] cut_spacing runs this as its build step; the damaged GDS must fail drc.
#
# Usage: $PYTHON_EXE tests/faults/cut_spacing.py build/gds/CELL.gds   (rewrites the file in place)
#
# It adds a second Via1 cut beside one cut of the top cell, V1.b minus one grid step away edge
# to edge, and draws Metal1 and Metal2 over both cuts with the kit's endcap enclosure, so that
# V1.b (min. Via1 space) is the one rule broken. Rule values come from the kit's KLayout rule
# values (sg13g2_tech_default.json, key drc_rules), as in bohprim/rules.tcl; none is typed here.
# Geometry is in integer database units throughout.

import json
import os
import sys

import klayout.db as db

VIA1 = (19, 0)    # GDS layer of Via1 (the kit's layers_def.drc: via1_drw)
METAL1 = (8, 0)   # Metal1 drawing
METAL2 = (10, 0)  # Metal2 drawing


def fail(message):
    print(f"cut_spacing: {message}", file=sys.stderr)
    sys.exit(1)


def kit_rules_um():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set; the rule values come from the kit")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as f:
            return json.load(f)["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        fail(f"cannot read the kit's rule values {path}: {e}")


def to_dbu(rules, key, dbu_um):
    """A rule value in um as an integer count of database units; refuses one off the unit."""
    if key not in rules:
        fail(f"rule {key} is missing from the kit's rule values")
    units = float(rules[key]) / dbu_um
    n = round(units)
    if abs(units - n) > 1e-6:
        fail(f"rule {key} = {rules[key]} um is not a whole number of {dbu_um} um database units")
    return n


def load(path):
    if not os.path.isfile(path):
        fail(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        fail(f"cannot read {path} as a layout: {e}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells; one is needed")
    return layout, tops[0]


def flat_region(layout, top, layer):
    li = layout.find_layer(*layer)
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li))


def plant(layout, top, rules):
    dbu_um = layout.dbu
    v1_b = to_dbu(rules, "V1_b", dbu_um)      # min. Via1 space
    grid = to_dbu(rules, "grid", dbu_um)      # manufacturing grid
    m1_b = to_dbu(rules, "M1_b", dbu_um)      # min. Metal1 space
    m2_b = to_dbu(rules, "Mn_b", dbu_um)      # min. Metal2..5 space
    # Metal1 endcap enclosure (V1.c1) taken on all four sides; it also covers V1.c and M2.c (Mn_c).
    enc = max(to_dbu(rules, k, dbu_um) for k in ("V1_c", "V1_c1", "Mn_c"))
    gap = v1_b - grid

    cuts = flat_region(layout, top, VIA1).merged()
    if cuts.is_empty():
        fail(f"top cell {top.name} has no Via1 cut (layer {VIA1[0]}/{VIA1[1]})")
    m1 = flat_region(layout, top, METAL1).merged()
    m2 = flat_region(layout, top, METAL2).merged()

    # Cuts in a fixed order (bottom, then left) so the same GDS always gets the same fault.
    boxes = sorted((p.bbox() for p in cuts.each()), key=lambda b: (b.bottom, b.left))
    for cut in boxes:
        here = db.Region(cut)
        m1_other = m1.not_interacting(here)
        m2_other = m2.not_interacting(here)
        cuts_other = cuts.not_interacting(here)
        w, h = cut.width(), cut.height()
        for dx, dy in ((w + gap, 0), (-(w + gap), 0), (0, h + gap), (0, -(h + gap))):
            new_cut = cut.moved(dx, dy)
            cover = (cut + new_cut).enlarged(enc, enc)
            # Keep every other rule clean: the new cut stays clear of the other cuts, and the
            # new metal stays a full space away from metal that is not on this cut.
            if not cuts_other.interacting(db.Region(new_cut.enlarged(v1_b, v1_b))).is_empty():
                continue
            if not m1_other.interacting(db.Region(cover.enlarged(m1_b, m1_b))).is_empty():
                continue
            if not m2_other.interacting(db.Region(cover.enlarged(m2_b, m2_b))).is_empty():
                continue
            top.shapes(layout.layer(*VIA1)).insert(new_cut)
            top.shapes(layout.layer(*METAL1)).insert(cover)
            top.shapes(layout.layer(*METAL2)).insert(cover)
            return cut, new_cut, gap
    fail(f"top cell {top.name}: no Via1 cut has room beside it for a second cut "
         "without breaking another rule")


def main(argv):
    if len(argv) != 2:
        fail("usage: cut_spacing.py build/gds/CELL.gds")
    path = argv[1]
    rules = kit_rules_um()
    layout, top = load(path)
    cut, new_cut, gap = plant(layout, top, rules)
    layout.write(path)
    print(f"cut_spacing: {top.name}: second Via1 cut at {new_cut} beside {cut}, "
          f"{gap} dbu ({gap * layout.dbu:.3f} um) apart")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
