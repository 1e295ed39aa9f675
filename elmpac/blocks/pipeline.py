"""The storage cell of the analogue pipeline.

The write switch sits at the left beside a substrate tap, the read switch is mirrored so that both pmos
share one n-well with its tap, and the MIM plate covers the cell above the switches. The channel buses
(wbus, rbus) run along the row on the bus conductor and the four enables run across it one conductor up,
so that the mirrored tiler joins them by abutment. The bottom plate is a sheet over the whole cell, on vss.
"""

from dataclasses import dataclass

from ..geometry import Box, Shapes
from ..primitives import mim, tgate, via
from ..primitives.ring import half, tap, tap_width

PORTS = ["wbus", "rbus", "wen", "wen_b", "ren", "ren_b", "vdd", "vss"]


@dataclass
class Cell:
    shapes: Shapes
    box: Box
    mim: mim.Mim
    sizes: dict


def draw(tech, sizes):
    """The cell from a kit's sizes table; the lower left corner of its boundary is at (0, 0)."""
    table = sizes["pipeline_cell"]
    shapes = Shapes()
    first, bus, cross = tech.metals[0], tech.metals[1], tech.metals[2]
    bottom_metal, top_metal = tech.mim["bottom"], tech.mim["top"]
    margin = max(half(tech, tech.mim["space"].nm), tech.mim["bottom_enclosure"].nm)
    plate_width = tech.snap(table["mim_width"])
    width = plate_width + 2 * margin
    write_n, write_p = tgate.size(tech, table["write_n"]), tgate.size(tech, table["write_p"])
    read_n, read_p = tgate.size(tech, table["read_n"]), tgate.size(tech, table["read_p"])
    space = tech.rule("diffusion_space")
    edge = half(tech, space)

    # switches on one band, gates contacted below it; a trial drawing tells how far the gates reach down
    band = max(write_n[0], write_p[0], read_n[0], read_p[0])
    trial = Shapes()
    tgate.draw(tech, trial, write_n, write_p, 0, 0, {"wbus": band, "st": 0}, "st", band, cross)
    base = tech.snap_up(half(tech, max(tech.rule("poly_space"), *(tech.metal[metal]["space"].nm
                                                                   for metal in (first, bus, cross))))
                        - trial.bbox().bottom)
    band_top = base + band
    lines = {name: tech.snap_down(base + band * share) for name, share in
             (("rbus", 1 / 6), ("st", 3 / 6), ("wbus", 5 / 6))}
    write_x = edge + tap_width(tech) + space
    write = tgate.draw(tech, shapes, write_n, write_p, write_x, base,
                       {"wbus": lines["wbus"], "st": lines["st"]}, "st", band_top, cross)
    ntap_x = write.pmos.diffusion.right + space
    read_x = ntap_x + tap_width(tech) + space
    read = tgate.draw(tech, shapes, read_n, read_p, read_x, base,
                      {"st": lines["st"], "rbus": lines["rbus"]}, "st", band_top, cross, mirror=True)

    # storage node up to the MIM: a bus line to a stack beside the read switch, then down to an island
    # of the bottom-plate conductor below the plate
    rules = tech.metal[bottom_metal]
    gap = tech.sheet_space(bottom_metal)
    trial = Shapes()
    island = via.stack(tech, trial, 0, 0, cross, top_metal, upright=False)[bottom_metal]
    stack_x = tech.snap_up(read.box.right + gap + island.width)
    island_y = tech.snap_up(max(rules["width"].nm, gap) + gap - island.bottom)
    line_height = write.lines["st"].height
    st_line = shapes.add(bus, Box(write.lines["st"].left, lines["st"] - line_height // 2,
                                  stack_x + line_height, lines["st"] - line_height // 2 + line_height))
    upper = via.stack(tech, shapes, stack_x, lines["st"], bus, cross)
    lower = via.stack(tech, shapes, stack_x, island_y, cross, top_metal, upright=False)
    shapes.add(cross, Box(lower[cross].left, lower[cross].bottom, lower[cross].right, upper[cross].top))
    island = lower[bottom_metal]

    # plate above the island by the kit's spacing of other bottom-plate metal
    plate_bottom = tech.snap_up(island.top + tech.mim["bottom_enclosure"].nm
                                + max(gap, tech.mim_rule("bottom_plate_space", 0)))
    plate_length = mim.length_for(tech, table["mim_ff"], plate_width)
    plate = Box(margin, plate_bottom, margin + plate_width, plate_bottom + plate_length)
    # the contact row keeps the top conductor half its spacing from the mirrored neighbour's
    inset = mim.contact_inset(tech, margin + half(tech, tech.metal[top_metal]["space"].nm))
    size = tech.cut[tech.mim["top_cut"]]["size"].nm
    contacts = Box(plate.left + inset, plate.bottom + tech.mim["cut_enclosure"].nm, plate.right - inset,
                   plate.bottom + tech.mim["cut_enclosure"].nm + size)
    capacitor = mim.draw(tech, shapes, plate, contact_band=contacts)
    shapes.add(top_metal, Box(lower[top_metal].left, lower[top_metal].bottom, lower[top_metal].right,
                              capacitor.top.top))
    height = tech.snap_up(plate.top + margin)

    # taps over the whole height, the p tap joined to the bottom plate
    ptap = tap(tech, shapes, "p", edge, edge, height - edge)
    shapes.add("pimplant", Box(0, 0, ptap.right + tech.rule("implant_tap_enclosure"), height))
    # the n-well stops at the cell edge in a lone cell, so the n tap keeps the well's enclosure there
    ntap_inset = max(edge, tech.rule("nwell_ntap_enclosure"))
    ntap = tap(tech, shapes, "n", ntap_x, ntap_inset, height - ntap_inset)
    if "nimplant" in tech.layers:
        reach = tech.rule("implant_tap_enclosure")
        shapes.add("nimplant", Box(ntap.left - reach, 0, ntap.right + reach, height))
    gate_y = write.gates["n"].center[1]
    via.stack(tech, shapes, ptap.center[0], gate_y, first, bottom_metal, top_pad=False)
    vdd_pads = via.stack(tech, shapes, ntap.center[0], gate_y, first, cross)
    nwell = Box(write.nwell.left, 0, read.nwell.right, height)
    shapes.add("nwell", nwell)

    # column lines across the cell and channel lines along it
    for name, pad in (("wen", write.gates["n"]), ("wen_b", write.gates["p"]), ("ren", read.gates["n"]),
                      ("ren_b", read.gates["p"]), ("vdd", vdd_pads[cross])):
        line = shapes.add(cross, Box(pad.left, 0, pad.right, height))
        shapes.label(name, cross, line.center[0], tech.snap_down(base + band // 2))
    for name in ("wbus", "rbus"):
        line = next(tgate_lines[name] for tgate_lines in (write.lines, read.lines) if name in tgate_lines)
        shapes.add(bus, Box(0, line.bottom, width, line.top))
        shapes.label(name, bus, tech.grid * 20, line.center[1])
    shapes.label("st", bus, st_line.center[0], st_line.center[1])

    # bottom plate over the whole cell, with a hole around the island
    sheet = Box(0, 0, width, height)
    hole = island.grow(gap)
    for piece in (Box(0, 0, width, hole.bottom), Box(0, hole.top, width, height),
                  Box(0, hole.bottom, hole.left, hole.top), Box(hole.right, hole.bottom, width, hole.top)):
        shapes.add(bottom_metal, piece)
    shapes.label("vss", bottom_metal, sheet.center[0], plate.center[1])
    shapes.add("boundary", sheet)
    return Cell(shapes, sheet, capacitor, table)
