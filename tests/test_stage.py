# ----------------------------------------------------------------------------
# test_stage.py : bias, OTA and mirror circuits, and their benches
# ----------------------------------------------------------------------------
from collections import Counter
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from nonoverlap_forge.benches import BENCHES, CLOCK_LEAD, SAMPLE_TMAX, BenchError, render
from nonoverlap_forge.devices import MosUnit, Polarity, mos, row_devices
from nonoverlap_forge.geometry import GeometryError
from nonoverlap_forge.netlist import inner_name, to_spice
from nonoverlap_forge.pdk import sg13g2, sky130
from nonoverlap_forge.primitives import DiffPairCC, MirrorCascode
from nonoverlap_forge.ota import Bias, Boost, Ota, circuit_cells
from nonoverlap_forge.units import UnitError, um
from tracing import traced

ROOT = Path(__file__).parent.parent


@pytest.fixture
def bias():
    return Bias(sky130)


@pytest.fixture
def ota(bias):
    return Ota(sky130, bias, DiffPairCC(sky130))


# ============================================================================
# Circuits
# ============================================================================

@pytest.mark.parametrize("pdk", [sky130, sg13g2], ids=["sky130", "sg13g2"])
@pytest.mark.parametrize("index", [0, 1])
def test_every_net_joins_at_least_two_terminals(pdk, index):
    block = circuit_cells(pdk)[index]
    lonely = [net for net, count in block.circuit().uses().items() if count < 2]
    assert not lonely


def test_ota_ports_and_labelled_cmfb_net(ota):
    subckt = ota.circuit()
    assert subckt.ports == ota.ports
    assert "CMFB" in subckt.nets()
    assert subckt.ports[:6] == ("VINP", "VINN", "VOUTP", "VOUTN", "SENSEP", "SENSEN")


def test_currents_follow_the_bias_unit(ota):
    assert ota.tail_current == pytest.approx(130e-6)
    assert ota.branch_current == pytest.approx(65e-6)
    source = ota.source_fingers * ota.bias.finger_current
    assert source == pytest.approx(ota.tail_current / 2 + ota.branch_current)


def test_parallel_fingers_carry_m_and_mult():
    unit = MosUnit(um(4), um(1))
    many = mos(sky130, "M1", Polarity.N, ("D", "G", "S", "B"), unit, 13)
    assert many.line().endswith("w=4 l=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 m=13 mult=13")
    one = mos(sky130, "M2", Polarity.P, ("D", "G", "S", "B"), unit)
    assert one.line() == ("XM2 D G S B sky130_fd_pr__pfet_01v8 w=4 l=1 "
                          "ad=1.14 as=1.14 pd=8.57 ps=8.57")


def test_junctions_of_a_drawn_finger_by_hand():
    """guard_ring's first finger, 1 um wide: drain on the end column,
    60 + 170 + 55 = 285 nm wide, so ad = 0.285 um2 and pd = 2 x (1 + 0.285) =
    2.57 um; source on the inner column of 55 + 170 + 55 = 280 nm, shared with
    the other finger, so as = 0.28 / 2 = 0.14 um2 and ps = 2 x (1 + 0.28) / 2 =
    1.28 um. Magic's extraction of the drawn cell gave the same four values
    (signoff run, 2026-12-23). SG13G2's model computes its own."""
    from nonoverlap_forge.primitives import GuardRing
    device = GuardRing(sky130).circuit().devices[0]
    params = dict(device.params)
    assert (params["ad"], params["pd"]) == (0.285, 2.57)
    assert (params["as"], params["ps"]) == (0.14, 1.28)
    unit = MosUnit(um(4), um(1))
    assert "ad" not in dict(mos(sg13g2, "M1", Polarity.N, ("D", "G", "S", "B"), unit).params)


def test_side_one_folds_vinp_into_voutn(ota):
    devices = {device.name: device for device in ota.circuit().devices}
    assert devices["MPC1"].nets[0] == "VOUTN" and devices["MNC1"].nets[0] == "VOUTN"
    assert devices["MPC2"].nets[0] == "VOUTP" and devices["MNC2"].nets[0] == "VOUTP"
    assert devices["MSINKC1"].nets[1] == "CMFB" and devices["MSINK1"].nets[1] == "VBN"


@pytest.mark.parametrize("change, field", [
    ({"source_fingers": 25}, "source_fingers"),
    ({"cascode_fingers": 12}, "source_fingers"),
    ({"sink_fingers": 12}, "sink_fingers = 12: must carry the cascode"),
    ({"tail_fingers": 25}, "tail_fingers"),
    ({"cmfb_fingers": 13}, "cmfb_fingers"),
    ({"cmfb_fingers": 0}, "cmfb_fingers"),
    ({"switch": MosUnit(um(0.41), um(0.15))}, "switch.w"),
    ({"refresh": um(0.995)}, "refresh = 0.995u: below capm.1"),
])
def test_ota_refuses_sizes_that_break_its_balance_or_rules(ota, change, field):
    with pytest.raises(UnitError, match=field):
        replace(ota, **change)


def test_bias_refuses_a_cascode_below_the_rule(bias):
    with pytest.raises(UnitError, match=r"p_cascode.l = 0.1u: below poly.1a"):
        replace(bias, p_cascode=MosUnit(um(8), um(0.1)))


def test_mirror_outputs_and_names():
    mirror = MirrorCascode(sky130, Polarity.P, output_fingers=(2, 4))
    subckt = mirror.circuit()
    assert subckt.ports == ("IN", "CASC", "OUT1", "OUT2", "S", "B")
    assert [device.nets[0] for device in subckt.devices if device.name.startswith("MC")] == \
        ["IN", "OUT1", "OUT2"]
    other = replace(mirror, output_fingers=(2, 2))
    assert inner_name("mirror_cascode", mirror) == inner_name("mirror_cascode", mirror)
    assert inner_name("mirror_cascode", mirror) != inner_name("mirror_cascode", other)


def test_bias_writes_its_mirrors_once(bias):
    text = to_spice(bias.circuit())
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert len(names) == len(set(names)) == 3


def test_stacked_devices_exist_in_the_circuits(ota, bias):
    for block in (ota, bias):
        written = to_spice(block.circuit()).lower()
        for device in block.stacked():
            assert f"\n{device.path.split('.')[-1]} " in written, device


def test_sg13g2_cells_come_from_the_same_classes():
    bias, ota = circuit_cells(sg13g2)
    assert type(bias) is Bias and type(ota) is Ota and ota.boost is not None
    devices = {device.name: device for device in ota.circuit().devices}
    # the boosted cascode's gate is the stage's output, its source the diode's
    assert devices["MNC1"].nets[1] == "G1" and devices["MBA1"].nets[0] == "G1"
    assert devices["MBD1"].nets == ("Y1", "Y1", "S1", "VSS")
    assert devices["MBA1"].nets[1] == "Y1"
    assert all(device.model.startswith("sg13_lv_") or device.model == "cap_cmim"
               for device in devices.values())
    assert [child.name for child in bias.circuit().children] == []
    assert ota.tail_current / 2 + ota.branch_current == pytest.approx(
        ota.source_fingers * bias.finger_current)


def test_p_boost_draws_from_the_folding_node():
    bias, ota = circuit_cells(sg13g2)
    unit = Boost(MosUnit(um(16), um(0.5)), MosUnit(um(2), um(1)))
    with pytest.raises(UnitError, match="source_fingers = 37: must carry half the tail, "
                                        "the cascode and the boost's diode"):
        replace(ota, p_boost=unit)
    boosted = replace(ota, p_boost=unit, source_fingers=39)
    devices = {device.name: device for device in boosted.circuit().devices}
    assert devices["MPC1"].nets[1] == "GP1" and devices["MPBA1"].nets[0] == "GP1"
    assert devices["MPBD1"].nets == ("YP1", "YP1", "F1", "VDD")
    assert devices["MPBI1"].nets[1] == "VBN" and devices["MPBL1"].nets[1] == "VBN"
    assert {device.role for device in boosted.signal()} >= {"pshifter", "pamplifier"}


def test_bias_with_plain_mirrors_keeps_its_ports_and_diodes(bias):
    plain = replace(bias, cascode_mirrors=False).circuit()
    assert plain.ports == bias.circuit().ports
    diodes = {device.name for device in plain.devices if device.nets[0] == device.nets[1]}
    assert {"MREF", "MPD", "MND", "MPCB", "MNCB"} <= diodes


def test_boost_refuses_a_size_below_the_rule(ota):
    small = Boost(MosUnit(um(8), um(0.5)), MosUnit(um(1), um(0.1)))
    with pytest.raises(UnitError, match=r"boost.amplifier.l = 0.1u: below poly.1a"):
        replace(ota, boost=small, sink_fingers=15)
    with pytest.raises(UnitError, match="boost.load_fingers = 0: fewer than 1"):
        replace(ota, boost=replace(small, amplifier=MosUnit(um(1), um(1)), load_fingers=0),
                sink_fingers=15)
    with pytest.raises(UnitError, match="must carry the cascode and the boost's diode"):
        replace(ota, boost=replace(small, amplifier=MosUnit(um(1), um(1))))


# ============================================================================
# Bias layout
# ============================================================================

@pytest.fixture(scope="module")
def bias_cell():
    return Bias(sky130).layout()


def test_bias_pins_match_its_ports(bias_cell):
    assert sorted(pin.net for pin in bias_cell.pins) == sorted(Bias.ports)
    assert {pin.layer for pin in bias_cell.pins} == {"met3"}


def test_bias_pins_lie_on_their_metal(bias_cell):
    for pin in bias_cell.pins:
        assert (kdb.Region(pin.box.kdb()) - bias_cell.region(pin.layer)).is_empty(), pin


def test_bias_places_its_mirrors_as_instances(bias, bias_cell):
    children = sorted(bias_cell.layout.cell(instance.cell_index).name
                      for instance in bias_cell.cell.each_inst())
    assert children == sorted([bias.n_mirror().name, bias.p_mirror().name])


def fingers_by_device(devices):
    """Fingers of each device by drain and source, gate, w and l."""
    found = Counter()
    for device in devices:
        params = dict(device.params)
        key = (frozenset((device.nets[0], device.nets[2])), device.nets[1], params["w"],
               params["l"])
        found[key] += int(params.get("m", 1))
    return found


def test_bias_banks_hold_the_schematic_devices(bias):
    drawn = [device for _, rows in bias.banks() for index, row in enumerate(rows)
             for device in row_devices(sky130, row, "B", f"R{index}_")]
    assert fingers_by_device(drawn) == fingers_by_device(bias.circuit().devices)


def test_bias_banks_follow_more_fingers(bias):
    wider = replace(bias, branch_fingers=4)
    row = wider.banks()[0][1][0]
    assert row.columns.count("VSS") == 7 and len(row.gates) == 12
    assert sorted(pin.net for pin in wider.layout().pins) == sorted(Bias.ports)


@pytest.mark.parametrize("change, message", [
    ({"branch_fingers": 3}, "must be even"),
    ({"cascode_mirrors": False}, "cascode mirrors only")])
def test_bias_layout_refuses_what_it_cannot_draw(bias, change, message):
    with pytest.raises(GeometryError, match=message):
        replace(bias, **change).layout()


# ============================================================================
# Benches
# ============================================================================

def test_benches_render_with_the_locked_limit(tmp_path, ota, bias):
    written = render(sky130, ota, bias, ROOT / "benches", tmp_path)
    assert sorted(path.stem for path in written) == sorted(BENCHES)
    ota_dc = (tmp_path / "ota_dc.sp").read_text()
    assert "if gain < 55.0" in ota_dc
    assert "Vcmi   vcmi   0      1.2" in ota_dc
    headroom = (tmp_path / "headroom.sp").read_text()
    for device in ota.stacked():
        assert f"raw margin xdut.{device.path} " in headroom


def test_sg13g2_benches_name_the_kits_probes(tmp_path):
    bias, ota = circuit_cells(sg13g2)
    render(sg13g2, ota, bias, ROOT / "benches", tmp_path)
    headroom = (tmp_path / "headroom.sp").read_text()
    assert "@n.xdut.xmnc1.nsg13_lv_nmos[vdss]" in headroom
    assert "@n.xdut.xmba1.nsg13_lv_nmos[gmb]" in headroom
    ota_dc = (tmp_path / "ota_dc.sp").read_text()
    assert "Vcmi   vcmi   0      0.9" in ota_dc and "Clp    voutp  0      850.0f" in ota_dc


def test_benches_without_limits_fail(tmp_path, ota, bias):
    benches = tmp_path / "benches"
    benches.mkdir()
    for path in (ROOT / "benches").glob("*.sp"):
        (benches / path.name).write_text(path.read_text())
    with pytest.raises(BenchError, match="stage-sky130.limits.toml"):
        render(sky130, ota, bias, benches, tmp_path / "out")


@pytest.mark.parametrize("pdk", [sky130, sg13g2], ids=["sky130", "sg13g2"])
def test_sampler_bench_stops_just_after_its_last_read(tmp_path, pdk):
    bias, ota = circuit_cells(pdk)
    render(pdk, ota, bias, ROOT / "benches", tmp_path)
    deck = (tmp_path / "sampler.sp").read_text().splitlines()
    printed = {line.split()[2]: float(line.split()[3].rstrip('"'))
               for line in deck if line.startswith('echo "raw ')}
    (tran,) = [line.split() for line in deck if line.startswith("tran ")]
    stop, largest = float(tran[2]), float(tran[4])
    period = printed["period_ns"] * 1e-9
    last = printed["first_ns"] * 1e-9 + (printed["samples"] - 1) * period
    assert printed["samples"] == 64 and printed["carrier_bin"] == 31
    assert last < stop <= last + 1e-9 + 1e-15
    # the last read lies in P2, before CLK rises at a quarter period less the lead
    assert last % period < period / 4 - CLOCK_LEAD
    assert largest == pytest.approx(SAMPLE_TMAX)



# ============================================================================
# Clock generator
# ============================================================================

def test_clockgen_nets_and_phases():
    from nonoverlap_forge.clock import clock_cells
    clock = clock_cells(sky130)
    subckt = clock.circuit()
    assert subckt.ports == clock.ports
    lonely = [net for net, count in subckt.uses().items() if count < 2]
    assert not lonely
    # each phase and its complement come from the same kind of driver
    drivers = {instance.nets[1]: instance.subckt for instance in subckt.instances}
    for phase in ("P1", "P1B", "P1E", "P1EB", "P2", "P2B"):
        assert drivers[phase] == clock.driver.name
    # the cross-coupled NORs wait for the other phase's chain
    nors = {instance.name: instance.nets for instance in subckt.instances
            if instance.subckt == clock.nor.name}
    assert nors["N1"][:2] == ("CLKB", "D2") and nors["N2"][:2] == ("CLK", "D1")


@pytest.mark.parametrize("field", ["p1_stages", "p2_stages", "p2_slow"])
def test_clockgen_refuses_an_inverting_chain(field):
    from nonoverlap_forge.clock import clock_cells
    with pytest.raises(UnitError, match=f"{field} = 3: must be even"):
        replace(clock_cells(sky130), **{field: 3})


# ============================================================================
# Clock generator layout
# ============================================================================

@pytest.fixture(scope="module")
def clock_drawn():
    from nonoverlap_forge.clock import clock_cells
    clock = clock_cells(sky130)
    return clock, clock.layout()


def test_clockgen_pins_match_its_ports(clock_drawn):
    clock, cell = clock_drawn
    assert sorted(pin.net for pin in cell.pins) == sorted(clock.ports)
    assert {pin.layer for pin in cell.pins} <= {"met2", "met3"}


def test_clockgen_pins_lie_on_their_metal(clock_drawn):
    _, cell = clock_drawn
    for pin in cell.pins:
        assert (kdb.Region(pin.box.kdb()) - cell.region(pin.layer)).is_empty(), pin


def test_clockgen_places_the_schematic_gates_as_instances(clock_drawn):
    clock, cell = clock_drawn
    children = Counter(cell.layout.cell(instance.cell_index).name
                       for instance in cell.cell.each_inst())
    assert children == Counter(instance.subckt for instance in clock.circuit().instances)
    assert sum(children.values()) == 21


def test_clockgen_pins_on_their_edges(clock_drawn):
    _, cell = clock_drawn
    extent = cell.bbox()
    pins = {pin.net: pin.box for pin in cell.pins}
    assert pins["CLK"].x0 < min(box.x0 for box in pins.values() if box is not pins["CLK"])
    phases = sorted(("P1", "P1B", "P1E", "P1EB", "P2", "P2B"), key=lambda net: pins[net].cx)
    assert all(extent.y1 - pins[net].y1 < 200 for net in phases)
    # each phase beside its complement
    for phase, complement in (("P1", "P1B"), ("P1E", "P1EB"), ("P2", "P2B")):
        assert abs(phases.index(phase) - phases.index(complement)) == 1


def test_clockgen_refuses_a_group_on_unlike_rails(clock_drawn):
    from nonoverlap_forge.clock import Inverter
    clock, _ = clock_drawn
    # 0.42 um is the widest N finger that keeps the common rails
    wider = Inverter(sky130, MosUnit(um(0.43), um(0.15)), MosUnit(um(0.84), um(0.15)))
    with pytest.raises(GeometryError, match="unlike VDD rails"):
        replace(clock, gate=wider).layout()


def test_clockgen_bench_carries_its_own_flip_gate(tmp_path, ota, bias):
    render(sky130, ota, bias, ROOT / "benches", tmp_path)
    deck = (tmp_path / "clockgen.sp").read_text()
    assert ".subckt flip A Y VDD VSS" in deck
    assert "Xflip  clk clkn vdd 0 flip" in deck
    assert not [line for line in deck.splitlines()
                if line.startswith("X") and line.split()[-1] == "inv"]


PHASES = ("P1", "P1B", "P1E", "P1EB", "P2", "P2B")


def phase_gates(pdk, subckt, nets, cells, found):
    """Add the linear-region gate capacitance of every MOS under subckt whose
    gate is on a phase; nets maps subckt's ports to the stage's nets."""
    from nonoverlap_forge.devices import gate_ff
    for device in subckt.devices:
        if device.model in (pdk.nmos, pdk.pmos) and nets.get(device.nets[1]) in PHASES:
            params = dict(device.params)
            unit = MosUnit(um(params["w"]), um(params["l"]))
            found[nets[device.nets[1]]] += gate_ff(pdk, unit, int(params.get("m", 1)))
    for instance in subckt.instances:
        child = cells[instance.subckt]
        inner = {port: nets.get(net) for port, net in zip(child.ports, instance.nets)}
        phase_gates(pdk, child, inner, cells, found)


def every_cell(subckt, cells):
    for child in subckt.children:
        cells[child.name] = child
        every_cell(child, cells)
    return cells


@pytest.mark.parametrize("pdk", [sky130, sg13g2], ids=["sky130", "sg13g2"])
def test_clockgen_bench_loads_count_every_gate_on_the_phases(pdk):
    from nonoverlap_forge.benches import block_loads_ff, sampler_loads_ff
    from nonoverlap_forge.stage import stage_cells
    stage = stage_cells(pdk)
    top = stage.circuit()
    cells = every_cell(top, {})
    blocks = {"others": Counter(), "sampler": Counter()}
    for instance in top.instances:
        if instance.name == "CLK":
            continue
        child = cells[instance.subckt]
        found = blocks["sampler" if instance.name == "SMP" else "others"]
        phase_gates(pdk, child, dict(zip(child.ports, instance.nets)), cells, found)
    for name, hand in (("others", block_loads_ff(stage)),
                       ("sampler", sampler_loads_ff(stage.sampler))):
        assert set(hand) == set(PHASES)
        for phase in PHASES:
            assert hand[phase] == pytest.approx(blocks[name][phase], abs=1e-9), (name, phase)


def test_clockgen_bench_drives_the_sampler_and_hand_loads(tmp_path, ota, bias):
    from nonoverlap_forge.benches import block_loads_ff, sampler_loads_ff
    from nonoverlap_forge.stage import stage_cells
    render(sky130, ota, bias, ROOT / "benches", tmp_path)
    deck = (tmp_path / "clockgen.sp").read_text()
    lines = {line.split()[0]: line.split()[1:] for line in deck.splitlines()
             if line[:1] in ("X", "C")}
    assert lines["Xsmp"][-1] == "sampler"
    assert lines["Xsmp"][10:16] == ["p1", "p1b", "p1e", "p1eb", "p2", "p2b"]
    # DAC controls static, analog nets on the kit's bench levels
    assert lines["Xsmp"][:10] == ["vcm", "vcm", "vcmi", "vcmi", "vcm", "vcm", "vcmi", "vcm",
                                  "vrefp", "vrefn"]
    assert lines["Xsmp"][16:24] == ["0", "vdd", "vdd", "0", "0", "vdd", "vdd", "0"]
    assert "Vcmi   vcmi   0      1.2" in deck and "Vrefn  vrefn  0      0.5" in deck
    # no sampler on the next stage: its gates are capacitors with the others'
    assert sum(1 for fields in lines.values() if fields[-1] == "sampler") == 1
    stage = stage_cells(sky130)
    others, sampler = block_loads_ff(stage), sampler_loads_ff(stage.sampler)
    for phase in PHASES:
        net = phase.lower()
        if others[phase]:
            assert lines[f"C{net}"] == [net, "0", f"{round(others[phase], 3)}f"]
        else:
            assert f"C{net}" not in lines
        following = "q" + net[1:]
        assert lines[f"C{following}"] == [following, "0",
                                          f"{round(others[phase] + sampler[phase], 3)}f"]
    # the summing switches' PMOS, 16 um a side, dominate P1EB on SKY130
    assert sampler["P1EB"] == pytest.approx(2 * (8.33 * 16 * 0.15 + 2 * 0.245 * 16))


# ============================================================================
# stage
# ============================================================================

def test_stage_pins_in_the_order_of_the_plan():
    from nonoverlap_forge.stage import stage_cells
    stage = stage_cells(sky130)
    assert stage.ports == ("VINP", "VINN", "VOUTP", "VOUTN", "D1", "D0", "CLK", "IBIAS",
                           "VREFP", "VREFN", "VCM", "VCMI", "VDD", "VSS")
    circuit = stage.circuit()
    assert not circuit.devices
    assert {child.name for child in circuit.children} == {
        "bias", "ota", "clockgen", "sampler", "subadc", "dac"}


def test_stage_feedback_is_negative_on_each_side():
    # the OTA inverts from VINN to VOUTP, so SUMP must reach its VINN while
    # side P's C2 flips onto VOUTP
    from nonoverlap_forge.stage import stage_cells
    stage = stage_cells(sky130)
    instances = {instance.name: instance for instance in stage.circuit().instances}
    ota = dict(zip(stage.ota.ports, instances["OTA"].nets))
    sampler = dict(zip(stage.sampler.ports, instances["SMP"].nets))
    assert ota["VINN"] == sampler["SUMP"] and ota["VOUTP"] == sampler["OUTP"] == "VOUTP"
    assert ota["VINP"] == sampler["SUMN"] and ota["VOUTN"] == sampler["OUTN"] == "VOUTN"
    assert ota["SENSEP"] == "VOUTP" and ota["SENSEN"] == "VOUTN"


def test_stage_load_of_the_next_stage():
    from nonoverlap_forge.stage import stage_cells
    stage = stage_cells(sky130)
    # 8 units of 5 um (53.045 fF) and two 4C networks of 2.8 um units (17.405 fF)
    assert stage.next_stage_ff() == pytest.approx(8 * 53.045 + 2 * 4 * 17.405)


# ============================================================================
# OTA layout
# ============================================================================

@pytest.fixture(scope="module")
def ota_cells():
    ota = circuit_cells(sky130)[1]
    return ota, ota.layout()


def test_ota_pins_match_its_ports(ota_cells):
    ota, cell = ota_cells
    assert {pin.net for pin in cell.pins} == set(ota.ports)


def test_ota_pins_lie_on_their_metal(ota_cells):
    _, cell = ota_cells
    for pin in cell.pins:
        assert (kdb.Region(pin.box.kdb()) - cell.region(pin.layer)).is_empty(), pin


def test_ota_places_its_pair_as_an_instance(ota_cells):
    ota, cell = ota_cells
    children = [cell.layout.cell(instance.cell_index).name for instance in cell.cell.each_inst()]
    assert children == [ota.pair.name]


def test_ota_banks_hold_the_schematic_devices(ota_cells):
    ota, _ = ota_cells
    drawn = [device for side in "12" for _, rows in ota.half_banks(ota.half_nets(side))
             for index, row in enumerate(rows)
             for device in row_devices(sky130, row, "B", f"R{index}_")]
    mos = [device for device in ota.circuit().devices
           if device.model in (sky130.nmos, sky130.pmos)]
    assert fingers_by_device(drawn) == fingers_by_device(mos)


def test_ota_halves_mirror_each_other(ota_cells):
    """Outside the pair, which is turned rather than mirrored, every shape of
    li, met1, met2 and met3 has its mirror image about the axis, so that each
    coupling part has its twin."""
    ota, cell = ota_cells
    pair = next(cell.cell.each_inst()).bbox()
    mirror = kdb.Trans(kdb.Trans.M0, 0, pair.bottom + pair.top)
    for layer in ("li", "met1", "met2", "met3"):
        region = kdb.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*sky130.layer(layer))))
        region = (region - kdb.Region(pair)).merged()
        assert (region ^ region.transformed(mirror)).is_empty(), layer


def net_metal(cell):
    """li to met4 and the MIM top plates of each labelled net, traced through
    their contacts and vias; via3 on a top plate joins it to met4 only."""
    extractor, layers, circuit = traced(cell)
    found = {}
    for net in circuit.each_net():
        if net.name:
            found[net.name] = {name: extractor.shapes_of_net(net, layers[name], True)
                               for name in ("li", "met1", "met2", "met3", "met4", "capm")}
    return found


@pytest.fixture(scope="module")
def ota_nets(ota_cells):
    return net_metal(ota_cells[1])


def everything(layers):
    region = kdb.Region()
    for shapes in layers.values():
        region += shapes
    return region.merged()


# no clock of the CMFB switches runs within this of an input line, in nm
INPUT_CLEARANCE = 10000


def test_ota_clocks_keep_clear_of_the_inputs(ota_cells, ota_nets):
    ota, _ = ota_cells
    for clock in ota.clocks:
        near = everything(ota_nets[clock]).sized(INPUT_CLEARANCE)
        for net in ("VINP", "VINN"):
            assert (near & everything(ota_nets[net])).is_empty(), (clock, net)


def test_ota_clock_columns_sit_between_vss_shields(ota_cells, ota_nets):
    """Right of the banks each clock crosses the axis in a met3 column, with
    a VSS column on either side of the four."""
    ota, cell = ota_cells
    pair = next(cell.cell.each_inst()).bbox()
    axis = kdb.Region(kdb.Box(pair.right, pair.center().y - 1, cell.bbox().x1,
                              pair.center().y + 1))
    crossing = {net: [shape.bbox().center().x for shape in
                      ota_nets[net]["met3"].interacting(axis).each()]
                for net in (*ota.clocks, "VSS", "CMFB")}
    columns = sorted((x, net) for net in (*ota.clocks, "VSS") for x in crossing[net])
    assert [net for _, net in columns] == ["VSS", "P2B", "P2", "P1B", "P1", "VSS"]
    assert all(x < min(crossing["CMFB"]) for x, _ in columns)


def test_ota_pins_where_the_stage_finds_them(ota_cells, ota_nets):
    """The stage comes up in met3 to the lower box of each clock and supply
    and down to the upper box of each bias line, and reaches the inputs in
    met4 from the left edge; no other net's metal lies in the way."""
    ota, cell = ota_cells
    extent = cell.bbox()
    boxes = {}
    for pin in cell.pins:
        boxes.setdefault(pin.net, []).append(pin.box)

    def others(net, layer):
        region = kdb.Region()
        for name, layers in ota_nets.items():
            if name != net:
                region += layers[layer]
        return region

    for net in (*ota.clocks, "VDD", "VSS"):
        box = min(boxes[net], key=lambda box: box.y0)
        way = kdb.Region(kdb.Box(box.x0, extent.y0, box.x1, box.y0))
        assert (way & others(net, "met3")).is_empty(), net
    for net in ("VDD", "VSS", "VBN", "VBNC", "VBP", "VBPC", "VCM"):
        box = max(boxes[net], key=lambda box: box.y1)
        way = kdb.Region(kdb.Box(box.x0, box.y1, box.x1, extent.y1))
        assert (way & others(net, "met3")).is_empty(), net
    for net in ("VINP", "VINN"):
        (box,) = boxes[net]
        way = kdb.Region(kdb.Box(extent.x0, box.y0, box.x0, box.y1))
        assert (way & others(net, "met4")).is_empty(), net
    clocks_right = max(everything(ota_nets[clock]).bbox().right for clock in ota.clocks)
    for net in ("VOUTP", "VOUTN", "SENSEP", "SENSEN"):
        (box,) = boxes[net]
        assert box.x0 > clocks_right, net


# ============================================================================
# stage layout
# ============================================================================

@pytest.fixture(scope="module")
def stage_drawn():
    from nonoverlap_forge.stage import stage_cells
    stage = stage_cells(sky130)
    return stage, stage.layout()


def test_stage_pins_match_its_ports(stage_drawn):
    stage, cell = stage_drawn
    assert sorted({pin.net for pin in cell.pins}) == sorted(stage.ports)
    assert len(cell.pins) == len(stage.ports)


def test_stage_pins_on_the_edges_of_the_plan(stage_drawn):
    # inputs left, outputs right, clock, codes and supplies at the bottom,
    # references and bias at the top
    _, cell = stage_drawn
    box = cell.bbox()
    edge = {pin.net: pin.box for pin in cell.pins}
    assert all(edge[net].x0 == box.x0 for net in ("VINP", "VINN"))
    assert all(edge[net].x1 == box.x1 for net in ("VOUTP", "VOUTN"))
    assert all(edge[net].y0 == box.y0 for net in ("CLK", "D1", "D0", "VDD", "VSS"))
    assert all(edge[net].y1 == box.y1 for net in ("VREFP", "VREFN", "VCM", "VCMI", "IBIAS"))
    assert all(pin.layer in ("met2", "met3") for pin in cell.pins)


def test_stage_halves_mirror_about_one_axis(stage_drawn):
    _, cell = stage_drawn
    edge = {pin.net: pin.box for pin in cell.pins}
    assert edge["VINP"].cy + edge["VINN"].cy == edge["VOUTP"].cy + edge["VOUTN"].cy
    assert edge["VINP"].cy < edge["VINN"].cy and edge["VOUTP"].cy < edge["VOUTN"].cy


def test_stage_places_each_block_once_and_draws_no_device(stage_drawn):
    stage, cell = stage_drawn
    children = Counter(cell.layout.cell(instance.cell_index).name
                       for instance in cell.cell.each_inst())
    assert children == Counter(block.name for block in stage.blocks()
                               )
    for layer in ("diff", "tap", "poly", "li", "capm"):
        assert cell.cell.shapes(cell.layout.layer(*sky130.layer(layer))).is_empty()


def test_stage_mirror_covers_every_part():
    from nonoverlap_forge.stage import stage_cells
    stage = stage_cells(sky130)
    mirror = stage.mirror_nets()
    for net, image in mirror.items():
        assert mirror[image] == net
    parts = stage.coupling_parts()
    assert ("SUMN", "VOUTN") in parts and ("SUMN", "VOUTP") in parts
    assert ("SUMN", "XSMP_B1N") in parts and mirror["XSMP_B1N"] == "XSMP_B1P"
    assert all(mirror[net] == net for net in ("P1", "P2", "UP", "VSS"))


def test_stage_parts_leave_out_the_inputs_total_to_vss():
    from nonoverlap_forge.stage import stage_cells
    stage = stage_cells(sky130)
    parts = stage.coupling_parts()
    assert ("VINN", "VSS") in stage.sampler.coupling_parts
    assert ("VINN", "VSS") not in parts
    assert ("VINN", "XSMP_B1N") in parts and ("VINN", "P1") in parts
    assert len(parts) == len(stage.sampler.coupling_parts) - 1
