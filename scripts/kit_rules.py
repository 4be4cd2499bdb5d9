#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of a drawn GDS, measured on the kit's layers."""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer/datatype pairs from the kit's libs.tech/klayout/tech/sg13g2.lyp, the same as in
# drc/rule_decks/layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Values from the kit's drc/rule_decks/sg13g2_tech_default.json (LU_b, M1_e, M1_f, Mn_e, Mn_f, TM2_bR)
LU_B_DISTANCE = 20.0

# rule, layer, min space, line wider than, parallel run longer than (um)
SPACING_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                      (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def load(path: Path, cell_name: str | None) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS ({error})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: no cells")
    if len(tops) > 1:
        raise InputError(f"{path}: {len(tops)} top cells, choose one with --cell")
    return layout, tops[0]


def shapes(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def grown(pieces: list[db.Polygon], radius: int) -> db.Region:
    # Ties grown by a disk, one convex piece at a time: a square sizing rounded back about each
    # original vertex is exactly the Minkowski sum, and far faster than Region.minkowski_sum.
    # Mode 5 keeps even sharp corners square so that the rounding stays centred on the vertex.
    region = db.Region()
    for piece in pieces:
        region += db.Region(piece).sized(radius, radius, 5).rounded_corners(0, radius, 512)
    return region


def farthest(nplus: db.Region, pieces: list[db.Polygon]) -> int:
    """Largest distance (dbu) of any N+ point from the nearest tie, to within 1 dbu."""
    extent = nplus.bbox() + db.Region(pieces).bbox()
    # bisection on the grown ties
    near, far = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while far - near > 1:
        middle = (near + far) // 2
        if (nplus - grown(pieces, middle)).is_empty():
            far = middle
        else:
            near = middle
    return far


def check_latchup(regions: dict, dbu: float) -> tuple[list[str], list[str]]:
    # N+ and substrate ties as the kit's deck derives them. Gates stay in N+, and any Activ
    # without pSD or nSD.block is N+, so nSD itself is not read.
    pwell_free = regions["NWell"] + regions["PWell.block"]
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"]) - pwell_free
    ties = (regions["Activ"] & regions["pSD"]) - pwell_free

    # distance and violations
    if nplus.is_empty():
        return ["lub_max_distance_um = none (no N+ outside NWell)", "lub_violations = 0"], []
    if ties.is_empty():
        distance = "inf (no substrate tie)"
        outside = nplus.merged()
    else:
        pieces = list(ties.decompose_convex_to_region().each())
        distance = f"{farthest(nplus, pieces) * dbu:.3f}"
        # Every part of N+ beyond the limit is flagged. The kit's deck flags only N+ shapes that
        # miss the grown ties entirely, so a long N+ stripe with one end near a tie passes there.
        outside = nplus - grown(pieces, round(LU_B_DISTANCE / dbu))
    violations = [f"violation: LU.b Activ at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um, "
                  f"N+ beyond {LU_B_DISTANCE:g} um of a substrate tie"
                  for box in (polygon.bbox() for polygon in outside.each())]
    return [f"lub_max_distance_um = {distance}", f"lub_violations = {len(violations)}"], violations


def check_spacing(rule: str, layer: str, metal: db.Region, wide_source: db.Region, limits: tuple,
                  dbu: float) -> tuple[list[str], list[str]]:
    space, width, run = (round(value / dbu) for value in limits)
    key = rule.lower().replace(".", "")

    # wide-line parts by opening, as in the kit's deck
    wide = wide_source.sized(-width // 2).sized(width // 2)

    # Shielding is off because in a check against a subset of its own layer the coincident
    # outlines shield every pair of two wide lines (the kit's deck keeps it on and misses them).
    # Two wide lines are then reported from both sides, so each pair is kept once by its quadrangle.
    pairs = metal.separation_check(wide, 2 * space, False, db.Region.Projection, None, run + 1, None, False)
    spaces = {}
    for pair in pairs.each():
        marker = pair.polygon(0)
        spaces[marker] = min(spaces.get(marker, pair.distance()), pair.distance())

    found = min(spaces.values(), default=None)
    violations = []
    for marker, distance in sorted(spaces.items(), key=lambda item: (item[0].bbox().left, item[0].bbox().bottom)):
        if distance < space:
            center = marker.bbox().center()
            violations.append(f"violation: {rule} {layer} at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um, "
                              f"space {distance * dbu:.3f} um")
    minimum = "none" if found is None else f"{found * dbu:.3f}"
    return [f"{key}_violations = {len(violations)}", f"{key}_min_space_um = {minimum}"], violations


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args()

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"kit_rules: ERROR {error}", file=sys.stderr)
        return 2
    regions = {name: shapes(layout, cell, name) for name in LAYERS}
    needed = ["Activ"] + sorted({layer for _, layer, *_ in SPACING_RULES})
    if all(regions[name].is_empty() for name in needed):
        print(f"kit_rules: ERROR cell {cell.name} has none of {', '.join(needed)}", file=sys.stderr)
        return 2

    # checks
    print(f"cell = {cell.name}")
    figures, violations = check_latchup(regions, layout.dbu)
    for rule, layer, *limits in SPACING_RULES:
        # the kit's TM2.bR leaves inductors out of the wide lines
        wide_source = regions[layer] - regions["IND"] if layer == "TopMetal2" else regions[layer]
        rule_figures, rule_violations = check_spacing(rule, layer, regions[layer], wide_source, limits, layout.dbu)
        figures += rule_figures
        violations += rule_violations

    # report
    print("\n".join(figures + violations))
    if violations:
        print(f"kit_rules: FAIL ({len(violations)} violations)")
        return 1
    print("kit_rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
