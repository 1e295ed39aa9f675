import copy
import re
import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from elmpac import devices, sizing, tech

FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(autouse=True)
def runs_in_test_folder(monkeypatch, tmp_path):
    """Every failed or faked run of these tests keeps its folder in the test's own folder."""
    keep_runs_in(monkeypatch, tmp_path)


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def kit_devices(request):
    return sizing.Devices.load(request.param)


def check_table(kit):
    return tomllib.loads((FIXTURES / f"device_check_{kit}.toml").read_text())


# a small table with figures a hand calculation can follow

LEVELS = [0.3, 0.6, 0.9, 1.2, 1.5]


def rows(**changes):
    figures = {"gds_us_per_um": [100.0] * 5, "cgg_on_ff_per_um": [1.0] * 5, "cgd_off_ff_per_um": [0.2] * 5,
               "charge_fc_per_um": [0.5] * 5, "junction_end_ff_per_um": [0.0] * 5,
               "junction_inner_ff_per_um": [0.0] * 5, "noise_factor": [1.0] * 5, "leakage_pa_per_um": 1.0,
               "leakage_channel_pa_per_um": 1.0, "vt0_v": 0.5, "body_gamma": 0.4, "body_phi_v": 0.64}
    figures.update(changes)
    return figures


def small_table(nmos=None, pmos=None):
    corner = {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nominal", "cap": "nominal", "mim_scale": 1.0,
              "levels": LEVELS}
    matching = {"avt_mv_um": 5.0, "coefficient_mv_um": 5.0, "factor": 1.0, "source": "a test"}
    return {"kit": "sky130", "finger_um": 3.0, "corners": {"tt": corner, "ff_hot": dict(corner)},
            "matching": {"nmos": {"0.15": matching}, "pmos": {"0.15": matching}},
            "nmos": {"0.15": {"tt": nmos or rows(), "ff_hot": nmos or rows()}},
            "pmos": {"0.15": {"tt": pmos or rows(), "ff_hot": pmos or rows()}}}


def cell(**changes):
    one = sizing.Device(3.0, 0.15, 1)
    parts = dict(write_n=one, write_p=one, read_n=one, read_p=one, mim_ff=250.0)
    return sizing.Candidate(**{**parts, **changes})


# hand estimates against a simulation of the same device

# Listed miss: on the study's SKY130 switch (7 um fingers) the hand leakage reads 1.46 (nmos) and 2.15 (pmos)
# times the simulated figure at ff_hot, because the device table holds 3 um fingers and the models bin leakage by
# finger width (python -m elmpac.sizing checks sky130).
@pytest.mark.parametrize("kit", [pytest.param("sky130", marks=pytest.mark.xfail(
    strict=True, reason="hand leakage of 7 um fingers is 1.5 to 2.2 times the simulated figure")), "sg13g2"])
def test_estimates_agree_with_the_simulated_switch(kit):
    rows = sizing.against_simulation(sizing.Devices.load(kit), sizing.Candidate.from_sizes(kit), check_table(kit))
    assert [name.split()[1] for name, _, _ in rows] == ["switch", "leakage", "charge", "leakage", "charge",
                                                        "switch", "threshold", "threshold"]
    for name, estimate, simulated in rows:
        sizing.check_agreement(name, estimate, simulated)
        with pytest.raises(sizing.SizingError, match="differ by more than a factor of 1.5"):
            sizing.check_agreement(name, 2 * estimate, simulated)
        with pytest.raises(sizing.SizingError):
            sizing.check_agreement(name, estimate / 2, simulated)


@pytest.mark.parametrize("estimate, simulated, agree", [(1.49, 1.0, True), (1.51, 1.0, False),
                                                        (1.0, 1.49, True), (1.0, 1.51, False), (3.0, 3.0, True)])
def test_agreement_just_inside_and_outside_a_factor_of_1_5(estimate, simulated, agree):
    assert sizing.agrees(estimate, simulated) is agree


@pytest.mark.parametrize("estimate, simulated", [(0.0, 1.0), (1.0, -2.0), (math.nan, 1.0), ("1", 1.0), (1.0, None)])
def test_agreement_of_no_figure_fails(estimate, simulated):
    with pytest.raises(sizing.SizingError, match="must be a positive number"):
        sizing.agrees(estimate, simulated)


def test_check_table_without_a_figure_fails():
    check = check_table("sky130")
    del check["corners"]["ff_hot"]["leakage_pa_pmos"]
    with pytest.raises(sizing.SizingError, match=r"ff_hot\.leakage_pa_pmos"):
        sizing.against_simulation(sizing.Devices.load("sky130"), sizing.Candidate.from_sizes("sky130"), check)


# settling

def test_settling_of_a_single_rc():
    left = sizing.left_after(12.5, 0.3, 0.9, 2000.0, 0.0, 265.0, lambda level: 0.0)
    assert left == pytest.approx(0.6 * math.exp(-12.5 / 0.53), rel=1e-9)
    down = sizing.left_after(12.5, 0.9, 0.3, 2000.0, 0.0, 265.0, lambda level: 0.0)
    assert down == pytest.approx(left, rel=1e-9)


def test_settling_through_the_switch_into_bus_and_node():
    # Elmore: 2 kOhm (100 + 265 fF) + 1 kOhm x 265 fF = 0.995 ns
    left = sizing.left_after(12.5, 0.3, 0.9, 2000.0, 100.0, 265.0, lambda level: 1000.0)
    assert left == pytest.approx(0.6 * math.exp(-12.5 / 0.995), rel=1e-9)


def test_settling_slows_where_the_switch_is_weak():
    weak_start = sizing.left_after(12.5, 0.3, 0.9, 2000.0, 0.0, 265.0, lambda level: 4000.0 * (0.9 - level))
    assert weak_start > 0.6 * math.exp(-12.5 / 0.53)


def test_settling_error_of_a_table_cell():
    # 300 uS per um makes each 3 um device 1.1 kOhm, so 555.6 Ohm in parallel; the write switch's half
    # channels (1.5 fF each) sit on st and on the bus, and each off read device puts 0.6 fF of overlap on st
    table = sizing.Devices(small_table(rows(gds_us_per_um=[300.0] * 5), rows(gds_us_per_um=[300.0] * 5)))
    node, bus = 250 + 3 + 1.2, 3.0
    tau = 2000 * (node + bus) * 1e-15 + 1e6 / 1800 * node * 1e-15
    error = sizing.settling_error(table, cell(), "tt", 0.3, 0.9)
    assert error == pytest.approx(0.6 * (math.exp(-12.5e-9 / tau) - math.exp(-100e-9 / tau)), rel=1e-6)


def test_settling_steps_of_a_wide_range():
    steps = sizing.settling_steps(1.62)
    assert (0.3, 0.9) in steps and (1.32, 0.75) in steps and (0.21, 0.81) not in steps
    assert all(abs(start - end) <= 0.6 + 1e-9 for start, end in steps)
    ends = {end for _, end in steps}
    assert {0.81, 0.85, 1.32, 0.3} <= ends
    assert len(steps) == 2 * len(sizing.signal_levels(1.62) + [0.81]) - 2


def test_settling_steps_of_a_narrow_range_add_the_six_full_steps():
    steps = sizing.settling_steps(1.08)
    full = [(0.3, 0.9), (0.9, 0.3), (0.24, 0.84), (0.84, 0.24), (0.18, 0.78), (0.78, 0.18)]
    assert all(step in steps for step in full)
    assert (0.78, 0.54) in steps and (0.3, 0.54) in steps


# on-resistance and the devices table's levels

def test_on_resistance_is_the_peak_of_a_parabola():
    # n falls and p rises, so their sum is 60 + 40 (level - 0.9)^2 / 0.09 uS per um, 180 uS at 0.9 V for the
    # two 3 um devices
    levels = LEVELS
    n = [30 + 40 * (level - 0.9) ** 2 / 0.09 - 10 * (level - 0.9) for level in levels]
    p = [30 + 10 * (level - 0.9) for level in levels]
    table = sizing.Devices(small_table(rows(gds_us_per_um=n), rows(gds_us_per_um=p)))
    ohms, level = sizing.on_resistance(table, cell(), "tt")
    assert level == pytest.approx(0.9)
    assert ohms == pytest.approx(1 / (3 * 60e-6))


def test_on_resistance_at_the_edge_of_the_range():
    table = sizing.Devices(small_table(rows(gds_us_per_um=[50, 40, 30, 20, 10]), rows(gds_us_per_um=[0.0] * 5)))
    assert sizing.on_resistance(table, cell(), "tt") == (pytest.approx(1 / 30e-6), 1.5)


# the first-cut write switches that benches/README.md measured with prim_tgate_ron.sp
FIRST_CUT = {"sky130": {"write_n": {"w": 12.0, "l": 0.15, "fingers": 4}, "write_p": {"w": 12.0, "l": 0.16, "fingers": 4}},
             "sg13g2": {"write_n": {"w": 6.0, "l": 0.13, "fingers": 2}, "write_p": {"w": 8.0, "l": 0.13, "fingers": 2}}}


def first_cut(kit):
    def device(key):
        entry = FIRST_CUT[kit][key]
        return sizing.Device(entry["w"], entry["l"], entry["fingers"])
    return sizing.Candidate.from_sizes(kit, write_n=device("write_n"), write_p=device("write_p"), dummy_n=0.0,
                                       dummy_p=0.0, nwell_below_vdd=0.0, pwell_above_vss=0.0)


def test_on_resistance_of_the_first_cut_near_the_bench(kit_devices):
    # benches/README.md: 4797 Ohm at 0.88 V on SKY130 and 3338 Ohm at 0.56 V on SG13G2, at ss_hot
    ohms, level = sizing.on_resistance(kit_devices, first_cut(kit_devices.kit), "ss_hot")
    bench = {"sky130": (4797.0, 0.88), "sg13g2": (3338.4, 0.56)}[kit_devices.kit]
    assert ohms == pytest.approx(bench[0], rel=0.03) and level == pytest.approx(bench[1], abs=0.02)


def test_levels_of_the_tables():
    assert devices.levels(1.8) == [round(0.3 + 0.05 * index, 6) for index in range(25)]
    narrow = devices.levels(1.08)
    assert narrow[0] == 0.18 and narrow[-1] == 0.9 and 0.54 in narrow and 0.78 in narrow
    assert sizing.signal_levels(1.62)[-2:] == [1.3, 1.32]


def test_corners_follow_the_locked_limits():
    corners = devices.corners("sky130")
    assert list(corners) == ["tt", "ss_hot", "ff_hot", "sf_hot", "fs_hot", "ss_cold"]
    assert (corners["ss_cold"].process, corners["ss_cold"].vdd, corners["ss_cold"].temp) == ("ss", 1.62, 27.0)
    assert (corners["ff_hot"].res, corners["ff_hot"].cap) == ("low", "low")


def test_a_corner_missing_from_the_limits_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    text = (devices.PROJECT / "signoff" / "pipeline_sg13g2.limits.toml").read_text()
    (tmp_path / "signoff" / "pipeline_sg13g2.limits.toml").write_text(text.replace('name = "fs_hot"', 'name = "x"'))
    monkeypatch.setattr(devices, "PROJECT", tmp_path)
    with pytest.raises(tech.KitError, match="corner fs_hot is missing"):
        devices.corners("sg13g2")


@pytest.mark.parametrize("kit, slow, fast", [("sky130", "high", "low"), ("sg13g2", "wcs", "bcs")])
def test_crossings_swap_the_supply_or_the_parasitics(kit, slow, fast):
    locked, crossings = devices.corners(kit), devices.crossings(kit)
    low, high = locked["ss_hot"].vdd, locked["ff_hot"].vdd
    found = {name: (corner.process, corner.vdd, corner.temp, corner.res, corner.cap)
             for name, corner in crossings.items()}
    assert found == {"ff_lowvdd": ("ff", low, 70.0, fast, fast), "ss_lowrc": ("ss", low, 70.0, fast, fast),
                     "ff_highrc": ("ff", high, 70.0, slow, slow)}
    assert not set(crossings) & set(locked)


def test_crossing_models_follow_res_and_cap(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "PDK")
    sky130 = devices.models("sky130", devices.crossings("sky130")["ss_lowrc"])
    assert [line.split("/")[-1] for line in sky130] == ["sky130.lib.spice ss", "parameters_res_low.spice",
                                                         "parameters_cap_low.spice"]
    sg13g2 = devices.models("sg13g2", devices.crossings("sg13g2")["ff_highrc"])
    assert [line.split("/")[-1] for line in sg13g2] == ["cornerMOSlv.lib mos_ff", "cornerCAP.lib cap_wcs",
                                                         "cornerRES.lib res_wcs"]


def test_crossings_of_no_kit_fail():
    with pytest.raises(tech.KitError, match="no locked limits for kit 'nokit'"):
        devices.crossings("nokit")


# capacitances

@pytest.mark.parametrize("fingers, st, bus", [(1, (1, 0), (1, 0)), (2, (2, 0), (0, 1)), (3, (1, 1), (1, 1)),
                                              (4, (2, 1), (0, 2))])
def test_contact_columns(fingers, st, bus):
    found = sizing.columns(sizing.Device(3.0 * fingers, 0.15, fingers))
    assert (found["st"], found["bus"]) == (st, bus)


def test_shared_drain_halves_the_bus_end_column():
    table = sizing.Devices(small_table(rows(junction_end_ff_per_um=[1.0] * 5, junction_inner_ff_per_um=[0.5] * 5)))
    three = sizing.Device(9.0, 0.15, 3)
    alone = cell(write_n=three)
    shared = cell(write_n=three, shared_drain=True)
    # one inner (1.5 fF) and one end column (3 fF), and the overlap of 9 um (1.8 fF)
    assert sizing.side_ff(table, alone, "write_n", "bus", "tt", 0.6, on=False) == pytest.approx(6.3)
    assert sizing.side_ff(table, shared, "write_n", "bus", "tt", 0.6, on=False) == pytest.approx(4.8)


def test_node_of_a_held_and_a_written_cell():
    table = sizing.Devices(small_table())
    # held: MIM, 8 fF of wire, 2 x 1 fF of coupling, four overlaps of 0.6 fF
    assert sizing.node_ff(table, cell(st_wire_ff=8.0, coupling_ff=1.0), "tt", 0.9, writing=False) == \
        pytest.approx(250 + 8 + 2 + 2.4)
    # written: the write devices put half their channels (1.5 fF each) on st
    assert sizing.node_ff(table, cell(), "tt", 0.9, writing=True) == pytest.approx(250 + 3 + 1.2)
    # a half-size dummy is on while the cell holds (1.5 fF) and off with two overlaps (0.6 fF) while it is written
    assert sizing.node_ff(table, cell(dummy_n=0.5), "tt", 0.9, writing=False) == pytest.approx(252.4 + 1.5)
    assert sizing.node_ff(table, cell(dummy_n=0.5), "tt", 0.9, writing=True) == pytest.approx(254.2 + 0.6)


def test_the_channel_row_loads_the_bus():
    table = sizing.Devices(small_table())
    lone = sizing.bus_ff(table, cell(), "tt", 0.9)
    row = sizing.bus_ff(table, cell(), "tt", 0.9, row=True, wire_ff=40.0)
    # 15 idle cells and 2 edge dummies, each two overlaps of 0.6 fF
    assert lone == pytest.approx(3.0) and row == pytest.approx(3.0 + 17 * 1.2 + 40.0)


# droop, pedestal, noise

def test_droop_from_leakage_and_the_bus_kick():
    table = sizing.Devices(small_table())
    leak, kick = sizing.droop(table, cell(coupling_ff=1.0), "tt")
    node = 250 + 2 + 2.4
    assert leak == pytest.approx(4 * 3 * 1e-12 * 3.2e-6 / (node * 1e-15))
    assert kick == pytest.approx(2 * 1.0 * 1.2 / node)


def test_leakage_counts_the_node_junction_once_per_st_column():
    table = sizing.Devices(small_table(rows(leakage_pa_per_um=1.0, leakage_channel_pa_per_um=0.25)))
    four = sizing.Device(12.0, 0.15, 4)
    # 12 um of channel at 0.25 pA, and three st columns of 3 um at 0.75 pA
    assert sizing.device_leakage(table, four, "nmos", "tt") == pytest.approx((3.0 + 6.75) * 1e-12)


def test_pedestal_by_hand():
    table = sizing.Devices(small_table(rows(), rows(charge_fc_per_um=[0.0] * 5, cgd_off_ff_per_um=[0.0] * 5)))
    # half of 3 um x 0.5 fC, and 3 um x 0.2 fF x 1.8 V, out of the nmos, on 250 fF and two nmos overlaps
    assert sizing.pedestal(table, cell(), "tt", 0.9) == pytest.approx(-(0.75 + 1.08) / 251.2)


def test_half_size_dummies_cancel_the_pedestal():
    table = sizing.Devices(small_table())
    assert sizing.pedestal(table, cell(dummy_n=0.5, dummy_p=0.5), "tt", 0.9) == pytest.approx(0.0, abs=1e-15)


def test_deviation_from_a_best_line():
    levels = [0.0, 1.0, 2.0, 3.0]
    assert sizing.deviation(levels, [1.0, 3.0, 5.0, 7.0]) == pytest.approx(0.0, abs=1e-12)
    # the line through 0, 0, 1, 0 is 0.1 + 0.1 x; the largest distance is at x = 2
    assert sizing.deviation(levels, [0.0, 0.0, 1.0, 0.0]) == pytest.approx(0.7)


def test_pedestal_sigma_by_hand():
    table = sizing.Devices(small_table())
    # channel 3 x (1.0 - 0.4) fF, sigma(Vt) 5 mV um / sqrt(0.45 um2), half of it to st, two devices
    each = 0.5 * 1.8e-15 * 5e-3 / math.sqrt(0.45)
    assert sizing.pedestal_sigma(table, cell()) == pytest.approx(math.sqrt(2) * each / 252.4e-15)
    four = sizing.Device(12.0, 0.15, 4)
    apart = sizing.pedestal_sigma(table, cell(write_n=four, write_p=four))
    assert sizing.pedestal_sigma(table, cell(write_n=four, write_p=four), shared_draw=True) == \
        pytest.approx(2 * apart)


def test_kt_over_c():
    assert sizing.kt_over_c(26.85, 250e-15) == pytest.approx(128.7e-6, rel=1e-3)


def test_noise_factor_weights_the_devices_by_conductance():
    table = sizing.Devices(small_table(rows(noise_factor=[2.0] * 5), rows(noise_factor=[1.0] * 5)))
    # two 3 um devices of 300 uS: 1111 Ohm, switch factor 1.5, against 2 kOhm of factor 1
    switch = 1 / 600e-6
    factor = sizing.noise_factor(table, cell(), "tt", 0.9)
    assert factor == pytest.approx((2000 + 1.5 * switch) / (2000 + switch))


def test_device_figures_show_the_noise_factors_of_the_review():
    # DR-18: SG13G2's pfet near 1.85 against 1.0 for its nfet, SKY130 devices 0.77 to 0.82
    for kit, bands in (("sg13g2", {"nmos": (0.98, 1.05), "pmos": (1.8, 1.95)}),
                       ("sky130", {"nmos": (0.76, 0.88), "pmos": (0.72, 0.86)})):
        table = sizing.Devices.load(kit)
        first = sizing.Candidate.from_sizes(kit)
        for corner in table.corners():
            half = table.corner(corner)["vdd"] / 2
            for kind, name in (("nmos", "write_n"), ("pmos", "write_p")):
                low, high = bands[kind]
                assert low <= table.at(kind, getattr(first, name).l, corner, "noise_factor", half) <= high


# picking the worst

@pytest.mark.parametrize("figures, picked", [({"tt": 1.0, "ss_hot": 2.0}, ("ss_hot", 2.0)),
                                             ({"ss_hot": 2.0, "tt": 1.0}, ("ss_hot", 2.0)),
                                             ({"tt": 2.0, "ss_hot": 1.0}, ("tt", 2.0)),
                                             ({"ss_hot": 1.0, "tt": 2.0}, ("tt", 2.0))])
def test_worst_of_unequal_figures_in_both_orders(figures, picked):
    assert sizing.worst(figures) == picked


def test_worst_corner_in_both_orders():
    table = sizing.Devices(small_table())
    figures = {"tt": 0.5, "ff_hot": 0.7}
    assert sizing.worst_corner(table, lambda _, corner: figures[corner]) == ("ff_hot", 0.7)
    assert sizing.worst_corner(table, lambda _, corner: figures[corner], ["ff_hot", "tt"]) == ("ff_hot", 0.7)
    figures = {"tt": 0.7, "ff_hot": 0.5}
    assert sizing.worst_corner(table, lambda _, corner: figures[corner], ["ff_hot", "tt"]) == ("tt", 0.7)


@pytest.mark.parametrize("figures", [{}, {"tt": math.nan}, {"tt": "1 mV"}])
def test_worst_of_no_figure_fails(figures):
    with pytest.raises(sizing.SizingError):
        sizing.worst(figures)


def test_worst_droop_of_the_first_cut_is_at_ff_hot(kit_devices):
    first = sizing.Candidate.from_sizes(kit_devices.kit)
    corner, _ = sizing.worst_corner(kit_devices, lambda table, name: sum(sizing.droop(table, first, name)))
    assert corner == "ff_hot"


# a missing, unknown or garbled entry

def test_missing_device_figure_is_named():
    table = small_table()
    del table["pmos"]["0.15"]["ff_hot"]["gds_us_per_um"]
    devices_table = sizing.Devices(table, "devices_sky130.toml")
    with pytest.raises(sizing.SizingError, match=r"devices_sky130\.toml: pmos\.0\.15\.ff_hot\.gds_us_per_um is missing"):
        sizing.on_resistance(devices_table, cell(), "ff_hot")


def test_missing_length_is_named():
    with pytest.raises(sizing.SizingError, match=r"nmos has no figures at L = 0\.18 um; the lengths are 0\.15"):
        sizing.on_resistance(sizing.Devices(small_table()), cell(write_n=sizing.Device(3.0, 0.18, 1)), "tt")


@pytest.mark.parametrize("corner", ["ss_warm", "SS_HOT", ""])
def test_unknown_corner_is_named(corner):
    table = sizing.Devices.load("sky130")
    with pytest.raises(sizing.SizingError, match=rf"devices_sky130\.toml has no corner '{corner}'; the corners are tt"):
        sizing.worst_settling(table, sizing.Candidate.from_sizes("sky130"), corner)


@pytest.mark.parametrize("change, named", [
    (lambda table: table["nmos"]["0.15"]["tt"].update(gds_us_per_um=[1.0] * 4), r"nmos\.0\.15\.tt\.gds_us_per_um"),
    (lambda table: table["nmos"]["0.15"]["tt"].update(gds_us_per_um="100"), r"nmos\.0\.15\.tt\.gds_us_per_um"),
    (lambda table: table["nmos"]["0.15"]["tt"].update(leakage_pa_per_um=[1.0]), r"tt\.leakage_pa_per_um"),
    (lambda table: table["corners"]["tt"].update(levels=[0.9, 0.3, 0.6, 1.2, 1.5]), r"corners\.tt\.levels"),
    (lambda table: table["corners"]["tt"].update(levels=[0.3, 0.6, 0.6, 1.2, 1.5]), r"corners\.tt\.levels"),
    (lambda table: table["corners"]["tt"].update(vdd="1.8"), r"corners\.tt\.vdd"),
    (lambda table: table["matching"]["nmos"].clear(), r"matching\.nmos\.0\.15"),
])
def test_garbled_entry_is_named(change, named):
    table = copy.deepcopy(small_table())
    change(table)
    with pytest.raises(sizing.SizingError, match=named):
        devices_table = sizing.Devices(table)
        sizing.on_resistance(devices_table, cell(), "tt")
        sizing.droop(devices_table, cell(), "tt")
        sizing.pedestal_sigma(devices_table, cell())


def test_table_without_a_section_fails():
    table = small_table()
    del table["matching"]
    with pytest.raises(sizing.SizingError, match="matching is missing"):
        sizing.Devices(table)


def copy_kits(tmp_path, monkeypatch):
    kits = tmp_path / "kits"
    shutil.copytree(tech.KITS, kits)
    monkeypatch.setattr(tech, "KITS", kits)
    return kits


def test_garbled_devices_file_is_named(tmp_path, monkeypatch):
    kits = copy_kits(tmp_path, monkeypatch)
    path = kits / "devices_sg13g2.toml"
    path.write_text(path.read_text().replace("[corners.tt]", "[corners.tt", 1))
    with pytest.raises(sizing.SizingError, match=r"devices_sg13g2\.toml is not valid TOML"):
        sizing.Devices.load("sg13g2")


def test_missing_devices_file_names_its_command(tmp_path, monkeypatch):
    kits = copy_kits(tmp_path, monkeypatch)
    (kits / "devices_sg13g2.toml").unlink()
    with pytest.raises(sizing.SizingError, match=r"python -m elmpac\.sizing devices sg13g2"):
        sizing.Devices.load("sg13g2")


def test_no_kit_fails(capsys):
    with pytest.raises(tech.KitError, match="no kit called 'nokit'"):
        sizing.Devices.load("nokit")
    with pytest.raises(tech.KitError, match="no kit called 'nokit'"):
        sizing.Candidate.from_sizes("nokit")
    with pytest.raises(tech.KitError, match="no models known for kit 'nokit'"):
        devices.models("nokit", devices.corners("sky130")["tt"])
    with pytest.raises(tech.KitError, match="no locked limits for kit 'nokit'"):
        devices.corners("nokit")
    assert sizing.main(["figures", "nokit"]) == 2
    assert sizing.main(["devices", "nokit"]) == 2
    assert "no kit called 'nokit'" in capsys.readouterr().err


def test_devices_table_is_no_kit():
    assert "devices_sky130" not in tech.kits()
    with pytest.raises(tech.KitError):
        tech.load("devices_sky130")


# the device runs, without running ngspice

def test_decks_of_a_corner():
    decks, _ = devices.build("sky130", devices.corners("sky130")["ss_cold"])
    assert [deck.part for deck in decks] == ["small signal", "leakage", "gate sweep", "noise", "thresholds"]
    for deck in decks:
        text = deck.text()
        assert "set num_threads=1" in text and ".temp 27" in text and "parameters_cap_high.spice" in text
        names = [line.split()[0].lower() for line in text.splitlines() if line[:1] in "vXi"]
        assert len(names) == len(set(names))
    assert "pmos" not in decks[0].text() and "W=3 L=0.16 m=1 ad=0.855" in decks[0].text()


def test_drawn_junctions_of_the_first_cut():
    sky130, sg13g2 = tech.load("sky130"), tech.load("sg13g2")
    # four fingers of 3 um: the bus on two inner columns, st on two end columns and one inner, per finger
    line = devices.drawn(sky130, "x", "nmos", "d", "g", "s", "0", FIRST_CUT["sky130"]["write_n"])
    assert line.endswith("m=4 ad=0.42 as=0.6375 pd=3.28 ps=4.925")
    # two fingers as one device, which is what the SG13G2 model computes for itself
    line = devices.drawn(sg13g2, "x", "nmos", "d", "g", "s", "0", FIRST_CUT["sg13g2"]["write_n"])
    assert line.endswith("ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u")


@pytest.mark.parametrize("stdout, message", [("gr_n0_0 = 1e-3\n", "ngspice printed no "),
                                             ("Error: unknown subckt\n", "ngspice failed on sg13g2 tt, small signal")])
def test_a_run_that_prints_too_little_or_an_error_fails(monkeypatch, stdout, message):
    def ngspice(command, cwd, **_):
        return subprocess.CompletedProcess(command, 0, stdout, "")

    monkeypatch.setattr(devices.subprocess, "run", ngspice)
    with pytest.raises(devices.SimulationError, match=message):
        devices.run("sg13g2", devices.corners("sg13g2")["tt"])


def test_no_ngspice_or_pdk_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(devices.SimulationError, match="ngspice is not on PATH"):
        devices.run("sg13g2", devices.corners("sg13g2")["tt"])
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(devices.SimulationError, match="PDK_ROOT is not set"):
        devices.models("sg13g2", devices.corners("sg13g2")["tt"])


def test_model_expressions_are_only_arithmetic():
    assert devices._evaluate("(0.008*8/l+0.992)*(0.035*7/w+0.965)", {"l": 0.15, "w": 3.0}) == \
        pytest.approx((0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 3 + 0.965))
    with pytest.raises(devices.SimulationError):
        devices._evaluate("__import__('os')", {"l": 0.15, "w": 3.0})


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_generated_files_say_so(kit):
    for path in (tech.KITS / f"devices_{kit}.toml", FIXTURES / f"device_check_{kit}.toml"):
        assert path.read_text().startswith(f"# Generated by `python -m elmpac.sizing devices {kit}`")


# body effect and well biases

def test_threshold_by_hand():
    table = sizing.Devices(small_table())
    # 0.5 V + 0.4 (sqrt(0.64 + 0.36) - sqrt(0.64)) = 0.58 V
    assert sizing.threshold(table, "nmos", 0.15, "tt", 0.36) == pytest.approx(0.58)
    assert sizing.threshold(table, "pmos", 0.15, "tt", 0.0) == pytest.approx(0.5)
    # a well biased 0.3 V in at 0.9 V: from sqrt(1.54) to sqrt(1.24)
    drop = 0.4 * (math.sqrt(1.54) - math.sqrt(1.24))
    assert sizing.threshold_drop(table, "nmos", 0.15, "tt", 0.9, 0.3) == pytest.approx(drop)
    # the pmos counts from VDD: at 0.3 V it sits 1.5 V from its body
    assert sizing.threshold_drop(table, "pmos", 0.15, "tt", 0.3, 0.3) == \
        pytest.approx(0.4 * (math.sqrt(2.14) - math.sqrt(1.84)))


@pytest.mark.parametrize("source_body, fails", [(-0.63, False), (-0.64, True), (-0.65, True)])
def test_threshold_ends_at_minus_phi(source_body, fails):
    table = sizing.Devices(small_table())
    if fails:
        with pytest.raises(sizing.SizingError, match="past the nmos's -phi = -0.64 V"):
            sizing.threshold(table, "nmos", 0.15, "tt", source_body)
    else:
        assert sizing.threshold(table, "nmos", 0.15, "tt", source_body) < 0.5


@pytest.mark.parametrize("bias, fails", [(0.0, False), (0.3, False), (0.301, True), (-0.001, True), (math.nan, True),
                                         ("0.3", True), (None, True)])
def test_well_bias_from_0_to_0_3_v(bias, fails):
    table = sizing.Devices(small_table())
    device = sizing.Device(3.0, 0.15, 1)
    if fails:
        with pytest.raises(sizing.SizingError, match="from 0 to 0.3 V"):
            sizing.conductance(table, device, "nmos", "tt", 0.9, bias)
        with pytest.raises(sizing.SizingError, match="nwell_below_vdd must be from 0 to 0.3 V"):
            sizing.switch_resistance(table, cell(nwell_below_vdd=bias), "tt", 0.9)
    else:
        assert sizing.conductance(table, device, "nmos", "tt", 0.9, bias) > 0


def test_equivalent_level_has_the_biased_overdrive():
    table = sizing.Devices(small_table())
    vt = lambda source_body: sizing.threshold(table, "nmos", 0.15, "tt", source_body)
    level = sizing.equivalent_level(table, "nmos", 0.15, "tt", 0.9, 0.3)
    assert 0.6 < level < 0.9
    assert level + vt(level) == pytest.approx(0.9 + vt(0.6), abs=1e-9)
    # the pmos moves the other way, towards VDD
    level = sizing.equivalent_level(table, "pmos", 0.15, "tt", 0.9, 0.3)
    assert 0.9 < level < 1.2
    assert (1.8 - level) + vt(1.8 - level) == pytest.approx(0.9 + vt(0.6), abs=1e-9)


def test_a_biased_well_raises_only_its_own_device():
    # conductance falls by 100 uS per um for every volt the nmos rises and the pmos falls
    n = [100 * (1.8 - level) for level in LEVELS]
    p = [100 * level for level in LEVELS]
    table = sizing.Devices(small_table(rows(gds_us_per_um=n), rows(gds_us_per_um=p)))
    device = sizing.Device(3.0, 0.15, 1)
    moved = sizing.equivalent_level(table, "nmos", 0.15, "tt", 0.9, 0.3)
    assert sizing.conductance(table, device, "nmos", "tt", 0.9, 0.3) == pytest.approx(3 * 100 * (1.8 - moved) * 1e-6)
    plain = sizing.switch_resistance(table, cell(), "tt", 0.9)
    assert sizing.switch_resistance(table, cell(), "tt", 0.9) == pytest.approx(1 / (6 * 90e-6))
    pwell = cell(pwell_above_vss=0.3)
    nwell = cell(nwell_below_vdd=0.3)
    assert sizing.switch_resistance(table, pwell, "tt", 0.9) < plain
    assert sizing.switch_resistance(table, nwell, "tt", 0.9) < plain
    # the read nmos stays on the substrate, the read pmos shares the n-well
    assert sizing.switch_resistance(table, pwell, "tt", 0.9, "read") == pytest.approx(plain)
    assert sizing.switch_resistance(table, nwell, "tt", 0.9, "read") < plain


def test_no_body_effect_leaves_the_bias_without_effect():
    table = sizing.Devices(small_table(rows(body_gamma=0.0), rows(body_gamma=0.0)))
    biased = cell(nwell_below_vdd=0.3, pwell_above_vss=0.3)
    for level in (0.3, 0.9, 1.5):
        assert sizing.switch_resistance(table, biased, "tt", level) == \
            pytest.approx(sizing.switch_resistance(table, cell(), "tt", level))


@pytest.mark.parametrize("level, fails", [(0.0, False), (-0.001, True), (1.8, False), (1.801, True)])
def test_table_reaches_only_as_far_as_asked(level, fails):
    # the gds figures are 100 + 100 (level - 0.3) uS per um, so the line goes on beyond both ends
    table = sizing.Devices(small_table(rows(gds_us_per_um=[100 + 100 * (level - 0.3) for level in LEVELS])))
    if fails:
        with pytest.raises(sizing.SizingError, match="has no figures at"):
            table.at("nmos", 0.15, "tt", "gds_us_per_um", level, reach=0.3)
    else:
        assert table.at("nmos", 0.15, "tt", "gds_us_per_um", level, reach=0.3) == pytest.approx(100 * (level + 0.7))
    with pytest.raises(sizing.SizingError, match="has no figures at"):
        table.at("nmos", 0.15, "tt", "gds_us_per_um", 0.29)


@pytest.mark.parametrize("change, named", [
    (lambda entry: entry.pop("vt0_v"), r"nmos\.0\.15\.tt\.vt0_v is missing"),
    (lambda entry: entry.update(body_phi_v="0.6"), r"nmos\.0\.15\.tt\.body_phi_v must be a number"),
    (lambda entry: entry.update(body_phi_v=0.0), r"body_phi_v above 0"),
    (lambda entry: entry.update(body_gamma=-0.1), r"body_gamma of 0 or more"),
    (lambda entry: entry.update(body_gamma=[0.2, 0.3]), r"body_gamma must be a number"),
])
def test_garbled_body_figures_are_named(change, named):
    table = copy.deepcopy(small_table())
    change(table["nmos"]["0.15"]["tt"])
    with pytest.raises(sizing.SizingError, match=named):
        sizing.switch_resistance(sizing.Devices(table), cell(pwell_above_vss=0.2), "tt", 0.9)


CASES = Path(__file__).parent / "cases"


def first_cut_table(tmp_path, monkeypatch):
    """The kits' folder with the first-cut SKY130 sizes table in place of the study's."""
    kits = copy_kits(tmp_path, monkeypatch)
    shutil.copy(CASES / "sizes_sky130_first_cut.toml", kits / "sizes_sky130.toml")
    return kits / "sizes_sky130.toml"


def test_sizes_table_wells_and_dummies_reach_the_candidate(tmp_path, monkeypatch):
    path = first_cut_table(tmp_path, monkeypatch)
    path.write_text(path.read_text().replace("[pipeline_cell]\n", "[pipeline_cell]\nisolated_pwell = true\n"
                                             "nwell_below_vdd = 0.25\npwell_above_vss = 0.3\n"
                                             "dummy_n = {w = 9.0, l = 0.15, fingers = 3}\n", 1))
    biased = sizing.Candidate.from_sizes("sky130")
    assert (biased.nwell_below_vdd, biased.pwell_above_vss) == (0.25, 0.3)
    assert (biased.dummy_n, biased.dummy_p) == (0.75, 0.0)


def test_the_plain_cell_has_no_well_bias(tmp_path, monkeypatch):
    first_cut_table(tmp_path, monkeypatch)
    plain = sizing.Candidate.from_sizes("sky130")
    assert (plain.nwell_below_vdd, plain.pwell_above_vss, plain.dummy_n) == (0.0, 0.0, 0.0)


# the body effect against the simulated device

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_threshold_drop_of_a_biased_well_against_the_simulated_device(kit, kind):
    # the check table's write device as drawn, its source at VDD/2 at ss 27 C, and its well 0.3 V in
    table, check = sizing.Devices.load(kit), check_table(kit)
    device = getattr(sizing.Candidate.from_sizes(kit), "write_n" if kind == "nmos" else "write_p")
    half = table.corner("ss_cold")["vdd"] / 2
    hand = sizing.threshold_drop(table, kind, device.l, "ss_cold", half, check["threshold_bias_v"])
    simulated = check["corners"]["ss_cold"][f"threshold_drop_v_{kind}"]
    assert simulated > 0.02
    sizing.check_agreement(f"{kind} threshold drop", hand, simulated)
    with pytest.raises(sizing.SizingError, match="differ by more than a factor of 1.5"):
        sizing.check_agreement(f"{kind} threshold drop", 2 * hand, simulated)
    # a swapped sense, the threshold rising in the biased well, fails too
    with pytest.raises(sizing.SizingError, match="must be a positive number"):
        sizing.check_agreement(f"{kind} threshold drop", -hand, simulated)


def test_threshold_drop_agrees_closely_where_it_matters():
    # tighter than a factor of 1.5: the fit holds the drawn device's drop to 10 %
    for kit in ("sky130", "sg13g2"):
        table, check = sizing.Devices.load(kit), check_table(kit)
        first = sizing.Candidate.from_sizes(kit)
        half = table.corner("ss_cold")["vdd"] / 2
        for kind, device in (("nmos", first.write_n), ("pmos", first.write_p)):
            hand = sizing.threshold_drop(table, kind, device.l, "ss_cold", half, 0.3)
            assert hand == pytest.approx(check["corners"]["ss_cold"][f"threshold_drop_v_{kind}"], rel=0.1)


def test_fits_hold_the_simulated_thresholds():
    for kit in ("sky130", "sg13g2"):
        table = sizing.Devices.load(kit)
        for corner in table.corners():
            body = table.corner(corner)["source_body_levels"]
            for kind in ("nmos", "pmos"):
                for length in table.table[kind]:
                    simulated = table.table[kind][length][corner]["threshold_v"]
                    for source_body, vt in zip(body, simulated):
                        assert sizing.threshold(table, kind, float(length), corner, source_body) == \
                            pytest.approx(vt, abs=devices.FIT_LIMIT)


def test_biased_switch_against_the_check_table():
    for kit in ("sky130", "sg13g2"):
        rows = sizing.against_simulation(sizing.Devices.load(kit), sizing.Candidate.from_sizes(kit), check_table(kit))
        name, hand, simulated = rows[5]
        assert "n-well 0.3 V below VDD" in name
        sizing.check_agreement(name, hand, simulated)
        with pytest.raises(sizing.SizingError):
            sizing.check_agreement(name, 2 * hand, simulated)
        # the bias must show: the biased peak is well below the plain one at the same corner
        assert simulated < 0.9 * max(check_table(kit)["corners"]["ss_cold"]["ron_ohm"])


@pytest.mark.parametrize("name", ["nwell_below_vdd", "threshold_bias_v"])
def test_check_table_without_a_well_entry_fails(name):
    check = check_table("sky130")
    del check[name]
    with pytest.raises(sizing.SizingError, match=f"the check table has no {name}"):
        sizing.against_simulation(sizing.Devices.load("sky130"), sizing.Candidate.from_sizes("sky130"), check)


def test_check_table_with_a_garbled_well_entry_fails():
    check = check_table("sky130")
    check["pwell_above_vss"] = "0.3 V"
    with pytest.raises(sizing.SizingError, match="pwell_above_vss must be a number"):
        sizing.against_simulation(sizing.Devices.load("sky130"), sizing.Candidate.from_sizes("sky130"), check)


# the threshold from a gate sweep, and its fit

def test_body_fit_finds_its_parameters():
    body = [0.1 * index for index in range(14)]
    thresholds = [0.6 + 0.25 * (math.sqrt(0.4 + vsb) - math.sqrt(0.4)) for vsb in body]
    vt0, gamma, phi, miss = devices.fit_body(body, thresholds)
    assert (vt0, gamma, phi) == (pytest.approx(0.6, abs=1e-6), pytest.approx(0.25, abs=1e-6), pytest.approx(0.4))
    assert miss < 1e-9
    with pytest.raises(devices.SimulationError, match="three or more"):
        devices.fit_body(body[:2], thresholds[:2])


def test_body_levels():
    assert devices.body_levels(1.62)[-3:] == [1.2, 1.3, 1.32]
    assert devices.body_levels(1.8) == [round(0.1 * index, 6) for index in range(16)]
    assert devices.body_levels(1.08) == [round(0.1 * index, 6) for index in range(10)]


def keep_runs_in(monkeypatch, folder):
    """Runs that fail keep their folders, so the faked ones go to the test's own folder."""
    make = devices.tempfile.mkdtemp
    monkeypatch.setattr(devices.tempfile, "mkdtemp", lambda prefix, **_: make(prefix=prefix, dir=folder))


def test_threshold_copies_of_a_deck(tmp_path, monkeypatch):
    first_cut_table(tmp_path, monkeypatch)
    decks, _ = devices.build("sky130", devices.corners("sky130")["ss_cold"])
    text = decks[4].text()
    # the nmos 0.3 V from its body, the pmos 0.3 V above VDD, each drain 1 mV inside its rail
    assert "vhn0_3b hn0_3b 0 dc -0.3" in text and "vhp0_3b hp0_3b 0 dc 1.92" in text
    assert "vhn0_3d hn0_3d 0 dc 0.001\n" in text and "vhp0_3d hp0_3d 0 dc 1.619\n" in text
    # 0.5 uS per square of a 3/0.15 um finger at 1 mV is 10 nA, delivered by the nmos drain's source
    assert "dc vhn 0 1.62 0.005\nmeas dc t_hn0_0 when i(vhn0_0d)=-1e-08" in text
    assert "dc vhp 1.62 0 -0.005" in text and "meas dc t_hp1_0 when i(vhp1_0d)=9.375e-09" in text
    # the drawn write devices at VDD/2 from the body, and 0.3 V nearer; 12/0.15 um is 80 squares
    assert "vhwnrb hwnrb 0 dc -0.81" in text and "vhwnbb hwnbb 0 dc -0.51" in text
    assert "meas dc t_hwnr when i(vhwnrd)=-4e-08" in text
    assert all("dc vhn" not in deck.text() for deck in decks[:4])
    assert "vcnw cnw 0 1.32" in decks[0].text() and "vcpw cpw 0 0.3" in decks[0].text()
    assert "vcpw cpw 0 0\n" in devices.build("sg13g2", devices.corners("sg13g2")["tt"])[0][0].text()


def test_thresholds_of_a_corner_from_printed_figures(monkeypatch, tmp_path):
    # every copy prints the same gate voltage: the nmos threshold is that voltage, the pmos VDD less it
    def ngspice(command, cwd, **_):
        text = (Path(cwd) / "run.sp").read_text()
        names = re.findall(r"^let (\w+) =", text, re.M) + re.findall(r"^meas dc (\w+) when", text, re.M)
        printed = [f"{name} = {0.4 if name.startswith('t_') else 1e-3}" for name in names]
        printed += [f"{name} = 1e-3" for name in re.findall(r"^let (\w+) = onoise", text, re.M)]
        return subprocess.CompletedProcess(command, 0, "\n".join(printed) + "\n", "")

    monkeypatch.setattr(devices.subprocess, "run", ngspice)
    keep_runs_in(monkeypatch, tmp_path)
    table, _, checks = devices.run("sg13g2", devices.corners("sg13g2")["ss_cold"])
    assert table["nmos"]["0.13"]["threshold_v"] == [0.4] * 10
    assert table["pmos"]["0.13"]["threshold_v"] == [pytest.approx(0.68)] * 10
    assert table["nmos"]["0.13"]["body_gamma"] == pytest.approx(0.0, abs=1e-9)
    assert checks["threshold_drop_v_nmos"] == pytest.approx(0.0, abs=1e-12)


def test_a_fit_past_its_limit_fails(monkeypatch):
    body = [0.1 * index for index in range(14)]
    bent = [0.6 + 0.25 * (math.sqrt(0.4 + vsb) - math.sqrt(0.4)) + (0.02 if index == 7 else 0.0)
            for index, vsb in enumerate(body)]
    miss = devices.fit_body(body, bent)[3]
    assert 0.01 < miss < 0.02
    monkeypatch.setattr(devices, "FIT_LIMIT", miss * 1.001)
    assert devices.body_figures(body, bent, "a test")["body_gamma"] > 0
    monkeypatch.setattr(devices, "FIT_LIMIT", miss * 0.999)
    with pytest.raises(devices.SimulationError, match=r"a test: the body-effect fit misses a threshold by"):
        devices.body_figures(body, bent, "a test")


# the dead zone

def test_peak_by_hand():
    levels = [0.7, 0.8, 0.9, 1.0, 1.1]
    # 60 + 40 (level - 0.9)^2 / 0.01 uS: least at 0.9 V, found between samples as well
    conductances = [60 + 4000 * (level - 0.9) ** 2 for level in levels]
    assert sizing.peak(levels, conductances) == (pytest.approx(60), pytest.approx(0.9))
    shifted = [60 + 4000 * (level - 0.93) ** 2 for level in levels]
    assert sizing.peak(levels, shifted) == (pytest.approx(60), pytest.approx(0.93))


@pytest.mark.parametrize("conductances, picked", [([5.0, 3.0, 4.0, 2.0, 6.0], (2.0, 1.0)),
                                                  ([6.0, 2.0, 4.0, 3.0, 5.0], (2.0, 0.8)),
                                                  ([1.0, 3.0, 4.0, 3.0, 2.0], (1.0, 0.7)),
                                                  ([2.0, 3.0, 4.0, 3.0, 1.0], (1.0, 1.1))])
def test_peak_of_unequal_dips_in_both_orders(conductances, picked):
    least, level = sizing.peak([0.7, 0.8, 0.9, 1.0, 1.1], conductances)
    assert least <= picked[0] and level == pytest.approx(picked[1], abs=0.05)


@pytest.mark.parametrize("levels, conductances", [([0.7, 0.8], [1.0]), ([0.7], [1.0]),
                                                  ([0.7, 0.8, 0.9], [1.0, math.nan, 2.0]),
                                                  ([0.7, 0.8, 0.9], [1.0, "2", 3.0])])
def test_peak_of_garbled_samples_fails(levels, conductances):
    with pytest.raises(sizing.SizingError):
        sizing.peak(levels, conductances)


@pytest.mark.parametrize("errors, picked", [({(0.3, 0.9): 2e-3, (1.32, 0.85): 1e-3}, (0.3, 0.9)),
                                            ({(1.32, 0.85): 1e-3, (0.3, 0.9): 2e-3}, (0.3, 0.9)),
                                            ({(0.3, 0.9): 1e-3, (1.32, 0.85): 2e-3}, (1.32, 0.85)),
                                            ({(1.32, 0.85): 2e-3, (0.3, 0.9): 1e-3}, (1.32, 0.85))])
def test_worst_step_in_both_orders(errors, picked):
    assert sizing.worst_step(errors)[0] == picked


@pytest.mark.parametrize("errors", [{}, {(0.3, 0.9): math.nan}, {(0.3, 0.9): "1 mV"}])
def test_worst_step_of_no_figure_fails(errors):
    with pytest.raises(sizing.SizingError):
        sizing.worst_step(errors)


def test_dead_zone_of_sky130_by_hand_near_the_review():
    table = sizing.Devices.load("sky130")
    peaks = {}
    for gate in sizing.dead_zone_gates("sky130"):
        ohms, level = sizing.on_resistance(table, sizing.dead_zone_cell("sky130", gate), "ss_cold")
        if gate.seen_ohm:
            sizing.check_agreement(gate.name, ohms, gate.seen_ohm)
        assert 0.8 < level < 0.95
        peaks[gate.name] = ohms
    first, doubled, wide_fingers, short, wells = peaks.values()
    # the levers in the order of strength that the earlier runs saw
    assert wells < doubled < short < first
    # the hand figure of a finger is that of the table's 3 um, whatever the fingers' width
    assert wide_fingers == pytest.approx(doubled, rel=1e-9)


def test_dead_zone_table_names_the_binding_step():
    lines = sizing.dead_zone(sizing.Devices.load("sky130"), "sky130")
    assert lines[0].startswith("sky130 at ss_cold (ss, 1.62 V, 27 C)")
    assert sum(line.startswith("| 0.") or line.startswith("| 1.") for line in lines) == 22
    assert sum(line.startswith(("| first cut", "| pfet", "| n-well")) for line in lines) == 5
    assert sum(line.startswith(("| nmos L = 0.15", "| pmos L = 0.15", "| pmos L = 0.16")) for line in lines) == 3
    binding = [line for line in lines if line.startswith("gate ")]
    assert len(binding) == 5 and "from 1.32 V to 0.85 V binds" in binding[0]


def test_dead_zone_of_no_kit_fails(capsys):
    with pytest.raises(tech.KitError, match="no kit called 'nokit'"):
        sizing.dead_zone_gates("nokit")
    assert sizing.main(["deadzone", "nokit"]) == 2
    assert "no kit called 'nokit'" in capsys.readouterr().err


def test_simulated_gates_read_every_level(monkeypatch, tmp_path):
    def ngspice(command, cwd, **_):
        text = (Path(cwd) / "run.sp").read_text()
        names = re.findall(r"^let (r_g\d+_\d+) =", text, re.M)
        return subprocess.CompletedProcess(command, 0, "".join(f"{name} = 1000\n" for name in names[:-1]), "")

    monkeypatch.setattr(devices.subprocess, "run", ngspice)
    keep_runs_in(monkeypatch, tmp_path)
    with pytest.raises(devices.SimulationError, match=r"ngspice printed no r_g1_\d+"):
        sizing.simulated_gates("sg13g2")


def test_a_threshold_that_ngspice_did_not_measure_fails(monkeypatch, tmp_path):
    # a gate sweep that never reaches the current prints no figure for that copy
    def ngspice(command, cwd, **_):
        text = (Path(cwd) / "run.sp").read_text()
        names = re.findall(r"^let (\w+) =", text, re.M) + re.findall(r"^meas dc (\w+) when", text, re.M)
        printed = [f"{name} = {0.4 if name.startswith('t_') else 1e-3}" for name in names if name != "t_hwpb"]
        return subprocess.CompletedProcess(command, 0, "\n".join(printed) + "\n", "")

    monkeypatch.setattr(devices.subprocess, "run", ngspice)
    keep_runs_in(monkeypatch, tmp_path)
    with pytest.raises(devices.SimulationError, match="ngspice printed no t_hwpb"):
        devices.run("sg13g2", devices.corners("sg13g2")["ss_cold"])


def test_check_lines_name_a_missing_or_garbled_check_table(tmp_path):
    table, first = sizing.Devices.load("sg13g2"), sizing.Candidate.from_sizes("sg13g2")
    lines = sizing.check_lines(table, first, FIXTURES / "device_check_sg13g2.toml")
    assert len(lines) == 2 + 8 and "threshold drop" in lines[-1]
    with pytest.raises(sizing.SizingError, match=r"no check table device_check_x\.toml; `python -m elmpac\.sizing "
                                                 r"devices sg13g2` writes it"):
        sizing.check_lines(table, first, tmp_path / "device_check_x.toml")
    garbled = tmp_path / "device_check_y.toml"
    garbled.write_text((FIXTURES / "device_check_sg13g2.toml").read_text().replace("[corners.tt]", "[corners.tt"))
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.check_lines(table, first, garbled)
