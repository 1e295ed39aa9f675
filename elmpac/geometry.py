"""Boxes on named layers, written to a KLayout cell."""

from dataclasses import dataclass, field

import klayout.db as db


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.right < self.left or self.top < self.bottom:
            raise ValueError(f"inverted box {self}")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return (self.left + self.right) // 2, (self.bottom + self.top) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def mirrored_x(self, axis):
        return Box(2 * axis - self.right, self.bottom, 2 * axis - self.left, self.top)

    def mirrored_y(self, axis):
        return Box(self.left, 2 * axis - self.top, self.right, 2 * axis - self.bottom)


def new_layout():
    """An empty layout on a 1 nm database unit."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def centered(x, y, width, height):
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


@dataclass
class Label:
    text: str
    metal: str
    x: int
    y: int


@dataclass(frozen=True)
class Pin:
    """A terminal that callers connect to: its name, the conductor it is drawn on and its box there."""
    name: str
    conductor: str
    box: Box
    at: tuple = None      # where its label goes; the box's centre unless given

    @property
    def spot(self):
        return self.at or self.box.center

    def renamed(self, name):
        return Pin(name, self.conductor, self.box, self.at)


@dataclass
class Shapes:
    boxes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)

    def add(self, layer, box):
        self.boxes.setdefault(layer, []).append(box)
        return box

    def label(self, text, metal, x, y):
        self.labels.append(Label(text, metal, x, y))

    def label_pin(self, pin):
        self.label(pin.name, pin.conductor, *pin.spot)

    def extend(self, other):
        for layer, boxes in other.boxes.items():
            self.boxes.setdefault(layer, []).extend(boxes)
        self.labels.extend(other.labels)

    def transformed(self, function):
        """A copy with every box passed through function; labels are moved with their points."""
        copy = Shapes()
        for layer, boxes in self.boxes.items():
            copy.boxes[layer] = [function(box) for box in boxes]
        for label in self.labels:
            point = function(Box(label.x, label.y, label.x, label.y))
            copy.labels.append(Label(label.text, label.metal, point.left, point.bottom))
        return copy

    def region(self, layer):
        region = db.Region()
        for box in self.boxes.get(layer, []):
            region.insert(db.Box(box.left, box.bottom, box.right, box.top))
        return region.merged()

    def bbox(self):
        boxes = [box for layer in self.boxes.values() for box in layer]
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    def write(self, tech, layout, name):
        """Merged shapes of every layer, and the labels as texts, in a new cell of layout (dbu 1 nm).

        Implant pieces closer than the implant spacing are joined, as a mask shop would draw them.
        """
        cell = layout.create_cell(name)
        join = (tech.rule("implant_space") + 1) // 2
        for layer in self.boxes:
            index = layout.layer(*tech.layer(layer))
            region = self.region(layer)
            if layer in ("nimplant", "pimplant"):
                region = region.sized(join).sized(-join) | region
            cell.shapes(index).insert(region.merged())
        for label in self.labels:
            index = layout.layer(*tech.label(label.metal))
            cell.shapes(index).insert(db.Text(label.text, db.Trans(label.x, label.y)))
        return cell
