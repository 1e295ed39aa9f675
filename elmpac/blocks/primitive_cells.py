"""One small test cell per primitive, each with its ports labelled, for unit DRC, LVS and benches."""

from dataclasses import dataclass, field, replace

import klayout.db as db

from ..geometry import Box, Pin, Shapes
from ..primitives import dummy, mim, mos, ring, tgate, tiler
from . import pipeline


@dataclass
class TestCell:
    cell: object                                # the KLayout top cell
    box: Box
    rings: list = field(default_factory=list)   # ring.Ring, moved with the cell, each on the tap layer


def _finish(tech, layout, name, shapes, box, rings=()):
    """Shapes moved so that the boundary box starts at (0, 0), written as a cell."""
    moved = shapes.transformed(lambda piece: piece.moved(-box.left, -box.bottom))
    boundary = box.moved(-box.left, -box.bottom)
    moved.add("boundary", boundary)
    cell = moved.write(tech, layout, name)
    placed = [replace(item, inner=item.inner.moved(-box.left, -box.bottom),
                      outer=item.outer.moved(-box.left, -box.bottom)) for item in rings]
    return TestCell(cell, boundary, placed)


def _spacing(tech):
    """A clearance that keeps any layer of the contents away from a ring around them."""
    return max(tech.rule("diffusion_space"), tech.rule("space", tech.first_conductor),
               tech.rule("space", tech.bus_conductor), tech.rule("poly_space"))


def _device(tech, shapes, sizes, x, y):
    """A lone nmos with its drain and source on two bus lines and its gate labelled on the first conductor."""
    width, length, fingers = tgate.size(tech, sizes["primitives"]["device"])
    device = mos.draw(tech, shapes, "n", width, length, fingers, x, y)
    lines = mos.lines(tech, shapes, [device], {"d": y + width // 4, "s": y + 3 * width // 4}, "d")
    for pin in lines.values():
        shapes.label_pin(pin)
    shapes.label_pin(Pin("g", tech.first_conductor, device.gate))
    return device


def prim_tgate(tech, sizes, layout):
    shapes = Shapes()
    n, p = tgate.size(tech, sizes["pipeline_cell"]["write_n"]), tgate.size(tech, sizes["pipeline_cell"]["write_p"])
    band = max(n[0], p[0])
    space, width = tech.rule("diffusion_space"), ring.tap_width(tech)
    x = width + space
    switch = tgate.draw(tech, shapes, n, p, x, 0, {"a": band // 4, "b": 3 * band // 4}, "a", band)
    for name, port in (("a", "a"), ("b", "b"), ("gate_n", "gn"), ("gate_p", "gp")):
        shapes.label_pin(switch.pins[name].renamed(port))
    bottom = switch.box.bottom
    top = max(switch.box.top + tech.rule("poly_gate_extension"), switch.nwell.top)
    ptap = ring.tap(tech, shapes, "p", 0, bottom, top)
    ntap_x = switch.pmos.diffusion.right + space
    enclosure = tech.rule("nwell_ntap_enclosure")
    ntap = ring.tap(tech, shapes, "n", ntap_x, bottom + enclosure, top - enclosure)
    nwell = Box(switch.nwell.left, bottom, max(switch.nwell.right, ntap.right + enclosure), top)
    shapes.add("nwell", nwell)
    shapes.label("vss", tech.first_conductor, *ptap.center)
    shapes.label("vdd", tech.first_conductor, *ntap.center)
    box = shapes.bbox().grow(ring.half(tech, max(tech.rule("diffusion_space"), tech.rule("poly_space"))))
    return _finish(tech, layout, "prim_tgate", shapes, box)


def prim_mim(tech, sizes, layout):
    shapes = Shapes()
    table = sizes["pipeline_cell"]
    width = tech.snap(table["mim_width"])
    plate = Box(0, 0, width, mim.length_for(tech, table["mim_ff"], width))
    size = tech.rule("size", tech.mim["top_cut"])
    inset = mim.contact_inset(tech, tech.rule("space", "mim"))
    middle = plate.center[1]
    band = Box(plate.left + inset, middle - size // 2, plate.right - inset, middle - size // 2 + size)
    unit = mim.draw(tech, shapes, plate, contact_band=band)
    sheet = mim.dummy_ring(tech, shapes, plate)
    shapes.add(tech.mim["bottom"], sheet)
    shapes.label("top", tech.mim["top"], *unit.top.center)
    shapes.label("vss", tech.mim["bottom"], sheet.left + tech.grid * 40, sheet.center[1])
    return _finish(tech, layout, "prim_mim", shapes, sheet)


def prim_ring_substrate(tech, sizes, layout):
    shapes = Shapes()
    _device(tech, shapes, sizes, 0, 0)
    inner = shapes.bbox().grow(_spacing(tech))
    guard = ring.substrate_ring(tech, shapes, inner)
    shapes.label("vss", tech.first_conductor, guard.outer.left + ring.tap_width(tech) // 2, guard.outer.center[1])
    box = guard.outer.grow(ring.half(tech, tech.rule("diffusion_space")))
    return _finish(tech, layout, "prim_ring_substrate", shapes, box, [guard])


def prim_ring_nwell(tech, sizes, layout):
    shapes = Shapes()
    device = _device(tech, shapes, sizes, 0, 0)
    space = tech.rule("diffusion_space")
    ptap = ring.tap(tech, shapes, "p", device.diffusion.right + space, device.diffusion.bottom, device.diffusion.top)
    shapes.label("vss", tech.first_conductor, *ptap.center)
    # the well keeps its own spacing from the contents' n diffusion
    inner = shapes.bbox().grow(max(_spacing(tech), tech.rule("nwell_ndiffusion_space") + tech.rule("nwell_width")))
    guard = ring.nwell_ring(tech, shapes, inner)
    shapes.label("vdd", tech.first_conductor, guard.outer.left + ring.tap_width(tech) // 2, guard.outer.center[1])
    box = shapes.bbox().grow(ring.half(tech, tech.rule("nwell_space")))
    return _finish(tech, layout, "prim_ring_nwell", shapes, box, [guard])


def prim_dummies(tech, sizes, layout):
    shapes = Shapes()
    width, length, fingers = tgate.size(tech, sizes["primitives"]["row"])
    space, tap = tech.rule("diffusion_space"), ring.tap_width(tech)
    x = tap + space
    left = dummy.draw(tech, shapes, "n", width, length, x, 0)
    device = mos.draw(tech, shapes, "n", width, length, fingers, left.diffusion.right + space, 0)
    right = dummy.draw(tech, shapes, "n", width, length, device.diffusion.right + space, 0)
    lines = mos.lines(tech, shapes, [device], {"d": width // 4, "s": 3 * width // 4}, "s")
    for pin in lines.values():
        shapes.label_pin(pin)
    shapes.label_pin(Pin("g", tech.first_conductor, device.gate))
    bottom = min(left.poly.bottom, device.poly.bottom)
    top = width + tech.rule("poly_gate_extension")
    taps = [ring.tap(tech, shapes, "p", 0, bottom, top),
            ring.tap(tech, shapes, "p", right.diffusion.right + space, bottom, top)]
    # each dummy's joined terminals run along its gate bar to the tap beside it
    first = tech.first_conductor
    shapes.add(first, Box(taps[0].left, left.gate.bottom, left.gate.right, left.gate.top))
    shapes.add(first, Box(right.gate.left, right.gate.bottom, taps[1].right, right.gate.top))
    shapes.label("vss", first, *taps[0].center)
    box = shapes.bbox().grow(ring.half(tech, max(tech.rule("diffusion_space"), tech.rule("poly_space"))))
    return _finish(tech, layout, "prim_dummies", shapes, box)


TILE = (3, 3)


def prim_tiler(tech, sizes, layout):
    """Three rows and three columns of the storage cell, mirrored, so that every kind of abutment occurs (edge to
    edge on both sides in x and in y), with the buses and enables labelled on top."""
    unit = pipeline.draw(tech, sizes)
    bare = Shapes(boxes=unit.shapes.boxes)
    subcell = bare.write(tech, layout, "pipeline_cell")
    top = layout.create_cell("prim_tiler")
    rows, columns = TILE
    placed = tiler.tile(top, subcell, unit.box, rows, columns)
    for place in placed:
        names = []
        if place.column == 0:
            names += [(f"{name}{place.row}", name) for name in ("wbus", "rbus")]
        if place.row == 0:
            names += [(f"{name}{place.column}", name) for name in ("wen", "wen_b", "ren", "ren_b")]
            names += [(name, name) for name in ("vdd", pipeline.PWELL_PORT) if name in unit.pins]
        if place.row == 0 and place.column == 0:
            names.append(("vss", "vss"))
        for text, name in names:
            pin = unit.pins[name]
            x, y = tiler.point(place, *pin.spot)
            top.shapes(layout.layer(*tech.label(pin.conductor))).insert(db.Text(text, db.Trans(x, y)))
    # the isolated p-wells' deep n-wells stop short of the cells' edges, where their frames of n-well end, so
    # facing ones are joined under the frames
    if "deep_nwell" in unit.shapes.boxes:
        tiler.close_gaps(top, layout.layer(*tech.layer("deep_nwell")), tech.rule("deep_nwell_space"))
    box = Box(0, 0, columns * unit.box.width, rows * unit.box.height)
    top.shapes(layout.layer(*tech.layer("boundary"))).insert(db.Box(box.left, box.bottom, box.right, box.top))
    return TestCell(top, box)


CELLS = {
    "prim_tgate": prim_tgate,
    "prim_mim": prim_mim,
    "prim_ring_substrate": prim_ring_substrate,
    "prim_ring_nwell": prim_ring_nwell,
    "prim_dummies": prim_dummies,
    "prim_tiler": prim_tiler,
}
