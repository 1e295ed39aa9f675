import math
import subprocess

import pytest

from elmpac import study, tech


def table(kit="sg13g2"):
    return tech.sizes(kit)["pipeline_cell"]


def figures(**rows):
    """{(row, corner, temp): value} from {row: {corner: value}}."""
    return {(name, corner, None): value for name, values in rows.items() for corner, value in values.items()}


SETTLING = study.Row("settling", "settling", "error_mv", 0.5, ("tt", "ss_hot"))
NOISE = study.Row("noise", "noise", "noise_uv", 150.0, ("tt", "ss_hot"))


def test_row_holds_every_cell_on_both_buses(kit):
    lines = study.row_lines(kit, table(kit.name))
    body = lines[lines.index(next(line for line in lines if line.startswith(".subckt pipeline_cell"))) + 1:-1]
    units = [line for line in body if line.endswith(" pipeline_unit")]
    assert len(units) == study.COLUMNS - 1 + study.EDGE_DUMMIES
    # the cell under test is flat, so its storage node keeps the name st, on the last bus node but a dummy's
    tested = [line for line in body if "_test" in line.split()[0]]
    assert len(tested) == 5 and all(" st " in f"{line} " for line in tested)
    far = study.COLUMNS - 1 + study.EDGE_DUMMIES // 2
    assert any(f" wbus{far} " in line for line in tested) and any(f" rbus{far} " in line for line in tested)
    # idle cells and dummies hold their enables off, the p enables from the full supply
    assert all(line.split()[3:7] == ["vss", "enable_off", "vss", "enable_off"] for line in units)
    assert "Venable_off enable_off 0 {vdd}" in body
    resistors = [line for line in body if line.startswith("Rwbus")]
    capacitors = [line for line in body if line.startswith("Cwbus")]
    assert sum(float(line.split()[3]) for line in resistors) == pytest.approx(study.WIRE_OHM, rel=1e-5)
    assert sum(float(line.split()[3].rstrip("f")) for line in capacitors) == pytest.approx(study.WIRE_FF, rel=1e-5)


def test_lone_cell_carries_the_drawn_junctions():
    lines = study.cell_lines(tech.load("sky130"), table("sky130"))
    assert lines[0] == ".subckt pipeline_cell wbus rbus wen wen_b ren ren_b vdd vss"
    assert all(" ad=" in line and " ps=" in line for line in lines[1:5])
    assert lines[5].startswith("XC st vss ")


def test_deck_has_models_supply_and_cells_after_the_title(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "PDK")
    corner = study.simulation.corners("sky130")["ss_hot"]
    text = study.deck("sky130", corner, "settling", ["* cells"], temp=27.0)
    lines = text.splitlines()
    assert lines[0] == (study.benches.SOURCE / "settling.sp").read_text().splitlines()[0]
    assert any(line.endswith(" vnw 0 pipeline_cell") for line in lines)
    assert lines[1].startswith(".lib PDK/sky130A/") and lines[1].endswith(" ss")
    assert ".param vdd=1.62" in lines and ".temp 27" in lines and "* cells" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_in_either_order(order):
    found = dict(list(figures(settling={"tt": 0.1, "ss_hot": 0.4}).items())[::order])
    assert study.worst(found, SETTLING) == (0.4, "ss_hot", None)
    assert study.margin(found, SETTLING) == pytest.approx(0.2)


def test_worst_of_a_missing_or_garbled_row_fails():
    with pytest.raises(study.StudyError, match="no figure of row settling"):
        study.worst(figures(noise={"tt": 100.0}), SETTLING)
    with pytest.raises(study.StudyError, match="not a number"):
        study.worst(figures(settling={"tt": math.nan, "ss_hot": 0.1}), SETTLING)


def test_margin_just_past_the_limit_is_negative():
    assert study.margin(figures(settling={"tt": 0.5005}), SETTLING) < 0 <= study.margin(
        figures(settling={"tt": 0.4995}), SETTLING)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_most_room_alone_and_on_the_row_in_either_order(order):
    rows = (SETTLING, NOISE)
    good = figures(settling={"tt": 0.1, "ss_hot": 0.2}, noise={"tt": 100.0, "ss_hot": 110.0})
    better = figures(settling={"tt": 0.1, "ss_hot": 0.1}, noise={"tt": 100.0, "ss_hot": 100.0})
    results = dict(list({"good": (good, good), "better": (better, better)}.items())[::order])
    assert study.pick(results, rows) == "better"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_falls_back_to_the_lone_cell_rows(order):
    rows = (SETTLING, NOISE)
    alone = figures(settling={"tt": 0.1, "ss_hot": 0.3}, noise={"tt": 100.0, "ss_hot": 120.0})
    roomier = figures(settling={"tt": 0.1, "ss_hot": 0.2}, noise={"tt": 100.0, "ss_hot": 110.0})
    missed = figures(settling={"tt": 0.1, "ss_hot": 0.9}, noise={"tt": 100.0, "ss_hot": 120.0})
    results = dict(list({"alone": (alone, missed), "roomier": (roomier, missed)}.items())[::order])
    assert study.pick(results, rows) == "roomier"
    assert study.pick({"missed": (missed, missed)}, rows) is None


def completed(stdout, code=0):
    return lambda command, cwd, **_: subprocess.CompletedProcess(command, code, stdout, "")


@pytest.mark.parametrize("stdout, code, message", [("error_mv = 0.1\nError: unknown subckt\n", 0, "unknown subckt"),
                                                   ("", 0, "no figure printed"),
                                                   ("error_mv = 0.1\n", 1, "exit 1")])
def test_a_failed_run_raises(monkeypatch, stdout, code, message):
    monkeypatch.setattr(study.simulation.subprocess, "run", completed(stdout, code))
    with pytest.raises(study.StudyError, match=message):
        study.run("sky130", "title\n.end\n")


def test_a_run_without_its_figure_raises(monkeypatch):
    monkeypatch.setattr(study, "run", lambda kit, text: {"other_mv": 0.1})
    with pytest.raises(study.StudyError, match="printed no error_mv"):
        study.measure("sky130", table("sky130"), specs=(SETTLING,))


def test_every_candidate_of_the_grid_can_be_drawn():
    for name, entries in study.candidates("sg13g2").items():
        assert study.area_um2("sg13g2", entries) > 0, name


def test_kit_without_a_grid_keeps_its_sizes():
    assert study.candidates("sky130") == {"present": table("sky130")}


def test_sizes_text_loads_and_says_it_is_generated(tmp_path):
    chosen = next(iter(study.candidates("sg13g2").values()))
    text = study.sizes_text("sg13g2", chosen, "python -m elmpac.sizing study sg13g2")
    assert text.startswith("# Generated by `python -m elmpac.sizing study sg13g2`")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    loaded = tech.check_sizes(tech.load("sg13g2"), tech.read(path))
    assert loaded["pipeline_cell"]["write_p"] == chosen["write_p"]


def test_study_of_no_kit_fails():
    with pytest.raises(tech.KitError, match="nokit"):
        study.candidates("nokit")


@pytest.mark.parametrize("settling, area, passes", [(0.999, 300.0, True), (1.001, 299.0, False),
                                                    (0.2, 300.1, False)])
def test_screen_turns_away_twice_the_limit_and_too_large_a_cell(settling, area, passes):
    estimates = {"settling": (settling, 0.5), "noise": (140.0, 150.0), "area": (area, 300.0)}
    assert study.passes_screen(estimates) is passes


@pytest.mark.parametrize("order", [1, -1])
def test_pick_counts_the_area_as_a_lone_cell_row(order):
    rows = (SETTLING, NOISE)
    small = figures(settling={"tt": 0.1, "ss_hot": 0.2}, noise={"tt": 100.0, "ss_hot": 130.0})
    large = figures(settling={"tt": 0.1, "ss_hot": 0.2}, noise={"tt": 100.0, "ss_hot": 120.0})
    results = dict(list({"small": (small, small), "large": (large, large)}.items())[::order])
    assert study.pick(results, rows) == "large"
    assert study.pick(results, rows, {"small": 240.0, "large": 290.0}, 300.0) == "small"
    assert study.pick(results, rows, {"small": 301.0, "large": 301.0}, 300.0) is None


@pytest.mark.parametrize("order", [1, -1])
def test_pick_tells_candidates_alike_alone_by_the_row(order):
    rows = (SETTLING, NOISE)
    first = figures(settling={"tt": 0.1, "ss_hot": 0.2}, noise={"tt": 100.0, "ss_hot": 120.0})
    second = figures(settling={"tt": 0.1, "ss_hot": 0.2}, noise={"tt": 100.0, "ss_hot": 121.0})
    nearer = figures(settling={"tt": 0.1, "ss_hot": 0.6}, noise={"tt": 100.0, "ss_hot": 140.0})
    farther = figures(settling={"tt": 0.1, "ss_hot": 0.9}, noise={"tt": 100.0, "ss_hot": 140.0})
    results = dict(list({"first": (first, farther), "second": (second, nearer)}.items())[::order])
    assert study.pick(results, rows) == "second"
    # past the tie, the room alone decides
    third = figures(settling={"tt": 0.1, "ss_hot": 0.2}, noise={"tt": 100.0, "ss_hot": 123.0})
    results = dict(list({"first": (first, farther), "third": (third, nearer)}.items())[::order])
    assert study.pick(results, rows) == "first"


def test_limits_come_from_the_specification(kit):
    found = study.limits(kit.name)
    assert (found["settling"], found["settling_cold"], found["droop"], found["noise"], found["noise_ktc"],
            found["transfer"], found["read"], found["area"]) == (0.5, 0.5, 2.0, 150.0, 150.0, 2.0, 0.5, 300.0)
    assert all(row.limit == found[row.name] for row in study.rows(kit.name))


def test_a_row_without_a_limit_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    for name in ("pipeline_sky130.limits.toml", "pipeline_sky130.toml"):
        text = (study.PROJECT / "signoff" / name).read_text()
        (tmp_path / "signoff" / name).write_text(text.replace('name = "read"', 'name = "reading"'))
    monkeypatch.setattr(study, "PROJECT", tmp_path)
    with pytest.raises(study.StudyError, match="no limit for read"):
        study.limits("sky130")
    (tmp_path / "signoff" / "pipeline_sky130.toml").unlink()
    with pytest.raises(study.StudyError, match="pipeline_sky130.toml is missing"):
        study.limits("sky130")
