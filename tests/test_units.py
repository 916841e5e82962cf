# ----------------------------------------------------------------------------
# test_units.py : lengths refused at construction
# ----------------------------------------------------------------------------
import pytest

from nonoverlap_forge.devices import Polarity
from nonoverlap_forge.pdk import sg13g2, sky130
from nonoverlap_forge.primitives import DiffPairCC, GuardRing
from nonoverlap_forge.units import Length, UnitError, nm, um


def test_um_and_nm_agree():
    assert um(0.15) == nm(150)
    assert um(4).um == 4.0


def test_length_refuses_fractions():
    with pytest.raises(UnitError):
        Length(1.5)  # type: ignore[arg-type]
    with pytest.raises(UnitError):
        um(0.1234)


def test_off_grid_names_field_and_grid():
    with pytest.raises(UnitError, match=r"DiffPairCC\.finger_w = 4\.002u: off the 5 nm grid"):
        DiffPairCC(sky130, finger_w=nm(4002))


def test_negative_names_field():
    with pytest.raises(UnitError, match=r"GuardRing\.l = -0\.15u: negative"):
        GuardRing(sky130, l=nm(-150))


@pytest.mark.parametrize("field, below, at, rule", [
    ("l", um(0.145), um(0.15), "poly.1a"),
    ("finger_w", um(0.415), um(0.42), "difftap.2"),
])
def test_rule_just_past_and_at_limit(field, below, at, rule):
    with pytest.raises(UnitError, match=rf"GuardRing\.{field} = .*below {rule}"):
        GuardRing(sky130, **{field: below})
    GuardRing(sky130, **{field: at})


def test_counts_refused():
    with pytest.raises(UnitError, match="fingers = 12: must be a multiple of 8"):
        DiffPairCC(sky130, fingers=12)
    with pytest.raises(UnitError, match="dummies = 0: fewer than 1"):
        DiffPairCC(sky130, dummies=0)
    with pytest.raises(UnitError, match="fingers = 3: must be even"):
        GuardRing(sky130, fingers=3)


def test_pmos_pair_refused():
    with pytest.raises(UnitError, match="polarity"):
        DiffPairCC(sky130, polarity=Polarity.P)


def test_references_follow_the_common_mode():
    assert (sky130.vrefp, sky130.vrefn) == (1.3, 0.5)
    assert (sg13g2.vrefp, sg13g2.vrefn) == (0.85, 0.35)
