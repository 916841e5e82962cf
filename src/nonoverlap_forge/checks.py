# ----------------------------------------------------------------------------
# checks.py : guard-ring and dummy-ring check of drawn layouts
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .geometry import GeometryError, read_top
from .pdk import Pdk

# every point of a guard ring lies this close to one of its licons, nm
CONTACT_REACH = 1000

GUARD = "guard ring broken"
DUMMY = "dummy ring broken"


class RingError(ValueError):
    """A layout that cannot be read or holds nothing to judge."""


@dataclass(frozen=True)
class Unit:
    box: kdb.Box
    dummy: bool


@dataclass(frozen=True)
class RingReport:
    cell: str
    problems: tuple[str, ...]
    notes: tuple[str, ...]

    @property
    def passed(self) -> bool:
        return not self.problems


def _layout(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    try:
        return read_top(gds)
    except GeometryError as error:
        raise RingError(str(error)) from None


def _region(layout: kdb.Layout, top: kdb.Cell, pdk: Pdk, name: str) -> kdb.Region:
    index = layout.find_layer(*pdk.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


# ============================================================================
# Guard ring
# ============================================================================

def guard_ring(layout: kdb.Layout, top: kdb.Cell, pdk: Pdk) -> tuple[list[str], list[str]]:
    """One tap polygon with a hole that holds every diffusion and MIM shape,
    with licons all round it."""
    devices = _region(layout, top, pdk, "diff") + _region(layout, top, pdk, "capm")
    if devices.is_empty():
        raise RingError(f"{top.name}: no diffusion or MIM to judge")
    taps = _region(layout, top, pdk, "tap")
    licons = _region(layout, top, pdk, "licon")
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        ring = kdb.Region(polygon)
        for hole in range(polygon.holes()):
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if not (devices - inside).is_empty():
                continue
            contacts = licons & ring
            bare = ring - contacts.sized(CONTACT_REACH)
            if not bare.is_empty():
                box = bare.bbox()
                return ([f"{GUARD}: the ring of {top.name} has no licon near "
                         f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um"], [])
            return [], [f"guard ring closed around every device, {contacts.count()} licons"]
    return [f"{GUARD}: no closed tap ring around every device of {top.name}"], []


def _ring_hole(layout: kdb.Layout, cell: kdb.Cell, pdk: Pdk) -> kdb.Region | None:
    """The hole of the cell's tap ring that holds every device of the cell."""
    devices = _region(layout, cell, pdk, "diff") + _region(layout, cell, pdk, "capm")
    for polygon in _region(layout, cell, pdk, "tap").each():
        for hole in range(polygon.holes()):
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inside).is_empty():
                return inside
    return None


def block_rings(layout: kdb.Layout, top: kdb.Cell, pdk: Pdk) -> tuple[list[str], list[str]]:
    """A cell that draws no device itself and only places blocks: every block
    placed has a closed ring around all of its devices. The blocks' licons are
    judged by their own checks."""
    count = 0
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        if _ring_hole(layout, child, pdk) is None:
            return [f"{GUARD}: block {child.name} of {top.name} has no closed tap ring "
                    f"around its devices"], []
        count += 1
    return [], [f"guard ring closed around every device, in the rings of its {count} blocks"]


def _draws_devices(layout: kdb.Layout, top: kdb.Cell, pdk: Pdk) -> bool:
    for name in ("diff", "capm"):
        index = layout.find_layer(*pdk.layer(name))
        if index is not None and not top.shapes(index).is_empty():
            return True
    return False


# ============================================================================
# Dummy ring
# ============================================================================

def units(layout: kdb.Layout, top: kdb.Cell, pdk: Pdk) -> list[Unit]:
    """MIM units, each a dummy when its top plate is joined to its own bottom
    plate: a met4 piece on a via3 of the top plate that also lands, through a
    via3 beside the top plate, on the met3 under it."""
    capm = _region(layout, top, pdk, "capm")
    met3 = _region(layout, top, pdk, "met3")
    met4 = _region(layout, top, pdk, "met4")
    via3 = _region(layout, top, pdk, "via3")
    on_top, on_bottom = via3 & capm, via3 - capm
    found = []
    for polygon in capm.each():
        plate = kdb.Region(polygon)
        if not polygon.is_box():
            raise RingError(f"{top.name}: MIM top plate at {polygon.bbox()} is not a rectangle")
        bottom = met3.interacting(plate)
        reach = met4.interacting(on_top & plate)
        landing = on_bottom & bottom
        dummy = not reach.is_empty() and not reach.interacting(landing).is_empty()
        found.append(Unit(polygon.bbox(), dummy))
    return found


def dummy_ring(found: list[Unit], name: str) -> tuple[list[str], list[str]]:
    """Every active unit has a unit of its own size on each of its eight sides,
    counted on the array's rows and columns."""
    active = [unit for unit in found if not unit.dummy]
    if not active:
        return [f"{DUMMY}: {name} has no active MIM unit"], []
    size = (active[0].box.width(), active[0].box.height())
    grid = [unit for unit in found
            if (unit.box.width(), unit.box.height()) == size]
    columns = sorted({unit.box.center().x for unit in grid})
    rows = sorted({unit.box.center().y for unit in grid})
    at = {(columns.index(unit.box.center().x), rows.index(unit.box.center().y)): unit
          for unit in grid}
    problems = []
    for unit in active:
        if (unit.box.width(), unit.box.height()) != size:
            problems.append(f"{DUMMY}: {name} mixes active units of two sizes")
            continue
        column = columns.index(unit.box.center().x)
        row = rows.index(unit.box.center().y)
        missing = [(dx, dy) for dx in (-1, 0, 1) for dy in (-1, 0, 1)
                   if (dx, dy) != (0, 0) and (column + dx, row + dy) not in at]
        if missing:
            centre = unit.box.center()
            problems.append(f"{DUMMY}: active unit at ({centre.x / 1000:.3f}, "
                            f"{centre.y / 1000:.3f}) um of {name} has no unit beside it "
                            f"towards {missing}")
    dummies = sum(unit.dummy for unit in grid)
    return problems, [f"dummy ring of {dummies} units around {len(active)} active ones"]


# ============================================================================
# Cells
# ============================================================================

def check_cell(gds: Path, pdk: Pdk, array: bool = False) -> RingReport:
    """The guard ring of the cell in gds, or the rings of its blocks where it
    only places blocks, and, for a capacitor array, its dummy ring."""
    layout, top = _layout(gds)
    problems, notes = guard_ring(layout, top, pdk)
    if problems and not _draws_devices(layout, top, pdk) and top.child_instances():
        # a cell of blocks, such as the stage, adds no ring of its own
        problems, notes = block_rings(layout, top, pdk)
    if array:
        more, also = dummy_ring(units(layout, top, pdk), top.name)
        problems += more
        notes += also
    return RingReport(top.name, tuple(problems), tuple(notes))
