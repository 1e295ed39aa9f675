"""The storage cell's benches for each kit, written from one source.

benches/NAME.sp holds each bench of the storage cell with the cell's wells on vdd and 0, as on a kit whose cell
has the eight common ports. This writes benches/KIT/NAME.sp with the kit's own port list and the well biases of
its sizes table: the n-wells on a rail vnw at VDD less nwell_below_vdd, and, where the write nmos sits in an
isolated p-well, that well on a rail vpw at pwell_above_vss. Both levels follow the corner's supply, as a bias
generator on the chip would.

    python -m elmpac.benches [KIT ...]      writes benches/KIT/*.sp
    python -m elmpac.benches --check        exits 1 when a written bench differs from what this writes
"""

import argparse
import re
import sys
from pathlib import Path

from . import tech
from .blocks import pipeline

PROJECT = Path(__file__).resolve().parents[1]
SOURCE = PROJECT / "benches"
CELL_BENCHES = ("settling", "droop", "noise", "pedestal", "transfer", "read")
SUPPLY = re.compile(r"^vdd vdd 0 \{vdd\}$", re.M)
INSTANCE = re.compile(r"^(x\S+ (?:\S+ ){6})vdd 0 pipeline_cell$", re.M)
NWELL, PWELL = "vnw", pipeline.PWELL_PORT


class BenchError(tech.KitError):
    pass


def text(kit, name, table, source=None):
    """The bench NAME for KIT's storage cell with sizes entry TABLE; source is the bench's text (default: read
    from benches/NAME.sp)."""
    if source is None:
        path = SOURCE / f"{name}.sp"
        if not path.is_file():
            raise BenchError(f"no bench source benches/{name}.sp")
        source = path.read_text()
    ports = pipeline.ports(table)
    if len(SUPPLY.findall(source)) != 1:
        raise BenchError(f"benches/{name}.sp needs exactly one supply line 'vdd vdd 0 {{vdd}}'")
    if not INSTANCE.search(source):
        raise BenchError(f"benches/{name}.sp instantiates no pipeline_cell on 'vdd 0' after its six signal ports")
    if re.search(r"\bpipeline_cell\b", INSTANCE.sub("", source).split("\n", 1)[1]):
        raise BenchError(f"benches/{name}.sp has a pipeline_cell line that is not on 'vdd 0' after six signal ports")
    wells = f"{NWELL} 0" + (f" {PWELL}" if PWELL in ports else "")
    below = float(table.get("nwell_below_vdd", 0.0))
    rails = ["* the wells' bias rails, from the sizes table; each follows the corner's supply",
             f"v{NWELL} {NWELL} 0 {{vdd-{below:g}}}" if below else f"v{NWELL} {NWELL} 0 {{vdd}}"]
    if PWELL in ports:
        rails.append(f"v{PWELL} {PWELL} 0 {float(table.get('pwell_above_vss', 0.0)):g}")
    title, body = source.split("\n", 1)
    body = SUPPLY.sub(lambda match: "\n".join([match.group(0), *rails]), body)
    body = INSTANCE.sub(lambda match: f"{match.group(1)}{wells} pipeline_cell", body)
    note = (f"* Written by `python -m elmpac.benches {kit}` from benches/{name}.sp and sizes_{kit}.toml; "
            "rerun it rather than editing.")
    return f"{title}\n{note}\n{body}"


def written(kit):
    """{path: text} of every cell bench of the kit."""
    table = tech.sizes(kit)["pipeline_cell"]
    return {SOURCE / kit / f"{name}.sp": text(kit, name, table) for name in CELL_BENCHES}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("kits", nargs="*")
    ap.add_argument("--check", action="store_true", help="compare the written benches, write nothing")
    args = ap.parse_args(argv)
    try:
        kits = args.kits or tech.kits()
        for kit in kits:
            tech.load(kit)
        stale = []
        for kit in kits:
            for path, wanted in written(kit).items():
                if args.check:
                    if not path.is_file() or path.read_text() != wanted:
                        stale.append(str(path.relative_to(PROJECT)))
                else:
                    path.parent.mkdir(exist_ok=True)
                    path.write_text(wanted)
    except tech.KitError as error:
        print(f"benches: {error}", file=sys.stderr)
        return 2
    if stale:
        print("benches: written benches differ from their source; run python -m elmpac.benches: "
              + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
