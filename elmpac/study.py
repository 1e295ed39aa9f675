"""The sizing study: candidates screened by the hand formulas, simulated alone with the sign-off benches at
schematic level, the best two again on a channel row, and the chosen size written to the kit's sizes table."""

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import devices as simulation
from . import benches, sizing, tech
from .blocks import pipeline
from .primitives.mim import length_for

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

def cell_lines(kit_tech, table, name="pipeline_cell"):
    """The storage cell of a sizes entry as a subcircuit, with the junctions of the drawing."""
    width_nm = kit_tech.snap(table["mim_width"])
    length_nm = length_for(kit_tech, table["mim_ff"], width_nm)
    body = [simulation.drawn(kit_tech, device, kind, drain, gate, source, body, table[key])
            for device, kind, drain, gate, source, body, key in pipeline.devices(table)]
    body.append(f"XC st vss {kit_tech.devices['mim']} "
                + kit_tech.devices["mim_parameters"].format(w=width_nm / 1000, l=length_nm / 1000))
    return [f".subckt {name} {' '.join(pipeline.ports(table))}", *body, f".ends {name}"]


def row_lines(kit_tech, table, columns=COLUMNS, dummies=EDGE_DUMMIES, wire_ohm=WIRE_OHM, wire_ff=WIRE_FF):
    """A channel row with the ports of one cell: the cells of the other columns (enables off) and the edge
    dummies on both buses, the bus wire as a ladder, and the cell under test at the far end from the ports.
    The cell under test is written out flat, so that the benches still find its storage node as st."""
    unit = cell_lines(kit_tech, table, "pipeline_unit")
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
    for index, place in enumerate(places):
        if place == "test":
            for line in under_test:
                words = line.split()
                words[0] = f"{words[0]}_test"
                words = [f"{word}{index}" if word in ("wbus", "rbus") else word for word in words]
                body.append(" ".join(words))
        else:
            nets = {"wbus": f"wbus{index}", "rbus": f"rbus{index}", "wen": "vss", "wen_b": "enable_off",
                    "ren": "vss", "ren_b": "enable_off"}
            body.append(f"X{place}{index} {' '.join(nets.get(port, port) for port in ports)} pipeline_unit")
    # the other columns' drivers hold their enables off from the full supply, which may lie above the n-well
    # bias on the vdd port
    body.append("Venable_off enable_off 0 {vdd}")
    return unit + [f".subckt pipeline_cell {' '.join(ports)}", *body, ".ends pipeline_cell"]


# runs

def assemble(kit, corner, text, cells, temp=None):
    """A deck with the corner's models, supply and temperature and the cells after its title line, and its own
    model and include lines dropped, as signoff assembles it."""
    title, *body = text.splitlines()
    body = [line for line in body if not re.match(r"\s*\.(lib|include|inc)\b", line, re.IGNORECASE)]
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


def measure(kit, table, row=False, specs=ROWS, workers=4):
    """{(row name, corner, temp): figure} of a sizes entry, alone or on a channel row."""
    kit_tech = tech.load(kit)
    cells = row_lines(kit_tech, table) if row else cell_lines(kit_tech, table)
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

# (write nmos fingers, write pmos fingers, finger width um), MIM values and read switches (fingers of 2 um per
# device) tried on each kit. The SKY130 write switch has a study of its own, so that kit keeps its present
# sizes here.
GRID = {
    "sg13g2": {"switches": [(2, 2, 3.0), (3, 4, 3.0), (4, 4, 3.0), (4, 5, 3.0), (3, 4, 4.0), (4, 4, 4.0)],
               "mim_ff": [290.0, 305.0, 320.0], "read_fingers": [1, 2]},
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


def entry(w, l, fingers):
    return {"w": round(w, 6), "l": l, "fingers": fingers}


def candidates(kit):
    """Sizes entries of the kit's grid, each with a plate as near square as the grid allows."""
    kit_tech, present = tech.load(kit), tech.sizes(kit)["pipeline_cell"]
    grid = GRID.get(kit)
    if grid is None:
        return {"present": present}
    length = kit_tech.devices["min_length"]
    from .primitives.mim import side_for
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
    name is None where no candidate meets every row alone."""
    devices, found, specs = sizing.Devices.load(kit), limits(kit), rows(kit)
    tables = candidates(kit)
    estimates = {name: screen(kit, table, devices, found) for name, table in tables.items()}
    for name, figures in estimates.items():
        log(f"screened {name}: " + ", ".join(f"{row} {value:.3g}" for row, (value, _) in figures.items()))
    lone = {}
    # a kit without a grid keeps its present sizes, which are simulated whatever the formulas say
    for name in [name for name in tables if kit not in GRID or passes_screen(estimates[name])]:
        lone[name] = measure(kit, tables[name], specs=specs, workers=workers)
        log(f"alone {name}: " + ", ".join(f"{spec.name} {worst(lone[name], spec)[0]:.3g}" for spec in specs))
    areas = {name: estimates[name]["area"][0] for name in lone}
    chosen_alone = sorted(lone, key=lambda name: least(lone[name], specs, areas[name], found["area"]), reverse=True)
    results = {}
    for name in chosen_alone[:ON_ROW]:
        channel = measure(kit, tables[name], row=True, specs=specs, workers=workers)
        results[name] = (lone[name], channel)
        log(f"on the row {name}: " + ", ".join(f"{spec.name} {worst(channel, spec)[0]:.3g}" for spec in specs))
    return pick(results, specs, areas, found["area"]), tables, estimates, results, lone, specs


def sizes_text(kit, table, command):
    """The sizes table with the chosen storage cell and the primitives' devices as they are."""
    present = tech.sizes(kit)
    lines = [f"# Generated by `{command}` from elmpac/kits/devices_{kit}.toml and the benches; rerun it rather",
             "# than editing. Sizes in um and fF; the study and its figures are in docs/sizing.md.", "",
             "[pipeline_cell]", f"mim_ff = {table['mim_ff']:g}", f"mim_width = {table['mim_width']:g}"]
    for key in ("write_n", "write_p", "read_n", "read_p"):
        device = table[key]
        lines.append(f"{key} = {{w = {device['w']:g}, l = {device['l']:g}, fingers = {device['fingers']}}}")
    lines += ["", "# Devices of the primitive test cells: ring contents, and the row that the dummies close",
              "[primitives]"]
    for key, device in present["primitives"].items():
        lines.append(f"{key} = {{w = {device['w']:g}, l = {device['l']:g}, fingers = {device['fingers']}}}")
    return "\n".join(lines) + "\n"


def table_lines(found, specs):
    """A markdown table of every row's figure per corner and temperature, and its worst and room."""
    columns = []
    for spec in specs:
        for corner in spec.corners:
            for temp in spec.temps:
                columns.append((corner, temp))
    header = sorted(set(columns), key=columns.index)
    lines = ["| row | " + " | ".join(f"{corner}" + ("" if temp is None else f" {temp:g} C") for corner, temp in header)
             + " | worst | room |", "| --- |" + " --- |" * (len(header) + 2)]
    for spec in specs:
        cells = [f"{found[(spec.name, corner, temp)]:.3g}" if (spec.name, corner, temp) in found else ""
                 for corner, temp in header]
        value, corner, temp = worst(found, spec)
        where = corner + ("" if temp is None else f" {temp:g} C")
        lines.append(f"| {spec.name} | " + " | ".join(cells) + f" | {value:.3g} at {where} | {margin(found, spec):.0%} |")
    return lines


def main(kit, workers=4, write=True):
    """Runs the study, prints it as markdown for docs/sizing.md, and writes the sizes table where the kit has a
    grid and a candidate met every row alone. Returns the exit code."""
    command = f"python -m elmpac.sizing study {kit}"
    chosen, tables, estimates, results, lone, specs = study(kit, workers, log=lambda line: print(f"<!-- {line} -->"))
    rows = list(next(iter(estimates.values())))
    print(f"## {kit}: candidates, by hand and simulated alone\n")
    print("Each cell gives the hand estimate and, after the slash, the worst simulated figure of the lone cell.\n")
    print("| candidate | " + " | ".join(rows) + " | least room alone |")
    print("| --- |" + " --- |" * (len(rows) + 1))
    by_name = {spec.name: spec for spec in specs}
    for name, found in estimates.items():
        cells = []
        for row in rows:
            cell = f"{found[row][0]:.3g}"
            if name in lone and row in by_name:
                cell += f" / {worst(lone[name], by_name[row])[0]:.3g}"
            cells.append(cell)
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
