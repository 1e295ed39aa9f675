"""xschem schematics and the netlists that xschem writes from them."""

import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from elmpac import schematic, tech
from elmpac.blocks import pipeline
from elmpac.primitives import mim

CASES = Path(__file__).parent / "cases"
KITS = ["sky130", "sg13g2"]
# each kit's width and length unit in the netlist, in um
UNIT_UM = {"sky130": 1.0, "sg13g2": 1e6}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def wiring(cell, table):
    """The intended devices of a cell: {name: (kind, nodes, sizes key)}, written here from the circuit, apart from
    the generator. The write nmos and its dummy have vpw as body where the table isolates their p-well."""
    if cell == "pipeline_cell":
        body = "vpw" if table.get("isolated_pwell") else "vss"
        found = {"XMWN": ("nmos", ["wbus", "wen", "st", body], "write_n"),
                 "XMWP": ("pmos", ["wbus", "wen_b", "st", "vdd"], "write_p"),
                 "XMRN": ("nmos", ["rbus", "ren", "st", "vss"], "read_n"),
                 "XMRP": ("pmos", ["rbus", "ren_b", "st", "vdd"], "read_p"),
                 "XC1": ("mim", ["st", "vss"], None)}
        if "dummy_n" in table:
            found["XMDN"] = ("nmos", ["st", "wen_b", "st", body], "dummy_n")
        if "dummy_p" in table:
            found["XMDP"] = ("pmos", ["st", "wen", "st", "vdd"], "dummy_p")
        return found
    if cell == "prim_tgate":
        return {"XMN": ("nmos", ["a", "gn", "b", "vss"], "write_n"), "XMP": ("pmos", ["a", "gp", "b", "vdd"], "write_p")}
    if cell == "prim_mim":
        return {"XC1": ("mim", ["top", "vss"], None)}
    return {"XM1": ("nmos", ["d", "g", "s", "vss"], "row" if cell == "prim_dummies" else "device")}


PORTS = {"pipeline_cell": None, "prim_tgate": ["a", "b", "gn", "gp", "vdd", "vss"], "prim_mim": ["top", "vss"],
         "prim_ring_substrate": ["d", "g", "s", "vss"], "prim_ring_nwell": ["d", "g", "s", "vdd", "vss"],
         "prim_dummies": ["d", "g", "s", "vss"]}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    assert found, f"not a number: {text}"
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def mismatches(kit, cell, text, sizes):
    """Every way in which a netlist of cell differs from its intended wiring and the sizes table."""
    kit_tech = tech.load(kit)
    try:
        circuits = schematic.read_netlist(text)
    except schematic.NetlistError as error:
        return [f"unreadable: {error}"]
    if cell not in circuits:
        return [f"no .subckt {cell}"]
    circuit = circuits[cell]
    entries = sizes["pipeline_cell" if cell in ("pipeline_cell", "prim_tgate", "prim_mim") else "primitives"]
    cell_table = sizes["pipeline_cell"]
    wanted_ports = PORTS[cell] or ["wbus", "rbus", "wen", "wen_b", "ren", "ren_b", "vdd", "vss"] + (
        ["vpw"] if cell_table.get("isolated_pwell") else [])
    wrong = []
    if circuit.ports != wanted_ports:
        wrong.append(f"ports {circuit.ports} against {wanted_ports}")
    wanted = wiring(cell, entries)
    found = {instance.name: instance for instance in circuit.instances}
    if sorted(found) != sorted(wanted):
        wrong.append(f"devices {sorted(found)} against {sorted(wanted)}")
    for name in sorted(set(found) & set(wanted)):
        instance, (kind, nodes, key) = found[name], wanted[name]
        if instance.nodes != nodes:
            wrong.append(f"{name}: nodes {instance.nodes} against {nodes}")
        if instance.model != kit_tech.devices[kind]:
            wrong.append(f"{name}: model {instance.model} against {kit_tech.devices[kind]}")
        values = {key_.lower(): value for key_, value in instance.parameters.items()}
        if kind == "mim":
            width = number(values["w"]) * UNIT_UM[kit]
            length = number(values["l"]) * UNIT_UM[kit]
            if abs(width - entries["mim_width"]) > 1e-6:
                wrong.append(f"{name}: w {width} against {entries['mim_width']}")
            if abs(mim.capacitance(kit_tech, width, length) - entries["mim_ff"]) > 1.0:
                wrong.append(f"{name}: {mim.capacitance(kit_tech, width, length):.1f} fF against {entries['mim_ff']}")
            continue
        entry = entries[key]
        finger = number(values["w"]) * UNIT_UM[kit]
        if abs(finger * int(values.get("m", 1)) - entry["w"]) > 0.01:
            wrong.append(f"{name}: w {finger} x m {values.get('m')} against {entry['w']}")
        if abs(number(values["l"]) * UNIT_UM[kit] - entry["l"]) > 1e-6:
            wrong.append(f"{name}: l {values['l']} against {entry['l']}")
        if int(values.get("m", 1)) != entry["fingers"]:
            wrong.append(f"{name}: m {values.get('m')} against {entry['fingers']} fingers")
        for multiplier in ("nf", "ng"):
            if values.get(multiplier, "1") != "1":
                wrong.append(f"{name}: {multiplier}={values[multiplier]}; fingers must be m")
    return wrong


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", sorted(set(schematic.SCHEMATICS) - {"prim_tiler", "pipeline_slice"}))
def test_netlist_has_the_devices_sizes_and_nets_of_the_table(netlisted, kit, cell):
    text = (netlisted[kit][1] / f"{cell}.spice").read_text()
    assert mismatches(kit, cell, text, tech.sizes(kit)) == []


@pytest.mark.parametrize("kit", KITS)
def test_tiler_places_the_cell_by_its_symbol(netlisted, kit):
    """Nine storage cells, each on its row's buses and its column's enables, and the cell's own subcircuit
    below, as the cell's schematic gives it."""
    text = (netlisted[kit][1] / "prim_tiler.spice").read_text()
    circuits = schematic.read_netlist(text)
    table = tech.sizes(kit)
    ports = pipeline.ports(table["pipeline_cell"])
    instances = circuits["prim_tiler"].instances
    assert len(instances) == 9
    for instance in instances:
        row, column = instance.name[1], instance.name[2]
        nets = {"wbus": f"wbus{row}", "rbus": f"rbus{row}",
                **{name: f"{name}{column}" for name in ("wen", "wen_b", "ren", "ren_b")}}
        assert instance.model == "pipeline_cell"
        assert instance.nodes == [nets.get(port, port) for port in ports]
    assert mismatches(kit, "pipeline_cell", text, table) == []


def pin_directions(text, cell):
    """{port: I, O or B} from the *.PININFO comment that xschem writes under the .subckt line of cell."""
    block = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S).group(0)
    lines = re.findall(r"^\*(?:\.PININFO|\+) (.*)$", block, re.M)
    return dict(item.split(":") for line in lines for item in line.split())


@pytest.mark.parametrize("kit", KITS)
def test_slice_places_every_cell_on_its_channel_and_column(netlisted, kit):
    """128 storage cells and nothing else, each named by its place and joined as slice_nets says, under the
    slice's own ports: wbus and the enables in, rbus out, the supplies both ways."""
    text = (netlisted[kit][1] / "pipeline_slice.spice").read_text()
    circuits = schematic.read_netlist(text)
    table = tech.sizes(kit)
    cell = table["pipeline_cell"]
    ports = pipeline.slice_ports(cell)
    assert sorted(circuits) == ["pipeline_cell", "pipeline_slice"]
    assert circuits["pipeline_slice"].ports == ports
    wanted = {"wbus": "I", "rbus": "O", "wen": "I", "wen_b": "I", "ren": "I", "ren_b": "I"}
    assert pin_directions(text, "pipeline_slice") == {port: wanted.get(port.split("[")[0], "B") for port in ports}

    places = []
    for instance in circuits["pipeline_slice"].instances:
        found = re.fullmatch(r"xr(\d+)c(\d+)", instance.name)
        assert found and instance.model == "pipeline_cell", instance.name
        row, column = int(found.group(1)), int(found.group(2))
        nets = pipeline.slice_nets(cell, row, column)
        assert instance.nodes == [nets[port] for port in pipeline.ports(cell)], instance.name
        places.append((row, column))
    assert sorted(places) == [(row, column) for row in range(8) for column in range(16)]
    assert mismatches(kit, "pipeline_cell", text, table) == []


@pytest.mark.parametrize("kit", KITS)
def test_slice_symbol_places_the_slice_in_port_order(netlisted, kit, tmp_path):
    """A sheet with the slice's symbol, each pin labelled after its port: the instance line lists the ports in
    the slice's order."""
    folder = _copy(netlisted, kit, tmp_path)
    ports = pipeline.slice_ports(tech.sizes(kit)["pipeline_cell"])
    places = schematic.cell_pin_places(ports)
    sheet = schematic.Sheet()
    sheet.instance("pipeline_slice.sym", 0, 0, {"name": "xslice"})
    for number, port in enumerate(ports, start=1):
        x, y = places[port]
        sheet.label(x, y, f"n_{port}", right=x > 0)
        sheet.pin("inout", -600, 20 * number, f"n_{port}", number)
    (folder / "top.sch").write_text(sheet.write("* the slice's symbol placed once"))
    schematic.netlist(kit, folder, ["top"], folder / "netlist")
    circuits = schematic.read_netlist((folder / "netlist" / "top.spice").read_text())
    [instance] = circuits["top"].instances
    assert instance.model == "pipeline_slice"
    assert instance.nodes == [f"n_{port}" for port in ports]
    assert circuits["pipeline_slice"].ports == ports


@pytest.mark.parametrize("name", ["first_cut", "guide", "dummies"])
def test_netlist_follows_a_given_table(tmp_path, name):
    sizes = tech.read(CASES / f"sizes_sky130_{name}.toml")
    schematic.write("sky130", tmp_path, sizes)
    schematic.netlist("sky130", tmp_path, ["pipeline_cell"], tmp_path / "netlist")
    text = (tmp_path / "netlist" / "pipeline_cell.spice").read_text()
    assert mismatches("sky130", "pipeline_cell", text, sizes) == []
    assert "written by elmpac.schematic from a sizes table given to it" in (tmp_path / "pipeline_cell.sch").read_text()


def _copy(netlisted, kit, tmp_path):
    folder = tmp_path / "xschem"
    shutil.copytree(netlisted[kit][0], folder)
    return folder


def _netlist_of(kit, folder):
    schematic.netlist(kit, folder, ["pipeline_cell"], folder / "netlist")
    return (folder / "netlist" / "pipeline_cell.spice").read_text()


@pytest.mark.parametrize("kit", KITS)
def test_a_copy_with_one_width_changed_fails(netlisted, kit, tmp_path):
    folder = _copy(netlisted, kit, tmp_path)
    path = folder / "pipeline_cell.sch"
    text = path.read_text()
    changed = re.sub(r"(name=MWN\n[Ww]=)([0-9.]+)", lambda found: found.group(1) + f"{float(found.group(2)) + 1:g}",
                     text, count=1)
    assert changed != text
    path.write_text(changed)
    wrong = mismatches(kit, "pipeline_cell", _netlist_of(kit, folder), tech.sizes(kit))
    assert len(wrong) == 1 and wrong[0].startswith("XMWN: w")


@pytest.mark.parametrize("kit", KITS)
def test_a_copy_with_two_nets_swapped_fails(netlisted, kit, tmp_path):
    """The write switch's two gate labels exchanged: wen_b on the nmos and wen on the pmos."""
    folder = _copy(netlisted, kit, tmp_path)
    path = folder / "pipeline_cell.sch"
    text = path.read_text()
    labels = {net: re.search(rf"C \{{lab_pin\.sym\}} [^{{]*\{{name=l\d+\nlab={net}\}}", text) for net in ("wen", "wen_b")}
    first, second = sorted(labels.values(), key=lambda found: found.start())
    assert first.group(0).endswith("lab=wen}")
    swapped = (text[:first.start()] + labels["wen"].group(0).replace("lab=wen}", "lab=wen_b}")
               + text[first.end():second.start()] + labels["wen_b"].group(0).replace("lab=wen_b}", "lab=wen}")
               + text[second.end():])
    path.write_text(swapped)
    wrong = mismatches(kit, "pipeline_cell", _netlist_of(kit, folder), tech.sizes(kit))
    assert sorted(item.split(":")[0] for item in wrong) == ["XMWN", "XMWP"]


def test_the_unchanged_copy_passes(netlisted, tmp_path):
    """The two copies above fail for their change alone: the same copy unchanged passes."""
    folder = _copy(netlisted, "sky130", tmp_path)
    assert mismatches("sky130", "pipeline_cell", _netlist_of("sky130", folder), tech.sizes("sky130")) == []


def test_unknown_kit_fails_with_its_name(tmp_path):
    with pytest.raises(tech.KitError, match="nokit"):
        schematic.write("nokit", tmp_path)
    with pytest.raises(tech.KitError, match="nokit"):
        schematic.netlist("nokit", tmp_path, ["pipeline_cell"], tmp_path / "netlist")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("entry", ["read_p", "write_n", "mim_ff"])
def test_table_with_a_missing_entry_fails_with_its_name(tmp_path, entry):
    sizes = tech.sizes("sky130")
    sizes = {section: dict(values) for section, values in sizes.items()}
    del sizes["pipeline_cell"][entry]
    with pytest.raises(tech.KitError, match=rf"pipeline_cell\.{entry} is missing"):
        schematic.write("sky130", tmp_path, sizes)
    assert not list(tmp_path.iterdir())


def test_without_xschem_the_netlist_stops_clearly(netlisted, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tech.KitError, match="xschem is not on PATH"):
        schematic.netlist("sky130", netlisted["sky130"][0], ["pipeline_cell"], tmp_path / "netlist")


def _fake_xschem(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "xschem"
    script.write_text("#!/bin/sh\n# a stand-in for xschem, for a test of what the build does with its output\n"
                      + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("body, says", [
    ("exit 0", r"no netlist for pipeline_cell \(pipeline_cell.spice is missing\)"),
    ('while [ $# -gt 0 ]; do case $1 in -o) out=$2;; -N) name=$2;; esac; shift; done; : > "$out/$name"',
     r"no netlist for pipeline_cell \(pipeline_cell.spice is empty\)"),
    ("echo broken >&2; exit 3", r"xschem failed on pipeline_cell \(exit 3\): broken"),
])
def test_a_missing_or_empty_netlist_stops_with_the_cell(netlisted, tmp_path, monkeypatch, body, says):
    _fake_xschem(tmp_path, monkeypatch, body)
    with pytest.raises(tech.KitError, match=says):
        schematic.netlist("sky130", netlisted["sky130"][0], ["pipeline_cell"], tmp_path / "netlist")


def test_a_missing_symbol_stops_with_its_name(netlisted, tmp_path):
    folder = _copy(netlisted, "sky130", tmp_path)
    path = folder / "pipeline_cell.sch"
    path.write_text(path.read_text().replace("sky130_fd_pr/pfet_01v8.sym", "sky130_fd_pr/pfet_01v9.sym"))
    with pytest.raises(tech.KitError, match=r"pipeline_cell misses the symbol of MWP \(pfet_01v9\)"):
        _netlist_of("sky130", folder)


def test_without_pdk_root_it_stops(netlisted, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        schematic.write("sky130", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match=r"symbol sky130_fd_pr/nfet_01v8.sym is not under PDK_ROOT/sky130A"):
        schematic.write("sky130", tmp_path / "xschem")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell, ports", [("pipeline_cell", pipeline.ports), ("pipeline_slice", pipeline.slice_ports)])
def test_symbol_pins_are_the_cell_ports_in_order(netlisted, kit, cell, ports):
    """Every pin in port order, the inputs on the left of the box and the rest on its right."""
    text = (netlisted[kit][0] / f"{cell}.sym").read_text()
    pins = re.findall(r"^B 5 (\S+) .*\{name=(\S+) dir=(\w+) sim_pinnumber=(\d+)\}$", text, re.M)
    assert [name for _, name, _, _ in pins] == ports(tech.sizes(kit)["pipeline_cell"])
    assert [int(index) for *_, index in pins] == list(range(1, len(pins) + 1))
    assert all((float(left) < 0) == (direction == "in") for left, _, direction, _ in pins)


@pytest.mark.parametrize("name", ["first_cut", "guide"])
def test_cell_symbol_is_unchanged(name):
    """The storage cell's symbol byte for byte, without and with vpw, now that the slice's symbol shares its
    writer."""
    sizes = tech.read(CASES / f"sizes_sky130_{name}.toml")
    wanted = (CASES / f"pipeline_cell_sky130_{name}.sym").read_text()
    assert schematic.pipeline_cell_symbol("sky130", sizes) == wanted


@pytest.mark.parametrize("kit", KITS)
def test_generated_files_say_so(netlisted, kit):
    for path in netlisted[kit][0].iterdir():
        if path.is_file():
            assert "written by elmpac.schematic" in path.read_text().splitlines()[1 if path.suffix else 0], path
            assert f"make schematics KIT={kit}" in path.read_text(), path


# read_netlist, which the tests above read xschem's netlists with

GOOD = """** a comment
.subckt cell a b
XM1 a b a b model w=1 l='2 * 3'
+ m=2
.ends
.end
"""


def test_read_netlist_reads_instances():
    found = schematic.read_netlist(GOOD)["cell"]
    assert found.ports == ["a", "b"]
    assert found.instances[0].nodes == ["a", "b", "a", "b"]
    assert found.instances[0].model == "model"
    assert found.instances[0].parameters == {"w": "1", "l": "'2 * 3'", "m": "2"}


@pytest.mark.parametrize("text, says", [
    ("", "no .subckt"),
    (".subckt cell a b\nXM1 a b model\n", "has no .ends"),
    (".subckt cell a\nXM1 a w=1 b model\n.ends\n", "nodes among its parameters"),
    (".subckt cell a\nXM1 w=1\n.ends\n", "no model"),
    (".subckt cell a\nXM1 a model l='2\n.ends\n", "not closed"),
    (".subckt cell a\n.subckt inner b\n.ends\n.ends\n", "inside cell"),
    ("XM1 a b model\n", "not an instance"),
    (".ends\n", "with no .subckt"),
    ("+ m=2\n", "continuation"),
    (".subckt cell a\n.param x=1\n.ends\n", "not an instance"),
])
def test_read_netlist_refuses_garbled_text(text, says):
    with pytest.raises(schematic.NetlistError, match=re.escape(says)):
        schematic.read_netlist(text)


def test_mismatches_reads_unequal_values_in_both_orders():
    """The comparison above, on a hand-written SG13G2 netlist: the right one passes, and a wider and a narrower
    write nmos each fail, as does a netlist that is garbled."""
    sizes = tech.sizes("sg13g2")
    entry = sizes["pipeline_cell"]
    kit_tech = tech.load("sg13g2")
    length = mim.length_for(kit_tech, entry["mim_ff"], kit_tech.snap(entry["mim_width"])) / 1000
    lines = [".subckt pipeline_cell wbus rbus wen wen_b ren ren_b vdd vss"]
    for name, kind, *nodes, key in [("XMWN", "nmos", "wbus", "wen", "st", "vss", "write_n"),
                                    ("XMWP", "pmos", "wbus", "wen_b", "st", "vdd", "write_p"),
                                    ("XMRN", "nmos", "rbus", "ren", "st", "vss", "read_n"),
                                    ("XMRP", "pmos", "rbus", "ren_b", "st", "vdd", "read_p")]:
        device = entry[key]
        lines.append(f"{name} {' '.join(nodes)} {kit_tech.devices[kind]} w={device['w'] / device['fingers']:g}u "
                     f"l={device['l']:g}u ng=1 m={device['fingers']}")
    lines += [f"XC1 st vss cap_cmim w={entry['mim_width']:g}u l={length:g}u m=1", ".ends"]
    text = "\n".join(lines) + "\n"
    assert mismatches("sg13g2", "pipeline_cell", text, sizes) == []
    finger = entry["write_n"]["w"] / entry["write_n"]["fingers"]
    for other in (finger * 1.02, finger / 1.02):
        changed = text.replace(f"sg13_lv_nmos w={finger:g}u", f"sg13_lv_nmos w={other:g}u", 1)
        assert changed != text
        assert [item.split(":")[0] for item in mismatches("sg13g2", "pipeline_cell", changed, sizes)] == ["XMWN"]
    assert mismatches("sg13g2", "pipeline_cell", text.replace(".ends", ""), sizes)[0].startswith("unreadable")


def test_picture_is_an_svg_marked_as_generated(netlisted, tmp_path):
    import xml.dom.minidom
    path = schematic.picture("sg13g2", "pipeline_cell", netlisted["sg13g2"][0], tmp_path / "cell.svg")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("<svg") and "generated by elmpac.schematic (make pictures)" in lines[1]
    xml.dom.minidom.parse(str(path))


def test_picture_of_a_schematic_that_is_not_there_fails(netlisted, tmp_path):
    with pytest.raises(tech.KitError, match="no picture of nocell"):
        schematic.picture("sg13g2", "nocell", netlisted["sg13g2"][0], tmp_path / "cell.svg")
    assert schematic.main(["sg13g2", "--svg", "nocell"]) == 2


def test_a_kit_symbol_without_its_pins_fails(tmp_path, monkeypatch):
    """A PDK_ROOT whose SG13G2 pmos symbol has lost its source pin."""
    library = Path(os.environ["PDK_ROOT"]) / tech.load("sg13g2").xschem["library"]
    copy = tmp_path / "pdk" / tech.load("sg13g2").xschem["library"]
    (copy / "sg13g2_pr").mkdir(parents=True)
    for name in ("sg13_lv_nmos.sym", "sg13_lv_pmos.sym", "cap_cmim.sym"):
        text = (library / "sg13g2_pr" / name).read_text()
        if name == "sg13_lv_pmos.sym":
            text = "\n".join(line for line in text.splitlines() if "{name=S " not in line)
        (copy / "sg13g2_pr" / name).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(tech.KitError, match=r"sg13g2_pr/sg13_lv_pmos.sym has no pin S"):
        schematic.write("sg13g2", tmp_path / "xschem")
