# ----------------------------------------------------------------------------
# route.py : straight wires with widths checked against the rules
# ----------------------------------------------------------------------------
from __future__ import annotations

from .devices import Pen
from .geometry import Box, GeometryError


def wire(pen: Pen, layer: str, start: tuple[int, int], end: tuple[int, int], width: int) -> Box:
    """A straight wire of the given width, its ends extended by half the width."""
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise GeometryError(f"{layer} wire from {start} to {end} is not straight")
    if width < pen.pdk.nm(f"{layer}.width"):
        raise GeometryError(f"{layer} wire narrower than {pen.pdk.rule(layer + '.width').name}")
    half = width // 2
    box = Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) - half + width,
              max(y0, y1) - half + width)
    return pen.rect(layer, box)

