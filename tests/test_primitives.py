import math

import klayout.db as db

import pytest

from elmpac.geometry import Box, Shapes
from elmpac.primitives import mim, mos, ring, tgate, via


def test_mim_area_matches_capacitance(sky130):
    grid_um = sky130.grid / 1000
    for femtofarads in (50.0, 265.0, 400.0):
        side = mim.side_for(sky130, femtofarads) / 1000
        assert abs(mim.capacitance(sky130, side, side) - femtofarads) <= (
            mim.capacitance(sky130, side + grid_um, side + grid_um) - mim.capacitance(sky130, side, side))
        wanted = math.sqrt(femtofarads / sky130.mim["density"]) - sky130.mim["edge_growth"]
        assert abs(side - wanted) <= grid_um


def test_mim_hand_calculation(sky130):
    # 2 fF/um2 on (12.16 + 0.15) x (10.615 + 0.15) um
    assert mim.length_for(sky130, 265.0, 12160) == 10615
    assert mim.capacitance(sky130, 12.16, 10.615) == pytest.approx(265.03, abs=0.01)


def test_mim_drawn_plate(sky130):
    shapes = Shapes()
    plate = Box(0, 0, 12160, mim.length_for(sky130, 265.0, 12160))
    drawn = mim.draw(sky130, shapes, plate)
    assert shapes.boxes["mim"] == [plate]
    assert mim.capacitance(sky130, drawn.width_um, drawn.length_um) == pytest.approx(265.0, abs=0.5)
    inset = sky130.rule("cut_enclosure", "mim")
    for cut in shapes.boxes["via3"]:
        assert cut.left >= plate.left + inset and cut.right <= plate.right - inset
        assert cut.bottom >= plate.bottom + inset and cut.top <= plate.top - inset


def test_mim_too_small_fails(sky130):
    with pytest.raises(ValueError):
        mim.length_for(sky130, 1.0, 12160)
    with pytest.raises(ValueError):
        mim.draw(sky130, Shapes(), Box(0, 0, 900, 5000))


def test_mos_fingers(sky130):
    shapes = Shapes()
    device = mos.draw(sky130, shapes, "n", 3000, 150, 4, 0, 0)
    assert len(device.columns) == 5
    assert [side for _, side in device.columns] == ["outer", "inner", "outer", "inner", "outer"]
    gates = [box for box in shapes.boxes["poly"] if box.width == 150]
    assert len(gates) == 4
    assert device.total_width == 12000
    # contact to gate spacing on both sides of every finger
    licons = [box for box in shapes.boxes["licon"] if box.bottom >= 0]
    space = sky130.rule("contact_gate_space")
    for gate in gates:
        assert min(abs(cut.left - gate.right) for cut in licons if cut.left >= gate.right) >= space
        assert min(abs(gate.left - cut.right) for cut in licons if cut.right <= gate.left) >= space
    assert shapes.boxes["nimplant"][0] == device.diffusion.grow(sky130.rule("implant_enclosure"))


def test_mos_gate_contact_clear_of_diffusion(sky130):
    for kind in ("n", "p"):
        shapes = Shapes()
        device = mos.draw(sky130, shapes, kind, 1000, 150, 1, 0, 0)
        gate_cuts = [box for box in shapes.boxes["licon"] if box.top < 0]
        assert gate_cuts
        least = sky130.rule("poly_contact_diffusion_space")
        if kind == "p":
            least = max(least, sky130.rule("poly_contact_pimplant_space") + sky130.rule("implant_enclosure"))
        assert all(device.diffusion.bottom - cut.top >= least for cut in gate_cuts)


def test_mos_below_minimum_fails(sky130):
    with pytest.raises(ValueError):
        mos.draw(sky130, Shapes(), "n", 100, 150, 1, 0, 0)
    with pytest.raises(ValueError):
        mos.draw(sky130, Shapes(), "n", 1000, 100, 1, 0, 0)
    with pytest.raises(ValueError):
        mos.draw(sky130, Shapes(), "n", 1000, 150, 0, 0, 0)


def test_via_stack_enclosures(sky130):
    shapes = Shapes()
    pads = via.stack(sky130, shapes, 1000, 1000, "li", "met3")
    assert set(pads) == {"li", "met1", "met2", "met3"}
    for cut, below, above in (("mcon", "li", "met1"), ("via", "met1", "met2"), ("via2", "met2", "met3")):
        (box,) = shapes.boxes[cut]
        assert box.width == sky130.rule("size", cut)
        for metal, side in ((below, "below"), (above, "above")):
            pad = pads[metal]
            least = sky130.rule(f"{side}_enclosure", cut)
            assert min(box.left - pad.left, pad.right - box.right, box.bottom - pad.bottom, pad.top - box.top) >= least
    for metal, pad in pads.items():
        assert pad.width * pad.height >= sky130.rule("area", metal)


def test_via_stack_downward_fails(sky130):
    with pytest.raises(ValueError):
        via.stack(sky130, Shapes(), 0, 0, "met2", "met1")


def test_tgate_lines_contact_their_columns(sky130):
    shapes = Shapes()
    n, p = (3000, 150, 4), (3000, 160, 4)
    switch = tgate.draw(sky130, shapes, n, p, 0, 0, {"a": 500, "b": 2500}, "b", 3000)
    mcons = shapes.boxes["mcon"]
    on_a = [cut for cut in mcons if cut.bottom <= 500 <= cut.top]
    on_b = [cut for cut in mcons if cut.bottom <= 2500 <= cut.top]
    # the outer terminal has three columns per device, the inner two
    assert len(on_b) == 6 and len(on_a) == 4
    assert switch.nmos.diffusion.right + sky130.rule("nwell_ndiffusion_space") <= switch.nwell.left
    assert switch.nwell.left + sky130.rule("nwell_pdiffusion_enclosure") <= switch.pmos.diffusion.left
    assert set(switch.pins) == {"a", "b", "gate_n", "gate_p"}
    assert {pin.conductor for name, pin in switch.pins.items() if name.startswith("gate")} == {"met2"}
    assert {switch.pins["a"].conductor, switch.pins["b"].conductor} == {"met1"}


def test_tgate_columns_are_contacted_at_their_own_line(kit):
    length = kit.snap(kit.devices["min_length"])
    # a narrow switch whose "b" line runs above its diffusion, as the read switch's st line does
    narrow = tgate.draw(kit, Shapes(), (1000, length, 1), (1000, length, 1), 0, 0, {"a": 500, "b": 2000}, "b", 2500)
    # a wide one, as the write switch, whose facing strips must not overlap
    wide = tgate.draw(kit, Shapes(), (3000, length, 2), (3000, length, 2), 0, 0, {"a": 2500, "b": 1500}, "a", 3000)
    for switch, outer_line, inner_line in ((narrow, 2000, 500), (wide, 2500, 1500)):
        for device in (switch.nmos, switch.pmos):
            outer = [strip for strip, group in device.columns if group == "outer"]
            inner = [strip for strip, group in device.columns if group == "inner"]
            assert all(strip.bottom <= outer_line <= strip.top for strip in outer)
            assert all(strip.bottom <= inner_line <= strip.top for strip in inner)
            if switch is wide:
                assert all(strip.top < other.bottom or other.top < strip.bottom for strip in outer for other in inner)


def test_isolated_pwell_frame(sky130):
    shapes = Shapes()
    hole = Box(0, 0, 2000, 4000)
    deep, outer = ring.isolated_pwell(sky130, shapes, hole)
    inside, outside = sky130.rule("deep_nwell_hole_enclosure"), sky130.rule("nwell_deep_nwell_enclosure")
    assert deep == hole.grow(inside) and outer == hole.grow(inside + outside)
    well = shapes.region("nwell")
    # one frame of n-well whose hole is exactly the isolated p-well
    assert well.count() == 1 and well.holes().count() == 1
    assert well.holes().bbox() == db.Box(hole.left, hole.bottom, hole.right, hole.top)
    assert shapes.boxes["deep_nwell"] == [deep]


def test_isolated_pwell_just_under_the_deep_nwell_width_fails(sky130):
    least = sky130.rule("deep_nwell_width") - 2 * sky130.rule("deep_nwell_hole_enclosure")
    ring.isolated_pwell(sky130, Shapes(), Box(0, 0, least, 4000))
    with pytest.raises(ValueError, match="under the kit's least width"):
        ring.isolated_pwell(sky130, Shapes(), Box(0, 0, least - sky130.grid, 4000))


def test_gate_bar_kept_under_bar_top(kit):
    length = kit.snap(kit.devices["min_length"])
    free = mos.draw(kit, Shapes(), "n", 1000, length, 2, 0, 0)
    limit = free.poly.top - 500
    held = mos.draw(kit, Shapes(), "n", 1000, length, 2, 0, 0, bar_top=limit)
    # the bar's poly is its contacts grown by the poly end, so the contacts' top is the poly's top less that
    assert held.poly.top - kit.rule("poly_end", kit.device_contact) <= limit
    assert free.poly.top - kit.rule("poly_end", kit.device_contact) > limit


def test_usual_ends_keep_the_drawing(kit):
    length = kit.snap(kit.devices["min_length"])
    assert mos.extent(kit, length, 3) == (0, mos.diffusion_length(kit, length, 3))
    plain = mos.draw(kit, Shapes(), "n", 1000, length, 3, 0, 0)
    given = mos.draw(kit, Shapes(), "n", 1000, length, 3, 0, 0, ends=(None, None))
    assert plain == given


@pytest.mark.parametrize("length", [150, 160])
def test_lean_ends_enclose_the_contact_by_the_smaller_enclosure(sky130, length):
    contact = sky130.device_contact
    shapes = Shapes()
    ends = mos.lean_ends(sky130, length, 3)
    device = mos.draw(sky130, shapes, "n", 2000, length, 3, 0, 0, {"outer": 2500, "inner": -500}, ends=ends)
    cuts = sorted(shapes.boxes[contact], key=lambda box: box.left)
    cuts = [box for box in cuts if device.diffusion.bottom <= box.bottom and box.top <= device.diffusion.top]
    enclosure = sky130.rule("diffusion_enclosure", contact)
    assert cuts[0].left - device.diffusion.left == enclosure
    assert device.diffusion.right - cuts[-1].right == enclosure
    # the contacts near a line keep the larger enclosure along the column
    assert device.diffusion.top - cuts[0].top >= sky130.rule("diffusion_end", contact)
    _, _, _, gates = mos.geometry(sky130, length, 3)
    assert gates[0] - (device.diffusion.left - 0) >= sky130.rule("diffusion_gate_extension")
    assert device.diffusion.right - (gates[-1] + length) >= sky130.rule("diffusion_gate_extension")
    assert device.diffusion.width < mos.diffusion_length(sky130, length, 3)


def test_an_end_left_bare_gets_no_contact(kit):
    length = kit.snap(kit.devices["min_length"])
    reach = kit.rule("diffusion_gate_extension")
    shapes = Shapes()
    device = mos.draw(kit, shapes, "n", 1000, length, 2, 0, 0, {"outer": 1500, "inner": -500},
                      ends=(mos.End(reach, contacted=False), None))
    assert [group for _, group in device.columns] == ["inner", "outer"]
    _, _, _, gates = mos.geometry(kit, length, 2)
    assert device.diffusion.left == gates[0] - reach
    assert all(box.left > device.diffusion.left + reach for box in shapes.boxes[kit.device_contact]
               if box.bottom >= device.diffusion.bottom)


def test_plate_of_a_sizes_entry(kit):
    """The plate that the netlists give for a sizes entry: its width on the grid, and its length giving the
    capacitance within one grid step of length."""
    from elmpac.primitives import mim as mim_module
    width, length = mim_module.plate_um(kit, {"mim_ff": 240, "mim_width": 15.855})
    assert width * 1000 == kit.snap(15.855)
    step = kit.grid / 1000
    assert abs(mim_module.capacitance(kit, width, length) - 240) <= kit.mim["density"] * (width + 1) * step
