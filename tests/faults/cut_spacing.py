#------------------------------------------------------------------------------
# cut_spacing.py  Planted Via1 spacing fault for sign-off
#------------------------------------------------------------------------------
# DELIBERATE TEST BUG: a planted fault, not part of the library. It damages the GDS in place
# so that signoff's drc must fail on V1.b.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "gallery"))
from kitgds import fail, flat_region, load, pdk_rules_um, to_dbu

VIA1   = (19, 0)   # via1_drw of the PDK's layers_def.drc
METAL1 = (8, 0)    # Metal1 drawing
METAL2 = (10, 0)   # Metal2 drawing


# second cut beside a first
def plant(layout, top, rules):
    dbu_um = layout.dbu
    v1_b   = to_dbu(rules, "V1_b", dbu_um)   # minimum Via1 space
    grid   = to_dbu(rules, "grid", dbu_um)   # manufacturing grid
    m1_b   = to_dbu(rules, "M1_b", dbu_um)   # minimum Metal1 space
    m2_b   = to_dbu(rules, "Mn_b", dbu_um)   # minimum Metal2 to Metal5 space

    # The Metal1 endcap enclosure V1.c1 is taken on all four sides, because it also covers V1.c
    # and M2.c (Mn_c).
    enclosure = max(to_dbu(rules, k, dbu_um) for k in ("V1_c", "V1_c1", "Mn_c"))
    gap = v1_b - grid

    # top cell cuts and metals
    cuts = flat_region(layout, top, VIA1).merged()
    if cuts.is_empty():
        fail(f"top cell {top.name} has no Via1 cut (layer {VIA1[0]}/{VIA1[1]})")
    metal1 = flat_region(layout, top, METAL1).merged()
    metal2 = flat_region(layout, top, METAL2).merged()

    # Cuts are tried in a fixed order (bottom, then left), so a GDS always gets the same fault.
    boxes = sorted((polygon.bbox() for polygon in cuts.each()), key=lambda box: (box.bottom, box.left))
    for cut in boxes:
        here         = db.Region(cut)
        metal1_other = metal1.not_interacting(here)
        metal2_other = metal2.not_interacting(here)
        cuts_other   = cuts.not_interacting(here)
        width, height = cut.width(), cut.height()
        for dx, dy in ((width + gap, 0), (-(width + gap), 0), (0, height + gap), (0, -(height + gap))):
            new_cut = cut.moved(dx, dy)
            cover = (cut + new_cut).enlarged(enclosure, enclosure)

            # A place is skipped when the new cut comes within V1.b of another cut, or the new
            # metal within a space of metal off this cut, so that V1.b stays the one rule broken.
            if not cuts_other.interacting(db.Region(new_cut.enlarged(v1_b, v1_b))).is_empty():
                continue
            if not metal1_other.interacting(db.Region(cover.enlarged(m1_b, m1_b))).is_empty():
                continue
            if not metal2_other.interacting(db.Region(cover.enlarged(m2_b, m2_b))).is_empty():
                continue

            top.shapes(layout.layer(*VIA1)).insert(new_cut)
            top.shapes(layout.layer(*METAL1)).insert(cover)
            top.shapes(layout.layer(*METAL2)).insert(cover)
            return cut, new_cut, gap
    fail(f"top cell {top.name}: no Via1 cut has room beside it for a second cut "
         "without breaking another rule")


# fault planted in place
def main(argv):
    if len(argv) != 2:
        fail("usage: cut_spacing.py build/gds/CELL.gds")
    path = argv[1]
    rules = pdk_rules_um()
    layout, top = load(path)
    cut, new_cut, gap = plant(layout, top, rules)
    layout.write(path)
    print(f"cut_spacing: {top.name}: second Via1 cut at {new_cut} beside {cut}, "
          f"{gap} dbu ({gap * layout.dbu:.3f} um) apart")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
