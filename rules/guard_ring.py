#------------------------------------------------------------------------------
# guard_ring.py  Guard ring check of the listed cells
#------------------------------------------------------------------------------

import argparse
import json
import os
import sys
import tomllib

import klayout.db as db

# PDK layers (layers_def.drc)
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

CONFIG      = os.path.join(os.path.dirname(os.path.abspath(__file__)), "guard_ring.toml")
TYPES       = ("ptap", "ntap")
WIDTH_LABEL = "Cnt.a + 2 Cnt.c"


class CannotJudge(Exception):
    pass


def stop(message):
    print(f"guard_ring: {message}", file=sys.stderr)
    sys.exit(2)


#------------------------------------------------------------------------------
# Configuration and PDK rules
#------------------------------------------------------------------------------

def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        stop(f"cannot read the configuration {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        stop(f"{path} is not valid TOML: {error}")

    unknown = sorted(set(config) - {"ring"})
    if unknown:
        stop(f"{path}: unknown key {', '.join(unknown)} (only [[ring]] tables are read)")
    rings = config.get("ring")
    if not isinstance(rings, list) or not rings:
        stop(f"{path}: no [[ring]] table")

    # cell name to ring type
    types = {}
    for number, ring in enumerate(rings, 1):
        where = f"{path}: ring {number}"
        if not isinstance(ring, dict):
            stop(f"{where} is not a table")
        unknown = sorted(set(ring) - {"cell", "type"})
        if unknown:
            stop(f"{where}: unknown key {', '.join(unknown)} (cell and type are read)")
        for key in ("cell", "type"):
            if key not in ring:
                stop(f"{where}: {key} is missing")
        cell, ring_type = ring["cell"], ring["type"]
        if not isinstance(cell, str) or not cell:
            stop(f"{where}: cell must be a cell name")
        if ring_type not in TYPES:
            stop(f"{where}: type {ring_type!r} is neither ptap nor ntap")
        if cell in types:
            stop(f"{where}: cell {cell} is listed twice")
        types[cell] = ring_type
    return types


# PDK rule values in um
def pdk_rules():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        stop("PDK_ROOT is not set, so the PDK's rule values cannot be found")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as handle:
            rules = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        stop(f"cannot read the PDK's rule values {path}: {error}")
    for key in ("Cnt_a", "Cnt_c"):
        if key not in rules:
            stop(f"rule {key} is missing from {path}")
    return rules


def to_dbu(rules, key, dbu_um):
    units = float(rules[key]) / dbu_um
    count = round(units)
    if abs(units - count) > 1e-6:
        raise CannotJudge(f"rule {key} = {rules[key]} um is not a whole number of "
                          f"{dbu_um} um database units")
    return count


# The ring must carry a contact with the Activ enclosure on both sides, so its minimum width is
# Cnt.a + 2 Cnt.c (0.30 um) rather than Act.a (0.15 um), which no contacted tap can meet.
def minimum_width(rules, dbu_um):
    return to_dbu(rules, "Cnt_a", dbu_um) + 2 * to_dbu(rules, "Cnt_c", dbu_um)


#------------------------------------------------------------------------------
# Layout reading
#------------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise CannotJudge(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotJudge(f"cannot read {path} as a layout: {str(error).splitlines()[0]}")
    return layout


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# DRC deck tap derivation
def tap_regions(layout, top):
    activ       = flat(layout, top, ACTIV)
    psd         = flat(layout, top, PSD)
    nwell       = flat(layout, top, NWELL)
    nsd_block   = flat(layout, top, NSD_BLOCK)
    pwell_block = flat(layout, top, PWELL_BLOCK)
    digisub     = flat(layout, top, DIGISUB)

    # A 1 nm rim along the DigiSub edge is cut out of the p-well, because the PDK's DRC deck
    # does the same.
    rim = max(1, round(0.001 / layout.dbu))
    pwell = db.Region(top.bbox()) - pwell_block - nwell - (digisub - digisub.sized(-rim))

    ptap = (activ & psd & pwell).merged()
    ntap = ((activ - (psd + nsd_block)) & nwell).merged()
    return {"ptap": ptap, "ntap": ntap}


# listed cell instances
def placements(layout, top, listed):
    iterator = top.begin_instances_rec()
    iterator.targets = [layout.cell(name).cell_index() for name in listed]
    while not iterator.at_end():
        cell  = iterator.inst_cell()
        trans = iterator.trans() * iterator.inst_trans()
        path  = [layout.cell(element.cell_inst().cell_index).name for element in iterator.path()]
        yield cell.name, "/".join(path + [cell.name]), trans.disp, cell.bbox().transformed(trans)
        iterator.next()


#------------------------------------------------------------------------------
# Ring geometry
#------------------------------------------------------------------------------

# holes with their polygons
def holes_of(region):
    for polygon in region.each():
        for index in range(polygon.holes()):
            yield polygon, db.Polygon(list(polygon.each_point_hole(index)))


# innermost enclosing hole
def enclosing(region, box):
    best = None
    target = db.Region(box)
    for polygon, hole in holes_of(region):
        if not hole.bbox().contains(box.p1) or not hole.bbox().contains(box.p2):
            continue
        if target.inside(db.Region(hole)).is_empty():
            continue
        if best is None or hole.area() < best[1].area():
            best = (polygon, hole)
    return best


# ring side of a strip
def side_of(edge, strip):
    dx = strip.center().x - edge.bbox().center().x
    dy = strip.center().y - edge.bbox().center().y
    if abs(dx) >= abs(dy):
        return "left" if dx < 0 else "right"
    return "bottom" if dy < 0 else "top"


# faults of one ring
def ring_faults(ring, hole, box, contact_cuts, metal1, width):
    faults = []
    ring_region = db.Region(ring)
    hole_region = db.Region(hole)

    # width all round
    band = hole_region.sized(width) - hole_region
    for piece in (band - ring_region).merged().each():
        faults.append(("narrower", None, piece.bbox()))

    # contacts along each side
    reach = max(ring.bbox().width(), ring.bbox().height())
    contacts = contact_cuts.inside(ring_region)
    strips = {side: db.Region() for side in ("left", "bottom", "right", "top")}
    for edge in db.Edges(hole).each():
        strip = db.Edges(edge).extended_out(reach)
        strips[side_of(edge, strip.bbox())] += strip & ring_region
    for side, strip in strips.items():
        if contacts.overlapping(strip).is_empty():
            faults.append(("contact", side, strip.bbox()))

    # Metal1 closed round the box
    covered = (metal1 & ring_region).merged()
    if enclosing(covered, box) is None:
        outer = hole_region.sized(width + 1) - hole_region.sized(width)
        breaks = (band - metal1).merged().interacting(hole_region).interacting(outer)
        places = [piece.bbox() for piece in breaks.each()] or [ring.bbox()]
        faults.extend(("metal", None, place) for place in places)
    return faults


#------------------------------------------------------------------------------
# Check of one file
#------------------------------------------------------------------------------

def check_file(path, types, rules):
    layout = read_layout(path)
    dbu = layout.dbu

    def um(value):
        return f"{value * dbu:.3f}"

    def box_um(box):
        return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"

    width = minimum_width(rules, dbu)
    present = [name for name in types if layout.has_cell(name)]
    if not present:
        raise CannotJudge(f"{path}: holds none of the listed cells ({', '.join(types)})")
    for name in present:
        if layout.cell(name).bbox().empty():
            raise CannotJudge(f"{path}: listed cell {name} is empty")

    checked = failed = 0
    lines = [f"guard_ring: {path}"]
    for top in layout.top_cells():
        found_here = list(placements(layout, top, present))
        if not found_here:
            continue
        taps         = tap_regions(layout, top)
        contact_cuts = flat(layout, top, CONT).merged()
        metal1       = flat(layout, top, METAL1).merged()

        for name, where, origin, box in found_here:
            ring_type  = types[name]
            other_type = "ntap" if ring_type == "ptap" else "ptap"
            label = f"{top.name}: {where} at ({um(origin.x)}, {um(origin.y)}) um"

            # ring of the right type
            found = enclosing(taps[ring_type], box)
            faults = []
            if found is None and enclosing(taps[other_type], box) is not None:
                faults.append(f"guard ring of the wrong type "
                              f"({other_type} around a {ring_type} cell)")
            elif found is None:
                faults.append(f"missing guard ring ({ring_type})")
            else:
                for fault_kind, side, place in ring_faults(*found, box, contact_cuts, metal1, width):
                    if fault_kind == "narrower":
                        faults.append(f"guard ring narrower than {WIDTH_LABEL} = {um(width)} um "
                                      f"at {box_um(place)}")
                    elif fault_kind == "contact":
                        faults.append(f"guard ring has no contact along its {side} side "
                                      f"at {box_um(place)}")
                    else:
                        faults.append(f"guard ring not covered by Metal1 at {box_um(place)}")

            checked += 1
            failed += bool(faults)
            lines.append(f"{label}, box {box_um(box)}: {'FAIL' if faults else 'OK'}")
            lines.extend(f"{label}: {fault}" for fault in faults)

    if checked == 0:
        raise CannotJudge(f"{path}: no instance of a listed cell "
                          f"({', '.join(present)} only as a top cell)")
    print("\n".join(lines))
    return checked, failed


# files placing a listed cell
def find(folder, types):
    if not os.path.isdir(folder):
        stop(f"no such folder: {folder} (make gallery builds it)")
    names = sorted(name for name in os.listdir(folder) if name.endswith(".gds"))
    if not names:
        stop(f"no GDS file in {folder}")
    selected = []
    for name in names:
        path = os.path.join(folder, name)
        try:
            layout = read_layout(path)
        except CannotJudge as error:
            stop(str(error))
        if any(layout.has_cell(cell) and layout.cell(cell).parent_cells() > 0 for cell in types):
            selected.append(path)
    if not selected:
        stop(f"no GDS file in {folder} places a listed cell ({', '.join(types)})")
    return selected


def main(argv):
    parser = argparse.ArgumentParser(prog="guard_ring.py",
                                     description="Guard ring check of the listed cells")
    parser.add_argument("--config", default=CONFIG, help="cells and ring types (TOML)")
    parser.add_argument("--find", metavar="FOLDER",
                        help="check every GDS file in FOLDER that places a listed cell")
    parser.add_argument("gds", nargs="*", help="GDS files")
    options = parser.parse_args(argv[1:])
    if bool(options.find) == bool(options.gds):
        parser.error("give either GDS files or --find FOLDER")

    types = read_config(options.config)
    rules = pdk_rules()
    files = find(options.find, types) if options.find else options.gds

    checked = failed = 0
    unjudged = []
    for path in files:
        try:
            count, bad = check_file(path, types, rules)
        except CannotJudge as error:
            print(f"guard_ring: {error}", file=sys.stderr)
            unjudged.append(path)
            continue
        checked += count
        failed += bad

    judged = len(files) - len(unjudged)
    print(f"guard_ring: {checked} instances checked in {judged} files, {failed} failed, "
          f"{len(unjudged)} files not judged")
    if unjudged:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
