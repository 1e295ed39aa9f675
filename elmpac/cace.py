"""CACE datasheets of the storage cell, one per kit, written from the locked limits and the cell's testbenches.

Each kit gets cace/KIT/pipeline_cell.yaml (a parameter for each locked cell row and the project's read row, at
the row's limit and corners), its testbench templates (the testbenches of elmpac.benches with CACE's models,
cell netlist and result file added), corners.spice (a section for each corner point that a row runs at, as
signoff builds it) and spiceinit.

    python -m elmpac.cace [KIT ...]      writes cace/KIT/
    python -m elmpac.cace --check        exits 1 when a written file differs from what this writes
"""

import re
import sys
from pathlib import Path

from . import benches, tech
from .blocks import pipeline

PROJECT = Path(__file__).resolve().parents[1]
FOLDER = PROJECT / "cace"
CELL = "pipeline_cell"
DATA = "CACE{simpath}/CACE{filename}_CACE{N}.data"
GENERATED = "Written by python -m elmpac.cace {kit}; run make cace rather than editing."

# the figure's unit suffix in the bench and its factor to volts or farads, which CACE wants
SCALES = {"mv": 1e-3, "uv": 1e-6, "ff": 1e-15, "v": 1.0}
PDK = {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}


class CaceError(tech.KitError):
    pass


# rows

def rows(kit):
    """The storage cell's rows: each locked row whose cell is pipeline_cell, then the configuration's own rows
    for it, as dicts with name, figure, limit (max), unit, corners, temps, samples and statistic."""
    limits = tech.read(PROJECT / "signoff" / f"pipeline_{kit}.limits.toml")
    config = tech.read(PROJECT / "signoff" / f"pipeline_{kit}.toml")
    corner_names = [entry["name"] for entry in limits.get("corner", [])]
    found = []
    for entry in [*limits.get("spec", []), *config.get("spec", [])]:
        figure = entry.get("figure", "")
        if entry.get("cell") != CELL and figure != f"{CELL}.area_um2":
            continue
        if "min" in entry or "max" not in entry:
            raise CaceError(f"row {entry.get('name')}: only rows with a lone max are written")
        temps = entry.get("at", {}).get("temp")
        if set(entry.get("at", {})) - {"temp"}:
            raise CaceError(f"row {entry['name']}: only temperatures are known in 'at'")
        found.append({"name": entry["name"], "figure": figure, "limit": float(entry["max"]),
                      "unit": entry.get("unit", ""), "about": entry.get("about", ""),
                      "corners": list(entry.get("corners", corner_names)),
                      "temps": [float(temp) for temp in temps] if temps else None,
                      "samples": int(entry.get("samples", 0)), "statistic": entry.get("statistic")})
    if not found:
        raise CaceError(f"pipeline_{kit}: no row of {CELL}")
    return found


def points(row):
    """The corner points that a row runs at: each corner by name, or NAME_temp_T for each temperature of its
    'at', or tt_mismatch for a row of samples."""
    if row["samples"]:
        return ["tt_mismatch"]
    if row["temps"] is None:
        return list(row["corners"])
    return [f"{corner}_temp_{temp:g}" for corner in row["corners"] for temp in row["temps"]]


def result(row):
    """(bench, result name, factor to base units) of a simulated row."""
    bench, _, figure = row["figure"].partition(".")
    name, _, suffix = figure.rpartition("_")
    if not name or suffix not in SCALES:
        raise CaceError(f"row {row['name']}: figure {row['figure']} has no known unit suffix")
    return bench, name, SCALES[suffix]


def parameters(kit):
    """{name: (bench, points, rows)}: the rows grouped by bench and corner points, each group one CACE
    parameter named after its first row; the area row is ('area', [], rows)."""
    groups = {}
    for row in rows(kit):
        if row["figure"] == f"{CELL}.area_um2":
            groups[row["name"]] = ("area", [], [row])
            continue
        bench = result(row)[0]
        if bench not in benches.CELL_BENCHES:
            raise CaceError(f"row {row['name']}: no testbench {bench}")
        key = (bench, tuple(points(row)), row["samples"])
        for name, (other, where, members) in groups.items():
            if (other, tuple(where), members[0]["samples"]) == key:
                members.append(row)
                break
        else:
            groups[row["name"]] = (bench, list(key[1]), [row])
    return groups


# corners

def corner_points(kit):
    """{point: (process, vdd, temp, res, cap, hbt, mismatch)} for every point that a row runs at."""
    limits = tech.read(PROJECT / "signoff" / f"pipeline_{kit}.limits.toml")
    corners = {entry["name"]: entry for entry in limits.get("corner", [])}
    found = {}
    for row in rows(kit):
        if row["figure"] == f"{CELL}.area_um2":
            continue
        for point in points(row):
            base, _, temp = point.partition("_temp_")
            if point == "tt_mismatch":
                base = "tt"
            if base not in corners:
                raise CaceError(f"row {row['name']}: no corner {base}")
            entry = corners[base]
            found[point] = (entry["process"], float(entry["vdd"]), float(temp) if temp else float(entry["temp"]),
                            entry.get("res"), entry.get("cap"), entry.get("hbt"), point == "tt_mismatch")
    return found


# the SKY130 parameter files name the nominal corner nom, the discrete rescap files typical
SKY130_PARAMETERS = {None: "nom", "high": "high", "low": "low"}
SKY130_RESCAP = {None: "typical", "high": "high", "low": "low"}


def _sky130_models(process, res, cap, hbt, mismatch):
    res_part, cap_part = SKY130_PARAMETERS[res], SKY130_PARAMETERS[cap]
    rescap = f"res_{SKY130_RESCAP[res]}__cap_{SKY130_RESCAP[cap]}"
    return [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1",
            f".include continuous/parameters_fet_{process}.spice",
            f".include continuous/parameters_res_{res_part}.spice",
            f".include continuous/parameters_cap_{cap_part}.spice",
            *(f".include continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
            f".include corners/{process}.spice", f".include corners/{process}/specialized_cells.spice",
            f".include rescap/{rescap}.spice", f".include rescap/{rescap}__lin.spice"]


def _sg13g2_models(process, res, cap, hbt, mismatch):
    tail = "_mismatch" if mismatch else ""
    res, cap, hbt = res or "typ", cap or "typ", hbt or "typ"
    diode = process if process in ("tt", "ss", "ff") else "tt"
    return [f".lib cornerMOSlv.lib mos_{process}{tail}", f".lib cornerMOShv.lib mos_{process}{tail}",
            f".lib cornerRES.lib res_{res}{tail}", f".lib cornerCAP.lib cap_{cap}{tail}",
            f".lib cornerHBT.lib hbt_{hbt}{tail}", f".lib cornerDIO.lib dio_{diode}",
            ".include sg13g2_bondpad.lib"]


MODELS = {"sky130": _sky130_models, "sg13g2": _sg13g2_models}


def corners_lib(kit):
    """The corner library: one .lib section for each corner point, with the kit's models (found through the
    spiceinit's sourcepath), the supply and the temperature."""
    lines = [f"* Corner points of the {kit} storage cell's CACE datasheet, one section each. "
             + GENERATED.format(kit=kit),
             "* The model files are found on the sourcepath that the spiceinit beside this file sets."]
    for point, (process, vdd, temp, res, cap, hbt, mismatch) in corner_points(kit).items():
        where = ", ".join(part for part in (process, f"{vdd:g} V", f"{temp:g} C", res and f"res {res}",
                                            cap and f"cap {cap}", mismatch and "mismatch") if part)
        lines += ["", f"* {where}", f".lib {point}", *MODELS[kit](process, res, cap, hbt, mismatch),
                  f".param vdd={vdd:g}", f".temp {temp:g}", f".endl {point}"]
    return "\n".join(lines) + "\n"


def spiceinit(kit):
    """ngspice's set-up for the CACE runs: signoff's own options, and the kit's model folder on the
    sourcepath from PDK_ROOT."""
    lines = [f"* ngspice set-up of the {kit} CACE runs. " + GENERATED.format(kit=kit),
             "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit == "sky130":
        lines += ["set ngbehavior=hsa", "setcs sourcepath = ( $sourcepath $PDK_ROOT/sky130A/libs.tech/combined )"]
    elif kit == "sg13g2":
        lines += ["setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )",
                  *(f"osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/{model}.osdi'"
                    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))]
    else:
        raise CaceError(f"no CACE set-up known for kit {kit!r}")
    return "\n".join(lines) + "\n"


# templates

# Per bench: ngspice lines that make the plot vectors (cace_*) in the current plot, their names, the range of
# the first one between which rows are written, the stride, and the plot that holds the bench's figures by the
# time the lines have run. ngspice's $& reads only the current plot, and a let into const makes no new vector.
VECTORS = {
    "settling": ([
        "* the worst step again, for its waveform",
        "alter @vup[pwl] = [ 0 $&worst_from_v 15n $&worst_from_v 16.25n $&worst_to_v ]",
        "tran 0.1n 121n 0 0.1n",
        "let cace_time = time",
        "let cace_st = v(xups.st)",
        "let cace_source = v(up)"], ("time", "st", "source"), (14e-9, 40e-9), 1, "const."),
    "droop": ([
        "let cace_time = time",
        "let cace_change_lo = (dlo - held_lo) / 1000",
        "let cace_change_hi = (dhi - held_hi) / 1000"], ("time", "change_lo", "change_hi"), (33.125e-9, 1.0), 100,
        ""),
    "noise": ([
        "* the spectrum at mid-supply, from the second noise run",
        "let cace_frequency = noise3.frequency",
        "let cace_density = noise3.onoise_spectrum"], ("frequency", "density"), (0.0, 1e12), 2, ""),
    "transfer": ([
        "let cace_level = level",
        "let cace_held = pedestal / 1000"], ("level", "held"), (0.0, 10.0), 1, ""),
}


def results_code(bench, scalars):
    """The lines that write a run's result file: the plot vectors' rows, with the figures (name, expression in
    the bench's own names) added on the first row, or the figures alone."""
    lines = ["* CACE result file: volts, seconds, hertz and farads, the figures on the first row"]
    figures = " ".join(f"$&cace_{name}" for name, _ in scalars)
    if bench not in VECTORS:
        return lines + [f"let cace_{name} = {expression}" for name, expression in scalars] + \
            [f'echo "{figures}" > {DATA}']
    code, names, (low, high), stride, home = VECTORS[bench]
    axis = names[0]
    row = " ".join(f"$&cace_row_{name}" for name in names)
    lines += [*code, *(f"let cace_{name} = {home}{expression}" for name, expression in scalars),
              "let cace_first = 1",
              "let cace_k = 0",
              f"while cace_k < length(cace_{axis})",
              *(f"  let cace_row_{name} = cace_{name}[cace_k]" for name in names),
              f"  if cace_row_{axis} >= {low:g} & cace_row_{axis} <= {high:g}",
              "    if cace_first",
              f'      echo "{row} {figures}" > {DATA}',
              "      let cace_first = 0",
              "    else",
              f'      echo "{row}" >> {DATA}',
              "    end",
              "  end",
              f"  let cace_k = cace_k + {stride}",
              "end"]
    return lines


def variables(bench, scalars):
    """The columns of a bench's result file, in order."""
    return [*(VECTORS[bench][1] if bench in VECTORS else ()), *(name for name, _ in scalars)]


def scalars(bench, members):
    """(name, expression) of each figure that the rows of a parameter read from a bench."""
    found = []
    for row in members:
        _, name, scale = result(row)
        figure = row["figure"].partition(".")[2]
        if name not in (known for known, _ in found):
            found.append((name, f"{figure} * {scale:g}"))
    return found


def setup(kit, seeded):
    """The testbench's third code block: the corner point's section, the seed and the cell's netlist."""
    seed = "CACE{seed}" if seeded else "1"
    return "\n".join([f"* models, supply and temperature of the corner point, and the {CELL} netlist",
                      f".lib CACE{{root}}/cace/{kit}/corners.spice CACE{{corner}}",
                      f".option seed={seed}",
                      ".include CACE{DUT_path}"])


def template(kit, name, bench, members, table):
    """The CACE testbench template of parameter NAME on BENCH."""
    comment = (f"* CACE template of the {bench} testbench of the storage cell, {kit}, for the {name} parameter. "
               + GENERATED.format(kit=kit).replace("Written", "written") + f"\n* Its code is benches/{bench}.sp.")
    seeded = any(row["samples"] for row in members)
    return benches.testbench(kit, bench, table, setup=setup(kit, seeded),
                             results=results_code(bench, scalars(bench, members)), comment=comment)


# datasheet

PINS = {
    "wbus": ("the channel's write bus, from the shaper through 2 kOhm", "input", "signal"),
    "rbus": ("the channel's read bus, to the read amplifier", "output", "signal"),
    "wen": ("write enable, active high", "input", "digital"),
    "wen_b": ("write enable, active low", "input", "digital"),
    "ren": ("read enable, active high", "input", "digital"),
    "ren_b": ("read enable, active low", "input", "digital"),
    "vdd": ("supply and n-well bias", "inout", "power"),
    "vss": ("ground and substrate", "inout", "ground"),
    "vpw": ("bias of the write nmos's isolated p-well", "inout", "power"),
}

PLOTS = {
    "settling": {"settling_waveform": {"xaxis": "time", "yaxis": "st"}},
    "droop": {"droop_low": {"xaxis": "time", "yaxis": "change_lo"},
              "droop_high": {"xaxis": "time", "yaxis": "change_hi"}},
    "noise": {"noise_spectrum": {"type": "loglog", "xaxis": "frequency", "yaxis": "density"}},
    "transfer": {"transfer_curve": {"xaxis": "level", "yaxis": "held"}},
    "pedestal": {"pedestal_histogram": {"type": "histogram", "xaxis": "pedestal"}},
    "read": {"read_error": {"xaxis": "corner", "yaxis": "error"}},
}

AXES = {"time": ("Time", "s"), "st": ("Storage node", "V"), "source": ("Source", "V"),
        "change_lo": ("Change of a held 0.3 V", "V"), "change_hi": ("Change of a held VDD - 0.3 V", "V"),
        "frequency": ("Frequency", "Hz"), "density": ("Noise density at st", "V/sqrt(Hz)"),
        "level": ("Written level", "V"), "held": ("Held minus written", "V"), "pedestal": ("Pedestal", "V"),
        "error": ("Read error", "V")}


def datasheet(kit, table):
    """The datasheet as nested dicts, in CACE's format 5.2."""
    ports = pipeline.ports(table)
    sheet = {
        "name": CELL,
        "description": f"Storage cell of the analogue pipeline on {kit}: a MIM capacitor written through a "
                       "transmission gate from the channel's write bus and read onto its read bus.",
        "PDK": PDK[kit],
        "cace_format": 5.2,
        "paths": {"root": "../..", "schematic": f"xschem/{kit}", "layout": f"build/{kit}/gds",
                  "netlist": f"build/cace/{kit}/netlist", "templates": f"cace/{kit}/templates",
                  "scripts": "cace/scripts", "runs": f"build/cace/{kit}/runs",
                  "documentation": f"build/cace/{kit}/report"},
        "pins": {port: {"description": PINS[port][0], "direction": PINS[port][1], "type": PINS[port][2]}
                 for port in ports},
        "default_conditions": {"corner": {"display": "Corner", "description":
                                          "corner point: process, supply and temperature (cace/"
                                          f"{kit}/corners.spice)"}},
        "parameters": {},
    }
    for name, (bench, where, members) in parameters(kit).items():
        if bench == "area":
            row = members[0]
            sheet["parameters"][name] = {
                "display": "Area", "description": row["about"] or "layout area",
                "spec": {"area": {"display": row["name"], "unit": "µm²", "maximum": {"value": row["limit"]}}},
                "tool": "magic_area"}
            continue
        figures = scalars(bench, members)
        spec = {}
        for row in members:
            _, figure, _ = result(row)
            key = f"{figure}_sigma" if row["statistic"] == "sigma" else figure
            if row["statistic"] not in (None, "sigma"):
                raise CaceError(f"row {row['name']}: statistic {row['statistic']} is not written")
            spec[key] = {"display": row["name"], "description": row["about"] or row["name"],
                         "unit": row["unit"], "maximum": {"value": row["limit"]}}
        tool = {"template": f"{name}.sch", "format": "ascii", "suffix": ".data",
                "variables": variables(bench, figures), "spiceinit_path": f"cace/{kit}/spiceinit"}
        conditions = {"corner": {"enumerate": list(where)}}
        samples = max(row["samples"] for row in members)
        if samples:
            tool.update({"collate": "seed", "script": "sigma.py",
                         "script_variables": [f"{figures[0][0]}_sigma"]})
            conditions["seed"] = {"display": "Seed", "enumerate": list(range(1, samples + 1))}
        entry = {"display": name.replace("_", " ").capitalize(), "description": members[0]["about"] or name,
                 "spec": spec, "tool": {"ngspice": tool}, "conditions": conditions}
        if bench in PLOTS and name == bench:
            entry["plot"] = PLOTS[bench]
            axes = [value for plot in PLOTS[bench].values() for key, value in plot.items() if key.endswith("axis")]
            shown = {part for value in axes for part in ([value] if isinstance(value, str) else value)}
            entry["variables"] = {column: {"display": AXES[column][0], "unit": AXES[column][1]}
                                  for column in variables(bench, figures) if column in shown}
        sheet["parameters"][name] = entry
    return sheet


def dump(value, indent=0):
    """YAML of nested dicts, lists and scalars, block style with flow lists of scalars."""
    pad = "  " * indent
    lines = []
    for key, item in value.items():
        if isinstance(item, dict):
            lines.append(f"{pad}{key}:")
            lines.append(dump(item, indent + 1))
        elif isinstance(item, list):
            lines.append(f"{pad}{key}: [{', '.join(_scalar(part) for part in item)}]")
        else:
            lines.append(f"{pad}{key}: {_scalar(item)}")
    return "\n".join(lines)


def _scalar(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return f"{value:g}" if isinstance(value, float) else str(value)
    text = str(value)
    if re.fullmatch(r"[A-Za-z_][\w.\-/]*", text) and text.lower() not in ("true", "false", "null", "yes", "no"):
        return text
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def written(kit, table=None, folder=None):
    """{path: text} of the kit's datasheet, templates, corner library and spiceinit."""
    table = (tech.sizes(kit) if table is None else table)[CELL]
    folder = FOLDER / kit if folder is None else Path(folder)
    header = f"# CACE datasheet of the {kit} storage cell. " + GENERATED.format(kit=kit)
    files = {folder / f"{CELL}.yaml": header + "\n" + dump(datasheet(kit, table)) + "\n",
             folder / "corners.spice": corners_lib(kit), folder / "spiceinit": spiceinit(kit)}
    for name, (bench, _, members) in parameters(kit).items():
        if bench != "area":
            files[folder / "templates" / f"{name}.sch"] = template(kit, name, bench, members, table)
    return files


def main(argv=None):
    return benches.command(argv, __doc__, written, "cace", "files", (tech.KitError, OSError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
