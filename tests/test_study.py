import math
import shutil
import subprocess
from pathlib import Path

import pytest

from elmpac import devices, study, tech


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
    assert len(tested) == len(study.pipeline.devices(table(kit.name))) + 1
    assert all(" st " in f"{line} " for line in tested)
    far = study.COLUMNS - 1 + study.EDGE_DUMMIES // 2
    assert any(f" wbus{far} " in line for line in tested) and any(f" rbus{far} " in line for line in tested)
    # idle cells and dummies hold their enables off, the p enables from the full supply
    assert all(line.split()[3:7] == ["vss", "enable_off", "vss", "enable_off"] for line in units)
    assert "Venable_off enable_off 0 {vdd}" in body
    resistors = [line for line in body if line.startswith("Rwbus")]
    capacitors = [line for line in body if line.startswith("Cwbus")]
    assert sum(float(line.split()[3]) for line in resistors) == pytest.approx(study.WIRE_OHM, rel=1e-5)
    assert sum(float(line.split()[3].rstrip("f")) for line in capacitors) == pytest.approx(study.WIRE_FF, rel=1e-5)


def test_lone_cell_carries_the_drawn_junctions(kit):
    entries = table(kit.name)
    lines = study.cell_lines(kit, entries)
    count = len(study.pipeline.devices(entries))
    assert lines[0] == ".subckt pipeline_cell " + " ".join(study.pipeline.ports(entries))
    assert all(" ad=" in line and " ps=" in line for line in lines[1:1 + count])
    assert lines[1 + count].startswith("XC st vss ")


def test_deck_has_models_supply_and_cells_after_the_title(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "PDK")
    corner = study.simulation.corners("sky130")["ss_hot"]
    text = study.deck("sky130", corner, "settling", ["* cells"], temp=27.0)
    lines = text.splitlines()
    assert lines[0] == (study.benches.SOURCE / "settling.sp").read_text().splitlines()[0]
    wells = " vnw 0 vpw" if table("sky130").get("isolated_pwell") else " vnw 0"
    assert any(line.endswith(f"{wells} pipeline_cell") for line in lines)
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


def test_kit_without_a_grid_keeps_its_sizes(monkeypatch):
    monkeypatch.setattr(study, "GRID", {"sg13g2": study.GRID["sg13g2"]})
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


# the SKY130 study

CASES = Path(__file__).parent / "cases" / "study"


def sky130_entry(**changes):
    return study.cell_entry("sky130", **study.changed(study.GUIDE, **changes))


def lines_named(lines, prefix):
    return [line for line in lines if line.split()[0].startswith(prefix)]


def junction_words(line):
    return dict(word.split("=") for word in line.split() if word.split("=")[0] in ("ad", "as", "pd", "ps"))


def test_every_attempt_and_the_grid_are_tables_the_kit_accepts(sky130):
    entries = [study.cell_entry("sky130", **attempt.cell) for attempt in study.attempts("sky130").values()]
    entries += list(study.candidates("sky130").values())
    assert entries
    for entry in entries:
        sizes = dict(tech.sizes("sky130"))
        sizes["pipeline_cell"] = entry
        tech.check_sizes(sky130, sizes, "attempt")


def test_attempt_names_are_unique_and_the_grid_is_recorded():
    names = [attempt.name for attempt in study.ATTEMPTS["sky130"]]
    assert len(names) == len(set(names))
    assert set(study.GRID["sky130"]["attempts"]) <= set(names)


def test_cell_entry_dummies_follow_their_switch():
    entry = sky130_entry(dummies=(0.7, 0.55))
    assert entry["dummy_n"] == {"w": 12.6, "l": 0.15, "fingers": 6}
    assert entry["dummy_p"] == {"w": 23.1, "l": 0.16, "fingers": 14}
    assert entry["isolated_pwell"] is True and entry["pwell_above_vss"] == 0.3 and entry["nwell_below_vdd"] == 0.25
    bare = sky130_entry(dummies=(0.0, 0.0), nwell_below_vdd=0.0, pwell_above_vss=None)
    assert not {"dummy_n", "dummy_p", "isolated_pwell", "pwell_above_vss", "nwell_below_vdd"} & set(bare)


def test_unshared_junctions_are_those_of_the_drawing(kit):
    entries = table(kit.name)
    for name, kind, drain, gate, source, body, key in study.pipeline.devices(entries):
        assert study.device_line(kit, name, kind, drain, gate, source, body, entries[key]) == \
            study.simulation.drawn(kit, name, kind, drain, gate, source, body, entries[key])


def test_shared_drain_counts_half_an_inner_column_at_the_bus_end(sky130):
    end, inner = study.simulation.columns(sky130, 0.15)
    odd = study.entry(21.0, 0.15, 7)
    alone, shared = study.junctions(sky130, odd), study.junctions(sky130, odd, shared=True)
    # per finger, since the kit writes fingers as m
    assert (alone["drain_area"] - shared["drain_area"]) * 7 == pytest.approx(3.0 * (end - inner / 2))
    assert (alone["drain_perimeter"] - shared["drain_perimeter"]) * 7 == pytest.approx(
        2 * (3.0 + end) - (3.0 + inner))
    assert shared["source_area"] == alone["source_area"]
    # an even device has no bus-side end column to share
    even = study.entry(18.0, 0.15, 6)
    assert study.junctions(sky130, even, shared=True) == study.junctions(sky130, even)


def test_row_with_shared_drains_shares_only_the_write_devices(sky130):
    entries = sky130_entry(write=(7, 15, 3.0))
    plain = study.row_lines(sky130, entries)
    shared = study.row_lines(sky130, entries, topology=study.Topology(shared_drain=True))
    for prefix in ("XMWN", "XMWP"):
        for before, after in zip(lines_named(plain, prefix), lines_named(shared, prefix)):
            assert float(junction_words(after)["ad"]) < float(junction_words(before)["ad"])
            assert junction_words(after)["as"] == junction_words(before)["as"]
        assert len(lines_named(shared, prefix)) == 2       # the unit's and the cell under test's
    for prefix in ("XMDN", "XMDP", "XMRN", "XMRP"):
        assert lines_named(plain, prefix) == lines_named(shared, prefix)
    # the lone cell keeps its own drains
    assert study.cell_lines(sky130, entries, topology=study.Topology(shared_drain=True)) == \
        study.cell_lines(sky130, entries)


def group_row(sky130, columns=4):
    topology = study.Topology(group_columns=columns, group_n=study.entry(12.0, 0.15, 4),
                              group_p=study.entry(24.0, 0.16, 8))
    return study.row_lines(sky130, sky130_entry(), topology=topology)


def test_row_with_group_switches(sky130):
    lines = group_row(sky130)
    switches_n, switches_p = lines_named(lines, "XMGN"), lines_named(lines, "XMGP")
    assert len(switches_n) == len(switches_p) == study.COLUMNS // 4
    # drain on the channel's wbus, source on the group's own bus, nmos in the isolated p-well
    for group, (n, p) in enumerate(zip(switches_n, switches_p)):
        assert n.split()[1].startswith("wbus") and n.split()[3] == f"gbus{group}" and n.split()[4] == "vpw"
        assert p.split()[1] == n.split()[1] and p.split()[3] == f"gbus{group}" and p.split()[4] == "vdd"
    # only the group of the cell under test is switched, by that cell's enables
    gates = [(n.split()[2], p.split()[2]) for n, p in zip(switches_n, switches_p)]
    assert gates == [("vss", "enable_off")] * 3 + [("wen", "wen_b")]
    body = lines[lines.index(next(line for line in lines if line.startswith(".subckt pipeline_cell"))) + 1:-1]
    members = {group: [line for line in body if line.split()[1] == f"gbus{group}" and line.endswith("pipeline_unit")]
               for group in range(4)}
    assert [len(found) for found in members.values()] == [4, 4, 4, 3]
    assert all(line.split()[0] == "XMWN_test" for line in body if line.split()[1:2] == ["gbus3"]
               and line.startswith("XMWN"))
    dummies = [line for line in body if line.startswith("Xdummy")]
    assert len(dummies) == study.EDGE_DUMMIES and all(line.split()[1].startswith("wbus") for line in dummies)
    capacitors = [line for line in body if line.startswith("Cgbus")]
    assert [float(line.split()[3].rstrip("f")) for line in capacitors] == [study.WIRE_FF * 4 / study.COLUMNS] * 4


def test_a_group_that_does_not_divide_the_row_fails(sky130):
    with pytest.raises(study.StudyError, match="per 5 columns"):
        group_row(sky130, 5)


def test_read_nmos_in_the_isolated_pwell(sky130):
    topology = study.Topology(read_in_pwell=True)
    lines = study.cell_lines(sky130, sky130_entry(), topology=topology)
    read = lines_named(lines, "XMRN")[0].split()
    assert read[1:5] == ["rbus", "ren", "st", "vpw"]
    assert lines_named(lines, "XMRP")[0].split()[4] == "vdd"
    with pytest.raises(study.StudyError, match="isolated p-well"):
        study.cell_lines(sky130, sky130_entry(pwell_above_vss=None), topology=topology)


def test_channel_wire_grows_with_the_cell_on_sky130_only():
    assert study.wire("sg13g2", table("sg13g2")) == (study.WIRE_OHM, study.WIRE_FF)
    narrow, wide = sky130_entry(dummies=(0.0, 0.0)), sky130_entry()
    widths = [study.area_um2("sky130", entries) / (study.pipeline.draw(
        tech.load("sky130"), {"pipeline_cell": entries}).box.height / 1000) for entries in (narrow, wide)]
    for entries, width in zip((narrow, wide), widths):
        ohm, femtofarads = study.wire("sky130", entries)
        length = (study.COLUMNS + study.EDGE_DUMMIES) * width
        assert ohm == pytest.approx(study.WIRE_OHM * length / study.WIRE_LENGTH_UM)
        assert femtofarads == pytest.approx(study.WIRE_FF * length / study.WIRE_LENGTH_UM)
    assert widths[1] > widths[0]


def test_plate_width_holds_the_switches_and_the_dummies(sky130):
    bare = sky130_entry(dummies=(0.0, 0.0))
    # the drawing puts a switch too wide for the plate on two bands, so the plate stays square
    width = round(bare["mim_width"] * 1000)
    study.pipeline.draw(sky130, {"pipeline_cell": bare})
    assert width == study.side_for(sky130, bare["mim_ff"])
    # the dummies' room by hand: each one's diffusion and a diffusion space
    room = sum(study.mos.diffusion_length(sky130, length, 14 if kind == "p" else 6) + sky130.rule("diffusion_space")
               for kind, length in (("n", 150), ("p", 160)))
    assert round(sky130_entry()["mim_width"] * 1000) == width + room
    # a small switch keeps the square plate
    small = study.cell_entry("sky130", write=(4, 4, 3.0), mim_ff=265.0, read=(1, 1.0))
    assert round(small["mim_width"] * 1000) == study.side_for(sky130, 265.0)


def test_sizes_text_keeps_dummies_biases_and_the_primitives(tmp_path, sky130):
    chosen = sky130_entry()
    text = study.sizes_text("sky130", chosen, "python -m elmpac.sizing study sky130")
    assert text.startswith("# Generated by `python -m elmpac.sizing study sky130`")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    loaded = tech.check_sizes(sky130, tech.read(path))
    assert loaded["pipeline_cell"] == chosen
    assert loaded["primitives"] == tech.sizes("sky130")["primitives"]


@pytest.mark.parametrize("order", [1, -1])
def test_pick_of_sky130_records_in_either_order(order):
    specs = study.rows("sky130")
    base = {(spec.name, corner, temp): spec.limit / 2 for spec in specs for corner in spec.corners
            for temp in spec.temps}
    tighter = {**base, ("droop", "ff_hot", 70.0): 1.8}
    looser = {**base, ("transfer", "ff_hot", None): 1.6}
    # both miss the channel row; the one with more room alone wins
    channel = {**base, ("settling_cold", "ss_hot", 27.0): 3.0}
    results = dict(list({"tighter": (tighter, channel), "looser": (looser, channel)}.items())[::order])
    assert study.pick(results, specs, {"tighter": 200.0, "looser": 200.0}, 300.0) == "looser"


def test_save_and_load_keep_every_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "RESULTS", tmp_path)
    alone = figures(settling={"tt": 0.1, "ss_hot": 0.4})
    alone[("droop", "ff_hot", 70.0)] = 1.2
    study.save("sky130", "A0", alone)
    assert study.load("sky130", "A0") == (alone, None)
    study.save("sky130", "A0", channel=alone)
    assert study.load("sky130", "A0") == (alone, alone)
    assert study.load("sky130", "A99") == (None, None)


@pytest.mark.parametrize("case", ["record_garbled", "record_not_json"])
def test_a_garbled_record_fails(tmp_path, monkeypatch, case):
    monkeypatch.setattr(study, "RESULTS", tmp_path)
    (tmp_path / "sky130").mkdir()
    shutil.copy(CASES / f"{case}.json", tmp_path / "sky130" / "A1.json")
    with pytest.raises(study.StudyError, match="garbled"):
        study.load("sky130", "A1")


def test_a_record_missing_a_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "RESULTS", tmp_path)
    (tmp_path / "sky130").mkdir()
    shutil.copy(CASES / "record_missing_row.json", tmp_path / "sky130" / "A1.json")
    alone, _ = study.load("sky130", "A1")
    with pytest.raises(study.StudyError, match="no figure of row"):
        study.least(alone, study.rows("sky130"))
    with pytest.raises(study.StudyError, match="no figure of row"):
        study.attempt_lines("sky130")


def test_an_attempt_not_recorded_fails():
    with pytest.raises(study.StudyError, match="no attempt A0 of kit sky130"):
        study.run_attempts("sky130", ["A0"])


# the largest source resistance

def settling_text():
    return study.benches.text("sky130", "settling", sky130_entry())


def test_with_source_sets_the_four_source_resistors():
    text = study.with_source(settling_text(), 1500.0)
    resistors = [line for line in text.splitlines() if line.startswith(("rups ", "rupl ", "rdns ", "rdnl "))]
    assert resistors == ["rups up wups 1500", "rupl up wupl 1500", "rdns dn wdns 1500", "rdnl dn wdnl 1500"]
    assert " 2k" not in "\n".join(resistors)


def test_with_source_fails_on_a_bench_without_them():
    text = settling_text().replace("rdnl dn wdnl 2k", "rdnl dn wdnl 2.2k")
    with pytest.raises(study.StudyError, match="four source resistors"):
        study.with_source(text, 1500.0)


def test_source_line_recovers_one_time_constant():
    # error = 600 mV exp(-12.5 ns / (R x 1 pF + 0.5 ns)); the limit is met where tau = 12.5 / ln(1200) ns
    def error(ohm):
        return 600.0 * math.exp(-12.5e-9 / (ohm * 1e-12 + 0.5e-9))
    points = [(1000.0, error(1000.0)), (2000.0, error(2000.0))]
    ohm, slope = study.source_for(points, 0.5)
    assert ohm == pytest.approx((12.5e-9 / math.log(1200) - 0.5e-9) / 1e-12, rel=1e-6)
    assert slope * 12.5e-9 == pytest.approx(1e-12, rel=1e-6)
    assert study.source_for(points[::-1], 0.5) == pytest.approx((ohm, slope))


@pytest.mark.parametrize("points, message", [([(1000.0, 0.2)], "two source resistances"),
                                             ([(1000.0, 0.2), (1000.0, 0.3)], "two source resistances"),
                                             ([(1000.0, 0.4), (2000.0, 0.2)], "does not grow"),
                                             ([(1000.0, 0.2), (2000.0, math.nan)], "no point"),
                                             ([(1000.0, 0.0), (2000.0, 0.3)], "no point")])
def test_source_line_fails_on_bad_points(points, message):
    with pytest.raises(study.StudyError, match=message):
        study.source_for(points, 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_source_brackets_the_limit_in_either_order(order):
    found = {("settling", "tt", None, ohm): error
             for ohm, error in [(1000.0, 0.1), (1500.0, 0.49), (1600.0, 0.51), (2000.0, 2.0)][::order]}
    found[("settling", "ss_hot", None, 2000.0)] = 3.0
    bounds = study.largest_source(found, 0.5)
    assert bounds[("settling", "tt", None)] == (1500.0, 1600.0)
    assert bounds[("settling", "ss_hot", None)] == (None, 2000.0)


def test_hand_capacitance_counts_the_shared_drains_and_the_wire():
    entries = sky130_entry(write=(3, 7, 6.0))
    plain = study.hand_capacitance("sky130", entries)
    shared = study.hand_capacitance("sky130", entries, study.Topology(shared_drain=True))
    assert shared < plain
    devices = study.sizing.Devices.load("sky130")
    candidate = study.sizing.Candidate(*(study.sizing.Device(entries[key]["w"], entries[key]["l"],
                                                             entries[key]["fingers"])
                                         for key in ("write_n", "write_p", "read_n", "read_p")),
                                       entries["mim_ff"], dummy_n=0.7, dummy_p=0.55)
    wire_ff = study.wire("sky130", entries)[1]
    half = devices.corner("tt")["vdd"] / 2
    assert plain == pytest.approx(study.sizing.bus_ff(devices, candidate, "tt", half, row=True, wire_ff=wire_ff)
                                  + study.sizing.node_ff(devices, candidate, "tt", half, writing=True), rel=1e-3)


# figures of the extracted cell in place of the schematic's

def test_extracted_figures_replace_their_rows_only():
    found = figures(settling={"tt": 0.1, "ss_hot": 0.4}, noise={"tt": 120.0, "ss_hot": 130.0})
    merged = study.with_extracted(found, {"settling": 0.45}, [SETTLING, NOISE])
    assert study.worst(merged, SETTLING) == (0.45, "extracted", None)
    assert study.worst(merged, NOISE) == (130.0, "ss_hot", None)
    # a lower extracted figure replaces the schematic's too, and one just past the limit misses
    assert study.worst(study.with_extracted(found, {"settling": 0.2}, [SETTLING]), SETTLING)[0] == 0.2
    assert study.margin(study.with_extracted(found, {"settling": 0.501}, [SETTLING]), SETTLING) < 0


@pytest.mark.parametrize("order", [1, -1])
def test_a_miss_after_extraction_loses_the_pick_in_either_order(order):
    met = figures(settling={"tt": 0.2, "ss_hot": 0.3}, noise={"tt": 100.0, "ss_hot": 110.0})
    missed = study.with_extracted(figures(settling={"tt": 0.1, "ss_hot": 0.2}, noise={"tt": 100.0, "ss_hot": 110.0}),
                                  {"settling": 0.53}, [SETTLING, NOISE])
    results = dict(list({"met": (met, met), "missed": (missed, missed)}.items())[::order])
    assert study.pick(results, [SETTLING, NOISE]) == "met"


@pytest.mark.parametrize("extracted, words", [({"settling": "0.4"}, "not a figure"),
                                              ({"settling": math.nan}, "not a figure"),
                                              ({"settling": -0.1}, "not a figure"),
                                              ({"width": 1.0}, "no row of the study")])
def test_garbled_extracted_figures_fail(extracted, words):
    with pytest.raises(study.StudyError, match=words):
        study.with_extracted(figures(settling={"tt": 0.1}), extracted, [SETTLING])


def test_recorded_extracted_figures_are_rows_of_the_study():
    specs = study.rows("sky130")
    for attempt in study.attempts("sky130").values():
        if attempt.extracted:
            study.with_extracted({}, attempt.extracted, specs)


def test_assemble_drops_the_decks_own_copy_of_a_given_cell():
    corner = devices.corners("sg13g2")["tt"]
    deck = ("title\nx1 a 0 cell\n.subckt cell a b\nr1 a b 2k\n.ends\n.subckt other a\nr2 a 0 1k\n.ends other\n"
            ".control\n.endc\n.end\n")
    text = study.assemble("sg13g2", corner, deck, [".subckt cell a b\nr1 a b 1k\n.ends\n"])
    assert "r1 a b 2k" not in text and "r1 a b 1k" in text
    assert ".subckt other a\nr2 a 0 1k\n.ends other\n.control" in text
