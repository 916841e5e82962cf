# ----------------------------------------------------------------------------
# test_primitives.py : pins, ports and the pair's balance
# ----------------------------------------------------------------------------
from collections import Counter

import klayout.db as kdb
import pytest

from nonoverlap_forge.devices import Polarity
from nonoverlap_forge.pdk import sky130
from nonoverlap_forge.primitives import DiffPairCC, GuardRing, default_cells
from nonoverlap_forge.units import um


@pytest.fixture(scope="module", params=default_cells(sky130) + [GuardRing(sky130, Polarity.P)],
                ids=lambda cell: f"{cell.name}-{getattr(cell, 'polarity').value}")
def drawn(request):
    primitive = request.param
    return primitive, primitive.layout()


def test_pins_lie_on_their_metal(drawn):
    primitive, cell = drawn
    for pin in cell.pins:
        metal = cell.region(pin.layer)
        assert (kdb.Region(pin.box.kdb()) - metal).is_empty(), pin


def test_pins_match_subcircuit_ports(drawn):
    primitive, cell = drawn
    assert {pin.net for pin in cell.pins} == set(primitive.circuit().ports)


def test_pfet_ring_sits_in_nwell():
    cell = GuardRing(sky130, Polarity.P).layout()
    nwell = cell.region("nwell")
    assert not nwell.is_empty()
    for layer in ("tap", "diff"):
        assert (cell.region(layer) - nwell).is_empty()
    assert cell.region("psdm").interacting(cell.region("tap")).is_empty()


def nets_of(cell):
    """Licons, mcons and vias of each labelled net, traced through li, met1 and met2."""
    layout, top = cell.layout, cell.cell
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("poly", "licon", "li", "mcon", "met1", "via", "met2"):
        layers[name] = extractor.make_layer(layout.layer(*sky130.layer(name)), name)
    chain = ["poly", "licon", "li", "mcon", "met1", "via", "met2"]
    for name in chain:
        extractor.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(layers[lower], layers[upper])
    for metal in ("met1", "met2"):
        text = extractor.make_text_layer(layout.layer(*sky130.layer(f"{metal}.label")), metal + "t")
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    counts = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        counts[net.name] = {name: extractor.shapes_of_net(net, layers[name], True).count()
                            for name in ("licon", "mcon", "via")}
    return counts


def test_pair_devices_have_equal_width():
    widths = Counter()
    terminals = {}
    for device in DiffPairCC(sky130).circuit().devices:
        drain, gate, source, body = device.nets
        widths[gate] += dict(device.params)["w"]
        terminals.setdefault(gate, set()).add(frozenset((drain, source)))
    assert widths["G1"] == widths["G2"] == pytest.approx(24.0)
    assert terminals["G1"] == {frozenset(("D1", "S"))}
    assert terminals["G2"] == {frozenset(("D2", "S"))}
    assert terminals["B"] == {frozenset(("S",))}


@pytest.mark.parametrize("pair", [DiffPairCC(sky130), DiffPairCC(sky130, finger_w=um(2), fingers=16)],
                         ids=["default", "16-fingers"])
def test_pair_contacts_balance(pair):
    counts = nets_of(pair.layout())
    assert counts["D1"] == counts["D2"]
    assert counts["G1"] == counts["G2"]
    assert counts["D1"]["licon"] > 0 and counts["G1"]["licon"] > 0
