#!/usr/bin/env python3
"""Run a bench deck alone on a schematic netlist with plain ngspice.

    .venv/bin/python benches/try_schematic.py benches/prim_tgate_ron.sp --kit sky130 --corner ss_hot
    .venv/bin/python benches/try_schematic.py benches/review/settling_ss.spice --corner ss_hot --temp 27 \\
        --netlist build/sky130/netlist/pipeline_cell.spice

Like signoff, it puts the models, the supply, the temperature and the cells after the deck's title
line and drops the deck's own .lib and .include lines and its own copies of those cells
(elmpac.study.assemble). Each run gets a fresh folder in the system's temporary folder, which is kept. Without --netlist the cells that the deck
instantiates are netlisted by xschem from the schematics that elmpac.schematic writes from the kit's sizes
table, in a folder of their own beside the run's. It prints the figures and exits non-zero when ngspice reports
an error, when the deck prints no figure, when PDK_ROOT is unset or when the kit or corner is unknown.
"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from elmpac import devices, schematic, study, tech


def schematic_cells(kit, body):
    used = {word.lower() for line in body if line.lstrip().lower().startswith("x") for word in line.split()}
    names = [name for name in schematic.SCHEMATICS if name in used]
    folder = Path(tempfile.mkdtemp(prefix="elmpac_schematic_"))
    schematic.write(kit, folder / "xschem")
    return "".join(path.read_text() for path in schematic.netlist(kit, folder / "xschem", names, folder / "netlist"))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--kit", choices=tech.kits(), default="sky130")
    ap.add_argument("--corner", default="tt", help="a corner of signoff/pipeline_KIT.limits.toml, ss_cold, "
                    "or a crossing (ff_lowvdd, ss_lowrc, ff_highrc)")
    ap.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    ap.add_argument("--netlist", action="append", default=[], help="a cell netlist in place of elmpac.schematic's")
    args = ap.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("try_schematic: PDK_ROOT is not set")

    corners = {**devices.corners(args.kit), **devices.crossings(args.kit)}
    corner = corners.get(args.corner)
    if corner is None:
        sys.exit(f"no corner {args.corner} for {args.kit}: {', '.join(corners)}")
    text = open(args.deck).read()
    cells = "".join(open(path).read() for path in args.netlist) if args.netlist else \
        schematic_cells(args.kit, text.splitlines()[1:])
    temp = corner.temp if args.temp is None else args.temp
    folder, stdout, errors, code = study.ngspice(args.kit, study.assemble(args.kit, corner, text, [cells], temp),
                                                 prefix=f"elmpac_{os.path.basename(args.deck).split('.')[0]}")

    figures = study.FIGURE.findall(stdout)
    print(f"{args.kit} {args.corner} ({corner.process}, vdd {corner.vdd:g} V, {temp:g} C, "
          f"res {corner.res or 'nominal'}, cap {corner.cap or 'nominal'}), in {folder}")
    for name, value in figures:
        print(f"{name} = {value}")
    for line in errors:
        print(f"ngspice: {line}", file=sys.stderr)
    if not figures:
        print("try_schematic: the deck printed no figure", file=sys.stderr)
    if code or errors or not figures:
        sys.exit(1)


if __name__ == "__main__":
    main()
