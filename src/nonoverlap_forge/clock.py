# ----------------------------------------------------------------------------
# clock.py : logic gates and the non-overlapping clock generator
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from .devices import MosUnit, Polarity, mos
from .netlist import Instance, Subckt
from .pdk import Pdk
from .units import UnitError, check_count, um

N, P = Polarity.N, Polarity.P


# ============================================================================
# Gates
# ============================================================================

@dataclass(frozen=True)
class Inverter:
    pdk: Pdk
    n: MosUnit = field(default_factory=lambda: MosUnit(um(0.42), um(0.15)))
    p: MosUnit = field(default_factory=lambda: MosUnit(um(0.84), um(0.15)))
    name: str = "inv"

    ports: ClassVar[tuple[str, ...]] = ("A", "Y", "VDD", "VSS")

    def __post_init__(self) -> None:
        self.n.check(type(self).__name__, "n", self.pdk)
        self.p.check(type(self).__name__, "p", self.pdk)

    def circuit(self) -> Subckt:
        subckt = Subckt(self.name, self.ports)
        subckt.add(mos(self.pdk, "MN", N, ("Y", "A", "VSS", "VSS"), self.n))
        subckt.add(mos(self.pdk, "MP", P, ("Y", "A", "VDD", "VDD"), self.p))
        return subckt


@dataclass(frozen=True)
class Nor2:
    pdk: Pdk
    n: MosUnit = field(default_factory=lambda: MosUnit(um(0.42), um(0.15)))
    p: MosUnit = field(default_factory=lambda: MosUnit(um(1.68), um(0.15)))
    name: str = "nor2"

    ports: ClassVar[tuple[str, ...]] = ("A", "B", "Y", "VDD", "VSS")

    def __post_init__(self) -> None:
        self.n.check(type(self).__name__, "n", self.pdk)
        self.p.check(type(self).__name__, "p", self.pdk)

    def circuit(self) -> Subckt:
        subckt = Subckt(self.name, self.ports)
        subckt.add(mos(self.pdk, "MNA", N, ("Y", "A", "VSS", "VSS"), self.n))
        subckt.add(mos(self.pdk, "MNB", N, ("Y", "B", "VSS", "VSS"), self.n))
        subckt.add(mos(self.pdk, "MPA", P, ("X", "A", "VDD", "VDD"), self.p))
        subckt.add(mos(self.pdk, "MPB", P, ("Y", "B", "X", "VDD"), self.p))
        return subckt


# ============================================================================
# clockgen
# ============================================================================

@dataclass(frozen=True)
class Clockgen:
    """Non-overlapping phases from CLK: P1 and P1E while CLK is high (sample),
    P2 while CLK is low (amplify), each with its complement.

    Two NOR gates cross-coupled through delay chains keep P1 and P2 apart: each
    NOR waits for the other phase to fall and pass its chain before it rises.
    P1E is taken before the last two inverters of P1, so it falls first and
    sets the sampling instant. P2 passes a slow chain and four more gates than
    P1E, so that on the CLK edge that ends this stage's P2 and a next stage's
    P1E (that stage on CLK inverted by one more gate), P2 starts to open after
    that P1E has opened. A complement is the driver before its phase, one
    gate earlier.
    """

    pdk: Pdk
    gate: Inverter
    nor: Nor2
    slow: Inverter                  # delay chain element
    driver: Inverter                # last inverter of each phase
    p1_stages: int = 2             # chain from P1 to the NOR of P2
    p2_stages: int = 4             # chain from P2 to the NOR of P1
    p2_slow: int = 4               # slow inverters in P2's own path
    name: str = "clockgen"

    ports: ClassVar[tuple[str, ...]] = ("CLK", "P1", "P1B", "P1E", "P1EB", "P2", "P2B",
                                        "VDD", "VSS")

    def __post_init__(self) -> None:
        owner = type(self).__name__
        for key in ("p1_stages", "p2_stages", "p2_slow"):
            value = getattr(self, key)
            check_count(owner, key, value, 2)
            if value % 2:
                raise UnitError(f"{owner}.{key} = {value}: must be even, so that the chain "
                                "does not invert")

    def circuit(self) -> Subckt:
        subckt = Subckt(self.name, self.ports)
        cells: dict[str, Inverter | Nor2] = {
            self.gate.name: self.gate, self.nor.name: self.nor, self.slow.name: self.slow,
            self.driver.name: self.driver}
        subckt.children += [cell.circuit() for cell in cells.values()]
        supply = ("VDD", "VSS")

        def inverter(name: str, cell: Inverter, a: str, y: str) -> None:
            subckt.instances.append(Instance(name, cell.name, (a, y, *supply)))

        def chain(prefix: str, start: str, end: str, stages: int) -> None:
            nodes = [start] + [f"{prefix}{index}" for index in range(1, stages)] + [end]
            for index in range(stages):
                inverter(f"{prefix}{index}", self.slow, nodes[index], nodes[index + 1])

        # input and the cross-coupled NOR pair
        inverter("ICLK", self.gate, "CLK", "CLKB")
        subckt.instances.append(Instance("N1", self.nor.name, ("CLKB", "D2", "S1", *supply)))
        subckt.instances.append(Instance("N2", self.nor.name, ("CLK", "D1", "S2", *supply)))

        # P1E, then P1 two gates later, each complement from a driver too
        inverter("I1A", self.driver, "S1", "P1EB")
        inverter("I1B", self.driver, "P1EB", "P1E")
        inverter("I1C", self.driver, "P1E", "P1B")
        inverter("I1D", self.driver, "P1B", "P1")

        # P2 after its slow chain and two gates
        chain("DP2_", "S2", "S2S", self.p2_slow)
        inverter("I2A", self.gate, "S2S", "S2A")
        inverter("I2B", self.gate, "S2A", "S2C")
        inverter("I2C", self.driver, "S2C", "P2B")
        inverter("I2D", self.driver, "P2B", "P2")

        # feedback through the delay chains
        chain("DL1_", "P1", "D1", self.p1_stages)
        chain("DL2_", "P2", "D2", self.p2_stages)
        return subckt


def clock_cells(pdk: Pdk) -> Clockgen:
    """The clock generator at the sizes the stage uses."""
    gate = Inverter(pdk)
    slow = Inverter(pdk, MosUnit(um(0.42), um(0.5)), MosUnit(um(0.84), um(0.5)), name="inv_slow")
    driver = Inverter(pdk, MosUnit(um(2), um(0.15)), MosUnit(um(4), um(0.15)), name="inv_drive")
    return Clockgen(pdk, gate, Nor2(pdk), slow, driver)
