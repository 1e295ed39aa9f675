"""The storage cell of the analogue pipeline.

A small cell has one band of devices: the write switch at the left beside a substrate tap, the read switch
mirrored so that both pmos share one n-well with its tap, and the MIM plate above the switches. A cell with
storage-side dummies, an isolated p-well or switches too wide for one band has two bands (see draw_bands), with
the plate over one of them. Either way the channel buses (wbus, rbus) run along the row on the bus conductor and
the enables, vdd and vpw run across it on the crossing conductor, so that the mirrored tiler joins them by
abutment, and the bottom plate is a sheet over the whole cell, on vss.

The buses keep moving while the cell holds, so vss lines on the bus conductor run between the storage line and
each bus, over the whole width of the cell, and take the wiring's share of the coupling to st.
"""

from dataclasses import dataclass, replace

import klayout.db as db

from ..geometry import Box, Pin, Shapes, centered
from ..primitives import mim, mos, tgate, tiler, via
from ..primitives import ring as ring_module
from ..primitives.ring import half, tap, tap_width

PORTS = ["wbus", "rbus", "wen", "wen_b", "ren", "ren_b", "vdd", "vss"]
# the isolated p-well of the write nmos, on a kit with a deep n-well (DR-25)
PWELL_PORT = "vpw"


def ports(table):
    """The cell's ports for its sizes entry: PORTS, and vpw last where the write nmos sits in an isolated p-well."""
    return PORTS + ([PWELL_PORT] if table.get("isolated_pwell", False) else [])


CHANNELS, COLUMNS = 8, 16
COLUMN_LINES = ("wen", "wen_b", "ren", "ren_b")


def slice_ports(table):
    """The slice's ports: the channel buses by channel, the column enables by column, then the supplies."""
    found = [f"{name}[{row}]" for name in ("wbus", "rbus") for row in range(CHANNELS)]
    found += [f"{name}[{column}]" for name in COLUMN_LINES for column in range(COLUMNS)]
    return found + ["vdd", "vss"] + ([PWELL_PORT] if table.get("isolated_pwell", False) else [])


def slice_nets(table, row, column):
    """{cell port: slice net} of the cell in channel row and column column."""
    nets = {port: port for port in ports(table)}
    nets.update({name: f"{name}[{row}]" for name in ("wbus", "rbus")})
    nets.update({name: f"{name}[{column}]" for name in COLUMN_LINES})
    return nets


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
    shields: dict       # the vss lines between st and each bus, a list by bus


@dataclass
class Switches:
    write: tgate.Tgate
    read: tgate.Tgate
    ntap_x: int         # left edge of the n tap between the two switches
    right_tap_x: int    # left edge of the p tap right of the read switch
    base: int           # bottom of the diffusion band
    band: int           # its height


class NoRoom(ValueError):
    pass


def draw(tech, sizes):
    """The cell from a kit's sizes table; the lower left corner of its boundary is at (0, 0).

    A table without dummies or an isolated p-well whose two switches fit side by side under the plate, on a band
    tall enough for the shields, is drawn on one band of devices. Every other table is drawn on two bands
    (draw_bands), in whichever arrangement gives the least area; of two alike, the one with the dummies beside
    their switches and the read switch apart from the write pmos, which put the least junction on st and couple
    st least to rbus."""
    table = sizes["pipeline_cell"]
    dummies = any(key in table for key in ("dummy_n", "dummy_p"))
    if not dummies and not table.get("isolated_pwell", False):
        try:
            return draw_one_band(tech, table)
        except NoRoom:
            pass
    drawn = [draw_bands(tech, table, beside, below, apart) for beside in ((True, False) if dummies else (False,))
             for apart in (True, False) for below in (False, True)]
    return min(drawn, key=lambda cell: cell.box.width * cell.box.height)


def draw_one_band(tech, table):
    shapes = Shapes()
    margin = plate_margin(tech)
    width = tech.snap(table["mim_width"]) + 2 * margin

    switches = draw_switches(tech, shapes, table)
    st_line, island, top_column = route_storage(tech, shapes, switches)
    reach = max(shapes.bbox().right, island.right + tech.rule("sheet_space", tech.mim["bottom"]))
    if reach > width:
        raise NoRoom(f"the switches and the storage stack reach {reach / 1000:g} um, past the "
                     f"{width / 1000:g} um that the MIM gives the cell")
    capacitor = draw_plate(tech, shapes, table, island, top_column, margin)
    height = tech.snap_up(capacitor.plate.top + margin)
    ptap, vdd = draw_taps(tech, shapes, switches, height)
    pins = draw_lines(tech, shapes, switches, vdd, width, height)
    pins["st"] = Pin("st", tech.bus_conductor, st_line)
    shields = draw_shields(tech, shapes, st_line, pins, ptap, width)
    return finish(tech, shapes, Box(0, 0, width, height), island, capacitor, table, pins, shields)


def finish(tech, shapes, sheet, island, capacitor, table, pins, shields):
    """The bottom plate over the sheet, the pin labels and the boundary, and the cell."""
    pins["vss"] = draw_bottom_plate(tech, shapes, sheet, island, capacitor)
    for pin in pins.values():
        shapes.label_pin(pin)
    shapes.add("boundary", sheet)
    return Cell(shapes, sheet, capacitor, table, pins, shields)


def plate_margin(tech):
    """How far the plate stays in from the cell's edge: half the MIM spacing, and the bottom plate's enclosure."""
    return max(half(tech, tech.rule("space", "mim")), tech.rule("bottom_enclosure", "mim"))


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


def draw_plate(tech, shapes, table, island, top_column, margin, below=False):
    """The MIM plate above the island (or below it) by the kit's spacing of other bottom-plate metal, contacted
    along the edge that faces the island and joined to the storage stack on the top conductor."""
    top_metal = tech.mim["top"]
    gap = plate_gap(tech)
    plate_width = tech.snap(table["mim_width"])
    plate_length = mim.length_for(tech, table["mim_ff"], plate_width)
    if below:
        plate_top = tech.snap_down(island.bottom - gap)
        plate = Box(margin, plate_top - plate_length, margin + plate_width, plate_top)
    else:
        plate_bottom = tech.snap_up(island.top + gap)
        plate = Box(margin, plate_bottom, margin + plate_width, plate_bottom + plate_length)

    # the contact row keeps the top conductor half its spacing from the mirrored neighbour's
    inset = mim.contact_inset(tech, margin + half(tech, tech.rule("space", top_metal)))
    size = tech.rule("size", tech.mim["top_cut"])
    enclosure = tech.rule("cut_enclosure", "mim")
    row = plate.top - enclosure - size if below else plate.bottom + enclosure
    contacts = Box(plate.left + inset, row, plate.right - inset, row + size)
    capacitor = mim.draw(tech, shapes, plate, contact_band=contacts)
    if below:
        shapes.add(top_metal, Box(top_column.left, capacitor.top.bottom, top_column.right, top_column.top))
    else:
        shapes.add(top_metal, Box(top_column.left, top_column.bottom, top_column.right, capacitor.top.top))
    return capacitor


def plate_gap(tech):
    """How far the plate stays from the storage island: the bottom plate's enclosure of the plate and the
    spacing of other bottom-plate metal."""
    return (tech.rule("bottom_enclosure", "mim")
            + max(tech.rule("sheet_space", tech.mim["bottom"]), tech.rule("bottom_plate_space", "mim", absent=0)))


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
            raise NoRoom(f"no room for a shield between st and {name}")
        centre = tech.snap_down((low.top + high.bottom) // 2)
        line = shapes.add(bus, Box(0, centre - height // 2, width, centre - height // 2 + height))
        # tied down to the p tap at the left edge, because a via up to the bottom plate would sit under the MIM
        placed = shapes.add(cut, centered(tech.snap_down(ptap.center[0]), centre, size, size))
        shapes.add(first, placed.grow(tech.rule("below_enclosure", cut), tech.rule("below_end", cut)))
        shields[name] = [Pin("vss", bus, line)]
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


# Two bands of devices
#
# The write band holds the devices on wbus, the read band those on rbus, and the storage-side dummies go with
# either. Each band has its bus line along one edge of its diffusion and the storage contacts along the other,
# and the read band is drawn as the mirror image of the write band, so the storage line runs between the two
# bands and never crosses a bus. The gate bars lie beyond the bus lines, on as many levels as the bars need to
# reach their enable lines past each other. Across the row the devices stand in columns: nmos of the write
# switch and its dummy (in the isolated p-well where there is one), then every pmos in one n-well, then the read
# nmos on the substrate beside a p tap at the right edge.
#
# A dummy in the write band stands on its switch's diffusion, left of it, and shares the switch's first column,
# which is on st. Where the two finger widths differ, the taller device's diffusion keeps the poly spacing from
# the shorter one's gate below the step, so that column is wider than an inner one and is contacted once.


@dataclass
class Part:
    name: str
    kind: str           # "n" or "p"
    size: tuple         # (finger width, length, fingers) in nm
    gate: str
    nets: dict          # {"outer": net on the even columns, "inner": net on the odd ones}
    body: str
    band: int           # 1: the write band, 2: the read band
    column: str         # "nmos", "pmos" or "read": the well column it stands in
    x: int = 0
    diffusion: Box = None
    ends: tuple = (None, None)      # mos.End of each end column drawn other than the usual

    @property
    def dummy(self):
        return self.nets["outer"] == self.nets["inner"] == "st"


@dataclass
class Columns:
    width: int          # the row's width, before the plate and the deep n-well's spacing are counted
    hole: tuple         # x extent of the isolated p-well, or None
    taps: dict          # {name: x of the tap's left edge}: vpw, vdd, vss_left and vss_right


def parts(tech, table, beside=False):
    """The cell's devices as they are drawn, from devices(table). The source is on the even columns and the drain
    on the odd ones, as the sizing study counts their junctions, but for a read device of an even number of
    fingers, whose st goes on the odd ones. beside puts the dummies in the write band, each beside its switch;
    otherwise they go with the read band."""
    found = []
    for name, kind, drain, gate, source, body, key in devices(table):
        band = 1 if "wbus" in (drain, source) or (beside and drain == source == "st") else 2
        column = "pmos" if kind == "pmos" else "read" if "rbus" in (drain, source) else "nmos"
        size = tgate.size(tech, table[key])
        nets = {"outer": source, "inner": drain}
        if "rbus" in (drain, source) and size[2] % 2 == 0:
            # a read device of an even number of fingers has one column fewer of the inner kind, and st takes it
            nets = {"outer": drain, "inner": source}
        found.append(Part(name, kind[0], size, gate, nets, body, band, column))
    bodies = {part.body for part in found if part.column == "nmos"}
    if len(bodies) != 1 or any(part.body != "vss" for part in found if part.column == "read"):
        raise ValueError("the write nmos and its dummy must share one body, and the read nmos sits on vss")
    return found


def bar_span(tech, part):
    """The x extent of a device's gate bar on the first conductor."""
    width, length, fingers = part.size
    _, _, _, gates = mos.geometry(tech, length, fingers)
    contact, end = tech.rule("size", tech.device_contact), tech.rule("above_end", tech.device_contact)
    left = part.x + gates[0] + length // 2 - contact // 2
    right = part.x + gates[-1] + length // 2 - contact // 2 + contact
    return left - end, right + end


def shares(left, right):
    """Whether a part shares its last column with the part to its right: a dummy left of its switch, whose first
    column is on st."""
    return left.dummy and not right.dummy and right.nets["outer"] == "st" and left.band == right.band == 1


def shared_ends(tech, left, right):
    """The End of each side of a shared column: the shorter device (the left one where both are alike) contacts
    the column, and the taller one's diffusion keeps the poly spacing from the shorter one's gate."""
    inner = mos.inner_column(tech)
    if left.size[0] == right.size[0]:
        return mos.End(inner), mos.End(inner, contacted=False)
    column = max(inner, tech.rule("poly_diffusion_space") + tech.rule("diffusion_gate_extension"))
    short, tall = mos.End(column), mos.End(column - tech.rule("poly_diffusion_space"), contacted=False)
    return (short, tall) if left.size[0] < right.size[0] else (tall, short)


def lay(tech, row, x):
    """Places row's parts left to right from x, and a dummy beside its switch on the switch's diffusion. Returns
    the right edge of the last diffusion.

    A dummy in the write band gets end columns as short as the kit allows. Those in the read band keep the usual
    ones, because the 40 nm that this takes off moves the read switch, and on the guide table Magic then coupled
    st about 1 aF more to each bus."""
    space = tech.rule("diffusion_space")
    for part in row:
        _, length, fingers = part.size
        part.ends = mos.lean_ends(tech, length, fingers) if part.dummy and part.band == 1 else (None, None)
    for left, right in zip(row, row[1:]):
        if shares(left, right):
            ends = shared_ends(tech, left, right)
            left.ends, right.ends = (left.ends[0], ends[0]), (ends[1], right.ends[1])
    edge = None
    for index, part in enumerate(row):
        _, length, fingers = part.size
        low, high = mos.extent(tech, length, fingers, part.ends)
        if index and shares(row[index - 1], part):
            before = row[index - 1]
            _, _, _, gates = mos.geometry(tech, before.size[1], before.size[2])
            _, _, _, own = mos.geometry(tech, length, fingers)
            part.x = before.x + gates[-1] + before.size[1] + max(before.ends[1].reach, part.ends[0].reach) - own[0]
        else:
            part.x = (x if edge is None else edge + space) - low
        edge = part.x + high
    return edge


def place_columns(tech, found, isolated, apart=False):
    """Sets each part's x and returns the columns. The pmos of the read band stand dummies first, then the n tap,
    then the read pmos, so the read nmos beside them is near the p tap at the right edge. apart, where the read
    band holds no dummies, puts the read switch beyond the write pmos."""
    space, tap = tech.rule("diffusion_space"), tap_width(tech)
    edge = half(tech, space)
    taps = {}
    if isolated:
        ring = tech.rule("deep_nwell_hole_enclosure") + tech.rule("nwell_deep_nwell_enclosure")
        taps[PWELL_PORT] = tech.snap_up(ring + tech.rule("nwell_ptap_space"))
        nmos_left = taps[PWELL_PORT] + tap + space
    else:
        taps["vss_left"] = edge
        nmos_left = edge + tap + space
    nmos_right = max(lay(tech, in_order([part for part in found if part.column == "nmos" and part.band == band]),
                         nmos_left) or 0 for band in (1, 2))

    enclosure = tech.rule("nwell_pdiffusion_enclosure")
    pmos_left = nmos_right + tech.rule("nwell_ndiffusion_space") + enclosure
    hole = None
    if isolated:
        # a p diffusion may not straddle the deep n-well's edge, so the pmos keep their n-well's enclosure from it
        hole = (ring, nmos_right + tech.rule("nwell_ndiffusion_space"))
        pmos_left = max(pmos_left, hole[1] + tech.rule("deep_nwell_hole_enclosure") + enclosure)
    rights = []
    for band in (1, 2):
        pmos = in_order([part for part in found if part.column == "pmos" and part.band == band])
        if band == 1:
            rights.append(lay(tech, pmos, pmos_left) or pmos_left)
            continue
        dummies = [part for part in pmos if part.dummy]
        right = lay(tech, dummies, pmos_left) if dummies else None
        taps["vdd"] = pmos_left if right is None else right + space
        if right is None and apart:
            # the read switch's rbus columns then face no storage contacts of the write band across the storage
            # row, and its implant keeps the implant spacing from the write pmos' one. The n tap stays over the
            # write pmos by the n-well's width, which joins the two bands' wells.
            well = max(enclosure, tech.rule("nwell_ntap_enclosure"))
            taps["vdd"] = max(pmos_left, rights[0] + 2 * well - max(tap + 2 * well, tech.rule("nwell_width")))
            read_left = max(taps["vdd"] + tap + space,
                            rights[0] + 2 * tech.rule("implant_enclosure") + tech.rule("implant_space"))
        else:
            read_left = taps["vdd"] + tap + space
        others = [part for part in pmos if part not in dummies]
        right = lay(tech, others, read_left) if others else taps["vdd"] + tap
        rights.append(right)
    well_right = max(rights) + max(enclosure, tech.rule("nwell_ntap_enclosure"))

    read = [part for part in found if part.column == "read"]
    x = max(rights[1] + max(enclosure, tech.rule("nwell_ntap_enclosure")) + tech.rule("nwell_ndiffusion_space"),
            pmos_left)
    x = lay(tech, read, x) + space
    taps["vss_right"] = max(x, well_right + tech.rule("nwell_ptap_space"))
    width = max(taps["vss_right"] + tap + edge, well_right + half(tech, tech.rule("nwell_space")))
    return Columns(width, hole, taps)


def in_order(row):
    """A row's parts with the dummies first."""
    return [part for part in row if part.dummy] + [part for part in row if not part.dummy]


@dataclass
class Rows:
    line: int           # height of a line on the bus conductor
    store: int          # the storage contacts' row, above the diffusion's top
    gap: int            # between the two bands' storage rows
    bar_top: int        # top of the level-0 gate contacts, below the bus line
    pitch: int          # between levels of gate bars
    stack: dict         # {conductor: pad} of a gate's stack to the crossing conductor, centred at (0, 0)
    pad: int            # half the width of the stack's pad on the first conductor


def rows(tech):
    """Heights that every band shares, in a band's own frame: its diffusion tops at 0 and below."""
    first, contact = tech.first_conductor, tech.device_contact
    cut, bus = tech.above(first)
    line = mos.line_height(tech)
    trial = Shapes()
    stack = via.stack(tech, trial, 0, 0, first, tech.crossing_conductor)
    landing = Box(0, 0, 0, 0).grow(tech.rule("size", cut) // 2).grow(tech.rule("below_enclosure", cut),
                                                                     tech.rule("below_end", cut))
    gap = max(tech.rule("size", cut) + tech.rule("space", cut), landing.height + tech.rule("space", first))
    size = tech.rule("size", contact)
    bar_top = tech.snap_down(-line - tech.rule("space", bus) - stack[bus].top + size // 2)
    heights = [size + 2 * tech.rule("poly_end", contact) + tech.rule("poly_space"),
               size + tech.rule("space", contact),
               stack[first].height + tech.rule("space", first),
               stack[bus].height + tech.rule("space", bus)]
    if "poly_contact_marker" in tech.layers:
        heights.append(size + 2 * tech.rule("poly_contact_marker_enclosure") + tech.rule("poly_contact_marker_space"))
    return Rows(line, tech.snap_up(line // 2), tech.snap_up(gap), bar_top, tech.snap_up(max(heights)), stack,
                stack[first].width // 2)


def levels(tech, found, tracks):
    """{part name: level} of the gate bars, each bar run on to its enable line; bars on one level keep clear of
    each other. Greedy by left end, which uses the fewest levels for intervals."""
    clearance = max(tech.rule("space", tech.first_conductor), tech.rule("space", tech.bus_conductor),
                    tech.rule("poly_space"), tech.rule("poly_contact_marker_space", absent=0))
    pad = rows(tech).pad
    spans = {}
    for part in found:
        left, right = bar_span(tech, part)
        track = tracks[part.gate]
        spans[part.name] = (min(left, track - pad), max(right, track + pad))
    ends, placed = [], {}
    for name in sorted(spans, key=lambda key: spans[key]):
        left, right = spans[name]
        level = next((index for index, end in enumerate(ends) if end + clearance <= left), len(ends))
        if level == len(ends):
            ends.append(right)
        ends[level] = right
        placed[name] = level
    return placed


def draw_band(tech, found, height, tracks):
    """A band in its own frame: the parts' diffusions with their tops at height, the bus line just below y = 0,
    the storage contacts' row above height, the gate bars on their levels below the bus line and each bar's stack
    up to its enable line. Returns the shapes, {part name: mos.Mos} and the bus line's centre."""
    first = tech.first_conductor
    cut, bus = tech.above(first)
    size = tech.rule("size", cut)
    geometry = rows(tech)
    bus_centre = -geometry.line // 2
    store = height + geometry.store
    placed = levels(tech, found, tracks)
    shapes, drawn = Shapes(), {}
    for part in found:
        width, length, fingers = part.size
        rows_at = {group: store if net == "st" else bus_centre for group, net in part.nets.items()}
        device = mos.draw(tech, shapes, part.kind, width, length, fingers, part.x, height - width, rows_at,
                          bar_top=geometry.bar_top - placed[part.name] * geometry.pitch, ends=part.ends)
        for strip, group in device.columns:
            centre = store if part.nets[group] == "st" else bus_centre
            landed = shapes.add(cut, centered(strip.center[0], centre, size, size))
            shapes.add(first, landed.grow(tech.rule("below_enclosure", cut), tech.rule("below_end", cut)))
        track, bar = tracks[part.gate], device.gate
        shapes.add(first, Box(min(bar.left, track), bar.bottom, max(bar.right, track), bar.top))
        via.stack(tech, shapes, track, bar.center[1], first, tech.crossing_conductor)
        drawn[part.name] = device
    return shapes, drawn, bus_centre


def choose_tracks(tech, found, columns, pitch):
    """x of each enable, vdd and vpw line on the crossing conductor. A tap's line stands over the tap; an enable's
    line stands over the first bar on that enable, as near its middle as the other lines allow. Returns the lines
    and the positions that lines must keep clear of (the p taps' stacks)."""
    tap = tap_width(tech)
    fixed = {name: left + tap // 2 for name, left in columns.taps.items()}
    taken = list(fixed.values())
    tracks = {name: x for name, x in fixed.items() if name in (PWELL_PORT, "vdd")}
    owners = {}
    for part in sorted(found, key=lambda item: (item.band, item.x)):
        owners.setdefault(part.gate, part)
    pad = rows(tech).pad
    for gate, part in sorted(owners.items(), key=lambda item: bar_span(tech, item[1])[1] - bar_span(tech, item[1])[0]):
        left, right = bar_span(tech, part)
        inside = (left + pad, right - pad)
        middle = tech.snap_down((left + right) // 2)
        tracks[gate] = free_spot(tech, taken, pitch, middle, inside)
        taken.append(tracks[gate])
    return tracks, taken


def free_spot(tech, taken, pitch, preferred, inside):
    """The grid point nearest preferred, inside the range if any there is free, that stays pitch from every taken x."""
    def free(x):
        return all(abs(x - other) >= pitch for other in taken)
    low, high = tech.snap_up(min(inside)), tech.snap_down(max(inside))
    candidates = [x for x in range(low, high + 1, tech.grid) if free(x)]
    if not candidates:
        step = 0
        while not candidates:
            step += tech.grid
            candidates = [x for x in (preferred - step, preferred + step) if free(x)]
    return min(candidates, key=lambda x: (abs(x - preferred), x))


def shield_boxes(tech, band_box, line, width):
    """The two vss lines over a band's diffusion, one along each edge that a line runs beside. The lines sit
    just outside the diffusion, and Magic couples a line's edge to the diffusion beyond it over some um, so each
    shield takes that coupling to the other terminal's columns."""
    space = tech.rule("space", tech.bus_conductor)
    return [Box(0, band_box.bottom + space, width, band_box.bottom + space + line),
            Box(0, band_box.top - space - line, width, band_box.top - space)]


def draw_bands(tech, table, beside=False, below=False, apart=False, lift=0):
    """The cell on two bands: the dummies beside their switches in the write band or with the read band (beside),
    the plate above the storage island or below it (below), the read switch beyond the write pmos or above them
    where the read band holds no dummies (apart), and the bands raised by lift where the plate needs more room
    below the island than they leave."""
    first, bus, cross = tech.first_conductor, tech.bus_conductor, tech.crossing_conductor
    isolated = table.get("isolated_pwell", False)
    found = parts(tech, table, beside)
    columns = place_columns(tech, found, isolated, apart)
    geometry = rows(tech)
    line_width = geometry.stack[cross].width
    pitch = line_width + tech.rule("space", cross)
    tracks, taken = choose_tracks(tech, found, columns, pitch)

    # each band at least holds its two shields and a tap's stack between them
    least = 2 * (geometry.line + 2 * tech.rule("space", bus)) + geometry.stack[bus].height
    # the read switch keeps the read band's shield over the field between it and the rbus line, because with the
    # shield over its diffusion Magic couples the line's edge to its st columns
    clear = tech.rule("space", bus) + geometry.line
    heights = {band: max([least] + [part.size[0] + (clear if part.column == "read" else 0) for part in found
                                    if part.band == band]) for band in (1, 2)}
    bands = {band: draw_band(tech, [part for part in found if part.band == band], heights[band], tracks)
             for band in (1, 2)}
    shapes = Shapes()
    moves = stack_bands(tech, found, heights, bands, isolated, lift)
    for band, (drawn_shapes, drawn, _) in bands.items():
        shapes.extend(drawn_shapes.transformed(moves[band]))
        for part in found:
            if part.name in drawn:
                part.diffusion = moves[band](drawn[part.name].diffusion)
    band_boxes = {band: moves[band](Box(0, 0, 0, heights[band])) for band in (1, 2)}
    lines = {name: moves[band](Box(0, bands[band][2], 0, bands[band][2])).bottom
             for name, band in (("wbus", 1), ("rbus", 2))}

    st_line, pads = route_bands(tech, shapes, band_boxes, geometry, taken + list(tracks.values()), line_width)
    island = pads[tech.mim["bottom"]]
    margin = plate_margin(tech)
    if below:
        short = margin + mim.length_for(tech, table["mim_ff"], tech.snap(table["mim_width"])) + plate_gap(tech)
        short = tech.snap_up(short - island.bottom)
        if short > 0:
            return draw_bands(tech, table, beside, below, apart, lift + short)
    width = max(columns.width, tech.snap(table["mim_width"]) + 2 * margin,
                island.right + tech.rule("sheet_space", tech.mim["bottom"]) + margin)
    if isolated:
        # facing deep n-wells of the cells mirrored onto the right edge stay apart
        width = max(width, columns.hole[1] + tech.rule("deep_nwell_hole_enclosure")
                    + half(tech, tech.rule("deep_nwell_space")))
    capacitor = draw_plate(tech, shapes, table, island, pads[tech.mim["top"]], margin, below)
    top_reach = max(box.top for boxes in shapes.boxes.values() for box in boxes)
    height = tech.snap_up(max(capacitor.plate.top + margin, top_reach + edge_clearance(tech)))

    # wells and taps
    hole = None
    if isolated:
        nmos = [part.diffusion for part in found if part.column == "nmos"]
        space = tech.rule("nwell_ndiffusion_space")
        # the deep n-well reaches down to its frame at the bottom edge, where the mirrored neighbour's joins it
        frame = tech.rule("deep_nwell_hole_enclosure") + tech.rule("nwell_deep_nwell_enclosure")
        hole = Box(columns.hole[0], min([box.bottom - space for box in nmos] + [frame]), columns.hole[1],
                   max(box.top for box in nmos) + space)
        deep, frame = ring_module.isolated_pwell(tech, shapes, hole)
        height = max(height, tech.snap_up(deep.top + half(tech, tech.rule("deep_nwell_space"))))
    wells = nwell_boxes(tech, found, columns, band_boxes)
    if isolated:
        width, height = clear_of_deep_nwell(tech, wells + [frame], deep, width, height)
    ptaps = draw_band_taps(tech, shapes, found, columns, band_boxes, width, height, geometry.line, below)
    draw_nwell(tech, shapes, wells, width, height, hole)

    # lines across and along the cell
    pins = {}
    for name, x in tracks.items():
        line = shapes.add(cross, Box(x - line_width // 2, 0, x - line_width // 2 + line_width, height))
        pins[name] = Pin(name, cross, line, (x, band_boxes[1].center[1]))
    for name, bottom in lines.items():
        line = shapes.add(bus, Box(0, bottom - geometry.line // 2, width, bottom - geometry.line // 2 + geometry.line))
        pins[name] = Pin(name, bus, line, (tech.grid * 20, line.center[1]))
    pins["st"] = Pin("st", bus, st_line)
    cut, _ = tech.above(first)
    size = tech.rule("size", cut)
    shields = {}
    for name, band in (("wbus", 1), ("rbus", 2)):
        shields[name] = []
        for box in shield_boxes(tech, band_boxes[band], geometry.line, width):
            line = shapes.add(bus, box)
            for ptap in ptaps["vss"]:
                landed = shapes.add(cut, centered(tech.snap_down(ptap.center[0]), line.center[1], size, size))
                shapes.add(first, landed.grow(tech.rule("below_enclosure", cut), tech.rule("below_end", cut)))
            shields[name].append(Pin("vss", bus, line))

    return finish(tech, shapes, Box(0, 0, width, height), island, capacitor, table, pins, shields)


def edge_clearance(tech):
    """Half the largest spacing of the layers that the gate bars use, which each cell keeps from an edge where a
    mirrored neighbour brings its own."""
    spaces = [tech.rule("space", metal) for metal in (tech.first_conductor, tech.bus_conductor,
                                                      tech.crossing_conductor)]
    return half(tech, max(spaces + [tech.rule("poly_space"), tech.rule("poly_contact_marker_space", absent=0)]))


def stack_bands(tech, found, heights, bands, isolated, lift=0):
    """{band: function moving a box of that band's frame into the cell}: the write band clear of the mirrored
    neighbour below (and far enough up for the isolated p-well's frame) and raised by lift, the read band
    mirrored above it."""
    geometry = rows(tech)
    low = min(box.bottom for boxes in bands[1][0].boxes.values() for box in boxes)
    base = tech.snap_up(edge_clearance(tech) - low)
    if isolated:
        frame = tech.rule("deep_nwell_hole_enclosure") + tech.rule("nwell_deep_nwell_enclosure")
        widest = max(part.size[0] for part in found if part.column == "nmos" and part.band == 1)
        base = max(base, frame + tech.rule("nwell_ndiffusion_space") - (heights[1] - widest))
    base += lift
    mirror = base + heights[1] + 2 * geometry.store + geometry.gap + heights[2]
    return {1: lambda box: box.moved(0, base),
            2: lambda box: Box(box.left, mirror - box.top, box.right, mirror - box.bottom)}


def route_bands(tech, shapes, band_boxes, geometry, taken, line_width):
    """The storage line over both bands' storage rows, and the stack from it up to the plate's conductor through
    an island of the bottom-plate conductor, at a point that no line on the crossing conductor passes. Returns the
    line and the stack's pads."""
    bus, cross = tech.bus_conductor, tech.crossing_conductor
    cut, _ = tech.above(tech.first_conductor)
    low, high = band_boxes[1].top + geometry.store, band_boxes[2].bottom - geometry.store
    stores = [box for box in shapes.boxes[cut] if low <= box.center[1] <= high]
    end = tech.rule("above_end", cut)
    left, right = min(box.left for box in stores) - end, max(box.right for box in stores) + end
    trial = Shapes()
    island_pads = via.stack(tech, trial, 0, 0, bus, tech.mim["top"], upright=False)
    reach = max(pad.width for pad in island_pads.values()) // 2
    clear = island_pads[cross].width // 2 + line_width // 2 + tech.rule("space", cross)
    # the island stands amid the bottom plate's sheet, which Magic holds to the wide-metal spacing near its edges
    x = free_spot(tech, taken, clear, tech.snap_down((left + right) // 2), (left + reach, right - reach))
    pads = via.stack(tech, shapes, x, (low + high) // 2, bus, tech.mim["top"], upright=False)
    line = shapes.add(bus, Box(min(left, pads[bus].left), low - geometry.line // 2, max(right, pads[bus].right),
                               high + geometry.line // 2))
    return line, pads


def draw_band_taps(tech, shapes, found, columns, band_boxes, width, height, line, below=False):
    """The taps and their stacks: the isolated p-well's p tap up to the vpw line, the n tap up to the vdd line, and
    a p tap over the whole height at each substrate edge, down to the bottom plate. Returns the p taps by rail."""
    first, cross, bottom_metal = tech.first_conductor, tech.crossing_conductor, tech.mim["bottom"]
    edge = half(tech, tech.rule("diffusion_space"))
    reach = tech.rule("implant_tap_enclosure")
    write_y, read_y = band_boxes[1].center[1], band_boxes[2].center[1]
    taps = columns.taps
    ptaps = {"vss": [], PWELL_PORT: []}
    if PWELL_PORT in taps:
        nmos = [part.diffusion for part in found if part.column == "nmos"]
        strip = ring_module.tap(tech, shapes, "p", taps[PWELL_PORT], min(box.bottom for box in nmos),
                                max(box.top for box in nmos))
        shields = [box for band in (1, 2) for box in shield_boxes(tech, band_boxes[band], line, width)]
        y = stack_row(tech, write_y, strip.bottom + line, strip.top - line, shields)
        via.stack(tech, shapes, strip.center[0], y, first, cross)
        ptaps[PWELL_PORT].append(strip)
    strip = ring_module.tap(tech, shapes, "n", taps["vdd"], band_boxes[2].bottom, band_boxes[2].top)
    via.stack(tech, shapes, strip.center[0], read_y, first, cross)

    for name in ("vss_left", "vss_right"):
        if name not in taps:
            continue
        strip = ring_module.tap(tech, shapes, "p", taps[name], edge, height - edge)
        left, right = (0, strip.right + reach) if name == "vss_left" else (strip.left - reach, width)
        shapes.add("pimplant", Box(left, 0, right, height))
        # the stack down from the bottom plate stands in the band that the plate leaves free, since no cut may
        # come near the plate from below
        pads = via.stack(tech, shapes, strip.center[0], read_y if below else write_y, first, bottom_metal,
                         top_pad=False)
        # a pad that comes within half its conductor's spacing of an edge runs on to it, where the mirrored
        # neighbour brings its own
        for metal, pad in pads.items():
            if metal == bottom_metal:
                continue
            near = half(tech, tech.rule("space", metal))
            if 0 < pad.left < near:
                shapes.add(metal, Box(0, pad.bottom, pad.right, pad.top))
            if 0 < width - pad.right < near:
                shapes.add(metal, Box(pad.left, pad.bottom, width, pad.top))
        ptaps["vss"].append(strip)
    return ptaps


def stack_row(tech, preferred, low, high, lines):
    """The y from low to high nearest preferred where a stack from the first conductor to the crossing one keeps
    the bus conductor's spacing from every line. A narrow write band brings its shields in to the middle."""
    bus = tech.bus_conductor
    pad = via.stack(tech, Shapes(), 0, 0, tech.first_conductor, tech.crossing_conductor)[bus]
    space = tech.rule("space", bus)

    def clear(y):
        return all(y + pad.bottom >= line.top + space or y + pad.top <= line.bottom - space for line in lines)

    found = [y for y in range(tech.snap_up(low), tech.snap_down(high) + 1, tech.grid) if clear(y)]
    if not found:
        raise ValueError(f"no room for a stack clear of the shields from {low / 1000:g} to {high / 1000:g} um")
    wanted = min(max(preferred, low), high)
    return min(found, key=lambda y: (abs(y - wanted), y))


def nwell_boxes(tech, found, columns, band_boxes):
    """The pmos' n-well as drawn before it meets the cell's edges: a box over each band's pmos and the n tap, and
    the piece that joins them across the storage row."""
    enclosure = max(tech.rule("nwell_pdiffusion_enclosure"), tech.rule("nwell_ntap_enclosure"))
    boxes = []
    for band in (1, 2):
        pieces = [part.diffusion for part in found if part.column == "pmos" and part.band == band]
        if band == 2:
            pieces.append(Box(columns.taps["vdd"], band_boxes[2].bottom, columns.taps["vdd"] + tap_width(tech),
                              band_boxes[2].top))
        box = pieces[0]
        for piece in pieces[1:]:
            box = box.union(piece)
        boxes.append(box.grow(enclosure))
    low, high = boxes
    boxes.append(Box(max(low.left, high.left), low.top, min(low.right, high.right), high.bottom))
    return boxes


def clear_of_deep_nwell(tech, wells, deep, width, height):
    """(width, height) grown until the n-well of the neighbour mirrored onto the top edge, and of the one mirrored
    onto the right edge, keeps the kit's spacing from this cell's deep n-well in x or in y, unless the n-well
    reaches that edge and so joins this cell's own (which the deep n-well's frame is part of)."""
    space, near = tech.rule("deep_nwell_nwell_space"), half(tech, tech.rule("nwell_space"))

    def apart(low, high, other_low, other_high):
        return max(low - other_high, other_low - high) >= space

    grown = True
    while grown:
        grown = False
        if all(height - box.top >= near for box in wells):
            for box in wells:
                if not apart(box.left, box.right, deep.left, deep.right):
                    least = tech.snap_up((box.top + deep.top + space + 1) // 2)
                    height, grown = max(height, least), grown or least > height
        if all(width - box.right >= near for box in wells):
            for box in wells:
                if not apart(box.bottom, box.top, deep.bottom, deep.top):
                    least = tech.snap_up((box.right + deep.right + space + 1) // 2)
                    width, grown = max(width, least), grown or least > width
    return width, height


def draw_nwell(tech, shapes, wells, width, height, hole):
    """The pmos' n-well boxes and the isolated p-well's frame where there is one. A well edge within half the well
    spacing of the cell's edge runs on to it, so that it merges with the mirrored neighbour's."""
    near = half(tech, tech.rule("nwell_space"))
    for box in wells:
        left = 0 if box.left < near else box.left
        right = width if width - box.right < near else box.right
        bottom = 0 if box.bottom < near else box.bottom
        top = height if height - box.top < near else box.top
        shapes.add("nwell", Box(left, bottom, right, top))
    if hole is not None:
        outer = hole.grow(tech.rule("deep_nwell_hole_enclosure") + tech.rule("nwell_deep_nwell_enclosure"))
        if 0 < outer.bottom < near:
            shapes.add("nwell", Box(outer.left, 0, outer.right, outer.top))


# The 8 x 16 slice
#
# The array's four outer edges all show the storage cell's left or bottom edge, because the tiler mirrors every
# odd column and row and both counts are even. The dummy plates and every clearance below are therefore taken
# from those two edges of the cell.

@dataclass
class Slice:
    cell: object        # the KLayout top cell
    box: Box
    rings: list         # the substrate ring, then the n-well ring around it
    pins: list          # every port, reaching the boundary where it is a signal


def draw_slice(tech, sizes, layout, name="pipeline_slice"):
    """The slice as a top cell of layout, with the storage cell as its one subcell; the lower left corner of its
    boundary is at (0, 0)."""
    unit = draw(tech, sizes)
    subcell = Shapes(boxes=unit.shapes.boxes).write(tech, layout, "pipeline_cell")
    first, bus, cross = tech.first_conductor, tech.bus_conductor, tech.crossing_conductor
    bottom_metal, top_metal = tech.mim["bottom"], tech.mim["top"]
    width, height = COLUMNS * unit.box.width, CHANNELS * unit.box.height
    placed = tiler.places(unit.box, CHANNELS, COLUMNS)
    columns = {place.column: {line: _moved(unit.pins[line].box, place) for line in unit.pins
                              if unit.pins[line].conductor == cross} for place in placed if place.row == 0}
    channels = {place.row: {line: _moved(unit.pins[line].box, place) for line in ("wbus", "rbus")}
                for place in placed if place.column == 0}
    shapes = Shapes()

    # dummy plates where the mirrored neighbours' plates would be, their top conductor clear of the cells'
    plate = unit.mim.plate
    cell_top = unit.shapes.boxes[top_metal]
    nearest = min(plate.left + min(box.left for box in cell_top), plate.bottom + min(box.bottom for box in cell_top))
    clear = max(0, tech.snap_up(tech.rule("space", top_metal) - nearest))
    dummies = mim.dummy_frame(tech, shapes, Box(-plate.left, -plate.bottom, width + plate.left, height + plate.bottom),
                              clear)

    # supply straps below and above the array, vdd nearest
    supplies = ["vdd"] + ([PWELL_PORT] if PWELL_PORT in unit.pins else [])
    link = via.stack(tech, Shapes(), 0, 0, bus, cross)
    strap = max(link[bus].height, 2 * mos.line_height(tech))
    bus_space = tech.rule("space", bus)
    offsets = {supply: bus_space + index * (strap + bus_space) for index, supply in enumerate(supplies)}
    straps_depth = bus_space + len(supplies) * (strap + bus_space)

    # the substrate ring clear of the dummies, the straps and the cells' wells
    tap_size = tap_width(tech)
    tie = via.stack(tech, Shapes(), 0, 0, first, bottom_metal, top_pad=False)
    overhang = max(0, max(pad.height for metal, pad in tie.items() if metal != bottom_metal) // 2 - tap_size // 2)
    least = max(tech.rule("nwell_ptap_space"), tech.rule("diffusion_space"), tech.rule("implant_space"))
    depth_x = tech.snap_up(max(-dummies.left, least))
    depth_y = tech.snap_up(max(-dummies.bottom, least, straps_depth + bus_space + overhang))
    substrate = ring_module.substrate_ring(tech, shapes, Box(0, 0, width, height).grow(depth_x, depth_y))

    # the n-well ring outside it, its well clear of the substrate ring's taps and of the cells' wells
    enclosure = tech.rule("nwell_ntap_enclosure")
    extra = tech.snap_up((max(tap_size + 2 * enclosure, tech.rule("nwell_width")) - tap_size) // 2)
    gap = max(extra + tech.rule("nwell_ptap_space"), tech.rule("diffusion_space"),
              2 * tech.rule("implant_tap_enclosure"))
    wells = unit.shapes.boxes.get("nwell", [])
    deep = unit.shapes.boxes.get("deep_nwell", [])
    for depth, near_well, near_deep in ((depth_x, [box.left for box in wells], [box.left for box in deep]),
                                        (depth_y, [box.bottom for box in wells], [box.bottom for box in deep])):
        reached = depth + tap_size - extra
        if near_well:
            gap = max(gap, tech.rule("nwell_space") - reached - min(near_well))
        if near_deep:
            gap = max(gap, tech.rule("deep_nwell_nwell_space") - reached - min(near_deep))
    nwell = ring_module.nwell_ring(tech, shapes, substrate.outer.grow(tech.snap_up(gap)))
    boundary = nwell.outer.grow(extra + half(tech, tech.rule("nwell_space")))

    # the straps, each joined to its column lines
    pins, straps = [], []
    for side in ("bottom", "top"):
        for supply in supplies:
            offset = offsets[supply]
            low = -offset - strap if side == "bottom" else height + offset
            centre = low + strap // 2
            xs = [lines[supply].center[0] for lines in columns.values()]
            if supply == "vdd":
                span = Box(nwell.outer.left + tap_size // 2, low, nwell.outer.right - tap_size // 2, low + strap)
            else:
                span = Box(min(xs) - link[bus].width, low, max(xs) + link[bus].width, low + strap)
            straps.append(shapes.add(bus, span))
            for lines in columns.values():
                line = lines[supply]
                pad = via.stack(tech, shapes, line.center[0], centre, bus, cross)[cross]
                if side == "bottom":
                    shapes.add(cross, Box(line.left, pad.bottom, line.right, 0))
                else:
                    shapes.add(cross, Box(line.left, height, line.right, pad.top))
            if side == "bottom":
                pins.append(Pin(supply, bus, span, (xs[0], centre)))

    # what crosses the rings: the enables below, the buses and the vdd straps at the sides
    enables = [(cross, line.left, line.right) for lines in columns.values()
               for name, line in lines.items() if name in COLUMN_LINES]
    sideways = [(bus, line.bottom, line.top) for lines in channels.values() for line in lines.values()]
    sideways += [(bus, box.bottom, box.top) for box in straps if box.left < 0]
    middles = {"x": [tech.snap_down((2 * column + 1) * unit.box.width // 2) for column in range(COLUMNS)],
               "y": [tech.snap_down((2 * row + 1) * unit.box.height // 2) for row in range(CHANNELS)]}

    # the substrate ring tied up to the bottom plate's sheet, which runs on over it, once a column and a channel
    lying = {"upright": False}
    upright = {"horizontal": False}
    outer = substrate.outer.grow(max(0, max(tie[bottom_metal].width, tie[bottom_metal].height) // 2 - tap_size // 2))
    for piece in (Box(outer.left, outer.bottom, outer.right, 0), Box(outer.left, height, outer.right, outer.top),
                  Box(outer.left, 0, 0, height), Box(width, 0, outer.right, height)):
        shapes.add(bottom_metal, piece)
    sides = _sides(substrate, tap_size)
    _ties(tech, shapes, sides["bottom"], middles["x"], enables, first, bottom_metal, lying, top_pad=False)
    _ties(tech, shapes, sides["top"], middles["x"], [], first, bottom_metal, lying, top_pad=False)
    _ties(tech, shapes, sides["left"], middles["y"], sideways, first, bottom_metal, upright, top_pad=False)
    _ties(tech, shapes, sides["right"], middles["y"], sideways, first, bottom_metal, upright, top_pad=False)

    # the n-well ring under its own vdd line: the bus conductor below, above and on the right, and the crossing
    # conductor on the left, where the buses leave; the vdd straps end on it
    sides = _sides(nwell, tap_size)
    left, right = sides["left"][0], sides["right"][0]
    low, high = sides["bottom"][1], sides["top"][1]
    reach = {metal: max(via.stack(tech, Shapes(), 0, 0, first, cross)[metal].width, tech.rule("width", metal)) // 2
             for metal in (bus, cross)}
    for metal, line in ((bus, Box(left, low, right, low)), (bus, Box(left, high, right, high)),
                        (bus, Box(right, low, right, high)), (cross, Box(left, low, left, high))):
        shapes.add(metal, line.grow(reach[metal]))
    for y in (low, high) + tuple(box.center[1] for box in straps if box.left < 0):
        via.stack(tech, shapes, left, y, first, cross)
    _ties(tech, shapes, sides["bottom"], middles["x"], [], first, bus, lying)
    _ties(tech, shapes, sides["top"], middles["x"], [], first, bus, lying)
    _ties(tech, shapes, sides["left"], middles["y"], sideways, first, cross, upright)
    _ties(tech, shapes, sides["right"], middles["y"], [], first, bus, upright)
    pins.append(Pin("vss", bottom_metal, Box(outer.left, outer.bottom, outer.right, 0),
                    (unit.box.width // 2, outer.bottom // 2)))

    # channel buses out to the left edge, column enables out to the bottom edge
    for row, lines in channels.items():
        for line_name, line in lines.items():
            wire = shapes.add(bus, Box(boundary.left, line.bottom, 0, line.top))
            pins.append(Pin(f"{line_name}[{row}]", bus, wire, (boundary.left + tech.grid * 20, wire.center[1])))
    for column, lines in columns.items():
        for line_name in COLUMN_LINES:
            line = lines[line_name]
            wire = shapes.add(cross, Box(line.left, boundary.bottom, line.right, 0))
            pins.append(Pin(f"{line_name}[{column}]", cross, wire, (wire.center[0], boundary.bottom + tech.grid * 20)))

    # everything moved so that the boundary starts at (0, 0)
    dx, dy = -boundary.left, -boundary.bottom
    for pin in pins:
        shapes.label_pin(pin)
    moved = shapes.transformed(lambda box: box.moved(dx, dy))
    box = boundary.moved(dx, dy)
    moved.add("boundary", box)
    top = moved.write(tech, layout, name)
    shift = db.Trans(db.Vector(dx, dy))
    for place in placed:
        top.insert(db.CellInstArray(subcell.cell_index(), shift * tiler.transform(place)))
    if "deep_nwell" in unit.shapes.boxes:
        tiler.close_gaps(top, layout.layer(*tech.layer("deep_nwell")), tech.rule("deep_nwell_space"))
    rings = [replace(guard, inner=guard.inner.moved(dx, dy), outer=guard.outer.moved(dx, dy))
             for guard in (substrate, nwell)]
    pins = [Pin(pin.name, pin.conductor, pin.box.moved(dx, dy), (pin.spot[0] + dx, pin.spot[1] + dy))
            for pin in pins]
    return Slice(top, box, rings, sorted(pins, key=lambda pin: slice_ports(unit.sizes).index(pin.name)))


def _sides(guard, width):
    """{side: (x, y)} of a ring's strips: the centre line of the left and right strips as x and of the bottom and
    top strips as y, the other coordinate left as None."""
    return {"left": (guard.outer.left + width // 2, None), "right": (guard.outer.right - width // 2, None),
            "bottom": (None, guard.outer.bottom + width // 2), "top": (None, guard.outer.top - width // 2)}


def _ties(tech, shapes, side, spots, crossing, lower, upper, orientation, top_pad=True):
    """Via stacks from lower to upper along one strip of a ring, one near each spot, each moved along the strip
    until its pads keep their conductors' spacing from every crossing (conductor, low, high) line."""
    x, y = side
    trial = via.stack(tech, Shapes(), 0, 0, lower, upper, top_pad=top_pad, **orientation)

    def span(pad):
        return (pad.left, pad.right) if y is not None else (pad.bottom, pad.top)

    def clear(at):
        return all(at + span(trial[metal])[1] + tech.rule("space", metal) <= low
                   or at + span(trial[metal])[0] - tech.rule("space", metal) >= high
                   for metal, low, high in crossing if metal in trial)

    for spot in spots:
        found = next((at for step in range(0, 2000) for at in (spot - step * tech.grid, spot + step * tech.grid)
                      if clear(at)), None)
        if found is None:
            raise NoRoom(f"no room for a tie near {spot / 1000:g} um on a ring")
        if y is not None:
            via.stack(tech, shapes, found, y, lower, upper, top_pad=top_pad, **orientation)
        else:
            via.stack(tech, shapes, x, found, lower, upper, top_pad=top_pad, **orientation)


def _moved(box, place):
    """Where a box of the cell lands in the array."""
    x1, y1 = tiler.point(place, box.left, box.bottom)
    x2, y2 = tiler.point(place, box.right, box.top)
    return Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
