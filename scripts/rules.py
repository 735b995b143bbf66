"""Two of the kit's rules measured on our own: latch-up tie distance (LU.b) and wide-metal spacing."""

import math
import os
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_DISTANCE_UM = 20.0

# (layer names, wider than, run above, space), all in um
SPACING = [
    ("M1.wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mx.wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("M1.huge", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mx.huge", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_check(layout, cell):
    """N+ outside a well farther than 20 um from a contacted p+ substrate tie."""
    activ, psd, nwell = (region(layout, cell, pair) for pair in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    # a 64-gon inscribed in the 20 um circle, so a piece inside it is truly within 20 um
    radius = TIE_DISTANCE_UM / layout.dbu
    corners = [2 * math.pi * step / 64 for step in range(64)]
    circle = db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in corners])
    reach = ties.minkowski_sum(circle).merged()
    far = n_plus - reach
    areas = [polygon.area() * layout.dbu**2 for polygon in far.each()]
    return {"count": len(areas), "worst": max(areas, default=0.0), "unit": "um2 of N+ beyond reach"}


def spacing_check(layout, cell, names, wider, run, space):
    """Spaces under `space` beside a line wider than `wider`, over a run above `run`."""
    dbu = layout.dbu
    found = []
    for name in names:
        metal = region(layout, cell, METALS[name])
        half = round(wider / 2 / dbu)
        # only the parts wider than `wider` survive an erosion by half of it, plus one grid step
        wide = metal.sized(-half - 1).sized(half + 1) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(
            round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None
        )
        # a band one grid step either side of the wide parts' outline
        band = wide.edges().extended(1, 1, 1, 1, False)
        for pair in pairs.each():
            if all(db.Edges([edge]).inside_part(band).is_empty() for edge in (pair.first, pair.second)):
                continue
            found.append(pair.distance() * dbu)
    return {"count": len(found), "worst": min(found, default=math.inf), "unit": "um of space"}


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    results = {"LU.b": tie_check(layout, cell)}
    for rule, names, wider, run, space in SPACING:
        results[rule] = spacing_check(layout, cell, names, wider, run, space)
    return results


def main(arguments):
    if not arguments:
        raise RuleError("usage: rules.py LAYOUT.gds [CELL] ...")
    failed = False
    for argument in arguments:
        path, _, cell_name = argument.partition(":")
        for rule, result in check(path, cell_name or None).items():
            status = "clean" if result["count"] == 0 else "violated"
            failed |= result["count"] > 0
            worst = "" if result["count"] == 0 else f", worst {result['worst']:.3f} {result['unit']}"
            print(f"{path} {rule}: {status}, {result['count']} places{worst}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
