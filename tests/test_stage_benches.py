# ----------------------------------------------------------------------------
# test_stage_benches.py : figures of the gain, settling, supply and table benches
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from nonoverlap_forge.benches import (CLOCK_LEAD, GAIN_RELTOL, GAIN_TMAX, PERIOD, SETTLE_LATE,
                                      SETTLE_PACE, SETTLE_READS, SETTLE_RELTOL, SETTLE_TMAX,
                                      BenchError, pacer, render)
from nonoverlap_forge.measure import (TABLE, MeasureError, gain_figures, read_raw,
                                      settling_figures, supply_figures, table_figures)


def raw(text: str):
    return read_raw(text)


# ============================================================================
# gain
# ============================================================================

GAIN = """raw vref 0.8
raw next_ff 563.6
raw residue -0.125 -0.19
raw residue -0.125 -0.20
raw residue 0.125 0.198
"""


def test_gain_is_the_slope_after_the_first_conversion():
    figures = gain_figures(raw(GAIN))
    assert figures["gain"] == pytest.approx(0.398 / 0.2)
    assert figures["offset_mv"] == pytest.approx(-1.0)


def test_gain_in_either_order_of_the_levels():
    text = """raw vref 0.8
raw next_ff 563.6
raw residue 0.125 0.19
raw residue 0.125 0.198
raw residue -0.125 -0.20
"""
    assert gain_figures(raw(text))["gain"] == pytest.approx(0.398 / 0.2)


@pytest.mark.parametrize("text", [
    GAIN.replace("raw residue 0.125 0.198\n", ""),
    GAIN.replace("0.125 0.198", "-0.125 0.198"),
    GAIN + "raw residue 0.125 0.199\n",
    GAIN.replace("0.125 0.198", "0.125 high"),
    GAIN.replace("raw vref 0.8\n", ""),
])
def test_gain_refuses_missing_or_garbled_runs(text):
    with pytest.raises(MeasureError):
        gain_figures(raw(text))


# ============================================================================
# settling
# ============================================================================

PACED = 56.25e-9


def settling_text(plus_16: float, minus_16: float, plus_12: float = 0.7999,
                  minus_12: float = -0.7999, plus_4: float = 0.7,
                  minus_4: float = -0.7, plus_ta: float = 34.5e-9,
                  minus_ta: float = 34.5e-9) -> str:
    """+Vref settles from 0 to 0.8, -Vref from 0 to -0.8, reads in ns, ta in s."""
    lines = [f"raw paced {PACED}"]
    for sign, at_4, at_12, at_16, ta in ((1, plus_4, plus_12, plus_16, plus_ta),
                                         (-1, minus_4, minus_12, minus_16, minus_ta)):
        reads = {0: 0.0, 4: at_4, 8: sign * (0.8 - 1e-3), 12: at_12,
                 16: at_16, 216: 0.8 * sign}
        lines += [f"raw settle {sign} {at} {value}" for at, value in reads.items()]
        lines.append(f"raw ta {sign} {ta}")
    return "\n".join(lines) + "\n"


def test_settling_error_at_16_ns_in_percent_of_the_step():
    figures = settling_figures(raw(settling_text(0.798, -0.7996)))
    assert figures["error_pct"] == pytest.approx(0.25)


def test_settling_takes_the_worse_sign_in_both_orders():
    first = settling_figures(raw(settling_text(0.7984, -0.7996)))["error_pct"]
    second = settling_figures(raw(settling_text(0.7996, -0.7984)))["error_pct"]
    assert first == pytest.approx(0.2) and second == pytest.approx(0.2)


def test_settling_just_past_the_limit():
    assert settling_figures(raw(settling_text(0.79798, -0.8)))["error_pct"] > 0.25


def exponential(tau: float) -> dict[str, float]:
    """Reads at 4 and 12 ns of 0.8 - 1 mV exp(-(t - 8 ns) / tau), 1 mV short at 8 ns."""
    return {"at_4": 0.8 - 1e-3 * math.exp(4 / tau), "at_12": 0.8 - 1e-3 * math.exp(-4 / tau)}


def test_settling_time_constant_from_4_8_and_12_ns():
    # 1 mV short at 8 ns, e mV at 4 ns and 1/e mV at 12 ns: 4 ns by hand
    reads = exponential(4.0)
    text = settling_text(0.8, -0.8, plus_4=reads["at_4"], plus_12=reads["at_12"],
                         minus_4=-reads["at_4"], minus_12=-reads["at_12"])
    assert settling_figures(raw(text))["tau_ns"] == pytest.approx(4.0)


def test_settling_time_constant_leaves_the_final_value_out():
    # the same decay, with the last read 0.05 mV further on after a slow drift
    reads = exponential(4.0)
    text = settling_text(0.8, -0.8, plus_4=reads["at_4"], plus_12=reads["at_12"],
                         minus_4=-reads["at_4"], minus_12=-reads["at_12"])
    text = text.replace("raw settle 1 216 0.8", "raw settle 1 216 0.80005")
    assert settling_figures(raw(text))["tau_ns"] == pytest.approx(4.0)


def test_settling_time_constant_is_the_larger_in_both_orders():
    slow, fast = exponential(8.0), exponential(4.0)
    plus_slow = settling_text(0.8, -0.8, plus_4=slow["at_4"], plus_12=slow["at_12"],
                              minus_4=-fast["at_4"], minus_12=-fast["at_12"])
    minus_slow = settling_text(0.8, -0.8, plus_4=fast["at_4"], plus_12=fast["at_12"],
                               minus_4=-slow["at_4"], minus_12=-slow["at_12"])
    assert settling_figures(raw(plus_slow))["tau_ns"] == pytest.approx(8.0)
    assert settling_figures(raw(minus_slow))["tau_ns"] == pytest.approx(8.0)


@pytest.mark.parametrize("changes", [
    {"plus_12": 0.799},                      # +Vref does not move from 8 to 12 ns
    {"minus_12": -0.799},                    # nor -Vref
    {"plus_12": 0.7985},                     # +Vref falls back from 8 to 12 ns
    {"minus_12": -0.7985},                   # -Vref rises back
    {"plus_12": 0.9},                        # +Vref moves 101 mV from 8 to 12 ns, 99 before
    {"minus_4": -0.8},                       # -Vref moves against its sense from 4 to 8 ns
])
def test_settling_without_a_decay_from_4_to_12_ns_gives_no_time_constant(changes):
    # a stage that slews through the reads still has its settling error
    figures = settling_figures(raw(settling_text(0.8, -0.8, **changes)))
    assert figures["decays"] == 0 and "tau_ns" not in figures
    assert figures["error_pct"] >= 0


@pytest.mark.parametrize("side", ["plus_ta", "minus_ta"])
def test_settling_read_at_16_ns_must_lie_within_the_short_steps(side):
    # the pacer's last corner at 56.25 ns leaves ta at most 40.25 ns
    within = settling_figures(raw(settling_text(0.8, -0.8, **{side: 40.24e-9})))
    assert within["error_pct"] == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="past the short steps"):
        settling_figures(raw(settling_text(0.8, -0.8, **{side: 40.26e-9})))


@pytest.mark.parametrize("text", [
    settling_text(0.8, -0.8).replace(f"raw paced {PACED}\n", ""),
    settling_text(0.8, -0.8).replace(f"raw paced {PACED}", "raw paced late"),
    settling_text(0.8, -0.8).replace("raw ta -1 3.45e-08\n", ""),
    settling_text(0.8, -0.8).replace("raw ta -1 3.45e-08", "raw ta 1 3.45e-08"),
    settling_text(0.8, -0.8).replace("raw ta 1 3.45e-08", "raw ta 1 nan"),
    settling_text(0.8, -0.8).replace("raw settle 1 16 0.8\n", ""),
    settling_text(0.8, -0.8).replace("raw settle -1 4 -0.7\n", ""),
    settling_text(0.8, -0.8).replace("raw settle -1 216", "raw settle -1 14"),
    settling_text(0.8, -0.8).replace("raw settle 1 216 0.8", "raw settle 1 216 -0.8"),
    settling_text(0.8, -0.8) + "raw settle 1 16 0.8\n",
    "\n".join(line for line in settling_text(0.8, -0.8).splitlines()
              if not line.startswith("raw settle -1")),
    settling_text(0.8, -0.8).replace("raw settle 1 12 0.7999", "raw settle 1 12 nan"),
])
def test_settling_refuses_missing_or_garbled_reads(text):
    with pytest.raises(MeasureError):
        settling_figures(raw(text))


# ============================================================================
# settling pacer
# ============================================================================

def test_pacer_corners_alternate_up_to_the_first_at_or_past_the_end():
    assert pacer(3e-9, 1e-9) == [(0.0, 0), (1e-9, 1), (2e-9, 0), (3e-9, 1)]


def test_pacer_end_just_past_a_corner_takes_one_more():
    assert pacer(3.001e-9, 1e-9)[-1] == (4e-9, 0)
    assert pacer(2.999e-9, 1e-9)[-1] == (3e-9, 1)


@pytest.mark.parametrize("end, gap", [
    (3e-9, 0.0), (3e-9, -1e-9), (0.0, 1e-9), (-3e-9, 1e-9), (float("nan"), 1e-9),
    (3e-9, float("nan")), (float("inf"), 1e-9), (1e-6, 1e-12)])
def test_pacer_refuses_a_garbled_or_endless_schedule(end, gap):
    with pytest.raises(BenchError):
        pacer(end, gap)


def rendered(folder: Path, kit: str, bench: str) -> list[str]:
    from nonoverlap_forge.ota import circuit_cells
    from nonoverlap_forge.pdk import sg13g2, sky130
    pdk = {"sky130": sky130, "sg13g2": sg13g2}[kit]
    bias, ota = circuit_cells(pdk)
    render(pdk, ota, bias, Path(__file__).parent.parent / "benches", folder)
    return (folder / f"{bench}.sp").read_text().splitlines()


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_settling_deck_paces_past_the_latest_read(tmp_path, kit):
    deck = rendered(tmp_path, kit, "settling")
    (source,) = [line for line in deck if line.startswith("Vpace")]
    words = source.split("pwl(")[1].rstrip(")").split()
    times = [float(word) for word in words[::2]]
    assert times[0] == 0 and all(later - earlier == pytest.approx(SETTLE_PACE)
                                 for earlier, later in zip(times, times[1:]))
    latest = PERIOD * 3 / 4 - CLOCK_LEAD + (SETTLE_LATE + SETTLE_READS[-1]) * 1e-9
    assert times[-2] < latest <= times[-1]
    assert f'echo "raw paced {times[-1]:g}"' in deck
    for line in deck:
        if line.startswith("tran "):
            assert float(line.split()[4]) == SETTLE_TMAX


@pytest.mark.parametrize("kit, stepped", [("sky130", False), ("sg13g2", True)])
def test_gain_and_settling_decks_take_their_tolerance(tmp_path, kit, stepped):
    for bench, reltol in (("gain", GAIN_RELTOL), ("settling", SETTLE_RELTOL)):
        deck = rendered(tmp_path, kit, bench)
        (options,) = [line.split()[1:] for line in deck if line.startswith(".option")]
        assert f"reltol={reltol:g}" in options and "noopiter" in options
        assert ("gminsteps=0" in options) == stepped
    (tran,) = [line.split() for line in rendered(tmp_path, kit, "gain")
               if line.startswith("tran ")]
    assert float(tran[4]) == GAIN_TMAX


# ============================================================================
# supply
# ============================================================================

SUPPLY = """raw vref 0.8
raw periods 4
raw vdd_current -0.000563
raw residue 1.0 0.79
raw residue -1.0 -0.79
raw residue 1.0 0.41
"""


def test_supply_current_in_ma():
    assert supply_figures(raw(SUPPLY))["idd_ma"] == pytest.approx(0.563)


@pytest.mark.parametrize("text", [
    SUPPLY.replace("-0.000563", "0.000563"),
    SUPPLY.replace("1.0 0.41", "1.0 0.39"),
    SUPPLY.replace("-1.0 -0.79", "-1.0 0.79"),
    SUPPLY.replace("raw residue -1.0 -0.79", "raw residue -0.5 -0.79"),
    SUPPLY.replace("raw vdd_current -0.000563\n", ""),
])
def test_supply_refuses_a_run_that_is_not_full_scale_or_lacks_its_current(text):
    with pytest.raises(MeasureError):
        supply_figures(raw(text))


# ============================================================================
# table
# ============================================================================

def table_text(residues: dict[int, float] | None = None,
               codes: dict[int, tuple[float, float]] | None = None) -> str:
    lines = ["raw vref 0.8", "raw vdd 1.8", "raw conversion 1.0 0.8 1.8 0"]
    for index, (level, code, residue) in enumerate(TABLE):
        value = (residues or {}).get(index, residue * 0.8)
        d1, d0 = (codes or {}).get(index, (1.8 * code[0], 1.8 * code[1]))
        lines.append(f"raw conversion {level} {value} {d1} {d0}")
    return "\n".join(lines) + "\n"


def test_table_of_the_reference_has_no_error():
    figures = table_figures(raw(table_text()))
    assert figures == {"code_errors": 0.0, "residue_err_pct": pytest.approx(0.0)}


def test_table_counts_wrong_codes():
    # +0.2 Vref read as code 10, -0.6 Vref as 01
    figures = table_figures(raw(table_text(codes={3: (1.8, 0.0), 5: (0.0, 1.8)})))
    assert figures["code_errors"] == 2


def test_table_takes_the_worst_residue_in_both_orders():
    one = table_figures(raw(table_text({0: 0.8 - 0.010, 6: -0.8 + 0.004})))
    two = table_figures(raw(table_text({0: 0.8 - 0.004, 6: -0.8 + 0.010})))
    assert one["residue_err_pct"] == pytest.approx(1.25)
    assert two["residue_err_pct"] == pytest.approx(1.25)


def test_table_residue_just_past_the_limit():
    # Vref/64 is 12.5 mV on 0.8 V
    assert table_figures(raw(table_text({2: 0.16 + 0.0126})))["residue_err_pct"] > 1.5625
    assert table_figures(raw(table_text({2: 0.16 + 0.0124})))["residue_err_pct"] < 1.5625


@pytest.mark.parametrize("text", [
    table_text().replace("raw conversion -1.0", "raw conversion -0.8"),
    "\n".join(table_text().splitlines()[:-1]) + "\n",
    table_text(codes={1: (0.9, 0.0)}),
    table_text().replace("raw vdd 1.8\n", ""),
    "raw vref 0.8\nraw vdd 1.8\n",
])
def test_table_refuses_missing_or_garbled_conversions(text):
    with pytest.raises(MeasureError):
        table_figures(raw(text))


# ============================================================================
# gain from capacitances
# ============================================================================

def charge_solution(c1, c2, cp, cf, a, vin=0.1):
    """The summing node's charge before and after the flip, solved for the
    output with the OTA as -A from the summing node (the summing node and
    the output reset to 0 in the sampling phase)."""
    import numpy as np
    sampled = (c1 + c2) * (0 - vin)
    # unknowns vs, vout: charge at the summing node, and vout = -a vs
    matrix = np.array([[c1 + c2 + cf + cp, -(c2 + cf)], [a, 1.0]])
    vs, vout = np.linalg.solve(matrix, np.array([sampled, 0.0]))
    return vout / vin


@pytest.mark.parametrize("c1, c2, cp, cf, gain_db", [
    (200, 200, 0, 0, 200), (212.18, 212.18, 68.6, 0, 70.28), (200, 200, 30, 1, 60),
    (150, 250, 10, 0.5, 55)])
def test_capgain_against_the_charge_equations(c1, c2, cp, cf, gain_db):
    from nonoverlap_forge.measure import capgain
    expected = charge_solution(c1, c2, cp, cf, 10 ** (gain_db / 20))
    assert capgain(c1, c2, cp, cf, gain_db) == pytest.approx(expected, rel=1e-9)


def test_capgain_by_hand():
    from nonoverlap_forge.measure import capgain
    # 1 fF of coupling on 200 fF moves an ideal gain to 400 / 201
    assert capgain(200, 200, 0, 1, 400) == pytest.approx(400 / 201)
    # 60 dB with beta = 0.5 leaves 2 / (1 + 1 / 500)
    assert capgain(200, 200, 0, 0, 60) == pytest.approx(2 / 1.002)


@pytest.mark.parametrize("args", [(0, 200, 0, 0, 60), (200, -1, 0, 0, 60),
                                  (200, 200, -1, 0, 60), (200, 200, 0, -0.1, 60)])
def test_capgain_refuses_impossible_capacitances(args):
    from nonoverlap_forge.measure import capgain
    with pytest.raises(MeasureError):
        capgain(*args)


# ============================================================================
# capgain from an extracted stage
# ============================================================================

def extracted_stage(sides=None):
    """A stage netlist written for the test: each side's C1, C2, its coupling
    to its own output (cf) and to the other output (cx), and the rest of the
    summing node to VSS (cp), in fF."""
    from nonoverlap_forge.measure import read_extracted
    sides = sides or {}
    lines = [".subckt stage VINP VINN VOUTP VOUTN VSS"]
    for side, own, other in (("N", "VOUTN", "VOUTP"), ("P", "VOUTP", "VOUTN")):
        values = {"c1": 212.0, "c2": 212.0, "cf": 0.06, "cx": 0.015, "cp": 25.0,
                  **sides.get(side, {})}
        for name, net in (("c1", f"XSMP_B1{side}"), ("c2", f"XSMP_B2{side}"), ("cf", own),
                          ("cx", other), ("cp", "VSS")):
            lines.append(f"C{name}{side} SUM{side} {net} {values[name]}f")
    lines.append(".ends stage")
    return read_extracted("\n".join(lines) + "\n", "sky130_fd_pr__cap_mim_m3_1")


def gain_run(gain=1.998, amplifier=3263.0, levels=(-0.125, -0.125, 0.125), vref=0.8):
    lines = [f"raw vref {vref}", "raw next_ff 563.6"]
    for level in levels:
        residue = gain * level * vref
        lines += [f"raw residue {level} {residue}", f"raw summing {level} {residue / amplifier}"]
    return read_raw("\n".join(lines) + "\n")


def charge_solution_cx(c1, c2, cp, cf, cx, a):
    import numpy as np
    total, feedback = c1 + c2 + cf + cx + cp, c2 + cf - cx
    vs, vout = np.linalg.solve(np.array([[total, -feedback], [a, 1.0]]),
                               np.array([-(c1 + c2), 0.0]))
    return vout


def test_capgain_figures_against_the_charge_equations():
    from nonoverlap_forge.measure import capgain_figures
    expected = charge_solution_cx(212, 212, 25, 0.06, 0.015, 3263)
    figures = capgain_figures(gain_run(gain=expected), extracted_stage(), lambda w, l: 0.0)
    assert figures["gain_cap_n"] == pytest.approx(expected, rel=1e-9)
    assert figures["a_db"] == pytest.approx(20 * math.log10(3263), rel=1e-9)
    assert figures["cp_p_ff"] == pytest.approx(25.0)
    assert figures["error_pct"] == pytest.approx(0, abs=1e-7)


def test_capgain_error_by_hand():
    # 0.1 % low in the run against an ideal amplifier's 424 / 212.045
    from nonoverlap_forge.measure import capgain_figures
    ideal = (212 + 212) / (212 + 0.06 - 0.015)
    figures = capgain_figures(gain_run(gain=ideal * 0.999, amplifier=1e12), extracted_stage(),
                              lambda w, l: 0.0)
    assert figures["error_pct"] == pytest.approx(0.1 / 0.999, rel=1e-6)


@pytest.mark.parametrize("first, second", [("N", "P"), ("P", "N")])
def test_capgain_error_is_the_worse_side_in_either_order(first, second):
    from nonoverlap_forge.measure import capgain_figures
    netlist = extracted_stage({first: {"c2": 210.0}, second: {"c2": 211.0}})
    figures = capgain_figures(gain_run(amplifier=1e12, gain=2.0), netlist, lambda w, l: 0.0)
    worse = (212 + 210) / (210 + 0.045)
    assert figures["error_pct"] == pytest.approx(100 * (worse - 2) / 2, rel=1e-6)


def test_capgain_fails_on_a_wrong_sense_or_a_missing_input():
    from nonoverlap_forge.measure import capgain_figures
    model = lambda w, l: 0.0  # noqa: E731
    with pytest.raises(MeasureError, match="not above 1"):
        capgain_figures(gain_run(amplifier=-3263), extracted_stage(), model)
    raw = gain_run()
    for row in raw["summing"]:
        row[1] = 1e-5
    with pytest.raises(MeasureError, match="do not move"):
        capgain_figures(raw, extracted_stage(), model)
    raw = gain_run()
    del raw["summing"]
    with pytest.raises(MeasureError, match="no raw summing rows"):
        capgain_figures(raw, extracted_stage(), model)
    raw = gain_run()
    raw["summing"][2][0] = 0.25
    with pytest.raises(MeasureError, match="same levels"):
        capgain_figures(raw, extracted_stage(), model)
    raw = gain_run()
    raw["summing"][1] = [-0.125, "garbled"]
    with pytest.raises(MeasureError, match="not 2 numbers"):
        capgain_figures(raw, extracted_stage(), model)
    from nonoverlap_forge.measure import read_extracted
    netlist = read_extracted(".subckt stage SUMN SUMP VSS\nC1 SUMN VSS 1f\nC2 SUMP VSS 1f\n"
                             ".ends stage\n", "sky130_fd_pr__cap_mim_m3_1")
    with pytest.raises(MeasureError, match="no net XSMP_B1N"):
        capgain_figures(gain_run(), netlist, model)


@pytest.mark.parametrize("changes", [
    {"plus_4": 0.7985, "plus_12": 0.7999, "plus_16": 0.7999, "minus_16": -0.8},
    {"minus_4": -0.7985, "minus_12": -0.7999, "minus_16": -0.7999, "plus_16": 0.8}])
def test_settling_slewing_on_either_sign_keeps_its_error(changes):
    # one sign moving 0.5 mV from 4 to 8 ns and 0.9 mV from 8 to 12 ns: no
    # time constant, and its error at 16 ns of 0.0125 % of the step stands
    figures = settling_figures(raw(settling_text(**changes)))
    assert figures["decays"] == 0 and "tau_ns" not in figures
    assert figures["error_pct"] == pytest.approx(0.0125)
