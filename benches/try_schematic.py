#!/usr/bin/env python3
"""Run a primitive bench standalone on a schematic netlist with plain ngspice.

    python3 benches/try_schematic.py benches/prim_tgate_ron.sp --kit sky130 --corner ss_hot
    python3 benches/try_schematic.py benches/prim_mim_cap.sp --kit sg13g2 --netlist build/sg13g2/netlist/prim_mim.spice

Like signoff, it puts the models, the supply, the temperature and the cells after the deck's title
line and drops the deck's own .lib and .include lines. Each run gets a fresh folder under /tmp.
Without --netlist it uses its own copies of prim_tgate and prim_mim. It prints the figures and
exits non-zero when ngspice reports an error or the deck prints no figure.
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

# The corners of signoff/primitives_*.limits.toml that the tries use
CORNERS = {
    "sky130": {
        "tt": dict(process="tt", vdd=1.8, temp=27, rc="nom"),
        "ss_hot": dict(process="ss", vdd=1.62, temp=70, rc="high"),
        "ff_hot": dict(process="ff", vdd=1.98, temp=70, rc="low"),
    },
    "sg13g2": {
        "tt": dict(process="tt", vdd=1.2, temp=27, rc="typ"),
        "ss_hot": dict(process="ss", vdd=1.08, temp=70, rc="wcs"),
        "ff_hot": dict(process="ff", vdd=1.32, temp=70, rc="bcs"),
    },
}

CELLS = {
    "sky130": """\
.subckt prim_tgate a b gn gp vdd vss
XMN a gn b vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4
XMP a gp b vdd sky130_fd_pr__pfet_01v8 W=12 L=0.16 nf=4
.ends prim_tgate
.subckt prim_mim top vss
XC top vss sky130_fd_pr__cap_mim_m3_1 W=12.16 L=10.615 MF=1
.ends prim_mim
""",
    "sg13g2": """\
.subckt prim_tgate a b gn gp vdd vss
XMN a gn b vss sg13_lv_nmos w=6u l=0.13u ng=2
XMP a gp b vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends prim_tgate
.subckt prim_mim top vss
XC top vss cap_cmim w=13.2u l=13.275u
.ends prim_mim
""",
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


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--kit", choices=sorted(CORNERS), default="sky130")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--netlist", action="append", default=[], help="a cell netlist in place of the copies")
    args = ap.parse_args()

    corner = CORNERS[args.kit].get(args.corner)
    if corner is None:
        sys.exit(f"no corner {args.corner} for {args.kit}: {', '.join(CORNERS[args.kit])}")

    with open(args.deck) as f:
        title, *body = f.read().splitlines()
    body = [l for l in body if not re.match(r"\s*\.(lib|include|inc)\b", l, re.IGNORECASE)]

    run_dir = tempfile.mkdtemp(prefix=f"elmpac_{os.path.basename(args.deck).split('.')[0]}_", dir="/tmp")
    cells = "".join(open(p).read() for p in args.netlist) if args.netlist else CELLS[args.kit]
    with open(os.path.join(run_dir, "cells.spice"), "w") as f:
        f.write(cells)
    header = models(args.kit, corner) + [
        f".param vdd={corner['vdd']}",
        f".temp {corner['temp']}",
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
    print(f"{args.kit} {args.corner} ({corner['process']}, vdd {corner['vdd']} V, {corner['temp']} C), in {run_dir}")
    for name, value in figures:
        print(f"{name} = {value}")
    for line in errors:
        print(f"ngspice: {line.strip()}", file=sys.stderr)
    if proc.returncode or errors or not figures:
        sys.exit(1)


if __name__ == "__main__":
    main()
