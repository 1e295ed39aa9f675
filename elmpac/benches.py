"""The storage cell's testbenches for each kit, written from one source per bench.

benches/NAME.sp holds the stimulus and measurement code of each bench, with the cell's wells on vdd and 0, as on
a kit whose cell has the eight common ports. This writes benches/KIT/NAME.sch, an xschem testbench that places
the kit's pipeline_cell symbol with the kit's own port list and carries the code unchanged in two code blocks,
and draws the well biases of the sizes table as sources: the n-wells on a rail vnw at VDD less nwell_below_vdd,
and, where the write nmos sits in an isolated p-well, that well on a rail vpw at pwell_above_vss. Both levels
follow the corner's supply, as a bias generator on the chip would. The build netlists the testbenches with
xschem into build/KIT/benches/NAME.spice, which signoff runs.

    python -m elmpac.benches [KIT ...]      writes benches/KIT/*.sch and benches/KIT/xschemrc
    python -m elmpac.benches --check        exits 1 when a written testbench differs from what this writes
"""

import argparse
import re
import sys
from pathlib import Path

from . import schematic, tech
from .blocks import pipeline

PROJECT = Path(__file__).resolve().parents[1]
SOURCE = PROJECT / "benches"
CELL_BENCHES = ("settling", "droop", "noise", "pedestal", "transfer", "read")
SUPPLY = re.compile(r"^vdd vdd 0 \{vdd\}$", re.M)
INSTANCE = re.compile(r"^(x\S+ (?:\S+ ){6})vdd 0 pipeline_cell$", re.M)
NWELL, PWELL = "vnw", pipeline.PWELL_PORT
RAILS_NOTE = "* the wells' bias rails, from the sizes table; each follows the corner's supply"


class BenchError(tech.KitError):
    pass


def text(kit, name, table, source=None):
    """The bench NAME for KIT's storage cell with sizes entry TABLE; source is the bench's text (default: read
    from benches/NAME.sp)."""
    source = _source(name, source)
    ports = pipeline.ports(table)
    if len(SUPPLY.findall(source)) != 1:
        raise BenchError(f"benches/{name}.sp needs exactly one supply line 'vdd vdd 0 {{vdd}}'")
    if not INSTANCE.search(source):
        raise BenchError(f"benches/{name}.sp instantiates no pipeline_cell on 'vdd 0' after its six signal ports")
    if re.search(r"\bpipeline_cell\b", INSTANCE.sub("", source).split("\n", 1)[1]):
        raise BenchError(f"benches/{name}.sp has a pipeline_cell line that is not on 'vdd 0' after six signal ports")
    wells = f"{NWELL} 0" + (f" {PWELL}" if PWELL in ports else "")
    below = float(table.get("nwell_below_vdd", 0.0))
    rails = [RAILS_NOTE,
             f"v{NWELL} {NWELL} 0 {{vdd-{below:g}}}" if below else f"v{NWELL} {NWELL} 0 {{vdd}}"]
    if PWELL in ports:
        rails.append(f"v{PWELL} {PWELL} 0 {float(table.get('pwell_above_vss', 0.0)):g}")
    title, body = source.split("\n", 1)
    body = SUPPLY.sub(lambda match: "\n".join([match.group(0), *rails]), body)
    body = INSTANCE.sub(lambda match: f"{match.group(1)}{wells} pipeline_cell", body)
    note = (f"* Written by `python -m elmpac.benches {kit}` from benches/{name}.sp and sizes_{kit}.toml; "
            "rerun it rather than editing.")
    return f"{title}\n{note}\n{body}"


def _source(name, source):
    if source is None:
        path = SOURCE / f"{name}.sp"
        if not path.is_file():
            raise BenchError(f"no bench source benches/{name}.sp")
        source = path.read_text()
    return source


def _code(words):
    """Text as the value of an xschem attribute: braces and double quotes escaped."""
    if "\\" in words:
        raise BenchError("a bench's code may not hold a backslash, which xschem would read as an escape")
    return words.replace('"', '\\\\"').replace("{", "\\{").replace("}", "\\}")


# the testbench sheet: cells four to a row, the rails on the left, the code below
CELL_PITCH = (400, 300)
CELLS_PER_ROW = 4


def testbench(kit, name, table, source=None, setup=None, results=(), comment=None):
    """The xschem testbench NAME for KIT's storage cell of sizes entry TABLE; source is the bench's code
    (default: read from benches/NAME.sp). A harness that runs the testbench itself (CACE) adds its own models
    and cells as setup, a third code block, and its result lines just before .endc."""
    deck = text(kit, name, table, _source(name, source))
    title, _, *body = deck.splitlines()
    if sum(line.strip().lower() == ".control" for line in body) != 1 or \
            sum(line.strip().lower() == ".endc" for line in body) != 1:
        raise BenchError(f"benches/{name}.sp needs exactly one .control section")
    start = next(index for index, line in enumerate(body) if line.strip().lower() == ".control")
    end = next(index for index, line in enumerate(body) if line.strip().lower() == ".endc")
    if end < start or any(line.strip() and line.strip().lower() != ".end" for line in body[end + 1:]):
        raise BenchError(f"benches/{name}.sp may hold only .end after its .control section")
    ports = pipeline.ports(table)
    cells, rails, stimulus = [], [], []
    for line in body[:start]:
        words = line.split()
        if words and words[-1] == "pipeline_cell":
            cells.append((words[0], words[1:-1]))
        elif words[:1] in ([f"v{NWELL}"], [f"v{PWELL}"]):
            rails.append(words)
        elif line.startswith(RAILS_NOTE):
            continue
        else:
            stimulus.append(line)
    while stimulus and not stimulus[0].strip():
        stimulus.pop(0)
    stimulus.insert(0, f"* {title}")

    sheet = schematic.Sheet()
    sheet.text(title, -400, -260, 0.6)
    sheet.text("the wells' bias rails, from the sizes table", -400, -160)
    for index, (rail, node, ground, value) in enumerate(rails):
        x, y = -300, -60 + 150 * index
        sheet.instance("vsource.sym", x, y, {"name": rail, "value": f'"{_code(value)}"', "savecurrent": "false"})
        sheet.label(x, y - 30, node, right=False)
        sheet.label(x, y + 30, ground, right=False)
    places = schematic.cell_pin_places(ports)
    for index, (instance, nets) in enumerate(cells):
        x = CELL_PITCH[0] * (index % CELLS_PER_ROW) + 200
        y = CELL_PITCH[1] * (index // CELLS_PER_ROW)
        sheet.instance("pipeline_cell.sym", x, y, {"name": instance})
        for port, net in zip(ports, nets):
            px, py = places[port]
            outer = px - 20 if px < 0 else px + 20
            sheet.wire(x + px, y + py, x + outer, y + py, net)
            sheet.label(x + outer, y + py, net, right=px > 0)
    below = CELL_PITCH[1] * ((len(cells) + CELLS_PER_ROW - 1) // CELLS_PER_ROW) + 100
    sheet.instance("code_shown.sym", -400, below, {
        "name": "stimulus", "only_toplevel": "true", "value": f'"{_code(chr(10).join(stimulus).rstrip())}"'})
    measurement = [*body[start:end], *results, body[end]]
    sheet.instance("code_shown.sym", 1000, below, {
        "name": "measurement", "only_toplevel": "true", "value": f'"{_code(chr(10).join(measurement))}"'})
    if setup is not None:
        sheet.instance("code_shown.sym", -400, -700, {
            "name": "setup", "only_toplevel": "true", "value": f'"{_code(setup.rstrip())}"'})
    if comment is not None:
        return sheet.write(comment)
    comment = (f"* {name} testbench of the storage cell, {kit}: written by elmpac.benches from benches/{name}.sp "
               f"and sizes_{kit}.toml.\n* Generated: run make benches (python -m elmpac.benches {kit}) rather "
               "than editing.")
    return sheet.write(comment)


def xschemrc(kit):
    """The testbenches' set-up: the cells' own folder, which sources the kit's."""
    return "\n".join([
        f"# xschemrc, {kit} testbenches: written by elmpac.benches. Generated: run make benches rather than editing.",
        f"source [file dirname [info script]]/../../xschem/{kit}/xschemrc",
    ]) + "\n"


def written(kit, table=None, folder=None):
    """{path: text} of every testbench of the kit's storage cell and of their xschemrc, in benches/KIT or
    folder, from the kit's sizes table or the one given."""
    table = (tech.sizes(kit) if table is None else table)["pipeline_cell"]
    folder = SOURCE / kit if folder is None else Path(folder)
    files = {folder / f"{name}.sch": testbench(kit, name, table) for name in CELL_BENCHES}
    files[folder / "xschemrc"] = xschemrc(kit)
    return files


def driven_nets(deck):
    """The nets that a deck's sources and passives join, outside the placed cells; xschem's check of a
    testbench can't see these drivers, which sit in its code block."""
    nets = set()
    for line in deck.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0].lower() in "vibrlcegfh" and not line.startswith(("*", "+")):
            nets.update(words[1:3])
    return frozenset(nets)


def netlist(kit, folder, rcfile, out, names=CELL_BENCHES):
    """xschem's netlist of each testbench folder/NAME.sch into out/NAME.spice, with the cells' set-up rcfile; a
    netlist that lacks a placed cell or the .control section stops it with the bench's name."""
    paths = []
    for name in names:
        deck = schematic.run_xschem(Path(folder) / f"{name}.sch", rcfile, Path(out) / f"{name}.spice",
                                    subckt=False, driven=driven_nets)
        if not re.search(r"^x\S+ .* pipeline_cell$", deck, re.M) or not re.search(r"^\.endc$", deck, re.M):
            raise BenchError(f"xschem's netlist of the {name} testbench has no pipeline_cell or no .control section")
        paths.append(Path(out) / f"{name}.spice")
    return paths


def update(files, check=False):
    """Writes each {path: text}, or with check writes nothing and returns the paths, relative to the project,
    whose file is missing or differs."""
    stale = []
    for path, wanted in files.items():
        if check:
            if not path.is_file() or path.read_text() != wanted:
                stale.append(str(path.relative_to(PROJECT)))
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(wanted)
    return stale


def command(argv, doc, written_of, name, what, errors=(tech.KitError,)):
    """The command line shared by the generators: write every kit's files (written_of(kit)), or with --check
    exit 1 naming those that differ."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("kits", nargs="*")
    ap.add_argument("--check", action="store_true", help="compare the written files, write nothing")
    args = ap.parse_args(argv)
    try:
        kits = args.kits or tech.kits()
        for kit in kits:
            tech.load(kit)
        stale = [path for kit in kits for path in update(written_of(kit), args.check)]
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    if stale:
        print(f"{name}: written {what} differ from their source; run python -m elmpac.{name}: " + ", ".join(stale),
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return command(argv, __doc__, written, "benches", "testbenches")


if __name__ == "__main__":
    sys.exit(main())
