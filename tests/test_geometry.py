# ----------------------------------------------------------------------------
# test_geometry.py : boxes, cells and wires
# ----------------------------------------------------------------------------
import klayout.db as kdb
import pytest

from nonoverlap_forge.devices import Pen
from nonoverlap_forge.geometry import Box, Cell, GeometryError, Pin
from nonoverlap_forge.pdk import sky130
from nonoverlap_forge.route import wire


def test_box_turns_about_origin():
    assert Box(10, 20, 30, 50).rotated() == Box(-30, -50, -10, -20)
    with pytest.raises(GeometryError, match="inverted"):
        Box(10, 0, 0, 10)


def test_cell_refuses_off_grid_and_empty_shapes():
    cell = Cell(sky130, "probe")
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        cell.rect("met1", Box(0, 0, 142, 500))
    with pytest.raises(GeometryError, match="empty"):
        cell.rect("met1", Box(0, 0, 0, 500))


def test_wire_width_and_direction():
    pen = Pen(Cell(sky130, "probe"))
    assert wire(pen, "met1", (0, 0), (1000, 0), 140) == Box(-70, -70, 1070, 70)
    with pytest.raises(GeometryError, match="narrower than m1.1"):
        wire(pen, "met1", (0, 0), (1000, 0), 130)
    with pytest.raises(GeometryError, match="not straight"):
        wire(pen, "met1", (0, 0), (1000, 10), 140)


def test_turned_pen_draws_the_image():
    cell = Cell(sky130, "probe")
    Pen(cell, turned=True).rect("met2", Box(100, 200, 400, 600))
    assert cell.bbox() == Box(-400, -600, -100, -200)


def test_placed_child_keeps_its_shapes_and_moves_its_pins():
    child = Cell(sky130, "child")
    child.pin("A", "met1", Box(0, 0, 400, 200))
    parent = Cell(sky130, "parent")
    pins = parent.place(child, 1000, 500, mirrored=True)
    assert pins == [Pin("A", "met1", Box(1000, 300, 1400, 500))]
    assert parent.region("met1").bbox() == kdb.Box(1000, 300, 1400, 500)
    parent.place(child, 0, 0, turned=True)
    assert parent.layout.cells() == 2
    assert parent.region("met1").bbox() == kdb.Box(-400, -200, 1400, 500)
