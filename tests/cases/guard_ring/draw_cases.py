#------------------------------------------------------------------------------
# draw_cases.py  Guard ring test cases drawn as GDS
#------------------------------------------------------------------------------

import functools
import json
import os
import sys

import klayout.db as db

ACTIV  = (1, 0)
CONT   = (6, 0)
METAL1 = (8, 0)
PSD    = (14, 0)
NWELL  = (31, 0)

SIDES = ("left", "right", "bottom", "top")
CLEAR = 1000   # pair to ring inner edge, nm
WIDE  = 500    # ring width of the complete cases, nm


# PDK rules in nm
@functools.cache
def rules_nm():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "drc", "rule_decks", "sg13g2_tech_default.json")
    with open(path) as handle:
        rules = json.load(handle)["drc_rules"]
    keys = ("Cnt_a", "Cnt_b", "Cnt_c", "pSD_c1", "NW_e", "grid")
    return {key: round(float(rules[key]) * 1000) for key in keys}


def minimum_width():
    rules = rules_nm()
    return rules["Cnt_a"] + 2 * rules["Cnt_c"]


#------------------------------------------------------------------------------
# Layout pieces
#------------------------------------------------------------------------------

# dummy pair with Metal1 strips
def pair(layout, name):
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 2000, 1000))
        cell.shapes(layout.layer(*METAL1)).insert(db.Box(200, 100, 400, 900))
        cell.shapes(layout.layer(*METAL1)).insert(db.Box(1600, 100, 1800, 900))
    return cell


def place(parent, cell, x, y, rotation=0):
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, x, y)))
    return cell.bbox().transformed(db.Trans(rotation, False, x, y))


# contact row of one side
def contacts(side, box, gap, width):
    rules = rules_nm()
    size, pitch, grid = rules["Cnt_a"], rules["Cnt_a"] + rules["Cnt_b"], rules["grid"]
    inset = (width - size) // 2 // grid * grid
    vertical = side in ("left", "right")
    start = (box.bottom if vertical else box.left) + rules["Cnt_b"]
    stop = (box.top if vertical else box.right) - rules["Cnt_b"]
    cuts = []
    for position in range(start, stop - size + 1, pitch):
        if vertical:
            left = box.left + inset if side == "right" else box.right - inset - size
            cut = db.Box(left, position, left + size, position + size)
        else:
            bottom = box.bottom + inset if side == "top" else box.top - inset - size
            cut = db.Box(position, bottom, position + size, bottom + size)
        if gap is None or not cut.overlaps(gap):
            cuts.append(cut)
    return cuts


# tap ring round a hole
def ring(layout, cell, hole, ring_type, width=None, gap=None, bare=None, open_metal=None):
    rules = rules_nm()
    width = minimum_width() if width is None else width
    outer = hole.enlarged(width, width)
    sides = {
        "left":   db.Box(outer.left, outer.bottom, hole.left, outer.top),
        "right":  db.Box(hole.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top":    db.Box(hole.left, hole.top, hole.right, outer.top),
    }

    # slot of one grid step
    slot = None
    if gap is not None:
        box, grid = sides[gap], rules["grid"]
        middle = box.center()
        if gap in ("left", "right"):
            slot = db.Box(box.left, middle.y, box.right, middle.y + grid)
        else:
            slot = db.Box(middle.x, box.bottom, middle.x + grid, box.top)

    activ = db.Region()
    metal = db.Region()
    for side, box in sides.items():
        activ.insert(box)
        if side != open_metal:
            metal.insert(box)
        if side != bare:
            for cut in contacts(side, edge_span(side, hole, outer), slot, width):
                cell.shapes(layout.layer(*CONT)).insert(cut)
    if slot is not None:
        activ -= db.Region(slot)
    cell.shapes(layout.layer(*ACTIV)).insert(activ.merged())
    cell.shapes(layout.layer(*METAL1)).insert(metal.merged())

    # implant or well
    if ring_type == "ptap":
        grow, layer = rules["pSD_c1"], PSD
    else:
        grow, layer = rules["NW_e"], NWELL
    cover = db.Region(outer.enlarged(grow, grow)) - db.Region(hole.enlarged(-grow, -grow))
    cell.shapes(layout.layer(*layer)).insert(cover)


# side strip between corners
def edge_span(side, hole, outer):
    if side == "left":
        return db.Box(outer.left, hole.bottom, hole.left, hole.top)
    if side == "right":
        return db.Box(hole.right, hole.bottom, outer.right, hole.top)
    if side == "bottom":
        return db.Box(hole.left, outer.bottom, hole.right, hole.bottom)
    return db.Box(hole.left, hole.top, hole.right, outer.top)


def around(box):
    return box.enlarged(CLEAR, CLEAR)


def start(name="guard_case"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def finish(layout, folder, name):
    path = os.path.join(str(folder), f"{name}.gds")
    layout.write(path)
    return path


#------------------------------------------------------------------------------
# Test cases
#------------------------------------------------------------------------------

# ringed pair, turned 90 degrees
def single(folder, name, cell="gal_cmp_pair", ring_type="ptap", **faults):
    layout, top = start()
    middle = layout.create_cell("middle")
    place(middle, pair(layout, cell), 0, 0)
    box = place(top, middle, 3000, 500, rotation=1)
    ring(layout, top, around(box), ring_type, **faults)
    return finish(layout, folder, name)


# minimum width and narrower
def exact(folder, name):
    return single(folder, name, width=minimum_width())


def narrow(folder, name):
    return single(folder, name, width=minimum_width() - rules_nm()["grid"])


# ring round another cell
def elsewhere(folder, name):
    layout, top = start()
    ring(layout, top, around(place(top, pair(layout, "gal_other"), 0, 0)), "ptap")
    place(top, pair(layout, "gal_cmp_pair"), 6000, 0)
    return finish(layout, folder, name)


# two pairs, one ringed
def two(folder, name, ringed):
    layout, top = start()
    cell = pair(layout, "gal_cmp_pair")
    boxes = [place(top, cell, 0, 0), place(top, cell, 8000, 0)]
    ring(layout, top, around(boxes[ringed]), "ptap")
    return finish(layout, folder, name)


# array of ringed pairs
def array(folder, name, ringed):
    layout, top = start()
    cell = pair(layout, "gal_cmp_pair")
    step = db.Vector(6000, 0)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0), step, db.Vector(0, 4000), 2, 1))
    for column in ringed:
        ring(layout, top, around(cell.bbox().moved(step * column)), "ptap")
    return finish(layout, folder, name)


# listed cell absent
def absent(folder, name):
    layout, top = start()
    ring(layout, top, around(place(top, pair(layout, "gal_other"), 0, 0)), "ptap")
    return finish(layout, folder, name)


# listed cell as top
def top_only(folder, name):
    layout = db.Layout()
    layout.dbu = 0.001
    pair(layout, "gal_cmp_pair")
    return finish(layout, folder, name)


CASES = {
    "complete":      functools.partial(single, width=WIDE),
    "complete_ntap": functools.partial(single, cell="gal_nring_pair", ring_type="ntap", width=WIDE),
    "narrow":        narrow,
    "exact":         exact,
    "wrong_type":    functools.partial(single, ring_type="ntap"),
    "elsewhere":     elsewhere,
    "two_first":     functools.partial(two, ringed=0),
    "two_second":    functools.partial(two, ringed=1),
    "array_both":    functools.partial(array, ringed=(0, 1)),
    "array_one":     functools.partial(array, ringed=(1,)),
    "absent":        absent,
    "top_only":      top_only,
}
for side in SIDES:
    CASES[f"gap_{side}"]   = functools.partial(single, gap=side)
    CASES[f"bare_{side}"]  = functools.partial(single, bare=side)
    CASES[f"metal_{side}"] = functools.partial(single, open_metal=side)


def draw(name, folder):
    return CASES[name](folder, name)


def main(argv):
    if len(argv) < 2:
        print("usage: draw_cases.py FOLDER [CASE...]", file=sys.stderr)
        return 2
    folder, names = argv[1], argv[2:] or sorted(CASES)
    os.makedirs(folder, exist_ok=True)
    for name in names:
        if name not in CASES:
            print(f"draw_cases: no case {name}", file=sys.stderr)
            return 2
        print(draw(name, folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
