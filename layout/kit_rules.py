import sys

import numpy
import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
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

# RULES: layer, line wider than (um), parallel run above (um), least space (um)
LU_B_UM = 20.0
WIDE_LINE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (rule, metal, width, run, space)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
    for rule, width, run, space in (("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# Grid of the points sampled inside each N+ area, and a bound on their count
SAMPLE_STEP_UM = 0.25
SAMPLE_LIMIT = 400000


class LayoutError(Exception):
    pass


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def sample_points(polygons, dbu):
    """Vertices of each polygon and a grid of points inside it, in um."""
    step = max(1, int(round(SAMPLE_STEP_UM / dbu)))
    points = []
    for polygon in polygons:
        points.extend((p.x, p.y) for p in polygon.each_point_hull())
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                if polygon.inside(db.Point(x, y)):
                    points.append((x, y))
                    if len(points) > SAMPLE_LIMIT:
                        raise LayoutError(f"more than {SAMPLE_LIMIT} N+ sample points")
    return numpy.array(points, dtype=float) * dbu


def edge_array(polygons, dbu):
    edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for polygon in polygons for e in polygon.each_edge()]
    return numpy.array(edges, dtype=float) * dbu


def nearest_distance(points, edges):
    """Distance of each point to the nearest edge of the set."""
    start = edges[:, 0:2]
    direction = edges[:, 2:4] - start
    length2 = numpy.maximum((direction ** 2).sum(axis=1), 1e-18)
    best = numpy.full(len(points), numpy.inf)
    for first in range(0, len(points), 2000):
        chunk = points[first:first + 2000, None, :]
        t = numpy.clip(((chunk - start) * direction).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + t[:, :, None] * direction
        distance = numpy.sqrt(((chunk - foot) ** 2).sum(axis=2)).min(axis=1)
        best[first:first + 2000] = distance
    return best


def measure_lu_b(layout, top):
    """Greatest distance from any part of N+ Activ outside NWell to a contacted substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        raise LayoutError("no N+ Activ outside NWell, so the layers are not those of SG13G2")
    if ties.is_empty():
        return float("inf"), nplus.count()
    points = sample_points(list(nplus.each()), dbu)
    return float(nearest_distance(points, edge_array(list(ties.each()), dbu)).max()), nplus.count()


def measure_wide_space(layout, top, metal, width, run, search):
    """Least space beside a line wider than WIDTH over a parallel run above RUN, or None."""
    dbu = layout.dbu
    shapes = region(layout, top, METALS[metal])
    half = int(round(width / 2 / dbu)) + 1
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return None
    wide_border = wide.sized(1)
    pairs = shapes.space_check(int(round(search / dbu)), False, db.Metrics.Euclidian,
                               None, int(round(run / dbu)) + 1, None)
    least = None
    for pair in pairs.each():
        touched = db.Edges([pair.first, pair.second]).interacting(wide_border)
        if touched.is_empty():
            continue
        distance = pair.distance() * dbu
        least = distance if least is None else min(least, distance)
    return least


def main(arguments):
    if len(arguments) != 1:
        print("usage: kit_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        layout, top = read_layout(arguments[0])
        failures = 0

        distance, areas = measure_lu_b(layout, top)
        verdict = "pass" if distance <= LU_B_UM else "FAIL"
        failures += verdict == "FAIL"
        if distance == float("inf"):
            print(f"LU.b {verdict}: {areas} N+ areas and no contacted substrate tie")
        else:
            print(f"LU.b {verdict}: farthest N+ point {distance:.2f} um from a substrate tie, limit {LU_B_UM} um, {areas} N+ areas")
        print(f"lu_b_max_um = {distance:.3f}")

        for rule, metal, width, run, space in WIDE_LINE_RULES:
            least = measure_wide_space(layout, top, metal, width, run, 2 * space)
            if least is None:
                print(f"{rule} {metal} pass: no line wider than {width} um has a neighbour within {2 * space:.2f} um")
                continue
            verdict = "pass" if least >= space - 1e-6 else "FAIL"
            failures += verdict == "FAIL"
            print(f"{rule} {metal} {verdict}: least space {least:.3f} um beside a line wider than {width} um, limit {space} um")
            print(f"{rule.replace('.', '_').lower()}_{metal.lower()}_space_um = {least:.3f}")

        print(f"kit_rules_failures = {failures}")
        return 1 if failures else 0
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
