"""The slice's pin list, as its LEF abstract will give it: each port's direction, use, conductor and box in um
from the lower left corner of the boundary.

    python -m elmpac.views.pins sky130 sg13g2     rewrite lef/KIT/pipeline_slice.pins
"""

import sys
from pathlib import Path

from .. import benches, tech
from ..blocks import pipeline
from ..geometry import new_layout
from ..schematic import direction

PROJECT = Path(__file__).resolve().parent.parent.parent
SOURCE = PROJECT / "lef"
DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}
USES = {"vdd": "power", "vss": "ground", pipeline.PWELL_PORT: "ground"}


def pin_list(kit, table=None):
    """The text of the slice's pin list, from the kit's sizes table or the one given."""
    kit_tech = tech.load(kit)
    table = tech.sizes(kit) if table is None else table
    drawn = pipeline.draw_slice(kit_tech, table, new_layout())
    ports = pipeline.slice_ports(table["pipeline_cell"])
    names = [pin.name for pin in drawn.pins]
    if names != ports:
        raise tech.KitError(f"the slice's pins {names} are not its ports {ports}")

    def um(value):
        return f"{value / 1000:.3f}"

    lines = [f"# pipeline_slice pins, {kit}: written by elmpac.views.pins from the slice's layout.",
             f"# Generated: run python -m elmpac.views.pins {kit} rather than editing.",
             "# Boxes in um from the lower left corner of the boundary. Signal pins reach the boundary.",
             f"size {um(drawn.box.width)} {um(drawn.box.height)}",
             "# name direction use layer left bottom right top"]
    for pin in drawn.pins:
        box = pin.box
        lines.append(" ".join([pin.name, DIRECTIONS[direction(pin.name)], USES.get(pin.name, "signal"),
                               pin.conductor, um(box.left), um(box.bottom), um(box.right), um(box.top)]))
    return "\n".join(lines) + "\n"


def written(kit, table=None, folder=None):
    """{path: text} of the kit's pin lists, in lef/KIT or folder."""
    folder = SOURCE / kit if folder is None else Path(folder)
    return {folder / "pipeline_slice.pins": pin_list(kit, table)}


def main(argv=None):
    return benches.command(argv, __doc__, written, "views.pins", "pin lists")


if __name__ == "__main__":
    sys.exit(main())
