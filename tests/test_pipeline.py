import re

import klayout.db as db
import pytest

from elmpac import build, schematic
from elmpac.blocks import pipeline
from elmpac.primitives import mim
from elmpac.tech import sizes


@pytest.fixture(scope="module")
def cell(sky130):
    return pipeline.draw(sky130, sizes("sky130"))


def test_boundary_is_bounding_box(cell):
    assert cell.shapes.bbox() == cell.box
    assert cell.shapes.boxes["boundary"] == [cell.box]


def test_area_within_row(cell):
    assert cell.box.width * cell.box.height / 1e6 <= 300


def test_ports_labelled_on_metal(cell):
    names = [label.text for label in cell.shapes.labels]
    assert sorted(set(names) - {"st"}) == sorted(pipeline.PORTS)
    assert "st" in names


def test_buses_and_enables_cross_the_cell(cell, sky130):
    bus, cross = sky130.metals[1], sky130.metals[2]
    for label in cell.shapes.labels:
        if label.text in ("wbus", "rbus"):
            assert any(box.left == 0 and box.right == cell.box.right and box.bottom <= label.y <= box.top
                       for box in cell.shapes.boxes[bus])
        if label.text in ("wen", "wen_b", "ren", "ren_b", "vdd"):
            assert any(box.bottom == 0 and box.top == cell.box.top and box.left <= label.x <= box.right
                       for box in cell.shapes.boxes[cross])


def test_storage_line_stays_inside(cell, sky130):
    label = next(label for label in cell.shapes.labels if label.text == "st")
    line = next(box for box in cell.shapes.boxes[sky130.metals[1]]
                if box.bottom <= label.y <= box.top and box.left <= label.x <= box.right)
    half = sky130.metal[sky130.metals[1]]["space"].nm // 2
    assert line.left >= half and line.right <= cell.box.right - half


def test_mim_matches_schematic(cell, sky130):
    text = schematic.pipeline_cell("sky130")
    found = re.search(r"^XC st vss (\S+) W=(\S+) L=(\S+)", text, re.M)
    assert found and found.group(1) == sky130.devices["mim"]
    assert float(found.group(2)) == pytest.approx(cell.mim.width_um)
    assert float(found.group(3)) == pytest.approx(cell.mim.length_um)
    assert mim.capacitance(sky130, cell.mim.width_um, cell.mim.length_um) == pytest.approx(265, abs=0.5)


def test_schematic_ports_and_devices(sky130):
    text = schematic.pipeline_cell("sky130")
    assert re.search(r"^\.subckt pipeline_cell wbus rbus wen wen_b ren ren_b vdd vss$", text, re.M)
    devices = re.findall(r"^X\S+ (.*)$", text, re.M)
    assert len(devices) == 5
    assert "XMWN wbus wen st vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=4" in text


def test_build_writes_layout_and_netlist(tmp_path):
    build.build("sky130", tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "pipeline_cell.gds"))
    assert layout.top_cell().name == "pipeline_cell"
    assert (tmp_path / "netlist" / "pipeline_cell.spice").read_text().startswith("* pipeline_cell")


def test_build_of_unknown_kit_fails(tmp_path):
    assert build.main(["nokit", "--out", str(tmp_path)]) == 2
