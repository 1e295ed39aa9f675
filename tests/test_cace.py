"""The storage cell's CACE datasheets (elmpac.cace), their runs (elmpac.datasheets), the sigma step and the
comparison with signoff (elmpac.checks.cace_signoff)."""

import importlib.util
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from elmpac import benches, cace, datasheets, tech
from elmpac.checks import cace_signoff

FIXTURES = Path(__file__).parent / "fixtures"
SUMMARY = (FIXTURES / "cace_summary_pex_sky130.md").read_text()
VALUES = (FIXTURES / "signoff_values_transfer_sky130.csv").read_text()


def sigma_script():
    spec = importlib.util.spec_from_file_location("sigma", cace.FOLDER / "scripts" / "sigma.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sheet(kit):
    return yaml.safe_load((cace.FOLDER / kit / f"{cace.CELL}.yaml").read_text())


# written files

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_written_files_are_current(kit):
    for path, wanted in cace.written(kit).items():
        assert path.is_file() and path.read_text() == wanted, f"{path} is stale; run make cace"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_locked_cell_row_stands_at_its_limit(kit):
    limits = tech.read(cace.PROJECT / "signoff" / f"pipeline_{kit}.limits.toml")
    locked = {row["name"]: row for row in limits["spec"] if row.get("cell") == cace.CELL}
    locked["area"] = next(row for row in limits["spec"] if row["name"] == "area")
    locked["read"] = {"max": 0.5}
    specs = {spec["display"]: spec for parameter in sheet(kit)["parameters"].values()
             for spec in parameter["spec"].values()}
    assert set(specs) == set(locked)
    for name, row in locked.items():
        assert specs[name]["maximum"]["value"] == row["max"], name


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_the_corner_points_follow_the_lock(kit):
    limits = tech.read(cace.PROJECT / "signoff" / f"pipeline_{kit}.limits.toml")
    corners = {entry["name"]: entry for entry in limits["corner"]}
    parameters = sheet(kit)["parameters"]
    assert parameters["settling"]["conditions"]["corner"]["enumerate"] == list(corners)
    assert parameters["settling_cold"]["conditions"]["corner"]["enumerate"] == ["ss_hot_temp_27"]
    assert parameters["droop"]["conditions"]["corner"]["enumerate"] == \
        [f"{name}_temp_{temp}" for name in corners for temp in (27, 70)]
    assert parameters["pedestal"]["conditions"]["seed"]["enumerate"] == list(range(1, 31))
    library = (cace.FOLDER / kit / "corners.spice").read_text()
    for point, (process, vdd, temp, *_) in cace.corner_points(kit).items():
        section = library.split(f".lib {point}\n")[1].split(f".endl {point}")[0]
        assert f".param vdd={vdd:g}\n" in section and f".temp {temp:g}\n" in section
        base = corners["tt" if point == "tt_mismatch" else point.partition("_temp_")[0]]
        assert (base["process"], base["vdd"]) == (process, vdd)


def test_the_sky130_slow_corner_takes_high_res_and_cap():
    section = cace.corners_lib("sky130").split(".lib ss_hot\n")[1].split(".endl")[0]
    assert ".include continuous/parameters_fet_ss.spice" in section
    assert ".include rescap/res_high__cap_high.spice" in section
    assert ".param MC_MM_SWITCH=0" in section
    mismatch = cace.corners_lib("sky130").split(".lib tt_mismatch\n")[1].split(".endl")[0]
    assert ".param MC_MM_SWITCH=1" in mismatch


def test_the_sg13g2_mismatch_point_takes_the_mismatch_sections():
    section = cace.corners_lib("sg13g2").split(".lib tt_mismatch\n")[1].split(".endl")[0]
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in section and ".lib cornerDIO.lib dio_tt" in section
    fast = cace.corners_lib("sg13g2").split(".lib ff_hot\n")[1].split(".endl")[0]
    assert ".lib cornerRES.lib res_bcs" in fast and ".lib cornerDIO.lib dio_ff" in fast


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_model_file_is_under_pdk_root(kit):
    root = Path(os.environ["PDK_ROOT"])
    folder = root / ("sky130A/libs.tech/combined" if kit == "sky130" else "ihp-sg13g2/libs.tech/ngspice/models")
    for line in cace.corners_lib(kit).splitlines():
        if line.startswith((".include", ".lib ")) and line.split()[1].endswith((".spice", ".lib")):
            assert (folder / line.split()[1]).is_file(), line


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_a_template_carries_its_benchs_code_unchanged(kit):
    for name, (bench, _, _) in cace.parameters(kit).items():
        if bench == "area":
            continue
        text = (cace.FOLDER / kit / "templates" / f"{name}.sch").read_text()
        source = (benches.SOURCE / f"{bench}.sp").read_text().splitlines()
        start = source.index(".control")
        place = 0
        for line in source[start:source.index(".endc")]:
            place = text.index(benches._code(line), place)
        assert "CACE\\{corner\\}" in text and "CACE\\{DUT_path\\}" in text


def test_garbled_rows_fail(monkeypatch):
    real = tech.read

    def with_min(path):
        data = real(path)
        if path.name.endswith(".limits.toml"):
            data = {**data, "spec": [{**data["spec"][0], "min": 0.1}, *data["spec"][1:]]}
        return data
    monkeypatch.setattr(tech, "read", with_min)
    with pytest.raises(cace.CaceError, match="lone max"):
        cace.rows("sky130")
    with pytest.raises(cace.CaceError, match="unit suffix"):
        cace.result({"name": "x", "figure": "settling.error"})


def test_the_result_lines_write_figures_in_volts(tmp_path):
    # hand figures: 1.5 mV is 0.0015 V, and a 20 mV pedestal 0.02 V
    code = "\n".join(cace.results_code("transfer", [("deviation", "deviation_mv * 0.001")]))
    code = code.replace("CACE{simpath}", str(tmp_path)).replace("CACE{filename}", "t").replace("CACE{N}", "0")
    deck = tmp_path / "t.sp"
    deck.write_text("result lines\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet level = vector(3) * 0.1 + 0.3\n"
                    "let pedestal = vector(3) + 20\nlet deviation_mv = 1.5\n" + code + "\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "t_0.data").read_text().splitlines()]
    assert rows == [[0.3, 0.02, 0.0015], [0.4, 0.021], [0.5, 0.022]]


# the sigma step

def test_sigma_is_the_sample_deviation():
    # hand figure: 1, 2, 3, 4 about 2.5 give squares of 5, and sqrt(5 / 3) = 1.29099
    found = sigma_script().postprocess({"pedestal": [1.0, 2.0, 3.0, 4.0]}, {})
    assert found["pedestal_sigma"] == [pytest.approx(1.290994, rel=1e-6)]


@pytest.mark.parametrize("results, words", [
    ({"pedestal": [1.0]}, "two samples"),
    ({"pedestal": []}, "two samples"),
    ({"pedestal": [1.0, math.nan]}, "not finite"),
    ({"pedestal": [1.0, 2.0], "other": [1.0, 2.0]}, "exactly one"),
])
def test_sigma_of_garbled_samples_fails(results, words):
    with pytest.raises(ValueError, match=words):
        sigma_script().postprocess(results, {})


# CACE's summary

def test_a_cace_summary_is_read():
    rows = datasheets.summary_rows(SUMMARY)
    assert len(rows) == 9 and all(row["status"] == "Pass" for row in rows)
    transfer = next(row for row in rows if row["parameter"] == "transfer")
    assert datasheets.quantity(transfer["value"], "mV") == pytest.approx(1.583)


@pytest.mark.parametrize("text", [
    "",
    "no table here",
    SUMMARY.replace("Status", "State"),
    SUMMARY.replace("Pass ✅", "Passed", 1),
    SUMMARY.replace("| read ", "| read | extra ", 1),
])
def test_a_garbled_summary_fails(text):
    with pytest.raises(datasheets.DatasheetError):
        datasheets.summary_rows(text)


@pytest.mark.parametrize("text, unit, value", [
    ("1.417 mV", "mV", 1.417), ("120.013 uV", "uV", 120.013), ("0.5 V", "mV", 500.0), ("1.5 µV", "uV", 1.5),
    ("2 mV", "uV", 2000.0), ("231.727 µm²", "µm²", 231.727)])
def test_summary_values_in_the_rows_unit(text, unit, value):
    assert datasheets.quantity(text, unit) == pytest.approx(value)


@pytest.mark.parametrize("text, unit", [("abc", "mV"), ("1 Hz", "mV"), ("", "mV"), ("1.2 xV", "mV")])
def test_a_garbled_summary_value_fails(text, unit):
    with pytest.raises(datasheets.DatasheetError):
        datasheets.quantity(text, unit)


def test_only_a_layout_measurement_may_skip_on_the_schematic():
    rows = datasheets.summary_rows(SUMMARY)
    skipped = [dict(row, status="Skip") if row["tool"] == "magic_area" else row for row in rows]
    assert datasheets.failures(skipped, "schematic") == []
    assert len(datasheets.failures(skipped, "pex")) == 1
    for status in ("Fail", "Error", "Skip", "Unknown"):
        changed = [dict(rows[0], status=status), *rows[1:]]
        assert len(datasheets.failures(changed, "schematic")) == 1


def test_a_cace_run_that_leaves_no_summary_fails(tmp_path):
    # CACE exits 0 when it can't read the datasheet
    with pytest.raises(datasheets.DatasheetError, match="no summary"):
        datasheets.run_cace(tmp_path / "missing.yaml", "schematic", tmp_path / "runs", 1)


# the comparison

@pytest.mark.parametrize("cace_value, signoff_value, ok", [
    (1.10, 1.00, False), (1.00, 1.10, False),
    (1.049, 1.00, True), (0.951, 1.00, True),
    (1.051, 1.00, False), (0.949, 1.00, False),
    (-1.049, -1.00, True), (-1.051, -1.00, False)])
def test_agreement_within_five_percent(cace_value, signoff_value, ok):
    assert cace_signoff.agree(cace_value, signoff_value)[0] is ok


def test_a_zero_signoff_figure_cannot_be_judged():
    with pytest.raises(cace_signoff.CheckError):
        cace_signoff.agree(0.1, 0.0)


def test_the_datasheet_is_cut_to_one_row_at_one_corner():
    copy, parameter, result = cace_signoff.cut(sheet("sky130"), "transfer", "tt", "../../../..")
    assert (parameter, result) == ("transfer", "deviation")
    assert list(copy["parameters"]) == ["transfer"]
    assert copy["parameters"]["transfer"]["conditions"]["corner"] == {"enumerate": ["tt"]}
    assert copy["paths"]["root"] == "../../../.." and sheet("sky130")["paths"]["root"] == "../.."
    assert yaml.safe_load(cace.dump(copy)) == copy


@pytest.mark.parametrize("row, corner, words", [("nosuchrow", "tt", "0 parameters"),
                                                ("settling_cold", "tt", "does not run at tt")])
def test_a_cut_to_a_missing_row_or_corner_fails(row, corner, words):
    with pytest.raises(cace_signoff.CheckError, match=words):
        cace_signoff.cut(sheet("sky130"), row, corner, "..")


def test_figures_of_cace_and_signoff_are_read():
    assert cace_signoff.cace_figure(SUMMARY, "noise", "noise", "uV") == pytest.approx(117.817)
    assert cace_signoff.cace_figure(SUMMARY, "noise", "noise", "mV") == pytest.approx(0.117817)
    assert cace_signoff.signoff_figure(VALUES, "transfer", "tt") == (pytest.approx(1.4171332418), "mV")


@pytest.mark.parametrize("summary, words", [
    (SUMMARY.replace("| transfer ", "| transfers "), "0 rows"),
    (SUMMARY.replace("1.583 mV |   Pass ✅", "1.583 mV |   Error ❗"), "did not judge"),
    (SUMMARY.replace("1.583 mV", "1.583 Hz"), "not in a unit"),
])
def test_a_missing_or_unjudged_cace_figure_fails(summary, words):
    with pytest.raises(cace_signoff.CheckError, match=words):
        cace_signoff.cace_figure(summary, "transfer", "deviation", "mV")


@pytest.mark.parametrize("values, words", [
    (VALUES.replace("transfer,tt", "transfer,ss_hot"), "0 entries"),
    (VALUES.replace(",schematic", ",layout"), "layout netlist"),
    (VALUES.replace("1.4171332418", "n/a"), "no number"),
    ("", "0 entries"),
])
def test_a_missing_or_garbled_signoff_figure_fails(values, words):
    with pytest.raises(cace_signoff.CheckError, match=words):
        cace_signoff.signoff_figure(values, "transfer", "tt")


def test_the_comparison_without_a_datasheet_cannot_judge(tmp_path, monkeypatch):
    shutil.copytree(cace.FOLDER / "sky130", tmp_path / "sky130", ignore=shutil.ignore_patterns("*.yaml"))
    monkeypatch.setattr(cace, "FOLDER", tmp_path)
    assert cace_signoff.main(["sky130"]) == 2
