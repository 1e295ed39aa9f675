"""Writes the layouts, xschem schematics and schematic netlists of a kit into build/KIT/, every cell or the ones
named: gds/CELL.gds, xschem/ (every file of the kit's xschem folder, as elmpac.schematic writes it),
netlist/CELL.spice, which xschem writes from the schematic, and benches/ (the storage cell's testbenches, as
elmpac.benches writes them, and the decks that xschem writes from them, NAME.spice) and cace/ (the storage
cell's CACE datasheet and its templates, as elmpac.cace writes them) and lef/ (the slice's pin list, as
elmpac.views.pins writes it)."""

import argparse
import json
import shutil
import sys
import tempfile
from pathlib import Path

from . import benches, cace, schematic
from .blocks import pipeline, primitive_cells
from .geometry import new_layout
from .tech import KitError, check_sizes, load, read, sizes
from .views import pins

PROJECT = Path(__file__).resolve().parent.parent


def pipeline_cell(tech, table, layout):
    drawn = pipeline.draw(tech, table)
    return primitive_cells.TestCell(drawn.shapes.write(tech, layout, "pipeline_cell"), drawn.box)


CELLS = {"pipeline_cell": pipeline_cell, "pipeline_slice": pipeline.draw_slice, **primitive_cells.CELLS}


def um(box):
    return [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]


def write_cell(tech, table, name, folder):
    """A cell's GDS and its rings list where it has rings, into folder."""
    layout = new_layout()
    cell = CELLS[name](tech, table, layout)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{name}.gds"))
    if cell.rings:
        rings = [{"name": ring.name, "layer": list(tech.layer("tap")),
                  "inside": [ring.inner.center[0] / 1000, ring.inner.center[1] / 1000],
                  "inner": um(ring.inner), "outer": um(ring.outer)} for ring in cell.rings]
        (folder / "gds" / f"{name}.rings.json").write_text(json.dumps(rings, indent=1) + "\n")


def build(kit, out, cells=None, table=None):
    """Every cell, or the named ones, into out, from the kit's sizes table or the one given (checked against the
    kit first), whose schematics' headers then say so. The files are written to a folder beside out first and
    moved into place only when all of them are made, so a failed build leaves out as it was."""
    tech = load(kit)
    given = table is not None
    table = check_sizes(tech, table, f"sizes table given for {kit}") if given else sizes(kit)
    names = list(CELLS) if cells is None else cells
    for name in names:
        if name not in CELLS:
            raise KitError(f"no cell called {name!r}; the cells are {', '.join(CELLS)}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    stage = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    stage.chmod(0o755)
    try:
        for name in names:
            write_cell(tech, table, name, stage)
        schematic.write(kit, stage / "xschem", table if given else None)
        schematic.netlist(kit, stage / "xschem", names, stage / "netlist")
        benches.update(benches.written(kit, table, stage / "benches"))
        benches.netlist(kit, stage / "benches", stage / "xschem" / "xschemrc", stage / "benches")
        benches.update(cace.written(kit, table, stage / "cace"))
        benches.update(pins.written(kit, table, stage / "lef"))
        if cells is None:
            if out.exists():
                shutil.rmtree(out)
            stage.rename(out)
            return
        for name in names:
            (out / "gds" / f"{name}.rings.json").unlink(missing_ok=True)
        for path in sorted(path for path in stage.rglob("*") if path.is_file()):
            target = out / path.relative_to(stage)
            target.parent.mkdir(parents=True, exist_ok=True)
            path.replace(target)
    finally:
        shutil.rmtree(stage, ignore_errors=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--out", default=None, help="the build folder; build/KIT in the project by default")
    parser.add_argument("--cell", action="append", help="build only this cell (may be given more than once)")
    parser.add_argument("--sizes", default=None, help="a sizes table to build from in place of the kit's own")
    args = parser.parse_args(argv)
    try:
        if args.sizes and not Path(args.sizes).is_file():
            raise KitError(f"no sizes table {args.sizes}")
        table = read(args.sizes) if args.sizes else None
        build(args.kit, args.out or PROJECT / "build" / args.kit, args.cell, table)
    except (KitError, ValueError) as error:
        print(f"elmpac.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
