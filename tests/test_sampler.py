# ----------------------------------------------------------------------------
# test_sampler.py : bootstrapped switch and bottom-plate sampler
# ----------------------------------------------------------------------------
import klayout.db as kdb
import pytest

from nonoverlap_forge.devices import gate_ff, mim_ff
from nonoverlap_forge.pdk import sg13g2, sky130
from nonoverlap_forge.sampler import BootstrapSwitch, Sampler, gates, sampler_cells
from nonoverlap_forge.units import UnitError, um


def test_mim_capacitance_by_hand():
    # SKY130: 2 fF/um2 on the side grown by 0.15 um, 2 * 5.15^2
    assert mim_ff(sky130, um(5)) == pytest.approx(53.045)
    # SG13G2: 1.5 fF/um2 on 7 um squared and 0.04 fF/um on its 28 um outline
    assert mim_ff(sg13g2, um(7)) == pytest.approx(73.5 + 1.12)


def test_switch_gate_capacitance_by_hand():
    # 8.33 fF/um2 on 10 um by 0.15 um, 0.245 fF/um on both sides of 10 um
    switch = BootstrapSwitch(sky130)
    assert switch.switch_gate_ff() == pytest.approx(12.495 + 4.9)
    assert gate_ff(sky130, switch.switch, 1) == pytest.approx((12.495 + 4.9) / 2)


def test_boost_capacitor_just_below_three_gates_is_refused():
    # three gates are 52.185 fF: a 4.96 um side gives 2 * 5.11^2 = 52.22 fF
    assert BootstrapSwitch(sky130, boost=um(4.96)).boost_ff() == pytest.approx(52.2242)
    with pytest.raises(UnitError, match="BootstrapSwitch.boost: 4.955 um gives 52.1 fF"):
        BootstrapSwitch(sky130, boost=um(4.955))


def test_stage_boost_capacitor_against_its_switch():
    switch = sampler_cells(sky130).input_switch
    assert switch.boost_ff() >= 3 * switch.switch_gate_ff()


def test_boosted_gate_is_a_labelled_net_on_the_switch():
    circuit = BootstrapSwitch(sky130).circuit()
    switch = next(device for device in circuit.devices if device.name == "MS")
    assert switch.nets[1] == "GATE"
    boost = next(device for device in circuit.devices if device.model == sky130.mim)
    assert set(boost.nets) == {"A", "B"}
    assert "GATE" in circuit.nets() and "GATE" not in circuit.ports


def test_sampler_units_and_switches():
    sampler = sampler_cells(sky130)
    circuit = sampler.circuit()
    assert not any(device.model == sky130.mim for device in circuit.devices)
    # C1 and C2 are the array's, whose ports carry the sampler's nets of the same names
    array = next(child for child in circuit.children if child.name == "caparray")
    assert circuit.instances[0].subckt == "caparray"
    assert circuit.instances[0].nets == array.ports
    caps = [device for device in array.devices
            if device.model == sky130.mim and device.nets[0] != "VSS"]
    for bottom in ("B1P", "B2P", "B1N", "B2N"):
        assert sum(1 for cap in caps if cap.nets[1] == bottom) == 4
    assert {cap.nets[0] for cap in caps} == {"SUMP", "SUMN"}
    assert sampler.side_ff() == pytest.approx(8 * 53.045)
    assert [instance.name for instance in circuit.instances] == [
        "CA", "SB1P", "SB2P", "SFP", "SMP", "SB1N", "SB2N", "SFN", "SMN"]
    assert sampler.switches() == ("SB1P", "SB2P", "SB1N", "SB2N")
    # each side's C2 flips onto its own side's output through a bootstrapped switch
    flips = {instance.name: instance for instance in circuit.instances
             if instance.name.startswith("SF")}
    assert flips["SFP"].nets[:4] == ("OUTP", "B2P", "P2", "P2B")
    assert flips["SFN"].nets[:4] == ("OUTN", "B2N", "P2", "P2B")
    assert flips["SFP"].subckt == sampler.input_switch.name
    # the outputs are joined in P1
    reset = {device.name: device for device in circuit.devices if device.name.startswith("SR")}
    assert {device.nets[1] for device in reset.values()} == {"P1", "P1B"}
    assert all(set(device.nets[::2]) == {"OUTP", "OUTN"} for device in reset.values())
    # every switch to VCMI or VREFP is a transmission gate (DR14), and VCM is
    # reached through a bootstrapped switch on MID
    for level in ("VCMI", "VREFP"):
        models = {device.model for device in circuit.devices
                  if level in device.nets[::2] and device.model != sky130.mim}
        assert sky130.pmos in models and sky130.nmos in models, level
    assert not any("VCM" in device.nets for device in circuit.devices)
    middle = {instance.name: instance.nets for instance in circuit.instances}
    assert middle["SMP"][:4] == ("VCM", "B1P", "MID", "MIDB")
    assert middle["SMN"][:4] == ("VCM", "B1N", "MID", "MIDB")
    # the summing switch opens on P1E; side N takes VREFN on UP
    summing = [device for device in circuit.devices if device.name.startswith("SSP")]
    assert {device.nets[1] for device in summing} == {"P1E", "P1EB"}
    up_n = next(device for device in circuit.devices if device.name == "SUNN")
    assert "VREFN" in up_n.nets


def test_control_loads_are_both_sides_gates():
    sampler = sampler_cells(sky130)
    loads = sampler.control_loads_ff()
    # UPB: two PMOS of 6 um by 0.15 um, 8.33 fF/um2 and 0.245 fF/um per overlap;
    # MID: two bootstrapped switches' CK, two 1/0.15 um gates each
    assert loads["UPB"] == pytest.approx(2 * (6 * 0.15 * 8.33 + 2 * 0.245 * 6))
    assert loads["MID"] == pytest.approx(4 * (0.15 * 8.33 + 2 * 0.245))
    assert set(loads) == {"UP", "UPB", "MID", "MIDB", "DN", "DNB"}


def test_sampler_sizes_below_the_rules_are_refused():
    switch = BootstrapSwitch(sky130)
    with pytest.raises(UnitError, match="unit"):
        Sampler(sky130, switch, unit=um(0.995))
    with pytest.raises(UnitError, match="units"):
        Sampler(sky130, switch, units=0)
    with pytest.raises(UnitError, match="summing.p.w"):
        Sampler(sky130, switch, summing=gates(2, 0.4))
    with pytest.raises(UnitError, match="summing.p_fingers"):
        Sampler(sky130, switch, summing=gates(2, 4, 1, 0))
    with pytest.raises(UnitError, match="switch.l"):
        BootstrapSwitch(sky130, switch=gates(5, 5, l_um=0.145).n)


def test_sg13g2_sampler_bootstraps_its_summing_switch():
    from nonoverlap_forge.pdk import sg13g2
    sampler = sampler_cells(sg13g2)
    assert sampler.boosted_summing and sampler.unit == um(5.8)
    # 5.8 um of cap_cmim: 1.5 fF/um2 and 0.04 fF/um of edge, about 51.4 fF
    assert sampler.side_ff() == pytest.approx(8 * (1.5 * 5.8 ** 2 + 0.04 * 4 * 5.8))
    instances = {instance.name: instance.nets for instance in sampler.circuit().instances}
    assert instances["SSP"][:4] == ("VCMI", "SUMP", "P1E", "P1EB")
    assert "SSP" in sampler.switches() and "SSN" in sampler.switches()
    assert not any(device.name.startswith("SS") for device in sampler.circuit().devices)
    # the boost capacitor is at least three times the switch's gate
    switch = sampler.input_switch
    assert switch.boost_ff() > 3 * switch.switch_gate_ff()


def test_sky130_sampler_keeps_its_summing_gate():
    sampler = sampler_cells(sky130)
    assert not sampler.boosted_summing
    assert "SSP" not in sampler.switches()


# ============================================================================
# bootstrap_switch layout
# ============================================================================

@pytest.fixture(scope="module")
def drawn_switch():
    switch = sampler_cells(sky130).input_switch
    return switch, switch.layout()


def shapes(cell, layer):
    return cell.region(layer).merged()


def test_switch_pins_lie_on_their_metal(drawn_switch):
    _, cell = drawn_switch
    for pin in cell.pins:
        assert (kdb.Region(pin.box.kdb()) - cell.region(pin.layer)).is_empty(), pin


def test_switch_pins_match_subcircuit_ports(drawn_switch):
    switch, cell = drawn_switch
    assert sorted(pin.net for pin in cell.pins) == sorted(switch.circuit().ports)


def test_boosted_gate_is_a_label_and_no_pin(drawn_switch):
    _, cell = drawn_switch
    texts = [shape.text.string for shape in cell.cell.shapes(
        cell.layout.layer(*sky130.layer("met1.label"))).each() if shape.is_text()]
    assert "GATE" in texts
    assert "GATE" not in {pin.net for pin in cell.pins}


def test_input_and_output_pins_on_opposite_sides_of_the_switch(drawn_switch):
    switch, cell = drawn_switch
    diff = shapes(cell, "diff")
    tall = [poly.bbox() for poly in diff.each() if poly.bbox().height() == switch.switch.w.nm]
    assert len(tall) == 1
    body, edge = tall[0], cell.bbox()
    pins = {pin.net: pin.box for pin in cell.pins}
    assert pins["VIN"].x0 == edge.x0 and pins["VIN"].x1 <= body.left
    assert pins["VOUT"].x1 == edge.x1 and pins["VOUT"].x0 >= body.right
    for net in ("VIN", "VOUT"):
        assert body.bottom <= pins[net].y0 and pins[net].y1 <= body.top
    # the switch is the lowest device, at the bottom edge
    assert body.bottom == diff.bbox().bottom


def test_devices_and_capacitor_lie_inside_the_ring(drawn_switch):
    _, cell = drawn_switch
    rings = [poly for poly in shapes(cell, "tap").each() if poly.holes() == 1]
    assert len(rings) == 1
    hole = kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(0))))
    for layer in ("diff", "poly", "capm", "nwell"):
        assert (cell.region(layer) - hole).is_empty(), layer


def test_b_well_keeps_apart_from_the_vdd_well(drawn_switch):
    _, cell = drawn_switch
    wells = shapes(cell, "nwell")
    assert wells.count() == 2
    assert wells.space_check(sky130.nm("nwell.space")).is_empty()
    taps = shapes(cell, "tap")
    for well in wells.each():
        assert not (kdb.Region(well) & taps).is_empty()


def test_capacitor_keeps_via2_and_other_met3_away(drawn_switch):
    switch, cell = drawn_switch
    capm = shapes(cell, "capm")
    assert capm.count() == 1
    assert capm.bbox().width() == capm.bbox().height() == switch.boost.nm
    near = capm.sized(sky130.nm("capm.via2.space"))
    assert (cell.region("via2") & near).is_empty()
    others = shapes(cell, "met3").not_interacting(capm)
    assert others.count() == 1
    assert others.separation_check(capm, sky130.nm("capm.met3.space")).is_empty()


def trace(cell):
    """Nets of the cell from poly to met4, named by their met1 and met2 labels."""
    layout, top = cell.layout, cell.cell
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    chain = ["poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
             "met4"]
    layers = {name: extractor.make_layer(layout.layer(*sky130.layer(name)), name)
              for name in chain}
    for name in chain:
        extractor.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(layers[lower], layers[upper])
    for metal in ("met1", "met2"):
        text = extractor.make_text_layer(layout.layer(*sky130.layer(f"{metal}.label")),
                                         metal + "t")
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()
    return extractor, layers


def test_labelled_gate_reaches_the_switch_and_the_pmos_gate(drawn_switch):
    switch, cell = drawn_switch
    extractor, layers = trace(cell)
    circuit = extractor.netlist().circuit_by_name(cell.cell.name)
    gate = circuit.net_by_name("GATE")
    assert gate is not None
    poly = extractor.shapes_of_net(gate, layers["poly"], True)
    diff = shapes(cell, "diff")
    gated = diff.interacting(poly)
    # the switch, the logic row (MNIN, MNXG) and MPB
    assert gated.count() == 3
    assert any(box.bbox().height() == switch.switch.w.nm for box in gated.each())
