"""Two of the kit's rules measured on our own, latch-up tie distance (LU.b) and wide-metal spacing, and our VSS strap rule."""

import math
import os
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}

# bottom to top, each layer joined to the next
STACK = [
    ("Cont", CONT), ("Metal1", METALS["Metal1"]), ("Via1", (19, 0)), ("Metal2", METALS["Metal2"]),
    ("Via2", (29, 0)), ("Metal3", METALS["Metal3"]), ("Via3", (49, 0)), ("Metal4", METALS["Metal4"]),
    ("Via4", (66, 0)), ("Metal5", METALS["Metal5"]), ("TopVia1", (125, 0)), ("TopMetal1", METALS["TopMetal1"]),
    ("TopVia2", (133, 0)), ("TopMetal2", METALS["TopMetal2"]),
]
LABEL_DATATYPE = 25
GROUND = "VSS"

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


def substrate_ties(layout, cell):
    """Contacted p+ outside a well."""
    activ, psd, nwell = (region(layout, cell, pair) for pair in (ACTIV, PSD, NWELL))
    return ((activ & psd) - nwell).interacting(region(layout, cell, CONT))


def tie_check(layout, cell):
    """N+ outside a well farther than 20 um from a contacted p+ substrate tie."""
    activ, psd, nwell = (region(layout, cell, pair) for pair in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    ties = substrate_ties(layout, cell)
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


def ground_labels(layout, cell):
    """The cell's own VSS texts (not its children's), as (metal name, point in um)."""
    found = []
    for name, (number, _) in METALS.items():
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == GROUND:
                found.append((name, shape.dtext.position()))
    return found


def ground_check(layout, cell):
    """Contacted substrate ties not joined to the top cell's VSS label through metal and vias."""
    labels = ground_labels(layout, cell)
    if not labels:
        raise RuleError(f"cell {cell.name} has no {GROUND} label of its own on a metal's label layer")
    # the substrate, wells and diffusion are left out, so only metal and vias join nets
    netlist = db.LayoutToNetlist(cell.name, layout.dbu)
    conductors = {}
    for name, pair in STACK:
        conductors[name] = region(layout, cell, pair)
        netlist.register(conductors[name], name)
    for name, _ in STACK:
        netlist.connect(conductors[name])
    for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
        netlist.connect(conductors[lower], conductors[upper])
    netlist.extract_netlist()
    ground = db.Region()
    for name, point in labels:
        net = netlist.probe_net(conductors[name], point)
        if net is None:
            raise RuleError(f"cell {cell.name}: {GROUND} label at ({point.x:.3f}, {point.y:.3f}) um sits on no {name}")
        ground += netlist.shapes_of_net(net, conductors["Cont"], True)
    ties = substrate_ties(layout, cell)
    contacts = conductors["Cont"].interacting(ties)
    stray = contacts.not_interacting(ground)
    lookup = db.Shapes()
    lookup.insert(stray)
    counts = []
    for tie in ties.interacting(stray).each():
        counts.append(sum(1 for shape in lookup.each_touching(tie.bbox()) if tie.touches(shape.polygon)))
    result = {"count": len(counts), "worst": max(counts, default=0), "unit": f"contacts off {GROUND} on one tie"}
    if counts:
        first = min((polygon.bbox() for polygon in stray.each()), key=lambda box: (box.left, box.bottom))
        place = first.center().to_dtype(layout.dbu)
        result["where"] = f"first at ({place.x:.3f}, {place.y:.3f}) um"
    return result


RULES = ["LU.b"] + [rule for rule, *_ in SPACING] + ["VSS.metal"]


def check(path, cell_name=None, only=None):
    """Runs the rules named in `only`, or all of them."""
    only = RULES if only is None else list(only)
    unknown = set(only) - set(RULES)
    if unknown:
        raise RuleError(f"no rule {', '.join(sorted(unknown))}")
    layout, cell = load(path, cell_name)
    results = {}
    if "LU.b" in only:
        results["LU.b"] = tie_check(layout, cell)
    for rule, names, wider, run, space in SPACING:
        if rule in only:
            results[rule] = spacing_check(layout, cell, names, wider, run, space)
    if "VSS.metal" in only:
        try:
            results["VSS.metal"] = ground_check(layout, cell)
        except RuleError as error:
            raise RuleError(f"{path}: {error}") from None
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
            worst = ""
            if result["count"]:
                value = result["worst"]
                value = f"{value:.3f}" if isinstance(value, float) else str(value)
                worst = f", worst {value} {result['unit']}"
                if "where" in result:
                    worst += f", {result['where']}"
            print(f"{path} {rule}: {status}, {result['count']} places{worst}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
