"""A MOS device drawn from the kit table: fingers, diffusion contacts and a gate bar below the diffusion.

Source and drain columns alternate between two terminals: the even columns (the outer ones) and the odd ones.
Each column carries a strip of the first conductor over its contacts, raised where the caller asks, so that a
line above the diffusion still meets it. The fingers are joined by a poly bar below the diffusion, contacted to
a bar of the first conductor.
"""

from dataclasses import dataclass, field

from ..geometry import Box, Pin, centered
from .via import cut_array, cut_count


@dataclass
class Mos:
    kind: str
    width: int            # per finger, nm
    length: int
    fingers: int
    diffusion: Box = None
    columns: list = field(default_factory=list)    # (first-conductor strip, "outer" or "inner")
    gate: Box = None                               # first-conductor bar over the gate contacts
    poly: Box = None

    @property
    def total_width(self):
        return self.width * self.fingers


def geometry(tech, length, fingers):
    """Column pitch, end overhang and the x of each contact column's left edge, from the diffusion's left."""
    contact = tech.rule("size", tech.device_contact)
    gap = tech.rule("contact_gate_space")
    end = max(tech.rule("diffusion_end", tech.device_contact), tech.rule("diffusion_gate_extension") - gap - contact)
    inner = inner_column(tech)
    pitch = tech.snap_up(inner + length)
    lefts = [end + index * pitch for index in range(fingers + 1)]
    gates = [tech.snap_down(left + contact + (inner - contact) // 2) for left in lefts[:-1]]
    return pitch, end, lefts, gates


def inner_column(tech):
    """The x length of a contact column between two gates."""
    contact = tech.rule("size", tech.device_contact)
    return max(contact + 2 * tech.rule("contact_gate_space"), tech.rule("poly_space"),
               tech.rule("diffusion_gate_extension"))


def diffusion_length(tech, length, fingers):
    """The x extent of a device's diffusion, in nm."""
    _, end, lefts, _ = geometry(tech, length, fingers)
    return lefts[-1] + tech.rule("size", tech.device_contact) + end


@dataclass(frozen=True)
class End:
    """An end column drawn other than the usual: the diffusion's reach beyond the outermost gate, in nm, and
    whether the column gets a contact of its own (a column shared with a neighbour on the same diffusion is
    contacted once, by one of the two)."""
    reach: int
    contacted: bool = True


def lean_ends(tech, length, fingers):
    """Both end columns as short as the kit allows where each column has one contact near a line, so that the
    diffusion encloses it by the larger enclosure along the column: the smaller enclosure beyond the contact, and
    no less than the diffusion's extension past a gate."""
    contact = tech.device_contact
    size, enclosure = tech.rule("size", contact), tech.rule("diffusion_enclosure", contact)
    least = tech.rule("diffusion_gate_extension")
    _, _, lefts, gates = geometry(tech, length, fingers)
    return (End(max(least, gates[0] - lefts[0] + enclosure)),
            End(max(least, lefts[-1] + size + enclosure - gates[-1] - length)))


def extent(tech, length, fingers, ends=(None, None)):
    """(left, right) of a device's diffusion from its x, with its end columns drawn as ends gives them."""
    _, _, _, gates = geometry(tech, length, fingers)
    left = 0 if ends[0] is None else gates[0] - ends[0].reach
    right = diffusion_length(tech, length, fingers) if ends[1] is None else gates[-1] + length + ends[1].reach
    return left, right


def draw(tech, shapes, kind, width, length, fingers, x, y, lines_at=None, bar_top=None, ends=(None, None)):
    """A device with its diffusion's lower left corner at (x, y), in nm.

    Without lines_at every column is contacted over the whole width of the diffusion. lines_at, {"outer": y,
    "inner": y}, gives the centre of the line that each kind of column is joined to: the column then gets one
    contact, as near that line as the diffusion allows, and a strip only from there to the line. A switch
    draws its columns so, because facing strips of its two terminals couple the held node to the bus. The
    price is the diffusion's resistance from the contact to the far end of each finger.

    bar_top, where given, is the highest that the gate bar's contacts may reach, for a caller that keeps other
    wiring between the bar and the diffusion. ends, an End or None for the left and the right end column, draws
    those columns other than the usual; the gates stay where they would be.
    """
    if fingers < 1 or width < tech.rule("diffusion_width") or length < tech.snap(tech.devices["min_length"]):
        raise ValueError(f"{kind}mos {width}/{length} nm with {fingers} fingers is below the kit's least size")
    first, contact_layer = tech.first_conductor, tech.device_contact
    contact = tech.rule("size", contact_layer)
    _, end, lefts, gates = geometry(tech, length, fingers)
    device = Mos(kind, width, length, fingers)

    left, right = extent(tech, length, fingers, ends)
    device.diffusion = shapes.add("diffusion", Box(x + left, y, x + right, y + width))
    implant = "nimplant" if kind == "n" else "pimplant"
    if implant in tech.layers:
        shapes.add(implant, device.diffusion.grow(tech.rule("implant_enclosure"), tech.rule("implant_gate_enclosure")))

    # source and drain columns
    edge = tech.rule("diffusion_end", contact_layer)
    strip_end, side = tech.rule("above_end", contact_layer), tech.rule("above_enclosure", contact_layer)
    area = tech.rule("area", first, absent=0)
    bare = {0: ends[0] is not None and not ends[0].contacted, fingers: ends[1] is not None and not ends[1].contacted}
    for index, left in enumerate(lefts):
        group = "outer" if index % 2 == 0 else "inner"
        if bare.get(index, False):
            continue
        if lines_at is None:
            window = Box(x + left, y + edge, x + left + contact, y + width - edge)
        else:
            centre = min(max(lines_at[group], y + edge + contact // 2), y + width - edge - contact + contact // 2)
            bottom = tech.snap_down(centre - contact // 2)
            window = Box(x + left, bottom, x + left + contact, bottom + contact)
        cuts = cut_array(tech, shapes, contact_layer, window, columns=1,
                         rows=max(1, cut_count(tech, contact_layer, window.height)))
        strip = cuts.grow(side, strip_end)
        if lines_at is not None:
            line = lines_at[group]
            strip = Box(strip.left, min(strip.bottom, line), strip.right, max(strip.top, line))
            while strip.width * strip.height < area:
                strip = strip.grow(0, tech.grid)
        shapes.add(first, strip)
        device.columns.append((strip, group))

    # gate fingers and the bar that joins them below the diffusion
    strip_bottom = min(strip.bottom for strip, _ in device.columns)
    space = tech.rule("space", first)
    clearance = tech.rule("poly_contact_diffusion_space")
    if kind == "p":
        clearance = max(clearance, tech.rule("poly_contact_pimplant_space", absent=0)
                        + tech.rule("implant_gate_enclosure"))
    # the bar of the first conductor must hold the pad of the first via above it too
    via_cut, _ = tech.above(first)
    bar_height = tech.snap_up(max(contact + 2 * side,
                                  tech.rule("size", via_cut) + 2 * tech.rule("below_enclosure", via_cut)))
    contact_top = tech.snap_down(min(y - clearance,
                                     strip_bottom - space - (bar_height - contact) // 2,
                                     *([bar_top] if bar_top is not None else [])))
    contact_bottom = contact_top - contact
    # Magic wants the larger enclosure on both sides of one direction for every contact on the bar
    cuts = Box(x + gates[0] + length // 2 - contact // 2, contact_bottom,
               x + gates[-1] + length // 2 - contact // 2 + contact, contact_top)
    bar = cuts.grow(tech.rule("poly_end", contact_layer))
    device.poly = shapes.add("poly", bar)
    for gate in gates:
        shapes.add("poly", Box(x + gate, bar.bottom, x + gate + length,
                               y + width + tech.rule("poly_gate_extension")))
        shapes.add(contact_layer, centered(x + gate + length // 2, contact_bottom + contact // 2, contact, contact))
    if "poly_contact_marker" in tech.layers:
        shapes.add("poly_contact_marker", cuts.grow(tech.rule("poly_contact_marker_enclosure")))
    centre = (cuts.bottom + cuts.top) // 2
    gate = Box(cuts.left - strip_end, centre - bar_height // 2, cuts.right + strip_end,
               centre - bar_height // 2 + bar_height)
    while gate.width * gate.height < area:
        gate = gate.grow(tech.grid, 0)
    device.gate = shapes.add(first, gate)
    return device


def line_height(tech):
    """The height of a line on the bus conductor that takes the cuts from the contact strips."""
    cut, bus = tech.above(tech.first_conductor)
    return max(tech.rule("size", cut) + 2 * tech.rule("above_enclosure", cut), tech.rule("width", bus))


def lines(tech, shapes, devices, centres, outer):
    """Lines on the bus conductor over the columns, one per terminal, each contacting its own columns;
    returns {terminal: pin}.

    centres: {terminal: y of the line's centre}; outer names the terminal of the even columns.
    """
    first = tech.first_conductor
    cut, bus = tech.above(first)
    size = tech.rule("size", cut)
    height = line_height(tech)
    left = min(device.diffusion.left for device in devices)
    right = max(device.diffusion.right for device in devices)
    drawn = {}
    for name, centre in centres.items():
        drawn[name] = Pin(name, bus, shapes.add(bus, Box(left, centre - height // 2, right,
                                                         centre - height // 2 + height)))
        for device in devices:
            for strip, side in device.columns:
                if (side == "outer") != (name == outer):
                    continue
                x = strip.center[0]
                placed = shapes.add(cut, centered(x, centre, size, size))
                # a cut wider than the strip gets its own pad, with its end enclosure along the strip
                shapes.add(first, placed.grow(tech.rule("below_enclosure", cut), tech.rule("below_end", cut)))
    return drawn


def tie(tech, shapes, device):
    """Every terminal of a device joined on the first conductor: columns down to the gate bar."""
    for strip, _ in device.columns:
        shapes.add(tech.first_conductor, Box(strip.left, device.gate.bottom, strip.right, strip.bottom))
