"""Checks that every guard ring in a GDS is a closed loop around its contents.

The generator lists the rings it drew in CELL.rings.json beside the GDS, each with its layer and a point
inside its contents. A ring is closed when exactly one merged polygon of its layer holds that point in a
hole. Otherwise the check rebuilds the frame the ring should fill and reports where it is not drawn.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import klayout.db as db


class RingError(Exception):
    """An input the check cannot judge."""


def read_rings(path):
    path = Path(path)
    try:
        rings = json.loads(path.read_text())
    except OSError as error:
        raise RingError(f"{path}: cannot read the rings list ({error.strerror or error})") from None
    except ValueError as error:
        raise RingError(f"{path}: the rings list is not JSON ({error})") from None
    return ring_entries(rings, path)


def ring_entries(rings, source="rings"):
    """The entries, each held to name, layer and inside."""
    if not isinstance(rings, list):
        raise RingError(f"{source}: the rings list is not a list")
    if not rings:
        raise RingError(f"{source}: the rings list is empty, so there is nothing to judge")
    for index, ring in enumerate(rings):
        if not isinstance(ring, dict):
            raise RingError(f"{source}: entry {index} is not an object")
        for key in ("name", "layer", "inside"):
            if key not in ring:
                raise RingError(f"{source}: entry {index} has no {key}")
        name = ring["name"]
        if not isinstance(name, str) or not name:
            raise RingError(f"{source}: entry {index} has no usable name: {name!r}")
        if not pair_of(ring["layer"], int):
            raise RingError(f"{source}: ring {name}: layer {ring['layer']!r} is not [layer, datatype]")
        if not pair_of(ring["inside"], (int, float)):
            raise RingError(f"{source}: ring {name}: inside {ring['inside']!r} is not [x_um, y_um]")
    return rings


def pair_of(value, kinds):
    return (isinstance(value, list) and len(value) == 2
            and all(isinstance(item, kinds) and not isinstance(item, bool) and math.isfinite(item)
                    for item in value))


def open_cell(gds_path, cell=None):
    """(layout, cell): the named cell, else the file's only top cell."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise RingError(f"{gds_path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise RingError(f"{gds_path}: cannot read the GDS ({error})") from None
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise RingError(f"{gds_path}: has no cell {cell}")
        return layout, found
    tops = layout.top_cells()
    if not tops:
        raise RingError(f"{gds_path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RingError(f"{gds_path}: has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def ring_failures(layout, cell, rings):
    failures = []
    for ring in rings:
        layer, datatype = ring["layer"]
        index = layout.find_layer(layer, datatype)
        drawn = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        x, y = ring["inside"]
        point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
        enclosing = [polygon for polygon in drawn.each()
                     if db.Polygon(list(polygon.each_point_hull())).inside(point) and not polygon.inside(point)]
        if len(enclosing) == 1:
            continue
        where = f"guard ring {ring['name']} of {cell.name}"
        if enclosing:
            failures.append(f"{where} is not alone: {len(enclosing)} rings on {layer}/{datatype} "
                            f"enclose ({x:.3f}, {y:.3f})")
            continue
        found = ring_pieces(drawn, point)
        if found is None:
            failures.append(f"{where} is missing")
            continue
        gap = gap_centre(drawn, *found)
        if gap is None:
            failures.append(f"{where} does not enclose its inside point ({x:.3f}, {y:.3f})")
        else:
            failures.append(f"{where} is open at ({gap.x * layout.dbu:.3f}, {gap.y * layout.dbu:.3f})")
    return failures


def reach(polygon, point):
    """Half the side of the least square around the point that meets the polygon's bounding box."""
    box = polygon.bbox()
    return max(box.left - point.x, point.x - box.right, box.bottom - point.y, point.y - box.top, 0)


def ring_pieces(drawn, point):
    """(pieces, bounds) of the ring around the point, None where no ring is near."""
    # the pieces are the polygons clear of the point that a square grown around the point meets, up to
    # the first size at which their joint bounding box holds the point
    candidates = sorted((polygon for polygon in drawn.each() if not polygon.inside(point)),
                        key=lambda polygon: reach(polygon, point))
    bounds = db.Box()
    for count, polygon in enumerate(candidates, 1):
        bounds += polygon.bbox()
        if count < len(candidates) and reach(candidates[count], point) == reach(polygon, point):
            continue
        if bounds.left < point.x < bounds.right and bounds.bottom < point.y < bounds.top:
            return candidates[:count], bounds
    return None


def gap_centre(drawn, pieces, bounds):
    """The centre of the largest undrawn part of the ring's frame, None where the frame is whole."""
    # ring width, from the pieces on the border of the bounds; pieces off it are contents
    border = [polygon for polygon in pieces if not polygon.bbox().inside(bounds.enlarged(-1, -1))]
    limit = max(bounds.width(), bounds.height()) + 1
    pairs = db.Region(border).width_check(limit, False, db.Metrics.Projection)
    width = min(pair.distance() for pair in pairs.each())

    # expected frame less drawn
    frame = db.Region(bounds) - db.Region(bounds.enlarged(-width, -width))
    missing = list((frame - drawn).merged().each())
    if not missing:
        return None
    return max(missing, key=lambda polygon: polygon.area()).bbox().center()


def check(gds_path, rings, cell=None):
    """Failure messages, empty when every ring is closed. rings is the list or the path of its JSON."""
    layout, top = open_cell(gds_path, cell)
    rings = read_rings(rings) if isinstance(rings, (str, os.PathLike)) else ring_entries(rings)
    return ring_failures(layout, top, rings)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks that each guard ring listed beside a GDS is closed.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check; the file's only top cell by default")
    parser.add_argument("--rings", help="the rings list; GDS.rings.json by default")
    args = parser.parse_args(argv)
    rings_path = args.rings or str(Path(args.gds).with_suffix(".rings.json"))
    try:
        layout, top = open_cell(args.gds, args.cell)
        rings = read_rings(rings_path)
        failures = ring_failures(layout, top, rings)
    except RingError as error:
        print(f"ring closure: cannot judge: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(failure)
    if failures:
        return 1
    print(f"ring closure: {len(rings)} rings closed in {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
