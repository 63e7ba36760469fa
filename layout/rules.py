#!/usr/bin/env python3
"""Latch-up tie distance and the spaces beside wide metal lines of a GDS, against the specification's values."""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LU_B_UM = 20.0

# figure, layer, kit rule, width above (um), run above (um), space at least (um)
SPACE_CLASSES = [
    ("metal1_wide", "Metal1", "M1.e", 0.3, 1.0, 0.22),
    ("metal1_wide10", "Metal1", "M1.f", 10.0, 10.0, 0.6),
    ("metal2_wide", "Metal2", "M2.e", 0.39, 1.0, 0.24),
    ("metal2_wide10", "Metal2", "M2.f", 10.0, 10.0, 0.6),
    ("metal3_wide", "Metal3", "M3.e", 0.39, 1.0, 0.24),
    ("metal3_wide10", "Metal3", "M3.f", 10.0, 10.0, 0.6),
    ("metal4_wide", "Metal4", "M4.e", 0.39, 1.0, 0.24),
    ("metal4_wide10", "Metal4", "M4.f", 10.0, 10.0, 0.6),
    ("metal5_wide", "Metal5", "M5.e", 0.39, 1.0, 0.24),
    ("metal5_wide10", "Metal5", "M5.f", 10.0, 10.0, 0.6),
    ("topmetal2_wide", "TopMetal2", "TM2.bR", 5.0, 50.0, 5.0),
]

# spaces are searched out to this multiple of the rule
SEARCH_FACTOR = 10

# the ties grow by an inscribed polygon, so a distance reads at most 0.01 % high
DISK_VERTICES = 256

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "DigiSub.drawing", "IND.drawing"] + sorted({layer + ".drawing" for _, layer, *_ in SPACE_CLASSES})


OUTPUT_HELP = """Every figure is printed as 'name = value' in um or as a count. A space of none means that no line of
its class has a neighbour within ten times the rule over a run above the class run, and the class's lines count
tells whether it has any line at all. A tie distance of none means that there is no N+ outside a well, and inf
means N+ outside a well with no substrate tie in the layout, which fails. The exit status is 0 when every figure
is within its rule, 1 when one is beyond it (its place goes to stderr), and 2 when the GDS, its top cell or the
kit's layer setup can't be read."""


class RulesError(Exception):
    pass


def kit_layers(path):
    """GDS layer and datatype of each layer the rules read, from the kit's KLayout layer properties."""
    if not os.path.isfile(path):
        raise RulesError(f"no layer properties file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RulesError(f"{path}: {error}") from None
    found = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name", "").strip()
        source = re.match(r"(\d+)/(\d+)", properties.findtext("source", "").strip())
        if name in LAYERS and source:
            found[name] = (int(source.group(1)), int(source.group(2)))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise RulesError(f"{path}: no layer {', '.join(missing)}")
    return found


def default_layers_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RulesError("PDK_ROOT is not set, so the kit's layer numbers are unknown")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise RulesError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise RulesError(f"{path}: no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RulesError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise RulesError(f"{path}: cell {top.name} is empty")
    return layout, top


def flat_regions(layout, top, layers):
    regions = {}
    for name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise RulesError(f"cell {top.name} has no shape on any layer of the kit that the rules read")
    return regions


def disk(radius):
    step = 2 * math.pi / DISK_VERTICES
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(DISK_VERTICES)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    """Parts of the N+ region farther than radius from every tie."""
    shape = disk(radius)
    return nplus - db.Region([tie.minkowski_sum(shape, False) for tie in ties.each()])


def lu_b(regions, top, dbu):
    """LU.b: largest distance from N+ in the p-substrate to the nearest substrate tie (um), with its place."""
    # pwell, nactiv, pactiv, ptap and nact_fet as the kit derives them
    digisub = regions["DigiSub.drawing"]
    digisub_edge = digisub - digisub.sized(-1)
    pwell = db.Region(top.bbox()) - regions["PWell.block"] - regions["NWell.drawing"] - digisub_edge
    activ = regions["Activ.drawing"]
    nactiv = activ - (regions["pSD.drawing"] + regions["nSD.block"])
    pactiv = activ & regions["pSD.drawing"]
    # ties are grown piece by piece, because growing a whole guard ring around its hole is slow
    ties = (pactiv & pwell).decompose_convex_to_region()
    nplus = nactiv & pwell

    if nplus.is_empty():
        return None, None
    if ties.is_empty():
        return math.inf, nplus.bbox().center()

    # bisect on the radius that the grown ties need to cover every N+ point
    extent = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / DISK_VERTICES)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    place = uncovered(nplus, ties, low).bbox().center()
    return high * dbu, place


def wide_space(regions, layer, width, run, space, dbu):
    """Count of lines wider than width, and the smallest space beside them over a run above run (um)."""
    metal = regions[layer + ".drawing"]
    candidates = metal
    if layer == "TopMetal2":
        # the kit leaves inductor turns out of the wide TopMetal2 lines
        candidates = metal - regions["IND.drawing"]
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half).merged()
    if wide.is_empty():
        return 0, None, None

    # wide lines among themselves, then against the rest of the metal; one separation check of the metal
    # against its own wide part would let the coincident edges shield every space between two wide lines
    reach = round(SEARCH_FACTOR * space / dbu)
    min_run = round(run / dbu) + 1
    pairs = list(wide.space_check(reach, False, db.Region.Projection, None, min_run, None).each())
    pairs += wide.separation_check(metal - wide, reach, False, db.Region.Projection, None, min_run, None).each()
    if not pairs:
        return wide.count(), None, None
    closest = min(pairs, key=lambda pair: pair.distance())
    return wide.count(), closest.distance() * dbu, closest.bbox().center()


def measure(path, top_name=None, layers_file=None):
    """Figures and failures of one GDS: a list of (name, value) and a list of messages."""
    layers = kit_layers(layers_file or default_layers_file())
    layout, top = read_top(path, top_name)
    regions = flat_regions(layout, top, layers)
    dbu = layout.dbu
    figures = []
    failures = []

    distance, place = lu_b(regions, top, dbu)
    figures += [("lu_b_max_distance_um", distance), ("lu_b_max_distance_rule_um", LU_B_UM)]
    if distance is not None and round(distance, 6) > LU_B_UM:
        where = f"({place.x * dbu:.3f}, {place.y * dbu:.3f}) um"
        if math.isinf(distance):
            failures.append(f"LU.b: N+ outside a well near {where}, and no substrate tie in the layout")
        else:
            failures.append(f"LU.b: N+ at {where} lies {distance:.3f} um from the nearest substrate tie")

    for figure, layer, rule, width, run, space in SPACE_CLASSES:
        count, found, place = wide_space(regions, layer, width, run, space, dbu)
        figures += [(f"{figure}_lines", count), (f"{figure}_space_um", found), (f"{figure}_space_rule_um", space)]
        if found is not None and round(found, 6) < space:
            failures.append(f"{rule}: {layer} space of {found:.3f} um beside a line wider than {width:g} um "
                            f"at ({place.x * dbu:.3f}, {place.y * dbu:.3f}) um")
    return figures, failures


def text(value):
    if value is None:
        return "none"
    if isinstance(value, int) or math.isinf(value):
        return str(value)
    return f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, epilog=OUTPUT_HELP)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    parser.add_argument("--layers", help="KLayout layer properties of the kit (default: the kit's under PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        figures, failures = measure(args.gds, args.top, args.layers)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {text(value)}")
    for failure in failures:
        print(f"rules: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
