"""Writes every layout and schematic netlist of a kit into build/KIT/."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import schematic
from .blocks import pipeline
from .tech import KitError, load, sizes

LAYOUTS = {"pipeline_cell": pipeline.draw}


def write_layout(tech, name, shapes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    shapes.write(tech, layout, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def build(kit, out):
    tech, table = load(kit), sizes(kit)
    out = Path(out)
    for name, draw in LAYOUTS.items():
        cell = draw(tech, table)
        write_layout(tech, name, cell.shapes, out / "gds" / f"{name}.gds")
    for name, write in schematic.SCHEMATICS.items():
        path = out / "netlist" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(write(kit))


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
