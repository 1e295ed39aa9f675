#!/usr/bin/env python3
"""Run a bench deck alone on a schematic netlist with plain ngspice.

    .venv/bin/python benches/try_schematic.py benches/prim_tgate_ron.sp --kit sky130 --corner ss_hot
    .venv/bin/python benches/try_schematic.py benches/review/settling_ss.spice --corner ss_hot --temp 27 \\
        --netlist build/sky130/netlist/pipeline_cell.spice

Like signoff, it puts the models, the supply, the temperature and the cells after the deck's title
line and drops the deck's own .lib and .include lines. Each run gets a fresh folder in the system's
temporary folder. Without --netlist the cells that the deck instantiates come from elmpac.schematic.
It prints the figures and exits non-zero when ngspice reports an error, when the deck prints no figure,
when PDK_ROOT is unset or when the kit or corner is unknown.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT") or sys.exit("try_schematic: PDK_ROOT is not set")
SKY130_LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined"
SG13G2_TECH = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice"

# The corners of signoff/pipeline_*.limits.toml that the tries use
CORNERS = {
    "sky130": {
        "tt": dict(process="tt", vdd=1.8, temp=27, rc="nom"),
        "ss_hot": dict(process="ss", vdd=1.62, temp=70, rc="high"),
        "ff_hot": dict(process="ff", vdd=1.98, temp=70, rc="low"),
        "sf_hot": dict(process="sf", vdd=1.62, temp=70, rc="nom"),
        "fs_hot": dict(process="fs", vdd=1.62, temp=70, rc="nom"),
    },
    "sg13g2": {
        "tt": dict(process="tt", vdd=1.2, temp=27, rc="typ"),
        "ss_hot": dict(process="ss", vdd=1.08, temp=70, rc="wcs"),
        "ff_hot": dict(process="ff", vdd=1.32, temp=70, rc="bcs"),
        "sf_hot": dict(process="sf", vdd=1.08, temp=70, rc="typ"),
        "fs_hot": dict(process="fs", vdd=1.08, temp=70, rc="typ"),
    },
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


def models(kit, corner):
    if kit == "sky130":
        lines = [f".lib {SKY130_LIB}/sky130.lib.spice {corner['process']}"]
        # The combined library gives every process corner nominal res and cap.
        if corner["rc"] != "nom":
            for part in ("res", "cap"):
                lines.append(f".include {SKY130_LIB}/continuous/parameters_{part}_{corner['rc']}.spice")
        return lines
    return [
        f".lib {SG13G2_TECH}/models/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {SG13G2_TECH}/models/cornerCAP.lib cap_{corner['rc']}",
    ]


def schematic_cells(kit, body):
    from elmpac.schematic import SCHEMATICS
    used = {word.lower() for line in body if line.lstrip().lower().startswith("x") for word in line.split()}
    return "".join(SCHEMATICS[name](kit) for name in SCHEMATICS if name in used)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--kit", choices=sorted(CORNERS), default="sky130")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    ap.add_argument("--netlist", action="append", default=[], help="a cell netlist in place of elmpac.schematic's")
    args = ap.parse_args()

    corner = CORNERS[args.kit].get(args.corner)
    if corner is None:
        sys.exit(f"no corner {args.corner} for {args.kit}: {', '.join(CORNERS[args.kit])}")
    temp = corner["temp"] if args.temp is None else args.temp

    with open(args.deck) as f:
        title, *body = f.read().splitlines()
    body = [l for l in body if not re.match(r"\s*\.(lib|include|inc)\b", l, re.IGNORECASE)]

    run_dir = tempfile.mkdtemp(prefix=f"elmpac_{os.path.basename(args.deck).split('.')[0]}_")
    cells = "".join(open(p).read() for p in args.netlist) if args.netlist else schematic_cells(args.kit, body)
    with open(os.path.join(run_dir, "cells.spice"), "w") as f:
        f.write(cells)
    header = models(args.kit, corner) + [
        f".param vdd={corner['vdd']}",
        f".temp {temp:g}",
        ".include cells.spice",
    ]
    with open(os.path.join(run_dir, "run.sp"), "w") as f:
        f.write("\n".join([title] + header + body) + "\n")

    env = dict(os.environ)
    if args.kit == "sg13g2":
        shutil.copy(os.path.join(SG13G2_TECH, ".spiceinit"), run_dir)
        env.update(PDK="ihp-sg13g2")

    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=env,
                          capture_output=True, text=True, timeout=600)
    log = proc.stdout + proc.stderr
    with open(os.path.join(run_dir, "run.log"), "w") as f:
        f.write(log)

    figures = [m.groups() for m in map(FIGURE.match, proc.stdout.splitlines()) if m]
    errors = [l for l in log.splitlines() if ERROR.search(l)]
    print(f"{args.kit} {args.corner} ({corner['process']}, vdd {corner['vdd']} V, {temp:g} C), in {run_dir}")
    for name, value in figures:
        print(f"{name} = {value}")
    for line in errors:
        print(f"ngspice: {line.strip()}", file=sys.stderr)
    if not figures:
        print("try_schematic: the deck printed no figure", file=sys.stderr)
    if proc.returncode or errors or not figures:
        sys.exit(1)


if __name__ == "__main__":
    main()
