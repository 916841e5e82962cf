# ----------------------------------------------------------------------------
# test_subadc_layout.py : the sub-ADC's layout
# ----------------------------------------------------------------------------
from collections import Counter
from dataclasses import replace

import klayout.db as kdb
import pytest

from nonoverlap_forge.geometry import GeometryError
from nonoverlap_forge.pdk import sky130
from nonoverlap_forge.sampler import gates
from nonoverlap_forge.subadc import SubAdc, subadc_cells
from tracing import traced

UNITS = 44          # four columns of eleven rows, the axis row in the middle
ACTIVE = 16         # C and three units of 3C for each of four networks


@pytest.fixture(scope="module")
def drawn():
    subadc, _ = subadc_cells(sky130)
    return subadc, subadc.layout()


def networks(cell):
    """Top plates of the array grouped by the net that joins them, each
    plate as its centre; via3 on a top plate joins it to met4, elsewhere it
    joins met3 and met4."""
    extractor, layers, circuit = traced(cell, ("met3",))
    found = {}
    for net in circuit.each_net():
        plates = extractor.shapes_of_net(net, layers["capm"], True)
        if not plates.is_empty():
            found[net.name or f"#{net.cluster_id}"] = sorted(
                (box.bbox().center().x, box.bbox().center().y) for box in plates.each())
    return found


def axis(cell):
    return cell.bbox().height // 2


def test_pins_match_ports_and_lie_on_their_metal(drawn):
    subadc, cell = drawn
    assert sorted(pin.net for pin in cell.pins) == sorted(subadc.ports)
    assert {pin.layer for pin in cell.pins} == {"met3"}
    for pin in cell.pins:
        assert (kdb.Region(pin.box.kdb()) - cell.region(pin.layer)).is_empty(), pin


def test_directions_leave_only_the_references(drawn):
    subadc, _ = drawn
    given = set(subadc.directions()) | set(subadc.uses())
    assert set(subadc.ports) - given == {"VREFP", "VREFN", "VCMI"}


def test_comparators_mirror_about_the_axis(drawn):
    _, cell = drawn
    placed = [instance for instance in cell.cell.each_inst()
              if cell.layout.cell(instance.cell_index).name == "comparator"]
    assert len(placed) == 2
    upper, lower = sorted((instance.bbox() for instance in placed), key=lambda box: -box.top)
    middle = axis(cell)
    assert upper.left == lower.left and upper.right == lower.right
    assert upper.bottom - middle == middle - lower.top
    # the lower one turned, so that its left input takes side a as the upper one's does
    assert sorted(instance.trans.rot for instance in placed) == [0, 2]


def test_logic_gates_placed_as_instances(drawn):
    subadc, cell = drawn
    children = Counter(cell.layout.cell(instance.cell_index).name
                       for instance in cell.cell.each_inst())
    assert children == Counter(instance.subckt for instance in subadc.circuit().instances)


def test_units_per_network_and_dummy_ring(drawn):
    subadc, cell = drawn
    found = networks(cell)
    plates = cell.region("capm").merged()
    assert plates.count() == UNITS
    assert all(box.bbox().width() == box.bbox().height() == subadc.unit.nm
               for box in plates.each())
    active = {net: centres for net, centres in found.items() if len(centres) == 4}
    assert len(active) == 4
    dummies = [centres for net, centres in found.items() if len(centres) != 4]
    assert sum(len(centres) for centres in dummies) == UNITS - ACTIVE
    # every dummy is on VSS, and the dummies enclose the active units
    assert [net for net, centres in found.items() if len(centres) != 4] == ["VSS"]
    xs = sorted({x for centres in found.values() for x, _ in centres})
    ys = sorted({y for centres in found.values() for _, y in centres})
    assert len(xs) == 4 and len(ys) == 11
    inner = {(x, y) for centres in active.values() for x, y in centres}
    assert all(xs[0] < x < xs[-1] and ys[0] < y < ys[-1] and y != ys[5] for x, y in inner)


def test_networks_share_their_centroid_and_turn_onto_each_other(drawn):
    _, cell = drawn
    middle = axis(cell)
    active = [centres for centres in networks(cell).values() if len(centres) == 4]
    for above in (True, False):
        half = [centres for centres in active if (centres[0][1] > middle) == above]
        assert len(half) == 2
        centroids = {(sum(x for x, _ in centres) / 4, sum(y for _, y in centres) / 4)
                     for centres in half}
        assert len(centroids) == 1
        cx, cy = centroids.pop()
        turned = sorted((round(2 * cx - x), round(2 * cy - y)) for x, y in half[0])
        assert turned == half[1]
    # the halves mirror about the axis
    reflected = sorted(sorted((x, 2 * middle - y) for x, y in centres) for centres in active)
    assert reflected == sorted(active)


def test_larger_capacitor_follows_its_unit_count(drawn, monkeypatch):
    subadc, _ = drawn
    monkeypatch.setattr(SubAdc, "three_units", lambda self: self.three - 1)
    circuit = subadc.circuit()
    assert sum(device.name.startswith("C3HP_") for device in circuit.devices) == 2
    cell = subadc.layout()
    assert cell.region("capm").merged().count() == UNITS
    # the unit left out keeps its place with both plates on X, so each network
    # still joins four top plates
    assert sorted(len(centres) for centres in networks(cell).values()
                  if len(centres) < 10) == [4, 4, 4, 4]


@pytest.mark.parametrize("change, message", [
    (dict(three=4), "3 units only"),
    (dict(track=gates(1, 2, 3, 3)), "two NMOS and three PMOS"),
    (dict(track=gates(2, 2, 2, 3)), "reset switches' sizes"),
])
def test_layout_refuses_what_it_cannot_draw(drawn, change, message):
    subadc, _ = drawn
    with pytest.raises(GeometryError, match=message):
        replace(subadc, **change).layout()
