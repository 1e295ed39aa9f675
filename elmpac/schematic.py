"""xschem schematics of the cells and the symbols of the storage cell and the slice, written from the sizes table
apart from the layout code, and the netlists that xschem writes from them with the kit's own set-up.

    python -m elmpac.schematic sky130 sg13g2       rewrite xschem/KIT/ (make schematics KIT=...)
    python -m elmpac.schematic sky130 --svg CELL   draw xschem/KIT/CELL.sch as docs/KIT_CELL.svg (make pictures)
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .tech import KitError, check_sizes, load, sizes as kit_sizes

PROJECT = Path(__file__).resolve().parent.parent
XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"
# xschem's own pins and labels, from its devices library
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
LABEL = "lab_pin.sym"
# cell ports that are outputs or supplies; every other port is an input
OUTPUTS = {"rbus"}
SUPPLIES = {"vdd", "vss", "vpw"}
# one xschem run may take this many seconds
XSCHEM_SECONDS = 120
# the pins of a cell's symbol: inputs on the left, the rest on the right, this far apart
SYMBOL_PITCH = 20
# about the width of one character of a pin name (size 0.2) as xschem draws it
SYMBOL_CHARACTER = 10


def header(kit, source, what):
    return (f"* {what}, {kit}: written by elmpac.schematic from {source}.\n"
            f"* Generated: run make schematics KIT={kit} (python -m elmpac.schematic {kit}) rather than editing.")


class Sheet:
    """The objects of one xschem file, in the order written."""

    def __init__(self):
        self.objects = []
        self.count = {}

    def _name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def instance(self, symbol, x, y, attributes, flip=0):
        body = "\n".join(f"{key}={value}" for key, value in attributes.items())
        self.objects.append(f"C {{{symbol}}} {x:g} {y:g} 0 {flip} {{{body}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.objects.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={net}}}")

    def label(self, x, y, net, right):
        """A net label whose connection point is (x, y), its text to the right or to the left."""
        self.instance(LABEL, x, y, {"name": self._name("l"), "lab": net}, flip=1 if right else 0)

    def pin(self, direction, x, y, net, number):
        self.instance(PIN_SYMBOLS[direction], x, y, {"name": self._name("p"), "lab": net, "sim_pinnumber": number})

    def text(self, words, x, y, size=0.4):
        self.objects.append(f"T {{{words}}} {x:g} {y:g} 0 0 {size:g} {size:g} {{}}")

    def write(self, comment, kind="", extra=()):
        lines = [f"v {{{XSCHEM_VERSION}", comment, "}", "G {}", f"K {{{kind}}}", "V {}", "S {}", "E {}",
                 *extra, *self.objects]
        return "\n".join(lines) + "\n"


def symbol_pins(tech, symbol):
    """The pins of one of the kit's symbols, {name: (x, y)}, read from the symbol under PDK_ROOT."""
    path = _kit_library(tech) / symbol
    if not path.is_file():
        raise KitError(f"{tech.source}: the xschem symbol {symbol} is not under PDK_ROOT/{tech.xschem['library']}")
    pins = {}
    for line in path.read_text().splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if found:
            x1, y1, x2, y2 = (float(value) for value in found.groups()[:4])
            pins[found.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def _kit_library(tech):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; the kit's xschem symbols and xschemrc are found under it")
    return Path(root) / tech.xschem["library"]


def _mos_attributes(tech, name, kind, entry):
    fingers = int(entry["fingers"])
    finger = tech.snap(entry["w"] / fingers) / 1000
    text = tech.xschem[f"{kind}_attributes"].format(finger=finger, l=entry["l"], fingers=fingers)
    return {"name": name, **dict(part.split("=", 1) for part in text.split())}


def _mim_attributes(tech, name, table):
    from .primitives.mim import plate_um
    width, length = plate_um(tech, table)
    text = tech.xschem["mim_attributes"].format(w=width, l=length)
    return {"name": name, **dict(part.split("=", 1) for part in text.split())}


class Drawer:
    """Places the kit's devices on a sheet, each terminal joined to its net."""

    PINS = {"nmos": ("D", "G", "S", "B"), "pmos": ("D", "G", "S", "B"), "mim": ("c0", "c1")}

    def __init__(self, tech, sheet):
        self.tech, self.sheet = tech, sheet
        self.pins = {kind: symbol_pins(tech, tech.xschem[kind]) for kind in self.PINS}
        for kind, names in self.PINS.items():
            missing = [name for name in names if name not in self.pins[kind]]
            if missing:
                raise KitError(f"{tech.xschem[kind]} has no pin {', '.join(missing)}; the schematics join the "
                               f"kit's {kind} by {', '.join(names)}")

    def mos(self, device, table, x, y, spine=None):
        """One transistor (name, kind, drain, gate, source, body, sizes key) at (x, y). A terminal on the spine
        net is wired straight to the spine line at y = 0; every other terminal gets a net label."""
        name, kind, drain, gate, source, body, key = device
        self.sheet.instance(self.tech.xschem[kind], x, y, _mos_attributes(self.tech, name, kind, table[key]))
        pins = self.pins[kind]
        nets = {"D": drain, "G": gate, "S": source, "B": body}
        joined = []
        for terminal in ("D", "S"):
            px, py = x + pins[terminal][0], y + pins[terminal][1]
            if nets[terminal] == spine and abs(py) < abs(y) and not joined:
                self.sheet.wire(px, py, px, 0, spine)
                joined.append(px)
            else:
                stub = -20 if py < y else 20
                self.sheet.wire(px, py, px, py + stub, nets[terminal])
                self.sheet.label(px, py + stub, nets[terminal], right=True)
        gx, gy = x + pins["G"][0], y + pins["G"][1]
        self.sheet.wire(gx, gy, gx - 20, gy, gate)
        self.sheet.label(gx - 20, gy, gate, right=False)
        bx, by = x + pins["B"][0], y + pins["B"][1]
        self.sheet.wire(bx, by, bx + BODY_STUB, by, body)
        self.sheet.label(bx + BODY_STUB, by, body, right=True)
        return joined

    def mim(self, name, table, x, top, bottom, spine=None):
        """The MIM with its top plate on the spine line at y = 0 where top is the spine, else labelled."""
        pins = self.pins["mim"]
        y = -pins["c0"][1] if top == spine else 0
        self.sheet.instance(self.tech.xschem["mim"], x, y, _mim_attributes(self.tech, name, table))
        joins = []
        if top == spine:
            joins.append(x + pins["c0"][0])
        else:
            self.sheet.label(x + pins["c0"][0], y + pins["c0"][1], top, right=True)
        cx, cy = x + pins["c1"][0], y + pins["c1"][1]
        self.sheet.wire(cx, cy, cx, cy + 20, bottom)
        self.sheet.label(cx, cy + 20, bottom, right=True)
        return joins


def _spine(sheet, xs, net):
    """The wire of a net along y = 0 through every x where a device joins it, labelled at its left end."""
    xs = sorted(set(xs))
    for left, right in zip(xs, xs[1:]):
        sheet.wire(left, 0, right, 0, net)
    sheet.wire(xs[0] - 40, 0, xs[0], 0, net)
    sheet.label(xs[0] - 40, 0, net, right=False)


def direction(port):
    """A port's pin direction; an indexed port (wbus0, wbus[0]) takes that of its name."""
    base = re.sub(r"(\[\d+\]|\d+)$", "", port)
    return "out" if base in OUTPUTS else "inout" if base in SUPPLIES else "in"


def _pins(sheet, names, x, y):
    """The cell's ports as xschem pins in a column at (x, y), numbered in port order."""
    for number, name in enumerate(names, start=1):
        sheet.pin(direction(name), x, y + 20 * (number - 1), name, number)


def _table(kit, table):
    """The kit's tech and sizes, or the given table checked against the kit, and where it came from."""
    tech = load(kit)
    if table is None:
        return tech, kit_sizes(kit), f"sizes_{kit}.toml"
    return tech, check_sizes(tech, table, f"sizes table given for {kit}"), "a sizes table given to it"


COLUMN = 300    # between device columns
ROW = 100       # from the spine to each row of devices
BODY_STUB = 90  # the body's wire, long enough to clear the symbol's own size texts


def _columns(drawer, table, groups, spine):
    """Device groups from left to right, each a (title, nmos or None, pmos or None, (name, top, bottom) of the MIM
    or None), the nmos above the spine, the pmos below and the MIM on it, joined by the spine wire."""
    joins, x = [], 0
    for title, nmos, pmos, mim in groups:
        drawer.sheet.text(title, x - 40, -ROW - 90, 0.3)
        if nmos:
            joins += drawer.mos(nmos, table, x, -ROW, spine)
        if pmos:
            joins += drawer.mos(pmos, table, x, ROW, spine)
        if mim:
            joins += drawer.mim(mim[0], table, x, mim[1], mim[2], spine)
        x += COLUMN
    _spine(drawer.sheet, joins, spine)


def pipeline_cell(kit, table=None):
    """The storage cell: write switch, its storage-side dummies where the table has them, the MIM on the storage
    node st, and the read switch, from left to right."""
    tech, entry_table, source = _table(kit, table)
    table_ = entry_table["pipeline_cell"]
    from .blocks.pipeline import devices, ports
    found = {device[0]: device for device in devices(table_)}
    sheet = Sheet()
    drawer = Drawer(tech, sheet)
    groups = [("write switch", found["MWN"], found["MWP"], None)]
    if "MDN" in found or "MDP" in found:
        groups.append(("storage-side dummies", found.get("MDN"), found.get("MDP"), None))
    groups += [("hold capacitor", None, None, ("C1", "st", "vss")),
               ("read switch", found["MRN"], found["MRP"], None)]
    _columns(drawer, table_, groups, "st")
    _pins(sheet, ports(table_), -260, -ROW - 40)
    sheet.text(f"pipeline_cell ({kit})", -260, -ROW - 140, 0.5)
    return sheet.write(header(kit, source, "pipeline_cell"))


def prim_tgate(kit, table=None):
    """The write switch alone, between a and b."""
    tech, entry_table, source = _table(kit, table)
    table_ = entry_table["pipeline_cell"]
    sheet = Sheet()
    drawer = Drawer(tech, sheet)
    _columns(drawer, table_, [("write switch", ("MN", "nmos", "a", "gn", "b", "vss", "write_n"),
                               ("MP", "pmos", "a", "gp", "b", "vdd", "write_p"), None)], "b")
    _pins(sheet, ["a", "b", "gn", "gp", "vdd", "vss"], -260, -ROW - 40)
    return sheet.write(header(kit, source, "prim_tgate"))


def prim_mim(kit, table=None):
    """The live unit only: the dummies around it have both plates on vss, and LVS drops them."""
    tech, entry_table, source = _table(kit, table)
    sheet = Sheet()
    drawer = Drawer(tech, sheet)
    _columns(drawer, entry_table["pipeline_cell"], [("MIM unit", None, None, ("C1", "top", "vss"))], "top")
    _pins(sheet, ["top", "vss"], -260, -ROW - 40)
    return sheet.write(header(kit, source, "prim_mim"))


def _lone_nmos(kit, table, name, ports, key, title):
    tech, entry_table, source = _table(kit, table)
    sheet = Sheet()
    drawer = Drawer(tech, sheet)
    sheet.text(title, -40, -ROW - 90, 0.3)
    drawer.mos(("M1", "nmos", "d", "g", "s", "vss", key), entry_table["primitives"], 0, -ROW)
    _pins(sheet, ports, -260, -ROW - 40)
    return sheet.write(header(kit, source, name))


def prim_ring_substrate(kit, table=None):
    return _lone_nmos(kit, table, "prim_ring_substrate", ["d", "g", "s", "vss"], "device",
                      "nmos inside a substrate guard ring (the ring is vss)")


def prim_ring_nwell(kit, table=None):
    return _lone_nmos(kit, table, "prim_ring_nwell", ["d", "g", "s", "vdd", "vss"], "device",
                      "nmos inside an n-well guard ring on vdd")


def prim_dummies(kit, table=None):
    """The row's own device only: the dummies have every terminal on vss, and LVS drops them."""
    return _lone_nmos(kit, table, "prim_dummies", ["d", "g", "s", "vss"], "row",
                      "the row's device; its end dummies are all on vss")


def _half_width(names):
    """Half the width of a symbol's box: 60, or wider where the longest names of its two sides would meet."""
    left = max((len(name) for name in names if direction(name) == "in"), default=0)
    right = max((len(name) for name in names if direction(name) != "in"), default=0)
    return max(60, 10 * math.ceil((SYMBOL_CHARACTER * (left + right) / 2 + 10) / 10))


def cell_pin_places(names):
    """Where each pin of a cell's symbol lies: inputs down the left side, the rest down the right, 20 outside the
    box."""
    left = [name for name in names if direction(name) == "in"]
    right = [name for name in names if direction(name) != "in"]
    reach = _half_width(names) + 20
    places = {name: (-reach, SYMBOL_PITCH * index) for index, name in enumerate(left)}
    places.update({name: (reach, SYMBOL_PITCH * index) for index, name in enumerate(right)})
    return places


def _symbol(names, comment):
    """A box with the given ports as pins, numbered in their order, placed by cell_pin_places."""
    places = cell_pin_places(names)
    half = _half_width(names)
    bottom = SYMBOL_PITCH * max(len([n for n in names if places[n][0] < 0]),
                                len([n for n in names if places[n][0] > 0]))
    shapes = [f"L 4 {-half} -20 {half} -20 {{}}", f"L 4 {half} -20 {half} {bottom:g} {{}}",
              f"L 4 {half} {bottom:g} {-half} {bottom:g} {{}}", f"L 4 {-half} {bottom:g} {-half} -20 {{}}"]
    for number, name in enumerate(names, start=1):
        x, y = places[name]
        kind = direction(name)
        inner = -half if x < 0 else half
        shapes.append(f"L 4 {x:g} {y:g} {inner:g} {y:g} {{}}")
        shapes.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                      f"{{name={name} dir={kind} sim_pinnumber={number}}}")
        if x < 0:
            shapes.append(f"T {{{name}}} {5 - half} {y - 6:g} 0 0 0.2 0.2 {{}}")
        else:
            shapes.append(f"T {{{name}}} {half - 5} {y - 6:g} 0 1 0.2 0.2 {{}}")
    shapes += [f"T {{@symname}} 0 {bottom + 5:g} 0 0 0.3 0.3 {{hcenter=true}}",
               f"T {{@name}} {-half} -40 0 0 0.25 0.25 {{}}"]
    kind = 'type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"'
    return Sheet().write(comment, kind, shapes)


def pipeline_cell_symbol(kit, table=None):
    """The storage cell's symbol, its pins in the cell's port order, for the tiler, the slice and the benches."""
    _, entry_table, source = _table(kit, table)
    from .blocks.pipeline import ports
    return _symbol(ports(entry_table["pipeline_cell"]), header(kit, source, "pipeline_cell symbol"))


def pipeline_slice_symbol(kit, table=None):
    """The slice's symbol, its pins in the slice's port order, for the slice benches."""
    _, entry_table, source = _table(kit, table)
    from .blocks.pipeline import slice_ports
    return _symbol(slice_ports(entry_table["pipeline_cell"]), header(kit, source, "pipeline_slice symbol"))


def _array(cell, rows, columns, nets, name):
    """A sheet with the storage cell placed by its symbol in rows (channels) and columns, each pin of the cell in
    row and column wired to a label of nets(row, column)[port], or of the port itself where that has none."""
    places = cell_pin_places(cell)
    sheet = Sheet()
    for row in range(rows):
        for column in range(columns):
            x, y = 400 * column, 300 * row
            joined = nets(row, column)
            sheet.instance("pipeline_cell.sym", x, y, {"name": name(row, column)})
            for port in cell:
                px, py = places[port]
                outer = px - 20 if px < 0 else px + 20
                sheet.wire(x + px, y + py, x + outer, y + py, joined.get(port, port))
                sheet.label(x + outer, y + py, joined.get(port, port), right=px > 0)
    return sheet


def prim_tiler(kit, table=None):
    """The storage cell in rows (channels) and columns, TILE of them, each placed by its symbol."""
    from .blocks.pipeline import ports as cell_ports
    from .blocks.primitive_cells import TILE
    tech, entry_table, source = _table(kit, table)
    rows, columns = TILE
    cell = cell_ports(entry_table["pipeline_cell"])

    def nets(row, column):
        return {"wbus": f"wbus{row}", "rbus": f"rbus{row}",
                **{name: f"{name}{column}" for name in ("wen", "wen_b", "ren", "ren_b")}}

    sheet = _array(cell, rows, columns, nets, lambda row, column: f"x{row}{column}")
    names = [f"{name}{row}" for name in ("wbus", "rbus") for row in range(rows)]
    names += [f"{name}{column}" for name in ("wen", "wen_b", "ren", "ren_b") for column in range(columns)]
    names += [name for name in ("vdd", "vss", "vpw") if name in cell]
    _pins(sheet, names, -300, 0)
    return sheet.write(header(kit, source, "prim_tiler"))


def pipeline_slice(kit, table=None):
    """The 8 x 16 slice: the storage cell by its symbol in every channel (row) and column, on its channel's buses
    and its column's enables, and named by its place (xr3c12 is channel 3, column 12). The dummy MIM ring has both
    plates on vss, which LVS drops, so it is left out."""
    from .blocks.pipeline import CHANNELS, COLUMNS, ports, slice_nets, slice_ports
    _, entry_table, source = _table(kit, table)
    cell_table = entry_table["pipeline_cell"]
    sheet = _array(ports(cell_table), CHANNELS, COLUMNS, lambda row, column: slice_nets(cell_table, row, column),
                   lambda row, column: f"xr{row}c{column}")
    _pins(sheet, slice_ports(cell_table), -300, 0)
    sheet.text(f"pipeline_slice ({kit}), {CHANNELS} channels by {COLUMNS} columns. The dummy MIM ring has both "
               "plates on vss and is not drawn.", -300, -140, 0.5)
    return sheet.write(header(kit, source, "pipeline_slice"))


def xschemrc(kit, table=None):
    """The folder's set-up: the kit's own xschemrc from PDK_ROOT, then the folder itself for the cell symbols."""
    tech, _, source = _table(kit, table)
    return "\n".join([
        f"# xschemrc, {kit}: written by elmpac.schematic. Generated: run make schematics KIT={kit} rather than editing.",
        "# The kit's own set-up from PDK_ROOT, for its device symbols, then this folder, for the cells' symbols.",
        f"set ::env(PDK) {tech.xschem['pdk']}",
        f"source $::env(PDK_ROOT)/{tech.xschem['library']}/xschemrc",
        "append XSCHEM_LIBRARY_PATH :[file dirname [info script]]",
    ]) + "\n"


SCHEMATICS = {"pipeline_cell": pipeline_cell, "prim_tgate": prim_tgate, "prim_mim": prim_mim,
              "prim_ring_substrate": prim_ring_substrate, "prim_ring_nwell": prim_ring_nwell,
              "prim_dummies": prim_dummies, "prim_tiler": prim_tiler, "pipeline_slice": pipeline_slice}
# every file of a kit's xschem folder, and what writes it
FILES = {**{f"{name}.sch": writer for name, writer in SCHEMATICS.items()},
         "pipeline_cell.sym": pipeline_cell_symbol, "pipeline_slice.sym": pipeline_slice_symbol,
         "xschemrc": xschemrc}


def write(kit, folder, table=None):
    """Every file of the kit's xschem folder into folder; the file names written."""
    folder = Path(folder)
    texts = {name: writer(kit, table) for name, writer in FILES.items()}
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
    return sorted(texts)


def netlist(kit, folder, cells, out):
    """xschem's SPICE netlist of each named cell of folder (written by write) into out/CELL.spice, each a
    .subckt of the cell. A cell that xschem can't netlist, or whose netlist is missing, empty or names a
    symbol that is missing, stops it with the cell's name."""
    tech = load(kit)
    _xschem()
    _kit_library(tech)
    folder, out = Path(folder).resolve(), Path(out).resolve()
    for cell in cells:
        text = run_xschem(folder / f"{cell}.sch", folder / "xschemrc", out / f"{cell}.spice", subckt=True)
        if not re.search(rf"^\.subckt {re.escape(cell)}\b", text, re.M) or not re.search(r"^\.ends\b", text, re.M):
            raise KitError(f"xschem wrote no netlist for {cell} ({cell}.spice has no .subckt of it)")
    return [out / f"{cell}.spice" for cell in cells]


def run_xschem(sch, rcfile, target, subckt, driven=None):
    """xschem's netlist of the schematic sch into target, with the set-up rcfile, as a .subckt of its pins or
    as a top level; its text. A run that fails, writes nothing or names a missing symbol stops with the
    schematic's name. xschem's own check of the sheet fails the run, except where it finds an undriven node
    that driven, given the netlist's text, names (a net that a code block on the sheet drives, which xschem
    can't see)."""
    _xschem()
    sch, target = Path(sch).resolve(), Path(target).resolve()
    # xschem exits without a netlist where HOME has no .xschem folder
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    log_file = target.with_suffix(".xschem.log")
    log_file.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "-l", str(log_file), "--rcfile", str(Path(rcfile).resolve()),
               "--tcl", f"set undo_type memory; set top_is_subckt {int(subckt)}", "-o", str(target.parent),
               "-N", target.name, str(sch)]
    try:
        run = subprocess.run(command, cwd=sch.parent, capture_output=True, text=True, timeout=XSCHEM_SECONDS,
                             stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise KitError(f"xschem did not netlist {sch.stem} within {XSCHEM_SECONDS} s") from None
    log = (run.stdout + run.stderr).strip().splitlines()
    text = target.read_text() if target.is_file() else ""
    missing = re.findall(r"^\*\s*(\S+) - +(\S+) +IS MISSING", text, re.M)
    if missing:
        raise KitError(f"xschem's netlist of {sch.stem} misses the symbol of "
                       + ", ".join(f"{name} ({symbol})" for name, symbol in missing))
    if run.returncode != 0:
        errors = re.findall(r"^Error: (.*)$", log_file.read_text() if log_file.is_file() else "", re.M)
        undriven = [re.fullmatch(r"undriven node: (\S+)", error) for error in errors]
        allowed = driven(text) if driven and text else frozenset()
        if not errors or not all(found and found.group(1) in allowed for found in undriven):
            raise KitError(f"xschem failed on {sch.stem} (exit {run.returncode}): "
                           + " / ".join(errors[:5] or log[-5:]))
    if not text.strip():
        raise KitError(f"xschem wrote no netlist for {sch.stem} ({target.name} is "
                       + ("empty" if target.is_file() else "missing") + ")")
    return text


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def read_netlist(text):
    """The .subckt blocks of a SPICE netlist as xschem writes it, {name: Subckt}. Comment lines are skipped and
    + lines continue the line before; an instance is its name, nodes, model and name=value parameters. A line
    that is none of these, an instance outside a .subckt, a .subckt without .ends and a netlist without any
    .subckt are errors."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    found, current = {}, None
    for number, line in lines:
        if line.count("'") % 2:
            raise NetlistError(f"line {number}: a quote that is not closed: {line}")
        words = re.findall(r"(?:[^\s']|'[^']*')+", line)
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"line {number}: a .subckt inside {current.name}" if current
                                   else f"line {number}: a .subckt with no name")
            current = Subckt(words[1], words[2:])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            found[current.name] = current
            current = None
        elif head in (".end",):
            continue
        elif re.match(r"[a-z]\w*$", head) and current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not positional or words[1:1 + len(positional)] != positional:
                raise NetlistError(f"line {number}: an instance with no model, or nodes among its parameters: "
                                   f"{line}")
            current.instances.append(Instance(words[0], positional[:-1], positional[-1], parameters))
        else:
            raise NetlistError(f"line {number}: not an instance, .subckt or .ends: {line}")
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    if not found:
        raise NetlistError("no .subckt in the netlist")
    return found


def picture(kit, cell, folder, path):
    """xschem's drawing of folder/CELL.sch in light colours, as an SVG at path, marked as generated."""
    _xschem()
    folder, path = Path(folder).resolve(), Path(path).resolve()
    path.unlink(missing_ok=True)
    # xschem draws an empty sheet for a file that is not there
    if not (folder / f"{cell}.sch").is_file():
        raise KitError(f"no picture of {cell}: {cell}.sch is not in {folder.name}")
    command = ["xschem", "-q", "-x", "--rcfile", str(folder / "xschemrc"),
               "--tcl", "set undo_type memory; set dark_colorscheme 0", "--svg", "--plotfile", str(path),
               str(folder / f"{cell}.sch")]
    try:
        subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=XSCHEM_SECONDS,
                       stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise KitError(f"xschem did not draw {cell} within {XSCHEM_SECONDS} s") from None
    text = path.read_text() if path.is_file() else ""
    first, _, rest = text.partition("\n")
    if not first.startswith("<svg") or "</svg>" not in rest:
        raise KitError(f"xschem drew no picture of {cell} ({path.name})")
    # an XML comment may not hold a double hyphen, so the command is named by its make target
    path.write_text(f"{first}\n<!-- {cell}, {kit}: drawn by xschem from xschem/{kit}/{cell}.sch; generated by "
                    f"elmpac.schematic (make pictures) -->\n{rest}")
    return path


def _xschem():
    if shutil.which("xschem") is None:
        raise KitError("xschem is not on PATH: the schematic netlists are written by xschem (3.4 or later); "
                       "install it, or put it on PATH")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("kits", nargs="+")
    parser.add_argument("--out", default=None, help="the folder to write; xschem/KIT in the project by default "
                                                    "(only with one kit)")
    parser.add_argument("--svg", metavar="CELL", help="draw the committed schematic of CELL as docs/KIT_CELL.svg "
                                                      "in place of writing the folder")
    args = parser.parse_args(argv)
    if args.out and len(args.kits) != 1:
        parser.error("--out takes one kit")
    try:
        for kit in args.kits:
            folder = Path(args.out) if args.out else PROJECT / "xschem" / kit
            if args.svg:
                if args.svg not in SCHEMATICS:
                    raise KitError(f"no cell called {args.svg!r}; the cells are {', '.join(SCHEMATICS)}")
                drawn = picture(kit, args.svg, folder, PROJECT / "docs" / f"{kit}_{args.svg}.svg")
                print(f"elmpac.schematic: {kit}: drew {drawn}")
                continue
            names = write(kit, folder)
            print(f"elmpac.schematic: {kit}: wrote {', '.join(names)} into {folder}")
    except KitError as error:
        print(f"elmpac.schematic: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
