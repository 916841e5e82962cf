# ----------------------------------------------------------------------------
# units.py : lengths in nanometres and electrical quantities
# ----------------------------------------------------------------------------
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from typing import TYPE_CHECKING, Any

if TYPE_CHECKING:
    from .pdk import Pdk, Rule

GRID_NM = 5


class UnitError(ValueError):
    """A field value that the drawing rules or the grid refuse."""


@dataclass(frozen=True, order=True)
class Length:
    nm: int

    def __post_init__(self) -> None:
        if isinstance(self.nm, bool) or not isinstance(self.nm, int):
            raise UnitError(f"Length takes whole nanometres, got {self.nm!r}")

    @property
    def um(self) -> float:
        return self.nm / 1000.0

    def __str__(self) -> str:
        return f"{self.nm / 1000:g}u"


def nm(value: int) -> Length:
    return Length(int(value))


def um(value: float) -> Length:
    scaled = round(value * 1000.0, 6)
    if abs(scaled - round(scaled)) > 1e-6:
        raise UnitError(f"{value} um is not a whole number of nanometres")
    return Length(int(round(scaled)))


# Electrical quantities, plain floats with a unit in the type
class Volts(float):
    pass


class Amperes(float):
    pass


class Farads(float):
    pass


class Seconds(float):
    pass


class Hertz(float):
    pass


# Field checks
def check_length(owner: str, field: str, value: Length, rule: Rule | None = None,
                 grid: int = GRID_NM) -> None:
    if not isinstance(value, Length):
        raise UnitError(f"{owner}.{field} = {value!r}: not a Length")
    if value.nm < 0:
        raise UnitError(f"{owner}.{field} = {value}: negative")
    if value.nm % grid:
        raise UnitError(f"{owner}.{field} = {value}: off the {grid} nm grid")
    if rule is not None and value.nm < rule.nm:
        raise UnitError(f"{owner}.{field} = {value}: below {rule.name} "
                        f"({rule.nm / 1000:g} um, {rule.about})")


def check_count(owner: str, field: str, value: int, least: int) -> None:
    if isinstance(value, bool) or not isinstance(value, int):
        raise UnitError(f"{owner}.{field} = {value!r}: not a whole number")
    if value < least:
        raise UnitError(f"{owner}.{field} = {value}: fewer than {least}")


def check_fields(obj: Any, pdk: Pdk, rules: dict[str, str]) -> None:
    """Check every Length field of a dataclass; rules maps a field to a rule key."""
    owner = type(obj).__name__
    for item in dataclasses.fields(obj):
        value = getattr(obj, item.name)
        if isinstance(value, Length) or item.name in rules:
            rule = pdk.rule(rules[item.name]) if item.name in rules else None
            check_length(owner, item.name, value, rule, pdk.grid_nm)
