"""Our own check of the latch-up tie rule and the wide-metal spacing rules on a drawn layout."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LAYOUT_SUFFIXES = (".gds", ".gds.gz", ".oas")
TIE_REACH = 20.0
CIRCLE_POINTS = 64
PLACES_SHOWN = 5


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space: float
    width: float
    run: float


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    place: object
    value: float | None


class RuleCheckError(Exception):
    pass


# Spacing beside wide lines (space, width above, run above, all in um)
WIDE_METAL1 = (0.22, 0.3, 1.0)
WIDE_METALN = (0.24, 0.39, 1.0)
VERY_WIDE = (0.6, 10.0, 10.0)
WIDE_TOPMETAL2 = (5.0, 5.0, 50.0)

SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", *WIDE_METAL1),
    SpacingRule("M1.f", "Metal1", *VERY_WIDE),
    *[rule for n in range(2, 6) for rule in (SpacingRule(f"M{n}.e", f"Metal{n}", *WIDE_METALN),
                                             SpacingRule(f"M{n}.f", f"Metal{n}", *VERY_WIDE))],
    SpacingRule("TM2.bR", "TopMetal2", *WIDE_TOPMETAL2),
]


def load(source, top=None):
    """The layout and its top cell, from a Layout or a GDS path."""
    if isinstance(source, db.Layout):
        layout = source
    else:
        path = Path(source)
        if not path.is_file():
            raise RuleCheckError(f"no layout file {path}")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise RuleCheckError(f"cannot read {path}: {error}") from error

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleCheckError(f"no cell {top} in the layout")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleCheckError(f"name the top cell (top cells: {names})")
        cell = tops[0]

    if cell.bbox().empty():
        raise RuleCheckError(f"cell {cell.name} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def circle(radius):
    """Polygon inscribed in a circle, with corners on both axes and the diagonals."""
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def distance_to(point, polygons):
    """Distance from a point to the nearest of the polygons, in database units."""
    best = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, edge_distance(point, edge))
    return best


def edge_distance(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length2
    t = min(1.0, max(0.0, t))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def latchup_layers(layout, cell):
    """N+ areas outside NWell, and the substrate ties (p+ Activ outside NWell)."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    nplus = activ - psd - shapes(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    return nplus.merged(), ties.merged()


def lu_b(source, top=None):
    """N+ areas outside NWell farther than the tie reach from every substrate tie."""
    layout, cell = load(source, top)
    dbu = layout.dbu
    nplus, ties = latchup_layers(layout, cell)

    # Inscribed corners keep the reach within the limit, exact on the axes and diagonals
    reach = ties.minkowski_sum(circle(TIE_REACH / dbu)) if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()

    tie_polygons = list(ties.each())
    violations = []
    for piece in far.each():
        worst = max(distance_to(point, tie_polygons) for point in piece.each_point_hull())
        value = None if math.isinf(worst) else worst * dbu
        violations.append(Violation("LU.b", "Activ", piece.bbox().to_dtype(dbu), value))
    return violations


def spacing(layout, cell, rule):
    dbu = layout.dbu
    metal = shapes(layout, cell, METALS[rule.layer]).merged()
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal

    # Shielding is off because the wide parts' edges lie on the metal's own edges and would
    # hide every space between two wide lines. A pair of wide lines is then found twice.
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Region.Projection,
                                   None, round(rule.run / dbu) + 1, None, False)
    seen = set()
    violations = []
    for pair in pairs.each():
        key = tuple(sorted(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                           for edge in (pair.first, pair.second)))
        if key in seen:
            continue
        seen.add(key)
        violations.append(Violation(rule.name, rule.layer, pair.to_dtype(dbu), pair.distance() * dbu))
    return violations


def wide_metal(source, top=None):
    """Spaces under the wide-line limit, for every spacing rule in turn."""
    layout, cell = load(source, top)
    return [violation for rule in SPACING_RULES for violation in spacing(layout, cell, rule)]


def figure_name(rule):
    return rule.lower().replace(".", "_") + "_violations"


def describe(violation):
    if violation.rule == "LU.b":
        distance = "no substrate tie at all" if violation.value is None \
            else f"farthest corner {violation.value:.3f} um from a tie"
        return f"LU.b: N+ at {violation.place}, {distance}"
    return f"{violation.rule}: {violation.layer} space {violation.value:.3f} um at {violation.place}"


def blocks(args):
    """Layout paths from the command line, each with the top cell named after it, if any."""
    named = []
    for arg in args:
        if arg.lower().endswith(LAYOUT_SUFFIXES):
            named.append([arg, None])
        elif named and named[-1][1] is None:
            named[-1][1] = arg
        else:
            raise RuleCheckError(f"{arg} follows no layout file (one ending in {', '.join(LAYOUT_SUFFIXES)})")
    return named


def check(path, top):
    layout, cell = load(path, top)
    nplus, ties = latchup_layers(layout, cell)
    return {"cell": cell.name, "latchup": lu_b(layout, cell.name), "metal": wide_metal(layout, cell.name),
            "nplus": nplus.count(), "ties": ties.count()}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("usage: python3 -m layout.check_rules GDS [TOPCELL] [GDS [TOPCELL] ...]", file=sys.stderr)
        return 2
    try:
        results = [check(path, top) for path, top in blocks(args)]
    except RuleCheckError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 1

    # Figures, summed over the blocks
    latchup = [v for result in results for v in result["latchup"]]
    metal = [v for result in results for v in result["metal"]]
    print(f"lu_b_violations = {len(latchup)}")
    for rule in SPACING_RULES:
        print(f"{figure_name(rule.name)} = {sum(v.rule == rule.name for v in metal)}")
    print(f"wide_metal_violations = {len(metal)}")

    for result in results:
        print(f"{result['cell']}: {len(result['latchup'])} LU.b and {len(result['metal'])} wide-metal violations; "
              f"{result['nplus']} N+ areas outside NWell, {result['ties']} substrate ties")

    # First places of each rule, block by block
    for result in results:
        found_here = result["latchup"] + result["metal"]
        for name in ["LU.b"] + [rule.name for rule in SPACING_RULES]:
            found = [v for v in found_here if v.rule == name]
            for violation in found[:PLACES_SHOWN]:
                print(f"{result['cell']}: {describe(violation)}")
            if len(found) > PLACES_SHOWN:
                print(f"{result['cell']}: {name}: {len(found) - PLACES_SHOWN} more places")
    return 0


if __name__ == "__main__":
    sys.exit(main())
