# ----------------------------------------------------------------------------
# route.py : straight wires with widths checked against the rules
# ----------------------------------------------------------------------------
from __future__ import annotations

import math

from .devices import Pen, via2, via3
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



def via_stack(pen: Pen, x: int, y: int, top: str) -> None:
    """met2 up to met3 or met4 at one point, pads square enough for any wire."""
    via2(pen, x, y)
    if top == "met4":
        via3(pen, x, y)
    side = math.isqrt(pen.pdk.nm("met3.area") - 1) + 1
    side = -(-side // (2 * pen.pdk.grid_nm)) * 2 * pen.pdk.grid_nm
    pen.rect("met3", Box.centred(x, y, side, side))


def track_width(pen: Pen) -> int:
    """A met3 track as wide as a via2's met3 pad."""
    pdk = pen.pdk
    return pdk.nm("via2.size") + 2 * pdk.nm("met3.via2")


def track_pitch(pen: Pen) -> int:
    """Tracks side by side, each wide enough for a via3's met3 pad across it."""
    pdk = pen.pdk
    pad = pdk.nm("via3.size") + 2 * pdk.nm("met3.via3.one")
    return pad + pdk.nm("met3.space") + 2 * pdk.grid_nm


def stub(pen: Pen, x_from: int, x_to: int, y: int) -> None:
    """met2 from a via1 pad at x_from to a via2 at x_to, where a met3 track runs."""
    pdk = pen.pdk
    height = pdk.nm("via2.size") + 2 * pdk.nm("met2.via2")
    pen.rect("met2", Box(min(x_from, x_to), y - height // 2, max(x_from, x_to),
                         y - height // 2 + height))
    via2(pen, x_to, y)


def track(pen: Pen, x: int, y0: int, y1: int, width: int | None = None) -> Box:
    """A vertical met3 track from y0 to y1, ends covering their via pads."""
    width = width or track_width(pen)
    low, high = min(y0, y1) - width // 2, max(y0, y1) - width // 2 + width
    short = -(-pen.pdk.nm("met3.area") // width) - (high - low)
    if short > 0:
        grow = -(-short // (2 * pen.pdk.grid_nm)) * pen.pdk.grid_nm
        low, high = low - grow, high + grow
    return pen.rect("met3", Box(x - width // 2, low, x - width // 2 + width, high))


def jumper(pen: Pen, x_from: int, x_to: int, y: int) -> None:
    """met4 from a met2 point at x_from to a met3 track at x_to."""
    pdk = pen.pdk
    via_stack(pen, x_from, y, "met4")
    via3(pen, x_to, y)
    width = pdk.nm("via3.size") + 2 * pdk.nm("met4.via3")
    pen.rect("met4", Box(min(x_from, x_to) - width // 2, y - width // 2,
                         max(x_from, x_to) - width // 2 + width, y - width // 2 + width))
