# ----------------------------------------------------------------------------
# test_subadc.py : comparator, sub-ADC and DAC, and their benches' figures
# ----------------------------------------------------------------------------
# tests/cases/subadc_tt holds the raw lines of the dac bench's tt run on the
# SKY130 schematic (signoff sim, 2026-12-23) and of the one-transient
# comparator bench's, Gear integration (signoff sim signoff/stage-sky130.toml
# comparator --schematic --samples 0 -j 1, 2026-12-24).
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from test_primitives import nets_of

from nonoverlap_forge.benches import render, search_plan
from nonoverlap_forge.clock import Inverter, Nor2
from nonoverlap_forge.measure import (MeasureError, comparator_figures, dac_expected,
                                      dac_figures, kick, read_raw)
from nonoverlap_forge.ota import circuit_cells
from nonoverlap_forge.pdk import sg13g2, sky130
from nonoverlap_forge.subadc import Comparator, SubAdc, subadc_cells
from nonoverlap_forge.units import UnitError, um


def raw_of(cases, name):
    return read_raw((cases / "subadc_tt" / name).read_text())


# ============================================================================
# Cells
# ============================================================================

def test_four_c_just_below_its_share_of_cp_is_refused():
    subadc, _ = subadc_cells(sky130)
    cp = subadc.comparator.input_ff()
    # 8.33 fF/um2 on 4 um by 0.3 um and 0.245 fF/um on both sides of 4 um
    assert cp == pytest.approx(9.996 + 1.96)
    assert subadc.four_c_ff() >= 5.7 * cp
    # 5.7 Cp is 68.15 fF, four units of 2.77 um are 4 * 2 * 2.92^2 = 68.21 fF
    fields = dict(comparator=subadc.comparator, gate=subadc.gate, slow=subadc.slow,
                  nor=subadc.nor)
    assert SubAdc(sky130, unit=um(2.77), **fields).four_c_ff() == pytest.approx(68.2112)
    with pytest.raises(UnitError, match="SubAdc.unit: 2.765 um gives 4C of 68.0 fF"):
        SubAdc(sky130, unit=um(2.765), **fields)


def test_threshold_by_hand_against_the_tt_run(cases):
    """C onto 3C shifts each input by (VREF - VCM) / 4; Cp attenuates signal and
    shift alike, so the threshold is Vref/4 = 200 mV by hand. The tt run must lie
    within Vref/32 of it, which 2C for 3C (Vref/3, 267 mV) or a swapped sign
    would not."""
    subadc, _ = subadc_cells(sky130)
    hand = subadc.threshold_share() * float(sky130.vref) * 1e3
    assert hand == pytest.approx(200.0)
    figures = comparator_figures(raw_of(cases, "comparator_raw.txt"))
    assert abs(200.0 + figures["err_hi_mv"] - hand) < 25
    assert abs(-200.0 + figures["err_lo_mv"] + hand) < 25
    two_c = 1 / (1 + 2) * float(sky130.vref) * 1e3
    assert abs(200.0 + figures["err_hi_mv"] - two_c) > 25


def test_references_and_comparator_wiring():
    subadc, _ = subadc_cells(sky130)
    circuit = subadc.circuit()
    devices = {device.name: device for device in circuit.devices}
    # C of HI takes VREFP on side P and VREFN on side N, LO the reverse
    assert "VREFP" in devices["SRCHPN"].nets and "VREFN" in devices["SRCHNN"].nets
    assert "VREFN" in devices["SRCLPN"].nets and "VREFP" in devices["SRCLNN"].nets
    caps = [device for device in circuit.devices if device.model == sky130.mim]
    assert sum(1 for cap in caps if cap.nets == ("XHP", "B3HP")) == 3
    assert sum(1 for cap in caps if cap.nets == ("XHP", "BCHP")) == 1
    comparators = {instance.name: instance.nets for instance in circuit.instances
                   if instance.subckt == "comparator"}
    assert comparators["KH"][:5] == ("XHP", "XHN", "LAT", "TRK", "HI")
    assert comparators["KL"][:5] == ("XLP", "XLN", "LAT", "TRK", "LO")
    # the latch clock is P1EB after two inverters
    inverters = {instance.nets[1]: instance.nets[0] for instance in circuit.instances
                 if instance.name.startswith("IL")}
    assert inverters["LAT"] == "LATB" and inverters["LATB"] == "P1EB"
    # X and 3C are reset to VCMI, and nothing in the sub-ADC reaches VCM
    assert "VCMI" in devices["SXHPN"].nets and "VCMI" in devices["SR3HPP"].nets
    assert "VCM" not in circuit.nets()


def test_comparator_sets_its_latch_only_while_the_clock_is_high():
    circuit = subadc_cells(sky130)[0].comparator.circuit()
    instances = {instance.name: instance for instance in circuit.instances}
    assert instances["IC"].nets[:2] == ("CK", "CKB")
    assert instances["BN"].subckt == instances["BP"].subckt == "nor2"
    assert instances["BN"].nets[:3] == ("ON", "CKB", "SP")
    assert instances["BP"].nets[:3] == ("OP", "CKB", "SN")


def test_comparator_sizes_below_the_rules_are_refused():
    with pytest.raises(UnitError, match="pair.w"):
        Comparator(sky130, pair=Comparator(sky130).pair.__class__(um(0.4), um(0.3)))
    with pytest.raises(UnitError, match="tail_fingers"):
        Comparator(sky130, tail_fingers=0)


# ============================================================================
# Comparator and gate layouts
# ============================================================================

@pytest.fixture(scope="module", params=["comparator", "inv", "nor2"])
def drawn(request):
    comparator = subadc_cells(sky130)[0].comparator
    block = {"comparator": comparator, "inv": comparator.inverter,
             "nor2": comparator.nor}[request.param]
    return block, block.layout()


def test_pins_lie_on_their_metal(drawn):
    block, cell = drawn
    for pin in cell.pins:
        assert (kdb.Region(pin.box.kdb()) - cell.region(pin.layer)).is_empty(), pin


def test_pins_match_subcircuit_ports(drawn):
    block, cell = drawn
    assert {pin.net for pin in cell.pins} == set(block.circuit().ports)


def test_gates_abut_on_common_rails():
    rails = []
    for gate in (Inverter(sky130), Nor2(sky130)):
        pins = {pin.net: pin.box for pin in gate.layout().pins}
        rails.append((pins["VSS"].y0, pins["VSS"].y1, pins["VDD"].y0, pins["VDD"].y1))
    assert rails[0] == rails[1]


def test_comparator_places_its_gates_as_instances():
    cell = subadc_cells(sky130)[0].comparator.layout()
    children = sorted(cell.layout.cell(instance.cell_index).name
                      for instance in cell.cell.each_inst())
    assert children == ["inv", "nor2", "nor2", "nor2", "nor2"]


def test_comparator_pair_contacts_balance():
    counts = nets_of(subadc_cells(sky130)[0].comparator.layout())
    assert counts["INP"] == counts["INN"]
    assert counts["XP"] == counts["XN"]
    assert counts["ON"] == counts["OP"]
    assert counts["INP"]["licon"] == 2 and counts["XP"]["licon"] > 0


def test_comparator_pair_devices_match():
    circuit = subadc_cells(sky130)[0].comparator.circuit()
    devices = {device.name: device for device in circuit.devices}
    for first, second in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("MDP", "MDN")):
        assert devices[first].params == devices[second].params
    # the dummies are off and shorted on the pair's drains
    assert devices["MDP"].nets == ("XP", "VSS", "XP", "VSS")


# ============================================================================
# Comparator figures
# ============================================================================

def bisection(threshold_mv, window_mv=100.0, steps=10, vdd=1.8):
    """Rows of an ideal search for a flip point threshold_mv from the ideal,
    as the bench prints them: test, offset in V, decision in V."""
    rows, level = [], 0.0
    for k in range(steps):
        high = level > threshold_mv
        rows.append([float(k), level * 1e-3, vdd if high else 0.0])
        level += -window_mv / 2 ** (k + 1) if high else window_mv / 2 ** (k + 1)
    return rows


def test_comparator_figures_of_the_tt_run(cases):
    figures = comparator_figures(raw_of(cases, "comparator_raw.txt"))
    assert figures["err_hi_mv"] == pytest.approx(1.4648, abs=1e-3)
    assert figures["err_lo_mv"] == pytest.approx(-1.4648, abs=1e-3)
    assert figures["steps_hi"] == figures["steps_lo"] == 10
    assert figures["resolution_mv"] == pytest.approx(0.1953, abs=1e-3)


def test_comparator_search_by_hand():
    raw = {"vdd": [[1.8]], "hi_test": bisection(12.3), "lo_test": bisection(-7.7)}
    figures = comparator_figures(raw)
    assert abs(figures["err_hi_mv"] - 12.3) < 0.1
    assert abs(figures["err_lo_mv"] + 7.7) < 0.1
    assert figures["resolution_mv"] == pytest.approx(200 / 2 ** 10)


def test_comparator_rows_in_any_order_give_the_same_figures(cases):
    raw = raw_of(cases, "comparator_raw.txt")
    figures = comparator_figures(raw)
    raw["hi_test"] = raw["hi_test"][::-1]
    raw["lo_test"] = raw["lo_test"][3:] + raw["lo_test"][:3]
    assert comparator_figures(raw) == figures


@pytest.mark.parametrize("width_mv, fails", [(0.2499, False), (0.2501, True)])
def test_comparator_search_just_past_its_resolution(width_mv, fails):
    raw = {"vdd": [[1.8]], "lo_test": bisection(3.0),
           "hi_test": [[0.0, 0.0, 1.8], [1.0, -width_mv * 1e-3, 0.0]]}
    if fails:
        with pytest.raises(MeasureError, match=f"{width_mv:.4f} mV wide"):
            comparator_figures(raw)
    else:
        figures = comparator_figures(raw)
        assert figures["resolution_mv"] == pytest.approx(width_mv)
        assert figures["err_hi_mv"] == pytest.approx(-width_mv / 2)


@pytest.mark.parametrize("hi_mv, lo_mv", [(0.2, 0.1), (0.1, 0.2)])
def test_comparator_resolution_is_the_wider_search_in_either_order(hi_mv, lo_mv):
    raw = {"vdd": [[1.8]],
           "hi_test": [[0.0, 0.0, 1.8], [1.0, -hi_mv * 1e-3, 0.0]],
           "lo_test": [[0.0, 0.0, 0.0], [1.0, lo_mv * 1e-3, 1.8]]}
    assert comparator_figures(raw)["resolution_mv"] == pytest.approx(0.2)


@pytest.mark.parametrize("tests", [
    [(0.3, True), (-0.2, False), (0.1, True), (0.0, False)],
    [(-0.2, False), (0.3, True), (0.0, False), (0.1, True)]])
def test_comparator_takes_the_least_high_and_greatest_low_in_either_order(tests):
    rows = [[float(k), level * 1e-3, 1.8 if high else 0.0]
            for k, (level, high) in enumerate(tests)]
    raw = {"vdd": [[1.8]], "hi_test": rows, "lo_test": bisection(1.0)}
    assert comparator_figures(raw)["err_hi_mv"] == pytest.approx(0.05)


@pytest.mark.parametrize("decision, fails", [(0.179, False), (0.181, True), (1.621, False),
                                             (1.619, True)])
def test_comparator_decision_just_inside_and_past_its_margin(decision, fails):
    rows = bisection(0.5)
    rail = 0.0 if decision < 0.9 else 1.8
    next(row for row in rows if row[2] == rail)[2] = decision
    raw = {"vdd": [[1.8]], "hi_test": rows, "lo_test": bisection(-0.5)}
    if fails:
        with pytest.raises(MeasureError, match="not within 10% of a rail"):
            comparator_figures(raw)
    else:
        assert comparator_figures(raw)["err_hi_mv"] == pytest.approx(0.5, abs=0.1)


@pytest.mark.parametrize("threshold_mv", [150.0, -150.0])
def test_comparator_threshold_outside_the_window_fails(threshold_mv):
    raw = {"vdd": [[1.8]], "hi_test": bisection(0.0), "lo_test": bisection(threshold_mv)}
    with pytest.raises(MeasureError, match="outside the window"):
        comparator_figures(raw)


def test_comparator_search_that_does_not_follow_its_decisions_fails():
    rows = bisection(10.0)
    rows[4][1] = rows[3][1]
    raw = {"vdd": [[1.8]], "hi_test": rows, "lo_test": bisection(-10.0)}
    with pytest.raises(MeasureError, match="after a (high|low) decision at test 3"):
        comparator_figures(raw)
    rows = bisection(10.0)
    rows[4][1] = rows[3][1] + (-1e-3 if rows[3][2] < 0.9 else 1e-3)
    with pytest.raises(MeasureError, match="after a (high|low) decision at test 3"):
        comparator_figures({"vdd": [[1.8]], "hi_test": rows, "lo_test": bisection(-10.0)})


def test_comparator_high_below_a_low_fails():
    # 0 low, +0.1 high, then a step too far down to -0.05 mV that decides high
    rows = [[0.0, 0.0, 0.0], [1.0, 0.1e-3, 1.8], [2.0, -0.05e-3, 1.8]]
    raw = {"vdd": [[1.8]], "hi_test": rows, "lo_test": bisection(-1.0)}
    with pytest.raises(MeasureError, match="-0.0500 mV wide"):
        comparator_figures(raw)


def test_comparator_missing_or_garbled_search_fails(cases):
    raw = raw_of(cases, "comparator_raw.txt")
    del raw["lo_test"]
    with pytest.raises(MeasureError, match="no raw lo_test rows"):
        comparator_figures(raw)
    raw = raw_of(cases, "comparator_raw.txt")
    raw["hi_test"][2] = [2.0, "garbled", 1.8]
    with pytest.raises(MeasureError, match="not a test, an offset and a decision"):
        comparator_figures(raw)
    raw = raw_of(cases, "comparator_raw.txt")
    raw["hi_test"][2] = [2.0, 0.01]
    with pytest.raises(MeasureError, match="not a test, an offset and a decision"):
        comparator_figures(raw)
    raw = raw_of(cases, "comparator_raw.txt")
    raw["hi_test"][2] = [2.5, 0.01, 1.8]
    with pytest.raises(MeasureError, match="not a test, an offset and a decision"):
        comparator_figures(raw)
    raw = raw_of(cases, "comparator_raw.txt")
    del raw["hi_test"][4]
    with pytest.raises(MeasureError, match="not 0 to 8"):
        comparator_figures(raw)
    raw = raw_of(cases, "comparator_raw.txt")
    raw["lo_test"][4] = raw["lo_test"][5]
    with pytest.raises(MeasureError, match="names test 5 twice"):
        comparator_figures(raw)
    raw = raw_of(cases, "comparator_raw.txt")
    del raw["vdd"]
    with pytest.raises(MeasureError, match="no raw value vdd"):
        comparator_figures(raw)
    with pytest.raises(MeasureError, match="unreadable number"):
        read_raw("raw hi_test 3 0.0012x 1.8\n")


# ============================================================================
# DAC figures
# ============================================================================

def test_dac_table_by_hand():
    # first reference, section 4, table 1: code 10 takes VREFP, 01 VCM, 00 VREFN
    assert dac_expected(True, True, "p2") == {
        "up": True, "mid": False, "dn": False, "upb": False, "midb": True, "dnb": True,
        "d1": True, "d0": False}
    assert dac_expected(False, True, "p2")["mid"] and dac_expected(False, True, "p2")["d0"]
    assert dac_expected(False, False, "p2")["dn"]
    assert not any(dac_expected(True, False, "p2")[key] for key in ("mid", "dn"))
    p1 = dac_expected(False, False, "p1")
    assert not any(p1[key] for key in ("up", "mid", "dn")) and not p1["d1"]


def test_dac_figures_of_the_tt_run(cases):
    figures = dac_figures(raw_of(cases, "dac_raw.txt"))
    assert figures == {"level_errors": 0.0, "cases": 5.0, "levels_read": 80.0}


@pytest.mark.parametrize("level, errors", [(0.17, 0.0), (0.19, 1.0), (1.63, 0.0),
                                           (1.61, 1.0)])
def test_dac_level_just_inside_and_past_its_margin(cases, level, errors):
    raw = raw_of(cases, "dac_raw.txt")
    high = level > 0.9
    # c1_01 in P2: MID is on (high) and UP off (low)
    net = "mid" if high else "up"
    raw["level"] = [row[:3] + [level] if row[:3] == ["c1_01", "p2", net] else row
                    for row in raw["level"]]
    assert dac_figures(raw)["level_errors"] == errors


def test_dac_two_wrong_levels_in_either_phase_count_two(cases):
    raw = raw_of(cases, "dac_raw.txt")
    raw["level"] = [row[:3] + [1.8 - row[3]] if row[:3] in (["c2_00", "p2", "dn"],
                                                          ["c3_10", "p1", "d1"]) else row
                    for row in raw["level"]]
    assert dac_figures(raw)["level_errors"] == 2


def test_dac_missing_or_garbled_levels_fail(cases):
    raw = raw_of(cases, "dac_raw.txt")
    raw["level"] = [row for row in raw["level"] if row[:3] != ["c4_11", "p1", "d0"]]
    with pytest.raises(MeasureError, match="c4_11 lacks"):
        dac_figures(raw)
    raw = raw_of(cases, "dac_raw.txt")
    raw["level"] = [row for row in raw["level"] if row[:2] != ["c4_11", "p1"]]
    with pytest.raises(MeasureError, match="c4_11 lacks a phase"):
        dac_figures(raw)
    raw = raw_of(cases, "dac_raw.txt")
    raw["level"][0] = ["c0_11", "p2", "up"]
    with pytest.raises(MeasureError, match="not a case"):
        dac_figures(raw)
    with pytest.raises(MeasureError, match="no raw level"):
        dac_figures({"vdd": [[1.8]]})


# ============================================================================
# Kickback
# ============================================================================

def test_kick_is_the_largest_move_after_any_edge_in_either_order():
    time = np.linspace(0, 10e-9, 1001)
    quiet = np.full_like(time, 0.9)
    first, second = quiet.copy(), quiet.copy()
    first[(time > 2e-9) & (time < 2.5e-9)] += 3e-3
    second[(time > 6e-9) & (time < 6.2e-9)] -= 5e-3
    edges = np.array([1.9e-9, 5.9e-9])
    assert kick(time, [first, second], edges, 2e-9) == pytest.approx(5e-3)
    assert kick(time, [second, first], edges[::-1], 2e-9) == pytest.approx(5e-3)
    # a move outside every window is not counted
    assert kick(time, [second], np.array([1.9e-9]), 2e-9) == pytest.approx(0.0)


def test_kick_without_edges_or_past_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="no edge"):
        kick(time, [time], np.array([]), 2e-9)
    with pytest.raises(MeasureError, match="inside the window"):
        kick(time, [time], np.array([9e-9]), 2e-9)


def kickback_folder(folder, window="raw window_ns 1\n", latch_edge=True):
    """A run folder of the kickback bench: VINP moves 4 mV 0.2 ns after the
    latch edge at 3 ns, VINN 2 mV after the tail edge at 6 ns, 1.8 V supply."""
    time = np.linspace(0, 10e-9, 1001)
    vinp, vinn = np.full_like(time, 0.9), np.full_like(time, 0.9)
    vinp[(time > 3.2e-9) & (time < 3.5e-9)] += 4e-3
    vinn[(time > 6.2e-9) & (time < 6.5e-9)] -= 2e-3
    latch = np.where(time > 3e-9, 1.8, 0.0) if latch_edge else np.zeros_like(time)
    enable = np.where(time > 6e-9, 1.8, 0.0)
    columns = [time, vinp, time, vinn, time, latch, time, enable]
    np.savetxt(folder / "kickback.txt", np.column_stack(columns))
    (folder / "run.log").write_text(window + "raw vdd 1.8\n")
    return folder


def test_kickback_figures_of_a_known_run(tmp_path):
    from nonoverlap_forge.measure import kickback_figures
    figures = kickback_figures(kickback_folder(tmp_path))
    assert figures["kick_mv"] == pytest.approx(4.0)
    assert figures["kick_en_mv"] == pytest.approx(2.0)
    assert figures["latch_edges"] == 1


def test_kickback_run_that_cannot_be_read_fails(tmp_path):
    from nonoverlap_forge.measure import kickback_figures
    folders = {name: tmp_path / name for name in
               ("log", "wave", "garbled", "columns", "window", "edge")}
    for folder in folders.values():
        folder.mkdir()
    (kickback_folder(folders["log"]) / "run.log").unlink()
    (kickback_folder(folders["wave"]) / "kickback.txt").unlink()
    (kickback_folder(folders["garbled"]) / "kickback.txt").write_text("0 0.9 0 x\n1e-9 1\n")
    data = np.loadtxt(kickback_folder(folders["columns"]) / "kickback.txt")
    np.savetxt(folders["columns"] / "kickback.txt", data[:, :6])
    kickback_folder(folders["window"], window="")
    kickback_folder(folders["edge"], latch_edge=False)
    expected = {"log": "no run.log", "wave": "kickback.txt", "garbled": "kickback.txt",
                "columns": "columns", "window": "window_ns", "edge": "no edge"}
    for name, folder in folders.items():
        with pytest.raises(MeasureError, match=expected[name]):
            kickback_figures(folder)


def test_search_steps_reach_the_resolution():
    from nonoverlap_forge.benches import search_steps
    # SKY130: 200 mV in 10 halvings is 0.195 mV, 9 would leave 0.39 mV
    assert search_steps(0.1) == 10
    # SG13G2: 125 mV in 9 halvings is 0.244 mV
    assert search_steps(0.0625) == 9
    # 256 mV is exactly 0.25 mV after 10, and a little more needs 11
    assert search_steps(0.128) == 10
    assert search_steps(0.1281) == 11


def test_search_plan_moves_each_level_between_its_reads():
    from nonoverlap_forge.benches import (CLOCK_EDGE, DECIDE_NS, PERIOD, SEARCH_P2,
                                          search_plan)
    plan = search_plan(0.8)
    assert plan["steps"] == 10 and [c["out"] for c in plan["comparators"]] == ["hi", "lo"]

    def points(entries):
        return [tuple(float(value) for value in entry.split()) for entry in entries]

    # every corner of the rates and the input select lies on one of CLK's
    corners = [0.0, CLOCK_EDGE, PERIOD / 2, PERIOD / 2 + CLOCK_EDGE, PERIOD]
    for entries in [plan["select"]] + [c["rate"] for c in plan["comparators"]]:
        for time, _ in points(entries)[1:]:
            phase = (time - SEARCH_P2) % PERIOD
            assert min(abs(phase - corner) for corner in corners) < 1e-15

    # test k's pulse moves its level by window / 2**k, after the read before
    for comparator in plan["comparators"]:
        rate = points(comparator["rate"])
        reads = [test["read"] for test in comparator["tests"]]
        pulses = [rate[index:index + 4] for index in range(1, len(rate), 4)]
        assert len(pulses) == plan["steps"] - 1
        for k, pulse in enumerate(pulses, 1):
            area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(pulse, pulse[1:]))
            assert area * 1e9 == pytest.approx(0.1 / 2 ** k, rel=1e-6)
            assert reads[k - 1] < pulse[0][0] and pulse[-1][0] < reads[k] - PERIOD
        for read in reads:
            assert (read - SEARCH_P2 - PERIOD / 2) % PERIOD == pytest.approx(DECIDE_NS * 1e-9)
    assert plan["stop"] > plan["comparators"][1]["tests"][-1]["read"]
    assert plan["swap"] > plan["comparators"][0]["tests"][-1]["read"]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_comparator_deck_runs_gear_and_reads_every_test(tmp_path, kit):
    pdk = {"sky130": sky130, "sg13g2": sg13g2}[kit]
    bias, ota = circuit_cells(pdk)
    render(pdk, ota, bias, Path(__file__).parent.parent / "benches", tmp_path)
    deck = (tmp_path / "comparator.sp").read_text().splitlines()
    # Gear, never the trapezoidal rule
    assert ".option method=gear gminsteps=0" in deck
    plan = search_plan(float(pdk.vref))
    reads = [line for line in deck if line.startswith("meas tran decided")]
    assert len(reads) == 2 * plan["steps"] == (20 if kit == "sky130" else 18)
    (tran,) = [line.split() for line in deck if line.startswith("tran ")]
    last = plan["comparators"][1]["tests"][-1]["read"]
    assert float(tran[2]) == pytest.approx(last + 1e-9)
