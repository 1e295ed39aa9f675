"""Device figures of a kit's nmos and pmos per um of width, simulated with ngspice at every corner.

A corner runs a few short decks (small signal, leakage, a gate sweep, noise, thresholds, and at tt a gate
edge), each holding one copy of a device for every figure and level on sources of its own, so that one analysis
serves every level at once. The thresholds deck holds a copy for every source-to-body voltage and sweeps the
gates of all of them together.
"""

import ast
import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import tech
from .primitives import mim, mos

PROJECT = Path(__file__).resolve().parents[1]
FIXTURES = PROJECT / "tests" / "fixtures"
LOCKED = ("tt", "ss_hot", "ff_hot", "sf_hot", "fs_hot")
KINDS = ("nmos", "pmos")

FINGER_UM = 3.0
FREQUENCY = 1e7
# low enough that the node's capacitance barely loads the channel even where it hardly conducts; the models
# give no flicker noise at zero drain bias, so nothing else shows there
NOISE_FREQUENCY = 1e3
GATE_STEP = 0.02
TEST_CURRENT = 1e-6
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# A junction left out of a copy is given this area (um2) and perimeter (um): SG13G2's model computes its own
# areas when it is given none, so zero would not leave the junction out.
NO_JUNCTION = 1e-9

# The threshold is the gate-source voltage at which a device conducts this much per square (W/L) with
# THRESHOLD_DRAIN across it. It is close to what each device of a write gate conducts at the slow corner's peak
# (some 3.5 uS/um), so the body effect is measured where the dead zone needs it.
THRESHOLD_SIEMENS = 0.5e-6
THRESHOLD_DRAIN = 1e-3
THRESHOLD_STEP = 0.005
BODY_STEP = 0.1
# the largest miss in V of the body-effect fit that the table accepts
FIT_LIMIT = 0.01
# the check table's wells: as far in as the sizes table allows
WELL_BIAS = tech.SIGNAL_EDGE


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = None
    cap: str = None


def corners(kit):
    """The locked corners of the kit's pipeline limits, and ss_cold: the ss_hot process and supply at 27 C."""
    path = PROJECT / "signoff" / f"pipeline_{kit}.limits.toml"
    if not path.is_file():
        raise tech.KitError(f"no locked limits for kit {kit!r} ({path.name})")
    listed = {entry.get("name"): entry for entry in tech.read(path).get("corner", [])}
    found = {}
    for name in LOCKED:
        entry = listed.get(name)
        if entry is None:
            raise tech.KitError(f"{path.name}: corner {name} is missing")
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise tech.KitError(f"{path.name}: corner {name} has no {key}")
        found[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                             entry.get("res"), entry.get("cap"))
    found["ss_cold"] = replace(found["ss_hot"], name="ss_cold", temp=27.0)
    return found


def crossings(kit):
    """Corners between the locked ones: ff_hot at the ss_hot supply, and each of ss_hot and ff_hot with the
    other's res and cap."""
    locked = corners(kit)
    slow, fast = locked["ss_hot"], locked["ff_hot"]
    return {"ff_lowvdd": replace(fast, name="ff_lowvdd", vdd=slow.vdd),
            "ss_lowrc": replace(slow, name="ss_lowrc", res=fast.res, cap=fast.cap),
            "ff_highrc": replace(fast, name="ff_highrc", res=slow.res, cap=slow.cap)}


def levels(vdd):
    """Every 50 mV over the signal range (0.3 V to VDD - 0.3 V) and VDD/2. Where the range is narrower than
    0.6 V, the levels reach from VDD - 0.9 V to 0.9 V, so that the 0.6 V steps that the settling bench adds
    there stay on the table."""
    low, high = min(0.3, vdd - 0.9), max(vdd - 0.3, 0.9)
    grid = {round(0.05 * k, 6) for k in range(math.ceil(low / 0.05 - 1e-9), math.floor(high / 0.05 + 1e-9) + 1)}
    return sorted(grid | {round(value, 6) for value in (low, high, 0.3, vdd / 2, vdd - 0.3)})


def body_levels(vdd):
    """Source-to-body voltages of the threshold figures: every 0.1 V from 0 to the top of the table's levels,
    and that top, which covers every level with its body on the rail or a well biased inwards."""
    top = levels(vdd)[-1]
    grid = [round(BODY_STEP * k, 6) for k in range(math.floor(top / BODY_STEP + 1e-9) + 1)]
    return grid + ([round(top, 6)] if grid[-1] < top - 1e-9 else [])


def fit_body(source_body, thresholds):
    """(vt0, gamma, phi, largest miss) of Vt = vt0 + gamma (sqrt(phi + Vsb) - sqrt(phi)) by least squares.

    phi is scanned in 5 mV steps and vt0 and gamma solved for each. The short SKY130 devices give phi of only
    0.03 to 0.25 V, far below a long-channel 2 phiF, so phi is a fitted figure here and no surface potential.
    """
    if len(source_body) != len(thresholds) or len(source_body) < 3:
        raise SimulationError("a body-effect fit needs three or more thresholds, one per source-to-body voltage")
    count = len(source_body)
    best = None
    for step in range(1, 401):
        phi = 0.005 * step
        roots = [math.sqrt(phi + vsb) - math.sqrt(phi) for vsb in source_body]
        mean_root, mean_vt = sum(roots) / count, sum(thresholds) / count
        spread = sum((root - mean_root) ** 2 for root in roots)
        gamma = sum((root - mean_root) * (vt - mean_vt) for root, vt in zip(roots, thresholds)) / spread
        vt0 = mean_vt - gamma * mean_root
        misses = [vt0 + gamma * root - vt for root, vt in zip(roots, thresholds)]
        squares = sum(miss * miss for miss in misses)
        if best is None or squares < best[0]:
            best = (squares, vt0, gamma, phi, max(map(abs, misses)))
    return best[1:]


def body_figures(source_body, thresholds, where):
    """The thresholds and their fit as table entries; a fit that misses a threshold by more than FIT_LIMIT
    fails."""
    vt0, gamma, phi, miss = fit_body(source_body, thresholds)
    if miss > FIT_LIMIT:
        raise SimulationError(f"{where}: the body-effect fit misses a threshold by {miss * 1e3:.2f} mV, more than "
                              f"{FIT_LIMIT * 1e3:g} mV")
    return {"threshold_v": list(thresholds), "vt0_v": vt0, "body_gamma": gamma, "body_phi_v": phi}


def lengths(kit):
    """Every distinct length of the storage cell's devices, in um."""
    table = tech.sizes(kit)["pipeline_cell"]
    return sorted({float(entry["l"]) for entry in table.values() if isinstance(entry, dict)})


def columns(kit_tech, length):
    """The x length in um of an end column (diffusion edge to gate) and of an inner one (gate to gate)."""
    length_nm = kit_tech.snap(length)
    _, _, _, gates = mos.geometry(kit_tech, length_nm, 2)
    return gates[0] / 1000, (gates[1] - gates[0] - length_nm) / 1000


def junction(width, column):
    """Area and perimeter of one contact column of a finger: the whole outline, gate edges included, as
    SG13G2's model computes them for its own columns."""
    return width * column, 2 * (width + column)


def models(kit, corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    if kit == "sky130":
        library = f"{root}/sky130A/libs.tech/combined"
        lines = [f".lib {library}/sky130.lib.spice {corner.process}"]
        # the combined library gives every process corner nominal res and cap
        for part, value in (("res", corner.res), ("cap", corner.cap)):
            if value and value != "nom":
                lines.append(f".include {library}/continuous/parameters_{part}_{value}.spice")
        return lines
    if kit == "sg13g2":
        library = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
        return [f".lib {library}/cornerMOSlv.lib mos_{corner.process}",
                f".lib {library}/cornerCAP.lib cap_{corner.cap or 'typ'}",
                f".lib {library}/cornerRES.lib res_{corner.res or 'typ'}"]
    raise tech.KitError(f"no models known for kit {kit!r}")


def matching(kit, kind, length):
    """(threshold mismatch coefficient in mV um at a FINGER_UM finger, the kit's coefficient, the model's
    geometry factor, where it came from)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    model = tech.load(kit).devices[kind]
    if kit == "sky130":
        folder = Path(root) / "sky130A/libs.tech/combined/continuous"
        name = f"sw_mm_vth0_{model}"
        coefficient = _parameter(folder / "models_global.spice", name)
        factor = _sky130_factor(folder / "models_fet.spice", model, name, length)
        return coefficient * factor * 1000, coefficient * 1000, factor, f"{name} in models_global.spice"
    if kit == "sg13g2":
        path = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
        name = f"sg13g2_lv_{kind}_delvto_mm"
        coefficient = _parameter(path, name)
        return coefficient * 1000, coefficient * 1000, 1.0, f"{name} in {path.name}"
    raise tech.KitError(f"no models known for kit {kit!r}")


def _parameter(path, name):
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    found = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not found:
        raise SimulationError(f"{path.name} defines no {name}")
    return float(found.group(1))


def _sky130_factor(path, model, name, length):
    """The SKY130 nfet scales its whole threshold shift, mismatch included, by a length and width factor
    (1.67 at 3/0.15 um); the pfet scales only the process part, which leaves a factor of 1."""
    text = path.read_text()
    block = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise SimulationError(f"{path.name} defines no subcircuit {model}")
    delvto = re.search(r"delvto\s*=\s*\{(.*)\}", block.group(0))
    scaled = re.search(r"swx_vth\s*=\s*\{(.*)\}", block.group(0))
    if not delvto:
        raise SimulationError(f"{path.name}: {model} sets no delvto")
    expression = delvto.group(1).replace(" ", "")
    if expression.startswith("swx_vth*") and scaled and name in scaled.group(1):
        return _evaluate(expression[len("swx_vth*"):], {"l": length, "w": FINGER_UM})
    if name not in expression:
        raise SimulationError(f"{path.name}: {model} takes no {name} into delvto")
    return 1.0


def _evaluate(expression, names):
    tree = ast.parse(expression, mode="eval")
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load, ast.Add, ast.Sub,
               ast.Mult, ast.Div, ast.USub)
    for node in ast.walk(tree):
        if not isinstance(node, allowed) or (isinstance(node, ast.Name) and node.id not in names):
            raise SimulationError(f"cannot evaluate the model's expression {expression!r}")
    return float(eval(compile(tree, "delvto", "eval"), {"__builtins__": {}}, dict(names)))


class Deck:
    """A deck of many independent copies of a device, and the figures that its control block prints."""

    def __init__(self, kit, corner, part, options=""):
        self.kit, self.corner, self.part, self.options = kit, corner, part, options
        self.tech = tech.load(kit)
        self.vdd = corner.vdd
        self.levels = levels(corner.vdd)
        self.lines, self.op, self.ac, self.sweep, self.noise, self.tran = [], [], [], [], [], []
        # {source: (start, stop, [(name, drain source, current)])}: a dc sweep that prints the gate voltage at
        # which each drain current is reached
        self.dc = {}
        self.lines.append(f"vdd vdd 0 {self.vdd:g}")

    def rails(self, kind):
        """Gate on, gate off and body levels of a kind."""
        return ("vdd", "0", "0") if kind == "nmos" else ("0", "vdd", "vdd")

    def device(self, name, kind, drain, gate, source, body, length, fingers=1, width=FINGER_UM,
               drain_column=None, source_column=None):
        """An instance as the kit table writes it; a column given as None leaves that junction out, and
        no columns at all leave the areas to the model (as the schematic does)."""
        line = mos_line(self.tech, name, kind, drain, gate, source, body,
                    {"w": width * fingers, "l": length, "fingers": fingers})
        if drain_column is not None or source_column is not None:
            template = self.tech.devices["mos_junction_parameters"]
            drain_area, drain_perimeter = junction(width, drain_column) if drain_column else (NO_JUNCTION,) * 2
            source_area, source_perimeter = (junction(width, source_column) if source_column
                                             else (NO_JUNCTION,) * 2)
            line += " " + template.format(drain_area=drain_area, drain_perimeter=drain_perimeter,
                                          source_area=source_area, source_perimeter=source_perimeter)
        self.lines.append(line)

    def source(self, name, node, level, ac=False):
        self.lines.append(f"v{name} {node} 0 dc {level:g}" + (" ac 1" if ac else ""))

    def text(self):
        corner = self.corner
        control = ["set num_threads=1", *([self.options] if self.options else [])]
        for source, (start, stop, measures) in self.dc.items():
            step = THRESHOLD_STEP if stop > start else -THRESHOLD_STEP
            control.append(f"dc v{source} {start:g} {stop:g} {step:g}")
            control += [f"meas dc {name} when i(v{drain})={current:.6g}" for name, drain, current in measures]
        if self.op:
            control += ["op", *self._prints(self.op)]
        if self.ac:
            control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *self._prints(self.ac)]
        for settings, probes in self.sweep:
            control += [f"alter @{source}[dc] = {value:g}" for source, value in settings]
            control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *self._prints(probes)]
        for output, source, name in self.noise:
            control += [f"noise v({output}) v{source} lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                        f"let {name} = onoise_spectrum", f"print {name}"]
        if self.tran:
            control += ["tran 5p 6n", *self.tran]
        control.append("quit")
        return "\n".join([f"device figures of {self.kit} at {corner.name}: {self.part}", *models(self.kit, corner),
                          f".temp {corner.temp:g}", *self.lines, ".control", *control, ".endc", ".end"]) + "\n"

    @staticmethod
    def _prints(probes):
        lines = []
        for name, expression in probes:
            lines += [f"let {name} = {expression}", f"print {name}"]
        return lines


FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def build(kit, corner):
    """The decks of one corner, and a reader that turns their printed figures into the corner's table."""
    # the test current drops only a few mV across the switch, so the default tolerances are too coarse
    deck = Deck(kit, corner, "small signal", "option reltol=1e-6 vntol=1e-12")
    # leakage of a few pA must not be swamped by gmin or lost under abstol; the deck is small, so it converges
    leakage = Deck(kit, corner, "leakage", "option gmin=1e-15 abstol=1e-15 reltol=1e-6 vntol=1e-12")
    charge, noise = Deck(kit, corner, "gate sweep"), Deck(kit, corner, "noise")
    thresholds = Deck(kit, corner, "thresholds")
    kit_tech = deck.tech
    omega = 2 * math.pi * FREQUENCY
    steps = round(corner.vdd / GATE_STEP)
    gate_levels = [corner.vdd * step / steps for step in range(steps + 1)]
    sweep = [([], []) for _ in gate_levels]
    plan = []

    body_sweep = body_levels(corner.vdd)
    for kind in KINDS:
        on, off, body = deck.rails(kind)
        sweep_source = f"q{kind[0]}"
        charge.source(sweep_source, sweep_source, 0 if kind == "nmos" else corner.vdd, ac=True)
        # the threshold copies' gates, swept in a dc run of their own
        thresholds.source(f"h{kind[0]}", f"h{kind[0]}", 0 if kind == "nmos" else corner.vdd)
        thresholds.dc[f"h{kind[0]}"] = (0.0, corner.vdd, []) if kind == "nmos" else (corner.vdd, 0.0, [])
        for index, length in enumerate(lengths(kit)):
            key = f"{kind[0]}{index}"
            end, inner = columns(kit_tech, length)
            drawn = dict(drain_column=end, source_column=end)
            for level_index, level in enumerate(deck.levels):
                tag = f"{key}_{level_index}"
                # conductance and node admittance: drain driven, gate on
                deck.source(f"g{tag}d", f"g{tag}d", level, ac=True)
                deck.source(f"g{tag}s", f"g{tag}s", level)
                deck.device(f"g{tag}", kind, f"g{tag}d", on, f"g{tag}s", body, length, **drawn)
                deck.ac += [(f"gr_{tag}", f"-real(i(vg{tag}d))"), (f"gi_{tag}", f"-imag(i(vg{tag}d))")]
                # gate capacitance, on and off; the drain current of the off copy is the overlap
                for state, rail in (("c", on), ("o", off)):
                    deck.source(f"{state}{tag}g", f"{state}{tag}g", 0 if rail == "0" else corner.vdd, ac=True)
                    deck.source(f"{state}{tag}d", f"{state}{tag}d", level)
                    deck.source(f"{state}{tag}s", f"{state}{tag}s", level)
                    deck.device(f"{state}{tag}", kind, f"{state}{tag}d", f"{state}{tag}g", f"{state}{tag}s", body,
                                length, **drawn)
                deck.ac += [(f"cg_{tag}", f"abs(imag(i(vc{tag}g)))"), (f"od_{tag}", f"abs(imag(i(vo{tag}d)))")]
                # drain junction of one column: the drain's admittance with the column less that without it
                for column, width in (("je", end), ("ji", inner), ("jz", None)):
                    deck.source(f"{column}{tag}d", f"{column}{tag}d", level, ac=True)
                    deck.source(f"{column}{tag}s", f"{column}{tag}s", level)
                    deck.device(f"{column}{tag}", kind, f"{column}{tag}d", off, f"{column}{tag}s", body, length,
                                drain_column=width, source_column=end)
                    deck.ac.append((f"{column}_{tag}", f"abs(imag(i(v{column}{tag}d)))"))
                # channel charge: drain and source held while the shared gate sweeps
                charge.source(f"q{tag}d", f"q{tag}d", level)
                charge.source(f"q{tag}s", f"q{tag}s", level)
                charge.device(f"q{tag}", kind, f"q{tag}d", sweep_source, f"q{tag}s", body, length, **drawn)
                for step in range(len(gate_levels)):
                    sweep[step][1].append((f"q_{tag}_{step}", f"imag(i(vq{tag}d) + i(vq{tag}s))"))
                # channel noise: the drain floats on the channel alone
                noise.source(f"n{tag}s", f"n{tag}s", level, ac=True)
                noise.device(f"n{tag}", kind, f"n{tag}d", on, f"n{tag}s", body, length, **drawn)
                noise.noise.append((f"n{tag}d", f"n{tag}s", f"n_{tag}"))
            # threshold at every source-to-body voltage: drain and source on the rail, the body moved away
            for body_index, source_body in enumerate(body_sweep):
                tag = f"h{key}_{body_index}"
                threshold_copy(thresholds, tag, kind, source_body, FINGER_UM / length,
                               lambda *nodes: thresholds.device(tag, kind, *nodes, length, **drawn))
            # leakage of the node side (the source) with the bus at the opposite level, both ways, and again
            # without the node's junction, which leaves the channel's share
            for way, (node, bus) in (("a", (0.3, corner.vdd - 0.3)), ("b", (corner.vdd - 0.3, 0.3))):
                for copy, node_column in (("l", end), ("k", None)):
                    tag = f"{copy}{key}{way}"
                    leakage.source(f"{tag}s", f"{tag}s", node)
                    leakage.source(f"{tag}d", f"{tag}d", bus)
                    leakage.device(tag, kind, f"{tag}d", off, f"{tag}s", body, length, drain_column=end,
                                   source_column=node_column)
                    leakage.op.append((f"{copy}_{key}{way}", f"abs(i(v{tag}s))"))
            plan.append((kind, length, key))
        for step, gate in enumerate(gate_levels):
            value = gate if kind == "nmos" else corner.vdd - gate
            sweep[step][0].append((f"vq{kind[0]}", value))
    charge.sweep = sweep

    mim_check = _mim(deck)
    edge = Deck(kit, corner, "gate edge") if corner.name == "tt" else None
    checks = _checks(deck, leakage, thresholds, edge)

    def threshold(get, tag, kind):
        """The threshold of a copy, a magnitude: the pmos gate sweeps down from VDD."""
        gate = get(f"t_{tag}")
        return gate if kind == "nmos" else corner.vdd - gate

    def read(figures):
        def get(name):
            if name not in figures:
                raise SimulationError(f"{kit} {corner.name}: ngspice printed no {name}")
            return figures[name]

        temperature = corner.temp + KELVIN
        table = {}
        for kind, length, key in plan:
            rows = {name: [] for name in ("gds_us_per_um", "cgg_on_ff_per_um", "cgd_off_ff_per_um",
                                          "charge_fc_per_um", "junction_end_ff_per_um",
                                          "junction_inner_ff_per_um", "noise_factor")}
            for level_index, _ in enumerate(deck.levels):
                tag = f"{key}_{level_index}"
                conductance, susceptance = get(f"gr_{tag}"), get(f"gi_{tag}")
                rows["gds_us_per_um"].append(conductance / FINGER_UM * 1e6)
                rows["cgg_on_ff_per_um"].append(get(f"cg_{tag}") / omega / FINGER_UM * 1e15)
                overlap = get(f"od_{tag}") / omega
                rows["cgd_off_ff_per_um"].append(overlap / FINGER_UM * 1e15)
                # dQ/dVg of drain and source over the sweep, less what the overlaps carry at the off rail
                slopes = [abs(get(f"q_{tag}_{step}")) / omega for step in range(len(gate_levels))]
                total = sum((slopes[step] + slopes[step + 1]) / 2 * (gate_levels[step + 1] - gate_levels[step])
                            for step in range(len(gate_levels) - 1))
                # the off copy's drain current is one overlap; the source carries the same
                overlaps = 2 * get(f"od_{tag}") / omega * corner.vdd
                rows["charge_fc_per_um"].append((total - overlaps) / FINGER_UM * 1e15)
                without = get(f"jz_{tag}")
                rows["junction_end_ff_per_um"].append((get(f"je_{tag}") - without) / omega / FINGER_UM * 1e15)
                rows["junction_inner_ff_per_um"].append((get(f"ji_{tag}") - without) / omega / FINGER_UM * 1e15)
                # noise voltage on the floating drain times the node's admittance squared is the channel's
                # current noise, which we divide by 4kT gds
                susceptance *= NOISE_FREQUENCY / FREQUENCY
                current = get(f"n_{tag}") ** 2 * (conductance ** 2 + susceptance ** 2)
                rows["noise_factor"].append(current / (4 * BOLTZMANN * temperature * conductance))
            rows["leakage_pa_per_um"] = max(get(f"l_{key}a"), get(f"l_{key}b")) / FINGER_UM * 1e12
            rows["leakage_channel_pa_per_um"] = max(get(f"k_{key}a"), get(f"k_{key}b")) / FINGER_UM * 1e12
            measured = [threshold(get, f"h{key}_{index}", kind) for index, _ in enumerate(body_sweep)]
            rows.update(body_figures(body_sweep, measured, f"{kit} {corner.name}, {kind} at L = {length:g} um"))
            table.setdefault(kind, {})[f"{length:g}"] = rows
        return table, mim_check(get), checks(get, threshold)

    return [deck, leakage, charge, noise, thresholds] + ([edge] if edge else []), read


def threshold_copy(deck, tag, kind, source_body, squares, place):
    """A threshold copy of squares W/L: source on the kind's rail and drain THRESHOLD_DRAIN inside it, gate on
    the kind's threshold sweep, body source_body away from the rail; place(drain, gate, source, body) writes
    the device. The sweep prints t_TAG, the gate voltage at which the drain current reaches the threshold's."""
    rail, sign = (0.0, 1) if kind == "nmos" else (deck.vdd, -1)
    deck.source(f"{tag}d", f"{tag}d", rail + sign * THRESHOLD_DRAIN)
    deck.source(f"{tag}s", f"{tag}s", rail)
    deck.source(f"{tag}b", f"{tag}b", rail - sign * source_body)
    place(f"{tag}d", f"h{kind[0]}", f"{tag}s", f"{tag}b")
    # ngspice counts the current that a source delivers as negative, and the nmos drain's source delivers it
    current = THRESHOLD_SIEMENS * squares * THRESHOLD_DRAIN
    deck.dc[f"h{kind[0]}"][2].append((f"t_{tag}", f"{tag}d", -sign * current))


def _mim(deck):
    """The sizes table's MIM at the corner over its nominal capacitance, as a scale for any MIM of the kit."""
    kit_tech = deck.tech
    table = tech.sizes(deck.kit)["pipeline_cell"]
    width, length = mim.plate_um(kit_tech, table)
    nominal = mim.capacitance(kit_tech, width, length)
    deck.source("mim", "mimtop", deck.vdd / 2, ac=True)
    deck.lines.append(f"XCmim mimtop 0 {kit_tech.devices['mim']} "
                      + kit_tech.devices["mim_parameters"].format(w=width, l=length))
    deck.ac.append(("mim", "abs(imag(i(vmim)))"))
    return lambda get: get("mim") / (2 * math.pi * FREQUENCY) * 1e15 / nominal


def mos_line(kit_tech, name, model_key, drain, gate, source, body, entry):
    """A sizes table entry {w, l, fingers} as an instance line of the kit's model, written with the kit table's
    mos_parameters (the sizing decks' own writer; the cells' schematics are xschem's, elmpac.schematic)."""
    fingers = int(entry["fingers"])
    finger = kit_tech.snap(entry["w"] / fingers) / 1000
    parameters = kit_tech.devices["mos_parameters"].format(w=entry["w"], finger=finger, l=entry["l"],
                                                            fingers=fingers)
    return f"X{name} {drain} {gate} {source} {body} {kit_tech.devices[model_key]} {parameters}"


def per_finger(kit_tech):
    """Whether the kit's instance is one finger written m times, rather than the whole device."""
    return re.search(r"\{finger[:}]", kit_tech.devices["mos_parameters"]) is not None


def drawn(kit_tech, name, kind, drain, gate, source, body, entry):
    """A device of the sizes table as the sizing decks write it, with the junctions of the drawing: the drain
    (the bus) on the odd contact columns and the source (st) on the even ones. A kit whose instance is one
    finger written m times gets each finger's share."""
    fingers = int(entry["fingers"])
    finger = kit_tech.snap(entry["w"] / fingers) / 1000
    end, inner = columns(kit_tech, entry["l"])
    sides = {}
    for side, first in (("drain", 1), ("source", 0)):
        found = [end if index in (0, fingers) else inner for index in range(first, fingers + 1, 2)]
        sides[f"{side}_area"] = sum(junction(finger, column)[0] for column in found)
        sides[f"{side}_perimeter"] = sum(junction(finger, column)[1] for column in found)
    if per_finger(kit_tech):
        sides = {key: value / fingers for key, value in sides.items()}
    template = kit_tech.devices["mos_junction_parameters"]
    return mos_line(kit_tech, name, kind, drain, gate, source, body, entry) + " " + template.format(**sides)


def wells(kit_tech):
    """(n-well below VDD, p-well above VSS) of the check table's biased switch: the p-well only on a kit with
    a deep n-well to isolate it in."""
    return WELL_BIAS, (WELL_BIAS if "deep_nwell" in kit_tech.layers else 0.0)


def forced_gate(deck, tag, level, write_n, write_p, nwell, pwell):
    """A transmission gate as drawn, its bus side at level and a test current forced out of its storage side;
    prints r_TAG in Ohm."""
    deck.source(f"{tag}a", f"{tag}a", level)
    deck.lines.append(f"i{tag} 0 {tag}b {TEST_CURRENT:g}")
    deck.lines.append(drawn(deck.tech, f"{tag}n", "nmos", f"{tag}a", "vdd", f"{tag}b", pwell, write_n))
    deck.lines.append(drawn(deck.tech, f"{tag}p", "pmos", f"{tag}a", "0", f"{tag}b", nwell, write_p))
    deck.op.append((f"r_{tag}", f"(v({tag}b) - v({tag}a)) / {TEST_CURRENT:g}"))


def _checks(deck, leakage, thresholds, edge):
    """The write switch of the sizes table as drawn, measured another way: on-resistance from a test current, also
    with its wells biased, leakage of each device, each device's threshold drop for a well biased inwards at
    VDD/2, and at tt the charge of a 1 ns gate edge from a transient."""
    kit_tech, corner = deck.tech, deck.corner
    table = tech.sizes(deck.kit)["pipeline_cell"]
    nwell, pwell = wells(kit_tech)
    deck.lines += [f"vcnw cnw 0 {corner.vdd - nwell:g}", f"vcpw cpw 0 {pwell:g}"]
    for level_index, level in enumerate(deck.levels):
        forced_gate(deck, f"t{level_index}", level, table["write_n"], table["write_p"], "vdd", "0")
        forced_gate(deck, f"u{level_index}", level, table["write_n"], table["write_p"], "cnw", "cpw")
    half = corner.vdd / 2
    for kind, entry in (("nmos", "write_n"), ("pmos", "write_p")):
        for copy, source_body in (("r", half), ("b", half - WELL_BIAS)):
            tag = f"hw{kind[0]}{copy}"
            threshold_copy(thresholds, tag, kind, source_body, float(table[entry]["w"]) / float(table[entry]["l"]),
                           lambda *nodes: thresholds.lines.append(drawn(kit_tech, tag, kind, *nodes, table[entry])))
    for kind, entry in (("nmos", "write_n"), ("pmos", "write_p")):
        _, off, body = deck.rails(kind)
        for way, (node, bus) in (("a", (0.3, corner.vdd - 0.3)), ("b", (corner.vdd - 0.3, 0.3))):
            tag = f"w{kind[0]}{way}"
            leakage.source(f"{tag}s", f"{tag}s", node)
            leakage.source(f"{tag}d", f"{tag}d", bus)
            leakage.lines.append(drawn(kit_tech, tag, kind, f"{tag}d", off, f"{tag}s", body, table[entry]))
            leakage.op.append((f"l_{tag}", f"abs(i(v{tag}s))"))
    transient = edge is not None
    if transient:
        for kind, entry in (("nmos", "write_n"), ("pmos", "write_p")):
            on, off, body = deck.rails(kind)
            start, stop = (corner.vdd, 0) if kind == "nmos" else (0, corner.vdd)
            edge.lines.append(f"ve{kind[0]} e{kind[0]} 0 pwl(0 {start:g} 1n {start:g} 2n {stop:g})")
            for level_index, level in enumerate(deck.levels):
                tag = f"e{kind[0]}{level_index}"
                edge.source(f"{tag}d", f"{tag}d", level)
                edge.source(f"{tag}s", f"{tag}s", level)
                edge.lines.append(drawn(kit_tech, tag, kind, f"{tag}d", f"e{kind[0]}", f"{tag}s", body, table[entry]))
                edge.tran += [f"let charge = integ(i(v{tag}d) + i(v{tag}s))",
                              f"let q_{tag} = abs(charge[length(charge) - 1])", f"print q_{tag}"]

    def read(get, threshold):
        result = {"ron_ohm": [get(f"r_t{index}") for index, _ in enumerate(deck.levels)],
                  "ron_biased_ohm": [get(f"r_u{index}") for index, _ in enumerate(deck.levels)]}
        for kind in KINDS:
            result[f"threshold_drop_v_{kind}"] = (threshold(get, f"hw{kind[0]}r", kind)
                                                  - threshold(get, f"hw{kind[0]}b", kind))
        for kind in KINDS:
            result[f"leakage_pa_{kind}"] = max(get(f"l_w{kind[0]}a"), get(f"l_w{kind[0]}b")) * 1e12
            if transient:
                result[f"charge_fc_{kind}"] = [get(f"q_e{kind[0]}{index}") * 1e15
                                               for index, _ in enumerate(deck.levels)]
        return result

    return read


def ngspice(kit, text, prefix):
    """(folder, stdout, error lines, exit code) of one batch run of a deck in a new temporary folder, which is
    left for the caller to keep or remove."""
    folder = Path(tempfile.mkdtemp(prefix=f"{prefix}_"))
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ)
    if kit == "sg13g2":
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        environment["PDK"] = "ihp-sg13g2"
    try:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                 text=True)
    except FileNotFoundError:
        raise SimulationError(f"ngspice is not on PATH (deck kept in {folder})") from None
    log = process.stdout + process.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    return folder, process.stdout, errors, process.returncode


def run_decks(kit, decks, read, prefix):
    """read(figures) of the figures that the decks print, each deck run in its own temporary folder. A folder is
    removed once its run has printed everything, and kept for a run that failed."""
    figures, folders = {}, []
    for deck in decks:
        folder, stdout, errors, code = ngspice(kit, deck.text(), prefix)
        folders.append(folder)
        if code or errors:
            raise SimulationError(f"ngspice failed on {kit} {deck.corner.name}, {deck.part} (exit {code}) "
                                  f"in {folder}: " + "; ".join(errors[:3]))
        for line in stdout.splitlines():
            found = FIGURE.match(line)
            if found:
                figures[found.group(1)] = float(found.group(2))
    try:
        result = read(figures)
    except SimulationError as error:
        raise SimulationError(f"{error} (runs kept in {', '.join(map(str, folders))})") from None
    for folder in folders:
        shutil.rmtree(folder)
    return result


def run(kit, corner):
    """One corner's figures."""
    decks, read = build(kit, corner)
    return run_decks(kit, decks, read, f"elmpac_devices_{kit}_{corner.name}")


def gate_resistance(kit, corner, gates, step=0.01):
    """(levels, {name: ohms at each level}) of transmission gates as drawn, each forced with a test current at
    every level step apart over the signal range. gates maps a name to (write_n, write_p, nwell_below_vdd,
    pwell_above_vss), the devices as sizes entries {w, l, fingers}."""
    deck = Deck(kit, corner, "gate resistance", "option reltol=1e-6 vntol=1e-12")
    count = math.floor((corner.vdd - 0.6) / step + 1e-9)
    levels = [round(0.3 + step * index, 6) for index in range(count + 1)]
    for gate_index, (write_n, write_p, nwell, pwell) in enumerate(gates.values()):
        deck.lines += [f"vnw{gate_index} nw{gate_index} 0 {corner.vdd - nwell:g}",
                       f"vpw{gate_index} pw{gate_index} 0 {pwell:g}"]
        for level_index, level in enumerate(levels):
            forced_gate(deck, f"g{gate_index}_{level_index}", level, write_n, write_p, f"nw{gate_index}",
                        f"pw{gate_index}")

    def read(figures):
        found = {}
        for gate_index, name in enumerate(gates):
            tags = [f"r_g{gate_index}_{level_index}" for level_index, _ in enumerate(levels)]
            missing = [tag for tag in tags if tag not in figures]
            if missing:
                raise SimulationError(f"{kit} {corner.name}: ngspice printed no {missing[0]}")
            found[name] = [figures[tag] for tag in tags]
        return levels, found

    return run_decks(kit, [deck], read, f"elmpac_gates_{kit}_{corner.name}")


def simulate(kit):
    """Every corner, two ngspice runs at a time; (devices table, check table)."""
    kit_tech = tech.load(kit)
    table_corners = corners(kit)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(table_corners, pool.map(lambda corner: run(kit, corner), table_corners.values())))

    devices = {"kit": kit, "finger_um": FINGER_UM, "frequency_hz": FREQUENCY,
               "threshold_siemens_per_square": THRESHOLD_SIEMENS, "columns": {}, "corners": {}, "matching": {}}
    for length in lengths(kit):
        end, inner = columns(kit_tech, length)
        devices["columns"][f"{length:g}"] = {"end_um": end, "inner_um": inner}
    for name, corner in table_corners.items():
        devices["corners"][name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                    "res": corner.res or "nominal", "cap": corner.cap or "nominal",
                                    "mim_scale": results[name][1], "levels": levels(corner.vdd),
                                    "source_body_levels": body_levels(corner.vdd)}
    for kind in KINDS:
        devices[kind] = {}
        for length in lengths(kit):
            effective, coefficient, factor, source = matching(kit, kind, length)
            devices["matching"].setdefault(kind, {})[f"{length:g}"] = {
                "avt_mv_um": effective, "coefficient_mv_um": coefficient, "factor": factor, "source": source}
            devices[kind][f"{length:g}"] = {name: results[name][0][kind][f"{length:g}"] for name in table_corners}
    nwell, pwell = wells(kit_tech)
    checks = {"kit": kit, "nwell_below_vdd": nwell, "pwell_above_vss": pwell, "threshold_bias_v": WELL_BIAS,
              "threshold_siemens_per_square": THRESHOLD_SIEMENS,
              "write_n": dict(tech.sizes(kit)["pipeline_cell"]["write_n"]),
              "write_p": dict(tech.sizes(kit)["pipeline_cell"]["write_p"]),
              "corners": {name: {"levels": levels(corner.vdd), **results[name][2]}
                          for name, corner in table_corners.items()}}
    return devices, checks


def dumps(table, header):
    """TOML of nested tables of numbers, strings and lists of numbers, with a header line."""
    lines = [header]

    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, str):
            return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
        if isinstance(item, int):
            return str(item)
        if isinstance(item, float):
            if not math.isfinite(item):
                raise SimulationError(f"a figure is {item}")
            return f"{item:.6g}" if "e" in f"{item:.6g}" or "." in f"{item:.6g}" else f"{item:.6g}.0"
        if isinstance(item, list):
            return "[" + ", ".join(value(part) for part in item) + "]"
        raise TypeError(f"cannot write {item!r}")

    def key(name):
        return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) else f'"{name}"'

    def section(path, entries):
        plain = {name: item for name, item in entries.items() if not isinstance(item, dict)}
        nested = {name: item for name, item in entries.items() if isinstance(item, dict)}
        if plain:
            if path:
                lines.extend(["", "[" + ".".join(key(part) for part in path) + "]"])
            lines.extend(f"{key(name)} = {value(item)}" for name, item in plain.items())
        for name, item in nested.items():
            section(path + [name], item)

    section([], table)
    return "\n".join(lines) + "\n"


def write(kit):
    """Simulate a kit and write its devices table and the check fixture; the two paths."""
    devices, checks = simulate(kit)
    command = f"python -m elmpac.sizing devices {kit}"
    table = tech.KITS / f"devices_{kit}.toml"
    fixture = FIXTURES / f"device_check_{kit}.toml"
    table.write_text(dumps(devices, f"# Generated by `{command}` from the kit's models through ngspice; "
                                    "do not edit."))
    fixture.parent.mkdir(parents=True, exist_ok=True)
    fixture.write_text(dumps(checks, f"# Generated by `{command}`: the write switch of "
                                     f"sizes_{kit}.toml as the schematic writes it; do not edit."))
    return table, fixture
