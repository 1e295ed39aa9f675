"""The storage cell's settling at tt against its RC time constant from the extracted netlist.

    python -m elmpac.checks.settling_rc KIT [--signoff build/signoff]

The settling bench writes the long-window waveforms of its steps to 0.3 V and to VDD - 0.3 V. Of the two, the
step whose end level sits where the write switch's resistance (the tgate_ron bench of primitives_KIT at tt) is
flatter is fitted with one exponential, and its time constant must lie within 25 % of
2 kOhm x (C_st + C_wbus) + Ron x C_st, with C summed from the extracted netlist as in elmpac.checks.storage_node.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import sizing
from . import storage_node
from .storage_node import CheckError

TOLERANCE = 0.25
CORNER = "tt"
STEPS = {"bottom": "settling_to_bottom.txt", "top": "settling_to_top.txt"}
CURVE = "tgate_ron_curve.txt"
# the source's step ends, and the long window closes, at these times of the bench
RAMP_END_S = 16.25e-9
SETTLED_S = 110e-9
# the fitted stretch: from a tenth of the step down to half a millivolt
FIT_FROM = 0.1
FIT_TO_V = 0.5e-3
FIT_POINTS = 8
# the resistance's flatness is judged over this much of the approach to the end level
APPROACH_V = 0.1


def columns(path, count, what):
    """Rows of count numbers from a file that ngspice's wrdata wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise CheckError(f"{path}: no {what}") from None
    rows = []
    for index, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise CheckError(f"{path}:{index}: {len(words)} columns, expected {count}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CheckError(f"{path}:{index}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise CheckError(f"{path}: the {what} has fewer than two points")
    return rows


def read_wave(path):
    """(times, source, st) of a step's waveform: wrdata of v(source) and v(st)."""
    rows = columns(path, 4, "settling waveform")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def read_curve(path):
    """[(level, ohms)] of the tgate_ron bench: wrdata of v(a) and the resistance over the dc sweep."""
    rows = columns(path, 4, "resistance curve")
    curve = sorted((row[1], row[3]) for row in rows)
    if any(not ohms > 0 for _, ohms in curve):
        raise CheckError(f"{path}: a resistance that is not positive")
    return curve


def resistance(curve, level):
    """Ohms at a level, between the curve's points."""
    if not curve[0][0] - 1e-6 <= level <= curve[-1][0] + 1e-6:
        raise CheckError(f"the resistance curve runs from {curve[0][0]:g} to {curve[-1][0]:g} V, not to {level:g} V")
    for (x0, y0), (x1, y1) in zip(curve, curve[1:]):
        if x0 - 1e-6 <= level <= x1 + 1e-6:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (min(max(level, x0), x1) - x0) / (x1 - x0)
    return curve[-1][1]


def flatness(curve, end, inward):
    """How much the resistance that the step charges through (the source's and the switch's) changes over the
    last APPROACH_V of a step that ends at end, as a fraction of it."""
    here = resistance(curve, end)
    return abs(resistance(curve, end + inward * APPROACH_V) - here) / (sizing.SOURCE_OHM + here)


def fit(times, values):
    """(time constant in s, points used) of the tail of a step: log |v - final| against time, by least squares,
    from the end of the source's step and a tenth of the step down to half a millivolt."""
    settled = [value for time, value in zip(times, values) if time <= SETTLED_S]
    if not settled or times[-1] < SETTLED_S:
        raise CheckError(f"the waveform ends at {times[-1] * 1e9:.1f} ns, before the step has settled")
    final = settled[-1]
    before = [value for time, value in zip(times, values) if time <= RAMP_END_S - 1.25e-9]
    if not before:
        raise CheckError("the waveform starts after the step")
    step = abs(final - before[-1])
    if step < 10 * FIT_TO_V:
        raise CheckError(f"the waveform holds a step of only {step * 1e3:.2f} mV")
    points = [(time, math.log(abs(value - final))) for time, value in zip(times, values)
              if RAMP_END_S <= time <= SETTLED_S and FIT_TO_V <= abs(value - final) <= FIT_FROM * step]
    if len(points) < FIT_POINTS:
        raise CheckError(f"only {len(points)} points of the waveform lie between {FIT_FROM * step * 1e3:.0f} mV and "
                         f"{FIT_TO_V * 1e3:g} mV of the end, at least {FIT_POINTS} are needed")
    mean_t = sum(time for time, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = (sum((time - mean_t) * (y - mean_y) for time, y in points)
             / sum((time - mean_t) ** 2 for time, _ in points))
    if slope >= 0:
        raise CheckError("the waveform does not decay towards its end level")
    return -1 / slope, len(points)


@dataclass
class Verdict:
    step: str
    end: float
    fitted_s: float
    points: int
    ron: float
    node_ff: float
    bus_ff: float
    flatness: float

    @property
    def expected_s(self):
        return (sizing.SOURCE_OHM * (self.node_ff + self.bus_ff) + self.ron * self.node_ff) * 1e-15

    @property
    def deviation(self):
        return self.fitted_s / self.expected_s - 1

    @property
    def ok(self):
        return abs(self.deviation) <= TOLERANCE

    def line(self):
        return (f"step to {self.end:.3f} V: tau {self.fitted_s * 1e9:.4f} ns fitted on {self.points} points against "
                f"{self.expected_s * 1e9:.4f} ns = 2 kOhm x ({self.node_ff:.1f} + {self.bus_ff:.1f} fF) + "
                f"{self.ron:.1f} Ohm x {self.node_ff:.1f} fF ({100 * self.deviation:+.1f} %, at most 25 %), "
                f"2 kOhm + Ron changes {100 * self.flatness:.1f} % over its last {APPROACH_V * 1e3:.0f} mV")


def judge(node, curve, waves, corner=CORNER):
    """Verdicts of both steps, the flatter first; waves is {"bottom" or "top": (times, source, st)}."""
    vdd = node.corner(corner)["vdd"]
    ends = {"bottom": (sizing.MARGIN_V, +1), "top": (vdd - sizing.MARGIN_V, -1)}
    verdicts = []
    for step in STEPS:
        if step not in waves:
            raise CheckError(f"no waveform of the step to the {step} of the range")
        times, source, st = waves[step]
        end, inward = ends[step]
        if abs(source[-1] - end) > 1e-3:
            raise CheckError(f"the {step} step's source ends at {source[-1]:g} V, not at {end:g} V")
        fitted, points = fit(times, st)
        verdicts.append(Verdict(step, end, fitted, points, resistance(curve, end),
                                node.node(corner, end, writing=True).total_ff, node.bus_ff(corner, end),
                                flatness(curve, end, inward)))
    return sorted(verdicts, key=lambda verdict: verdict.flatness)


def run(kit, signoff=storage_node.SIGNOFF):
    pipeline, primitives = Path(signoff) / f"pipeline_{kit}", Path(signoff) / f"primitives_{kit}"
    storage_node.report(pipeline, "spec", ["settling"])
    storage_node.report(primitives, "spec", ["tgate_ron"])
    node = storage_node.cell_node(kit, pipeline)
    waves = {step: read_wave(pipeline / "spec" / "settling" / CORNER / name) for step, name in STEPS.items()}
    curve = read_curve(primitives / "spec" / "tgate_ron" / CORNER / CURVE)
    return judge(node, curve, waves)


def main(argv=None):
    args = storage_node.arguments(__doc__, argv)
    try:
        chosen, other = run(args.kit, args.signoff)
    except storage_node.CANNOT_JUDGE as error:
        print(f"settling_rc {args.kit}: cannot judge: {error}", file=sys.stderr)
        return 2
    print(f"settling_rc {args.kit} {CORNER} judged, {chosen.line()}")
    print(f"settling_rc {args.kit} {CORNER} not judged, {other.line()}")
    print(f"settling_rc {args.kit}: " + ("pass" if chosen.ok else "FAIL"))
    return 0 if chosen.ok else 1


if __name__ == "__main__":
    sys.exit(main())
