"""Generates the GDS cases of tests/test_rules.py into the folder given as its argument."""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# layer, width above, run above, space at least (um)
CLASSES = {
    "metal1_wide": ("Metal1", 0.3, 1.0, 0.22),
    "metal1_wide10": ("Metal1", 10.0, 10.0, 0.6),
    "topmetal2_wide": ("TopMetal2", 5.0, 50.0, 5.0),
}
for number in range(2, 6):
    CLASSES[f"metal{number}_wide"] = (f"Metal{number}", 0.39, 1.0, 0.24)
    CLASSES[f"metal{number}_wide10"] = (f"Metal{number}", 10.0, 10.0, 0.6)

STEP = 0.01


def write(path, shapes, children=(), top="sc_array"):
    """shapes: (layer, box) in um; children: (shapes, x, y) placed as instances of subcells."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for index, (child_shapes, x, y) in enumerate(children):
        child = layout.create_cell(f"{top}_part{index}")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    layout.write(path)
    return path


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def mirrored(shapes):
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


def latchup_cases():
    cases = {}

    # N+ square with a tie in a subcell, gap along x
    for name, gap in (("inside", 20.0 - STEP), ("outside", 20.0 + STEP)):
        cases[f"lu_b_{name}"] = (nplus(0, 0, 1, 1), [(tie(0, 0, 1, 1), gap, 0)])

    cases["lu_b_diagonal"] = (nplus(0, 0, 1, 1) + tie(12, 15, 13, 16), [])

    # worst point halfway along a bar, away from every vertex
    cases["lu_b_bar"] = (nplus(0, 0, 38, 1) + tie(-1.5, 0, -0.5, 1) + tie(38.5, 0, 39.5, 1), [])

    # guard ring, worst at the centre of the N+
    ring = tie(-6, -6, 7, -5) + tie(-6, 6, 7, 7) + tie(-6, -5, -5, 6) + tie(6, -5, 7, 6)
    cases["lu_b_ring"] = (nplus(0, 0, 1, 1) + ring, [])

    # near tie 5 um to the left, far tie 25 um to the right
    two_ties = nplus(0, 0, 1, 1) + tie(-6, 0, -5, 1) + tie(26, 0, 27, 1)
    cases["lu_b_two_ties"] = (two_ties, [])
    cases["lu_b_two_ties_mirrored"] = (mirrored(two_ties), [])

    # two N+ areas, 9 um and 15 um from their ties
    first = nplus(0, 0, 1, 1) + tie(9, 0, 10, 1)
    second = [(layer, (x1, y1 + 60, x2, y2 + 60)) for layer, (x1, y1, x2, y2) in nplus(0, 0, 1, 1) + tie(15, 0, 16, 1)]
    cases["lu_b_two_areas"] = (first + second, [])
    swapped = [(layer, (x1, y1 - 60, x2, y2 - 60)) for layer, (x1, y1, x2, y2) in second]
    swapped += [(layer, (x1, y1 + 60, x2, y2 + 60)) for layer, (x1, y1, x2, y2) in first]
    cases["lu_b_two_areas_swapped"] = (swapped, [])

    # P+ inside a well beside the N+ is no substrate tie
    well = [(NWELL, (2, -2, 8, 3))] + tie(3, 0, 4, 1)
    cases["lu_b_well_tap"] = (nplus(0, 0, 1, 1) + well + tie(-19.5, 0, -18.5, 1), [])
    cases["lu_b_nplus_in_well"] = ([(NWELL, (-2, -2, 3, 3))] + nplus(0, 0, 1, 1), [])

    cases["lu_b_no_tie"] = (nplus(0, 0, 1, 1) + nplus(30, 0, 31, 1), [])
    return cases


def spacing_shapes(layer, width, line_length, neighbour_length, space, left_space=None):
    """A line of the given width along y, a narrow neighbour at space to its right and one at left_space."""
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    gds = METALS[layer]
    shapes = [(gds, (0, -1, width, line_length - 1)), (gds, (width + space, 0, width + space + narrow, neighbour_length))]
    if left_space is not None:
        shapes.append((gds, (-left_space - narrow, 0, -left_space, neighbour_length)))
    return shapes


def spacing_cases():
    cases = {}
    for figure, (layer, width, run, space) in CLASSES.items():
        wide = width + 2 * STEP
        line = run + 2 * STEP + 2
        long_run = run + STEP
        cases[f"{figure}_inside"] = spacing_shapes(layer, wide, line, long_run, space + STEP)
        cases[f"{figure}_outside"] = spacing_shapes(layer, wide, line, long_run, space - STEP)
        cases[f"{figure}_narrow"] = spacing_shapes(layer, width - STEP, line, long_run, space - STEP)
        cases[f"{figure}_exact_width"] = spacing_shapes(layer, width, line, long_run, space - STEP)
        cases[f"{figure}_short_run"] = spacing_shapes(layer, wide, line, run, space - STEP)
        offset = wide + space - STEP
        cases[f"{figure}_wide_neighbour"] = [(METALS[layer], (0, -1, wide, line - 1)),
                                             (METALS[layer], (offset, -1, offset + wide, line - 1))]
        pair = spacing_shapes(layer, wide, line, long_run, space + 3 * STEP, space + STEP)
        cases[f"{figure}_two_spaces"] = pair
        cases[f"{figure}_two_spaces_mirrored"] = mirrored(pair)
    return {name: (shapes, []) for name, shapes in cases.items()}


def build(folder):
    """Writes every case and returns their paths by name."""
    os.makedirs(folder, exist_ok=True)
    paths = {}
    for name, (shapes, children) in {**latchup_cases(), **spacing_cases()}.items():
        paths[name] = write(os.path.join(folder, name + ".gds"), shapes, children)

    paths["empty"] = write(os.path.join(folder, "empty.gds"), [])
    paths["foreign_layers"] = write(os.path.join(folder, "foreign_layers.gds"), [((200, 0), (0, 0, 5, 5))])

    layout = db.Layout()
    for top in ("sc_array", "spare"):
        layout.create_cell(top).shapes(layout.layer(*METALS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    paths["two_tops"] = os.path.join(folder, "two_tops.gds")
    layout.write(paths["two_tops"])

    with open(paths["lu_b_inside"], "rb") as handle:
        whole = handle.read()
    paths["truncated"] = os.path.join(folder, "truncated.gds")
    with open(paths["truncated"], "wb") as handle:
        handle.write(whole[: len(whole) // 2])
    paths["garbled"] = os.path.join(folder, "garbled.gds")
    with open(paths["garbled"], "wb") as handle:
        handle.write(bytes((37 * k + 11) % 256 for k in range(4096)))
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_cases.py FOLDER")
    for name, path in build(sys.argv[1]).items():
        print(path)
