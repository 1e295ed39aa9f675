"""Cut arrays and via stacks between conductors of the kit's stack."""

from ..geometry import Box, centered


def cut_count(tech, cut, length):
    """How many cuts fit side by side in a length of nm."""
    size, space = tech.rule("size", cut), tech.rule("space", cut)
    return max(0, (length + space) // (size + space))


def cut_array(tech, shapes, cut, area, columns=None, rows=None):
    """Cuts centred in area, as many as fit unless given; returns the box around them."""
    size, space = tech.rule("size", cut), tech.rule("space", cut)
    columns = columns or max(1, cut_count(tech, cut, area.width))
    rows = rows or max(1, cut_count(tech, cut, area.height))
    width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
    left = tech.snap_down(area.left + (area.width - width) // 2)
    bottom = tech.snap_down(area.bottom + (area.height - height) // 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            shapes.add(cut, Box(x, y, x + size, y + size))
    return Box(left, bottom, left + width, bottom + height)


def enclosure(tech, cut, side, horizontal=True):
    """The pad around a cut array on the conductor below or above: (x, y) growth in nm."""
    least, end = tech.rule(f"{side}_enclosure", cut), tech.rule(f"{side}_end", cut)
    return (end, least) if horizontal else (least, end)


def pad(tech, metal, box, upright=False):
    """Grow a pad to the conductor's least width and area, about its centre, sideways or upright."""
    least = tech.rule("width", metal)
    width, height = max(box.width, least), max(box.height, least)
    area = tech.rule("area", metal, absent=0)
    while width * height < area:
        if upright:
            height += 2 * tech.grid
        else:
            width += 2 * tech.grid
    x, y = box.center
    left, bottom = tech.snap_down(x - width // 2), tech.snap_down(y - height // 2)
    return Box(left, bottom, left + tech.snap_up(width), bottom + tech.snap_up(height))


def stack(tech, shapes, x, y, lower, upper, columns=1, rows=1, horizontal=True, top_pad=True, upright=True):
    """A via stack centred at (x, y) from conductor lower to conductor upper; returns {metal: pad}.

    Without top_pad the upper conductor is left to the caller, for a stack that lands on a sheet.
    """
    pads = {}
    first, last = tech.metals.index(lower), tech.metals.index(upper)
    if last <= first:
        raise ValueError(f"a stack runs upward, not from {lower} to {upper}")
    for index in range(first + 1, last + 1):
        cut = tech.cuts[index]
        size, space = tech.rule("size", cut), tech.rule("space", cut)
        width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
        cuts = cut_array(tech, shapes, cut, centered(x, y, width, height), columns, rows)
        for side, metal in (("below", tech.metals[index - 1]), ("above", tech.metals[index])):
            grow = enclosure(tech, cut, side, horizontal)
            box = cuts.grow(*grow)
            pads[metal] = box if metal not in pads else pads[metal].union(box)
    # the lowest pad grows sideways along the bar it sits on, the others upright along column lines
    # unless the caller says otherwise
    for metal, box in pads.items():
        if metal == upper and not top_pad:
            continue
        pads[metal] = shapes.add(metal, pad(tech, metal, box, upright=upright and metal != lower))
    return pads
