# ----------------------------------------------------------------------------
# test_dac.py : the DAC's layout
# ----------------------------------------------------------------------------
from collections import Counter
from dataclasses import replace

import klayout.db as kdb
import pytest

from nonoverlap_forge.clock import Inverter
from nonoverlap_forge.devices import MosUnit
from nonoverlap_forge.geometry import GeometryError
from nonoverlap_forge.pdk import sky130
from nonoverlap_forge.subadc import Dac, subadc_cells
from nonoverlap_forge.units import um

LEVELS = ("UPB", "UP", "MIDB", "MID", "DNB", "DN")


@pytest.fixture(scope="module")
def dac_drawn():
    _, dac = subadc_cells(sky130)
    return dac, dac.layout()


def test_dac_pins_match_its_ports(dac_drawn):
    dac, cell = dac_drawn
    assert sorted(pin.net for pin in cell.pins) == sorted(dac.ports)
    assert {pin.layer for pin in cell.pins} <= {"met2", "met3"}


def test_dac_pins_lie_on_their_metal(dac_drawn):
    _, cell = dac_drawn
    for pin in cell.pins:
        assert (kdb.Region(pin.box.kdb()) - cell.region(pin.layer)).is_empty(), pin


def test_dac_places_the_schematic_gates_as_instances(dac_drawn):
    dac, cell = dac_drawn
    children = Counter(cell.layout.cell(instance.cell_index).name
                       for instance in cell.cell.each_inst())
    assert children == Counter(instance.subckt for instance in dac.circuit().instances)
    assert sum(children.values()) == 16


def test_dac_pins_on_their_edges(dac_drawn):
    dac, cell = dac_drawn
    extent = cell.bbox()
    pins = {pin.net: pin.box for pin in cell.pins}
    for net in dac.inputs:
        assert pins[net].x0 - extent.x0 < 200, net
    for net in dac.codes:
        assert pins[net].y0 - extent.y0 < 200, net
    # each control on the top edge beside its complement
    assert all(extent.y1 - pins[net].y1 < 200 for net in LEVELS)
    assert sorted(LEVELS, key=lambda net: pins[net].cx) == list(LEVELS)


def test_dac_directions_cover_every_signal_port(dac_drawn):
    dac, _ = dac_drawn
    assert set(dac.directions()) | set(dac.uses()) == set(dac.ports)
    assert {net for net, way in dac.directions().items() if way == "INPUT"} == set(dac.inputs)


def test_dac_groups_that_miss_a_gate_are_refused(dac_drawn, monkeypatch):
    dac, _ = dac_drawn
    groups = dac.groups()
    monkeypatch.setattr(Dac, "groups", lambda self: [groups[0][1:], groups[1]])
    with pytest.raises(GeometryError, match="groups do not hold every gate once"):
        dac.layout()


def test_dac_refuses_a_group_on_unlike_rails(dac_drawn):
    dac, _ = dac_drawn
    # 0.42 um is the widest N finger that keeps the decoding gates' rails
    wider = Inverter(sky130, MosUnit(um(0.43), um(0.15)), MosUnit(um(0.84), um(0.15)))
    with pytest.raises(GeometryError, match="unlike VDD rails"):
        replace(dac, gate=wider).layout()
