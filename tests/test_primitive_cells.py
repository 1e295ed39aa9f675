import re

import klayout.db as db
import pytest

from elmpac import schematic, tech
from elmpac.blocks import pipeline, primitive_cells
from elmpac.checks import ring_closure
from elmpac.geometry import Box, Shapes
from elmpac.primitives import dummy, mim, ring, tiler


def layout():
    found = db.Layout()
    found.dbu = 0.001
    return found


@pytest.mark.parametrize("name", sorted(primitive_cells.CELLS))
def test_cell_ports_match_schematic(kit, name):
    holder = layout()
    made = primitive_cells.CELLS[name](kit, tech.sizes(kit.name), holder)
    texts = set()
    for index in made.cell.layout().layer_indexes():
        texts |= {shape.text_string for shape in made.cell.shapes(index).each() if shape.is_text()}
    ports = re.search(rf"^\.subckt {name} (.*)$", schematic.SCHEMATICS[name](kit.name), re.M).group(1).split()
    assert texts == set(ports)


def drawn_inside_boundary(tech_, cell, box):
    """Whether every drawn layer of the cell and its subcells lies within box, and the boundary layer is box."""
    boundary = cell.layout().find_layer(*tech_.layer("boundary"))
    found = db.Box()
    for index in cell.layout().layer_indexes():
        if index != boundary:
            found += cell.bbox(index)
    inside = db.Box(box.left, box.bottom, box.right, box.top)
    return not found.empty() and inside.contains(found.p1) and inside.contains(found.p2) and \
        cell.bbox(boundary) == inside


@pytest.mark.parametrize("name", sorted(primitive_cells.CELLS))
def test_drawing_lies_inside_the_boundary(kit, name):
    holder = layout()
    made = primitive_cells.CELLS[name](kit, tech.sizes(kit.name), holder)
    assert drawn_inside_boundary(kit, made.cell, made.box)

    # a copy with one shape past the boundary's right edge must fail
    poly = holder.layer(*kit.layer("poly"))
    made.cell.shapes(poly).insert(db.Box(made.box.right - 100, 0, made.box.right + 5, 200))
    assert not drawn_inside_boundary(kit, made.cell, made.box)


def test_tiler_pitch_is_the_bounding_box(kit):
    cell = pipeline.draw(kit, tech.sizes(kit.name))
    box = cell.box
    places = tiler.places(box, 3, 4)
    assert len(places) == 12
    for place in places:
        corners = [tiler.point(place, x, y) for x, y in ((0, 0), (box.width, box.height))]
        xs, ys = sorted(x for x, _ in corners), sorted(y for _, y in corners)
        assert xs == [place.column * box.width, (place.column + 1) * box.width]
        assert ys == [place.row * box.height, (place.row + 1) * box.height]
        assert place.mirror_x == (place.column % 2 == 1) and place.mirror_y == (place.row % 2 == 1)


def test_tiler_mirrors_neighbours_onto_shared_edges():
    box = Box(0, 0, 1000, 2000)
    first, second = tiler.places(box, 1, 2)
    # a point 100 nm from the right edge lands 100 nm either side of the shared edge
    assert tiler.point(first, 900, 5)[0] == 900
    assert tiler.point(second, 900, 5)[0] == 1100


def test_tiler_refuses_an_offset_cell():
    with pytest.raises(ValueError):
        tiler.places(Box(10, 0, 1000, 2000), 2, 2)


def test_substrate_ring_is_closed(tmp_path, kit):
    shapes = Shapes()
    inner = Box(0, 0, 3000, 2000)
    guard = ring.substrate_ring(kit, shapes, inner)
    assert guard.outer == inner.grow(ring.tap_width(kit))
    found = layout()
    shapes.write(kit, found, "top")
    path = tmp_path / "ring.gds"
    found.write(str(path))
    rings = [{"name": "substrate", "layer": list(kit.layer("tap")), "inside": [1.5, 1.0], "inner": [0, 0, 3, 2],
              "outer": [edge / 1000 for edge in (guard.outer.left, guard.outer.bottom, guard.outer.right,
                                                 guard.outer.top)]}]
    assert ring_closure.check(str(path), rings) == []


def test_rings_of_both_kinds_carry_their_implant_and_well(kit):
    shapes = Shapes()
    ring.nwell_ring(kit, shapes, Box(0, 0, 4000, 4000))
    well = shapes.region("nwell")
    assert well.count() == 1 and well.holes().count() == 1
    assert (well.bbox().width() - 4000) // 2 >= ring.tap_width(kit) + kit.rule("nwell_ntap_enclosure")
    shapes = Shapes()
    ring.substrate_ring(kit, shapes, Box(0, 0, 4000, 4000))
    assert shapes.region("pimplant").count() == 1


def test_dummy_terminals_are_joined(kit):
    shapes = Shapes()
    device = dummy.draw(kit, shapes, "n", 1000, kit.snap(kit.devices["min_length"]), 0, 0)
    conductor = shapes.region(kit.first_conductor)
    assert conductor.count() == 1
    for strip, _ in device.columns:
        assert conductor.interacting(db.Region(db.Box(strip.left, strip.bottom, strip.right, strip.top))).count() == 1


def test_mim_dummy_ring(kit):
    shapes = Shapes()
    plate = Box(0, 0, 10000, 8000)
    sheet = mim.dummy_ring(kit, shapes, plate)
    plates = shapes.boxes["mim"]
    assert len(plates) == 4
    space = kit.rule("space", "mim")
    region = db.Region([db.Box(box.left, box.bottom, box.right, box.top) for box in plates] +
                       [db.Box(plate.left, plate.bottom, plate.right, plate.top)])
    assert region.space_check(space).count() == 0
    assert all(min(box.width, box.height) >= kit.rule("width", "mim") for box in plates)
    enclosure = kit.rule("bottom_enclosure", "mim")
    assert all(sheet.left <= box.left - enclosure and sheet.right >= box.right + enclosure
               and sheet.bottom <= box.bottom - enclosure and sheet.top >= box.top + enclosure for box in plates)
    # the top conductor of the dummies keeps clear of the live plate
    live = db.Region(db.Box(plate.left, plate.bottom, plate.right, plate.top))
    assert shapes.region(kit.mim["top"]).interacting(live).count() == 0
