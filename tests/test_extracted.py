# ----------------------------------------------------------------------------
# test_extracted.py : capacitances read from extracted netlists
# ----------------------------------------------------------------------------
import math
import os
import subprocess
from pathlib import Path

import pytest

from nonoverlap_forge.devices import mim_wl_ff
from nonoverlap_forge.measure import (Extracted, MeasureError, boost_figures, caparray_figures,
                                      coupling_ff, net_ff, read_extracted, subadc_figures)
from nonoverlap_forge.pdk import sky130

MIM = sky130.mim


def model(w, l):
    return mim_wl_ff(sky130, w, l)


def network(cases):
    return read_extracted((cases / "mim_network.spice").read_text(), MIM)


def test_couplings_of_a_network_by_hand(cases):
    extracted = network(cases)
    assert coupling_ff(extracted, "A", "B", model) == pytest.approx(152.635, abs=1e-3)
    assert coupling_ff(extracted, "B", "A", model) == pytest.approx(152.635, abs=1e-3)
    assert coupling_ff(extracted, "A", "C", model) == pytest.approx(2.25)
    assert net_ff(extracted, "C", model) == pytest.approx(3.0)


def test_couplings_agree_with_ngspice_on_the_kit_model(tmp_path, cases):
    """A second simulation: ngspice's AC current between A and B on the kit's MIM model."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = tmp_path / "network.sp"
    deck.write_text("\n".join([
        "* network.sp : capacitance between A and B at 1 MHz",
        f".lib {library} tt",
        f".include {cases / 'mim_network.spice'}",
        "X1 a b c mim_network",
        "Va a 0 dc 0 ac 1",
        "Vb b 0 dc 0",
        "Vc c 0 dc 0",
        ".options num_threads=1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let cab = imag(i(vb)) / (2 * pi * 1e6) * 1e15",
        "print cab",
        ".endc",
        ".end", ""]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    line = next(line for line in run.stdout.splitlines() if line.strip().startswith("cab"))
    simulated = abs(float(line.split("=")[1]))
    # the transistor's overlap adds a little between A and B through its gate and body
    assert simulated == pytest.approx(coupling_ff(network(cases), "A", "B", model), rel=2e-3)


@pytest.mark.parametrize("line, message", [
    ("Cw9 A B", "two nets and a value"),
    ("Cw9 A B 1.2x-15", "unreadable number"),
    ("X9 A B sky130_fd_pr__cap_mim_m3_1 w=5", "without w and l"),
    ("X9 A B sky130_fd_pr__cap_mim_m3_1 w=5 l", "is no parameter"),
    ("X9 A sky130_fd_pr__cap_mim_m3_1 w=5 l=5", "without two nets"),
    ("Cw9 A B 1e999", "not finite"),
])
def test_garbled_line_fails(cases, line, message):
    text = (cases / "mim_network.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(MeasureError, match=message):
        read_extracted(text, MIM)


def test_unfinished_or_empty_netlist_fails(cases):
    text = (cases / "mim_network.spice").read_text()
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        read_extracted(text.replace(".ends mim_network", ""), MIM)
    with pytest.raises(MeasureError, match="no capacitor"):
        read_extracted(".subckt empty A\nX0 A A A A nfet w=1 l=1\n.ends\n", MIM)
    with pytest.raises(MeasureError, match="no net D"):
        net_ff(network(cases), "D", model)


# ============================================================================
# caparray figures
# ============================================================================

def array(c1p=1.0, c2p=1.0, c1n=1.0, c2n=1.0, sump_vss=0.0, sumn_vss=0.0):
    """Each side's C1 and C2 as one 5 um unit each, scaled by a wiring share."""
    unit = model(5, 5)
    mims = []
    wiring = {}
    for side, c1, c2, ground in (("P", c1p, c2p, sump_vss), ("N", c1n, c2n, sumn_vss)):
        mims += [(f"SUM{side}", f"B1{side}", 5.0, 5.0), (f"SUM{side}", f"B2{side}", 5.0, 5.0)]
        wiring[frozenset((f"SUM{side}", f"B1{side}"))] = unit * (c1 - 1)
        wiring[frozenset((f"SUM{side}", f"B2{side}"))] = unit * (c2 - 1)
        wiring[frozenset((f"SUM{side}", "VSS"))] = ground
    return Extracted(tuple(mims), wiring), unit


def test_balanced_array_by_hand():
    extracted, unit = array()
    figures = caparray_figures(extracted, model, 50.0, 1.0)
    assert figures["c1p_ff"] == pytest.approx(unit) == pytest.approx(53.045)
    assert figures["ratio_p"] == figures["ratio_n"] == pytest.approx(1.0)
    assert figures["sump_ff"] == pytest.approx(2 * unit)
    assert figures["sum_mismatch_ff"] == 0
    assert figures["hand_error_pct"] == pytest.approx(100 * (53.045 - 50) / 50, abs=1e-3)


@pytest.mark.parametrize("sides", [(1.002, 0.999), (0.999, 1.002)])
def test_worst_ratio_error_is_taken_in_either_order(sides):
    p, n = sides
    extracted, _ = array(c2p=p, c2n=n)
    figures = caparray_figures(extracted, model, 50.0, 1.0)
    assert figures["ratio_error_pct"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("sides", [(0.9, 1.2), (1.2, 0.9)])
def test_worst_hand_error_is_taken_in_either_order(sides):
    p, n = sides
    extracted, unit = array(c1p=p, c1n=n)
    figures = caparray_figures(extracted, model, unit, 1.0)
    assert figures["hand_error_pct"] == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("ground", [(0.06, 0.0), (0.0, 0.06)])
def test_summing_mismatch_either_way(ground):
    extracted, _ = array(sump_vss=ground[0], sumn_vss=ground[1])
    assert caparray_figures(extracted, model, 50.0, 1.0)["sum_mismatch_ff"] == \
        pytest.approx(0.06)


def test_array_without_a_bottom_plate_or_hand_figure_fails():
    extracted, _ = array()
    mims = tuple(mim for mim in extracted.mims if mim[1] != "B2N")
    wiring = {pair: value for pair, value in extracted.wiring.items() if "B2N" not in pair}
    with pytest.raises(MeasureError, match="no net B2N"):
        caparray_figures(Extracted(mims, wiring), model, 50.0, 1.0)
    with pytest.raises(MeasureError, match="positive"):
        caparray_figures(extracted, model, 0.0, 1.0)
    assert math.isfinite(caparray_figures(extracted, model, 50.0, 1.0)["ratio_p"])


# ============================================================================
# boost capacitor
# ============================================================================

def switch(extra=()):
    mims = (("B", "A", 10.0, 10.0), *extra)
    wiring = {frozenset(("B", "A")): 1.0, frozenset(("B", "VDD")): 2.0,
              frozenset(("GATE", "VSS")): 3.0, frozenset(("GATE", "B")): 0.5}
    return Extracted(mims, wiring)


def test_boost_capacitor_by_hand():
    figures = boost_figures(switch(), model, 200.0, 10.0)
    boost = 2.0 * 10.15 ** 2 + 1.0
    assert figures["boost_ff"] == pytest.approx(boost)
    assert figures["hand_error_pct"] == pytest.approx(100 * (boost - 200) / 200)
    assert figures["top_wiring_ff"] == pytest.approx(2.5)
    assert figures["gate_wiring_ff"] == pytest.approx(3.5)
    assert figures["boost_over_gate"] == pytest.approx(boost / 13.5)


def test_boost_without_one_capacitor_or_its_gate_fails():
    with pytest.raises(MeasureError, match="2 MIM devices"):
        boost_figures(switch((("C", "D", 1.0, 1.0),)), model, 200.0, 10.0)
    lost = Extracted(switch().mims, {frozenset(("B", "A")): 1.0})
    with pytest.raises(MeasureError, match="no net GATE"):
        boost_figures(lost, model, 200.0, 10.0)
    with pytest.raises(MeasureError, match="positive"):
        boost_figures(switch(), model, 200.0, 0.0)


# ============================================================================
# sub-ADC figures
# ============================================================================

UNIT = 2.8
HAND = UNIT ** 2 * 2.0                  # area only, at the kit's 2 fF/um2
REFERENCES = (1.3, 0.5, 1.2)            # VREFP, VREFN, VCMI
NETWORKS = ("HP", "HN", "LP", "LN")


def networks(c=None, three=None, ground=None):
    """C as one unit and 3C as three, top plate X; c and three scale a
    network's capacitor by a wiring share, ground adds X to VSS."""
    c, three, ground = c or {}, three or {}, ground or {}
    unit = model(UNIT, UNIT)
    mims, wiring = [], {}
    for key in NETWORKS:
        x, bc, b3 = f"X{key}", f"BC{key}", f"B3{key}"
        mims.append((x, bc, UNIT, UNIT))
        mims += [(x, b3, UNIT, UNIT)] * 3
        wiring[frozenset((x, bc))] = unit * (c.get(key, 1.0) - 1)
        wiring[frozenset((x, b3))] = 3 * unit * (three.get(key, 1.0) - 1)
        wiring[frozenset((x, "VSS"))] = 5.0 + ground.get(key, 0.0)
    return Extracted(tuple(mims), wiring)


def subadc(extracted, hand=HAND, ratio=3.0):
    return subadc_figures(extracted, model, hand, ratio, REFERENCES)


def test_balanced_networks_by_hand():
    figures = subadc(networks())
    unit = model(UNIT, UNIT)
    assert unit == pytest.approx(2.0 * 2.95 ** 2)
    for key in ("hp", "hn", "lp", "ln"):
        assert figures[f"c_{key}_ff"] == pytest.approx(unit)
        assert figures[f"c3_{key}_ff"] == pytest.approx(3 * unit)
        assert figures[f"ratio_{key}"] == pytest.approx(3.0)
        assert figures[f"x_wiring_{key}_ff"] == pytest.approx(5.0)
    # a quarter of (1.3 - 1.2) less a quarter of (0.5 - 1.2)
    assert figures["threshold_hi_mv"] == pytest.approx(200.0)
    assert figures["threshold_lo_mv"] == pytest.approx(-200.0)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["x_mismatch_ff"] == 0
    assert figures["hand_error_pct"] == pytest.approx(100 * (unit - HAND) / HAND)


def test_threshold_of_a_larger_c_by_hand():
    # side N of HI with 3 % more C: its share is 1.03 / 4.03 of (0.5 - 1.2)
    figures = subadc(networks(c={"HN": 1.03}))
    assert figures["threshold_hi_mv"] == pytest.approx(1e3 * (0.1 / 4 + 0.7 * 1.03 / 4.03))
    assert figures["threshold_hi_mv"] == pytest.approx(203.908, abs=1e-3)
    assert figures["threshold_lo_mv"] == pytest.approx(-200.0)


@pytest.mark.parametrize("scales, worst", [((1.01, 0.98), -2.0), ((0.98, 1.01), -2.0),
                                           ((1.03, 0.98), 3.0), ((0.98, 1.03), 3.0)])
def test_worst_ratio_error_in_either_order(scales, worst):
    high, low = scales
    figures = subadc(networks(three={"HP": high, "LN": low}))
    assert figures["ratio_error_pct"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("grounds, worst", [((0.2, 0.5), -0.5), ((0.5, 0.2), 0.5)])
def test_worst_x_mismatch_in_either_order(grounds, worst):
    # more on HP is a positive difference, more on LN a negative one
    first, second = grounds
    figures = subadc(networks(ground={"HP": first, "LN": second}))
    assert figures["x_mismatch_ff"] == pytest.approx(worst)


@pytest.mark.parametrize("scales", [(1.02, 1.05), (1.05, 1.02)])
def test_worst_hand_error_in_either_order(scales):
    first, second = scales
    figures = subadc(networks(c={"LP": first, "HN": second}), hand=model(UNIT, UNIT))
    assert figures["hand_error_pct"] == pytest.approx(5.0, abs=1e-9)


def test_hand_figure_and_ratio_just_past_zero():
    extracted = networks()
    for hand, ratio in ((0.0, 3.0), (HAND, 0.0), (-HAND, 3.0)):
        with pytest.raises(MeasureError, match="positive"):
            subadc(extracted, hand, ratio)
    assert subadc(extracted, 1e-9, 1e-9)["ratio_error_pct"] > 0


def test_network_without_a_capacitor_or_net_fails():
    extracted = networks()
    mims = tuple(mim for mim in extracted.mims if mim[:2] != ("XLN", "BCLN"))
    with pytest.raises(MeasureError, match="no capacitance between XLN and BCLN"):
        subadc(Extracted(mims, extracted.wiring))
    # a last trace of wiring is enough to count as a capacitor
    wiring = {**extracted.wiring, frozenset(("XLN", "BCLN")): 1e-6}
    assert subadc(Extracted(mims, wiring))["c_ln_ff"] == pytest.approx(1e-6)
    mims = tuple(mim for mim in extracted.mims if mim[1] != "B3HP")
    wiring = {pair: value for pair, value in extracted.wiring.items() if "B3HP" not in pair}
    with pytest.raises(MeasureError, match="no net B3HP"):
        subadc(Extracted(mims, wiring))
