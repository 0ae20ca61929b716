"""Two kit rules measured on a drawn GDS: the substrate-tie reach (LU.b) and the space beside wide metal."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: every part of an N+ area outside a well within this reach of a substrate tie
TIE_REACH_UM = 20.0

# space beside a wide line: (layer, width over, parallel run over, space), in um
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    *[(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[(name, 10.0, 10.0, 0.60) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# how far beyond a rule we look for a neighbour
WINDOW_UM = 2.0


def load(path, cell_name):
    """The layout and its named top cell; a missing file, cell or unreadable GDS raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def well_free(layout, cell):
    """The substrate outside every n-well and p-well block, as the kit's deck derives it."""
    chip = db.Region(cell.bbox())
    return chip - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)


def nplus_and_ties(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = well_free(layout, cell)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def sample_points(polygons, dbu, step_um):
    """Vertices of every polygon and a grid of points inside it, in um."""
    points = []
    step = max(1, int(round(step_um / dbu)))
    for polygon in polygons.each():
        points += [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                if polygon.inside(db.Point(x, y)):
                    points.append((x * dbu, y * dbu))
    return np.array(points, dtype=float).reshape(-1, 2)


def distance_to_edges(points, edges):
    """Euclidean distance from each point to the nearest of the segments (x1, y1, x2, y2)."""
    start, end = edges[:, :2], edges[:, 2:]
    span = end - start
    length2 = np.maximum((span * span).sum(axis=1), 1e-18)
    best = np.full(len(points), np.inf)
    for first in range(0, len(points), 2048):
        chunk = points[first:first + 2048, None, :]
        t = np.clip(((chunk - start) * span).sum(axis=2) / length2, 0.0, 1.0)
        nearest = start + t[..., None] * span
        best[first:first + 2048] = np.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def tie_distance_um(nplus, ties, dbu, step_um=0.1):
    """Largest distance from any point of the N+ areas to the nearest substrate tie.

    Points inside a tie count as zero. The N+ areas are sampled on a grid of
    step_um plus their vertices, so the figure is exact to about step_um.
    """
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    points = sample_points(nplus - ties, dbu, step_um)
    if len(points) == 0:
        return 0.0
    edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ties.edges().each()], dtype=float) * dbu
    return float(distance_to_edges(points, edges).max())


def wide_space_um(metal, dbu, wide_over, run_over, window):
    """Smallest space from a part of a shape wider than wide_over to another shape, over a run above run_over.

    Only separate shapes count; a notch within one shape is left to the kit's
    deck. Returns None when no neighbour lies within window.
    """
    half = int(round(wide_over / 2 / dbu)) + 1
    run = int(round(run_over / dbu)) + 1
    reach = int(round(window / dbu))
    best = None
    for polygon in metal.each():
        shape = db.Region(polygon)
        wide = shape.sized(-half).sized(half) & shape
        if wide.is_empty():
            continue
        near = db.Region(wide.bbox().enlarged(2 * reach, 2 * reach))
        others = (metal - shape) & near
        pairs = wide.separation_check(others, reach, False, db.Metrics.Projection, None, run, None)
        for pair in pairs.each():
            space = pair.distance() * dbu
            best = space if best is None else min(best, space)
    return best


def measure(path, cell_name):
    """Figures of both rules: worst distance and margin of LU.b, and each wide-space rule's margin."""
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    nplus, ties = nplus_and_ties(layout, cell)
    reach = tie_distance_um(nplus, ties, dbu)
    figures = {"tie_distance_um": reach, "tie_margin_um": TIE_REACH_UM - reach}
    rows = []
    for name, wide_over, run_over, space in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        found = wide_space_um(metal, dbu, wide_over, run_over, space + WINDOW_UM)
        rows.append((name, wide_over, run_over, space, found))
    return figures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        figures, rows = measure(args.gds, args.cell)
    except (OSError, ValueError) as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_worst_um = {figures['tie_distance_um']:.2f}")
    print(f"lu_b_margin_um = {figures['tie_margin_um']:.2f}")
    margins = []
    for name, wide_over, run_over, space, found in rows:
        label = f"{name} wider than {wide_over:g} um, run over {run_over:g} um, rule {space:g} um"
        if found is None:
            print(f"{label}: no neighbour within {space + WINDOW_UM:g} um")
        else:
            margins.append(found - space)
            print(f"{label}: smallest space {found:.3f} um, margin {found - space:+.3f} um")
    if margins:
        print(f"wide_space_margin_um = {min(margins):.3f}")
    else:
        print("wide_space_margin_um: no wide line has a neighbour within its window")
    return 0


if __name__ == "__main__":
    sys.exit(main())
