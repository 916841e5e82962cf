# ----------------------------------------------------------------------------
# netlist.py : devices, subcircuits and the SPICE writer
# ----------------------------------------------------------------------------
from __future__ import annotations

import hashlib
import re
from collections import Counter
from dataclasses import dataclass, field, fields, is_dataclass
from typing import Any

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class NetlistError(ValueError):
    pass


def _check_name(kind: str, name: str) -> None:
    if not _NAME.match(name):
        raise NetlistError(f"{kind} name '{name}' is not a plain SPICE name")


def _format(value: float) -> str:
    return f"{value:.6g}"


@dataclass(frozen=True)
class Device:
    """A PDK device, written as a subcircuit call (X) with its parameters."""

    name: str
    model: str
    nets: tuple[str, ...]
    params: tuple[tuple[str, float], ...] = ()
    suffixes: tuple[tuple[str, str], ...] = ()      # scale of a parameter, such as w in u

    def __post_init__(self) -> None:
        _check_name("device", self.name)
        for net in self.nets:
            _check_name("net", net)

    def line(self) -> str:
        suffix = dict(self.suffixes)
        params = " ".join(f"{key}={_format(value)}{suffix.get(key, '')}"
                          for key, value in self.params)
        return " ".join(filter(None, [f"X{self.name}", *self.nets, self.model, params]))


@dataclass(frozen=True)
class Instance:
    name: str
    subckt: str
    nets: tuple[str, ...]

    def __post_init__(self) -> None:
        _check_name("instance", self.name)
        for net in self.nets:
            _check_name("net", net)

    def line(self) -> str:
        return " ".join([f"X{self.name}", *self.nets, self.subckt])


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: list[Device] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    children: list[Subckt] = field(default_factory=list)

    def __post_init__(self) -> None:
        _check_name("subcircuit", self.name)
        if len(set(self.ports)) != len(self.ports):
            raise NetlistError(f"{self.name}: repeated port in {self.ports}")

    def add(self, device: Device) -> None:
        if any(old.name == device.name for old in self.devices):
            raise NetlistError(f"{self.name}: two devices named {device.name}")
        self.devices.append(device)

    def uses(self) -> Counter[str]:
        """Terminals on each net, the ports counted once each."""
        found = Counter(self.ports)
        for device in self.devices:
            found.update(device.nets)
        for instance in self.instances:
            found.update(instance.nets)
        return found

    def nets(self) -> set[str]:
        return set(self.uses())

    def lines(self) -> list[str]:
        out = [f".subckt {self.name} {' '.join(self.ports)}"]
        out += [device.line() for device in self.devices]
        out += [instance.line() for instance in self.instances]
        out.append(f".ends {self.name}")
        return out


def to_spice(top: Subckt, title: str | None = None) -> str:
    """Children first, each subcircuit once, then the top."""
    ordered: list[Subckt] = []

    def visit(subckt: Subckt) -> None:
        for child in subckt.children:
            visit(child)
        if all(seen.name != subckt.name for seen in ordered):
            ordered.append(subckt)

    visit(top)
    out = [f"* {title or top.name}"]
    for subckt in ordered:
        out += [""] + subckt.lines()
    return "\n".join(out) + "\n"


def inner_name(base: str, owner: Any) -> str:
    """Subcircuit name of an inner instance: generator and a short digest of its fields."""
    if not is_dataclass(owner):
        raise NetlistError(f"{base}: the digest needs a dataclass, got {type(owner).__name__}")
    values = [(item.name, repr(getattr(owner, item.name))) for item in fields(owner)
              if item.name not in ("pdk", "name")]
    digest = hashlib.sha1(repr((getattr(owner, "pdk").name, values)).encode()).hexdigest()
    return f"{base}_{digest[:6]}"
