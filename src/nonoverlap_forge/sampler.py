# ----------------------------------------------------------------------------
# sampler.py : bootstrapped switch and bottom-plate sampler
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from .devices import MosUnit, Polarity, gate_ff, mim, mim_ff, mos
from .netlist import Device, Instance, Subckt
from .pdk import Pdk
from .units import Length, UnitError, check_count, check_length, um

N, P = Polarity.N, Polarity.P

# the least ratio of the boost capacitor to the switch's gate capacitance
BOOST_OVER_GATE = 3


@dataclass(frozen=True)
class GateSizes:
    """The NMOS and PMOS of a transmission gate, a unit and a finger count each."""

    n: MosUnit
    p: MosUnit
    n_fingers: int = 1
    p_fingers: int = 1

    def check(self, owner: str, key: str, pdk: Pdk) -> None:
        self.n.check(owner, f"{key}.n", pdk)
        self.p.check(owner, f"{key}.p", pdk)
        check_count(owner, f"{key}.n_fingers", self.n_fingers, 1)
        check_count(owner, f"{key}.p_fingers", self.p_fingers, 1)


def gate_pair(pdk: Pdk, name: str, a: str, b: str, on: str, off: str,
              switch: GateSizes) -> list[Device]:
    """Transmission gate from a to b, on while `on` is high and `off` low."""
    return [mos(pdk, f"{name}N", N, (a, on, b, "VSS"), switch.n, switch.n_fingers),
            mos(pdk, f"{name}P", P, (a, off, b, "VDD"), switch.p, switch.p_fingers)]


def gates(n_um: float, p_um: float, n_fingers: int = 1, p_fingers: int = 1,
          l_um: float = 0.15) -> GateSizes:
    """Transmission-gate sizes in um, both devices of one length."""
    return GateSizes(MosUnit(um(n_um), um(l_um)), MosUnit(um(p_um), um(l_um)),
                     n_fingers, p_fingers)


# ============================================================================
# bootstrap_switch
# ============================================================================

@dataclass(frozen=True)
class BootstrapSwitch:
    """NMOS input switch whose gate rides VDD above its input while CK is high.

    With CK low the boost capacitor's bottom plate A is grounded and its top
    plate B charged to VDD, and the switch gate GATE is pulled down through a
    cascode that keeps its lower device within VDD. With CK high, X is pulled
    to A, so the PMOS from B to GATE turns on, GATE rises, the device on GATE
    joins A to the input, and GATE settles at the input plus VDD times the
    capacitor's share. No device sees more than VDD between two terminals but
    the switch's own channel. GATE is a labelled net for benches that hold it.
    """

    pdk: Pdk
    switch: MosUnit = field(default_factory=lambda: MosUnit(um(5), um(0.15)))
    switch_fingers: int = 2
    device: MosUnit = field(default_factory=lambda: MosUnit(um(1), um(0.15)))
    boost: Length = field(default_factory=lambda: um(10))
    name: str = "bootstrap_switch"

    ports: ClassVar[tuple[str, ...]] = ("VIN", "VOUT", "CK", "CKB", "VDD", "VSS")

    def __post_init__(self) -> None:
        owner = type(self).__name__
        self.switch.check(owner, "switch", self.pdk)
        self.device.check(owner, "device", self.pdk)
        check_count(owner, "switch_fingers", self.switch_fingers, 1)
        check_length(owner, "boost", self.boost, self.pdk.rule("mim.width"), self.pdk.grid_nm)
        boost, gate = self.boost_ff(), self.switch_gate_ff()
        if boost < BOOST_OVER_GATE * gate:
            raise UnitError(f"{owner}.boost: {self.boost.um:g} um gives {boost:.1f} fF, less "
                            f"than {BOOST_OVER_GATE} times the switch's gate capacitance "
                            f"of {gate:.1f} fF")

    def boost_ff(self) -> float:
        """Nominal capacitance of the boost capacitor, in fF."""
        return mim_ff(self.pdk, self.boost)

    def switch_gate_ff(self) -> float:
        """Hand figure of the switch's gate capacitance in its linear region, fF."""
        return gate_ff(self.pdk, self.switch, self.switch_fingers)

    def circuit(self) -> Subckt:
        pdk, unit = self.pdk, self.device
        subckt = Subckt(self.name, self.ports)
        subckt.add(mos(pdk, "MS", N, ("VIN", "GATE", "VOUT", "VSS"), self.switch,
                       self.switch_fingers))
        subckt.add(mim(pdk, "CB", "B", "A", self.boost))

        # CK low: A to ground, B to VDD, X to VDD, GATE down through a cascode
        subckt.add(mos(pdk, "MNA", N, ("A", "CKB", "VSS", "VSS"), unit))
        subckt.add(mos(pdk, "MPB", P, ("VDD", "GATE", "B", "B"), unit))
        subckt.add(mos(pdk, "MPX", P, ("X", "CK", "VDD", "VDD"), unit))
        subckt.add(mos(pdk, "MNGC", N, ("GATE", "VDD", "GC", "VSS"), unit))
        subckt.add(mos(pdk, "MNG", N, ("GC", "CKB", "VSS", "VSS"), unit))

        # CK high: X to A, B onto GATE, the input onto A
        subckt.add(mos(pdk, "MNX", N, ("X", "CK", "A", "VSS"), unit))
        subckt.add(mos(pdk, "MNXG", N, ("X", "GATE", "A", "VSS"), unit))
        subckt.add(mos(pdk, "MPG", P, ("GATE", "X", "B", "B"), unit))
        subckt.add(mos(pdk, "MNIN", N, ("VIN", "GATE", "A", "VSS"), unit))
        return subckt


# ============================================================================
# sampler
# ============================================================================

@dataclass(frozen=True)
class Sampler:
    """Bottom-plate sampler of both sides with the flip and DAC switches.

    In P1 each capacitor's bottom plate follows its side's input through a
    bootstrapped switch, and the summing node, on the top plates, sits at
    VCMI. P1E opens the summing node's switch first, which sets the sampling
    instant. In P2, C2's bottom plate goes to its own side's output (the
    flip), which the OTA drives from the other summing node's input, and C1's
    to VREFP, VCM or VREFN, as the DAC controls UP, MID and DN choose; side N
    takes VREFN on UP and VREFP on DN. C1 and C2 are four unit capacitors each.

    The flip and middle-level switches are bootstrapped like the input
    switches. The output crosses the middle of the supply, where a
    transmission gate at ss and -40 C conducts about 6 uS per um of each
    device (1.0 V), and the flip switch sits inside the amplifier's
    feedback. At VCM both devices of a gate have less than 0.9 V of drive,
    and none at all on a 1.62 V supply.

    The outputs are joined through the reset switch during P1. The OTA is
    then in open loop with both inputs on VCMI, and its offset alone would
    drive the outputs apart to the rails, from which P2 would start.

    With boosted_summing the summing node's switch is the bootstrapped switch
    too, with VCMI on its input side, where a transmission gate's PMOS
    would give most of the sampled noise at more than 4kT gds.
    """

    pdk: Pdk
    input_switch: BootstrapSwitch
    unit: Length = field(default_factory=lambda: um(5))
    units: int = 4
    summing: GateSizes = field(default_factory=lambda: gates(2, 4, 1, 4))
    level: GateSizes = field(default_factory=lambda: gates(2, 6))
    reset: GateSizes = field(default_factory=lambda: gates(4, 4))
    boosted_summing: bool = False
    name: str = "sampler"

    ports: ClassVar[tuple[str, ...]] = (
        "VINP", "VINN", "SUMP", "SUMN", "OUTP", "OUTN", "VCMI", "VCM", "VREFP", "VREFN",
        "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "UP", "UPB", "MID", "MIDB", "DN", "DNB",
        "VDD", "VSS")

    def __post_init__(self) -> None:
        owner = type(self).__name__
        check_length(owner, "unit", self.unit, self.pdk.rule("mim.width"), self.pdk.grid_nm)
        check_count(owner, "units", self.units, 1)
        for key in ("summing", "level", "reset"):
            getattr(self, key).check(owner, key, self.pdk)

    def side_ff(self) -> float:
        """Nominal sampling capacitance of one side, C1 and C2, in fF."""
        return 2 * self.units * mim_ff(self.pdk, self.unit)

    def control_loads_ff(self) -> dict[str, float]:
        """Gate capacitance on each DAC control, both sides, by hand, in fF."""
        loads = {}
        for control in ("UP", "DN"):
            loads[control] = 2 * gate_ff(self.pdk, self.level.n, self.level.n_fingers)
            loads[f"{control}B"] = 2 * gate_ff(self.pdk, self.level.p, self.level.p_fingers)
        # a bootstrapped switch's CK and CKB each take two of its small devices
        loads["MID"] = loads["MIDB"] = 2 * 2 * gate_ff(self.pdk, self.input_switch.device)
        return loads

    def switches(self) -> tuple[str, ...]:
        """Instance names of the bootstrapped switches that are on while the
        sample is taken: the input switches of C1 and C2 of each side, and
        the summing switches when they are bootstrapped."""
        caps = ("B1", "B2", "S") if self.boosted_summing else ("B1", "B2")
        return tuple(f"S{cap}{side}" for side in "PN" for cap in caps)

    def circuit(self) -> Subckt:
        pdk = self.pdk
        subckt = Subckt(self.name, self.ports)
        subckt.children.append(self.input_switch.circuit())
        # side P samples VINP onto SUMP and flips onto OUTP in P2, side N the reverse
        sides = (("P", "VINP", "SUMP", "OUTP", "VREFP", "VREFN"),
                 ("N", "VINN", "SUMN", "OUTN", "VREFN", "VREFP"))
        for side, vin, summing, out, up, down in sides:
            c1, c2 = f"B1{side}", f"B2{side}"
            for cap in (c1, c2):
                subckt.instances.append(Instance(f"S{cap}", self.input_switch.name,
                                                 (vin, cap, "P1", "P1B", "VDD", "VSS")))
                for index in range(self.units):
                    subckt.add(mim(pdk, f"C{cap}_{index}", summing, cap, self.unit))
            subckt.instances.append(Instance(f"SF{side}", self.input_switch.name,
                                             (out, c2, "P2", "P2B", "VDD", "VSS")))
            subckt.instances.append(Instance(f"SM{side}", self.input_switch.name,
                                             ("VCM", c1, "MID", "MIDB", "VDD", "VSS")))
            if self.boosted_summing:
                subckt.instances.append(Instance(f"SS{side}", self.input_switch.name,
                                                 ("VCMI", summing, "P1E", "P1EB", "VDD", "VSS")))
            else:
                for device in gate_pair(pdk, f"SS{side}", summing, "VCMI", "P1E", "P1EB",
                                        self.summing):
                    subckt.add(device)
            for device in (gate_pair(pdk, f"SU{side}", c1, up, "UP", "UPB", self.level)
                           + gate_pair(pdk, f"SD{side}", c1, down, "DN", "DNB", self.level)):
                subckt.add(device)
        for device in gate_pair(pdk, "SR", "OUTP", "OUTN", "P1", "P1B", self.reset):
            subckt.add(device)
        return subckt


def sampler_cells(pdk: Pdk) -> Sampler:
    """The sampler at the sizes the stage uses.

    On SG13G2 the unit is 5.8 um for about 50 fF of cap_cmim, the switches
    take the kit's 0.13 um length, the boost capacitor is larger for the
    thicker gate oxide's load, and the summing switch is bootstrapped.
    """
    if pdk.name != "sg13g2":
        return Sampler(pdk, BootstrapSwitch(pdk))
    switch = BootstrapSwitch(pdk, switch=MosUnit(um(5), um(0.13)),
                             device=MosUnit(um(1), um(0.13)), boost=um(14))
    return Sampler(pdk, switch, unit=um(5.8), boosted_summing=True)
