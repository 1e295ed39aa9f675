"""The mirrored tiler: rows and columns of one cell at exactly its bounding box.

Odd columns are mirrored in x and odd rows in y, so that neighbours share their edges' halves of every spacing.
"""

from dataclasses import dataclass

import klayout.db as db


@dataclass(frozen=True)
class Place:
    row: int
    column: int
    mirror_x: bool
    mirror_y: bool
    x: int       # where the cell's own (0, 0) lands
    y: int


def places(box, rows, columns):
    """Every placement of a cell whose boundary is box (lower left at 0, 0)."""
    if box.left != 0 or box.bottom != 0:
        raise ValueError("the tiled cell's boundary must start at (0, 0)")
    found = []
    for row in range(rows):
        for column in range(columns):
            mirror_x, mirror_y = column % 2 == 1, row % 2 == 1
            x = (column + 1) * box.width if mirror_x else column * box.width
            y = (row + 1) * box.height if mirror_y else row * box.height
            found.append(Place(row, column, mirror_x, mirror_y, x, y))
    return found


def transform(place):
    """The KLayout transformation of a placement."""
    if place.mirror_x and place.mirror_y:
        rotation = db.Trans.R180
    elif place.mirror_x:
        rotation = db.Trans.M90
    elif place.mirror_y:
        rotation = db.Trans.M0
    else:
        rotation = db.Trans.R0
    return db.Trans(rotation, place.x, place.y)


def point(place, x, y):
    """Where a point of the cell lands."""
    moved = transform(place) * db.Point(x, y)
    return moved.x, moved.y


def tile(top, cell, box, rows, columns):
    """Instances of cell in top; returns the placements."""
    found = places(box, rows, columns)
    for place in found:
        top.insert(db.CellInstArray(cell.cell_index(), transform(place)))
    return found


def close_gaps(top, layer, space):
    """Shapes on layer in top that fill every gap narrower than space between the tiled cells' shapes of that
    layer, so that wells which the kit keeps far apart or merged merge across the cells' edges. Returns the added
    region. A cell must keep its own shapes of the layer either that far from the edges that face their
    neighbours' or close enough for them to be joined."""
    layout = top.layout()
    drawn = db.Region(top.begin_shapes_rec(layer)).merged()
    reach = (space - 1) // 2
    joined = drawn.sized(reach).sized(-reach).merged()
    added = joined - drawn
    top.shapes(layer).insert(added)
    return added
