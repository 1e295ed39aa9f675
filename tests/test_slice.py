import json
from pathlib import Path

import klayout.db as db
import pytest

from elmpac import build, tech
from elmpac.blocks import pipeline
from elmpac.checks import ring_closure
from elmpac.geometry import Box, Shapes, new_layout
from elmpac.primitives import mim, ring
from elmpac.views import pins

CASES = Path(__file__).parent / "cases"
# each kit's own table, and the SKY130 first cut, which has no isolated p-well and so no vpw
TABLES = ["sky130", "sg13g2", "sky130_first_cut"]


def table_of(name):
    if name == "sky130_first_cut":
        return "sky130", tech.check_sizes(tech.load("sky130"), tech.read(CASES / "sizes_sky130_first_cut.toml"), name)
    return name, tech.sizes(name)


@pytest.fixture(scope="module", params=TABLES)
def sliced(request):
    kit, table = table_of(request.param)
    found = tech.load(kit)
    layout = new_layout()
    drawn = pipeline.draw_slice(found, table, layout)
    unit = pipeline.draw(found, table)
    return found, table, layout, drawn, unit


def array_of(drawn, unit):
    """The array's box in the slice: the union of the placed storage cells."""
    boxes = [instance.bbox() for instance in drawn.cell.each_inst()]
    box = boxes[0]
    for other in boxes[1:]:
        box += other
    assert box.width() == pipeline.COLUMNS * unit.box.width
    assert box.height() == pipeline.CHANNELS * unit.box.height
    return Box(box.left, box.bottom, box.right, box.top)


def test_pins_are_the_ports_in_order(sliced):
    _, table, _, drawn, _ = sliced
    assert [pin.name for pin in drawn.pins] == pipeline.slice_ports(table["pipeline_cell"])
    assert ("vpw" in pipeline.slice_ports(table["pipeline_cell"])) == table["pipeline_cell"].get("isolated_pwell", False)


def test_each_port_labelled_once_on_its_pin(sliced):
    found, _, layout, drawn, _ = sliced
    labels = {}
    for pin in drawn.pins:
        index = layout.find_layer(*found.label(pin.conductor))
        for shape in drawn.cell.shapes(index).each():
            if shape.is_text() and shape.text.string == pin.name:
                labels.setdefault(pin.name, []).append(shape.text.trans.disp)
    assert sorted(labels) == sorted(pin.name for pin in drawn.pins)
    for pin in drawn.pins:
        (point,) = labels[pin.name]
        assert pin.box.left <= point.x <= pin.box.right and pin.box.bottom <= point.y <= pin.box.top


def test_signal_pins_reach_the_boundary(sliced):
    found, _, _, drawn, unit = sliced
    array = array_of(drawn, unit)
    for pin in drawn.pins:
        base = pin.name.split("[")[0]
        if base in ("wbus", "rbus"):
            assert pin.conductor == found.bus_conductor
            assert (pin.box.left, pin.box.right) == (0, array.left)
        elif base in pipeline.COLUMN_LINES:
            assert pin.conductor == found.crossing_conductor
            assert (pin.box.bottom, pin.box.top) == (0, array.bottom)
        else:
            assert base in ("vdd", "vss", pipeline.PWELL_PORT)


def test_cells_tiled_inside_the_rings(sliced):
    _, _, _, drawn, unit = sliced
    array = array_of(drawn, unit)
    assert len(list(drawn.cell.each_inst())) == pipeline.CHANNELS * pipeline.COLUMNS
    substrate, nwell = drawn.rings
    assert (substrate.name, substrate.net, nwell.name, nwell.net) == ("substrate", "vss", "nwell", "vdd")
    assert substrate.inner.left < array.left and array.right < substrate.inner.right
    assert substrate.inner.bottom < array.bottom and array.top < substrate.inner.top
    assert nwell.inner.left < substrate.outer.left and substrate.outer.right < nwell.inner.right
    assert nwell.inner.bottom < substrate.outer.bottom and substrate.outer.top < nwell.inner.top
    assert drawn.box.left == 0 and drawn.box.bottom == 0
    assert nwell.outer.left > 0 and nwell.outer.top < drawn.box.top


def test_dummy_plates_stand_where_mirrored_neighbours_would(sliced):
    found, _, layout, drawn, unit = sliced
    array = array_of(drawn, unit)
    plate = unit.mim.plate
    dummies = db.Region(drawn.cell.shapes(layout.find_layer(*found.layer("mim")))).merged()
    assert dummies.count() == 4
    pieces = [polygon.bbox() for polygon in dummies.each()]
    lying = sorted((box for box in pieces if box.width() > box.height()), key=lambda box: box.bottom)
    upright = sorted((box for box in pieces if box.height() > box.width()), key=lambda box: box.left)
    assert [lying[0].top, lying[1].bottom] == [array.bottom - plate.bottom, array.top + plate.bottom]
    assert [upright[0].right, upright[1].left] == [array.left - plate.left, array.right + plate.left]
    substrate = drawn.rings[0]
    assert substrate.inner.left < dummies.bbox().left and dummies.bbox().top < substrate.inner.top


def test_rings_closed_and_one_open_segment_found(sliced, tmp_path, monkeypatch):
    found, table, layout, drawn, _ = sliced
    path = tmp_path / "slice.gds"
    layout.write(str(path))
    entries = [{"name": guard.name, "layer": list(found.layer("tap")),
                "inside": [guard.inner.center[0] / 1000, guard.inner.center[1] / 1000],
                "inner": build.um(guard.inner), "outer": build.um(guard.outer)} for guard in drawn.rings]
    assert ring_closure.check(path, entries, "pipeline_slice") == []

    def three_sides(tech_, shapes, inner, name="substrate"):
        outer = ring._loop(tech_, shapes, "p", inner, ("bottom", "left", "right"))
        return ring.Ring(name, inner, outer, "vss")

    monkeypatch.setattr(ring, "substrate_ring", three_sides)
    opened = new_layout()
    broken = pipeline.draw_slice(found, table, opened)
    path = tmp_path / "open.gds"
    opened.write(str(path))
    failures = ring_closure.check(path, entries, "pipeline_slice")
    assert len(failures) == 1 and failures[0].startswith("guard ring substrate of pipeline_slice is open")
    assert [guard.outer for guard in broken.rings] == [guard.outer for guard in drawn.rings]


def test_build_lists_both_rings(tmp_path):
    build.build("sky130", tmp_path / "sky130", ["pipeline_slice"])
    listed = json.loads((tmp_path / "sky130" / "gds" / "pipeline_slice.rings.json").read_text())
    assert [entry["name"] for entry in listed] == ["substrate", "nwell"]
    assert ring_closure.main([str(tmp_path / "sky130" / "gds" / "pipeline_slice.gds")]) == 0


def test_dummy_frame_without_clearance_is_the_unit_ring(kit):
    plate = Box(0, 0, 20000, 12000)
    ring_shapes, frame_shapes = Shapes(), Shapes()
    assert mim.dummy_ring(kit, ring_shapes, plate) == mim.dummy_frame(kit, frame_shapes,
                                                                       plate.grow(kit.rule("space", "mim")))
    assert ring_shapes.boxes == frame_shapes.boxes


@pytest.mark.parametrize("clear", [0, 500, 2000])
def test_dummy_frame_keeps_its_top_conductor_clear(kit, clear):
    inner = Box(0, 0, 30000, 20000)
    shapes = Shapes()
    sheet = mim.dummy_frame(kit, shapes, inner, clear)
    top = shapes.region(kit.mim["top"])
    assert (top & db.Region(db.Box(*[inner.left - clear + 1, inner.bottom - clear + 1, inner.right + clear - 1,
                                     inner.top + clear - 1]))).is_empty()
    plates = shapes.region("mim")
    assert (plates & db.Region(db.Box(inner.left, inner.bottom, inner.right, inner.top))).is_empty()
    cuts = shapes.region(kit.mim["top_cut"])
    # every cut lies under the top conductor and over the bottom plate's sheet
    assert (cuts - top).is_empty()
    assert (cuts - db.Region(db.Box(sheet.left, sheet.bottom, sheet.right, sheet.top))).is_empty()
    # cuts on a dummy keep the plate's enclosure; the others keep the MIM's cut spacing from it
    enclosure = kit.rule("cut_enclosure", "mim")
    on = cuts & plates
    assert (on - plates.sized(-enclosure)).is_empty()
    assert ((cuts - on).separation_check(plates, kit.rule("cut_space", "mim", absent=0))).is_empty()


def test_pin_list_gives_the_drawn_pins(sliced):
    found, table, _, drawn, _ = sliced
    kit = found.name
    lines = [line for line in pins.pin_list(kit, table).splitlines() if not line.startswith("#")]
    assert lines[0] == f"size {drawn.box.width / 1000:.3f} {drawn.box.height / 1000:.3f}"
    rows = [line.split() for line in lines[1:]]
    assert [row[0] for row in rows] == [pin.name for pin in drawn.pins]
    for row, pin in zip(rows, drawn.pins):
        assert row[3] == pin.conductor
        assert [round(float(value) * 1000) for value in row[4:]] == [pin.box.left, pin.box.bottom, pin.box.right,
                                                                    pin.box.top]
    kinds = {row[0]: (row[1], row[2]) for row in rows}
    assert kinds["wbus[0]"] == ("input", "signal") and kinds["rbus[7]"] == ("output", "signal")
    assert kinds["ren_b[15]"] == ("input", "signal")
    assert kinds["vdd"] == ("inout", "power") and kinds["vss"] == ("inout", "ground")
    if "vpw" in kinds:
        assert kinds["vpw"] == ("inout", "ground")


def test_pin_list_refuses_pins_that_are_not_the_ports(monkeypatch):
    real = pipeline.draw_slice

    def shuffled(*args, **kwargs):
        drawn = real(*args, **kwargs)
        drawn.pins[0], drawn.pins[1] = drawn.pins[1], drawn.pins[0]
        return drawn

    monkeypatch.setattr(pipeline, "draw_slice", shuffled)
    with pytest.raises(tech.KitError, match="are not its ports"):
        pins.pin_list("sg13g2")


def test_committed_pin_lists_are_current():
    assert pins.main(["--check"]) == 0


def test_stale_pin_list_is_named(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pins, "SOURCE", tmp_path)
    (tmp_path / "sg13g2").mkdir()
    (tmp_path / "sg13g2" / "pipeline_slice.pins").write_text("size 1 1\n")
    monkeypatch.setattr(pins.benches, "PROJECT", tmp_path)
    assert pins.main(["sg13g2", "--check"]) == 1
    assert "sg13g2/pipeline_slice.pins" in capsys.readouterr().err
    assert pins.main(["nokit"]) == 2


def cuts_in(region, box):
    return sum(1 for polygon in region.each() if box.contains(polygon.bbox().center()))


def test_both_rings_tied_along_every_side(sliced):
    found, _, layout, drawn, _ = sliced
    cut, _ = found.above(found.first_conductor)
    region = db.Region(drawn.cell.shapes(layout.find_layer(*found.layer(cut))))
    for guard, strap_ends in zip(drawn.rings, (0, 2)):
        inner, outer = guard.inner, guard.outer
        sides = {"bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
                 "top": db.Box(inner.left, inner.top, inner.right, outer.top),
                 "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
                 "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}
        counts = {side: cuts_in(region, box) for side, box in sides.items()}
        assert counts == {"bottom": pipeline.COLUMNS, "top": pipeline.COLUMNS,
                          "left": pipeline.CHANNELS + strap_ends, "right": pipeline.CHANNELS}, guard.name


def tie_lines(kit, crossing, spots=(0,)):
    shapes = Shapes()
    pipeline._ties(kit, shapes, (None, 0), list(spots), crossing, kit.first_conductor, kit.bus_conductor,
                   {"upright": False})
    cut, _ = kit.above(kit.first_conductor)
    return shapes.boxes[cut], shapes.boxes[kit.bus_conductor]


def test_tie_stays_at_its_spot_when_clear_by_exactly_the_spacing(kit):
    bus = kit.bus_conductor
    (_,), (pad,) = tie_lines(kit, [])
    space = kit.rule("space", bus)
    (cut,), _ = tie_lines(kit, [(bus, pad.right + space, pad.right + space + 500)])
    assert cut.center[0] == 0


@pytest.mark.parametrize("side", ["right", "left"])
def test_tie_moves_clear_of_a_line_one_grid_step_too_near(kit, side):
    bus = kit.bus_conductor
    (_,), (pad,) = tie_lines(kit, [])
    space = kit.rule("space", bus)
    if side == "right":
        line = (bus, pad.right + space - kit.grid, pad.right + space + 500)
    else:
        line = (bus, pad.left - space - 500, pad.left - space + kit.grid)
    _, (moved,) = tie_lines(kit, [line])
    assert moved.center[0] == (-kit.grid if side == "right" else kit.grid)
    assert moved.right + space <= line[1] or moved.left - space >= line[2]


def test_tie_ignores_lines_on_other_conductors(kit):
    (cut,), _ = tie_lines(kit, [(kit.mim["top"], -1000, 1000)])
    assert cut.center[0] == 0


def test_tie_with_no_room_fails(kit):
    with pytest.raises(pipeline.NoRoom, match="no room for a tie near 0 um"):
        tie_lines(kit, [(kit.bus_conductor, -20000, 20000)])
