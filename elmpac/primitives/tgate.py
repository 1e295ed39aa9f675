"""Transmission-gate switch: an nmos beside a pmos in its own n-well, both contacted on two lines."""

from dataclasses import dataclass

from ..geometry import Box, Pin
from . import mos, via


@dataclass
class Tgate:
    nmos: mos.Mos
    pmos: mos.Mos
    nwell: Box
    pins: dict         # the two terminals' lines on the bus conductor, and gate_n and gate_p on the crossing one
    box: Box


def size(tech, sizes):
    """(width per finger, length, fingers) in nm from a sizes entry {w, l, fingers} in um."""
    fingers = int(sizes["fingers"])
    return tech.snap(sizes["w"] / fingers), tech.snap(sizes["l"]), fingers


def draw(tech, shapes, n, p, x, y, lines, outer, band_top, mirror=False):
    """A switch with its lower left diffusion corner at (x, y).

    n, p: (width per finger, length, fingers) in nm. lines: {terminal: y of its line centre}, two terminals;
    outer names the terminal on the even (outer) columns. band_top is the top of the switch's box. The gates are
    brought up to the crossing conductor. mirror puts the pmos on the left.
    """
    gap = tech.rule("nwell_ndiffusion_space") + tech.rule("nwell_pdiffusion_enclosure")
    if mirror:
        p_x, n_x = x, x + mos.diffusion_length(tech, p[1], p[2]) + gap
    else:
        n_x, p_x = x, x + mos.diffusion_length(tech, n[1], n[2]) + gap
    # each terminal's columns are contacted at its own line only
    lines_at = {("outer" if name == outer else "inner"): centre for name, centre in lines.items()}
    nmos = mos.draw(tech, shapes, "n", n[0], n[1], n[2], n_x, y, lines_at)
    pmos = mos.draw(tech, shapes, "p", p[0], p[1], p[2], p_x, y, lines_at)
    nwell = pmos.diffusion.grow(tech.rule("nwell_pdiffusion_enclosure"))

    pins = mos.lines(tech, shapes, (nmos, pmos), lines, outer)

    cross = tech.crossing_conductor
    for name, device in (("gate_n", nmos), ("gate_p", pmos)):
        cx, cy = device.gate.center
        pads = via.stack(tech, shapes, tech.snap_down(cx), tech.snap_down(cy), tech.first_conductor, cross)
        pins[name] = Pin(name, cross, pads[cross])
    box = Box(min(nmos.diffusion.left, pmos.diffusion.left), min(nmos.poly.bottom, pmos.poly.bottom),
              max(nmos.diffusion.right, pmos.diffusion.right), band_top)
    return Tgate(nmos, pmos, nwell, pins, box)
