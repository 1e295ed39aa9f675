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
    if length_um * 1000 < tech.rule("width", "mim"):
        raise ValueError(f"{femtofarads} fF needs a plate under the least MIM width at {width_um} um")
    return tech.snap(length_um)


def plate_um(tech, entry):
    """(width, length) in um of the plate of a sizes entry with mim_ff and mim_width, as the netlists give it."""
    width_nm = tech.snap(entry["mim_width"])
    return width_nm / 1000, length_for(tech, entry["mim_ff"], width_nm) / 1000


def side_for(tech, femtofarads):
    """The side in nm of a square plate of that capacitance."""
    side_um = math.sqrt(femtofarads / tech.mim["density"]) - tech.mim["edge_growth"]
    return tech.snap(side_um)


def draw(tech, shapes, plate, contact_band=None):
    """A plate on the MIM layer with a row of contacts along its bottom edge, covered by the top conductor.

    The bottom plate is the caller's: it must enclose the plate by the kit's enclosure.
    """
    if min(plate.width, plate.height) < tech.rule("width", "mim"):
        raise ValueError(f"MIM plate {plate} is narrower than the kit's least MIM width")
    shapes.add("mim", plate)
    cut = tech.mim["top_cut"]
    inset = tech.rule("cut_enclosure", "mim")
    size = tech.rule("size", cut)
    band = contact_band or Box(plate.left + inset, plate.bottom + inset, plate.right - inset,
                               plate.bottom + inset + size)
    cuts = cut_array(tech, shapes, cut, band, rows=1)
    grown = cuts.grow(tech.rule("above_enclosure", cut), tech.rule("above_end", cut))
    top = shapes.add(tech.mim["top"], pad(tech, tech.mim["top"], grown, upright=True))
    return Mim(plate, top, plate.width / 1000, plate.height / 1000)


def contact_inset(tech, clearance):
    """How far a row of top contacts stays in from a plate's side, so that the top conductor over it keeps
    its spacing to other top-conductor metal that may come as near as clearance outside the plate."""
    space = tech.rule("space", tech.mim["top"])
    return tech.snap_up(max(tech.rule("cut_enclosure", "mim"),
                            space - clearance + tech.rule("above_enclosure", tech.mim["top_cut"])))


def dummy_ring(tech, shapes, plate):
    """Dummy plates around plate at the MIM spacing, as narrow as the kit allows, each tied to the bottom plate.
    Returns the box that the bottom plate must cover."""
    return dummy_frame(tech, shapes, plate.grow(tech.rule("space", "mim")))


def dummy_frame(tech, shapes, inner, clear=0):
    """Dummy plates in a frame just outside inner, each tied to the bottom plate.

    Each dummy's contacts are covered by the top conductor, which reaches outward over a row of cuts down to the
    bottom plate. The top conductor stays clear beyond inner, so the contacts keep the top conductor's enclosure
    from that edge, and the dummy is widened to hold them. Returns the box that the bottom plate must cover.
    """
    cut = tech.mim["top_cut"]
    size, inset = tech.rule("size", cut), tech.rule("cut_enclosure", "mim")
    above, below = tech.rule("above_enclosure", cut), tech.rule("below_enclosure", cut)
    near = clear + max(inset, above)
    width = tech.snap_up(max(tech.rule("width", "mim"), size + inset + near))
    space = tech.rule("space", "mim")
    gap = max(tech.rule("cut_space", "mim", absent=0), below)
    reach = width - clear + gap + size + max(above, tech.rule("below_end", cut))
    reach = max(reach, tech.rule("width", tech.mim["top"]))
    outer = inner.grow(width)
    down = outer.grow(gap + size // 2)
    top_inner = inner.grow(clear)
    sides = [
        # dummy plate, its contact band, the row of cuts down, the top conductor
        (Box(outer.left, outer.bottom, outer.right, inner.bottom),
         Box(outer.left + inset, outer.bottom + inset, outer.right - inset, inner.bottom - near),
         Box(outer.left + inset, down.bottom - size // 2, outer.right - inset, down.bottom + size // 2),
         Box(top_inner.left - reach, top_inner.bottom - reach, top_inner.right + reach, top_inner.bottom)),
        (Box(outer.left, inner.top, outer.right, outer.top),
         Box(outer.left + inset, inner.top + near, outer.right - inset, outer.top - inset),
         Box(outer.left + inset, down.top - size // 2, outer.right - inset, down.top + size // 2),
         Box(top_inner.left - reach, top_inner.top, top_inner.right + reach, top_inner.top + reach)),
        (Box(outer.left, inner.bottom + space, inner.left, inner.top - space),
         Box(outer.left + inset, inner.bottom + space + inset, inner.left - near, inner.top - space - inset),
         Box(down.left - size // 2, inner.bottom + space + inset, down.left + size // 2, inner.top - space - inset),
         Box(top_inner.left - reach, top_inner.bottom - reach, top_inner.left, top_inner.top + reach)),
        (Box(inner.right, inner.bottom + space, outer.right, inner.top - space),
         Box(inner.right + near, inner.bottom + space + inset, outer.right - inset, inner.top - space - inset),
         Box(down.right - size // 2, inner.bottom + space + inset, down.right + size // 2, inner.top - space - inset),
         Box(top_inner.right, top_inner.bottom - reach, top_inner.right + reach, top_inner.top + reach)),
    ]
    for dummy, band, row, top in sides:
        shapes.add("mim", dummy)
        lying = dummy.width >= dummy.height
        cut_array(tech, shapes, cut, band, **({"rows": 1} if lying else {"columns": 1}))
        cut_array(tech, shapes, cut, row, **({"rows": 1} if lying else {"columns": 1}))
        shapes.add(tech.mim["top"], top)
    bottom = max(tech.rule("bottom_enclosure", "mim"), gap + size + below, reach - width + clear)
    return outer.grow(bottom)
