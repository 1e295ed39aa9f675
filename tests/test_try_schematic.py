import importlib.util
import sys
from pathlib import Path

import pytest

from elmpac import study

PROJECT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("try_schematic", PROJECT / "benches" / "try_schematic.py")
try_schematic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(try_schematic)


@pytest.fixture
def decks(monkeypatch, tmp_path):
    """The decks that try_schematic hands to ngspice, each answered with one figure."""
    monkeypatch.setenv("PDK_ROOT", "PDK")
    sent = []

    def ngspice(kit, text, prefix):
        sent.append(text)
        return tmp_path, "error_mv = 0.1\n", [], 0

    monkeypatch.setattr(study, "ngspice", ngspice)
    return sent


def run(monkeypatch, tmp_path, *options):
    cell = tmp_path / "pipeline_cell.spice"
    cell.write_text("* extracted cell\n")
    monkeypatch.setattr(sys, "argv", ["try_schematic.py", str(PROJECT / "benches" / "settling.sp"), *options,
                                      "--netlist", str(cell)])
    try_schematic.main()


def test_crossing_runs_with_its_own_supply_and_parasitics(monkeypatch, tmp_path, capsys, decks):
    run(monkeypatch, tmp_path, "--kit", "sky130", "--corner", "ss_lowrc")
    lines = decks[0].splitlines()
    assert lines[1].endswith("sky130.lib.spice ss")
    assert lines[2].endswith("parameters_res_low.spice") and lines[3].endswith("parameters_cap_low.spice")
    assert ".param vdd=1.62" in lines and ".temp 70" in lines and "* extracted cell" in lines
    assert capsys.readouterr().out.startswith("sky130 ss_lowrc (ss, vdd 1.62 V, 70 C, res low, cap low)")


def test_unknown_corner_fails(monkeypatch, tmp_path, decks):
    with pytest.raises(SystemExit, match="no corner ff_lowrc for sg13g2: .*ff_lowvdd, ss_lowrc, ff_highrc"):
        run(monkeypatch, tmp_path, "--kit", "sg13g2", "--corner", "ff_lowrc")
    assert not decks


def test_unknown_kit_fails(monkeypatch, tmp_path, capsys, decks):
    with pytest.raises(SystemExit) as stopped:
        run(monkeypatch, tmp_path, "--kit", "nokit", "--corner", "ss_lowrc")
    assert stopped.value.code == 2 and "invalid choice: 'nokit'" in capsys.readouterr().err
    assert not decks
