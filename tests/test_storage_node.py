"""The storage node summed from an extracted netlist, and the RC and kT/C comparisons built on it."""

import json
import math

import pytest

from elmpac import tech
from elmpac.checks import noise_ktc, settling_rc, storage_node
from elmpac.checks.storage_node import CheckError


def extracted_text(kit, wire_st=9.6e-15, extra="", scale=1.0):
    """An extracted pipeline_cell as Magic writes it, one finger a line, with the sizes table's devices."""
    kit_tech, table = tech.load(kit), tech.sizes(kit)["pipeline_cell"]
    unit = "u" if kit == "sg13g2" else ""
    lines = ["* pipeline_cell, extracted by Magic", ".subckt pipeline_cell wbus rbus wen wen_b ren ren_b vdd vss"]
    rows = [("write_n", "nmos", "wbus", "wen", "st"), ("write_p", "pmos", "wbus", "wen_b", "st"),
            ("read_n", "nmos", "rbus", "ren", "st"), ("read_p", "pmos", "rbus", "ren_b", "st"),
            ("dummy_n", "nmos", "st", "wen_b", "st"), ("dummy_p", "pmos", "st", "wen", "st")]
    count = 0
    for name, kind, drain, gate, source in rows:
        if name not in table:
            continue
        fingers = int(table[name]["fingers"])
        finger = float(table[name]["w"]) * scale / fingers
        for _ in range(fingers):
            lines.append(f"X{count} {drain} {gate} {source} {'vss' if kind == 'nmos' else 'vdd'} "
                         f"{kit_tech.devices[kind]} ad=0.5p pd=3u w={finger:g}{unit} l={table[name]['l']}{unit}")
            count += 1
    side = f"13.85{unit}" if kit == "sg13g2" else "15.855"
    length = f"13.85{unit}" if kit == "sg13g2" else "7.35"
    lines.append(f"X{count} st vss {kit_tech.devices['mim']} l={length} w={side}")
    lines += [f"Cw0 st vss {wire_st:g}", "Cw1 st wbus 1e-16", "Cw2 wbus vss 4e-15", "Cw3 rbus ren 1e-16"]
    return "\n".join(lines) + "\n" + extra + ".ends\n"


def node_of(kit, tmp_path, **options):
    path = tmp_path / f"{kit}.spice"
    path.write_text(extracted_text(kit, **options))
    return storage_node.StorageNode(kit, storage_node.read_extracted(path, tech.load(kit)))


# the summed node against hand figures

def test_the_mim_and_wiring_match_hand_figures(tmp_path):
    node = node_of("sky130", tmp_path)
    # 2 fF/um2 x (15.855 + 0.15) x (7.35 + 0.15) um2, and 9.6 + 0.1 fF of wiring on st
    assert node.nominal_mim_ff == pytest.approx(240.075, abs=1e-6)
    assert node.extracted.wire_ff("st") == pytest.approx(9.7, abs=1e-9)
    assert node.extracted.wire_ff("wbus") == pytest.approx(4.1, abs=1e-9)
    part = node.node("tt", 0.3, writing=False)
    assert part.mim_ff == pytest.approx(240.075 * node.corner("tt")["mim_scale"])
    assert part.total_ff == pytest.approx(part.mim_ff + 9.7 + part.devices_ff)


def test_kt_over_c_matches_a_hand_figure():
    # 1.380649e-23 J/K x 300.15 K / 300 fF = 1.3813e-11 V2, 117.53 uV
    assert storage_node.kt_over_c_uv(27.0, 300.0) == pytest.approx(117.53, abs=0.01)
    with pytest.raises(CheckError):
        storage_node.kt_over_c_uv(27.0, 0.0)


def test_the_devices_on_st_must_have_the_tables_widths(tmp_path):
    with pytest.raises(CheckError, match=r"4.04 um of nmos gated by \w+ on st, the sizes table 4 um"):
        node_of("sg13g2", tmp_path, scale=1.01)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("X", "Y", 1), "neither a capacitor"),
    (lambda text: text.replace(" st vss cap_cmim", " st wbus cap_cmim"), "expected one cap_cmim from st to vss"),
    (lambda text: text.replace(".ends", "X99 st vss cap_cmim l=1u w=1u\n.ends"), "found 2"),
    (lambda text: text.replace("Cw0 st vss", "Cw0 st vss x"), "neither a capacitor"),
    (lambda text: text.replace("Cw0 st vss 9.6e-15", "Cw0 st vss 9.6q"), "not a number"),
    (lambda text: text.replace("subckt pipeline_cell", "subckt other"), "expected one cap_cmim"),
])
def test_a_garbled_extracted_netlist_fails(tmp_path, change, words):
    path = tmp_path / "cell.spice"
    path.write_text(change(extracted_text("sg13g2")))
    with pytest.raises(CheckError, match=words):
        storage_node.read_extracted(path, tech.load("sg13g2"))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="no extracted netlist"):
        storage_node.read_extracted(tmp_path / "none.spice", tech.load("sky130"))


# what a run left

def write_report(folder, items, check="spec"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(
        {"checks": {check: {"items": [{"name": name, "status": status} for name, status in items.items()]}}}))


def test_a_report_must_have_judged_each_item(tmp_path):
    write_report(tmp_path, {"noise": "pass", "noise_ktc": "fail"})
    storage_node.report(tmp_path, "spec", ["noise", "noise_ktc"])
    write_report(tmp_path, {"noise": "pass", "noise_ktc": "not run"})
    with pytest.raises(CheckError, match="noise_ktc was not judged"):
        storage_node.report(tmp_path, "spec", ["noise", "noise_ktc"])
    with pytest.raises(CheckError, match="no lvs check"):
        storage_node.report(tmp_path, "lvs", ["pipeline_cell"])
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(CheckError, match="not JSON"):
        storage_node.report(tmp_path, "spec", ["noise"])
    with pytest.raises(CheckError, match="no report"):
        storage_node.report(tmp_path / "nothing", "spec", ["noise"])


def test_figures_of_a_run_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nnoise_uv = 1.2e+02\nktc_uv = 1.1e+02\n")
    assert storage_node.figures(log) == {"noise_uv": 120.0, "ktc_uv": 110.0}
    log.write_text("noise_uv = 1.2e+02\nnoise_uv = 1.3e+02\n")
    with pytest.raises(CheckError, match="printed twice"):
        storage_node.figures(log)
    log.write_text("Error: no such vector\n")
    with pytest.raises(CheckError, match="no figure"):
        storage_node.figures(log)
    log.write_text("noise_uv = nan\n")
    with pytest.raises(CheckError, match="not a number"):
        storage_node.figures(log)
    with pytest.raises(CheckError, match="no run log"):
        storage_node.figures(tmp_path / "none.log")


# noise against kT/C

class Stub:
    """A node whose capacitance at each level is given, while holding and while written."""

    kit = "stub"

    def __init__(self, held, written=None, temp=27.0):
        self.held, self.written, self.temp = held, written or held, temp

    def corner(self, corner):
        return {"vdd": 1.2, "temp": self.temp}

    def levels(self, corner):
        return tuple(self.held)

    def node(self, corner, level, writing):
        found = self.written if writing else self.held
        return storage_node.Node(found[min(found, key=lambda key: abs(key - level))], 0.0, 0.0)


def test_the_expected_kt_over_c_takes_the_least_capacitance_in_either_order():
    for held in ({0.3: 300.0, 0.6: 250.0, 0.9: 320.0}, {0.3: 320.0, 0.6: 350.0, 0.9: 250.0}):
        assert noise_ktc.expected(Stub(held), "tt") == (pytest.approx(storage_node.kt_over_c_uv(27.0, 250.0)), 250.0)


def test_the_band_takes_the_least_and_greatest_level_in_either_order(monkeypatch):
    factors = {0.3: 1.0, 0.6: 1.44, 0.9: 0.81}
    monkeypatch.setattr(noise_ktc, "switch_factor", lambda node, corner, level: factors[level])
    held = {0.3: 300.0, 0.6: 300.0, 0.9: 300.0}
    assert noise_ktc.band(Stub(held), "tt") == (pytest.approx(0.9), pytest.approx(1.2))
    factors = {0.3: 0.81, 0.6: 1.0, 0.9: 1.44}
    assert noise_ktc.band(Stub(held), "tt") == (pytest.approx(0.9), pytest.approx(1.2))


@pytest.mark.parametrize("ktc_scale, noise_ratio, passes", [
    (1.0, 1.0, True), (1.099, 1.0, True), (1.101, 1.0, False), (0.901, 1.0, True), (0.899, 1.0, False),
    (1.0, 1.199, True), (1.0, 1.201, False), (1.0, 0.901, True), (1.0, 0.899, False),
])
def test_noise_just_inside_and_past_each_bound(monkeypatch, ktc_scale, noise_ratio, passes):
    monkeypatch.setattr(noise_ktc, "band", lambda node, corner: (0.9, 1.2))
    node = Stub({0.3: 300.0, 0.6: 300.0, 0.9: 300.0})
    ktc = storage_node.kt_over_c_uv(27.0, 300.0) * ktc_scale
    verdict = noise_ktc.judge(node, "tt", {"ktc_uv": ktc, "noise_uv": ktc * noise_ratio})
    assert (verdict.ktc_ok and verdict.ratio_ok) is passes


@pytest.mark.parametrize("printed", [{"ktc_uv": 110.0}, {"noise_uv": 110.0}, {"ktc_uv": 0.0, "noise_uv": 1.0}])
def test_noise_without_its_figures_fails(printed):
    with pytest.raises(CheckError):
        noise_ktc.judge(Stub({0.3: 300.0}), "tt", printed)


@pytest.mark.parametrize("kit, low, high", [("sg13g2", 0.95, 1.45), ("sky130", 0.8, 1.05)])
def test_the_kits_bands_are_those_of_their_noise_factors(tmp_path, kit, low, high):
    """SG13G2's pfet has a noise factor of 1.85, so its band reaches about sqrt(1.85); SKY130's devices read
    below 1."""
    band = noise_ktc.band(node_of(kit, tmp_path), "tt")
    assert low < band[0] < 1.0 + 0.02 and 1.0 - 0.02 < band[1] < high


def test_the_noise_check_of_a_run(tmp_path):
    folder = tmp_path / "pipeline_sg13g2"
    write_report(folder, {"noise": "pass", "noise_ktc": "pass"})
    (folder / "netlists").mkdir()
    (folder / "netlists" / "pipeline_cell.spice").write_text(extracted_text("sg13g2", wire_st=6.1e-15))
    for corner in ("tt", "ss_hot", "ff_hot", "sf_hot", "fs_hot"):
        (folder / "spec" / "noise" / corner).mkdir(parents=True)
        node = node_of("sg13g2", tmp_path, wire_st=6.1e-15)
        ktc = noise_ktc.expected(node, corner)[0]
        (folder / "spec" / "noise" / corner / "run.log").write_text(f"noise_uv = {ktc * 1.05}\nktc_uv = {ktc}\n")
    assert noise_ktc.main(["sg13g2", "--signoff", str(tmp_path)]) == 0
    (folder / "spec" / "noise" / "ff_hot" / "run.log").write_text(f"noise_uv = {ktc * 1.05}\nktc_uv = {ktc * 1.2}\n")
    assert noise_ktc.main(["sg13g2", "--signoff", str(tmp_path)]) == 1
    (folder / "spec" / "noise" / "sf_hot" / "run.log").unlink()
    assert noise_ktc.main(["sg13g2", "--signoff", str(tmp_path)]) == 2
    assert noise_ktc.main(["nokit", "--signoff", str(tmp_path)]) == 2


# settling against RC

def wave(tau, start=0.9, end=0.3, rows=None, step=0.05e-9):
    """A step that settles with one time constant after the source's step, as wrdata writes it."""
    times = [index * step for index in range(int(121e-9 / step) + 1)]
    lines = []
    for time in times:
        if time < settling_rc.RAMP_END_S:
            value = start
        else:
            value = end + (start - end) * 0.6 * math.exp(-(time - settling_rc.RAMP_END_S) / tau)
        source = start if time < 15e-9 else end
        lines.append(f" {time:.8e} {source:.8e} {time:.8e} {value:.10e}")
    return "\n".join(lines[:rows]) + "\n"


def test_the_fit_finds_a_hand_time_constant(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(wave(0.8e-9))
    times, _, st = settling_rc.read_wave(path)
    fitted, points = settling_rc.fit(times, st)
    assert fitted == pytest.approx(0.8e-9, rel=1e-3) and points >= settling_rc.FIT_POINTS


def test_the_expected_time_constant_matches_a_hand_figure():
    verdict = settling_rc.Verdict("bottom", 0.3, 0.7e-9, 20, ron=50.0, node_ff=300.0, bus_ff=40.0, flatness=0.1)
    # 2 kOhm x 340 fF + 50 Ohm x 300 fF = 0.68 ns + 0.015 ns
    assert verdict.expected_s == pytest.approx(0.695e-9)


@pytest.mark.parametrize("scale, passes", [(1.0, True), (1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_settling_just_inside_and_past_the_tolerance(scale, passes):
    expected = (2000 * 340.0 + 50 * 300.0) * 1e-15
    verdict = settling_rc.Verdict("bottom", 0.3, expected * scale, 20, 50.0, 300.0, 40.0, 0.1)
    assert verdict.ok is passes


class CurveNode(Stub):
    def bus_ff(self, corner, level):
        return 40.0


def test_the_flatter_step_is_judged_in_either_order(tmp_path):
    node = CurveNode({0.3: 300.0, 0.9: 300.0})
    waves = {}
    for step, (start, end) in {"bottom": (0.9, 0.3), "top": (0.3, 0.9)}.items():
        path = tmp_path / f"{step}.txt"
        path.write_text(wave(0.7e-9, start, end))
        waves[step] = settling_rc.read_wave(path)
    steep_top = [(0.3, 100.0), (0.4, 101.0), (0.8, 300.0), (0.9, 200.0)]
    steep_bottom = [(0.3, 100.0), (0.4, 200.0), (0.8, 201.0), (0.9, 200.0)]
    assert [verdict.step for verdict in settling_rc.judge(node, steep_top, waves)] == ["bottom", "top"]
    assert [verdict.step for verdict in settling_rc.judge(node, steep_bottom, waves)] == ["top", "bottom"]
    assert settling_rc.judge(node, steep_top, waves)[0].ron == 100.0


@pytest.mark.parametrize("text, words", [
    (lambda: wave(0.8e-9, rows=400), "before the step has settled"),
    (lambda: wave(0.8e-9).replace(" 0.00000000e+00 ", " x ", 1), "not a number"),
    (lambda: "1 2 3\n4 5 6\n", "3 columns"),
    (lambda: "", "fewer than two points"),
    (lambda: wave(0.8e-9, start=0.3), "a step of only"),
    (lambda: wave(0.8e-9, step=1e-9), r"only \d points"),
])
def test_a_garbled_waveform_fails(tmp_path, text, words):
    path = tmp_path / "wave.txt"
    path.write_text(text())
    with pytest.raises(CheckError, match=words):
        settling_rc.fit(*settling_rc.read_wave(path)[::2])


def test_a_missing_waveform_or_curve_fails(tmp_path):
    with pytest.raises(CheckError, match="no settling waveform"):
        settling_rc.read_wave(tmp_path / "none.txt")
    with pytest.raises(CheckError, match="no resistance curve"):
        settling_rc.read_curve(tmp_path / "none.txt")
    path = tmp_path / "curve.txt"
    path.write_text("0 0.3 0 50\n0.01 0.31 0.01 -1\n")
    with pytest.raises(CheckError, match="not positive"):
        settling_rc.read_curve(path)


def test_a_level_outside_the_curve_fails():
    curve = [(0.3, 50.0), (0.4, 60.0)]
    assert settling_rc.resistance(curve, 0.35) == pytest.approx(55.0)
    with pytest.raises(CheckError, match="not to 0.5 V"):
        settling_rc.resistance(curve, 0.5)
