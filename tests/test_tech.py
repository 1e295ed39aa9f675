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
    ("kit", "grid", "kit.grid"),
])
def test_missing_entry_is_named(section, key, named):
    data = table()
    del data[section][key]
    with pytest.raises(tech.KitError, match=named.replace(".", r"\.")):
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
