# ----------------------------------------------------------------------------
# test_checks.py : guard rings and dummy rings of drawn layouts
# ----------------------------------------------------------------------------
import klayout.db as kdb
import pytest

from nonoverlap_forge.checks import DUMMY, GUARD, RingError, check_cell
from nonoverlap_forge.devices import Polarity
from nonoverlap_forge.pdk import sky130
from nonoverlap_forge.primitives import DiffPairCC, GuardRing
from nonoverlap_forge.sampler import CapArray
from nonoverlap_forge.stage import drawn_cells

CELLS = {cell.name: cell for cell in drawn_cells(sky130)}


def written(tmp_path, primitive):
    path = tmp_path / f"{primitive.name}.gds"
    primitive.layout().write_gds(str(path))
    return path


def edited(path, layers, keep):
    """A copy of the layout without the shapes on layers for which keep is false."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    for name in layers:
        index = layout.find_layer(*sky130.layer(name))
        shapes = top.shapes(index)
        for shape in list(shapes.each()):
            if not keep(shape.bbox()):
                shapes.erase(shape)
    copy = path.with_name("edited.gds")
    layout.write(str(copy))
    return copy


@pytest.mark.parametrize("name", sorted(CELLS))
def test_drawn_cells_pass(tmp_path, name):
    cell = CELLS[name]
    report = check_cell(written(tmp_path, cell), sky130, getattr(cell, "dummy_ring", False))
    assert report.passed, report.problems
    assert any("guard ring closed" in note for note in report.notes)


@pytest.mark.parametrize("primitive", [GuardRing(sky130), GuardRing(sky130, Polarity.P),
                                       DiffPairCC(sky130), CapArray(sky130)],
                         ids=lambda cell: f"{cell.name}-{getattr(cell, 'polarity', '')}")
@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_ring_without_one_side_is_broken(tmp_path, primitive, side):
    path = written(tmp_path, primitive)
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*sky130.layer("tap"))
    sides = [shape.bbox() for shape in layout.top_cell().shapes(index).each()]
    pick = {"left": lambda box: box.center().x, "right": lambda box: -box.center().x,
            "bottom": lambda box: box.center().y, "top": lambda box: -box.center().y}[side]
    target = min(sides, key=pick)
    report = check_cell(edited(path, ["tap"], lambda box: box != target), sky130)
    assert not report.passed
    assert report.problems[0].startswith(GUARD)


def check_bbox(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout.top_cell().bbox()


def test_ring_without_licons_on_one_side_is_broken(tmp_path):
    path = written(tmp_path, DiffPairCC(sky130))
    bbox = check_bbox(path)
    report = check_cell(edited(path, ["licon"], lambda box: box.left > bbox.left + 1000), sky130)
    assert report.problems and report.problems[0].startswith(GUARD)
    assert "no licon near" in report.problems[0]


def test_device_outside_the_ring_is_broken(tmp_path):
    path = written(tmp_path, GuardRing(sky130))
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.shapes(layout.layer(*sky130.layer("diff"))).insert(kdb.Box(-3000, 0, -2000, 500))
    layout.write(str(path))
    report = check_cell(path, sky130)
    assert report.problems == (f"{GUARD}: no closed tap ring around every device of guard_ring",)


def units_of(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*sky130.layer("capm"))
    return sorted((shape.bbox() for shape in top.shapes(index).each()),
                  key=lambda box: (box.center().y, box.center().x))


@pytest.mark.parametrize("which", ["corner", "edge", "inner-row"])
def test_array_without_one_dummy_is_broken(tmp_path, which):
    array = CapArray(sky130)
    path = written(tmp_path, array)
    boxes = units_of(path)
    columns = array.units + 2
    # the lowest row is all dummies; the row above starts with one
    target = {"corner": boxes[0], "edge": boxes[2], "inner-row": boxes[columns]}[which]
    copy = edited(path, ["capm", "met3", "met4", "via3", "via2"],
                  lambda box: not target.contains(box.center()) or box.width() > 6000)
    report = check_cell(copy, sky130, array=True)
    assert any(problem.startswith(DUMMY) for problem in report.problems), report.problems


def test_array_without_its_dummy_column_is_broken(tmp_path):
    array = CapArray(sky130)
    path = written(tmp_path, array)
    left = units_of(path)[0].left
    copy = edited(path, ["capm"], lambda box: box.left != left)
    report = check_cell(copy, sky130, array=True)
    assert any(problem.startswith(DUMMY) for problem in report.problems)


def test_dummies_and_actives_are_told_apart(tmp_path):
    array = CapArray(sky130)
    report = check_cell(written(tmp_path, array), sky130, array=True)
    assert report.notes[-1] == f"dummy ring of {array.dummy_count()} units around 16 active ones"


def test_missing_or_unreadable_layout_fails(tmp_path):
    with pytest.raises(RingError, match="no such layout"):
        check_cell(tmp_path / "absent.gds", sky130)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RingError, match="unreadable"):
        check_cell(garbled, sky130)


def test_layout_without_devices_fails(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("empty")
    top.shapes(layout.layer(*sky130.layer("met1"))).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(RingError, match="no diffusion or MIM"):
        check_cell(tmp_path / "empty.gds", sky130)


@pytest.mark.parametrize("gap, passed", [(1990, True), (2010, False)])
def test_licon_gap_just_inside_and_just_past_the_reach(tmp_path, gap, passed):
    """A 10 um tap frame with licons along its centre line every 340 nm, but
    for one gap of the given width between licon edges on its lower side."""
    layout = kdb.Layout()
    top = layout.create_cell("frame")
    tap = layout.layer(*sky130.layer("tap"))
    licon = layout.layer(*sky130.layer("licon"))
    diff = layout.layer(*sky130.layer("diff"))
    frame = kdb.Region(kdb.Box(0, 0, 10000, 10000)) - kdb.Region(kdb.Box(400, 400, 9600, 9600))
    top.shapes(tap).insert(frame)
    top.shapes(diff).insert(kdb.Box(4000, 4000, 6000, 6000))
    lower = list(range(115, 3000, 340))
    lower += list(range(lower[-1] + 170 + gap, 9716, 340))
    for x in lower:
        top.shapes(licon).insert(kdb.Box(x, 115, x + 170, 285))
    for x in range(115, 9800, 340):
        top.shapes(licon).insert(kdb.Box(x, 9715, x + 170, 9885))
    for y in range(455, 9600, 340):
        for x in (115, 9715):
            top.shapes(licon).insert(kdb.Box(x, y, x + 170, y + 170))
    assert max(right - (left + 170) for left, right in zip(lower, lower[1:])) == gap
    path = tmp_path / "frame.gds"
    layout.write(str(path))
    assert check_cell(path, sky130).passed is passed


# ============================================================================
# cells of blocks
# ============================================================================

def blocks(tmp_path, children, own=None):
    """A top cell that places each (cell, dx) child, and optionally a bare
    diffusion of its own at own (x, y) in nm."""
    from nonoverlap_forge.geometry import Box, Cell
    top = Cell(sky130, "blocks")
    for child, dx in children:
        top.place(child, dx, 0)
    if own is not None:
        top.rect("diff", Box(own[0], own[1], own[0] + 420, own[1] + 420))
    path = tmp_path / "blocks.gds"
    top.write_gds(str(path))
    return path


def bare():
    """A cell with a diffusion and no ring."""
    from nonoverlap_forge.geometry import Box, Cell
    cell = Cell(sky130, "bare")
    cell.rect("diff", Box(0, 0, 420, 420))
    return cell


def test_cell_of_ringed_blocks_passes(tmp_path):
    ring = GuardRing(sky130).layout()
    report = check_cell(blocks(tmp_path, [(ring, 0), (DiffPairCC(sky130).layout(), 20000)]),
                        sky130)
    assert report.passed, report.problems
    assert report.notes == ("guard ring closed around every device, in the rings of its 2 "
                            "blocks",)


@pytest.mark.parametrize("order", [0, 1])
def test_block_without_a_ring_is_broken_in_either_place(tmp_path, order):
    children = [GuardRing(sky130).layout(), bare()]
    if order:
        children.reverse()
    report = check_cell(blocks(tmp_path, [(children[0], 0), (children[1], 20000)]), sky130)
    assert report.problems == (f"{GUARD}: block bare of blocks has no closed tap ring "
                               "around its devices",)


def test_device_of_the_cell_of_blocks_needs_a_ring_of_its_own(tmp_path):
    path = blocks(tmp_path, [(GuardRing(sky130).layout(), 0)], own=(30000, 0))
    report = check_cell(path, sky130)
    assert report.problems == (f"{GUARD}: no closed tap ring around every device of blocks",)
