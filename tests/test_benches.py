"""The storage cell's benches for each kit, written from one source (elmpac.benches)."""

import pytest

from elmpac import benches, tech

SOURCE = """storage cell test
vdd vdd 0 {vdd}
xdut wbus rbus wen wen_b ren ren_b vdd 0 pipeline_cell
.end
"""


def table(kit="sky130", **entries):
    found = dict(tech.sizes(kit)["pipeline_cell"])
    found.update(entries)
    return found


@pytest.mark.parametrize("kit", tech.kits())
def test_written_benches_are_current(kit):
    for path, wanted in benches.written(kit).items():
        assert path.read_text() == wanted, f"{path.name} of {kit} is stale: run python -m elmpac.benches"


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


def test_check_finds_a_stale_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "SOURCE", tmp_path)
    monkeypatch.setattr(benches, "PROJECT", tmp_path)
    for name in benches.CELL_BENCHES:
        (tmp_path / f"{name}.sp").write_text(SOURCE)
    assert benches.main(["sky130"]) == 0
    assert benches.main(["sky130", "--check"]) == 0
    (tmp_path / "sky130" / "droop.sp").write_text(SOURCE)
    assert benches.main(["sky130", "--check"]) == 1
    assert benches.main(["nokit"]) == 2
