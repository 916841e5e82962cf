# ----------------------------------------------------------------------------
# geometry.py : rectangles, cells and pins in nanometres
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .pdk import Pdk


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self) -> None:
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise GeometryError(f"inverted box {self}")

    @staticmethod
    def centred(x: int, y: int, width: int, height: int) -> Box:
        return Box(x - width // 2, y - height // 2, x - width // 2 + width,
                   y - height // 2 + height)

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2

    def grow(self, dx: int, dy: int | None = None) -> Box:
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: Box) -> Box:
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def rotated(self) -> Box:
        """The box turned 180 degrees about the origin."""
        return Box(-self.x1, -self.y1, -self.x0, -self.y0)

    def mirrored(self) -> Box:
        """The box mirrored about the x axis."""
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    def on_grid(self, grid: int) -> Box:
        """The least box on the grid that holds this one."""
        return Box(self.x0 // grid * grid, self.y0 // grid * grid, -(-self.x1 // grid) * grid,
                   -(-self.y1 // grid) * grid)

    def shifted(self, dx: int, dy: int) -> Box:
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def kdb(self) -> kdb.Box:
        return kdb.Box(self.x0, self.y0, self.x1, self.y1)


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: Box


@dataclass
class Cell:
    """A klayout.db cell with named pins, drawn in nanometres."""

    pdk: Pdk
    name: str
    layout: kdb.Layout = field(default_factory=kdb.Layout)
    pins: list[Pin] = field(default_factory=list)

    def __post_init__(self) -> None:
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(self.name)

    def _layer(self, name: str) -> int:
        number, datatype = self.pdk.layer(name)
        return int(self.layout.layer(number, datatype))

    def rect(self, layer: str, box: Box) -> Box:
        if box.width <= 0 or box.height <= 0:
            raise GeometryError(f"{self.name}: empty {layer} box {box}")
        grid = self.pdk.grid_nm
        if any(value % grid for value in (box.x0, box.y0, box.x1, box.y1)):
            raise GeometryError(f"{self.name}: {layer} box {box} off the {grid} nm grid")
        self.cell.shapes(self._layer(layer)).insert(box.kdb())
        return box

    def pin(self, net: str, layer: str, box: Box) -> None:
        """Metal for a port, with its pin shape and its label in this cell."""
        self.rect(layer, box)
        self.rect(f"{layer}.pin", box)
        label = kdb.Text(net, kdb.Trans(box.cx, box.cy))
        self.cell.shapes(self._layer(f"{layer}.label")).insert(label)
        self.pins.append(Pin(net, layer, box))

    def label(self, net: str, layer: str, box: Box) -> None:
        """Metal of an inner net with its name on the label layer, so that
        benches can probe it by name; no pin shape, so it is no port."""
        self.rect(layer, box)
        label = kdb.Text(net, kdb.Trans(box.cx, box.cy))
        self.cell.shapes(self._layer(f"{layer}.label")).insert(label)

    def place(self, child: Cell, dx: int, dy: int, turned: bool = False,
              mirrored: bool = False) -> list[Pin]:
        """An instance of child, mirrored about the x axis and then turned 180
        degrees as asked, with its origin at (dx, dy); returns the child's
        pins where they land. The child's cells are copied into this layout
        once, by name."""
        if child.layout.dbu != self.layout.dbu:
            raise GeometryError(f"{self.name}: {child.name} is drawn on another database unit")
        target = self.layout.cell(child.name)
        if target is None:
            target = self.layout.create_cell(child.name)
            target.copy_tree(child.cell)
        trans = kdb.Trans(2 if turned else 0, mirrored, dx, dy)
        self.cell.insert(kdb.CellInstArray(target.cell_index(), trans))
        placed = []
        for pin in child.pins:
            box = pin.box.kdb().transformed(trans)
            placed.append(Pin(pin.net, pin.layer, Box(box.left, box.bottom, box.right, box.top)))
        return placed

    def region(self, layer: str) -> kdb.Region:
        return kdb.Region(self.cell.begin_shapes_rec(self._layer(layer)))

    def bbox(self) -> Box:
        bbox = self.cell.bbox()
        return Box(bbox.left, bbox.bottom, bbox.right, bbox.top)

    def place_origin(self) -> None:
        """Move every shape so that the bounding box starts at (0, 0)."""
        bbox = self.cell.bbox()
        self.cell.transform(kdb.Trans(-bbox.left, -bbox.bottom))
        self.pins = [Pin(pin.net, pin.layer, Box(pin.box.x0 - bbox.left, pin.box.y0 - bbox.bottom,
                                                 pin.box.x1 - bbox.left, pin.box.y1 - bbox.bottom))
                     for pin in self.pins]

    def write_gds(self, path: str) -> None:
        self.layout.write(path)


def read_top(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    """A GDS file's layout and its one top cell."""
    if not gds.is_file():
        raise GeometryError(f"{gds}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise GeometryError(f"{gds}: unreadable layout ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise GeometryError(f"{gds}: {len(tops)} top cells, need exactly one")
    return layout, tops[0]
