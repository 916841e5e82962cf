# ----------------------------------------------------------------------------
# test_startup.py : figures of the cold-start bench
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from nonoverlap_forge.benches import CLOCK_LEAD, PERIOD, STARTUP_COUNT, STARTUP_RAMP, render
from nonoverlap_forge.measure import MeasureError, read_raw, startup_figures

VREF = 0.8


def startup_text(errors: dict[int, float] | None = None, count: int = 30) -> str:
    """A run of count conversions at +Vref and -Vref in turn, each residue at
    its settled value (0.79 V of its sign) plus errors[N] in % of Vref."""
    lines = [f"raw vref {VREF}", "raw ramp 2e-08"]
    for number in range(1, count + 1):
        level = 1.0 if number % 2 else -1.0
        residue = level * 0.79 + (errors or {}).get(number, 0.0) / 100 * VREF
        lines.append(f"raw conversion {number} {level} {residue:.6f}")
    return "\n".join(lines) + "\n"


def figures(text: str) -> dict[str, float]:
    return startup_figures(read_raw(text))


# ============================================================================
# counts
# ============================================================================

def test_a_stage_settled_from_the_first_conversion():
    result = figures(startup_text())
    assert result["conversions"] == 1
    assert result["err_pct_1"] == pytest.approx(0.0, abs=1e-3)
    assert len([name for name in result if name.startswith("err_pct_")]) == 30


def test_errors_are_signed_in_percent_of_vref():
    result = figures(startup_text({1: -5.0, 2: 4.0}))
    assert result["err_pct_1"] == pytest.approx(-5.0, abs=1e-3)
    assert result["err_pct_2"] == pytest.approx(4.0, abs=1e-3)
    assert result["conversions"] == 3


def test_just_past_vref_over_64():
    # Vref/64 is 1.5625 % of Vref
    assert figures(startup_text({3: 1.57}))["conversions"] == 4
    assert figures(startup_text({3: 1.55}))["conversions"] == 1
    assert figures(startup_text({4: -1.57}))["conversions"] == 5
    assert figures(startup_text({4: -1.55}))["conversions"] == 1


def test_counts_from_the_last_entry_into_the_band():
    # out at 1 and 2, in at 3 to 5, out again at 6
    assert figures(startup_text({1: 6.0, 2: -4.0, 6: 2.0}))["conversions"] == 7


def test_unequal_errors_in_both_orders():
    one = figures(startup_text({3: 2.0, 5: -3.0}))
    two = figures(startup_text({3: -3.0, 5: 2.0}))
    assert one["conversions"] == two["conversions"] == 6
    assert one["err_pct_5"] == pytest.approx(two["err_pct_3"], abs=1e-3)


def test_settled_value_is_the_mean_of_the_last_reads_of_each_sign():
    # the last four of the positive sign 0.1 % of Vref high on average
    text = startup_text({23: 0.05, 25: 0.15, 27: 0.05, 29: 0.15})
    result = figures(text)
    assert result["err_pct_1"] == pytest.approx(-0.1, abs=1e-3)
    assert result["err_pct_2"] == pytest.approx(0.0, abs=1e-3)


# ============================================================================
# runs that have not settled
# ============================================================================

def test_a_run_still_outside_the_band_near_its_end_fails():
    with pytest.raises(MeasureError, match="not settled"):
        figures(startup_text({22: 2.0}))
    assert figures(startup_text({21: 2.0}))["conversions"] == 22


def test_a_tail_still_moving_fails():
    with pytest.raises(MeasureError, match="not settled"):
        figures(startup_text({24: 0.3, 26: 0.1, 28: -0.1, 30: -0.3}))


def test_a_settled_residue_below_full_scale_fails():
    text = startup_text().replace(" 0.790000", " 0.390000")
    with pytest.raises(MeasureError, match="full-scale"):
        figures(text)


# ============================================================================
# missing or garbled lines
# ============================================================================

@pytest.mark.parametrize("text", [
    startup_text().replace("raw vref 0.8\n", ""),
    startup_text().replace("raw conversion 7 1.0", "raw conversion 8 1.0"),
    startup_text().replace("raw conversion 7 1.0 0.790000", "raw conversion 7 1.0"),
    startup_text().replace("raw conversion 7 1.0 0.790000", "raw conversion 7 1.0 failed"),
    startup_text().replace("raw conversion 7 1.0", "raw conversion 7 0.5"),
    startup_text(count=12),
    "\n".join(line for line in startup_text().splitlines() if "conversion" not in line),
])
def test_missing_or_garbled_lines_fail(text):
    with pytest.raises(MeasureError):
        figures(text)


def test_an_unreadable_number_fails():
    with pytest.raises(MeasureError):
        figures(startup_text().replace("raw conversion 7 1.0 0.790000",
                                       "raw conversion 7 1.0 0.79O000"))


# ============================================================================
# deck
# ============================================================================

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_deck_starts_cold(tmp_path: Path, kit: str):
    from nonoverlap_forge.ota import circuit_cells
    from nonoverlap_forge.pdk import sg13g2, sky130
    pdk = {"sky130": sky130, "sg13g2": sg13g2}[kit]
    bias, ota = circuit_cells(pdk)
    render(pdk, ota, bias, Path(__file__).parent.parent / "benches", tmp_path)
    text = (tmp_path / "startup.sp").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    deck = "\n".join(lines).lower()
    for held in (".ic", ".nodeset", "hold", "xdut.sump", "xdut.xota.cmfb"):
        assert held not in deck
    (tran,) = [line.split() for line in lines if line.startswith("tran ")]
    assert tran[-1] == "uic"
    for source in ("Vdd", "Vcm", "Vcmi", "Vrefp", "Vrefn", "Ibias"):
        (line,) = [line for line in lines if line.split()[:1] == [source]]
        assert f"pwl(0 0 {STARTUP_RAMP:g}" in line
    assert STARTUP_RAMP < PERIOD * 3 / 4 - CLOCK_LEAD
    assert text.count('echo "raw conversion') == STARTUP_COUNT
