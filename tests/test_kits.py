import re
import shutil
from pathlib import Path

import pytest

from elmpac import schematic, tech
from elmpac.blocks import pipeline
from elmpac.primitives import mim

PACKAGE = Path(tech.__file__).parent


def test_sg13g2_loads(sg13g2):
    assert sg13g2.signoff_kit == "ihp-sg13g2"
    assert sg13g2.metals.index(sg13g2.mim["bottom"]) == 4
    assert sg13g2.devices["mim"] == "cap_cmim"
    assert sg13g2.rule("poly_width") == 130
    assert "nimplant" not in sg13g2.layers


def test_kits_are_listed():
    assert tech.kits() == ["sg13g2", "sky130"]


def test_sg13g2_mim_hand_calculation(sg13g2):
    # 1.5 fF/um2 on (13.2 + 0.0533) x (13.275 + 0.0533) um
    assert mim.length_for(sg13g2, 265.0, 13200) == 13275
    assert mim.capacitance(sg13g2, 13.2, 13.275) == pytest.approx(264.97, abs=0.01)


def test_mim_plate_within_a_grid_step(kit):
    grid_um = kit.grid / 1000
    for femtofarads in (100.0, 265.0):
        side = mim.side_for(kit, femtofarads) / 1000
        exact = (femtofarads / kit.mim["density"]) ** 0.5 - kit.mim["edge_growth"]
        assert abs(side - exact) <= grid_um
        length = mim.length_for(kit, femtofarads, round(side * 1000)) / 1000
        assert abs(length - exact) <= grid_um


def test_cells_have_the_same_ports_in_the_same_order(netlisted):
    """Both kits' cells start with the common ports in one order; only a kit with a deep n-well may add the
    isolated p-well's port, last (DR-25)."""
    for name in ("sky130", "sg13g2"):
        table = tech.sizes(name)["pipeline_cell"]
        text = (netlisted[name][1] / "pipeline_cell.spice").read_text()
        found = schematic.read_netlist(text)["pipeline_cell"].ports
        assert found == pipeline.ports(table)
        assert found[:len(pipeline.PORTS)] == pipeline.PORTS
        assert found[len(pipeline.PORTS):] in ([], [pipeline.PWELL_PORT])
        if found[len(pipeline.PORTS):]:
            assert "deep_nwell" in tech.load(name).layers
        cell = pipeline.draw(tech.load(name), tech.sizes(name))
        assert {label.text for label in cell.shapes.labels} - {"st"} == set(found)


KIT_WORDS = re.compile(r"sky130|sg13|ihp|skywater|licon|capm|cmim|\bmet[1-5]\b|metal[1-5]|topmetal|nfet|pfet",
                       re.IGNORECASE)


def kit_words(folder):
    return [f"{path.name}:{number}: {line.strip()}"
            for path in sorted(Path(folder).glob("*.py"))
            for number, line in enumerate(path.read_text().splitlines(), 1) if KIT_WORDS.search(line)]


@pytest.mark.parametrize("folder", ["primitives", "blocks"])
def test_no_kit_names_in_generator_code(folder):
    hits = kit_words(PACKAGE / folder)
    assert not hits, "\n".join(hits)


@pytest.mark.parametrize("line", ['        shapes.add("met3", box)', "    if tech.name == 'sg13g2':",
                                  "    cut = tech.layer('licon')"])
def test_kit_word_check_finds_a_name_in_a_copy(tmp_path, line):
    copy = tmp_path / "primitives"
    shutil.copytree(PACKAGE / "primitives", copy)
    assert kit_words(copy) == []
    path = copy / "mim.py"
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:40] + [line] + text[40:]) + "\n")
    assert kit_words(copy) == [f"mim.py:41: {line.strip()}"]
