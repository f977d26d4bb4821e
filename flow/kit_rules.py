#!/usr/bin/env python3
# Latch-up and wide-metal rules

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Layer numbers are those of "SG13G2 Layout Rules" (IHP, Rev. 0.4),
# section 2, Layer Table.
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, section 7.2.2 of the layout rules
LU_B_UM = 20.0

# Sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR).
# Each row: name, layer, width above, parallel run above, space (um).
SPACING_RULES = [
    ("m1_e", "Metal1", 0.3, 1.0, 0.22),
    ("m1_f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"m{n}_{kind}", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for kind, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("tm2_br", "TopMetal2", 5.0, 50.0, 5.0),
]

# The minimum space beside wide lines is looked for up to this multiple of the rule.
SEARCH_FACTOR = 2.0

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def say(text):
    print(f"kit_rules: {text}", flush=True)


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no such file: {path}")

    # Check the GDSII header first, because KLayout also reads other formats
    # and takes a few lines of CIF text for a layout.
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    top = layout.cell(top_name)
    if top is None:
        names = sorted(cell.name for cell in layout.top_cells())
        raise InputError(f"no cell {top_name} in {path} (top cells: {', '.join(names) or 'none'})")

    # Refuse references to cells the file never defines, which would read as empty
    missing = sorted(layout.cell(index).name for index in top.called_cells()
                     if layout.cell(index).is_ghost_cell())
    if missing:
        raise InputError(f"{path} references undefined cells: {', '.join(missing)}")
    return layout, top


def layer_regions(layout, top):
    top.flatten(-1, True)
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.shapes(index))
        regions[name] = region.merged()
    return regions


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def arc_step(radius):
    # Keep the chord's sag under half a database unit
    return 2.0 * math.acos(max(0.0, 1.0 - 0.5 / radius))


def grow_convex(polygon, radius):
    """Minkowski sum of a convex polygon and a disc, drawn with chords."""
    points = list(polygon.each_point_hull())
    area = sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))
    if area > 0:
        points.reverse()

    # Walk clockwise and sweep an arc at every corner, from one edge normal to the next
    step = arc_step(radius)
    outline = []
    count = len(points)
    for i, corner in enumerate(points):
        before, after = points[i - 1], points[(i + 1) % count]
        start = math.atan2(corner.x - before.x, before.y - corner.y)
        stop = math.atan2(after.x - corner.x, corner.y - after.y)
        sweep = (start - stop) % (2.0 * math.pi)
        pieces = max(1, math.ceil(sweep / step))
        for k in range(pieces + 1):
            angle = start - sweep * k / pieces
            outline.append(db.Point(corner.x + round(radius * math.cos(angle)),
                                    corner.y + round(radius * math.sin(angle))))
    return db.Polygon(outline)


def reach(pieces, radius):
    """Every point within radius (dbu) of the convex pieces."""
    result = db.Region()
    for piece in pieces.each():
        result.insert(grow_convex(piece, radius) if radius > 0 else piece)
    return result.merged()


def near(pieces, targets, radius):
    frames = db.Region()
    for polygon in targets.each():
        frames.insert(polygon.bbox().enlarged(radius, radius))
    return pieces.interacting(frames)


def uncovered(targets, pieces, radius):
    return (targets - reach(near(pieces, targets, radius), radius)).merged()


def substrate_layers(regions, top):
    # Derive PWell, nSD and N+ active as in section 4.2, Special Layer Configuration
    extent = db.Region(top.bbox().enlarged(1000, 1000))
    pwell = (extent - (regions["NWell"] + regions["PWell:block"])) + regions["PWell"]
    nsd = (extent - (regions["pSD"] + regions["nSD:block"])) + regions["nSD"]
    nplus = (regions["Activ"] & nsd & pwell).merged()

    # Count a tie only where it holds a contact, since a floating P+ area ties nothing
    ties = (regions["Activ"] & regions["pSD"] & pwell).merged()
    ties = ties.overlapping(regions["Cont"])
    return nplus, ties


def measure_lu_b(layout, regions, top):
    nplus, ties = substrate_layers(regions, top)
    say(f"LU.b: {nplus.count()} N+ areas in PWell, {ties.count()} substrate ties")
    if nplus.is_empty():
        say("LU.b: no N+ area in PWell")
        return 0, 0.0
    if ties.is_empty():
        say("LU.b: N+ areas but no substrate tie, every N+ area fails")
        return nplus.count(), math.inf

    # Cut the ties into convex pieces, which grow exactly and keep the holes of rings open
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False

    limit = to_dbu(layout, LU_B_UM)
    outside = uncovered(nplus, pieces, limit)
    violations = outside.count()

    # Bracket the reach that covers every N+ area
    if violations:
        low, high, targets = limit, 2 * limit, outside
        while True:
            left = uncovered(targets, pieces, high)
            if left.is_empty():
                break
            low, high, targets = high, 2 * high, left
    else:
        low, high, targets = 0, limit, uncovered(nplus, pieces, 0)
        if targets.is_empty():
            return 0, 0.0

    # Bisect to one database unit, keeping only the parts still out of reach
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(targets, pieces, middle)
        if left.is_empty():
            high = middle
        else:
            low, targets = middle, left
    return violations, high * layout.dbu


def wide_part(metal, width):
    half = width // 2
    return metal.sized(-half).sized(half).merged()


def measure_spacing(layout, regions, rule):
    name, layer, width_um, run_um, space_um = rule
    metal = regions[layer]
    wide_source = metal - regions["IND"] if layer == "TopMetal2" else metal
    wide = wide_part(wide_source, to_dbu(layout, width_um))
    space = to_dbu(layout, space_um)
    window = to_dbu(layout, SEARCH_FACTOR * space_um)
    if wide.is_empty():
        return 0, window * layout.dbu, False, 0

    # Measure narrow metal against wide parts, then wide parts among themselves.
    # One separation check of all metal against the wide parts finds no pair
    # between two wide lines, because each wide edge is shielded by the metal
    # edge lying on it. Runs must be longer than the rule's, hence one unit over.
    run = to_dbu(layout, run_um) + 1
    options = (False, db.Region.Projection, None, run, None, True,
               db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
               db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)
    pairs = (metal - wide).separation_check(wide, window, *options)
    pairs += wide.space_check(window, *options)
    distances = [pair.distance() for pair in pairs.each()]
    markers = db.Region()
    for pair in pairs.each():
        if pair.distance() < space:
            markers.insert(pair.polygon(0))
    violations = markers.merged().count()
    found = bool(distances)
    nearest = min(distances) if found else window
    return violations, nearest * layout.dbu, found, wide.count()


def number(value):
    return "inf" if math.isinf(value) else f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a rule is broken")
    args = parser.parse_args(argv)

    # Read and flatten
    say(f"reading {args.gds}, top cell {args.top}")
    try:
        layout, top = load(args.gds, args.top)
    except InputError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr, flush=True)
        return 2
    say(f"database unit {layout.dbu} um, flattening")
    regions = layer_regions(layout, top)

    # List empty layers
    empty = [f"{name} {layer}/{datatype}" for name, (layer, datatype) in LAYERS.items()
             if regions[name].is_empty()]
    say(f"empty layers: {', '.join(empty) if empty else 'none'}")

    # Measure substrate tie distance
    say("measuring LU.b")
    lu_violations, lu_worst = measure_lu_b(layout, regions, top)
    say(f"LU.b: {lu_violations} violations, farthest N+ point {number(lu_worst)} um from a tie")

    # Measure wide-metal spacing
    figures = []
    spacing_total = 0
    for rule in SPACING_RULES:
        name, layer, width_um, run_um, space_um = rule
        violations, nearest, found, wide_count = measure_spacing(layout, regions, rule)
        spacing_total += violations
        if found:
            detail = f"nearest {nearest:.3f} um"
        else:
            detail = f"nothing within {nearest:.3f} um, which is reported"
        say(f"{name}: {layer} wider than {width_um} um, run over {run_um} um, "
            f"space {space_um} um: {wide_count} wide parts, {violations} violations, {detail}")
        figures.append((f"{name}_violations", str(violations)))
        figures.append((f"{name}_min_space_um", f"{nearest:.3f}"))

    # Print figures
    print(f"kit_rules.lu_b_violations = {lu_violations}")
    print(f"kit_rules.lu_b_worst_um = {number(lu_worst)}")
    for key, value in figures:
        print(f"kit_rules.{key} = {value}")
    print(f"kit_rules.metal_spacing_violations = {spacing_total}")
    print(f"kit_rules.empty_layers = {len(empty)}", flush=True)

    if args.strict and (lu_violations or spacing_total):
        say("rules broken")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
