# ----------------------------------------------------------------------------
# test_primitives.py : pins, ports, the pair's and the mirror's balance
# ----------------------------------------------------------------------------
from collections import Counter
from dataclasses import replace

import klayout.db as kdb
import pytest

from nonoverlap_forge.devices import MosRow, MosUnit, Polarity, bus_levels, strap_cut_offset
from nonoverlap_forge.pdk import sky130
from nonoverlap_forge.primitives import (REVIEW_WIDTHS, DiffPairCC, GuardRing, MirrorCascode,
                                         contact_steps, default_cells, size_set, size_widths,
                                         sweep_set)
from nonoverlap_forge.ota import Bias
from nonoverlap_forge.units import UnitError, nm, um

# the least size that each constructor accepts
LEAST = [GuardRing(sky130, Polarity.N, nm(420), nm(150), 2, name="ring_n_least"),
         GuardRing(sky130, Polarity.P, nm(420), nm(150), 2, name="ring_p_least"),
         DiffPairCC(sky130, nm(420), nm(150), 8, 1, name="pair_least"),
         MirrorCascode(sky130, Polarity.N, MosUnit(nm(420), nm(150)), MosUnit(nm(420), nm(150)),
                       1, (1,), name="mirror_least")]

# the bias cell's NMOS mirror, and mirrors whose rows split or end in two dummies
MIRRORS = [replace(Bias(sky130).n_mirror(), name="mirror_n"),
           MirrorCascode(sky130, Polarity.P, input_fingers=3, output_fingers=(1, 2, 5),
                         name="mirror_odd"),
           MirrorCascode(sky130, Polarity.N, MosUnit(um(1), nm(150)), MosUnit(um(2), um(1)),
                         1, (3, 3), name="mirror_long_cascode")]


@pytest.fixture(scope="module",
                params=default_cells(sky130) + [GuardRing(sky130, Polarity.P)] + LEAST + MIRRORS,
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


@pytest.mark.parametrize("pair", [DiffPairCC(sky130),
                                  DiffPairCC(sky130, finger_w=um(2), fingers=16), LEAST[2]],
                         ids=["default", "16-fingers", "least"])
def test_pair_contacts_balance(pair):
    counts = nets_of(pair.layout())
    assert counts["D1"] == counts["D2"]
    assert counts["G1"] == counts["G2"]
    assert counts["D1"]["licon"] > 0 and counts["G1"]["licon"] > 0


# ============================================================================
# mirror_cascode
# ============================================================================

def test_mirror_cell_is_the_bias_pmos_mirror():
    mirror = next(cell for cell in default_cells(sky130) if cell.name == "mirror_cascode")
    assert mirror == replace(Bias(sky130).p_mirror(), name="mirror_cascode")


def test_mirror_stacks_in_order_and_dummies_shorted():
    mirror = MirrorCascode(sky130, Polarity.P, output_fingers=(2, 2, 3))
    assert [stack.index for stack in mirror.stacks()] == [3, 1, 0, 2]
    devices = mirror.circuit().devices
    dummies = [device for device in devices if device.name.startswith("MD")]
    assert len(dummies) == 4
    assert all(device.nets[0] == device.nets[2] and device.nets[1] == "B" for device in dummies)
    assert [device.name for device in devices if not device.name.startswith("MD")] == \
        ["MB0", "MC0", "MB1", "MC1", "MB2", "MC2", "MB3", "MC3"]


@pytest.mark.parametrize("polarity", [Polarity.P, Polarity.N], ids=["p", "n"])
def test_mirror_ring_and_wells(polarity):
    mirror = replace(default_cells(sky130)[2], polarity=polarity)
    cell = mirror.layout()
    tap, diff = cell.region("tap").merged(), cell.region("diff")
    rings = list(tap.each())
    assert len(rings) == 1 and rings[0].holes() == 1
    hole = kdb.Region(tap.bbox()) - tap
    assert (diff - hole).is_empty() and (cell.region("poly") - hole).is_empty()
    nwell = cell.region("nwell")
    if polarity is Polarity.P:
        assert (tap - nwell).is_empty() and (diff - nwell).is_empty()
    else:
        assert nwell.is_empty()


@pytest.mark.parametrize("mirror", [default_cells(sky130)[2], MIRRORS[2]],
                         ids=["mirror_cascode", "long-cascode"])
def test_mirror_outputs_balance(mirror):
    counts = nets_of(mirror.layout())
    assert counts["OUT1"] == counts["OUT2"]
    assert counts["X1"] == counts["X2"]
    assert counts["OUT1"]["licon"] > 0 and counts["X1"]["mcon"] > 0


def test_mirror_x_nodes_stay_in_metal1():
    counts = nets_of(default_cells(sky130)[2].layout())
    for index in range(3):
        assert counts[f"X{index}"]["via"] == 0
        assert counts[f"X{index}"]["mcon"] == 2


# ============================================================================
# Sizes that the constructors refuse and accept
# ============================================================================

@pytest.mark.parametrize("kind, fields, message", [
    (GuardRing, {"finger_w": nm(415)}, r"GuardRing.finger_w = 0.415u: below difftap.2"),
    (GuardRing, {"finger_w": nm(419)}, r"GuardRing.finger_w = 0.419u: off the 5 nm grid"),
    (GuardRing, {"l": nm(145)}, r"GuardRing.l = 0.145u: below poly.1a"),
    (GuardRing, {"fingers": 1}, r"GuardRing.fingers = 1: fewer than 2"),
    (GuardRing, {"fingers": 3}, r"GuardRing.fingers = 3: must be even"),
    (DiffPairCC, {"finger_w": nm(415)}, r"DiffPairCC.finger_w = 0.415u: below difftap.2"),
    (DiffPairCC, {"l": nm(145)}, r"DiffPairCC.l = 0.145u: below poly.1a"),
    (DiffPairCC, {"fingers": 4}, r"DiffPairCC.fingers = 4: fewer than 8"),
    (DiffPairCC, {"fingers": 12}, r"DiffPairCC.fingers = 12: must be a multiple of 8"),
    (DiffPairCC, {"dummies": 0}, r"DiffPairCC.dummies = 0: fewer than 1"),
    (DiffPairCC, {"polarity": Polarity.P}, r"DiffPairCC.polarity = P: only the NMOS pair"),
], ids=lambda value: str(value) if not isinstance(value, type) else value.__name__)
def test_size_past_a_rule_is_refused(kind, fields, message):
    with pytest.raises(UnitError, match=message):
        kind(sky130, **fields)


@pytest.mark.parametrize("primitive", LEAST, ids=lambda cell: cell.name)
def test_least_size_has_every_port_on_metal(primitive):
    cell = primitive.layout()
    layers = {pin.net: pin.layer for pin in cell.pins}
    assert set(layers) == set(primitive.ports)
    assert set(layers.values()) <= {"met1", "met2"}


def test_bus_levels_against_hand_figures():
    # 0.42 um NMOS finger: one licon from 125 to 295 nm, li to 375 nm, so the
    # straps' licons start at max(420 + 190, 375 + 170) = 610 nm. The top bus
    # lies 30 + 140 + 145 = 315 nm under them, at 295 nm, the others 430 nm
    # apart, below the diffusion.
    row = MosRow(Polarity.N, 420, 150, ("S", "D", "S"), ("G", "G"))
    assert strap_cut_offset(sky130, row) == 610
    assert bus_levels(sky130, row, 3) == [295, -135, -565]
    # 3 um finger: 8 licons, li to 2855 nm, straps at 3190 nm; the stack is
    # centred, 1500 + 430 = 1930 nm, under the 2875 nm that the pads allow
    wide = MosRow(Polarity.N, 3000, 350, ("S", "D", "S"), ("G", "G"))
    assert strap_cut_offset(sky130, wide) == 3190
    assert bus_levels(sky130, wide, 3) == [1930, 1500, 1070]
    # the P+ row keeps licon.9 (235 nm) from its straps
    prow = MosRow(Polarity.P, 420, 150, ("S", "D", "S"), ("G", "G"))
    assert strap_cut_offset(sky130, prow) == 655


def test_contact_steps_against_hand_figures():
    # n licons need 2 x 60 + n x 170 + (n - 1) x 170 nm of finger
    assert contact_steps(sky130, 3) == [625, 630, 965, 970, 1305, 1310]


def test_size_set_spreads_from_the_least_size():
    widths = size_widths(sky130)
    assert widths[0] == 420 and set(REVIEW_WIDTHS) <= set(widths)
    cells = size_set(sky130)
    names = [cell.name for cell in cells]
    assert len(names) == len(set(names))
    for cell in cells:
        size = f"_w{cell.finger_w.nm}_l{cell.l.nm}_f{cell.fingers}"
        assert size in cell.name, cell.name
    rings = [cell for cell in cells if isinstance(cell, GuardRing)]
    assert {cell.polarity for cell in rings} == {Polarity.N, Polarity.P}
    for kind in (GuardRing, DiffPairCC):
        of_kind = [cell for cell in cells if isinstance(cell, kind)]
        assert {cell.finger_w.nm for cell in of_kind} == set(widths)
        assert min(cell.l.nm for cell in of_kind) == 150
        assert max(cell.l.nm for cell in of_kind) == 4000
        assert len({cell.fingers for cell in of_kind}) == 2
    assert {cell.dummies for cell in cells if isinstance(cell, DiffPairCC)} == {1, 2}


def test_sweep_set_holds_the_size_set_widths_and_no_repeat():
    cells = sweep_set(sky130)
    names = [cell.name for cell in cells]
    assert len(names) == len(set(names))
    assert {cell.finger_w.nm for cell in cells} >= set(REVIEW_WIDTHS)
    for cell in cells:
        assert f"_w{cell.finger_w.nm}_l{cell.l.nm}_f{cell.fingers}" in cell.name
