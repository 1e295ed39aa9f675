import re
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from elmpac import build, schematic, tech
from elmpac.blocks import pipeline
from elmpac.geometry import Box, Shapes
from elmpac.primitives import mim, mos
from elmpac.tech import sizes

CASES = Path(__file__).parent / "cases"
# SKY130 tables of tests/cases: the first cut on one band, and the two-band cells with and without dummies and an
# isolated p-well, among them one of few wide fingers and a plate wider than the devices
SKY130_CASES = ["first_cut", "guide", "narrow", "dummies", "isolated", "wide"]


def case(name):
    return tech.check_sizes(tech.load("sky130"), tech.read(CASES / f"sizes_sky130_{name}.toml"), name)


def tables():
    """(kit, sizes table) of every table that the drawing tests run on: each kit's own and the SKY130 cases."""
    return [("sky130", sizes("sky130")), ("sg13g2", sizes("sg13g2"))] + [("sky130", case(name))
                                                                         for name in SKY130_CASES]


TABLE_IDS = ["sky130", "sg13g2"] + SKY130_CASES


@pytest.fixture(scope="module", params=range(len(TABLE_IDS)), ids=TABLE_IDS)
def drawn(request):
    kit, table = tables()[request.param]
    found = tech.load(kit)
    return found, table, pipeline.draw(found, table)


@pytest.fixture(scope="module")
def cell(sky130):
    return pipeline.draw(sky130, case("first_cut"))


def drawn_box(shapes):
    """The bounding box of every drawn layer but the boundary."""
    return Shapes(boxes={layer: boxes for layer, boxes in shapes.boxes.items() if layer != "boundary"}).bbox()


def test_drawing_fills_the_boundary_exactly(drawn):
    # cells abut at their boundary, so nothing may stick out of it and it may hold no empty margin
    kit, _, cell = drawn
    assert cell.shapes.boxes["boundary"] == [cell.box]
    assert drawn_box(cell.shapes) == cell.box

    # a copy with one shape one grid step past the right edge must fail
    broken = Shapes(boxes={layer: list(boxes) for layer, boxes in cell.shapes.boxes.items()})
    broken.add("poly", Box(cell.box.right - 100, 0, cell.box.right + 5, 200))
    assert drawn_box(broken) != cell.box


def test_ports_labelled_on_their_pins(drawn):
    _, table, cell = drawn
    assert sorted(cell.pins) == sorted([*pipeline.ports(table["pipeline_cell"]), "st"])
    labels = {label.text: label for label in cell.shapes.labels}
    assert sorted(labels) == sorted(cell.pins)
    for name, pin in cell.pins.items():
        label = labels[name]
        assert label.metal == pin.conductor, name
        assert pin.box.left <= label.x <= pin.box.right and pin.box.bottom <= label.y <= pin.box.top, name
        assert any(box.left <= label.x <= box.right and box.bottom <= label.y <= box.top
                   for box in cell.shapes.boxes[pin.conductor]), name


def test_buses_and_enables_cross_the_cell(drawn):
    kit, _, cell = drawn
    bus, cross = kit.bus_conductor, kit.crossing_conductor
    found = set()
    for label in cell.shapes.labels:
        if label.text in ("wbus", "rbus"):
            assert any(box.left == 0 and box.right == cell.box.right and box.bottom <= label.y <= box.top
                       for box in cell.shapes.boxes[bus])
            found.add(label.text)
        if label.text in ("wen", "wen_b", "ren", "ren_b", "vdd", pipeline.PWELL_PORT):
            assert any(box.bottom == 0 and box.top == cell.box.top and box.left <= label.x <= box.right
                       for box in cell.shapes.boxes[cross])
            found.add(label.text)
    assert found >= {"wbus", "rbus", "wen", "wen_b", "ren", "ren_b", "vdd"}


def test_storage_line_stays_inside(drawn):
    kit, _, cell = drawn
    label = next(label for label in cell.shapes.labels if label.text == "st")
    line = next(box for box in cell.shapes.boxes[kit.bus_conductor]
                if box.bottom <= label.y <= box.top and box.left <= label.x <= box.right)
    half = kit.rule("space", kit.bus_conductor) // 2
    assert line.left >= half and line.right <= cell.box.right - half


def region(box):
    return db.Region(db.Box(box.left, box.bottom, box.right, box.top))


def shield_between(tech, shapes, st, bus):
    """The polygon on the bus conductor that runs between the storage line and a bus line over the storage
    line's whole length, joined to neither and tied by a cut to the first conductor over a p tap; None if
    there is none."""
    apart = shapes.region(tech.bus_conductor).not_interacting(region(st)).not_interacting(region(bus))
    low, high = sorted((st, bus), key=lambda box: box.bottom)
    between = apart & region(Box(st.left, low.top, st.right, high.bottom))
    cut, _ = tech.above(tech.first_conductor)
    taps = shapes.region(tech.first_conductor).interacting(shapes.region("tap") & shapes.region("pimplant"))
    for piece in between.each():
        if piece.bbox().width() < st.width:
            continue
        line = apart.interacting(db.Region(piece))
        if not (shapes.region(cut) & line).interacting(taps).is_empty():
            return line
    return None


def copy_of(shapes):
    return Shapes(boxes={layer: list(boxes) for layer, boxes in shapes.boxes.items()})


def test_storage_line_shielded_from_both_buses(drawn):
    kit, _, cell = drawn
    bus_conductor, grid = kit.bus_conductor, kit.grid
    cut, _ = kit.above(kit.first_conductor)
    st = cell.pins["st"].box
    for name in ("wbus", "rbus"):
        bus = cell.pins[name].box
        for shield in (pin.box for pin in cell.shields[name]):
            # each listed shield lies between st and the bus and reaches both edges, so that it joins the shields
            # of the mirrored neighbours
            low, high = sorted((st, bus), key=lambda box: box.bottom)
            assert low.top < shield.bottom and shield.top < high.bottom, name
            assert (shield.left, shield.right) == (0, cell.box.right), name
        found = shield_between(kit, cell.shapes, st, bus)
        assert found is not None, name

        # copies with every shield removed, cut short of the storage line's end, left untied, or joined to st
        removed, short, untied, joined = (copy_of(cell.shapes) for _ in range(4))
        for shield in (pin.box for pin in cell.shields[name]):
            removed.boxes[bus_conductor].remove(shield)
            short.boxes[bus_conductor][short.boxes[bus_conductor].index(shield)] = Box(
                0, shield.bottom, st.right - grid, shield.top)
            untied.boxes[cut] = [box for box in untied.boxes[cut]
                                 if not (shield.bottom <= box.center[1] <= shield.top)]
            low, high = sorted((st, shield), key=lambda box: box.bottom)
            joined.add(bus_conductor, Box(st.left, low.top - grid, st.left + 10 * grid, high.bottom + grid))
        for broken in (removed, short, untied, joined):
            assert shield_between(kit, broken, st, bus) is None, name


def netlist_of(table, folder):
    """The storage cell's netlist, as xschem writes it from the schematic of a SKY130 sizes table."""
    schematic.write("sky130", folder, table)
    schematic.netlist("sky130", folder, ["pipeline_cell"], folder / "netlist")
    return (folder / "netlist" / "pipeline_cell.spice").read_text()


def test_mim_matches_schematic(cell, sky130, tmp_path):
    text = netlist_of(case("first_cut"), tmp_path)
    found = re.search(r"^XC1 st vss (\S+) W=(\S+) L=(\S+)", text, re.M)
    assert found and found.group(1) == sky130.devices["mim"]
    assert float(found.group(2)) == pytest.approx(cell.mim.width_um)
    assert float(found.group(3)) == pytest.approx(cell.mim.length_um)
    assert mim.capacitance(sky130, cell.mim.width_um, cell.mim.length_um) == pytest.approx(265, abs=0.5)


def test_schematic_ports_and_devices(sky130, tmp_path):
    def lines(text):
        circuit = schematic.read_netlist(text)["pipeline_cell"]
        return circuit.ports, {f"{item.name} {' '.join(item.nodes)} {item.model} W={item.parameters.get('W')} "
                               f"L={item.parameters.get('L')} m={item.parameters.get('m')}"
                               for item in circuit.instances}

    ports, found = lines(netlist_of(case("first_cut"), tmp_path / "first_cut"))
    assert ports == "wbus rbus wen wen_b ren ren_b vdd vss".split()
    assert len(found) == 5
    assert "XMWN wbus wen st vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=4" in found

    ports, found = lines(netlist_of(case("guide"), tmp_path / "guide"))
    assert ports == "wbus rbus wen wen_b ren ren_b vdd vss vpw".split()
    assert "XMWN wbus wen st vpw sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=6" in found
    assert "XMDN st wen_b st vpw sky130_fd_pr__nfet_01v8 W=3.15 L=0.15 m=4" in found
    assert "XMDP st wen st vdd sky130_fd_pr__pfet_01v8 W=3.3 L=0.16 m=7" in found
    assert "XMRN rbus ren st vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=1" in found


def test_build_writes_layout_and_netlist(tmp_path):
    out = tmp_path / "sky130"
    build.build("sky130", out)
    layout = db.Layout()
    layout.read(str(out / "gds" / "pipeline_cell.gds"))
    assert layout.top_cell().name == "pipeline_cell"
    assert re.search(r"^\.subckt pipeline_cell ", (out / "netlist" / "pipeline_cell.spice").read_text(), re.M)
    assert sorted(path.stem for path in (out / "netlist").glob("*.spice")) == sorted(build.CELLS)
    assert sorted(path.name for path in (out / "xschem").iterdir()) == sorted(schematic.FILES)
    assert "from sizes_sky130.toml" in (out / "xschem" / "pipeline_cell.sch").read_text()
    assert [path.name for path in tmp_path.iterdir()] == ["sky130"]


def test_build_from_a_given_table(tmp_path, capsys):
    out = tmp_path / "sky130"
    path = CASES / "sizes_sky130_guide.toml"
    assert build.main(["sky130", "--out", str(out), "--sizes", str(path), "--cell", "pipeline_cell"]) == 0
    text = (out / "netlist" / "pipeline_cell.spice").read_text()
    assert (out / "xschem" / "pipeline_cell.sch").read_text().splitlines()[1].startswith(
        "* pipeline_cell, sky130: written by elmpac.schematic from a sizes table given to it")
    assert schematic.read_netlist(text)["pipeline_cell"].ports[-1] == "vpw"

    # a table that the kit cannot draw, and no table at all, leave nothing behind
    broken = tmp_path / "broken.toml"
    broken.write_text(path.read_text().replace("l = 0.15, fingers = 6", "l = 0.148, fingers = 6"))
    missing = tmp_path / "missing.toml"
    for bad, words in ((broken, "write_n.l = 0.148 um is off the kit's"), (missing, "no sizes table")):
        assert build.main(["sky130", "--out", str(tmp_path / "bad"), "--sizes", str(bad)]) == 2
        assert words in capsys.readouterr().err
        assert not (tmp_path / "bad").exists()


def test_build_of_unknown_kit_fails(tmp_path):
    assert build.main(["nokit", "--out", str(tmp_path / "nokit")]) == 2
    assert not (tmp_path / "nokit").exists()


def test_failed_build_leaves_the_old_files(tmp_path, monkeypatch, capsys):
    out = tmp_path / "sky130"
    build.build("sky130", out)
    before = {path: path.read_bytes() for path in out.rglob("*") if path.is_file()}

    def broken(tech, table, layout):
        raise ValueError("prim_mim cannot be drawn")

    monkeypatch.setitem(build.CELLS, "prim_mim", broken)
    assert build.main(["sky130", "--out", str(out)]) == 2
    assert capsys.readouterr().err.strip() == "elmpac.build: prim_mim cannot be drawn"
    after = {path: path.read_bytes() for path in out.rglob("*") if path.is_file()}
    assert after == before
    assert [path.name for path in tmp_path.iterdir()] == ["sky130"]


def test_one_cell_build_rewrites_that_cell_only(tmp_path):
    out = tmp_path / "sky130"
    build.build("sky130", out)
    kept = (out / "gds" / "prim_mim.gds").stat().st_mtime_ns
    (out / "gds" / "prim_tgate.gds").write_bytes(b"stale")
    assert build.main(["sky130", "--out", str(out), "--cell", "prim_tgate"]) == 0
    layout = db.Layout()
    layout.read(str(out / "gds" / "prim_tgate.gds"))
    assert layout.top_cell().name == "prim_tgate"
    assert (out / "gds" / "prim_mim.gds").stat().st_mtime_ns == kept
    assert build.main(["sky130", "--out", str(out), "--cell", "nocell"]) == 2


def test_default_build_folder_is_the_projects(tmp_path, monkeypatch):
    made = []
    monkeypatch.setattr(build, "build", lambda kit, out, cells=None, table=None: made.append(Path(out)))
    monkeypatch.chdir(tmp_path)
    assert build.main(["sky130"]) == 0
    project = Path(__file__).resolve().parent.parent
    assert (project / "pyproject.toml").is_file()
    assert made == [project / "build" / "sky130"]


def test_switches_wider_than_the_plate_go_on_two_bands(sg13g2):
    # a read switch that leaves no room beside the write switch under the plate is drawn on its own band, and the
    # cell grows rather than refusing it
    table = {section: dict(entries) for section, entries in sizes("sg13g2").items()}
    one_band = pipeline.draw(sg13g2, table)
    table["pipeline_cell"]["read_n"] = {"w": 12.0, "l": 0.13, "fingers": 6}
    table["pipeline_cell"]["read_p"] = {"w": 12.0, "l": 0.13, "fingers": 6}
    with pytest.raises(pipeline.NoRoom):
        pipeline.draw_one_band(sg13g2, table["pipeline_cell"])
    cell = pipeline.draw(sg13g2, table)
    assert len(cell.shields["wbus"]) == 2 and len(one_band.shields["wbus"]) == 1
    assert drawn_box(cell.shapes) == cell.box
    assert cell.box.height > one_band.box.height


def test_write_switch_too_narrow_for_the_shields_goes_on_two_bands(sg13g2, least_write_switch):
    # the band of a least-width write switch is too low for a shield between st and wbus, so the cell is drawn on
    # two bands rather than refused
    table = least_write_switch(sg13g2, "sg13g2")
    with pytest.raises(pipeline.NoRoom, match="shield"):
        pipeline.draw_one_band(sg13g2, table["pipeline_cell"])
    cell = pipeline.draw(sg13g2, table)
    assert len(cell.shields["wbus"]) == 2
    assert drawn_box(cell.shapes) == cell.box


def test_stack_row_keeps_clear_of_the_lines(sky130):
    bus = sky130.bus_conductor
    pad = pipeline.via.stack(sky130, Shapes(), 0, 0, sky130.first_conductor, sky130.crossing_conductor)[bus]
    space = sky130.rule("space", bus)
    line = Box(0, 5000, 10000, 5230)
    assert pipeline.stack_row(sky130, 2000, 1000, 9000, [line]) == 2000

    # a line over the preferred row: the stack moves to the nearest row that keeps the spacing, and no nearer
    below = line.bottom - space - pad.top
    above = line.top + space - pad.bottom
    assert pipeline.stack_row(sky130, 5000, 1000, 9000, [line]) == (below if 5000 - below <= above - 5000 else above)
    assert pipeline.stack_row(sky130, 5300, below + sky130.grid, 9000, [line]) == above
    assert pipeline.stack_row(sky130, 5300, 1000, above - sky130.grid, [line]) == below

    # a preferred row outside the range is taken at its nearer end
    assert pipeline.stack_row(sky130, 0, 1000, 9000, [line]) == 1000

    with pytest.raises(ValueError, match="no room"):
        pipeline.stack_row(sky130, 5100, below + sky130.grid, above - sky130.grid, [line])


def test_no_cut_lands_on_the_bottom_plate_under_the_mim(drawn):
    kit, _, cell = drawn
    cut = kit.cuts[kit.metals.index(kit.mim["bottom"])]
    assert (cell.shapes.region(cut) & region(cell.mim.plate)).is_empty()


def test_bottom_plate_encloses_the_mim(drawn):
    kit, _, cell = drawn
    sheet = cell.shapes.region(kit.mim["bottom"]).interacting(region(cell.mim.plate))
    assert (region(cell.mim.plate.grow(kit.rule("bottom_enclosure", "mim"))) - sheet).is_empty()


def test_wide_switch_meets_the_area_row(sky130):
    # the plate of this table is wider than the devices, so the cell is as wide as the plate and no taller than the
    # bands need: the plate lies below the storage island over the write band, the dummies beside their switches
    cell = pipeline.draw(sky130, case("wide"))
    assert cell.box.width * cell.box.height <= 300e6
    assert cell.mim.width_um == pytest.approx(16.19)
    assert cell.mim.plate.top < cell.pins["st"].box.bottom
    assert cell.box.height < pipeline.draw_bands(sky130, case("wide")["pipeline_cell"]).box.height


def areas(heights):
    return iter([SimpleNamespace(box=Box(0, 0, 1000, height)) for height in heights])


@pytest.mark.parametrize("heights, chosen", [
    ([5000, 5005, 6000, 7000, 8000, 9000, 9100, 9200], 0),
    ([9200, 9100, 9000, 8000, 7000, 6000, 5005, 5000], 7),
    ([6000, 5000, 5000, 7000, 8000, 9000, 9100, 5000], 1),
])
def test_draw_keeps_the_least_area_and_the_first_of_equals(sky130, monkeypatch, heights, chosen):
    made, calls = areas(heights), []

    def fake(tech, table, beside=False, below=False, apart=False):
        calls.append((beside, below, apart))
        return next(made)

    monkeypatch.setattr(pipeline, "draw_bands", fake)
    cell = pipeline.draw(sky130, case("wide"))
    assert cell.box.height == heights[chosen]
    assert len(calls) == 8 and calls[0] == (True, False, True)


def test_a_table_without_dummies_tries_neither_dummy_arrangement(sky130, monkeypatch):
    calls = []
    monkeypatch.setattr(pipeline, "draw_bands", lambda tech, table, beside=False, below=False, apart=False:
                        calls.append(beside) or SimpleNamespace(box=Box(0, 0, 1000, 1000)))
    pipeline.draw(sky130, case("isolated"))
    assert calls == [False] * 4


def gate_edges(kit, part):
    _, length, fingers = part.size
    _, _, _, gates = mos.geometry(kit, length, fingers)
    return part.x + gates[0], part.x + gates[-1] + length


@pytest.mark.parametrize("name", ["wide", "guide"])
def test_dummy_shares_its_switch_column(sky130, name):
    # the wide table's dummies are shorter than their switches, the guide's taller
    table = case(name)["pipeline_cell"]
    found = pipeline.parts(sky130, table, beside=True)
    pipeline.place_columns(sky130, found, table.get("isolated_pwell", False))
    space = sky130.rule("poly_diffusion_space")
    column = max(mos.inner_column(sky130), space + sky130.rule("diffusion_gate_extension"))
    byname = {part.name: part for part in found}
    for dummy, switch in ((byname["MDN"], byname["MWN"]), (byname["MDP"], byname["MWP"])):
        assert dummy.band == switch.band == 1
        dummy_right, switch_left = gate_edges(sky130, dummy)[1], gate_edges(sky130, switch)[0]
        assert switch_left - dummy_right == column
        # the shared column is contacted by the shorter device only, and the taller one's diffusion keeps the poly
        # spacing from the shorter one's gate
        _, length, fingers = switch.size
        low, _ = mos.extent(sky130, length, fingers, switch.ends)
        _, length, fingers = dummy.size
        _, high = mos.extent(sky130, length, fingers, dummy.ends)
        if dummy.size[0] < switch.size[0]:
            assert dummy.ends[1].contacted and not switch.ends[0].contacted
            assert switch.x + low - dummy_right == space
        else:
            assert switch.ends[0].contacted and not dummy.ends[1].contacted
            assert switch_left - (dummy.x + high) == space
        # the dummy's other end is as short as the kit allows
        assert dummy.ends[0] == mos.lean_ends(sky130, dummy.size[1], dummy.size[2])[0]


def test_shared_column_of_equal_fingers_is_an_inner_one(sky130):
    left = pipeline.Part("a", "n", (3000, 150, 2), "wen_b", {"outer": "st", "inner": "st"}, "vss", 1, "nmos")
    right = pipeline.Part("b", "n", (3000, 150, 2), "wen", {"outer": "st", "inner": "wbus"}, "vss", 1, "nmos")
    assert pipeline.shared_ends(sky130, left, right) == (mos.End(mos.inner_column(sky130)),
                                                          mos.End(mos.inner_column(sky130), contacted=False))
    assert not pipeline.shares(right, left)
    # no sharing in the read band, and none with a switch whose first column is not on st
    assert not pipeline.shares(pipeline.Part(**{**left.__dict__, "band": 2}), pipeline.Part(**{**right.__dict__,
                                                                                             "band": 2}))
    assert not pipeline.shares(left, pipeline.Part(**{**right.__dict__, "nets": {"outer": "wbus", "inner": "st"}}))


def test_each_write_band_diffusion_is_contacted_once_a_column(sky130):
    cell = pipeline.draw_bands(sky130, case("wide")["pipeline_cell"], beside=True, below=True, apart=True)
    diffusion, poly = cell.shapes.region("diffusion"), cell.shapes.region("poly")
    contacts = cell.shapes.region(sky130.device_contact) & diffusion
    found = []
    for piece in diffusion.each():
        own = db.Region(piece)
        gates = (own & poly).count()
        found.append(gates)
        assert (contacts & own).count() == gates + 1
    # the dummies stand on their switches' diffusion: 3 + 3 nmos and 6 + 6 pmos fingers, and the read switch
    assert sorted(found) == [2, 2, 6, 12]


def test_read_devices_of_even_fingers_put_st_on_the_inner_columns(sky130):
    for name, fingers in (("wide", 2), ("guide", 1)):
        found = {part.name: part for part in pipeline.parts(sky130, case(name)["pipeline_cell"])}
        for key in ("MRN", "MRP"):
            assert found[key].size[2] == fingers
            assert found[key].nets["inner" if fingers % 2 == 0 else "outer"] == "st"
        assert found["MWN"].nets["outer"] == "st"


def test_plate_below_the_island_raises_the_bands(sky130):
    table = case("wide")["pipeline_cell"]
    cell = pipeline.draw_bands(sky130, table, beside=True, below=True)
    margin = pipeline.plate_margin(sky130)
    plate = cell.mim.plate
    assert plate.bottom == margin
    # the island is the bottom plate's conductor on st, in a hole of the sheet
    sheet = cell.shapes.region(sky130.mim["bottom"])
    island = sheet.not_interacting(region(plate)).bbox()
    assert island.bottom - plate.top >= pipeline.plate_gap(sky130)
    assert island.bottom - plate.top < pipeline.plate_gap(sky130) + sky130.grid + 1


def deep_nwell_cases(kit):
    near = kit.rule("nwell_space") // 2 + kit.grid
    space = kit.rule("deep_nwell_nwell_space")
    return near, space


def test_neighbours_wells_keep_clear_of_the_deep_nwell(sky130):
    near, space = deep_nwell_cases(sky130)
    deep = Box(400, 400, 5000, 12000)
    # a well over the deep n-well's x range, 1 um below the top edge: the mirrored neighbour's copy must stay the
    # spacing above the deep n-well
    well = Box(6000, 11000, 8000, 13000)
    far = Box(deep.right + space, 2000, deep.right + space + 2000, 13000)
    for wells in ([well, far], [far, well]):
        width, height = pipeline.clear_of_deep_nwell(sky130, wells, deep, 30000, 14000)
        assert height == sky130.snap_up((well.top + deep.top + space + 1) // 2) and width == 30000
    # a well apart from the deep n-well by the spacing in x needs nothing, one grid step nearer does
    assert pipeline.clear_of_deep_nwell(sky130, [far], deep, 30000, 14000) == (30000, 14000)
    nearer = far.moved(-sky130.grid, 0)
    assert pipeline.clear_of_deep_nwell(sky130, [nearer], deep, 30000, 14000)[1] > 14000
    # a well that reaches the top edge joins the neighbour's, which is one well with its deep n-well
    assert pipeline.clear_of_deep_nwell(sky130, [well, Box(6000, 11000, 8000, 14000 - near + 2 * sky130.grid)],
                                        deep, 30000, 14000) == (30000, 14000)
    # the same towards the right edge
    side = Box(5500, 500, 7000, 9000)
    width, height = pipeline.clear_of_deep_nwell(sky130, [side], deep, 8000, 30000)
    assert width == sky130.snap_up((side.right + deep.right + space + 1) // 2) and height == 30000
