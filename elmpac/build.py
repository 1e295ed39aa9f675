"""Writes every layout and schematic netlist of a kit into build/KIT/."""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from . import schematic
from .blocks import pipeline, primitive_cells
from .tech import KitError, load, sizes


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def build(kit, out):
    tech, table = load(kit), sizes(kit)
    out = Path(out)
    layout = new_layout()
    pipeline.draw(tech, table).shapes.write(tech, layout, "pipeline_cell")
    write(layout, out / "gds" / "pipeline_cell.gds")
    for name, draw in primitive_cells.CELLS.items():
        layout = new_layout()
        cell = draw(tech, table, layout)
        write(layout, out / "gds" / f"{name}.gds")
        if cell.rings:
            rings = [{"name": ring, "layer": list(tech.layer(role)), "inside": [x / 1000, y / 1000]}
                     for ring, role, (x, y) in cell.rings]
            (out / "gds" / f"{name}.rings.json").write_text(json.dumps(rings, indent=1) + "\n")
    for name, writer in schematic.SCHEMATICS.items():
        path = out / "netlist" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(writer(kit))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    try:
        build(args.kit, args.out or f"build/{args.kit}")
    except KitError as error:
        print(f"elmpac.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
