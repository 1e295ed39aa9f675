"""MIM capacitor unit: the plate drawn for a capacitance, its top contacted from the conductor above."""

import math
from dataclasses import dataclass

from ..geometry import Box
from .via import cut_array, pad


@dataclass
class Mim:
    plate: Box          # the MIM layer, which is the top plate
    top: Box            # the conductor above over the plate's contacts
    width_um: float
    length_um: float


def capacitance(tech, width_um, length_um):
    """fF of a plate, with the model's growth of each side."""
    grow = tech.mim["edge_growth"]
    return tech.mim["density"] * (width_um + grow) * (length_um + grow)


def length_for(tech, femtofarads, width_nm):
    """The plate length in nm, on the grid, that gives the capacitance at a width."""
    grow = tech.mim["edge_growth"]
    width_um = width_nm / 1000
    length_um = femtofarads / tech.mim["density"] / (width_um + grow) - grow
    if length_um * 1000 < tech.mim["width"].nm:
        raise ValueError(f"{femtofarads} fF needs a plate under the least MIM width at {width_um} um")
    return tech.snap(length_um)


def side_for(tech, femtofarads):
    """The side in nm of a square plate of that capacitance."""
    side_um = math.sqrt(femtofarads / tech.mim["density"]) - tech.mim["edge_growth"]
    return tech.snap(side_um)


def draw(tech, shapes, plate, contact_band=None):
    """A plate on the MIM layer with a row of contacts along its bottom edge, covered by the top conductor.

    The bottom plate is the caller's: it must enclose the plate by the kit's enclosure.
    """
    if min(plate.width, plate.height) < tech.mim["width"].nm:
        raise ValueError(f"MIM plate {plate} is narrower than {tech.mim['width'].name}")
    shapes.add("mim", plate)
    cut = tech.mim["top_cut"]
    inset = tech.mim["cut_enclosure"].nm
    rules = tech.cut[cut]
    size = rules["size"].nm
    band = contact_band or Box(plate.left + inset, plate.bottom + inset, plate.right - inset,
                               plate.bottom + inset + size)
    cuts = cut_array(tech, shapes, cut, band, rows=1)
    top = shapes.add(tech.mim["top"], pad(tech, tech.mim["top"], cuts.grow(rules["above_enclosure"].nm,
                                                                           rules["above_end"].nm), upright=True))
    return Mim(plate, top, plate.width / 1000, plate.height / 1000)
