"""Dummy devices at the ends of a device row, every terminal on one supply net."""

from . import mos


def draw(tech, shapes, kind, width, length, x, y):
    """A one-finger dummy with its lower left diffusion corner at (x, y); drain, gate and source are joined on
    the first conductor, which the caller ties to the supply of the device's body."""
    device = mos.draw(tech, shapes, kind, width, length, 1, x, y)
    mos.tie(tech, shapes, device)
    return device

