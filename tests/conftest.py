import pytest

from elmpac import schematic, tech


@pytest.fixture(scope="session")
def sky130():
    return tech.load("sky130")


@pytest.fixture(scope="session")
def sg13g2():
    return tech.load("sg13g2")


@pytest.fixture(scope="session", params=["sky130", "sg13g2"])
def kit(request):
    return tech.load(request.param)


@pytest.fixture(scope="session")
def least_write_switch():
    """The sizes table of a kit (its loaded table and name) with the write switch cut to one finger of the kit's
    least width, as the write_switch_minimum fault cuts it."""
    def cut(kit, name):
        table = {section: dict(entries) for section, entries in tech.sizes(name).items()}
        for key in ("write_n", "write_p"):
            table["pipeline_cell"][key] = dict(table["pipeline_cell"][key], w=kit.devices["min_width"], fingers=1)
        return table
    return cut


@pytest.fixture(scope="session")
def netlisted(tmp_path_factory):
    """Each kit's xschem folder, written from its own sizes table, and the netlists that xschem writes from it:
    {kit: (xschem folder, netlist folder)}."""
    found = {}
    for name in ("sky130", "sg13g2"):
        folder = tmp_path_factory.mktemp(f"xschem_{name}")
        schematic.write(name, folder / "xschem")
        schematic.netlist(name, folder / "xschem", list(schematic.SCHEMATICS), folder / "netlist")
        found[name] = (folder / "xschem", folder / "netlist")
    return found
