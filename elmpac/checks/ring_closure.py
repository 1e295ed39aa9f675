"""Checks that each guard ring listed beside a GDS is one closed loop within its own frame."""

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

KEYS = ("name", "layer", "inside", "inner", "outer")


class RingError(Exception):
    """An input the check cannot judge."""


@dataclass
class Ring:
    name: str
    layer: tuple
    inside: db.Point
    inner: db.Box
    outer: db.Box


def read_rings(path, dbu):
    path = Path(path)
    try:
        rings = json.loads(path.read_text())
    except OSError as error:
        raise RingError(f"{path}: cannot read the rings list ({error.strerror or error})") from None
    except ValueError as error:
        raise RingError(f"{path}: the rings list is not JSON ({error})") from None
    return ring_entries(rings, dbu, path)


def ring_entries(rings, dbu, source="rings"):
    """The entries as rings in database units, each held to the format."""
    if not isinstance(rings, list):
        raise RingError(f"{source}: the rings list is not a list")
    if not rings:
        raise RingError(f"{source}: the rings list is empty, so there is nothing to judge")
    found = {}
    for index, entry in enumerate(rings):
        if not isinstance(entry, dict):
            raise RingError(f"{source}: entry {index} is not an object")
        for key in KEYS:
            if key not in entry:
                raise RingError(f"{source}: entry {index} has no {key}")
        name = entry["name"]
        if not isinstance(name, str) or not name:
            raise RingError(f"{source}: entry {index} has no usable name: {name!r}")
        if name in found:
            raise RingError(f"{source}: ring {name}: the name is listed twice (entry {index})")
        found[name] = ring_of(entry, dbu, f"{source}: ring {name}")
    return list(found.values())


def ring_of(entry, dbu, where):
    layer, inside, inner, outer = (entry[key] for key in KEYS[1:])
    if not (numbers(layer, 2, 65535, int) and min(layer) >= 0):
        raise RingError(f"{where}: layer {layer!r} is not [layer, datatype] of two integers from 0 to 65535")

    # coordinates stay well inside the 32-bit database range
    limit = 2**30 * dbu
    if not numbers(inside, 2, limit):
        raise RingError(f"{where}: inside {inside!r} is not [x, y] of two finite numbers in um")
    for key, box in (("inner", inner), ("outer", outer)):
        if not (numbers(box, 4, limit) and box[0] < box[2] and box[1] < box[3]):
            raise RingError(f"{where}: {key} {box!r} is not [left, bottom, right, top] in um "
                            f"with left < right and bottom < top")

    # relations are judged on the database grid the shapes are drawn on
    point = db.Point(*(round(value / dbu) for value in inside))
    inner_box, outer_box = (db.Box(*(round(value / dbu) for value in box)) for box in (inner, outer))
    if not strictly_inside(inner_box, outer_box):
        raise RingError(f"{where}: outer {outer} does not hold inner {inner} with room on every side")
    if not strictly_inside(db.Box(point, point), inner_box):
        raise RingError(f"{where}: inside {inside} is not strictly inside inner {inner}")
    return Ring(entry["name"], tuple(layer), point, inner_box, outer_box)


def numbers(value, count, limit, kinds=(int, float)):
    return (isinstance(value, list) and len(value) == count
            and all(isinstance(item, kinds) and not isinstance(item, bool) and -limit <= item <= limit
                    for item in value))


def strictly_inside(box, bounds):
    return bounds.left < box.left and bounds.bottom < box.bottom and box.right < bounds.right and box.top < bounds.top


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
        index = layout.find_layer(*ring.layer)
        drawn = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        frame = db.Region(ring.outer) - db.Region(ring.inner)
        own = drawn & frame

        # own shapes never cover the inside point, so a hull around it means a hole around it
        if any(db.Polygon(list(polygon.each_point_hull())).inside(ring.inside) for polygon in own.each()):
            continue
        where = f"guard ring {ring.name} of {cell.name}"
        if own.is_empty():
            failures.append(f"{where} is missing")
            continue
        gap = max((frame - own).each(), key=lambda polygon: polygon.area()).bbox().center()
        failures.append(f"{where} is open at ({gap.x * layout.dbu:.3f}, {gap.y * layout.dbu:.3f})")
    return failures


def check(gds_path, rings, cell=None):
    """Failure messages, empty when every ring is closed. rings is the list or the path of its JSON."""
    layout, top = open_cell(gds_path, cell)
    if isinstance(rings, (str, os.PathLike)):
        rings = read_rings(rings, layout.dbu)
    else:
        rings = ring_entries(rings, layout.dbu)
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
        rings = read_rings(rings_path, layout.dbu)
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
