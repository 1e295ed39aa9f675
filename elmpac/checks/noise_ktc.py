"""The storage cell's noise figures against kT/C of the storage node, summed from the extracted netlist.

    python -m elmpac.checks.noise_ktc KIT [--signoff build/signoff]

At each corner of a signoff run of pipeline_KIT, ktc_uv must lie within 10 % of sqrt(kT/C) of the summed node,
and noise_uv / ktc_uv inside the band that the noise factors and conductance shares give over the three levels.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import devices as corner_table, sizing
from . import storage_node
from .storage_node import CheckError

TOLERANCE = 0.10
BENCH = "noise"


@dataclass
class Verdict:
    corner: str
    ktc_uv: float
    expected_uv: float
    noise_uv: float
    band: tuple
    node_ff: float

    @property
    def deviation(self):
        return self.ktc_uv / self.expected_uv - 1

    @property
    def ratio(self):
        return self.noise_uv / self.ktc_uv

    @property
    def ktc_ok(self):
        return abs(self.deviation) <= TOLERANCE

    @property
    def ratio_ok(self):
        return self.band[0] <= self.ratio <= self.band[1]

    def line(self):
        return (f"{self.corner}: ktc_uv {self.ktc_uv:.2f} against {self.expected_uv:.2f} uV from {self.node_ff:.1f} fF "
                f"({100 * self.deviation:+.1f} %, at most 10 %) {'pass' if self.ktc_ok else 'FAIL'}; "
                f"noise_uv / ktc_uv {self.ratio:.3f} in {self.band[0]:.3f} to {self.band[1]:.3f} "
                f"{'pass' if self.ratio_ok else 'FAIL'}")


def expected(node, corner):
    """(worst sqrt(kT/C) over the three levels in uV, the least C in fF)."""
    temp = node.corner(corner)["temp"]
    least = min(node.node(corner, level, writing=False).total_ff for level in node.levels(corner))
    return storage_node.kt_over_c_uv(temp, least), least


def switch_factor(node, corner, level):
    """The write switch's noise factor at a level: each device's weighted by its share of the conductance."""
    parts = []
    for name in ("write_n", "write_p"):
        device, kind = getattr(node.candidate, name), sizing.KIND[name]
        parts.append((sizing.conductance(node.devices, device, kind, corner, level,
                                         sizing.bias_of(node.candidate, name)),
                      node.devices.at(kind, device.l, corner, "noise_factor", level)))
    total = sum(conductance for conductance, _ in parts)
    if not total > 0:
        raise CheckError(f"{node.kit} {corner}: the write switch does not conduct at {level:g} V")
    return sum(conductance * factor for conductance, factor in parts) / total


def band(node, corner):
    """The least and greatest noise_uv / ktc_uv at the corner. The source (factor 1) and the switch each add
    their factor times a share of kT/C, so at each level the sampled noise lies between kT/C of the node while
    it is written times the lesser and the greater of the two factors; ktc_uv is kT/C of the node as it holds."""
    low, high = [], []
    for level in node.levels(corner):
        factor = switch_factor(node, corner, level)
        if not factor > 0:
            raise CheckError(f"{node.kit} {corner}: a noise factor of {factor:g} at {level:g} V")
        held = math.sqrt(node.node(corner, level, writing=False).total_ff
                         / node.node(corner, level, writing=True).total_ff)
        low.append(math.sqrt(min(1.0, factor)) * held)
        high.append(math.sqrt(max(1.0, factor)) * held)
    return min(low), max(high)


def judge(node, corner, printed):
    for name in ("noise_uv", "ktc_uv"):
        if name not in printed:
            raise CheckError(f"{node.kit} {corner}: the noise run printed no {name}")
        if not printed[name] > 0:
            raise CheckError(f"{node.kit} {corner}: {name} = {printed[name]:g}")
    expected_uv, least = expected(node, corner)
    return Verdict(corner, printed["ktc_uv"], expected_uv, printed["noise_uv"], band(node, corner), least)


def run(kit, signoff=storage_node.SIGNOFF):
    folder = Path(signoff) / f"pipeline_{kit}"
    storage_node.report(folder, "spec", ["noise", "noise_ktc"])
    node = storage_node.cell_node(kit, folder)
    corners = [name for name in corner_table.corners(kit) if name != "ss_cold"]
    return [judge(node, corner, storage_node.figures(folder / "spec" / BENCH / corner / "run.log"))
            for corner in corners]


def main(argv=None):
    args = storage_node.arguments(__doc__, argv)
    try:
        verdicts = run(args.kit, args.signoff)
    except storage_node.CANNOT_JUDGE as error:
        print(f"noise_ktc {args.kit}: cannot judge: {error}", file=sys.stderr)
        return 2
    for verdict in verdicts:
        print(f"noise_ktc {args.kit} {verdict.line()}")
    failed = [verdict.corner for verdict in verdicts if not (verdict.ktc_ok and verdict.ratio_ok)]
    print(f"noise_ktc {args.kit}: " + (f"FAIL at {', '.join(failed)}" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
