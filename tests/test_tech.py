import shutil
from pathlib import Path

import pytest

from elmpac import tech


def table():
    return tech.read(tech.KITS / "sky130.toml")


def test_kit_loads(sky130):
    assert sky130.name == "sky130"
    assert sky130.signoff_kit == "sky130"
    assert sky130.grid == 5
    assert sky130.rule("poly_width") == 150
    assert sky130.rules["poly_width"].name == "poly.1a"
    assert sky130.layer("met3") == (70, 20)


def test_unknown_kit_names_the_kits():
    with pytest.raises(tech.KitError) as error:
        tech.load("nokit")
    assert "nokit" in str(error.value)
    assert "sky130" in str(error.value)


def test_sizes_table_is_no_kit():
    with pytest.raises(tech.KitError):
        tech.load("sizes_sky130")


@pytest.mark.parametrize("section, key, named", [
    ("rules", "poly_width", "rules.poly_width"),
    ("mim", "density", "mim.density"),
    ("layers", "licon", "layers.licon"),
    ("devices", "mim", "devices.mim"),
    ("devices", "mos_junction_parameters", "devices.mos_junction_parameters"),
    ("kit", "grid", "kit.grid"),
    ("xschem", "pmos", "xschem.pmos"),
    ("xschem", "mim_attributes", "xschem.mim_attributes"),
])
def test_missing_entry_is_named(section, key, named):
    data = table()
    del data[section][key]
    with pytest.raises(tech.KitError, match=named.replace(".", r"\.")):
        tech.Tech(data)


def test_missing_xschem_section_is_named():
    data = table()
    del data["xschem"]
    with pytest.raises(tech.KitError, match=r"section \[xschem\] is missing"):
        tech.Tech(data)


@pytest.mark.parametrize("value", ["", 3, ["sky130_fd_pr/nfet_01v8.sym"]])
def test_xschem_entry_that_is_no_text_fails(value):
    data = table()
    data["xschem"]["nmos"] = value
    with pytest.raises(tech.KitError, match=r"xschem\.nmos must be a text"):
        tech.Tech(data)


def test_missing_cut_rule_is_named():
    data = table()
    del data["cut"]["via2"]["space"]
    with pytest.raises(tech.KitError, match=r"cut\.via2\.space"):
        tech.Tech(data)


def test_missing_metal_is_named():
    data = table()
    del data["metal"]["met2"]
    with pytest.raises(tech.KitError, match=r"metal\.met2"):
        tech.Tech(data)


@pytest.mark.parametrize("value", ["0.15", [0.15], ["poly.1a"], ["poly.1a", "wide"], ["poly.1a", -0.1],
                                   ["poly.1a", True]])
def test_garbled_rule_is_named(value):
    data = table()
    data["rules"]["poly_width"] = value
    with pytest.raises(tech.KitError, match=r"rules\.poly_width"):
        tech.Tech(data)


@pytest.mark.parametrize("value", [[70], [70, "20"], "met3", [70, -1]])
def test_garbled_layer_is_named(value):
    data = table()
    data["layers"]["met3"] = value
    with pytest.raises(tech.KitError, match=r"layers\.met3"):
        tech.Tech(data)


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("[kit\nname = 'x'\n")
    with pytest.raises(tech.KitError, match="broken.toml"):
        tech.read(path)


def test_mim_naming_no_layer_fails():
    data = table()
    data["mim"]["top"] = "met9"
    with pytest.raises(tech.KitError, match=r"mim\.top"):
        tech.Tech(data)


def test_snap(sky130):
    assert sky130.snap(0.1234) == 125
    assert sky130.snap(0.1226) == 125
    assert sky130.snap(0.1224) == 120
    assert sky130.snap_up(121) == 125
    assert sky130.snap_up(125) == 125
    assert sky130.snap_down(124) == 120


# rules asked for one way, and rules that a kit does not have

def test_rule_of_each_section(sky130):
    assert sky130.rule("poly_space") == 210
    assert sky130.rule("size", "licon") == 170
    assert sky130.rule("space", "met1") == 140
    assert sky130.rule("width", "mim") == 1000
    # li.6 is 0.0561 um2
    assert sky130.rule("area", "li") == 56100


def test_rule_on_no_layer_of_the_stack_fails(sky130):
    with pytest.raises(tech.KitError, match="'poly' is no cut or conductor"):
        sky130.rule("space", "poly")


def test_rule_missing_from_a_section_is_named(sky130):
    with pytest.raises(tech.KitError, match=r"metal\.met1\.sheet_space is missing"):
        sky130.rule("sheet_space", "met1")


def test_absent_rule_needs_a_value_from_the_caller(sg13g2):
    assert sg13g2.rule("cut_space", "mim", absent=0) == 0
    assert sg13g2.rule("area", "TopMetal1", absent=0) == 0
    with pytest.raises(tech.KitError, match=r'mim\.cut_space is "none", but the drawing needs it'):
        sg13g2.rule("cut_space", "mim")
    assert "nimplant" not in sg13g2.layers


def test_roles(sky130, sg13g2):
    assert (sky130.first_conductor, sky130.bus_conductor, sky130.crossing_conductor, sky130.device_contact) == \
        ("li", "met1", "met2", "licon")
    assert (sg13g2.first_conductor, sg13g2.bus_conductor, sg13g2.crossing_conductor, sg13g2.device_contact) == \
        ("Metal1", "Metal2", "Metal3", "Cont")


@pytest.mark.parametrize("section, key", [("rules", "poly_contact_pimplant_space"), ("mim", "cut_space"),
                                          ("mim", "bottom_plate_space"), ("layers", "nimplant"),
                                          ("layers", "poly_contact_marker"), ("rules", "poly_contact_marker_enclosure")])
def test_optional_entry_left_out_is_an_error(section, key):
    data = table()
    del data[section][key]
    with pytest.raises(tech.KitError, match=rf"{section}\.{key} is missing"):
        tech.Tech(data)


@pytest.mark.parametrize("path", [("rules", "poly_width"), ("layers", "poly"), ("mim", "width"),
                                  ("cut", "licon", "size"), ("metal", "met3", "sheet_space")])
def test_none_where_every_kit_has_the_rule_fails(path):
    data = table()
    entry = data
    for key in path[:-1]:
        entry = entry[key]
    entry[path[-1]] = "none"
    with pytest.raises(tech.KitError, match=r"\.".join(path)):
        tech.Tech(data)


@pytest.mark.parametrize("path", [("cut", "via", "below_end"), ("cut", "licon", "tap_end"),
                                  ("metal", "met3", "sheet_space"), ("metal", "met2", "area")])
def test_rule_of_a_stack_layer_left_out_is_an_error(path):
    data = table()
    del data[path[0]][path[1]][path[2]]
    with pytest.raises(tech.KitError, match=r"\.".join(path) + " is missing"):
        tech.Tech(data)


# the sizes table against the kit

def sizes_table(name):
    """A kit's sizes table to change in a test. On SKY130 it is the first cut of tests/cases, because the committed
    table follows the write-switch study."""
    if name == "sky130":
        return tech.read(Path(__file__).parent / "cases" / "sizes_sky130_first_cut.toml")
    return tech.read(tech.KITS / f"sizes_{name}.toml")


def check(kit, data):
    return tech.check_sizes(kit, data, f"sizes_{kit.name}.toml")


def test_sizes_tables_load(kit):
    assert tech.sizes(kit.name)["pipeline_cell"]["write_n"]["fingers"] >= 1


def test_sizes_of_no_kit_fail():
    with pytest.raises(tech.KitError, match="no kit called 'nokit'"):
        tech.sizes("nokit")


@pytest.mark.parametrize("key", ["write_n", "read_p"])
def test_finger_width_one_grid_step_under_the_least_fails(kit, key):
    data = sizes_table(kit.name)
    least = kit.devices["min_width"]
    data["pipeline_cell"][key] = {"w": round(2 * least, 3), "l": kit.devices["min_length"], "fingers": 2}
    check(kit, data)
    data["pipeline_cell"][key]["w"] = round(2 * (least - kit.grid / 1000), 3)
    with pytest.raises(tech.KitError, match=rf"pipeline_cell\.{key}\.w per finger = .* below the kit's least"):
        check(kit, data)


def test_length_one_grid_step_under_the_least_fails(kit):
    data = sizes_table(kit.name)
    least = kit.devices["min_length"]
    data["primitives"]["row"]["l"] = least
    check(kit, data)
    data["primitives"]["row"]["l"] = round(least - kit.grid / 1000, 3)
    with pytest.raises(tech.KitError, match=r"primitives\.row\.l = .* below the kit's least"):
        check(kit, data)


@pytest.mark.parametrize("key, value, named", [("l", 0.148, r"write_n\.l = 0\.148 um is off"),
                                               ("w", 12.004, r"write_n\.w per finger = 3\.001 um is off")])
def test_size_off_the_grid_fails(sky130, key, value, named):
    data = sizes_table("sky130")
    data["pipeline_cell"]["write_n"][key] = value
    with pytest.raises(tech.KitError, match=named):
        check(sky130, data)


@pytest.mark.parametrize("fingers", [0, -1, 2.5, 2.0, "4", True])
def test_fingers_must_be_a_positive_whole_number(sky130, fingers):
    data = sizes_table("sky130")
    data["pipeline_cell"]["write_p"]["fingers"] = fingers
    with pytest.raises(tech.KitError, match=r"write_p\.fingers must be a positive whole number"):
        check(sky130, data)


@pytest.mark.parametrize("path, value", [(("pipeline_cell", "write_n", "w"), "12"),
                                         (("pipeline_cell", "read_n", "l"), "0.15"),
                                         (("pipeline_cell", "mim_ff"), "265"),
                                         (("pipeline_cell", "mim_width"), [12.16]),
                                         (("primitives", "device", "w"), -1.0),
                                         (("pipeline_cell", "read_p"), 1.0)])
def test_garbled_size_is_named(sky130, path, value):
    data = sizes_table("sky130")
    entry = data
    for key in path[:-1]:
        entry = entry[key]
    entry[path[-1]] = value
    with pytest.raises(tech.KitError, match=r"\.".join(path)):
        check(sky130, data)


@pytest.mark.parametrize("path", [("pipeline_cell", "write_n", "fingers"), ("pipeline_cell", "write_p"),
                                  ("pipeline_cell", "mim_ff"), ("primitives", "row"), ("primitives",)])
def test_missing_size_is_named(sky130, path):
    data = sizes_table("sky130")
    entry = data
    for key in path[:-1]:
        entry = entry[key]
    del entry[path[-1]]
    with pytest.raises(tech.KitError, match=r"\.".join(path) + r"\]? is missing"):
        check(sky130, data)


@pytest.mark.parametrize("path", [("pipeline_cell", "write_m"), ("pipeline_cell", "write_n", "nf"), ("extra",)])
def test_unknown_size_is_named(sky130, path):
    data = sizes_table("sky130")
    entry = data
    for key in path[:-1]:
        entry = entry[key]
    entry[path[-1]] = {}
    with pytest.raises(tech.KitError, match=r"\.".join(path) + r"\]? is not a"):
        check(sky130, data)


def test_optional_dummies_are_checked_as_devices(sky130):
    data = sizes_table("sky130")
    data["pipeline_cell"]["dummy_n"] = {"w": 6.0, "l": 0.15, "fingers": 2}
    check(sky130, data)
    data["pipeline_cell"]["dummy_n"]["fingers"] = 0
    with pytest.raises(tech.KitError, match=r"dummy_n\.fingers must be a positive whole number"):
        check(sky130, data)


@pytest.mark.parametrize("key", ["nwell_below_vdd", "pwell_above_vss"])
def test_well_bias_just_past_the_signal_edge_fails(sky130, key):
    data = sizes_table("sky130")
    data["pipeline_cell"].update({"isolated_pwell": True, key: 0.3})
    check(sky130, data)
    data["pipeline_cell"][key] = 0.301
    with pytest.raises(tech.KitError, match=rf"{key} must be a bias from 0 to 0.3 V"):
        check(sky130, data)
    data["pipeline_cell"][key] = "0.25"
    with pytest.raises(tech.KitError, match=rf"{key} must be a bias"):
        check(sky130, data)


def test_isolated_pwell_needs_a_deep_nwell(sg13g2, sky130):
    for kit in (sky130, sg13g2):
        data = sizes_table(kit.name)
        data["pipeline_cell"]["isolated_pwell"] = True
        if kit is sky130:
            check(kit, data)
        else:
            with pytest.raises(tech.KitError, match=r"isolated_pwell: kit sg13g2 has no deep n-well"):
                check(kit, data)


@pytest.mark.parametrize("rule", tech.DEEP_NWELL_RULES)
def test_isolated_pwell_needs_the_deep_nwell_rules(sky130, rule):
    # a kit with the deep n-well's layer but without one of the rules it is drawn by
    kit_table = table()
    kit_table["rules"][rule] = "none"
    lacking = tech.Tech(kit_table, "sky130.toml")
    data = sizes_table("sky130")
    check(lacking, data)
    data["pipeline_cell"]["isolated_pwell"] = True
    with pytest.raises(tech.KitError, match=rf"isolated_pwell: kit sky130 gives no {rule}, which"):
        check(lacking, data)


@pytest.mark.parametrize("rule", tech.DEEP_NWELL_RULES)
def test_deep_nwell_rules_are_required_entries(rule):
    data = table()
    del data["rules"][rule]
    with pytest.raises(tech.KitError, match=rf"rules\.{rule} is missing"):
        tech.Tech(data)


def test_deep_nwell_rules_of_sky130(sky130):
    assert [sky130.rules[name].name for name in tech.DEEP_NWELL_RULES] == ["dnwell.2", "dnwell.3", "nwell.5",
                                                                          "nwell.6"]
    assert [sky130.rule(name) for name in tech.DEEP_NWELL_RULES] == [3000, 6300, 400, 1030]


@pytest.mark.parametrize("entries, words", [({"isolated_pwell": 1}, "must be true or false"),
                                            ({"pwell_above_vss": 0.3}, "needs isolated_pwell = true")])
def test_garbled_wells_are_named(sky130, entries, words):
    data = sizes_table("sky130")
    data["pipeline_cell"].update(entries)
    with pytest.raises(tech.KitError, match=words):
        check(sky130, data)


def test_mim_width_one_grid_step_under_the_least_fails(kit):
    data = sizes_table(kit.name)
    least = kit.rule("width", "mim") / 1000
    data["pipeline_cell"]["mim_width"] = least
    data["pipeline_cell"]["mim_ff"] = 50.0
    check(kit, data)
    data["pipeline_cell"]["mim_width"] = round(least - kit.grid / 1000, 3)
    with pytest.raises(tech.KitError, match=r"pipeline_cell\.mim_width = .* below the kit's least"):
        check(kit, data)


def test_mim_too_short_to_draw_fails(kit):
    data = sizes_table(kit.name)
    width = data["pipeline_cell"]["mim_width"]
    least = kit.rule("width", "mim") / 1000
    grow = kit.mim["edge_growth"]
    # the capacitance of a plate whose length is just the least MIM width, and a little less
    data["pipeline_cell"]["mim_ff"] = kit.mim["density"] * (width + grow) * (least + grow) * 1.0001
    check(kit, data)
    data["pipeline_cell"]["mim_ff"] = kit.mim["density"] * (width + grow) * (least + grow) * 0.999
    with pytest.raises(tech.KitError, match=r"pipeline_cell\.mim_ff: .* under the least MIM width"):
        check(kit, data)


def test_build_refuses_a_bad_sizes_table_in_one_line(tmp_path, monkeypatch, capsys):
    from elmpac import build

    kits = tmp_path / "kits"
    shutil.copytree(tech.KITS, kits)
    path = kits / "sizes_sky130.toml"
    first_cut = (Path(__file__).parent / "cases" / "sizes_sky130_first_cut.toml").read_text()
    path.write_text(first_cut.replace("l = 0.15, fingers = 4", "l = 0.148, fingers = 4", 1))
    monkeypatch.setattr(tech, "KITS", kits)
    assert build.main(["sky130", "--out", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert error == "elmpac.build: sizes_sky130.toml: pipeline_cell.write_n.l = 0.148 um is off the kit's 0.005 um grid\n"
    assert not (tmp_path / "out").exists()
