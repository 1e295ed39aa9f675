"""Wells of the storage cell tied to their ports, read from the drawn shapes through KLayout's connectivity."""

import re
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from elmpac import build, tech
from elmpac.blocks import pipeline
from elmpac.geometry import Shapes

CASES = Path(__file__).parent / "cases"


def case(name):
    return tech.check_sizes(tech.load("sky130"), tech.read(CASES / f"sizes_sky130_{name}.toml"), name)


def well_bodies(kit, shapes, box):
    """Counter of (device kind, net of the well under the gate) over every drawn gate finger, and the well regions'
    nets: {"nwell" | "deep_nwell" | "isolated" | "substrate": set of net names}. A net without a label gets a name
    from KLayout (for example "$12")."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = shapes.write(kit, layout, "cell")
    outline_index = layout.layer()
    cell.shapes(outline_index).insert(db.Box(box.left, box.bottom, box.right, box.top))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    made = {}

    def drawn(name):
        if name not in kit.layers:
            return l2n.make_polygon_layer(layout.layer(), f"no_{name}")
        index = layout.layer(*kit.layer(name))
        if index not in made:
            made[index] = l2n.make_polygon_layer(index, name)
        return made[index]

    active = drawn("diffusion") | drawn("tap")
    poly, pimplant = drawn("poly"), drawn("pimplant")
    nwell, deep = drawn("nwell"), drawn("deep_nwell")
    outline = l2n.make_polygon_layer(outline_index, "outline")
    gates = active & poly
    taps = (active - poly).not_interacting(gates)
    wells = {"nwell": nwell, "deep_nwell": deep, "isolated": deep - nwell, "substrate": outline - nwell - deep,
             "ntap": taps & nwell - pimplant, "ptap": taps & pimplant - nwell}
    for name, found in wells.items():
        if name not in ("nwell", "deep_nwell"):
            l2n.register(found, name)
        l2n.connect(found)
    conductors = []
    for index, metal in enumerate(kit.metals):
        if metal == kit.mim["top"]:
            break
        conductors.append(drawn(metal))
        cut = drawn(kit.cuts[index])
        l2n.connect(cut)
        l2n.connect(conductors[-1])
        l2n.connect(cut, conductors[-1])
        if index == 0:
            for tap in ("ntap", "ptap"):
                l2n.connect(cut, wells[tap])
        else:
            l2n.connect(cut, conductors[-2])
        texts = l2n.make_text_layer(layout.layer(*kit.label(metal)), f"{metal}_text")
        l2n.connect(conductors[-1], texts)
    l2n.connect(wells["nwell"], wells["ntap"])
    l2n.connect(wells["nwell"], wells["deep_nwell"])
    l2n.connect(wells["isolated"], wells["ptap"])
    l2n.connect(wells["substrate"], wells["ptap"])
    l2n.extract_netlist()

    def net_at(name, point):
        net = l2n.probe_net(wells[name], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        return None if net is None else net.expanded_name()

    def inside(polygon):
        """A point inside the polygon: the centre of its first trapezoid, since a ring's own centre is not in it."""
        for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
            return piece.bbox().center()

    found = {name: {net_at(name, inside(polygon)) for polygon in wells[name].each()}
             for name in ("nwell", "deep_nwell", "isolated", "substrate")}
    bodies = Counter()
    for gate in gates.each():
        piece = db.Region(gate)
        kind = "pmos" if not (pimplant & piece).is_empty() else "nmos"
        name = next(name for name in ("isolated", "nwell", "substrate") if not (wells[name] & piece).is_empty())
        bodies[kind, net_at(name, gate.bbox().center())] += 1
    return bodies, found


def expected_bodies(table):
    wanted = Counter()
    for _, kind, _, _, _, body, key in pipeline.devices(table):
        wanted[kind, body] += int(table[key]["fingers"])
    return wanted


TABLES = [("sky130", None), ("sg13g2", None), ("sky130", "first_cut"), ("sky130", "guide"), ("sky130", "narrow"),
          ("sky130", "dummies"), ("sky130", "isolated"), ("sky130", "wide")]


@pytest.mark.parametrize("kit_name, name", TABLES, ids=[name or kit for kit, name in TABLES])
def test_every_well_is_tied_to_its_port(kit_name, name):
    kit = tech.load(kit_name)
    sizes = tech.sizes(kit_name) if name is None else case(name)
    table = sizes["pipeline_cell"]
    cell = pipeline.draw(kit, sizes)
    bodies, wells = well_bodies(kit, cell.shapes, cell.box)
    # the nmos of the write switch and its dummy sit on vpw where the table isolates them, and on vss otherwise
    assert bodies == expected_bodies(table)
    assert wells["nwell"] == {"vdd"}
    assert wells["substrate"] == {"vss"}
    if table.get("isolated_pwell", False):
        assert wells["deep_nwell"] == {"vdd"}
        assert wells["isolated"] == {pipeline.PWELL_PORT}
    else:
        assert wells["deep_nwell"] == set() and wells["isolated"] == set()


def test_least_write_switch_keeps_its_pwell_on_vpw(sky130, least_write_switch):
    # a least-width write switch makes a low write band, whose shields come near the p-well tap's stack: the stack
    # must keep clear of them, or the isolated p-well lands on vss
    sizes = least_write_switch(sky130, "sky130")
    cell = pipeline.draw(sky130, sizes)
    bodies, wells = well_bodies(sky130, cell.shapes, cell.box)
    assert bodies == expected_bodies(sizes["pipeline_cell"])
    assert wells["isolated"] == {pipeline.PWELL_PORT}
    assert wells["substrate"] == {"vss"}


def without(shapes, layer, keep):
    copy = Shapes(boxes={name: list(boxes) for name, boxes in shapes.boxes.items()}, labels=list(shapes.labels))
    copy.boxes[layer] = [box for box in copy.boxes[layer] if keep(box)]
    return copy


def test_a_well_off_its_port_is_found(sky130):
    sizes = case("guide")
    cell = pipeline.draw(sky130, sizes)
    wanted = expected_bodies(sizes["pipeline_cell"])
    tap = cell.pins[pipeline.PWELL_PORT].box

    # the isolated p-well's stack to its line taken away: the well and the write nmos float
    floating = without(cell.shapes, sky130.cuts[1], lambda box: not (tap.left <= box.center[0] <= tap.right))
    bodies, wells = well_bodies(sky130, floating, cell.box)
    assert wells["isolated"] != {pipeline.PWELL_PORT} and bodies != wanted

    # the n tap's contacts taken away: the n-wells and the deep n-well lose vdd
    ntap = cell.pins["vdd"].box
    untapped = without(cell.shapes, sky130.device_contact, lambda box: not (ntap.left <= box.center[0] <= ntap.right))
    bodies, wells = well_bodies(sky130, untapped, cell.box)
    assert wells["nwell"] != {"vdd"} and wells["deep_nwell"] != {"vdd"} and bodies != wanted


CONFIG = """kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 70

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70

[library]
cells = ["pipeline_cell"]
layout = "{out}/gds/{{cell}}.gds"
schematic = "{out}/netlist/{{cell}}.spice"

[[cell]]
name = "pipeline_cell"
ports = "{ports}"
"""


@pytest.mark.parametrize("name", ["dummies", "isolated"])
def test_two_band_cell_matches_its_schematic(tmp_path, name):
    # builds the cell of a case table in tmp_path and runs signoff's extraction on it, which fails on any mismatch
    # of the layout and the schematic
    sizes = case(name)
    out = tmp_path / "build"
    build.build("sky130", out, ["pipeline_cell"], sizes)
    ports = pipeline.ports(sizes["pipeline_cell"])
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "case.toml").write_text(CONFIG.format(out=out, ports=" ".join(ports)))
    run = subprocess.run(["signoff", "extract", "signoff/case.toml", "pipeline_cell", "-j", "1",
                          "--to", str(tmp_path / "extracted"), "--out", str(tmp_path / "log")],
                         cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    text = (tmp_path / "extracted" / "pipeline_cell.spice").read_text()
    assert re.search(rf"^\.subckt pipeline_cell {' '.join(ports)}$", text, re.M)
    bodies = Counter(found for found in re.findall(r"^X\S+ \S+ \S+ \S+ (\S+) sky130_fd_pr__nfet_01v8", text, re.M))
    isolated = sizes["pipeline_cell"].get("isolated_pwell", False)
    assert set(bodies) == ({"vpw", "vss"} if isolated else {"vss"})
