import copy
import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from elmpac import devices, sizing, tech

FIXTURES = Path(__file__).parent / "fixtures"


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
               "leakage_channel_pa_per_um": 1.0}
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

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_estimates_agree_with_the_simulated_switch(kit):
    rows = sizing.against_simulation(sizing.Devices.load(kit), sizing.Candidate.from_sizes(kit), check_table(kit))
    assert [name.split()[1] for name, _, _ in rows] == ["switch", "leakage", "charge", "leakage", "charge"]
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
    return sizing.Candidate.from_sizes(kit, write_n=device("write_n"), write_p=device("write_p"))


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
    assert [deck.part for deck in decks] == ["small signal", "leakage", "gate sweep", "noise"]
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
