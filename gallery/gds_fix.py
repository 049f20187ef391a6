#------------------------------------------------------------------------------
# gds_fix.py  EXTBlock and nSD over the rhigh bodies of a GDS
#------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitgds import fail, flat_region, load, pdk_rules_um, to_dbu

# PDK layers (layers_def.drc)
GATPOLY  = (5, 0)
NSD      = (7, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)


# Bodies are found as the PDK's LVS deck finds an rhigh (PolyRes under pSD and SalBlock), less
# the nSD that Magic leaves out. Magic writes an rppd the same way, so every such body is taken
# as rhigh, and a GDS that holds an rppd must not be given to this script.
def rhigh_bodies(layout, top):
    return (flat_region(layout, top, POLYRES)
            & flat_region(layout, top, PSD)
            & flat_region(layout, top, SALBLOCK))


# body grown across its sides
def grown_across(body, heads, distance):
    sides = body.edges() - heads.edges()
    return (body + sides.extended_out(distance)).merged()


# Shapes of the PDK's rhigh PCell (rhigh_code.py) for a straight segment, whose nSD repeats its
# pSD. nSD is the body grown by max(Rhi_c, Rppd_b) across and each contact head grown by the
# same all round. EXTBlock is the body grown by Sal_c across and each head as for nSD.
def pcell_layers(body, heads, rules, dbu_um):
    implant      = max(to_dbu(rules, "Rhi_c", dbu_um), to_dbu(rules, "Rppd_b", dbu_um))
    salblock     = to_dbu(rules, "Sal_c", dbu_um)
    around_heads = heads.sized(implant)
    nsd          = (grown_across(body, heads, implant) + around_heads).merged()
    extblock     = (grown_across(body, heads, salblock) + around_heads).merged()
    return nsd, extblock


# nSD and EXTBlock in place
def fix(path, rules):
    layout, top = load(path)
    bodies = rhigh_bodies(layout, top)
    if bodies.is_empty():
        return top.name, 0
    heads = flat_region(layout, top, GATPOLY).interacting(bodies)
    nsd, extblock = pcell_layers(bodies, heads, rules, layout.dbu)

    # Only the missing shapes are added, and a file that lacks none is not written again, so a
    # second run leaves it unchanged.
    added = 0
    for layer, wanted in ((NSD, nsd), (EXTBLOCK, extblock)):
        missing = wanted - flat_region(layout, top, layer)
        if not missing.is_empty():
            top.shapes(layout.layer(*layer)).insert(missing)
            added += 1
    if added:
        layout.write(path)
    return top.name, bodies.count()


def main(argv):
    if len(argv) < 2:
        fail("usage: gds_fix.py build/gds/CELL.gds ...")
    rules = pdk_rules_um()
    for path in argv[1:]:
        name, count = fix(path, rules)
        if count == 0:
            print(f"gds_fix: {name}: no rhigh body, left unchanged")
        else:
            bodies = "1 rhigh body" if count == 1 else f"{count} rhigh bodies"
            print(f"gds_fix: {name}: nSD and EXTBlock over {bodies}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
