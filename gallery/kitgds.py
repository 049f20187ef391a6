#------------------------------------------------------------------------------
# kitgds.py  PDK rule values and GDS reading for gallery scripts
#------------------------------------------------------------------------------

import json
import os
import sys

import klayout.db as db


# failure message and exit
def fail(message):
    name = os.path.splitext(os.path.basename(sys.argv[0]))[0] or "kitgds"
    print(f"{name}: {message}", file=sys.stderr)
    sys.exit(1)


# PDK rule values in um
def pdk_rules_um():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set, so the PDK's rule values cannot be found")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as handle:
            return json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"cannot read the PDK's rule values {path}: {error}")


# rule value in database units
def to_dbu(rules, key, dbu_um):
    if key not in rules:
        fail(f"rule {key} is missing from the PDK's rule values")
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


# merged flat layer shapes
def flat_region(layout, top, layer):
    layer_index = layout.find_layer(*layer)
    if layer_index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(layer_index)).merged()
