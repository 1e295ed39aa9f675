"""The sizing study: candidates screened by the hand formulas, simulated alone with the sign-off benches at
schematic level, the best two again on a channel row, and the chosen size written to the kit's sizes table."""

import argparse
import json
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import devices as simulation
from . import benches, sizing, tech
from .blocks import pipeline
from .primitives import mos
from .primitives.mim import plate_um, side_for

PROJECT = Path(__file__).resolve().parents[1]
COLUMNS = 16
EDGE_DUMMIES = 2
# the channel bus along 16 cells on the bus conductor: the resistance is a round figure above what the
# conductor's sheet resistance gives over some 250 um, and the capacitance is the hand formulas' wire
WIRE_OHM = 300.0
WIRE_FF = sizing.BUS_WIRE_FF
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


@dataclass(frozen=True)
class Row:
    """A row of the specification as the study runs it: bench, figure, where, and the limit of the kit's
    specification (signoff/pipeline_KIT.limits.toml and the project's rows in signoff/pipeline_KIT.toml)."""
    name: str
    bench: str
    figure: str
    limit: float
    corners: tuple
    temps: tuple = (None,)      # None: the corner's own temperature


CORNERS = ("tt", "ss_hot", "ff_hot", "sf_hot", "fs_hot")
ROWS = (
    Row("settling", "settling", "error_mv", None, CORNERS),
    Row("settling_cold", "settling", "error_mv", None, ("ss_hot",), (27.0,)),
    Row("droop", "droop", "droop_mv", None, CORNERS, (27.0, 70.0)),
    Row("noise", "noise", "noise_uv", None, CORNERS),
    Row("noise_ktc", "noise", "ktc_uv", None, CORNERS),
    Row("transfer", "transfer", "deviation_mv", None, CORNERS),
    Row("read", "read", "error_mv", None, CORNERS, (27.0, 70.0)),
)


def limits(kit):
    """{row: max} of the storage cell's rows of the kit's specification, area included."""
    found = {}
    for name in (f"pipeline_{kit}.limits.toml", f"pipeline_{kit}.toml"):
        path = PROJECT / "signoff" / name
        if not path.is_file():
            raise StudyError(f"{name} is missing, so the study has no limits for kit {kit!r}")
        for spec in tech.read(path).get("spec", []):
            if "max" in spec:
                found[spec["name"]] = float(spec["max"])
    missing = [name for name in [row.name for row in ROWS] + ["area"] if name not in found]
    if missing:
        raise StudyError(f"signoff/pipeline_{kit}: no limit for {', '.join(missing)}")
    return found


def rows(kit):
    found = limits(kit)
    return tuple(replace(row, limit=found[row.name]) for row in ROWS)


class StudyError(tech.KitError):
    pass


# netlists

@dataclass(frozen=True)
class Topology:
    """What a sizes entry does not hold: the write devices' bus-side end column shared with the mirrored
    neighbour on a channel row, a group switch on wbus for every so many columns, and the read nmos in the write
    nmos's isolated p-well. Device entries are {w, l, fingers} in um."""
    shared_drain: bool = False
    group_columns: int = 0
    group_n: dict = None
    group_p: dict = None
    read_in_pwell: bool = False

    def describe(self):
        parts = []
        if self.shared_drain:
            parts.append("shared bus-side drains")
        if self.group_columns:
            parts.append(f"a group switch of {self.group_n['w']:g}/{self.group_p['w']:g} um per "
                         f"{self.group_columns} columns")
        if self.read_in_pwell:
            parts.append("read nmos in the isolated p-well")
        return ", ".join(parts)


PLAIN = Topology()


def junctions(kit_tech, entry, shared=False):
    """Drain (odd columns) and source (even columns) areas and perimeters of a drawn device, each column its
    whole outline. With shared, a drain end column (odd fingers) is an inner column that the mirrored neighbour
    shares, so half of it is counted here. A kit whose instance is one finger written m times gets each
    finger's share."""
    fingers = int(entry["fingers"])
    finger = kit_tech.snap(entry["w"] / fingers) / 1000
    end, inner = simulation.columns(kit_tech, entry["l"])
    sides = {}
    for side, first in (("drain", 1), ("source", 0)):
        area = perimeter = 0.0
        for index in range(first, fingers + 1, 2):
            column, share = (end if index in (0, fingers) else inner), 1.0
            if shared and side == "drain" and index == fingers:
                column, share = inner, 0.5
            column_area, column_perimeter = simulation.junction(finger, column)
            area += share * column_area
            perimeter += share * column_perimeter
        sides[f"{side}_area"], sides[f"{side}_perimeter"] = area, perimeter
    if simulation.per_finger(kit_tech):
        sides = {key: value / fingers for key, value in sides.items()}
    return sides


def device_line(kit_tech, name, kind, drain, gate, source, body, entry, shared=False):
    template = kit_tech.devices["mos_junction_parameters"]
    return (simulation.mos_line(kit_tech, name, kind, drain, gate, source, body, entry) + " "
            + template.format(**junctions(kit_tech, entry, shared)))


def cell_devices(table, topology=PLAIN):
    """pipeline.devices, with the read nmos moved into the isolated p-well where the topology asks."""
    found = pipeline.devices(table)
    if not topology.read_in_pwell:
        return found
    if not table.get("isolated_pwell", False):
        raise StudyError("the read nmos can sit in the isolated p-well only where the cell has one")
    return [(name, kind, drain, gate, source, pipeline.PWELL_PORT if name == "MRN" else body, key)
            for name, kind, drain, gate, source, body, key in found]


def cell_lines(kit_tech, table, name="pipeline_cell", topology=PLAIN, shared=False):
    """The storage cell of a sizes entry as a subcircuit, with the junctions of the drawing; with shared, the
    write devices' bus-side end columns are shared with a mirrored neighbour."""
    width, length = plate_um(kit_tech, table)
    body = [device_line(kit_tech, device, kind, drain, gate, source, well, table[key], shared and drain == "wbus")
            for device, kind, drain, gate, source, well, key in cell_devices(table, topology)]
    body.append(f"XC st vss {kit_tech.devices['mim']} "
                + kit_tech.devices["mim_parameters"].format(w=width, l=length))
    return [f".subckt {name} {' '.join(pipeline.ports(table))}", *body, f".ends {name}"]


def row_lines(kit_tech, table, columns=COLUMNS, dummies=EDGE_DUMMIES, wire_ohm=WIRE_OHM, wire_ff=WIRE_FF,
              topology=PLAIN):
    """A channel row with the ports of one cell: the cells of the other columns (enables off) and the edge
    dummies on both buses, the bus wire as a ladder, and the cell under test at the far end from the ports.
    The cell under test is written out flat, so that the benches still find its storage node as st.

    Shared drains are modelled in every cell of the row, each counting half of its shared column. A group
    switch joins each group of columns to its own short wbus, which carries its share of the wire's
    capacitance; the group of the cell under test is switched by that cell's enables, the others are held off,
    and the edge dummies stay on the channel's wbus."""
    shared = topology.shared_drain
    unit = cell_lines(kit_tech, table, "pipeline_unit", topology, shared)
    ports = pipeline.ports(table)
    under_test = unit[1:-1]
    places = ["dummy"] * (dummies // 2) + ["idle"] * (columns - 1) + ["test"] + ["dummy"] * (dummies - dummies // 2)
    segment_ohm, node_ff = wire_ohm / len(places), wire_ff / len(places)
    body = []
    for bus in ("wbus", "rbus"):
        previous = bus
        for index in range(len(places)):
            node = f"{bus}{index}"
            body += [f"R{bus}{index} {previous} {node} {segment_ohm:g}", f"C{bus}{index} {node} vss {node_ff:g}f"]
            previous = node

    # group switches
    write_bus = {index: f"wbus{index}" for index in range(len(places))}
    size = topology.group_columns
    if size:
        if columns % size:
            raise StudyError(f"a group switch per {size} columns does not divide a row of {columns}")
        cells = [index for index, place in enumerate(places) if place != "dummy"]
        well = pipeline.PWELL_PORT if table.get("isolated_pwell", False) else "vss"
        for group in range(columns // size):
            members = cells[group * size:(group + 1) * size]
            local = f"gbus{group}"
            tested = any(places[index] == "test" for index in members)
            gate_n, gate_p = ("wen", "wen_b") if tested else ("vss", "enable_off")
            tap = write_bus[members[0]]
            body += [device_line(kit_tech, f"MGN{group}", "nmos", tap, gate_n, local, well, topology.group_n),
                     device_line(kit_tech, f"MGP{group}", "pmos", tap, gate_p, local, "vdd", topology.group_p),
                     f"Cgbus{group} {local} vss {wire_ff * size / columns:g}f"]
            write_bus.update({index: local for index in members})

    for index, place in enumerate(places):
        if place == "test":
            nets = {"wbus": write_bus[index], "rbus": f"rbus{index}"}
            for line in under_test:
                words = line.split()
                words[0] = f"{words[0]}_test"
                body.append(" ".join(nets.get(word, word) for word in words))
        else:
            nets = {"wbus": write_bus[index], "rbus": f"rbus{index}", "wen": "vss", "wen_b": "enable_off",
                    "ren": "vss", "ren_b": "enable_off"}
            body.append(f"X{place}{index} {' '.join(nets.get(port, port) for port in ports)} pipeline_unit")
    # the other columns' drivers hold their enables off from the full supply, which may lie above the n-well
    # bias on the vdd port
    body.append("Venable_off enable_off 0 {vdd}")
    return unit + [f".subckt pipeline_cell {' '.join(ports)}", *body, ".ends pipeline_cell"]


# runs

def assemble(kit, corner, text, cells, temp=None):
    """A deck with the corner's models, supply and temperature and the cells after its title line, and its own
    model and include lines and its own copies of those cells dropped, as signoff assembles it."""
    title, *body = text.splitlines()
    body = [line for line in body if not re.match(r"\s*\.(lib|include|inc)\b", line, re.IGNORECASE)]
    # the deck's own copy of a cell given here (xschem writes the schematic's) gives way to it
    given = {name.lower() for entry in cells
             for name in re.findall(r"^\s*\.subckt\s+(\S+)", entry, re.IGNORECASE | re.M)}
    kept, dropping = [], False
    for line in body:
        opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening and opening.group(1).lower() in given:
            dropping = True
        if not dropping:
            kept.append(line)
        elif re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            dropping = False
    body = kept
    header = simulation.models(kit, corner) + [
        f".param vdd={corner.vdd:g}", f".temp {corner.temp if temp is None else temp:g}", *cells]
    return "\n".join([title, *header, *body]) + "\n"


def deck(kit, corner, bench, cells, temp=None, table=None):
    """The bench for the kit's storage cell of sizes entry TABLE (default: the kit's sizes table)."""
    table = tech.sizes(kit)["pipeline_cell"] if table is None else table
    return assemble(kit, corner, benches.text(kit, bench, table), cells, temp)


def ngspice(kit, text, prefix="elmpac_study"):
    return simulation.ngspice(kit, text, f"{prefix}_{kit}")


def run(kit, text):
    """The figures that one deck prints; a run that fails or prints nothing raises and keeps its folder."""
    folder, stdout, errors, code = ngspice(kit, text)
    figures = {name: float(value) for name, value in FIGURE.findall(stdout)}
    if code or errors or not figures:
        raise StudyError(f"ngspice failed (exit {code}) in {folder}: " + ("; ".join(errors[:3]) or "no figure printed"))
    shutil.rmtree(folder)
    return figures


def measure(kit, table, row=False, specs=ROWS, workers=4, topology=PLAIN, wire=None):
    """{(row name, corner, temp): figure} of a sizes entry, alone or on a channel row whose bus wire is
    (ohm, fF) (the study's reference wire by default)."""
    kit_tech = tech.load(kit)
    wire_ohm, wire_ff = wire or (WIRE_OHM, WIRE_FF)
    cells = (row_lines(kit_tech, table, wire_ohm=wire_ohm, wire_ff=wire_ff, topology=topology) if row
             else cell_lines(kit_tech, table, topology=topology))
    corners = simulation.corners(kit)
    runs = {}
    for spec in specs:
        for corner in spec.corners:
            for temp in spec.temps:
                runs.setdefault((spec.bench, corner, temp), deck(kit, corners[corner], spec.bench, cells, temp, table))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(runs, pool.map(lambda text: run(kit, text), runs.values())))
    found = {}
    for spec in specs:
        for corner in spec.corners:
            for temp in spec.temps:
                figures = results[(spec.bench, corner, temp)]
                if spec.figure not in figures:
                    raise StudyError(f"{spec.bench} at {corner} printed no {spec.figure}")
                found[(spec.name, corner, temp)] = figures[spec.figure]
    return found


def worst(found, spec):
    """(figure, corner, temp) of the worst run of a row, the largest figure, since every row is a maximum."""
    entries = [(value, corner, temp) for (name, corner, temp), value in found.items() if name == spec.name]
    if not entries:
        raise StudyError(f"no figure of row {spec.name}")
    if any(not math.isfinite(value) for value, _, _ in entries):
        raise StudyError(f"row {spec.name} has a figure that is not a number")
    return max(entries, key=lambda entry: entry[0])


def margin(found, spec):
    """The worst run's room to the limit, as a share of the limit; negative where the row is missed."""
    return 1 - worst(found, spec)[0] / spec.limit


def least(found, specs, area=None, area_limit=None):
    """The least room over the rows, and over the area row where the cell's area and its limit are given."""
    rooms = [margin(found, spec) for spec in specs]
    return min(rooms + ([1 - area / area_limit] if area is not None else []))


def pick(results, specs, areas=None, area_limit=None):
    """The candidate to keep, from {name: (lone figures, row figures)}: one that meets every row alone and on
    the channel row with the most room, else the one that meets every row alone with the most room (the
    priority of the plan's known hazards). The area, where {name: um2} is given, counts as a lone-cell row.
    None where no candidate meets every row alone."""
    def alone(name):
        return least(results[name][0], specs, (areas or {}).get(name), area_limit)

    def channel(name):
        return least(results[name][1], specs)

    both = [name for name in results if alone(name) >= 0 and channel(name) >= 0]
    if both:
        return max(both, key=lambda name: min(alone(name), channel(name)))
    lone = [name for name in results if alone(name) >= 0]
    if not lone:
        return None
    # candidates alike alone are told apart by how near they come on the channel row
    best = max(alone(name) for name in lone)
    return max((name for name in lone if alone(name) >= best - TIE), key=channel)


# candidates

# SG13G2: (write nmos fingers, write pmos fingers, finger width um), MIM values and read switches (fingers of
# 2 um per device). SKY130: the attempts of its own study (ATTEMPTS below) that the command runs, every one
# simulated, because the hand formulas know no body effect and its wells are biased; its channel bus grows
# with the cell's width.
GRID = {
    "sg13g2": {"switches": [(2, 2, 3.0), (3, 4, 3.0), (4, 4, 3.0), (4, 5, 3.0), (3, 4, 4.0), (4, 4, 4.0)],
               "mim_ff": [290.0, 305.0, 320.0], "read_fingers": [1, 2]},
    "sky130": {"attempts": ("A27", "A34", "A43", "A44"), "screen": False, "scaled_wire": True},
}
READ_FINGER_UM = 2.0
# the extracted cell's coupling of st to each bus (the larger of the two) and its wiring on st, in fF, from
# docs/kits.md (Storage line shields), which the hand formulas take as given
EXTRACTED = {"sky130": {"coupling_ff": 0.13, "st_wire_ff": 6.0}, "sg13g2": {"coupling_ff": 0.15, "st_wire_ff": 5.4}}
# The hand formulas are good to a factor of about 1.5 to 2 (docs/sizing.md), so they only turn away a candidate
# that one of them puts beyond twice its limit, or that is too large; every other one is simulated alone.
SCREEN_FACTOR = 2.0
ON_ROW = 2          # the candidates with the most room alone, simulated on the channel row
TIE = 0.01          # room alone within which two candidates count as alike
# the reference wire (WIRE_OHM, WIRE_FF) runs along 16 cells and two dummies of 15 um
WIRE_LENGTH_UM = 270.0


def entry(w, l, fingers):
    return {"w": round(w, 6), "l": l, "fingers": fingers}


def plate_width(kit_tech, table):
    """The least plate width in um at which the drawing holds the cell's switches, widened by the room of the
    dummies, and never under a square plate's side. The drawing places no dummies yet, so their room is
    counted by hand: each dummy's diffusion and one diffusion space."""
    square = side_for(kit_tech, table["mim_ff"])
    room = sum(mos.diffusion_length(kit_tech, kit_tech.snap(table[key]["l"]), int(table[key]["fingers"]))
               + kit_tech.rule("diffusion_space") for key in ("dummy_n", "dummy_p") if key in table)

    def fits(width_nm):
        try:
            pipeline.draw(kit_tech, {"pipeline_cell": {**table, "mim_width": width_nm / 1000}})
        except ValueError as error:
            return error
        return None

    low, high = square, 60000
    if fits(high):
        raise StudyError(f"no plate up to {high / 1000:g} um wide holds the cell: {fits(high)}")
    if not fits(low):
        high = low
    while high - low > kit_tech.grid:
        middle = kit_tech.snap_down((low + high) // 2)
        if middle <= low:
            break
        low, high = (middle, high) if fits(middle) else (low, middle)
    return max(square, high + room) / 1000


def cell_entry(kit, write, mim_ff, read, lengths=None, read_lengths=None, dummies=(0.0, 0.0), dummy_lengths=None,
               dummy_fingers=None, nwell_below_vdd=0.0, pwell_above_vss=None):
    """A sizes entry: write (n fingers, p fingers, finger um) and read (fingers, finger um) switches, their
    (n, p) lengths (the kit's least by default), storage-side dummies as shares of their switch device's width
    with, unless given, its fingers and length, the n-well bias below VDD and, where given, the write nmos in an
    isolated p-well at that bias above VSS. The plate is as near square as the switches allow."""
    kit_tech = tech.load(kit)
    least = kit_tech.devices["min_length"]
    n_fingers, p_fingers, finger = write
    read_fingers, read_finger = read
    n_length, p_length = lengths or (least, least)
    read_n_length, read_p_length = read_lengths or (least, least)
    table = {"mim_ff": float(mim_ff), "mim_width": 0.0,
             "write_n": entry(n_fingers * finger, n_length, n_fingers),
             "write_p": entry(p_fingers * finger, p_length, p_fingers),
             "read_n": entry(read_fingers * read_finger, read_n_length, read_fingers),
             "read_p": entry(read_fingers * read_finger, read_p_length, read_fingers)}
    for index, (key, switch) in enumerate((("dummy_n", "write_n"), ("dummy_p", "write_p"))):
        if dummies[index]:
            device = table[switch]
            length = dummy_lengths[index] if dummy_lengths else device["l"]
            fingers = dummy_fingers[index] if dummy_fingers else device["fingers"]
            width = dummies[index] * device["w"]
            table[key] = entry(kit_tech.snap(width / fingers) / 1000 * fingers, length, fingers)
    if nwell_below_vdd:
        table["nwell_below_vdd"] = float(nwell_below_vdd)
    if pwell_above_vss is not None:
        table["isolated_pwell"] = True
        table["pwell_above_vss"] = float(pwell_above_vss)
    table["mim_width"] = plate_width(kit_tech, table)
    return table


@dataclass(frozen=True)
class Attempt:
    """One recorded try of a study: what changed, the cell (keywords of cell_entry), its row topology, and why
    it was kept or left once its figures were in."""
    name: str
    change: str
    cell: dict
    topology: Topology = PLAIN
    verdict: str = ""
    extracted: dict = None      # {row: worst figure} of signoff run on the attempt's extracted cell


def attempts(kit):
    """{name: Attempt} of a kit's recorded study, in the order that they ran."""
    return {attempt.name: attempt for attempt in ATTEMPTS.get(kit, ())}


def candidates(kit):
    """Sizes entries of the kit's grid by name; SG13G2's plates as near square as the grid allows."""
    kit_tech, present = tech.load(kit), tech.sizes(kit)["pipeline_cell"]
    grid = GRID.get(kit)
    if grid is None:
        return {"present": present}
    if "attempts" in grid:
        recorded = attempts(kit)
        return {name: cell_entry(kit, **recorded[name].cell) for name in grid["attempts"]}
    length = kit_tech.devices["min_length"]
    found = {}
    for n_fingers, p_fingers, finger in grid["switches"]:
        for femtofarads in grid["mim_ff"]:
            for read in grid["read_fingers"]:
                read_um = read * READ_FINGER_UM
                name = f"{n_fingers * finger:g}/{p_fingers * finger:g} um, {femtofarads:g} fF, read {read_um:g} um"
                found[name] = {"mim_ff": femtofarads, "mim_width": side_for(kit_tech, femtofarads) / 1000,
                               "write_n": entry(n_fingers * finger, length, n_fingers),
                               "write_p": entry(p_fingers * finger, length, p_fingers),
                               "read_n": entry(read_um, length, read), "read_p": entry(read_um, length, read)}
    return found


def topology(kit, name):
    found = attempts(kit).get(name)
    return found.topology if found else PLAIN


def wire(kit, table):
    """(ohm, fF) of the channel bus: the reference wire, or on a kit whose wire grows with the cell, the
    reference wire scaled to the row of 16 cells and two dummies of the cell's width."""
    if not GRID.get(kit, {}).get("scaled_wire"):
        return WIRE_OHM, WIRE_FF
    sizes = dict(tech.sizes(kit))
    sizes["pipeline_cell"] = table
    box = pipeline.draw(tech.load(kit), sizes).box
    scale = (COLUMNS + EDGE_DUMMIES) * box.width / 1000 / WIRE_LENGTH_UM
    return WIRE_OHM * scale, WIRE_FF * scale


def as_candidate(kit, table):
    def device(key):
        return sizing.Device(float(table[key]["w"]), float(table[key]["l"]), int(table[key]["fingers"]))
    return sizing.Candidate(device("write_n"), device("write_p"), device("read_n"), device("read_p"),
                            float(table["mim_ff"]), **EXTRACTED[kit])


def area_um2(kit, table):
    kit_tech = tech.load(kit)
    sizes = dict(tech.sizes(kit))
    sizes["pipeline_cell"] = table
    tech.check_sizes(kit_tech, sizes, f"candidate of {kit}")
    box = pipeline.draw(kit_tech, sizes).box
    return box.width * box.height / 1e6


def screen(kit, table, devices, found):
    """The hand estimates of the rows that the formulas can judge: {row: (worst figure, limit)}, with the
    limits found in the specification."""
    candidate = as_candidate(kit, table)
    corners = [name for name in CORNERS]
    settling = max(sizing.worst_settling(devices, candidate, corner)[0] for corner in corners) * 1e3
    cold = sizing.worst_settling(devices, candidate, "ss_cold")[0] * 1e3
    droop = max(sum(sizing.droop(devices, candidate, corner)) for corner in corners) * 1e3
    noise = max(sizing.noise(devices, candidate, corner)[0] for corner in corners) * 1e6
    ktc = max(sizing.noise(devices, candidate, corner)[1] for corner in corners) * 1e6
    spread = max(sizing.pedestal_spread(devices, candidate, corner) for corner in corners) * 1e3
    figures = {"settling": settling, "settling_cold": cold, "droop": droop, "noise": noise, "noise_ktc": ktc,
               "transfer": spread, "area": area_um2(kit, table)}
    return {row: (value, found[row]) for row, value in figures.items()}


def least_room(estimates):
    return min(1 - value / limit for value, limit in estimates.values())


def passes_screen(estimates):
    """Whether no hand estimate is beyond SCREEN_FACTOR times its limit, and the cell is within its area."""
    value, limit = estimates["area"]
    return value <= limit and all(value <= SCREEN_FACTOR * limit for row, (value, limit) in estimates.items()
                                  if row != "area")


def study(kit, workers=4, log=print):
    """(chosen name, {name: table}, {name: estimates}, {name: (lone, row)}, {name: lone}, rows). The chosen
    name is None where no candidate meets every row alone. A kit that is not screened has only the area as an
    estimate, and every candidate is simulated."""
    found, specs = limits(kit), rows(kit)
    tables = candidates(kit)
    screened = GRID.get(kit, {}).get("screen", True)
    if screened:
        devices = sizing.Devices.load(kit)
        estimates = {name: screen(kit, table, devices, found) for name, table in tables.items()}
    else:
        estimates = {name: {"area": (area_um2(kit, table), found["area"])} for name, table in tables.items()}
    for name, figures in estimates.items():
        log(f"screened {name}: " + ", ".join(f"{row} {value:.3g}" for row, (value, _) in figures.items()))
    lone = {}
    # a kit without a grid keeps its present sizes, which are simulated whatever the formulas say
    for name in [name for name in tables if kit not in GRID or not screened or passes_screen(estimates[name])]:
        lone[name] = measure(kit, tables[name], specs=specs, workers=workers, topology=topology(kit, name))
        log(f"alone {name}: " + ", ".join(f"{spec.name} {worst(lone[name], spec)[0]:.3g}" for spec in specs))
    for name in lone:
        recorded = attempts(kit).get(name)
        if recorded and recorded.extracted:
            lone[name] = with_extracted(lone[name], recorded.extracted, specs)
            log(f"after extraction {name}: " + ", ".join(f"{spec.name} {worst(lone[name], spec)[0]:.3g}"
                                                         for spec in specs))
    areas = {name: estimates[name]["area"][0] for name in lone}
    chosen_alone = sorted(lone, key=lambda name: least(lone[name], specs, areas[name], found["area"]), reverse=True)
    results = {}
    for name in chosen_alone[:ON_ROW]:
        channel = measure(kit, tables[name], row=True, specs=specs, workers=workers, topology=topology(kit, name),
                          wire=wire(kit, tables[name]))
        results[name] = (lone[name], channel)
        log(f"on the row {name}: " + ", ".join(f"{spec.name} {worst(channel, spec)[0]:.3g}" for spec in specs))
    if name_recorded(kit):
        for name in lone:
            save(kit, name, lone[name], results.get(name, (None, None))[1])
    return pick(results, specs, areas, found["area"]), tables, estimates, results, lone, specs


def with_extracted(found, extracted, specs):
    """A lone cell's figures with each row that its extracted cell was measured on replaced by that worst figure
    (at the corner "extracted"), because extraction only adds to what the schematic shows."""
    known = {spec.name for spec in specs}
    for row, value in extracted.items():
        if row not in known:
            raise StudyError(f"an extracted figure of {row}, which is no row of the study")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise StudyError(f"the extracted figure of {row} is not a figure: {value!r}")
    kept = {key: value for key, value in found.items() if key[0] not in extracted}
    return {**kept, **{(row, "extracted", None): float(value) for row, value in extracted.items()}}


def name_recorded(kit):
    return bool(ATTEMPTS.get(kit))


# recorded figures, kept under build/ between runs

RESULTS = PROJECT / "build" / "study"


def save(kit, name, alone=None, channel=None):
    """Keeps an attempt's figures alone and on the row; a part not given keeps what was saved before."""
    path = RESULTS / kit / f"{name}.json"
    kept = json.loads(path.read_text()) if path.is_file() else {}
    for part, found in (("alone", alone), ("row", channel)):
        if found is not None:
            kept[part] = [[row, corner, temp, value] for (row, corner, temp), value in found.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(kept, indent=1) + "\n")


def load(kit, name):
    """(alone, row) figures of a recorded attempt, each None where it has not run."""
    path = RESULTS / kit / f"{name}.json"
    if not path.is_file():
        return None, None
    try:
        kept = json.loads(path.read_text())
        parts = [{(row, corner, temp): float(value) for row, corner, temp, value in kept[part]} if part in kept
                 else None for part in ("alone", "row")]
    except (ValueError, TypeError, KeyError) as error:
        raise StudyError(f"the record {kit}/{name}.json is garbled: {error}") from None
    return tuple(parts)


def run_attempts(kit, names, workers=4, alone_only=False, log=print, row_only=False):
    """Simulates recorded attempts alone and, unless alone_only, on the channel row, and keeps their figures;
    row_only runs the channel row of attempts that have run alone."""
    recorded, specs, found = attempts(kit), rows(kit), limits(kit)
    unknown = [name for name in names if name not in recorded]
    if unknown:
        raise StudyError(f"no attempt {', '.join(unknown)} of kit {kit}")
    for name in names:
        attempt = recorded[name]
        table = cell_entry(kit, **attempt.cell)
        area = area_um2(kit, table)
        lone = load(kit, name)[0] if row_only else None
        if lone is None:
            lone = measure(kit, table, specs=specs, workers=workers, topology=attempt.topology)
            save(kit, name, lone)
        log(f"{name} alone (area {area:.0f} um2, room {least(lone, specs, area, found['area']):.0%}): "
            + ", ".join(f"{spec.name} {worst(lone, spec)[0]:.3g}" for spec in specs))
        if not alone_only:
            channel = measure(kit, table, row=True, specs=specs, workers=workers, topology=attempt.topology,
                              wire=wire(kit, table))
            save(kit, name, channel=channel)
            log(f"{name} on the row (room {least(channel, specs):.0%}): "
                + ", ".join(f"{spec.name} {worst(channel, spec)[0]:.3g}" for spec in specs))


def describe(kit, table, topology=PLAIN):
    """A short line of a sizes entry: switches, dummies, read switch, MIM, wells and topology."""
    def device(key):
        found = table[key]
        return f"{found['w']:g}/{found['l']:g}"
    parts = [f"write n {device('write_n')} p {device('write_p')} um in {table['write_n']['fingers']} and "
             f"{table['write_p']['fingers']} fingers"]
    if "dummy_n" in table or "dummy_p" in table:
        parts.append("dummies " + ", ".join(f"{kind} {device(key)}" for kind, key in
                                            (("n", "dummy_n"), ("p", "dummy_p")) if key in table) + " um")
    parts.append(f"read n {device('read_n')} p {device('read_p')} um")
    parts.append(f"{table['mim_ff']:g} fF")
    wells = []
    if table.get("nwell_below_vdd"):
        wells.append(f"n-well at VDD - {table['nwell_below_vdd']:g} V")
    if table.get("isolated_pwell"):
        wells.append(f"p-well at {table['pwell_above_vss']:g} V")
    parts.append(", ".join(wells) or "wells on the rails")
    if topology.describe():
        parts.append(topology.describe())
    return ", ".join(parts)


def sizes_text(kit, table, command):
    """The sizes table with the chosen storage cell, its dummies and well biases, and the primitives' devices
    as they are."""
    present = tech.sizes(kit)

    def device(found):
        return f"{{w = {found['w']:g}, l = {found['l']:g}, fingers = {found['fingers']}}}"

    lines = [f"# Generated by `{command}` from elmpac/kits/devices_{kit}.toml and the benches; rerun it rather",
             "# than editing. Sizes in um and fF, biases in V; the study and its figures are in docs/sizing.md.", "",
             "[pipeline_cell]", f"mim_ff = {table['mim_ff']:g}", f"mim_width = {table['mim_width']:g}"]
    for key in ("write_n", "write_p", "read_n", "read_p", "dummy_n", "dummy_p"):
        if key in table:
            lines.append(f"{key} = {device(table[key])}")
    if table.get("isolated_pwell", False):
        lines.append("isolated_pwell = true")
    for key in ("nwell_below_vdd", "pwell_above_vss"):
        if key in table:
            lines.append(f"{key} = {table[key]:g}")
    lines += ["", "# Devices of the primitive test cells: ring contents, and the row that the dummies close",
              "[primitives]"]
    for key, found in present["primitives"].items():
        lines.append(f"{key} = {device(found)}")
    return "\n".join(lines) + "\n"


def where(corner, temp):
    return corner + ("" if temp is None else f" {temp:g} C")


def columns_of(specs):
    found = []
    for spec in specs:
        for corner in spec.corners:
            for temp in spec.temps:
                found.append((corner, temp))
    return sorted(set(found), key=found.index)


def table_lines(found, specs):
    """A markdown table of every row's figure per corner and temperature, and its worst and room."""
    header = columns_of(specs)
    lines = ["| row | " + " | ".join(where(corner, temp) for corner, temp in header) + " | worst | room |",
             "| --- |" + " --- |" * (len(header) + 2)]
    for spec in specs:
        cells = [f"{found[(spec.name, corner, temp)]:.3g}" if (spec.name, corner, temp) in found else ""
                 for corner, temp in header]
        value, corner, temp = worst(found, spec)
        lines.append(f"| {spec.name} | " + " | ".join(cells) + f" | {value:.3g} at {where(corner, temp)} | "
                     f"{margin(found, spec):.0%} |")
    return lines


def attempt_lines(kit, specs=None):
    """The recorded attempts as markdown: a list of what changed and why each was kept or left, then one table
    per row of the specification with every attempt's figure at every corner, alone / on the channel row."""
    specs = specs or rows(kit)
    found = limits(kit)
    recorded = attempts(kit)
    figures = {name: load(kit, name) for name in recorded}
    lines = ["| attempt | what changed | cell | area (um2) | least room alone | on the row | kept or left |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for name, attempt in recorded.items():
        table = cell_entry(kit, **attempt.cell)
        area = area_um2(kit, table)
        alone, channel = figures[name]
        lone_room = "not run" if alone is None else f"{least(alone, specs, area, found['area']):.0%}"
        row_room = "not run" if channel is None else f"{least(channel, specs):.0%}"
        lines.append(f"| {name} | {attempt.change} | {describe(kit, table, attempt.topology)} | {area:.0f} | "
                     f"{lone_room} | {row_room} | {attempt.verdict} |")
    for spec in specs:
        header = [(corner, temp) for corner in spec.corners for temp in spec.temps]
        lines += ["", f"{spec.name} (limit {spec.limit:g}), alone / on the channel row:", "",
                  "| attempt | " + " | ".join(where(corner, temp) for corner, temp in header) + " |",
                  "| --- |" + " --- |" * len(header)]
        for name in recorded:
            alone, channel = figures[name]
            cells = []
            for corner, temp in header:
                parts = [f"{part[(spec.name, corner, temp)]:.3g}" if part and (spec.name, corner, temp) in part
                         else "-" for part in (alone, channel)]
                cells.append(" / ".join(parts))
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def main(kit, workers=4, write=True):
    """Runs the study, prints it as markdown for docs/sizing.md, and writes the sizes table where the kit has a
    grid and a candidate met every row alone. Returns the exit code."""
    command = f"python -m elmpac.sizing study {kit}"
    chosen, tables, estimates, results, lone, specs = study(kit, workers, log=lambda line: print(f"<!-- {line} -->"))
    rows = list(next(iter(estimates.values())))
    rows += [spec.name for spec in specs if spec.name not in rows]
    print(f"## {kit}: candidates, by hand and simulated alone\n")
    print("Each cell gives the hand estimate where there is one and, after the slash, the worst simulated figure "
          "of the lone cell.\n")
    print("| candidate | " + " | ".join(rows) + " | least room alone |")
    print("| --- |" + " --- |" * (len(rows) + 1))
    by_name = {spec.name: spec for spec in specs}
    for name, found in estimates.items():
        cells = []
        for row in rows:
            parts = [f"{found[row][0]:.3g}"] if row in found else []
            if name in lone and row in by_name:
                parts.append(f"{worst(lone[name], by_name[row])[0]:.3g}")
            cells.append(" / ".join(parts))
        room = f"{least(lone[name], specs, *found['area']):.0%}" if name in lone else "not simulated"
        print(f"| {name} | " + " | ".join(cells) + f" | {room} |")
    for name, (alone, channel) in results.items():
        print(f"\n### {name}, alone\n")
        print("\n".join(table_lines(alone, specs)))
        print(f"\n### {name}, on the channel row\n")
        print("\n".join(table_lines(channel, specs)))
    if chosen is None:
        print("\nNo candidate meets every row alone.")
        return 1
    print(f"\nChosen: {chosen} (area {area_um2(kit, tables[chosen]):.1f} um2)")
    if write and kit in GRID:
        path = tech.KITS / f"sizes_{kit}.toml"
        path.write_text(sizes_text(kit, tables[chosen], command))
        print(f"wrote {path.relative_to(PROJECT)}")
    return 0


# the largest source resistance at which the channel row settles

SOURCE = re.compile(r"^(r(ups|upl|dns|dnl) (up|dn) w\2) 2k$", re.M)
SETTLING_ROWS = ("settling", "settling_cold")


def with_source(text, ohm):
    """The settling deck with its four 2 kOhm source resistors set to OHM."""
    if len(SOURCE.findall(text)) != 4:
        raise StudyError("the settling bench must have four source resistors 'rups up wups 2k' (ups, upl, dns, dnl)")
    return SOURCE.sub(lambda match: f"{match.group(1)} {ohm:g}", text)


def settling_at(kit, table, ohms, topology=PLAIN, workers=4, specs=None):
    """{(row, corner, temp, ohm): error mV} of the settling rows on the channel row with the source at each
    resistance in ohms."""
    specs = [spec for spec in (specs or rows(kit)) if spec.name in SETTLING_ROWS]
    kit_tech, corners = tech.load(kit), simulation.corners(kit)
    wire_ohm, wire_ff = wire(kit, table)
    cells = row_lines(kit_tech, table, wire_ohm=wire_ohm, wire_ff=wire_ff, topology=topology)
    runs = {(spec.name, corner, temp, ohm): with_source(deck(kit, corners[corner], "settling", cells, temp, table), ohm)
            for ohm in ohms for spec in specs for corner in spec.corners for temp in spec.temps}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(runs, pool.map(lambda text: run(kit, text), runs.values())))
    found = {}
    for key, figures in results.items():
        if "error_mv" not in figures:
            raise StudyError(f"settling at {key[1]} with {key[3]:g} ohm printed no error_mv")
        found[key] = figures["error_mv"]
    return found


def source_for(points, limit_mv, step_v=sizing.STEP_V):
    """(ohms, slope) of the line through [(ohm, error mV)] on which the error reaches the limit. A step that
    settles with one time constant growing with the source leaves step exp(-t / tau), so 1 / ln(step / error)
    grows on a straight line in the source resistance; the slope is in 1/ohm."""
    if len(points) < 2 or len({ohm for ohm, _ in points}) < 2:
        raise StudyError("the source line needs errors at two source resistances at least")
    for ohm, error in points:
        if not (math.isfinite(error) and 0 < error < step_v * 1e3):
            raise StudyError(f"a settling error of {error!r} mV at {ohm:g} ohm is no point of the line")
    xs = [ohm for ohm, _ in points]
    ys = [1 / math.log(step_v * 1e3 / error) for _, error in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    if slope <= 0:
        raise StudyError("the settling error does not grow with the source resistance")
    target = 1 / math.log(step_v * 1e3 / limit_mv)
    return mean_x + (target - mean_y) / slope, slope


def largest_source(found, limit_mv):
    """{(row, corner, temp): (largest ohms that met the limit or None, least ohms that missed it or None)}
    from the errors of settling_at."""
    bounds = {}
    for (name, corner, temp, ohm), error in found.items():
        met, missed = bounds.get((name, corner, temp), (None, None))
        if error <= limit_mv:
            met = ohm if met is None else max(met, ohm)
        else:
            missed = ohm if missed is None else min(missed, ohm)
        bounds[(name, corner, temp)] = (met, missed)
    return bounds


def source_record(kit, name, ohms, workers=4):
    """Runs the settling rows of an attempt on the channel row at further source resistances, keeps them with
    the 2 kOhm figures of its record, and returns the lines of a markdown table: the errors, the line's
    resistance at the limit, and the largest resistance that met it."""
    attempt = attempts(kit)[name]
    table = cell_entry(kit, **attempt.cell)
    specs = [spec for spec in rows(kit) if spec.name in SETTLING_ROWS]
    path = RESULTS / kit / f"{name}.source.json"
    found = {}
    if path.is_file():
        found = {(row, corner, temp, ohm): value for row, corner, temp, ohm, value in json.loads(path.read_text())}
    _, channel = load(kit, name)
    if channel is None:
        raise StudyError(f"attempt {name} has not run on the channel row")
    for spec in specs:
        for corner in spec.corners:
            for temp in spec.temps:
                found[(spec.name, corner, temp, sizing.SOURCE_OHM)] = channel[(spec.name, corner, temp)]
    found.update(settling_at(kit, table, [ohm for ohm in ohms], attempt.topology, workers, specs))
    path.write_text(json.dumps([[*key, value] for key, value in found.items()], indent=1) + "\n")
    tried = sorted({key[3] for key in found})
    lines = ["| row | corner | " + " | ".join(f"{ohm:g} ohm" for ohm in tried)
             + " | line at the limit (ohm) | largest met (ohm) | least missed (ohm) |",
             "| --- | --- |" + " --- |" * (len(tried) + 3)]
    bounds = largest_source(found, specs[0].limit)
    for spec in specs:
        for corner in spec.corners:
            for temp in spec.temps:
                points = [(ohm, found[(spec.name, corner, temp, ohm)]) for ohm in tried
                          if (spec.name, corner, temp, ohm) in found]
                fitted, _ = source_for(points, spec.limit)
                met, missed = bounds[(spec.name, corner, temp)]
                lines.append(f"| {spec.name} | {where(corner, temp)} | "
                             + " | ".join(f"{error:.3g}" for _, error in points)
                             + f" | {fitted:.0f} | {'none' if met is None else f'{met:g}'} | "
                             f"{'none' if missed is None else f'{missed:g}'} |")
    # the line's slope against the hand formulas, at tt
    points = [(ohm, found[("settling", "tt", None, ohm)]) for ohm in tried if ("settling", "tt", None, ohm) in found]
    _, slope = source_for(points, specs[0].limit)
    lines += ["", f"At tt the line's slope times the 12.5 ns write gives {slope * sizing.WRITE_NS * 1e6:.0f} fF that "
              f"the source charges; the hand formulas give {hand_capacitance(kit, table, attempt.topology):.0f} fF "
              "(wbus with the row and the written node, at VDD/2)."]
    return lines


def hand_capacitance(kit, table, topology=PLAIN, corner="tt"):
    """fF that the source charges on the channel row by the hand formulas: wbus with its idle cells and wire,
    and the written node, at VDD/2."""
    devices = sizing.Devices.load(kit)

    def device(key):
        return sizing.Device(float(table[key]["w"]), float(table[key]["l"]), int(table[key]["fingers"]))

    shares = [float(table[key]["w"]) / float(table[switch]["w"]) if key in table else 0.0
              for key, switch in (("dummy_n", "write_n"), ("dummy_p", "write_p"))]
    candidate = sizing.Candidate(device("write_n"), device("write_p"), device("read_n"), device("read_p"),
                                 float(table["mim_ff"]), dummy_n=shares[0], dummy_p=shares[1],
                                 shared_drain=topology.shared_drain)
    level = devices.corner(corner)["vdd"] / 2
    return (sizing.bus_ff(devices, candidate, corner, level, row=True, wire_ff=wire(kit, table)[1])
            + sizing.node_ff(devices, candidate, corner, level, writing=True))


# SKY130 attempts

GUIDE = {"write": (6, 14, 3.0), "lengths": (0.15, 0.16), "dummies": (0.7, 0.55), "mim_ff": 245.0,
         "read": (2, 3.0), "read_lengths": (0.15, 0.16), "nwell_below_vdd": 0.25, "pwell_above_vss": 0.3}


def changed(base, **changes):
    return {**base, **changes}


A16 = changed(GUIDE, dummies=(0.8, 0.55), nwell_below_vdd=0.2)
A19 = changed(A16, mim_ff=255.0)
A21 = changed(A19, write=(3, 7, 6.0))
A27 = changed(A21, dummies=(0.9, 0.5625))
A34 = changed(A27, write=(3, 6, 7.0))


ATTEMPTS = {"sky130": (
    Attempt("A1", "the planning run's cell, with a 6/6 um read switch", GUIDE,
            verdict="left: droop 2.18 and transfer 2.21 mV at ff_hot"),
    Attempt("A2", "A1 with both wells on the rails", changed(GUIDE, nwell_below_vdd=0.0, pwell_above_vss=None),
            verdict="left: settling_cold 1.90 mV, so the wells must be biased"),
    Attempt("A3", "A1 with the nmos on the substrate", changed(GUIDE, pwell_above_vss=None),
            verdict="left: settling_cold 0.668 mV, so the p-well bias is needed too"),
    Attempt("A4", "A1 with the n-well at VDD - 0.15 V", changed(GUIDE, nwell_below_vdd=0.15),
            verdict="left: settling_cold 0.428 mV for droop 1.44 mV"),
    Attempt("A5", "A1 with the write pfet and its dummy at L = 0.15 um", changed(GUIDE, lengths=(0.15, 0.15)),
            verdict="left: droop 20.7 mV at ff_hot, 70 C from the pfet's leakage"),
    Attempt("A6", "A1 without dummies", changed(GUIDE, dummies=(0.0, 0.0)),
            verdict="left: transfer 17.8 mV, and the pedestal takes st past the wells (droop 30.7 mV)"),
    Attempt("A7", "A1 with half-size dummies", changed(GUIDE, dummies=(0.5, 0.5)),
            verdict="left: transfer 2.87 mV"),
    Attempt("A8", "A1 with a 4/4 um read switch", changed(GUIDE, read=(2, 2.0)),
            verdict="left: read 0.263 mV at ss_hot, 27 C buys 0.04 mV of droop"),
    Attempt("A9", "A1 with the pfet dummy at 0.7", changed(GUIDE, dummies=(0.7, 0.7)),
            verdict="left: transfer 3.48 mV"),
    Attempt("A10", "A1 with the nfet dummy at 0.6", changed(GUIDE, dummies=(0.6, 0.55)),
            verdict="left: transfer 2.55 mV"),
    Attempt("A11", "A1 with the nfet dummy at 0.8", changed(GUIDE, dummies=(0.8, 0.55)),
            verdict="left: transfer 2.01 mV, droop 2.45 mV"),
    Attempt("A12", "A1 with the pfet dummy at 0.45", changed(GUIDE, dummies=(0.7, 0.45)),
            verdict="left: transfer 3.44 mV, droop 3.88 mV (st held 29 mV above VDD - 0.3 V)"),
    Attempt("A13", "width moved from the pfet to the nfet: 24/36 um, dummies 0.8 and 0.55",
            changed(GUIDE, write=(8, 12, 3.0), dummies=(0.8, 0.55)),
            verdict="left: transfer 2.79 mV"),
    Attempt("A14", "A13 with the n-well at VDD - 0.2 V", changed(GUIDE, write=(8, 12, 3.0), dummies=(0.8, 0.55),
                                                              nwell_below_vdd=0.2),
            verdict="left: transfer 2.76 mV"),
    Attempt("A15", "A14 with a 27 um nfet", changed(GUIDE, write=(9, 12, 3.0), dummies=(0.8, 0.55),
                                                   nwell_below_vdd=0.2),
            verdict="left: transfer 3.15 mV"),
    Attempt("A16", "A1 with dummies 0.8 and 0.55 and the n-well at VDD - 0.2 V", A16,
            verdict="kept as a base: transfer 2.00 mV, at the limit"),
    Attempt("A17", "A16 with a 15/45 um switch", changed(A16, write=(5, 15, 3.0)),
            verdict="left: transfer 2.38 mV"),
    Attempt("A18", "A16 with a 15/42 um switch", changed(A16, write=(5, 14, 3.0)),
            verdict="left: transfer 2.17 mV"),
    Attempt("A19", "A16 with a 255 fF MIM", A19,
            verdict="kept as a base: every row met, 6 % (transfer 1.88 mV at ss_hot)"),
    Attempt("A20", "A16 with a 18/45 um switch", changed(A16, write=(6, 15, 3.0)),
            verdict="left: transfer 2.07 mV"),
    Attempt("A21", "A19 in 6 um fingers", A21,
            verdict="kept as a base: droop 1.07 mV, transfer 2.19 mV to tune"),
    Attempt("A22", "A19 with the write pfet and its dummy at L = 0.17 um and the n-well at VDD - 0.25 V",
            changed(A19, lengths=(0.15, 0.17), nwell_below_vdd=0.25),
            verdict="left: settling_cold 0.598 mV"),
    Attempt("A23", "A19 with a 4/4 um read switch", changed(A19, read=(2, 2.0)),
            verdict="left: read 0.411 mV at ss_hot, 27 C"),
    Attempt("A24", "A19 with the n-well at VDD - 0.175 V", changed(A19, nwell_below_vdd=0.175),
            verdict="left: settling_cold 0.481 mV"),
    Attempt("A25", "A21 with dummies at L = 0.25 um of the same gate area",
            changed(A21, dummies=(0.48, 0.352), dummy_lengths=(0.25, 0.25)),
            verdict="left: transfer 4.02 mV"),
    Attempt("A26", "A21 with the n-well at VDD - 0.25 V", changed(A21, nwell_below_vdd=0.25),
            verdict="left: transfer 2.15 mV"),
    Attempt("A27", "A21 with dummies 0.9 and 0.5625", A27,
            verdict="kept: 8 % (transfer 1.85 mV at ss_hot); base of the channel-row attempts"),
    Attempt("A28", "A27 with the n-well at VDD - 0.25 V and a 265 fF MIM",
            changed(A27, nwell_below_vdd=0.25, mim_ff=265.0),
            verdict="left: 7 %, the larger MIM does not lower transfer"),
    Attempt("A29", "A27 with the n-well at VDD - 0.25 V and a 275 fF MIM",
            changed(A27, nwell_below_vdd=0.25, mim_ff=275.0),
            verdict="left: settling_cold 0.482 mV"),
    Attempt("A30", "A27 with the n-well at VDD - 0.25 V and a 235 fF MIM",
            changed(A27, nwell_below_vdd=0.25, mim_ff=235.0),
            verdict="left: transfer 2.17 mV"),
    Attempt("A31", "A30 with a 15/35 um switch in 5 um fingers", changed(A27, write=(3, 7, 5.0), nwell_below_vdd=0.25,
                                                                         mim_ff=235.0),
            verdict="left: transfer 1.97 mV"),
    Attempt("A32", "A30 with a 12/36 um switch", changed(A27, write=(2, 6, 6.0), nwell_below_vdd=0.25, mim_ff=235.0),
            verdict="left: transfer 2.01 mV"),
    Attempt("A33", "A27 with the pfet dummy in four fingers, as wide as the switch's", changed(A27, dummy_fingers=(3, 4)),
            verdict="left: transfer 1.95 mV"),
    Attempt("A34", "A27 with a 21/42 um switch in 7 um fingers", A34,
            verdict="left after extraction: settling_cold 0.530 mV (9 % on the schematic, transfer 1.82 mV at "
                    "ff_hot)",
            extracted={"settling": 0.08208, "settling_cold": 0.52961, "droop": 1.3965, "noise": 115.56,
                       "noise_ktc": 116.78, "transfer": 1.5587, "read": 0.070778}),
    Attempt("A35", "A27 with the bus-side drains shared on the row", A27, Topology(shared_drain=True),
            verdict="channel row: settling_cold 4.63 mV against 5.38 mV, no row closed"),
    Attempt("A36", "A27 with a group switch of 18/42 um on wbus per four columns", A27,
            Topology(group_columns=4, group_n=entry(18.0, 0.15, 3), group_p=entry(42.0, 0.16, 7)),
            verdict="channel row: settling_cold 12.5 mV, worse"),
    Attempt("A37", "A27 narrowed to 12/30 um", changed(A27, write=(2, 5, 6.0)),
            verdict="channel row: settling_cold 3.76 mV, the best there, but 0.84 mV alone"),
    Attempt("A38", "A27 with the read nmos in the isolated p-well", A27, Topology(read_in_pwell=True),
            verdict="channel row: read 0.234 mV, met; needs the read nmos moved in the cell's device list"),
    Attempt("A39", "A27 with a 9/9 um read switch", changed(A27, read=(3, 3.0)),
            verdict="channel row: read 0.567 mV; alone droop 1.24 mV"),
    Attempt("A40", "A34 with a 14/42 um switch", changed(A34, write=(2, 6, 7.0)),
            verdict="left: transfer 2.37 mV"),
    Attempt("A41", "A34 with a 21/35 um switch", changed(A34, write=(3, 5, 7.0)),
            verdict="left: transfer 2.05 mV"),
    Attempt("A42", "A34 with dummies 0.8 and 0.55", changed(A34, dummies=(0.8, 0.55)),
            verdict="left: transfer 2.34 mV"),
    Attempt("A43", "A34 with dummies 1.0 and 0.575", changed(A34, dummies=(1.0, 0.575)),
            verdict="kept: 8 % (transfer 1.83 mV at tt)"),
    Attempt("A44", "A34 with a 240 fF MIM, after A34's extracted cell missed settling_cold",
            changed(A34, mim_ff=240.0),
            verdict="chosen: 17 % after extraction (settling_cold 0.417 mV)",
            extracted={"settling": 0.0596, "settling_cold": 0.41722, "droop": 1.4315, "noise": 117.82,
                       "noise_ktc": 119.08, "transfer": 1.5829, "read": 0.066942}),
)}


def command_line(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elmpac.study",
                                     description="Recorded attempts of a sizing study, run and printed.")
    commands = parser.add_subparsers(dest="command", required=True)
    run_command = commands.add_parser("run", help="simulate attempts alone and on the channel row")
    run_command.add_argument("kit")
    run_command.add_argument("names", nargs="+")
    run_command.add_argument("--alone", action="store_true", help="the lone cell only")
    run_command.add_argument("--row", action="store_true", help="the channel row only, where the cell has run alone")
    run_command.add_argument("--workers", type=int, default=4, help="ngspice runs at a time, one thread each")
    show = commands.add_parser("attempts", help="print the recorded attempts as markdown")
    show.add_argument("kit")
    source = commands.add_parser("source", help="settle an attempt's channel row from further source resistances")
    source.add_argument("kit")
    source.add_argument("name")
    source.add_argument("ohms", nargs="+", type=float)
    source.add_argument("--workers", type=int, default=4, help="ngspice runs at a time, one thread each")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            start = time.monotonic()
            run_attempts(args.kit, args.names, args.workers, args.alone, row_only=args.row)
            print(f"{time.monotonic() - start:.0f} s")
        elif args.command == "source":
            start = time.monotonic()
            print("\n".join(source_record(args.kit, args.name, args.ohms, args.workers)))
            print(f"{time.monotonic() - start:.0f} s")
        else:
            print("\n".join(attempt_lines(args.kit)))
    except (tech.KitError, simulation.SimulationError) as error:
        print(f"elmpac.study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(command_line())
