# ----------------------------------------------------------------------------
# ota.py : bias and OTA, their circuits and drawings
# ----------------------------------------------------------------------------
from __future__ import annotations

from collections.abc import Callable, Mapping
from dataclasses import dataclass, field, replace
from types import MappingProxyType
from typing import ClassVar

from .devices import (DrawnBank, MosRow, MosUnit, Pen, Polarity, draw_bank, mim, mos, snap,
                      draw_tap_ring, striped, tap_ring_width, via1, via2, via3)
from .geometry import Box, Cell, GeometryError
from .netlist import Device, Instance, Subckt, inner_name
from .pdk import Pdk
from .route import jumper, stub, track, track_pitch, track_width
from .primitives import DiffPairCC, MirrorCascode
from .units import Amperes, Length, UnitError, check_count, check_length, um

N, P = Polarity.N, Polarity.P

# Layout spacings in nm
BANK_GAP     = 1500       # ring to ring between banks
CAP_GAP      = 2000       # switch banks to the CMFB capacitors
CHANNEL_GAP  = 1200       # outermost ring to the first track
PAIR_JUMP    = 1500       # a drain jumper off the pair's middle
GATE_TAP     = 800        # a gate jumper in from its bus's end
RING_MARGIN  = 500        # outermost shape to the block's ring
TAB_OFFSET   = 600        # bottom-plate tab above the plate's lower edge
# The supply tracks of the left channel are wide. At one via pad's width the
# VDD track between the two PMOS banks put 2.4 mV between their sources,
# which the stage extracted with resistance showed as a 7.9 mV residue
# offset. Kept under 3 um, above which met3 needs wider spacing.
RAIL_WIDTH   = 2800
RAILS        = ("VDD", "VSS")


@dataclass(frozen=True)
class Stacked:
    """A device that must stay saturated: its path below the block and its polarity."""

    path: str
    polarity: Polarity


@dataclass(frozen=True)
class SignalDevice:
    """A device of one side's signal path: its role, path, polarity and the count of
    identical devices that its operating point stands for."""

    role: str
    path: str
    polarity: Polarity
    count: int = 1


@dataclass(frozen=True)
class AmplifyLoad:
    """Load on each OTA output in the amplify phase, item by item, in fF."""

    next_sampling_ff: float = 400.0     # next stage's C1 + C2
    next_subadc_ff: float = 124.0       # next sub-ADC's 2 x 4C
    wiring_ff: float = 40.0             # drains and wiring
    c1_ff: float = 200.0
    c2_ff: float = 200.0
    feedback_ff: float = 110.0          # (1 - beta) C2, when C1 and C2 are not drawn
    settling_ff: float = 850.0          # whole amplify-phase load of the settling budget
    summing_ff: float = 10.0            # summing-node wiring

    @property
    def closed_loop_ff(self) -> float:
        return self.next_sampling_ff + self.next_subadc_ff + self.wiring_ff

    @property
    def open_loop_ff(self) -> float:
        return self.closed_loop_ff + self.feedback_ff


def stacked_devices(pdk: Pdk, subckt: Subckt, prefix: str = "",
                    switches: tuple[str, ...] = ()) -> list[Stacked]:
    """Every MOS device of subckt and its children but switches and shorted dummies,
    by its ngspice path."""
    found = []
    for device in subckt.devices:
        if device.model not in (pdk.nmos, pdk.pmos) or device.name.startswith(switches):
            continue
        if device.nets[0] == device.nets[2]:
            continue
        polarity = P if device.model == pdk.pmos else N
        found.append(Stacked(f"{prefix}x{device.name.lower()}", polarity))
    children = {child.name: child for child in subckt.children}
    for instance in subckt.instances:
        found += stacked_devices(pdk, children[instance.subckt],
                                 f"{prefix}x{instance.name.lower()}.", switches)
    return found


# ============================================================================
# bias
# ============================================================================

@dataclass(frozen=True)
class Bias:
    """IBIAS to the OTA's gate voltages VBN, VBNC, VBP and VBPC.

    IBIAS sets the unit current in a plain diode, whose simple mirrors pull it
    from the PMOS mirror's input stack and from the VBPC diode. The PMOS
    cascode mirror pushes it into the NMOS mirror's input stack and the VBNC
    diode. The chain has no loop, so it has no zero-current state.
    """

    pdk: Pdk
    n_unit: MosUnit = field(default_factory=lambda: MosUnit(um(4), um(1)))
    n_cascode: MosUnit = field(default_factory=lambda: MosUnit(um(4), um(0.5)))
    p_unit: MosUnit = field(default_factory=lambda: MosUnit(um(8), um(1)))
    p_cascode: MosUnit = field(default_factory=lambda: MosUnit(um(8), um(0.5)))
    n_cascode_bias: MosUnit = field(default_factory=lambda: MosUnit(um(0.8), um(1)))
    p_cascode_bias: MosUnit = field(default_factory=lambda: MosUnit(um(2), um(1)))
    branch_fingers: int = 2
    current: Amperes = Amperes(10e-6)
    cascode_mirrors: bool = True
    name: str = "bias"

    ports: ClassVar[tuple[str, ...]] = ("IBIAS", "VBN", "VBNC", "VBP", "VBPC", "VDD", "VSS")

    def __post_init__(self) -> None:
        owner = type(self).__name__
        for key in ("n_unit", "n_cascode", "p_unit", "p_cascode", "n_cascode_bias",
                    "p_cascode_bias"):
            getattr(self, key).check(owner, key, self.pdk)
        check_count(owner, "branch_fingers", self.branch_fingers, 1)
        if not 0 < self.current < 1e-3:
            raise UnitError(f"{owner}.current = {self.current}: outside 0 to 1 mA")

    @property
    def finger_current(self) -> float:
        return self.current / self.branch_fingers

    def p_mirror(self) -> MirrorCascode:
        mirror = MirrorCascode(self.pdk, P, self.p_unit, self.p_cascode, self.branch_fingers,
                               (self.branch_fingers, self.branch_fingers))
        return replace(mirror, name=inner_name(mirror.name, mirror))

    def n_mirror(self) -> MirrorCascode:
        mirror = MirrorCascode(self.pdk, N, self.n_unit, self.n_cascode, self.branch_fingers)
        return replace(mirror, name=inner_name(mirror.name, mirror))

    def circuit(self) -> Subckt:
        pdk, fingers = self.pdk, self.branch_fingers
        subckt = Subckt(self.name, self.ports)

        # reference diode and its simple mirrors
        subckt.add(mos(pdk, "MREF", N, ("IBIAS", "IBIAS", "VSS", "VSS"), self.n_unit, fingers))
        subckt.add(mos(pdk, "MPULLP", N, ("VBP", "IBIAS", "VSS", "VSS"), self.n_unit, fingers))
        subckt.add(mos(pdk, "MPULLC", N, ("VBPC", "IBIAS", "VSS", "VSS"), self.n_unit, fingers))

        # PMOS and NMOS mirrors: wide-swing cascode mirrors, or plain diodes and
        # simple mirrors where a cascode's Vds does not fit under the diode's Vgs
        p_mirror, n_mirror = self.p_mirror(), self.n_mirror()
        if self.cascode_mirrors:
            subckt.children += [p_mirror.circuit(), n_mirror.circuit()]
            subckt.instances.append(Instance("PM", p_mirror.name,
                                             ("VBP", "VBPC", "VBN", "VBNC", "VDD", "VDD")))
            subckt.instances.append(Instance("NM", n_mirror.name,
                                             ("VBN", "VBNC", "VSS", "VSS")))
        else:
            subckt.add(mos(pdk, "MPD", P, ("VBP", "VBP", "VDD", "VDD"), self.p_unit, fingers))
            subckt.add(mos(pdk, "MPN", P, ("VBN", "VBP", "VDD", "VDD"), self.p_unit, fingers))
            subckt.add(mos(pdk, "MPNC", P, ("VBNC", "VBP", "VDD", "VDD"), self.p_unit, fingers))
            subckt.add(mos(pdk, "MND", N, ("VBN", "VBN", "VSS", "VSS"), self.n_unit, fingers))

        # cascode biases
        subckt.add(mos(pdk, "MPCB", P, ("VBPC", "VBPC", "VDD", "VDD"), self.p_cascode_bias))
        subckt.add(mos(pdk, "MNCB", N, ("VBNC", "VBNC", "VSS", "VSS"), self.n_cascode_bias))
        return subckt

    def stacked(self) -> list[Stacked]:
        return stacked_devices(self.pdk, self.circuit())

    # ------------------------------------------------------------------------
    # layout
    # ------------------------------------------------------------------------

    # channel tracks from the blocks outwards, VSS beside the block's ring
    track_nets: ClassVar[tuple[str, ...]] = ("IBIAS", "VBP", "VBPC", "VBN", "VBNC", "VDD",
                                             "VSS")

    def directions(self) -> dict[str, str]:
        return {"IBIAS": "INPUT", **{net: "OUTPUT" for net in ("VBN", "VBNC", "VBP", "VBPC")}}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    def banks(self) -> list[tuple[Polarity, list[MosRow]]]:
        """The reference and both pulls in one NMOS row with VSS columns between
        them, the VBNC diode in a row above, and the VBPC diode in a PMOS bank."""
        fingers = self.branch_fingers
        columns: tuple[str, ...] = ("VSS",)
        for net in ("IBIAS", "VBP", "VBPC"):
            columns += striped("VSS", net, fingers)[1:]
        gates = ("IBIAS",) * (3 * fingers)
        n_bias, p_bias = self.n_cascode_bias, self.p_cascode_bias
        nmos = [MosRow(N, self.n_unit.w.nm, self.n_unit.l.nm, columns, gates),
                MosRow(N, n_bias.w.nm, n_bias.l.nm, ("VBNC", "VSS"), ("VBNC",))]
        pmos = [MosRow(P, p_bias.w.nm, p_bias.l.nm, ("VBPC", "VDD"), ("VBPC",))]
        return [(N, nmos), (P, pmos)]

    def layout(self) -> Cell:
        pdk = self.pdk
        grid = pdk.grid_nm
        if not self.cascode_mirrors:
            raise GeometryError(f"{self.name}: drawn with cascode mirrors only")
        if self.branch_fingers % 2:
            raise GeometryError(f"{self.name}.branch_fingers = {self.branch_fingers}: must be "
                                "even to share VSS columns in one row")
        cell = Cell(pdk, self.name)
        pen = Pen(cell)
        ring_half = tap_ring_width(pdk) // 2
        via_reach = pdk.nm("via.size") // 2 + pdk.nm("met1.via.one")
        # a stub's half height and its spacing
        clear = pdk.nm("met2.space") + pdk.nm("via2.size") // 2 + pdk.nm("met2.via2.one")

        # banks from the bottom up, NMOS first
        banks = []
        y = 0
        for polarity, rows in self.banks():
            drawn = draw_bank(pen, polarity, rows, 0, y)
            banks.append((polarity, drawn))
            y = drawn.outer.y1 + BANK_GAP
        left_edge = min(drawn.outer.x0 for _, drawn in banks)

        # channel left of the blocks
        pitch = track_pitch(pen)
        x_track = {net: left_edge - CHANNEL_GAP - index * pitch
                   for index, net in enumerate(self.track_nets)}
        ys: dict[str, list[int]] = {net: [] for net in self.track_nets}

        def reach(x: int, net: str, y: int) -> None:
            stub(pen, x, x_track[net], y)
            ys[net].append(y)

        for polarity, drawn in banks:
            for net, y_port in drawn.left:
                reach(drawn.x_left, net, y_port)
            x, y_ring = drawn.outer.x0 + ring_half, drawn.outer.y0 + ring_half
            via1(pen, x, y_ring)
            reach(x, "VSS" if polarity is N else "VDD", y_ring)

        # mirrors above the banks, NMOS first, their left edges on the banks'
        mirrors = ((self.n_mirror(), {"IN": "VBN", "CASC": "VBNC", "S": "VSS", "B": "VSS"}),
                   (self.p_mirror(), {"IN": "VBP", "CASC": "VBPC", "OUT1": "VBN",
                                      "OUT2": "VBNC", "S": "VDD", "B": "VDD"}))
        for mirror, nets in mirrors:
            child = mirror.layout()
            placed = cell.place(child, left_edge - child.bbox().x0, y - child.bbox().y0)
            connector = next(pin.box for pin in placed if pin.net == "IN")
            for pin in placed:
                net, box = nets[pin.net], pin.box
                y_pin = snap(box.cy, grid)
                if pin.layer == "met2":
                    reach(box.cx, net, y_pin)
                    continue
                x = box.x0 + (ring_half if pin.net == "B" else via_reach)
                via1(pen, x, y_pin)
                crossing = (x > connector.x0 - clear
                            and connector.y0 - clear < y_pin < connector.y1 + clear)
                if crossing:
                    # a stub would cross the IN connector's met2: over it in met4
                    jumper(pen, x, x_track[net], y_pin)
                    ys[net].append(y_pin)
                else:
                    reach(x, net, y_pin)
            y = cell.bbox().y1 + BANK_GAP

        # tracks, a pin on each
        for net in self.track_nets:
            cell.pin(net, "met3", track(pen, x_track[net], min(ys[net]), max(ys[net])))

        # ring round the whole block, tied to the VSS track at its lowest stub; its
        # implant must clear that of the NMOS bank's ring below, hence the wider margin
        implant = 2 * pdk.nm("implant.diff") + pdk.nm("implant.space")
        inner = cell.bbox().grow(max(RING_MARGIN, implant))
        inner = inner.on_grid(grid)
        draw_tap_ring(pen, inner, N)
        x, y_tie = inner.x0 - ring_half, min(ys["VSS"])
        via1(pen, x, y_tie)
        stub(pen, x, x_track["VSS"], y_tie)
        cell.place_origin()
        return cell


# ============================================================================
# ota
# ============================================================================

@dataclass(frozen=True)
class Boost:
    """Gain boost of a cascode. On the NMOS side a diode-connected NMOS on the
    sink node, fed from VBP, lifts it to Y, the gate of an NMOS common-source
    stage that drives the cascode gate. The sink node settles at the difference
    of the two NMOS gate voltages, which rises with temperature as the sink's
    saturation voltage does, and the cascode's output resistance rises by the
    stage's gain. The PMOS side is the mirror image from the folding node, fed
    from VBN. Feeds and loads are fingers of the bias cell's units."""

    shifter: MosUnit
    amplifier: MosUnit
    shifter_count: int = 1
    amplifier_count: int = 1
    shifter_fingers: int = 2
    load_fingers: int = 2

    def check(self, owner: str, pdk: Pdk) -> None:
        self.shifter.check(owner, "boost.shifter", pdk)
        self.amplifier.check(owner, "boost.amplifier", pdk)
        for key in ("shifter_count", "amplifier_count", "shifter_fingers", "load_fingers"):
            check_count(owner, f"boost.{key}", getattr(self, key), 1)


@dataclass(frozen=True)
class Ota:
    """Fully differential folded cascode with cascoded tail and switched-capacitor CMFB.

    The NMOS pair folds into PMOS sources and PMOS cascodes, over NMOS cascodes
    and sinks. Part of each sink has its gate on the CMFB net and the rest on
    VBN, which keeps the CMFB net light. Two sense capacitors join that net to
    the outputs. Two refresh capacitors sit between VCM and VBN during P2 and
    across the sense capacitors during P1, so the output common mode settles
    at VCM plus the sinks' offset from VBN. The CMFB reads the outputs at
    SENSEP and SENSEN, which the stage joins to VOUTP and VOUTN beside the
    load, and a bench can then break both loops at the outputs. Every device
    but the pair and the CMFB switches is a whole number of the bias cell's
    fingers, so the currents follow its unit current.
    """

    pdk: Pdk
    bias: Bias
    pair: DiffPairCC
    tail_fingers: int = 26
    source_fingers: int = 26
    cascode_fingers: int = 13
    sink_fingers: int = 13
    cmfb_fingers: int = 4
    sense: Length = field(default_factory=lambda: um(5))
    refresh: Length = field(default_factory=lambda: um(7))
    switch: MosUnit = field(default_factory=lambda: MosUnit(um(0.42), um(0.15)))
    boost: Boost | None = None
    p_boost: Boost | None = None
    name: str = "ota"

    ports: ClassVar[tuple[str, ...]] = (
        "VINP", "VINN", "VOUTP", "VOUTN", "SENSEP", "SENSEN", "VCM", "VBN", "VBNC", "VBP",
        "VBPC", "P1", "P1B", "P2", "P2B", "VDD", "VSS")

    # CMFB switch clocks, from the banks outwards in the left channel
    clocks: ClassVar[tuple[str, ...]] = ("P1", "P1B", "P2", "P2B")

    # layout halves, CMFB and the clocks on the axis
    mirror_nets: ClassVar[Mapping[str, str]] = MappingProxyType({
        "VINP":  "VINN",   "VINN":  "VINP",
        "F1":    "F2",     "F2":    "F1",
        "VOUTN": "VOUTP",  "VOUTP": "VOUTN",
        "CMFB":  "CMFB",
        **{net: net for net in clocks}})

    # coupling parts of side 1
    coupling_parts: ClassVar[tuple[tuple[str, str], ...]] = (
        ("VOUTN", "VINP"),
        ("VOUTN", "VINN"),
        ("VOUTN", "F1"),
        ("VOUTN", "F2"),
        ("VINP",  "CMFB"),
        *(("VINP", net) for net in clocks))

    def __post_init__(self) -> None:
        owner = type(self).__name__
        for key in ("tail_fingers", "source_fingers", "cascode_fingers", "sink_fingers",
                    "cmfb_fingers"):
            check_count(owner, key, getattr(self, key), 1)
        if self.cmfb_fingers >= self.sink_fingers:
            raise UnitError(f"{owner}.cmfb_fingers = {self.cmfb_fingers}: must be fewer than "
                            f"sink_fingers ({self.sink_fingers}), the rest sit on VBN")
        if self.tail_fingers % 2:
            raise UnitError(f"{owner}.tail_fingers = {self.tail_fingers}: must be even, "
                            "half to each side")
        # a boost's diode draws from the folding node or feeds the sink node
        drawn = self.p_boost.shifter_fingers if self.p_boost is not None else 0
        if self.source_fingers != self.tail_fingers // 2 + self.cascode_fingers + drawn:
            raise UnitError(f"{owner}.source_fingers = {self.source_fingers}: must carry half "
                            f"the tail, the cascode and the boost's diode "
                            f"({self.tail_fingers // 2} + {self.cascode_fingers} + {drawn})")
        shifted = self.boost.shifter_fingers if self.boost is not None else 0
        if self.sink_fingers != self.cascode_fingers + shifted:
            raise UnitError(f"{owner}.sink_fingers = {self.sink_fingers}: must carry the "
                            f"cascode and the boost's diode ({self.cascode_fingers} + {shifted})")
        for key in ("sense", "refresh"):
            check_length(owner, key, getattr(self, key), self.pdk.rule("mim.width"),
                         self.pdk.grid_nm)
        self.switch.check(owner, "switch", self.pdk)
        for boost in (self.boost, self.p_boost):
            if boost is not None:
                boost.check(owner, self.pdk)

    @property
    def tail_current(self) -> float:
        return self.tail_fingers * self.bias.finger_current

    @property
    def branch_current(self) -> float:
        return self.cascode_fingers * self.bias.finger_current

    def _switch(self, name: str, a: str, b: str, phase: str) -> list[Device]:
        return [mos(self.pdk, f"{name}N", N, (a, phase, b, "VSS"), self.switch),
                mos(self.pdk, f"{name}P", P, (a, f"{phase}B", b, "VDD"), self.switch)]

    def _boost(self, side: str, sink: str, gate: str) -> list[Device]:
        """Diode from Y onto the sink node, common-source stage from Y to the gate."""
        assert self.boost is not None
        pdk, boost, unit = self.pdk, self.boost, self.bias.p_unit
        lifted = f"Y{side}"
        return [
            mos(pdk, f"MBD{side}", N, (lifted, lifted, sink, "VSS"), boost.shifter,
                boost.shifter_count),
            mos(pdk, f"MBI{side}", P, (lifted, "VBP", "VDD", "VDD"), unit, boost.shifter_fingers),
            mos(pdk, f"MBA{side}", N, (gate, lifted, "VSS", "VSS"), boost.amplifier,
                boost.amplifier_count),
            mos(pdk, f"MBL{side}", P, (gate, "VBP", "VDD", "VDD"), unit, boost.load_fingers),
        ]

    def _p_boost(self, side: str, fold: str, gate: str) -> list[Device]:
        """Diode from the folding node down to YP, common-source stage from YP to
        the PMOS cascode's gate."""
        assert self.p_boost is not None
        pdk, boost, unit = self.pdk, self.p_boost, self.bias.n_unit
        lowered = f"YP{side}"
        return [
            mos(pdk, f"MPBD{side}", P, (lowered, lowered, fold, "VDD"), boost.shifter,
                boost.shifter_count),
            mos(pdk, f"MPBI{side}", N, (lowered, "VBN", "VSS", "VSS"), unit,
                boost.shifter_fingers),
            mos(pdk, f"MPBA{side}", P, (gate, lowered, "VDD", "VDD"), boost.amplifier,
                boost.amplifier_count),
            mos(pdk, f"MPBL{side}", N, (gate, "VBN", "VSS", "VSS"), unit, boost.load_fingers),
        ]

    def circuit(self) -> Subckt:
        pdk, bias = self.pdk, self.bias
        subckt = Subckt(self.name, self.ports)

        # cascoded tail and input pair
        subckt.add(mos(pdk, "MTAIL", N, ("XT", "VBN", "VSS", "VSS"), bias.n_unit,
                       self.tail_fingers))
        subckt.add(mos(pdk, "MTAILC", N, ("TAIL", "VBNC", "XT", "VSS"), bias.n_cascode,
                       self.tail_fingers))
        subckt.children.append(self.pair.circuit())
        subckt.instances.append(Instance("PAIR", self.pair.name,
                                         ("F1", "F2", "VINP", "VINN", "TAIL", "VSS")))

        # folding branches, side 1 from VINP drives VOUTN
        for side, out in (("1", "VOUTN"), ("2", "VOUTP")):
            fold, sink = f"F{side}", f"S{side}"
            subckt.add(mos(pdk, f"MSRC{side}", P, (fold, "VBP", "VDD", "VDD"), bias.p_unit,
                           self.source_fingers))
            p_gate = "VBPC" if self.p_boost is None else f"GP{side}"
            subckt.add(mos(pdk, f"MPC{side}", P, (out, p_gate, fold, "VDD"), bias.p_cascode,
                           self.cascode_fingers))
            if self.p_boost is not None:
                for device in self._p_boost(side, fold, p_gate):
                    subckt.add(device)
            gate = "VBNC" if self.boost is None else f"G{side}"
            subckt.add(mos(pdk, f"MNC{side}", N, (out, gate, sink, "VSS"), bias.n_cascode,
                           self.cascode_fingers))
            if self.boost is not None:
                for device in self._boost(side, sink, gate):
                    subckt.add(device)
            subckt.add(mos(pdk, f"MSINK{side}", N, (sink, "VBN", "VSS", "VSS"), bias.n_unit,
                           self.sink_fingers - self.cmfb_fingers))
            subckt.add(mos(pdk, f"MSINKC{side}", N, (sink, "CMFB", "VSS", "VSS"), bias.n_unit,
                           self.cmfb_fingers))

        # switched-capacitor CMFB, top plates on the quiet side
        for side, sense in (("1", "SENSEP"), ("2", "SENSEN")):
            near, far = f"RA{side}", f"RB{side}"
            subckt.add(mim(pdk, f"CS{side}", "CMFB", sense, self.sense))
            subckt.add(mim(pdk, f"CR{side}", far, near, self.refresh))
            for device in (self._switch(f"SA{side}", near, sense, "P1")
                           + self._switch(f"SB{side}", far, "CMFB", "P1")
                           + self._switch(f"SC{side}", near, "VCM", "P2")
                           + self._switch(f"SD{side}", far, "VBN", "P2")):
                subckt.add(device)
        return subckt

    def stacked(self) -> list[Stacked]:
        return stacked_devices(self.pdk, self.circuit(), switches=("SA", "SB", "SC", "SD"))

    def signal(self) -> list[SignalDevice]:
        """Side 1 from VINP to VOUTN: pair finger, source, cascodes and both sinks."""
        fingers = [device for device in self.pair.circuit().devices
                   if device.nets[1] == "G1" and "D1" in (device.nets[0], device.nets[2])]
        found = [SignalDevice("pair", f"xpair.x{fingers[0].name.lower()}", N, len(fingers)),
                 SignalDevice("source", "xmsrc1", P), SignalDevice("pcascode", "xmpc1", P),
                 SignalDevice("ncascode", "xmnc1", N), SignalDevice("sink", "xmsink1", N),
                 SignalDevice("sinkc", "xmsinkc1", N)]
        if self.boost is not None:
            found += [SignalDevice("shifter", "xmbd1", N), SignalDevice("feed", "xmbi1", P),
                      SignalDevice("amplifier", "xmba1", N), SignalDevice("load", "xmbl1", P)]
        if self.p_boost is not None:
            found += [SignalDevice("pshifter", "xmpbd1", P), SignalDevice("pfeed", "xmpbi1", N),
                      SignalDevice("pamplifier", "xmpba1", P),
                      SignalDevice("pload", "xmpbl1", N)]
        return found

    # ------------------------------------------------------------------------
    # layout
    # ------------------------------------------------------------------------

    def directions(self) -> dict[str, str]:
        return {"VINP": "INPUT", "VINN": "INPUT", "VOUTP": "OUTPUT", "VOUTN": "OUTPUT",
                **{net: "INPUT" for net in ("P1", "P1B", "P2", "P2B")}}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    def half_nets(self, side: str) -> dict[str, str]:
        """Nets of one side by role: side 1 drives VOUTN and senses SENSEP."""
        output, sense = ("VOUTN", "SENSEP") if side == "1" else ("VOUTP", "SENSEN")
        return {"F": f"F{side}", "S": f"S{side}", "OUT": output, "SENSE": sense,
                "RA": f"RA{side}", "RB": f"RB{side}"}

    def half_banks(self, nets: dict[str, str]) -> list[tuple[Polarity, list[MosRow]]]:
        """Each side's banks from the pair outwards: tail half and NMOS branch,
        PMOS branch, and the CMFB switches of each polarity."""
        bias, half_tail = self.bias, self.tail_fingers // 2
        n_unit, n_casc = bias.n_unit, bias.n_cascode
        p_unit, p_casc = bias.p_unit, bias.p_cascode
        fold, sink, out = nets["F"], nets["S"], nets["OUT"]
        sinks = self.sink_fingers

        def row(polarity: Polarity, unit: MosUnit, columns: tuple[str, ...],
                gates: tuple[str, ...]) -> MosRow:
            return MosRow(polarity, unit.w.nm, unit.l.nm, columns, gates)

        nmos = [row(N, n_unit, striped("VSS", "XT", half_tail), ("VBN",) * half_tail),
                row(N, n_casc, striped("XT", "TAIL", half_tail), ("VBNC",) * half_tail),
                row(N, n_unit, striped("VSS", sink, sinks),
                    ("VBN",) * (sinks - self.cmfb_fingers) + ("CMFB",) * self.cmfb_fingers),
                row(N, n_casc, striped(sink, out, self.cascode_fingers),
                    ("VBNC",) * self.cascode_fingers)]
        halves = [self.source_fingers // 2, self.source_fingers - self.source_fingers // 2]
        pmos = [row(P, p_casc, striped(fold, out, self.cascode_fingers),
                    ("VBPC",) * self.cascode_fingers)]
        pmos += [row(P, p_unit, striped("VDD", fold, count), ("VBP",) * count)
                 for count in halves]
        switches = []
        for polarity, suffix in ((N, ""), (P, "B")):
            switches.append((polarity, [
                row(polarity, self.switch, (nets["SENSE"], nets["RA"]), (f"P1{suffix}",)),
                row(polarity, self.switch, (nets["RA"], "VCM"), (f"P2{suffix}",)),
                row(polarity, self.switch, ("CMFB", nets["RB"]), (f"P1{suffix}",)),
                row(polarity, self.switch, (nets["RB"], "VBN"), (f"P2{suffix}",))]))
        return [(N, nmos), (P, pmos), *switches]

    def layout(self) -> Cell:
        pdk = self.pdk
        grid = pdk.grid_nm
        cell = Cell(pdk, self.name)
        pair = self.pair.layout()
        pair_box = pair.bbox()
        half_height = pair_box.height // 2
        ring_half = tap_ring_width(pdk) // 2
        pitch = track_pitch(Pen(cell))
        clocks = self.clocks
        # the clocks' levels and columns from the inside out, between VSS shields
        nested = ("VSS", *clocks[::-1], "VSS")

        # both halves, side 1 above the axis and side 2 mirrored below it
        halves = []
        for side, pen in (("1", Pen(cell)), ("2", Pen(cell, mirrored=True))):
            nets = self.half_nets(side)
            banks = []
            y = half_height + BANK_GAP
            # the CMFB's floating nets leave right, away from the clocks
            right = frozenset({nets["OUT"], nets["SENSE"], nets["RA"], nets["RB"], "CMFB"})
            for index, (polarity, rows) in enumerate(self.half_banks(nets)):
                drawn = draw_bank(pen, polarity, rows, 0, y, right)
                banks.append((polarity, drawn))
                y = drawn.outer.y1 + BANK_GAP
                if index == 1:
                    # room for the levels between the PMOS bank and the switches
                    y += len(nested) * pitch
            halves.append((side, pen, nets, banks))
        upper = halves[0][3]
        left_edge = min(drawn.outer.x0 for _, drawn in upper)
        right_edge = max(drawn.outer.x1 for _, drawn in upper)

        # CMFB capacitors right of the switch banks
        caps_x = max(drawn.outer.x1 for _, drawn in upper[2:]) + CAP_GAP
        caps_right = caps_x + self.refresh.nm + 2 * pdk.nm("capm.met3")
        right_edge = max(right_edge, caps_right + pdk.nm("capm.met3.space"))

        # the pair on the axis, its left edge on the banks'
        placed = cell.place(pair, left_edge - pair_box.x0, -half_height)
        pins = {net: [pin.box for pin in placed if pin.net == net]
                for net in ("D1", "D2", "G1", "G2", "S")}
        drain = snap(pins["D1"][0].cy + PAIR_JUMP, grid)
        gate = pins["G1"][0].cy
        pair_ring = half_height - ring_half

        # channels: one met3 track a net, left of the banks and right of the outputs
        # The CMFB's floating nets (RA, RB, CMFB) have the right channel to
        # themselves: an unequal coupling of a few fF to a clock and its
        # complement shifts the output common mode by tens of mV.
        left_nets = [*clocks, "VCM", "VBN", "VBNC", "VBP", "VBPC", "VSS", "VDD", "TAIL", "XT",
                     "S", "F", "VIN"]
        right_nets = ["OUT", "SENSE", "RA", "RB", "CMFB"]
        narrow = track_width(Pen(cell))

        def lane(net: str) -> int:
            return RAIL_WIDTH if net in RAILS else narrow

        x_track: dict[str, int] = {}
        x = left_edge - CHANNEL_GAP
        for index, net in enumerate(left_nets):
            if index:
                wider = lane(net) + lane(left_nets[index - 1]) - 2 * narrow
                x -= pitch + -(-wider // (2 * grid)) * grid
            x_track[net] = x
        own = {"OUT", "SENSE", "F", "S", "RA", "RB", "VIN", *clocks}

        # The clocks stop short of the input lines, which cross the left
        # channel on the axis. Each half's clock leaves the channel on a level
        # above the PMOS bank and joins its twin in a column right of the
        # banks. The levels and columns nest, so no clock crosses another.
        # The VSS levels and columns shield them from the banks' outputs and
        # from the right channel, whose CMFB track would otherwise see the
        # outermost clock alone over the whole column (2.4 fF against 0.24 fF
        # to its complement).
        middle = (upper[1][1].outer.y1 + upper[2][1].outer.y0) // 2
        levels = [(net, right_edge + CHANNEL_GAP + index * pitch,
                   snap(middle + (2 * index - len(nested) + 1) * pitch // 2, grid))
                  for index, net in enumerate(nested)]
        x_track.update({net: right_edge + CHANNEL_GAP + (len(nested) + index) * pitch
                        for index, net in enumerate(right_nets)})

        for side, pen, nets, banks in halves:
            names = {**nets, "VIN": "VINP" if side == "1" else "VINN"}
            role_of = {net: role for role, net in names.items()}
            ys: dict[str, list[int]] = {"F": [drain], "VIN": [gate], "TAIL": [0],
                                        "VSS": [pair_ring]}

            def reach(net: str, y: int) -> int:
                role = role_of.get(net, net)
                ys.setdefault(role, []).append(y)
                return x_track[role]

            for polarity, drawn in banks:
                for net, y in drawn.left:
                    stub(pen, drawn.x_left, reach(net, y), y)
                for net, y in drawn.right:
                    stub(pen, drawn.x_right, reach(net, y), y)
                # the ring's lower left corner to its supply
                x, y = drawn.outer.x0 + ring_half, drawn.outer.y0 + ring_half
                via1(pen, x, y)
                stub(pen, x, reach("VSS" if polarity is N else "VDD", y), y)
            self._capacitors(pen, banks, caps_x, reach)

            # clock levels and columns
            for net, x, y in levels:
                via2(pen, x_track[net], y)
                stub(pen, x_track[net], x, y)
                track(pen, x, 0, y)
                ys[net].append(y)

            # the pair's ring to VSS
            x = left_edge + ring_half
            via1(pen, x, pair_ring)
            stub(pen, x, x_track["VSS"], pair_ring)

            # tracks, shared ones from the axis so that both halves join
            for role, found in ys.items():
                low = min(found) if role in own else 0
                box = track(pen, x_track[role], low, max(found), lane(role))
                net = names.get(role, role)
                if net in self.ports:
                    cell.pin(net, "met3", box)
                elif net in ("CMFB", "F1", "F2"):
                    cell.label(net, "met3", box)

        # the pair's drains, gates and source in met4 to their tracks
        pen = Pen(cell)
        jumper(pen, pins["D1"][0].cx, x_track["F"], drain)
        jumper(pen, pins["D2"][0].cx, x_track["F"], -drain)
        for net, y in (("G1", gate), ("G2", -gate)):
            jumper(pen, snap(pins[net][0].x0 + GATE_TAP, grid), x_track["VIN"], y)
        source = min(pins["S"], key=lambda box: box.cx)
        jumper(pen, source.cx, x_track["TAIL"], 0)

        # ring round the whole block
        inner = cell.bbox().grow(RING_MARGIN)
        inner = inner.on_grid(grid)
        draw_tap_ring(pen, inner, N)

        # the block's ring to the VSS track at its lower and upper left corners
        x = inner.x0 - ring_half
        for y in (inner.y0 - ring_half, inner.y1 + ring_half):
            via1(pen, x, y)
            stub(pen, x, x_track["VSS"], y)
            track(pen, x_track["VSS"], y, 0, RAIL_WIDTH)
        cell.place_origin()
        return cell

    def _capacitors(self, pen: Pen, banks: list[tuple[Polarity, DrawnBank]], caps_x: int,
                    reach: Callable[[str, int], int]) -> None:
        """Sense and refresh capacitors of one side; top plates through via3 in
        met4, bottom plates through a met3 tab and via3."""
        pdk = self.pdk
        grid = pdk.grid_nm
        y = banks[2][1].outer.y0
        enclosure = pdk.nm("capm.met3")
        for top, bottom, side, tab_right in (("CMFB", "SENSE", self.sense.nm, True),
                                             ("RB", "RA", self.refresh.nm, True)):
            capm = Box(caps_x + enclosure, y + enclosure, caps_x + enclosure + side,
                       y + enclosure + side)
            pen.rect("capm", capm)
            pen.rect("met3", capm.grow(enclosure))
            cy = snap(capm.cy, grid)
            pen.rect("via3", Box.centred(capm.cx, cy, pdk.nm("via3.size"), pdk.nm("via3.size")))
            x_top = reach(top, cy)
            width = pdk.nm("via3.size") + 2 * pdk.nm("met4.via3")
            pen.rect("met4", Box(min(x_top, capm.cx) - width // 2, cy - width // 2,
                                 max(x_top, capm.cx) + width // 2, cy - width // 2 + width))
            pen.rect("via3", Box.centred(x_top, cy, pdk.nm("via3.size"), pdk.nm("via3.size")))
            pen.rect("met3", Box.centred(x_top, cy, width, width))
            # bottom plate: a tab beyond the top plate, via3 on it
            tab_y = snap(capm.y0 + TAB_OFFSET, grid)
            clear = pdk.nm("capm.via3.space") + pdk.nm("via3.size") // 2 + pdk.nm("met3.via3")
            if tab_right:
                tab_x = capm.x1 + clear
                pen.rect("met3", Box(capm.x1, tab_y - width // 2, tab_x + width // 2,
                                     tab_y + width // 2))
            else:
                tab_x = capm.x0 - clear
                pen.rect("met3", Box(tab_x - width // 2, tab_y - width // 2, capm.x0,
                                     tab_y + width // 2))
            x_bottom = reach(bottom, tab_y)
            via3(pen, tab_x, tab_y)
            pen.rect("met4", Box(min(tab_x, x_bottom) - width // 2, tab_y - width // 2,
                                 max(tab_x, x_bottom) + width // 2, tab_y + width // 2))
            via3(pen, x_bottom, tab_y)
            y = capm.y1 + enclosure + pdk.nm("capm.plate.space")


def circuit_cells(pdk: Pdk) -> tuple[Bias, Ota]:
    """The blocks whose circuits exist so far, at the sizes the stage uses.

    On SG13G2 the NMOS devices are longer and the cascodes gain-boosted,
    because sg13_lv_nmos has a third of the PMOS's intrinsic gain, and the
    bias uses plain diodes, because its weakly inverted devices leave no room
    for a cascode's Vds under their Vgs. The tail carries 240 uA for the time
    constant at ss_hot.
    """
    if pdk.name != "sg13g2":
        bias = Bias(pdk)
        return bias, Ota(pdk, bias, DiffPairCC(pdk))
    bias = Bias(pdk, n_unit=MosUnit(um(4), um(2)), n_cascode=MosUnit(um(4), um(1)),
                cascode_mirrors=False)
    boost = Boost(shifter=MosUnit(um(8), um(0.5)), amplifier=MosUnit(um(1), um(1)),
                  amplifier_count=8, load_fingers=16)
    return bias, Ota(pdk, bias, DiffPairCC(pdk, finger_w=um(4)), tail_fingers=48,
                     source_fingers=37, sink_fingers=15, switch=MosUnit(um(1), um(0.13)),
                     boost=boost)
