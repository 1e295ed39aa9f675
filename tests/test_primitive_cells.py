import re
from pathlib import Path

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
def test_cell_ports_match_schematic(kit, name, netlisted):
    holder = layout()
    made = primitive_cells.CELLS[name](kit, tech.sizes(kit.name), holder)
    texts = set()
    for index in made.cell.layout().layer_indexes():
        texts |= {shape.text_string for shape in made.cell.shapes(index).each() if shape.is_text()}
    ports = schematic.read_netlist((netlisted[kit.name][1] / f"{name}.spice").read_text())[name].ports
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


def gapped(gap, space):
    """A top cell holding two boxes gap apart on layer 1/0, and the region that close_gaps adds for space."""
    found = layout()
    top = found.create_cell("top")
    index = found.layer(1, 0)
    top.shapes(index).insert(db.Box(0, 0, 1000, 3000))
    top.shapes(index).insert(db.Box(1000 + gap, 0, 2000 + gap, 3000))
    return tiler.close_gaps(top, index, space), db.Region(top.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("gap, joined", [(800, True), (6295, True), (6300, False), (9000, False)])
def test_close_gaps_joins_only_gaps_under_the_spacing(gap, joined):
    added, merged = gapped(gap, 6300)
    assert (merged.count() == 1) == joined
    if joined:
        assert (added ^ db.Region(db.Box(1000, 0, 1000 + gap, 3000))).is_empty()
    else:
        assert added.is_empty()


def test_tiler_of_an_isolated_cell_joins_its_deep_nwells(sky130):
    # facing deep n-wells of the cells mirrored onto a shared edge end up in one piece, those apart stay apart,
    # and every vpw line is labelled on a top-row cell
    sizes = tech.check_sizes(sky130, tech.read(Path(__file__).parent / "cases" / "sizes_sky130_guide.toml"))
    holder = layout()
    made = primitive_cells.prim_tiler(sky130, sizes, holder)
    deep = db.Region(made.cell.begin_shapes_rec(holder.layer(*sky130.layer("deep_nwell")))).merged()
    assert deep.space_check(sky130.rule("deep_nwell_space")).is_empty()
    # columns 1 and 2 face at their left edges and rows 1 and 2 at their bottom edges, so column 0 holds two pieces
    # (row 0, rows 1 and 2) and columns 1 and 2 two more
    assert deep.count() == 4
    unit = pipeline.draw(sky130, sizes).box
    corner = db.Point(2 * unit.width, 2 * unit.height)
    assert deep.interacting(db.Region(db.Box(corner, corner).enlarged(1))).count() == 1
    texts = [shape.text_string for shape in made.cell.each_shape(holder.layer(*sky130.label(sky130.crossing_conductor)))
             if shape.is_text()]
    assert texts.count(pipeline.PWELL_PORT) == primitive_cells.TILE[1]


def test_tiler_keeps_neighbours_wells_clear_of_each_deep_nwell(sky130):
    # a well of a neighbour that does not join a deep n-well's own keeps the kit's spacing from it (the wide table
    # has its deep n-well under the write band only, with the read switch's well above it)
    sizes = tech.check_sizes(sky130, tech.read(Path(__file__).parent / "cases" / "sizes_sky130_wide.toml"))
    holder = layout()
    made = primitive_cells.prim_tiler(sky130, sizes, holder)
    deep = db.Region(made.cell.begin_shapes_rec(holder.layer(*sky130.layer("deep_nwell")))).merged()
    wells = db.Region(made.cell.begin_shapes_rec(holder.layer(*sky130.layer("nwell")))).merged()
    space = sky130.rule("deep_nwell_nwell_space")
    assert deep.count() > 0
    for piece in deep.each():
        own = db.Region(piece)
        others = wells.not_interacting(own)
        assert own.separation_check(others, space).is_empty()
    # a copy with a well just inside the spacing above a deep n-well fails
    box = deep.bbox()
    wells.insert(db.Box(box.left, box.top + space - sky130.grid, box.left + 1000, box.top + space + 1000))
    assert any(not db.Region(piece).separation_check(wells.merged().not_interacting(db.Region(piece)), space).is_empty()
               for piece in deep.each())
