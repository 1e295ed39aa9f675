"""SPICE schematics of the blocks, written from the sizes table apart from the layout code."""

from .tech import load, sizes as load_sizes


def _source(kit, sizes):
    return f"sizes_{kit}.toml" if sizes is None else "a sizes table given to it"


def _mos(tech, name, model_key, drain, gate, source, body, entry):
    fingers = int(entry["fingers"])
    finger = tech.snap(entry["w"] / fingers) / 1000
    parameters = tech.devices["mos_parameters"].format(w=entry["w"], finger=finger, l=entry["l"], fingers=fingers)
    return f"X{name} {drain} {gate} {source} {body} {tech.devices[model_key]} {parameters}"


def pipeline_cell(kit, sizes=None):
    """The storage cell: two transmission gates, their dummies where the table has them, and the MIM, storage
    node st. sizes is the kit's sizes table unless given."""
    tech, table = load(kit), (sizes or load_sizes(kit))["pipeline_cell"]
    from .blocks.pipeline import devices, ports
    from .primitives.mim import length_for
    width_nm = tech.snap(table["mim_width"])
    length_nm = length_for(tech, table["mim_ff"], width_nm)
    lines = [
        f"* pipeline_cell, {kit}: written by elmpac.schematic from {_source(kit, sizes)}",
        f".subckt pipeline_cell {' '.join(ports(table))}",
        *(_mos(tech, name, kind, drain, gate, source, body, table[key])
          for name, kind, drain, gate, source, body, key in devices(table)),
        f"XC st vss {tech.devices['mim']} "
        + tech.devices["mim_parameters"].format(w=width_nm / 1000, l=length_nm / 1000),
        ".ends pipeline_cell",
    ]
    return "\n".join(lines) + "\n"


def _subckt(kit, name, ports, body, sizes=None):
    return "\n".join([f"* {name}, {kit}: written by elmpac.schematic from {_source(kit, sizes)}",
                      f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"


def prim_tgate(kit, sizes=None):
    tech, table = load(kit), (sizes or load_sizes(kit))["pipeline_cell"]
    return _subckt(kit, "prim_tgate", ["a", "b", "gn", "gp", "vdd", "vss"], [
        _mos(tech, "MN", "nmos", "a", "gn", "b", "vss", table["write_n"]),
        _mos(tech, "MP", "pmos", "a", "gp", "b", "vdd", table["write_p"]),
    ], sizes)


def prim_mim(kit, sizes=None):
    """The live unit only: the dummies around it have both plates on vss, and LVS drops them."""
    tech, table = load(kit), (sizes or load_sizes(kit))["pipeline_cell"]
    from .primitives.mim import length_for
    width_nm = tech.snap(table["mim_width"])
    length_nm = length_for(tech, table["mim_ff"], width_nm)
    return _subckt(kit, "prim_mim", ["top", "vss"], [
        f"XC top vss {tech.devices['mim']} " + tech.devices["mim_parameters"].format(w=width_nm / 1000,
                                                                                    l=length_nm / 1000),
    ], sizes)


def _ring_cell(kit, name, ports, sizes):
    tech, table = load(kit), (sizes or load_sizes(kit))["primitives"]
    return _subckt(kit, name, ports, [_mos(tech, "M", "nmos", "d", "g", "s", "vss", table["device"])], sizes)


def prim_ring_substrate(kit, sizes=None):
    return _ring_cell(kit, "prim_ring_substrate", ["d", "g", "s", "vss"], sizes)


def prim_ring_nwell(kit, sizes=None):
    return _ring_cell(kit, "prim_ring_nwell", ["d", "g", "s", "vdd", "vss"], sizes)


def prim_dummies(kit, sizes=None):
    """The row's own device only: the dummies have every terminal on vss, and LVS drops them."""
    tech, table = load(kit), (sizes or load_sizes(kit))["primitives"]
    return _subckt(kit, "prim_dummies", ["d", "g", "s", "vss"],
                   [_mos(tech, "M", "nmos", "d", "g", "s", "vss", table["row"])], sizes)


def prim_tiler(kit, sizes=None):
    """The storage cell in rows (channels) and columns, TILE of them."""
    from .blocks.pipeline import PWELL_PORT, ports as cell_ports
    from .blocks.primitive_cells import TILE
    rows, columns = TILE
    cell = cell_ports((sizes or load_sizes(kit))["pipeline_cell"])
    ports = [f"{name}{row}" for name in ("wbus", "rbus") for row in range(rows)]
    ports += [f"{name}{column}" for name in ("wen", "wen_b", "ren", "ren_b") for column in range(columns)]
    ports += ["vdd", "vss"] + ([PWELL_PORT] if PWELL_PORT in cell else [])
    body = []
    for row in range(rows):
        for column in range(columns):
            nets = {"wbus": f"wbus{row}", "rbus": f"rbus{row}", "vdd": "vdd", "vss": "vss", PWELL_PORT: PWELL_PORT,
                    **{name: f"{name}{column}" for name in ("wen", "wen_b", "ren", "ren_b")}}
            body.append(f"X{row}{column} {' '.join(nets[port] for port in cell)} pipeline_cell")
    return pipeline_cell(kit, sizes) + _subckt(kit, "prim_tiler", ports, body, sizes)


SCHEMATICS = {"pipeline_cell": pipeline_cell, "prim_tgate": prim_tgate, "prim_mim": prim_mim,
              "prim_ring_substrate": prim_ring_substrate, "prim_ring_nwell": prim_ring_nwell,
              "prim_dummies": prim_dummies, "prim_tiler": prim_tiler}
