"""The storage cell's testbenches for each kit, written from one source (elmpac.benches)."""

import pytest

from elmpac import benches, tech

SOURCE = """storage cell test
vdd vdd 0 {vdd}
xdut wbus rbus wen wen_b ren ren_b vdd 0 pipeline_cell
.end
"""

# a whole bench: every input of the cell driven by the stimulus
BENCH = """storage cell test bench
vdd vdd 0 {vdd}
* "quoted" words and a level of {vdd/2}
vwen wen 0 pwl(0 {vdd} 5n 0)
vwenb wen_b 0 0
vren ren 0 0
vrenb ren_b 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid wbus 2k
crbus rbus 0 100f
xdut wbus rbus wen wen_b ren ren_b vdd 0 pipeline_cell

.control
set num_threads=1
alter @vmid[dc] = 0.5
let held = 1e3 * (v(xdut.st) - v(mid))
echo $&held
.endc
.end
"""


def table(kit="sky130", **entries):
    found = dict(tech.sizes(kit)["pipeline_cell"])
    found.update(entries)
    return found


@pytest.mark.parametrize("kit", tech.kits())
def test_written_testbenches_are_current(kit):
    for path, wanted in benches.written(kit).items():
        assert path.read_text() == wanted, f"{path.name} of {kit} is stale: run python -m elmpac.benches"


def _top_level(deck):
    """The netlist's own lines, without xschem's comments and the placed cells' subcircuits."""
    top = deck.split("**.ends", 1)[0].splitlines()[1:]
    return [line for line in top if line.strip() and not line.startswith("**")]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_the_netlisted_testbenches_carry_each_deck_unchanged(netlisted, tmp_path, kit):
    """The deck that signoff runs holds exactly the lines of the kit's bench, its control section in order."""
    decks = benches.netlist(kit, benches.SOURCE / kit, netlisted[kit][0] / "xschemrc", tmp_path)
    table = tech.sizes(kit)["pipeline_cell"]
    for name, path in zip(benches.CELL_BENCHES, decks):
        title, _, *body = benches.text(kit, name, table).splitlines()
        wanted = [line for line in body if line.strip() and line not in (benches.RAILS_NOTE, ".end")]
        found = [line for line in _top_level(path.read_text()) if line != f"* {title}"]
        assert sorted(found) == sorted(wanted), name
        control = wanted[wanted.index(".control"):]
        assert found[found.index(".control"):found.index(".endc") + 1] == control, name


def test_a_testbench_places_the_kits_symbol_with_its_ports(netlisted, tmp_path):
    for kit, ports in (("sky130", "vnw 0 vpw"), ("sg13g2", "vnw 0")):
        folder = tmp_path / kit
        (folder).mkdir()
        (folder / "x.sch").write_text(benches.testbench(kit, "x", tech.sizes(kit)["pipeline_cell"], BENCH))
        deck = benches.netlist(kit, folder, netlisted[kit][0] / "xschemrc", folder, ["x"])[0].read_text()
        assert f"xdut wbus rbus wen wen_b ren ren_b {ports} pipeline_cell\n" in deck
        assert "* \"quoted\" words and a level of {vdd/2}\n" in deck
        assert "alter @vmid[dc] = 0.5\n" in deck


def test_a_cell_input_that_no_source_drives_stops_the_netlist(netlisted, tmp_path):
    source = BENCH.replace("vwen wen 0 pwl(0 {vdd} 5n 0)\n", "")
    (tmp_path / "x.sch").write_text(benches.testbench("sg13g2", "x", tech.sizes("sg13g2")["pipeline_cell"], source))
    with pytest.raises(tech.KitError, match="undriven node: wen"):
        benches.netlist("sg13g2", tmp_path, netlisted["sg13g2"][0] / "xschemrc", tmp_path, ["x"])


def test_driven_nets_are_the_nodes_of_sources_and_passives():
    deck = "title\nvwen wen 0 1\n* vfake fake 0 1\nrmid mid wbus 2k\n+ more words\nxdut a b c pipeline_cell\n"
    assert benches.driven_nets(deck) == {"wen", "0", "mid", "wbus"}


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(".control\n", ""), "exactly one .control"),
    (lambda text: text.replace(".endc\n", ".endc\n.control\n.endc\n"), "exactly one .control"),
    (lambda text: text.replace(".endc\n", ".endc\nvlate late 0 1\n"), "only .end after"),
    (lambda text: text.replace("2k", "2k \\"), "backslash"),
])
def test_garbled_testbench_source_fails(change, words):
    with pytest.raises(benches.BenchError, match=words):
        benches.testbench("sky130", "x", table(), change(BENCH))


def test_common_ports_keep_the_wells_on_the_supply():
    text = benches.text("sg13g2", "x", table("sg13g2"), SOURCE)
    assert "vvnw vnw 0 {vdd}\n" in text
    assert "xdut wbus rbus wen wen_b ren ren_b vnw 0 pipeline_cell\n" in text
    assert "vpw" not in text


def test_isolated_pwell_adds_its_port_and_both_biases():
    text = benches.text("sky130", "x", table(isolated_pwell=True, nwell_below_vdd=0.25, pwell_above_vss=0.3), SOURCE)
    assert "vvnw vnw 0 {vdd-0.25}\n" in text
    assert "vvpw vpw 0 0.3\n" in text
    assert "xdut wbus rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell\n" in text
    assert text.splitlines()[0] == "storage cell test"


@pytest.mark.parametrize("source, words", [
    (SOURCE.replace("vdd vdd 0 {vdd}\n", ""), "supply line"),
    (SOURCE + "vdd vdd 0 {vdd}\n", "supply line"),
    (SOURCE.replace(" vdd 0 pipeline_cell", " vdd vss pipeline_cell"), "instantiates no pipeline_cell"),
    (SOURCE + "xtwo a b c d vdd 0 pipeline_cell\n", "not on 'vdd 0'"),
])
def test_garbled_source_fails(source, words):
    with pytest.raises(benches.BenchError, match=words):
        benches.text("sky130", "x", table(), source)


def test_missing_source_fails():
    with pytest.raises(benches.BenchError, match="no bench source"):
        benches.text("sky130", "nobench", table())


def test_check_finds_a_stale_testbench(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "SOURCE", tmp_path)
    monkeypatch.setattr(benches, "PROJECT", tmp_path)
    for name in benches.CELL_BENCHES:
        (tmp_path / f"{name}.sp").write_text(BENCH)
    assert benches.main(["sky130"]) == 0
    assert benches.main(["sky130", "--check"]) == 0
    (tmp_path / "sky130" / "droop.sch").write_text(BENCH)
    assert benches.main(["sky130", "--check"]) == 1
    assert benches.main(["nokit"]) == 2
