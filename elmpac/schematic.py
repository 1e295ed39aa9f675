"""SPICE schematics of the blocks, written from the sizes table apart from the layout code."""

from .tech import load, sizes as load_sizes


def _mos(tech, name, model_key, drain, gate, source, body, entry):
    parameters = tech.devices["mos_parameters"].format(w=entry["w"], l=entry["l"], fingers=int(entry["fingers"]))
    return f"X{name} {drain} {gate} {source} {body} {tech.devices[model_key]} {parameters}"


def pipeline_cell(kit):
    """The storage cell: two transmission gates and the MIM, storage node st."""
    tech, table = load(kit), load_sizes(kit)["pipeline_cell"]
    from .blocks.pipeline import PORTS
    from .primitives.mim import length_for
    width_nm = tech.snap(table["mim_width"])
    length_nm = length_for(tech, table["mim_ff"], width_nm)
    lines = [
        f"* pipeline_cell, {kit}: written by elmpac.schematic from sizes_{kit}.toml",
        f".subckt pipeline_cell {' '.join(PORTS)}",
        _mos(tech, "MWN", "nmos", "wbus", "wen", "st", "vss", table["write_n"]),
        _mos(tech, "MWP", "pmos", "wbus", "wen_b", "st", "vdd", table["write_p"]),
        _mos(tech, "MRN", "nmos", "rbus", "ren", "st", "vss", table["read_n"]),
        _mos(tech, "MRP", "pmos", "rbus", "ren_b", "st", "vdd", table["read_p"]),
        f"XC st vss {tech.devices['mim']} "
        + tech.devices["mim_parameters"].format(w=width_nm / 1000, l=length_nm / 1000),
        ".ends pipeline_cell",
    ]
    return "\n".join(lines) + "\n"


SCHEMATICS = {"pipeline_cell": pipeline_cell}
