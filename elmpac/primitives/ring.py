"""Tap strips and guard rings: a substrate ring of p taps and an n-well ring of n taps in their own well."""

from dataclasses import dataclass

from ..geometry import Box
from .via import cut_array

SIDES = ("bottom", "top", "left", "right")


@dataclass
class Ring:
    name: str
    inner: Box
    outer: Box
    net: str


def half(tech, value):
    return tech.snap_up((value + 1) // 2)


def tap_side(tech):
    contact = tech.device_contact
    return tech.snap_up(max(tech.rule("diffusion_enclosure", contact),
                            (tech.rule("diffusion_width") - tech.rule("size", contact)) // 2))


def tap_width(tech):
    return tech.rule("size", tech.device_contact) + 2 * tap_side(tech)


def tap(tech, shapes, kind, x, bottom, top, horizontal=False, end=None):
    """A tap strip of kind "p" or "n" with its first-conductor strip; upright from bottom to top at x,
    or, if horizontal, lying from x = bottom to x = top at height x. end keeps the contacts that far
    in from the strip's ends."""
    contact = tech.device_contact
    side, width = tap_side(tech), tap_width(tech)
    end = end if end is not None else tech.rule("tap_end", contact)
    along, across = tech.rule("above_end", contact), tech.rule("above_enclosure", contact)
    if horizontal:
        strip = Box(bottom, x, top, x + width)
        inside = Box(bottom + end, x + side, top - end, x + width - side)
        cuts = cut_array(tech, shapes, contact, inside, rows=1)
        conductor = cuts.grow(along, across)
    else:
        strip = Box(x, bottom, x + width, top)
        inside = Box(x + side, bottom + end, x + width - side, top - end)
        cuts = cut_array(tech, shapes, contact, inside, columns=1)
        conductor = cuts.grow(across, along)
    shapes.add("tap", strip)
    implant = "pimplant" if kind == "p" else "nimplant"
    if implant in tech.layers:
        shapes.add(implant, strip.grow(tech.rule("implant_tap_enclosure")))
    shapes.add(tech.first_conductor, conductor)
    return strip


def frame(inner, width, sides=SIDES):
    """The strips of a rectangular loop of the given width around inner; top and bottom span the corners."""
    pieces = {
        "bottom": Box(inner.left - width, inner.bottom - width, inner.right + width, inner.bottom),
        "top": Box(inner.left - width, inner.top, inner.right + width, inner.top + width),
        "left": Box(inner.left - width, inner.bottom, inner.left, inner.top),
        "right": Box(inner.right, inner.bottom, inner.right + width, inner.top),
    }
    return [pieces[side] for side in sides]


def _loop(tech, shapes, kind, inner, sides):
    width = tap_width(tech)
    contact = tech.device_contact
    # the upright strips' contacts keep the contact spacing from those of the lying strips at the corners
    end = max(tech.rule("tap_end", contact), tech.rule("space", contact) - tap_side(tech))
    for piece in frame(inner, width, sides):
        if piece.width >= piece.height:
            tap(tech, shapes, kind, piece.bottom, piece.left, piece.right, horizontal=True)
        else:
            tap(tech, shapes, kind, piece.left, piece.bottom, piece.top, end=tech.snap_up(end))
    # the first conductor closes at the corners, where the strips' contacts stop short
    for piece in frame(inner.grow(tap_side(tech)), width - 2 * tap_side(tech), sides):
        shapes.add(tech.first_conductor, piece)
    return inner.grow(width)


def substrate_ring(tech, shapes, inner, name="substrate"):
    """A closed ring of p taps just outside inner, on vss."""
    outer = _loop(tech, shapes, "p", inner, SIDES)
    return Ring(name, inner, outer, "vss")


def nwell_ring(tech, shapes, inner, name="nwell"):
    """A closed ring of n taps just outside inner, in a ring of n-well at least the well's least width."""
    outer = _loop(tech, shapes, "n", inner, SIDES)
    enclosure = tech.rule("nwell_ntap_enclosure")
    width = max(tap_width(tech) + 2 * enclosure, tech.rule("nwell_width"))
    extra = tech.snap_up((width - tap_width(tech)) // 2)
    for piece in frame(inner.grow(-extra), tap_width(tech) + 2 * extra):
        shapes.add("nwell", piece)
    return Ring(name, inner, outer, "vdd")


def isolated_pwell(tech, shapes, hole):
    """A p-well cut off from the substrate: a deep n-well under the box hole, grown by the kit's enclosure of an
    n-well hole, and a frame of n-well over the deep n-well's edge, from that enclosure inside to the n-well's
    enclosure of the deep n-well outside. The frame joins whatever n-well touches it, so it needs no taps of its
    own where it meets a tapped well. Returns the deep n-well and the frame's outer edge."""
    inside, outside = tech.rule("deep_nwell_hole_enclosure"), tech.rule("nwell_deep_nwell_enclosure")
    deep = hole.grow(inside)
    if min(deep.width, deep.height) < tech.rule("deep_nwell_width"):
        raise ValueError(f"a p-well of {hole.width / 1000:g} x {hole.height / 1000:g} um needs a deep n-well under "
                         "the kit's least width")
    shapes.add("deep_nwell", deep)
    for piece in frame(hole, inside + outside):
        shapes.add("nwell", piece)
    return deep, hole.grow(inside + outside)
