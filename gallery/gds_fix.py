#------------------------------------------------------------------------------
# gds_fix.py  EXTBlock and nSD over the rhigh bodies of a GDS
#------------------------------------------------------------------------------

import json
import os
import sys

import klayout.db as db

# kit layers (layers_def.drc)
GATPOLY  = (5, 0)
NSD      = (7, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)


def fail(message):
    print(f"gds_fix: {message}", file=sys.stderr)
    sys.exit(1)


# kit rule values in um
def kit_rules_um():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set; the rule values come from the kit")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as handle:
            return json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"cannot read the kit's rule values {path}: {error}")


# rule value in database units
def to_dbu(rules, key, dbu_um):
    if key not in rules:
        fail(f"rule {key} is missing from the kit's rule values")
    units = float(rules[key]) / dbu_um
    count = round(units)
    if abs(units - count) > 1e-6:
        fail(f"rule {key} = {rules[key]} um is not a whole number of {dbu_um} um database units")
    return count


# layout with one top cell
def load(path):
    if not os.path.isfile(path):
        fail(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path} as a layout: {error}")
    top_cells = layout.top_cells()
    if len(top_cells) != 1:
        fail(f"{path} has {len(top_cells)} top cells; one is needed")
    return layout, top_cells[0]


# flat shapes of one layer
def flat_region(layout, top, layer):
    layer_index = layout.find_layer(*layer)
    if layer_index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(layer_index)).merged()


# Bodies are found as the kit's LVS deck finds an rhigh, less the nSD that Magic leaves out:
# PolyRes under pSD and SalBlock. Magic writes an rppd the same way, so every such body is
# taken as rhigh, and a GDS that holds an rppd must not be given to this script.
def rhigh_bodies(layout, top):
    return (flat_region(layout, top, POLYRES)
            & flat_region(layout, top, PSD)
            & flat_region(layout, top, SALBLOCK))


# body grown outward by DISTANCE along its sides, not past its ends
def grown_across(body, heads, distance):
    sides = body.edges() - heads.edges()
    return (body + sides.extended_out(distance)).merged()


# Shapes of the kit's rhigh PCell (rhigh_code.py) for a straight segment, whose nSD repeats its
# pSD. nSD is the body grown by max(Rhi_c, Rppd_b) across and each contact head grown by the
# same all round. EXTBlock is the body grown by Sal_c across and each head as for nSD.
def pcell_layers(body, heads, rules, dbu_um):
    implant      = max(to_dbu(rules, "Rhi_c", dbu_um), to_dbu(rules, "Rppd_b", dbu_um))
    salblock     = to_dbu(rules, "Sal_c", dbu_um)
    around_heads = heads.sized(implant)
    nsd          = (grown_across(body, heads, implant) + around_heads).merged()
    extblock     = (grown_across(body, heads, salblock) + around_heads).merged()
    return nsd, extblock


# nSD and EXTBlock added in place; the count of bodies
def fix(path, rules):
    layout, top = load(path)
    bodies = rhigh_bodies(layout, top)
    if bodies.is_empty():
        return top.name, 0
    heads = flat_region(layout, top, GATPOLY).interacting(bodies)
    nsd, extblock = pcell_layers(bodies, heads, rules, layout.dbu)

    # Only what the file lacks is added, and a file that lacks nothing is not written again.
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
    rules = kit_rules_um()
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
