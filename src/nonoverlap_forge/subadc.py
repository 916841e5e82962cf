# ----------------------------------------------------------------------------
# subadc.py : clocked comparator, the sub-ADC with its C onto 3C networks, DAC
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from .clock import Inverter, Nor2, clock_cells
from .devices import MosUnit, Polarity, gate_ff, mim, mim_ff, mos
from .netlist import Instance, Subckt
from .pdk import Pdk
from .sampler import GateSizes, gate_pair, gates
from .units import Length, UnitError, check_count, check_length, um

N, P = Polarity.N, Polarity.P

# 4C against the comparator's input capacitance Cp, at least (architecture,
# section 3.3, item 7: the offset is attenuated by 4C / (4C + Cp))
FOUR_C_OVER_CP = 5.7


# ============================================================================
# comparator
# ============================================================================

@dataclass(frozen=True)
class Comparator:
    """StrongARM latch with a set-reset latch on its outputs.

    While CK is low the PMOS resets hold both latch outputs ON and OP and both
    input pair drains at VDD, and the set-reset latch holds the last
    decision. EN turns the tail on before CK rises, so that the pair carries
    its current through the resets and has its channels when the latch is
    released. When CK rises the drains fall, the side with the higher gate
    first, the cross-coupled inverters regenerate, and one latch output
    falls: ON when INP is higher, which sets OUTP high.

    The inputs of the sub-ADC's comparators are floating charge-sharing
    nodes, tied to the stage input only through switches of a few kohm at
    ss_cold. A tail that turned on with CK kicked the input whose device
    formed its channel first by more than the other, and the switches'
    resistance, unequal at the two inputs' levels, turned the common kick
    into a differential one: the thresholds moved outward by 39 mV at tt and
    66 mV at ss_cold. With the channels formed tens of ns earlier, on EN, the
    kick settles through the switches before the decision. ON and OP each
    drive one NOR gate, so that their loads do not depend on the state that
    the set-reset latch holds.

    The resets cannot hold ON and OP at VDD against the tail's current, and
    the lower of the two fell to 0.2 to 0.45 V during tracking, below the
    gates' threshold, so the set inputs are taken only while CK is high
    (NOR with CK inverted); otherwise the decisions and the code toggled in
    P1.
    """

    pdk: Pdk
    pair: MosUnit = field(default_factory=lambda: MosUnit(um(2), um(0.3)))
    pair_fingers: int = 2
    tail: MosUnit = field(default_factory=lambda: MosUnit(um(2), um(0.15)))
    tail_fingers: int = 1
    latch_n: MosUnit = field(default_factory=lambda: MosUnit(um(1), um(0.15)))
    latch_p: MosUnit = field(default_factory=lambda: MosUnit(um(1), um(0.15)))
    latch_fingers: int = 2
    reset: MosUnit = field(default_factory=lambda: MosUnit(um(0.84), um(0.15)))
    buffer: Inverter | None = None
    hold: Nor2 | None = None
    name: str = "comparator"

    ports: ClassVar[tuple[str, ...]] = ("INP", "INN", "CK", "EN", "OUTP", "OUTN", "VDD", "VSS")

    def __post_init__(self) -> None:
        owner = type(self).__name__
        for key in ("pair", "tail", "latch_n", "latch_p", "reset"):
            getattr(self, key).check(owner, key, self.pdk)
        for key in ("pair_fingers", "tail_fingers", "latch_fingers"):
            check_count(owner, key, getattr(self, key), 1)

    @property
    def inverter(self) -> Inverter:
        return self.buffer or Inverter(self.pdk)

    @property
    def nor(self) -> Nor2:
        return self.hold or Nor2(self.pdk)

    def input_ff(self) -> float:
        """Hand figure of one input's capacitance, the pair device's gate in its
        linear region, the most that the charge-sharing node sees."""
        return gate_ff(self.pdk, self.pair, self.pair_fingers)

    def circuit(self) -> Subckt:
        pdk = self.pdk
        subckt = Subckt(self.name, self.ports)
        subckt.children += [self.inverter.circuit(), self.nor.circuit()]
        subckt.instances.append(Instance("IC", self.inverter.name, ("CK", "CKB", "VDD", "VSS")))
        subckt.add(mos(pdk, "MT", N, ("T", "EN", "VSS", "VSS"), self.tail, self.tail_fingers))
        subckt.add(mos(pdk, "M1", N, ("XP", "INP", "T", "VSS"), self.pair, self.pair_fingers))
        subckt.add(mos(pdk, "M2", N, ("XN", "INN", "T", "VSS"), self.pair, self.pair_fingers))
        # cross-coupled inverters: ON above the INP side, OP above the INN side
        subckt.add(mos(pdk, "M3", N, ("ON", "OP", "XP", "VSS"), self.latch_n,
                       self.latch_fingers))
        subckt.add(mos(pdk, "M4", N, ("OP", "ON", "XN", "VSS"), self.latch_n,
                       self.latch_fingers))
        subckt.add(mos(pdk, "M5", P, ("ON", "OP", "VDD", "VDD"), self.latch_p,
                       self.latch_fingers))
        subckt.add(mos(pdk, "M6", P, ("OP", "ON", "VDD", "VDD"), self.latch_p,
                       self.latch_fingers))
        for node in ("ON", "OP", "XP", "XN"):
            subckt.add(mos(pdk, f"MR{node}", P, (node, "CK", "VDD", "VDD"), self.reset))
        # set-reset latch of NOR gates, set while CK is high: a falling ON
        # sets OUTP, a falling OP sets OUTN
        supply = ("VDD", "VSS")
        subckt.instances.append(Instance("BN", self.nor.name, ("ON", "CKB", "SP", *supply)))
        subckt.instances.append(Instance("BP", self.nor.name, ("OP", "CKB", "SN", *supply)))
        subckt.instances.append(Instance("LP", self.nor.name, ("SN", "OUTN", "OUTP", *supply)))
        subckt.instances.append(Instance("LN", self.nor.name, ("SP", "OUTP", "OUTN", *supply)))
        return subckt


# ============================================================================
# subadc
# ============================================================================

@dataclass(frozen=True)
class SubAdc:
    """Two comparators, each behind C onto 3C networks that give +Vref/4 (HI)
    and -Vref/4 (LO).

    While P2 is high, after a delay, each side's C has its bottom plate on a
    reference, its 3C on VCMI, and the comparator input X between them on
    VCMI. Otherwise both bottom plates follow the side's input, so X = VIN -
    (VREF + 3 VCMI) / 4 + VCMI, and the comparator sees the differential input
    less (VREFP - VREFN) / 4 for HI, whose side P takes VREFP, and plus it for
    LO, whose side P takes VREFN. The comparators' tails turn on with
    tracking, they decide two gates after P1EB rises, as P1E falls, and their
    set-reset latches hold the decision through P2.

    X and 3C are reset to VCMI rather than VCM, through gates whose PMOS has
    VCMI of drive whatever the supply. At VCM neither device of a gate
    conducted at ss, -40 C and 1.62 V, the reset was left incomplete, and a
    threshold moved by 100 to 200 mV with the input of the conversion before.
    The latch waits two gates after P1EB, so that its kick reaches the input
    after the summing node's switch has opened.

    The bottom plates follow the input until P2 rises, not only through P1:
    P1 falls about 0.1 ns after P1EB rises, and its switches' charge would
    reach X while the comparators regenerate. The reference switches close
    on P2 delayed by two slow inverters, after the input switches have
    opened, and open before them again, because the input switches take P2
    after two more inverters through a NOR.
    """

    pdk: Pdk
    comparator: Comparator
    gate: Inverter
    slow: Inverter
    nor: Nor2
    unit: Length = field(default_factory=lambda: um(2.8))
    three: int = 3                    # units of the larger capacitor
    switch: GateSizes = field(default_factory=lambda: gates(1, 2))
    # the input switches, PMOS three times the NMOS so that their conductance
    # is nearly flat over the input range and the two sides match
    track: GateSizes = field(default_factory=lambda: gates(2, 6))
    name: str = "subadc"

    ports: ClassVar[tuple[str, ...]] = (
        "VINP", "VINN", "VREFP", "VREFN", "VCMI", "P1EB", "P2", "HI", "HIB", "LO", "LOB",
        "VDD", "VSS")

    def __post_init__(self) -> None:
        owner = type(self).__name__
        check_length(owner, "unit", self.unit, self.pdk.rule("mim.width"), self.pdk.grid_nm)
        check_count(owner, "three", self.three, 1)
        self.switch.check(owner, "switch", self.pdk)
        self.track.check(owner, "track", self.pdk)
        four_c, cp = self.four_c_ff(), self.comparator.input_ff()
        if four_c < FOUR_C_OVER_CP * cp:
            raise UnitError(f"{owner}.unit: {self.unit.um:g} um gives 4C of {four_c:.1f} fF, "
                            f"less than {FOUR_C_OVER_CP} times the comparator's input "
                            f"of {cp:.1f} fF")

    def unit_ff(self) -> float:
        return mim_ff(self.pdk, self.unit)

    def four_c_ff(self) -> float:
        """C and the larger capacitor together, nominal, in fF."""
        return (1 + self.three) * self.unit_ff()

    def threshold_share(self) -> float:
        """The share of (VREF - VCM) that shifts the comparator input, C / (C + 3C)."""
        return 1 / (1 + self.three)

    def circuit(self) -> Subckt:
        pdk = self.pdk
        subckt = Subckt(self.name, self.ports)
        subckt.children.append(self.comparator.circuit())
        cells: dict[str, Inverter | Nor2] = {
            self.gate.name: self.gate, self.slow.name: self.slow, self.nor.name: self.nor}
        subckt.children += [cell.circuit() for cell in cells.values()]
        supply = ("VDD", "VSS")

        def inverter(name: str, cell: Inverter, a: str, y: str) -> None:
            subckt.instances.append(Instance(name, cell.name, (a, y, *supply)))

        # references on P2 after two slow inverters (REF), the input otherwise
        # and only once P2 has passed two more inverters (TRK)
        inverter("IR1", self.slow, "P2", "REFB")
        inverter("IR2", self.slow, "REFB", "REF")
        inverter("IR3", self.gate, "REF", "REFD")
        inverter("IR4", self.gate, "REFD", "REFDD")
        subckt.instances.append(Instance("NT", self.nor.name, ("P2", "REFDD", "TRK", *supply)))
        inverter("IT", self.gate, "TRK", "TRKB")
        inverter("IL1", self.gate, "P1EB", "LATB")
        inverter("IL2", self.gate, "LATB", "LAT")
        # comparator, its outputs, and the reference on C of side P and side N
        for key, out, outb, ref_p, ref_n in (("H", "HI", "HIB", "VREFP", "VREFN"),
                                             ("L", "LO", "LOB", "VREFN", "VREFP")):
            for side, vin, ref in (("P", "VINP", ref_p), ("N", "VINN", ref_n)):
                x, bc, b3 = f"X{key}{side}", f"BC{key}{side}", f"B3{key}{side}"
                subckt.add(mim(pdk, f"C{key}{side}", x, bc, self.unit))
                for index in range(self.three):
                    subckt.add(mim(pdk, f"C3{key}{side}_{index}", x, b3, self.unit))
                for device in (
                        gate_pair(pdk, f"SIC{key}{side}", vin, bc, "TRK", "TRKB", self.track)
                        + gate_pair(pdk, f"SI3{key}{side}", vin, b3, "TRK", "TRKB", self.track)
                        + gate_pair(pdk, f"SRC{key}{side}", bc, ref, "REF", "REFB", self.switch)
                        + gate_pair(pdk, f"SR3{key}{side}", b3, "VCMI", "REF", "REFB", self.switch)
                        + gate_pair(pdk, f"SX{key}{side}", x, "VCMI", "REF", "REFB", self.switch)):
                    subckt.add(device)
            subckt.instances.append(Instance(
                f"K{key}", self.comparator.name, (f"X{key}P", f"X{key}N", "LAT", "TRK", out,
                                                  outb, *supply)))
        return subckt


# ============================================================================
# dac
# ============================================================================

@dataclass(frozen=True)
class Dac:
    """The comparators' decisions with P2 into the level switches' controls and
    the code D1 D0 (first reference, section 4, table 1).

    HI (above +Vref/4) gives code 10 and UP, HI low with LO (above -Vref/4)
    code 01 and MID, and neither code 00 and DN. UP, MID and DN are on only in
    P2. DN also needs HI low, so that a decision pair that no input gives (HI
    without LO) turns on UP alone and never two levels at once. D1 and D0
    follow the held decisions and are valid through P2.
    """

    pdk: Pdk
    gate: Inverter
    nor: Nor2
    driver: Inverter
    name: str = "dac"

    ports: ClassVar[tuple[str, ...]] = (
        "HI", "HIB", "LO", "LOB", "P2B", "UP", "UPB", "MID", "MIDB", "DN", "DNB", "D1", "D0",
        "VDD", "VSS")

    def circuit(self) -> Subckt:
        subckt = Subckt(self.name, self.ports)
        cells: dict[str, Inverter | Nor2] = {
            self.gate.name: self.gate, self.nor.name: self.nor, self.driver.name: self.driver}
        subckt.children += [cell.circuit() for cell in cells.values()]
        supply = ("VDD", "VSS")

        def nor(name: str, a: str, b: str, y: str) -> None:
            subckt.instances.append(Instance(name, self.nor.name, (a, b, y, *supply)))

        def inverter(name: str, cell: Inverter, a: str, y: str) -> None:
            subckt.instances.append(Instance(name, cell.name, (a, y, *supply)))

        # decisions: middle = LO and not HI, low = neither
        nor("NM", "LOB", "HI", "MD")
        nor("NL", "LO", "HI", "LD")
        inverter("IM", self.gate, "MD", "MDB")
        inverter("IL", self.gate, "LD", "LDB")
        # levels in P2, each through a driver pair for the switch gates
        for level, decision_b in (("UP", "HIB"), ("MID", "MDB"), ("DN", "LDB")):
            nor(f"N{level}", "P2B", decision_b, f"{level}I")
            inverter(f"I{level}A", self.driver, f"{level}I", f"{level}B")
            inverter(f"I{level}B", self.driver, f"{level}B", level)
        # code: D1 = HI, D0 = middle
        inverter("ID1A", self.gate, "HI", "D1B")
        inverter("ID1B", self.driver, "D1B", "D1")
        inverter("ID0B", self.driver, "MDB", "D0")
        return subckt


def least_unit(pdk: Pdk, comparator: Comparator, units: int = 4) -> Length:
    """The least unit side, in steps of 0.1 um from the kit's least MIM width,
    whose units together reach FOUR_C_OVER_CP times the comparator's input
    capacitance."""
    need = FOUR_C_OVER_CP * comparator.input_ff()
    side = max(pdk.rule("mim.width").nm, 100)
    while units * mim_ff(pdk, um(side / 1000)) < need:
        side += 100
    return um(side / 1000)


def subadc_cells(pdk: Pdk) -> tuple[SubAdc, Dac]:
    """The sub-ADC and DAC at the sizes the stage uses, with the clock
    generator's gates. The unit capacitor is the least that keeps 4C at
    FOUR_C_OVER_CP times the comparator's input (2.8 um on SKY130)."""
    clock = clock_cells(pdk)
    driver = Inverter(pdk, MosUnit(um(2), um(0.15)), MosUnit(um(4), um(0.15)), name="inv_dac")
    comparator = Comparator(pdk, buffer=clock.gate, hold=clock.nor)
    return (SubAdc(pdk, comparator, clock.gate, clock.slow, clock.nor,
                   unit=least_unit(pdk, comparator)),
            Dac(pdk, clock.gate, clock.nor, driver))
