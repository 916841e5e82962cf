# ----------------------------------------------------------------------------
# views.py : GDS, SPICE and LEF for each cell
# ----------------------------------------------------------------------------
from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path
from typing import Protocol

import klayout.db as kdb

from .geometry import Cell, GeometryError, read_top
from .netlist import Subckt, to_spice
from .pdk import Pdk

# LEF layer names of the routing layers, with the GDS names that carry them
LEF_LAYERS = {"sky130": {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3",
                         "met4": "met4"}}


class LefError(ValueError):
    pass


class Drawable(Protocol):
    @property
    def name(self) -> str: ...
    @property
    def pdk(self) -> Pdk: ...
    @property
    def ports(self) -> tuple[str, ...]: ...

    def directions(self) -> dict[str, str]: ...
    def uses(self) -> dict[str, str]: ...
    def circuit(self) -> Subckt: ...
    def layout(self) -> Cell: ...


@dataclass(frozen=True)
class LefPin:
    net: str
    layer: str
    boxes: tuple[kdb.Box, ...]


def _read(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    try:
        return read_top(gds)
    except GeometryError as error:
        raise LefError(str(error)) from None


def read_pins(layout: kdb.Layout, top: kdb.Cell, pdk: Pdk, gds: Path) -> list[LefPin]:
    """Pin shapes on each routing layer, named by the label that lies on them."""
    pins: dict[str, list[tuple[str, kdb.Box]]] = {}
    for layer in LEF_LAYERS[pdk.name]:
        if f"{layer}.pin" not in pdk.layers:
            continue
        pin_index = layout.find_layer(*pdk.layer(f"{layer}.pin"))
        label_index = layout.find_layer(*pdk.layer(f"{layer}.label"))
        if pin_index is None:
            continue
        labels = []
        if label_index is not None:
            labels = [(shape.text.string, shape.text.trans.disp)
                      for shape in top.shapes(label_index).each() if shape.is_text()]
        for shape in top.shapes(pin_index).each():
            box = shape.bbox()
            names = {name for name, point in labels if box.contains(point)}
            if len(names) != 1:
                raise LefError(f"{gds}: {layer} pin at {box} has labels {sorted(names)}, "
                               "need exactly one")
            pins.setdefault(names.pop(), []).append((layer, box))
    if not pins:
        raise LefError(f"{gds}: no labelled pins")
    result = []
    for net, shapes in pins.items():
        for layer in sorted({layer for layer, _ in shapes}):
            boxes = tuple(box for on, box in shapes if on == layer)
            result.append(LefPin(net, layer, boxes))
    return result


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _rect(box: kdb.Box) -> str:
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def write_lef(gds: Path, pdk: Pdk, directions: dict[str, str] | None = None,
              uses: dict[str, str] | None = None) -> str:
    """LEF 5.8 abstract of the one top cell in gds: SIZE, PIN and OBS."""
    layout, top = _read(gds)
    name = top.name
    bbox = top.bbox()
    if bbox.empty():
        raise LefError(f"{gds}: empty cell {name}")
    pins = read_pins(layout, top, pdk, gds)
    origin = kdb.Trans(-bbox.left, -bbox.bottom)
    directions = directions or {}
    uses = uses or {}

    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
           f"  SIZE {_um(bbox.width())} BY {_um(bbox.height())} ;"]
    names = sorted({pin.net for pin in pins})
    pin_regions: dict[str, kdb.Region] = {}
    for net in names:
        out += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INOUT')} ;",
                f"    USE {uses.get(net, 'SIGNAL')} ;", "    PORT"]
        for pin in (pin for pin in pins if pin.net == net):
            out.append(f"      LAYER {LEF_LAYERS[pdk.name][pin.layer]} ;")
            for box in pin.boxes:
                out.append(f"        {_rect(box.transformed(origin))}")
                pin_regions.setdefault(pin.layer, kdb.Region()).insert(box)
        out += ["    END", f"  END {net}"]

    # obstructions: all other metal
    out.append("  OBS")
    for layer, lef_name in LEF_LAYERS[pdk.name].items():
        index = layout.find_layer(*pdk.layer(layer))
        if index is None:
            continue
        metal = kdb.Region(top.begin_shapes_rec(index)).merged()
        rest = metal - pin_regions.get(layer, kdb.Region())
        rects = sorted((poly.bbox().transformed(origin) for poly in
                        rest.decompose_trapezoids_to_region().each()),
                       key=lambda box: (box.bottom, box.left))
        if rects:
            out.append(f"    LAYER {lef_name} ;")
            out += [f"      {_rect(box)}" for box in rects]
    out += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(out)


# ============================================================================
# Build
# ============================================================================

class Circuit(Protocol):
    @property
    def name(self) -> str: ...
    @property
    def ports(self) -> tuple[str, ...]: ...

    def circuit(self) -> Subckt: ...


def write_circuits(blocks: Sequence[Circuit], out: Path) -> None:
    """Schematics of blocks that have no layout yet, into out/spice."""
    (out / "spice").mkdir(parents=True, exist_ok=True)
    for block in blocks:
        (out / "spice" / f"{block.name}.spice").write_text(
            to_spice(block.circuit(), f"{block.name}, written by nonoverlap-forge"))


def build(cells: list[Drawable], out: Path) -> list[tuple[str, float, float, tuple[str, ...]]]:
    """Write gds/, spice/ and lef/ under out; returns name, size and ports of each cell."""
    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    summary = []
    for primitive in cells:
        cell = primitive.layout()
        gds = out / "gds" / f"{primitive.name}.gds"
        cell.write_gds(str(gds))
        (out / "spice" / f"{primitive.name}.spice").write_text(
            to_spice(primitive.circuit(), f"{primitive.name}, written by nonoverlap-forge"))
        (out / "lef" / f"{primitive.name}.lef").write_text(
            write_lef(gds, primitive.pdk, primitive.directions(), primitive.uses()))
        box = cell.bbox()
        summary.append((primitive.name, box.width / 1000, box.height / 1000, primitive.ports))
    return summary
