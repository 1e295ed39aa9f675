"""What the RC and kT/C comparisons read from a signoff run of the storage cell, and the storage node's
capacitance summed from the extracted netlist."""

import argparse
import json
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from .. import sizing, tech
from ..primitives import mim

SIGNOFF = Path("build") / "signoff"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
# SPICE scale factors as extraction writes them
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CheckError(Exception):
    """An input that the comparison cannot judge."""


# what stops a comparison before it judges anything
CANNOT_JUDGE = (CheckError, tech.KitError, sizing.SizingError)


def arguments(doc, argv):
    """The kit and signoff's build folder from a comparison's command line."""
    parser = argparse.ArgumentParser(description=doc.splitlines()[0])
    parser.add_argument("kit")
    parser.add_argument("--signoff", default=SIGNOFF, help="signoff's build folder")
    return parser.parse_args(argv)


def number(text, what):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip())
    if not found:
        raise CheckError(f"{what}: {text!r} is not a number")
    return float(found.group(1)) * SCALE[found.group(2)]


def report(folder, check, items):
    """The run's report.json, which must hold the check with each named item judged (passed or failed)."""
    path = Path(folder) / "report.json"
    try:
        data = json.loads(path.read_text())
    except OSError:
        raise CheckError(f"{path}: no report; run signoff first") from None
    except ValueError as error:
        raise CheckError(f"{path}: the report is not JSON ({error})") from None
    found = data.get("checks", {}).get(check) if isinstance(data, dict) else None
    if not isinstance(found, dict):
        raise CheckError(f"{path}: the report has no {check} check")
    status = {item.get("name"): item.get("status") for item in found.get("items", []) if isinstance(item, dict)}
    for item in items:
        if status.get(item) not in ("pass", "fail"):
            raise CheckError(f"{path}: {check}:{item} was not judged in this run ({status.get(item, 'missing')})")
    return data


def figures(path):
    """{name: value} of every 'name = number' line that a run printed; a name printed twice or a run that
    printed nothing fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise CheckError(f"{path}: no run log") from None
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise CheckError(f"{path}: {name} is printed twice")
        found[name] = number(value, f"{path}: {name}")
    if not found:
        raise CheckError(f"{path}: the run printed no figure")
    return found


@dataclass
class Extracted:
    """The extracted storage cell: its MIM plate (um) and the capacitors of its wiring, in fF."""
    mim_w: float
    mim_l: float
    capacitors: list     # (a, b, fF)
    devices: list        # (model, [nodes], w um, l um)

    def wire_ff(self, net):
        return sum(value for a, b, value in self.capacitors if net in (a, b) and a != b)


def read_extracted(path, kit_tech):
    """The storage cell's extracted netlist: exactly one MIM device from st to vss, the wiring capacitors and the
    transistors. A line that is neither fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise CheckError(f"{path}: no extracted netlist") from None
    mim_model = kit_tech.devices["mim"]
    transistors = {kit_tech.devices[kind] for kind in ("nmos", "pmos")}
    plates, capacitors, devices, inside = [], [], [], False
    for number_, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == "pipeline_cell"
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        if head.startswith("c") and len(nodes) == 3:
            capacitors.append((nodes[0], nodes[1], number(nodes[2], f"{path}:{number_}") * 1e15))
        elif head.startswith("x") and nodes and nodes[-1] == mim_model and "w" in values and "l" in values:
            plates.append((nodes[:-1], number(values["w"].rstrip("u") or "x", f"{path}:{number_} w"),
                           number(values["l"].rstrip("u") or "x", f"{path}:{number_} l")))
        elif head.startswith("x") and nodes and nodes[-1] in transistors and "w" in values and "l" in values:
            devices.append((nodes[-1], nodes[:-1], number(values["w"].rstrip("u") or "x", f"{path}:{number_} w"),
                            number(values["l"].rstrip("u") or "x", f"{path}:{number_} l")))
        else:
            raise CheckError(f"{path}:{number_}: a line that is neither a capacitor, the MIM nor a transistor: {line}")
    if len(plates) != 1 or plates[0][0] != ["st", "vss"]:
        raise CheckError(f"{path}: expected one {mim_model} from st to vss, found {len(plates)} "
                         + " ".join(" ".join(nodes) for nodes, _, _ in plates))
    if not devices:
        raise CheckError(f"{path}: no transistor of pipeline_cell")
    (_, w, l), = plates
    return Extracted(w, l, capacitors, devices)


def gate_width(extracted, kit_tech):
    """{(kind, gate net): um of gate with a terminal on st}, from the extracted transistors."""
    kinds = {kit_tech.devices[kind]: kind for kind in ("nmos", "pmos")}
    found = {}
    for model, nodes, w, _ in extracted.devices:
        drain, gate, source = nodes[:3]
        if "st" in (drain, source):
            key = (kinds[model], gate)
            found[key] = found.get(key, 0.0) + w
    return found


def drawn_widths(table):
    """{(kind, gate net): um} that the sizes table puts on st."""
    wanted = {("nmos", "wen"): table["write_n"]["w"], ("pmos", "wen_b"): table["write_p"]["w"],
              ("nmos", "ren"): table["read_n"]["w"], ("pmos", "ren_b"): table["read_p"]["w"]}
    for name, kind, gate in (("dummy_n", "nmos", "wen_b"), ("dummy_p", "pmos", "wen")):
        if name in table:
            wanted[(kind, gate)] = table[name]["w"]
    return {key: float(value) for key, value in wanted.items()}


@dataclass
class Node:
    """The storage node's capacitance at one corner and level, in fF, by part."""
    mim_ff: float
    wire_ff: float
    devices_ff: float

    @property
    def total_ff(self):
        return self.mim_ff + self.wire_ff + self.devices_ff


class StorageNode:
    """The storage node of one kit's extracted cell. The MIM comes from the extracted plate at the corner's
    density and the wiring from the extracted capacitors on st. The transistors' junctions and gates, which
    extraction leaves in the device models, come from the kit's device figures for the sizes table's devices,
    once the extracted transistors on st are found to have exactly the table's widths."""

    def __init__(self, kit, extracted, table=None, devices=None):
        self.kit = kit
        self.tech = tech.load(kit)
        self.extracted = extracted
        self.table = tech.sizes(kit)["pipeline_cell"] if table is None else table
        self.devices = sizing.Devices.load(kit) if devices is None else devices
        drawn, found = drawn_widths(self.table), gate_width(extracted, self.tech)
        for key in sorted(set(drawn) | set(found)):
            if abs(drawn.get(key, 0.0) - found.get(key, 0.0)) > 0.01:
                raise CheckError(f"{kit}: the extracted cell has {found.get(key, 0.0):g} um of {key[0]} gated by "
                                 f"{key[1]} on st, the sizes table {drawn.get(key, 0.0):g} um")
        self.candidate = replace(sizing.Candidate.from_sizes(kit), mim_ff=0.0, st_wire_ff=0.0, coupling_ff=0.0)
        self.nominal_mim_ff = mim.capacitance(self.tech, extracted.mim_w, extracted.mim_l)

    def corner(self, corner):
        try:
            return self.devices.corner(corner)
        except sizing.SizingError:
            raise CheckError(f"{self.kit}: no device figures at corner {corner!r}") from None

    def node(self, corner, level, writing):
        entry = self.corner(corner)
        return Node(self.nominal_mim_ff * entry["mim_scale"], self.extracted.wire_ff("st"),
                    sizing.node_ff(self.devices, self.candidate, corner, level, writing))

    def bus_ff(self, corner, level):
        """wbus while the cell is written: the switch's bus side and the wiring on wbus."""
        return sizing.bus_ff(self.devices, self.candidate, corner, level) + self.extracted.wire_ff("wbus")

    def levels(self, corner):
        vdd = self.corner(corner)["vdd"]
        return (sizing.MARGIN_V, vdd / 2, vdd - sizing.MARGIN_V)


def cell_node(kit, pipeline):
    """The storage node of the cell that a pipeline_KIT run in folder pipeline extracted."""
    extracted = read_extracted(Path(pipeline) / "netlists" / "pipeline_cell.spice", tech.load(kit))
    return StorageNode(kit, extracted)


def kt_over_c_uv(temp_c, femtofarads):
    if femtofarads <= 0:
        raise CheckError(f"a capacitance of {femtofarads:g} fF")
    return math.sqrt(sizing.BOLTZMANN * (temp_c + sizing.KELVIN) / (femtofarads * 1e-15)) * 1e6
