"""The storage cell of the analogue pipeline.

The write switch sits at the left beside a substrate tap, the read switch is mirrored so that both pmos
share one n-well with its tap, and the MIM plate covers the cell above the switches. The channel buses
(wbus, rbus) run along the row on the bus conductor and the four enables run across it on the crossing
conductor, so that the mirrored tiler joins them by abutment. The bottom plate is a sheet over the whole cell,
on vss.

The buses keep moving while the cell holds, so a vss line on the bus conductor runs between the storage line and
each bus, over the whole width of the cell, and takes the wiring's share of the coupling to st.
"""

from dataclasses import dataclass

from ..geometry import Box, Pin, Shapes, centered
from ..primitives import mim, mos, tgate, via
from ..primitives.ring import half, tap, tap_width

PORTS = ["wbus", "rbus", "wen", "wen_b", "ren", "ren_b", "vdd", "vss"]
# the isolated p-well of the write nmos, on a kit with a deep n-well (DR-25)
PWELL_PORT = "vpw"


def ports(table):
    """The cell's ports for its sizes entry: PORTS, and vpw last where the write nmos sits in an isolated p-well."""
    return PORTS + ([PWELL_PORT] if table.get("isolated_pwell", False) else [])


def devices(table):
    """The cell's devices as (name, kind, drain, gate, source, body, sizes key), from its sizes entry. The layout,
    the schematic and the sizing study all take them from here.

    The write switch joins wbus (drain) to st; its storage-side dummies have both ends on st and the opposite
    enable on the gate, so that they take up the charge that the switch lets go as it opens. The write nmos and
    its dummy sit in the isolated p-well where there is one; the read nmos stays on the substrate."""
    pwell = PWELL_PORT if table.get("isolated_pwell", False) else "vss"
    found = [("MWN", "nmos", "wbus", "wen", "st", pwell, "write_n"),
             ("MWP", "pmos", "wbus", "wen_b", "st", "vdd", "write_p")]
    if "dummy_n" in table:
        found.append(("MDN", "nmos", "st", "wen_b", "st", pwell, "dummy_n"))
    if "dummy_p" in table:
        found.append(("MDP", "pmos", "st", "wen", "st", "vdd", "dummy_p"))
    found += [("MRN", "nmos", "rbus", "ren", "st", "vss", "read_n"),
              ("MRP", "pmos", "rbus", "ren_b", "st", "vdd", "read_p")]
    return found


@dataclass
class Cell:
    shapes: Shapes
    box: Box
    mim: mim.Mim
    sizes: dict
    pins: dict          # every port, and the storage net st
    shields: dict       # the vss lines between st and each bus, by bus


@dataclass
class Switches:
    write: tgate.Tgate
    read: tgate.Tgate
    ntap_x: int         # left edge of the n tap between the two switches
    right_tap_x: int    # left edge of the p tap right of the read switch
    base: int           # bottom of the diffusion band
    band: int           # its height


def draw(tech, sizes):
    """The cell from a kit's sizes table; the lower left corner of its boundary is at (0, 0)."""
    table = sizes["pipeline_cell"]
    shapes = Shapes()
    margin = max(half(tech, tech.rule("space", "mim")), tech.rule("bottom_enclosure", "mim"))
    width = tech.snap(table["mim_width"]) + 2 * margin

    switches = draw_switches(tech, shapes, table)
    st_line, island, top_column = route_storage(tech, shapes, switches)
    reach = max(shapes.bbox().right, island.right + tech.rule("sheet_space", tech.mim["bottom"]))
    if reach > width:
        raise ValueError(f"the switches and the storage stack reach {reach / 1000:g} um, past the "
                         f"{width / 1000:g} um that the MIM gives the cell; widen mim_width or narrow a switch")
    capacitor = draw_plate(tech, shapes, table, island, top_column, margin)
    height = tech.snap_up(capacitor.plate.top + margin)
    ptap, vdd = draw_taps(tech, shapes, switches, height)
    pins = draw_lines(tech, shapes, switches, vdd, width, height)
    pins["st"] = Pin("st", tech.bus_conductor, st_line)
    shields = draw_shields(tech, shapes, st_line, pins, ptap, width)
    sheet = Box(0, 0, width, height)
    pins["vss"] = draw_bottom_plate(tech, shapes, sheet, island, capacitor)
    for pin in pins.values():
        shapes.label_pin(pin)
    shapes.add("boundary", sheet)
    return Cell(shapes, sheet, capacitor, table, pins, shields)


def draw_switches(tech, shapes, table):
    """Both switches on one band, gates contacted below it; a trial drawing tells how far the gates reach."""
    write_n, write_p = tgate.size(tech, table["write_n"]), tgate.size(tech, table["write_p"])
    read_n, read_p = tgate.size(tech, table["read_n"]), tgate.size(tech, table["read_p"])
    space = tech.rule("diffusion_space")
    edge = half(tech, space)

    band = max(write_n[0], write_p[0], read_n[0], read_p[0])
    trial = Shapes()
    tgate.draw(tech, trial, write_n, write_p, 0, 0, {"wbus": band, "st": 0}, "st", band)
    spaces = [tech.rule("space", metal) for metal in (tech.first_conductor, tech.bus_conductor, tech.crossing_conductor)]
    spaces += [tech.rule("poly_space"), tech.rule("poly_contact_marker_space", absent=0)]
    # every layer of the gate bars keeps half its spacing from the bottom edge, where a neighbour mirrored in y
    # brings its own
    base = tech.snap_up(half(tech, max(spaces)) - trial.bbox().bottom)
    band_top = base + band
    lines = {name: tech.snap_down(base + band * share) for name, share in
             (("rbus", 1 / 6), ("st", 3 / 6), ("wbus", 5 / 6))}

    write_x = edge + tap_width(tech) + space
    write = tgate.draw(tech, shapes, write_n, write_p, write_x, base,
                       {"wbus": lines["wbus"], "st": lines["st"]}, "st", band_top)
    ntap_x = write.pmos.diffusion.right + space
    read_x = ntap_x + tap_width(tech) + space
    read = tgate.draw(tech, shapes, read_n, read_p, read_x, base,
                      {"st": lines["st"], "rbus": lines["rbus"]}, "st", band_top, mirror=True)
    return Switches(write, read, ntap_x, tech.snap_up(read.box.right + space), base, band)


def route_storage(tech, shapes, switches):
    """The storage line from the write switch along the read switch to a via stack beside it, and on down to
    an island of the bottom-plate conductor below the plate. Returns the line, the island and the top
    conductor's pad over the stack."""
    bus, cross = tech.bus_conductor, tech.crossing_conductor
    bottom_metal, top_metal = tech.mim["bottom"], tech.mim["top"]
    gap = tech.rule("sheet_space", bottom_metal)
    trial = Shapes()
    pads = via.stack(tech, trial, 0, 0, cross, top_metal, upright=False)
    island = pads[bottom_metal]
    stack_x = tech.snap_up(switches.right_tap_x + tap_width(tech) + gap + island.width)
    # the island keeps the sheet's spacing below it, and every pad of the stack half its conductor's spacing
    # from the bottom edge, where a neighbour mirrored in y brings its own stack
    island_y = tech.snap_up(max([max(tech.rule("width", bottom_metal), gap) + gap - island.bottom]
                                + [half(tech, tech.rule("space", metal)) - pad.bottom for metal, pad in pads.items()]))

    start = switches.write.pins["st"].box
    st_line = shapes.add(bus, Box(start.left, start.bottom, stack_x + start.height, start.top))
    upper = via.stack(tech, shapes, stack_x, start.center[1], bus, cross)
    lower = via.stack(tech, shapes, stack_x, island_y, cross, top_metal, upright=False)
    shapes.add(cross, Box(lower[cross].left, lower[cross].bottom, lower[cross].right, upper[cross].top))
    return st_line, lower[bottom_metal], lower[top_metal]


def draw_plate(tech, shapes, table, island, top_column, margin):
    """The MIM plate above the island by the kit's spacing of other bottom-plate metal, contacted along its
    bottom edge and joined to the storage stack on the top conductor."""
    top_metal = tech.mim["top"]
    gap = tech.rule("sheet_space", tech.mim["bottom"])
    plate_bottom = tech.snap_up(island.top + tech.rule("bottom_enclosure", "mim")
                                + max(gap, tech.rule("bottom_plate_space", "mim", absent=0)))
    plate_width = tech.snap(table["mim_width"])
    plate_length = mim.length_for(tech, table["mim_ff"], plate_width)
    plate = Box(margin, plate_bottom, margin + plate_width, plate_bottom + plate_length)

    # the contact row keeps the top conductor half its spacing from the mirrored neighbour's
    inset = mim.contact_inset(tech, margin + half(tech, tech.rule("space", top_metal)))
    size = tech.rule("size", tech.mim["top_cut"])
    enclosure = tech.rule("cut_enclosure", "mim")
    contacts = Box(plate.left + inset, plate.bottom + enclosure, plate.right - inset, plate.bottom + enclosure + size)
    capacitor = mim.draw(tech, shapes, plate, contact_band=contacts)
    shapes.add(top_metal, Box(top_column.left, top_column.bottom, top_column.right, capacitor.top.top))
    return capacitor


def draw_taps(tech, shapes, switches, height):
    """A p tap over the whole height on each side of the switches, joined to the bottom plate, and the n tap
    of the shared n-well between them. Returns the left p tap and the n tap's pad on the crossing conductor.

    The n-wells of a column of cells join into one strip over the whole array, which no substrate path
    crosses, so the read nmos gets a p tap of its own on its side of the well (latch-up reach)."""
    first, cross = tech.first_conductor, tech.crossing_conductor
    edge = half(tech, tech.rule("diffusion_space"))
    ptap = tap(tech, shapes, "p", edge, edge, height - edge)
    shapes.add("pimplant", Box(0, 0, ptap.right + tech.rule("implant_tap_enclosure"), height))
    right = tap(tech, shapes, "p", switches.right_tap_x, edge, height - edge)
    reach = tech.rule("implant_tap_enclosure")
    shapes.add("pimplant", Box(right.left - reach, 0, right.right + reach, height))
    # the n-well stops at the cell edge in a lone cell, so the n tap keeps the well's enclosure there
    ntap_inset = max(edge, tech.rule("nwell_ntap_enclosure"))
    ntap = tap(tech, shapes, "n", switches.ntap_x, ntap_inset, height - ntap_inset)
    if "nimplant" in tech.layers:
        shapes.add("nimplant", Box(ntap.left - reach, 0, ntap.right + reach, height))

    gate_y = switches.write.pins["gate_n"].box.center[1]
    via.stack(tech, shapes, right.center[0], gate_y, first, tech.mim["bottom"], top_pad=False)
    pads = via.stack(tech, shapes, ptap.center[0], gate_y, first, tech.mim["bottom"], top_pad=False)
    # a neighbour mirrored onto the left edge brings its own pad as near, so a pad that comes within half its
    # conductor's spacing of the edge runs on to it and joins the neighbour's
    for metal, pad in pads.items():
        if metal != tech.mim["bottom"] and 0 < pad.left < half(tech, tech.rule("space", metal)):
            shapes.add(metal, Box(0, pad.bottom, pad.right, pad.top))
    vdd = via.stack(tech, shapes, ntap.center[0], gate_y, first, cross)[cross]
    shapes.add("nwell", Box(switches.write.nwell.left, 0, switches.read.nwell.right, height))
    return ptap, vdd


def draw_lines(tech, shapes, switches, vdd, width, height):
    """The column lines across the cell and the channel buses along it, as pins."""
    pins = {}
    cross, bus = tech.crossing_conductor, tech.bus_conductor
    label_y = tech.snap_down(switches.base + switches.band // 2)
    pads = {"wen": switches.write.pins["gate_n"].box, "wen_b": switches.write.pins["gate_p"].box,
            "ren": switches.read.pins["gate_n"].box, "ren_b": switches.read.pins["gate_p"].box, "vdd": vdd}
    for name, pad in pads.items():
        line = shapes.add(cross, Box(pad.left, 0, pad.right, height))
        pins[name] = Pin(name, cross, line, (line.center[0], label_y))
    for name, switch in (("wbus", switches.write), ("rbus", switches.read)):
        start = switch.pins[name].box
        line = shapes.add(bus, Box(0, start.bottom, width, start.top))
        pins[name] = Pin(name, bus, line, (tech.grid * 20, line.center[1]))
    return pins


def draw_shields(tech, shapes, st_line, pins, ptap, width):
    """A vss line on the bus conductor midway between the storage line and each bus, across the whole cell.
    Returns the lines by the bus that each one faces."""
    first, bus = tech.first_conductor, tech.bus_conductor
    cut, _ = tech.above(first)
    size, height = tech.rule("size", cut), mos.line_height(tech)
    shields = {}
    for name in ("wbus", "rbus"):
        low, high = sorted((st_line, pins[name].box), key=lambda box: box.bottom)
        if high.bottom - low.top < height + 2 * tech.rule("space", bus):
            raise ValueError(f"no room for a shield between st and {name}")
        centre = tech.snap_down((low.top + high.bottom) // 2)
        line = shapes.add(bus, Box(0, centre - height // 2, width, centre - height // 2 + height))
        # tied down to the p tap at the left edge, because a via up to the bottom plate would sit under the MIM
        placed = shapes.add(cut, centered(tech.snap_down(ptap.center[0]), centre, size, size))
        shapes.add(first, placed.grow(tech.rule("below_enclosure", cut), tech.rule("below_end", cut)))
        shields[name] = Pin("vss", bus, line)
    return shields


def draw_bottom_plate(tech, shapes, sheet, island, capacitor):
    """The bottom plate as a sheet over the whole cell, with a hole around the storage island."""
    bottom_metal = tech.mim["bottom"]
    hole = island.grow(tech.rule("sheet_space", bottom_metal))
    for piece in (Box(sheet.left, sheet.bottom, sheet.right, hole.bottom),
                  Box(sheet.left, hole.top, sheet.right, sheet.top),
                  Box(sheet.left, hole.bottom, hole.left, hole.top),
                  Box(hole.right, hole.bottom, sheet.right, hole.top)):
        shapes.add(bottom_metal, piece)
    return Pin("vss", bottom_metal, sheet, (sheet.center[0], capacitor.plate.center[1]))
