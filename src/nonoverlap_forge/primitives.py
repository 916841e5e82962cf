# ----------------------------------------------------------------------------
# primitives.py : guard_ring, diffpair_cc, mirror_cascode and the size set
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from .devices import (DrawnRow, MosRow, MosUnit, Pen, Polarity, bus_height, bus_levels,
                      contact_bus, draw_row, draw_tap_ring, mcon, mos, row_devices, row_length,
                      snap, via1)
from .geometry import Box, Cell
from .netlist import Subckt
from .pdk import Pdk
from .route import wire
from .units import Length, UnitError, check_count, check_fields, nm, um
from .views import Drawable

# Routing clearances in nm
RING_CLEARANCE = 400        # outermost routing to the inside of a guard ring
CONNECTOR_GAP  = 400        # row diffusion to the first connector column
ROUTE_SPACE    = 180        # between parallel wires, above m1.2 and m2.2
STRAP_TO_BUS   = 400        # gate strap to the first gate bus


# ============================================================================
# guard_ring
# ============================================================================

@dataclass(frozen=True)
class GuardRing:
    """One transistor inside a closed tap ring that ties its body."""

    pdk: Pdk
    polarity: Polarity = Polarity.N
    finger_w: Length = field(default_factory=lambda: um(1))
    l: Length = field(default_factory=lambda: um(0.15))
    fingers: int = 2
    name: str = "guard_ring"

    ports: ClassVar[tuple[str, ...]] = ("D", "G", "S", "B")

    def __post_init__(self) -> None:
        check_fields(self, self.pdk, {"finger_w": "gate.width", "l": "poly.width"})
        check_count(type(self).__name__, "fingers", self.fingers, 2)
        if self.fingers % 2:
            raise UnitError(f"GuardRing.fingers = {self.fingers}: must be even, "
                            "so that the source lies at both ends")

    def directions(self) -> dict[str, str]:
        return {"G": "INPUT"}

    def uses(self) -> dict[str, str]:
        return {"B": "GROUND" if self.polarity is Polarity.N else "POWER"}

    def row(self) -> MosRow:
        columns = ["S"] + ["D" if index % 2 == 0 else "S" for index in range(self.fingers)]
        return MosRow(self.polarity, self.finger_w.nm, self.l.nm, tuple(columns),
                      ("G",) * self.fingers)

    def circuit(self) -> Subckt:
        subckt = Subckt(self.name, self.ports)
        for device in row_devices(self.pdk, self.row(), "B", "M"):
            subckt.add(device)
        return subckt

    def layout(self) -> Cell:
        pdk = self.pdk
        cell = Cell(pdk, self.name)
        pen = Pen(cell)
        row = self.row()
        length = row_length(pdk, row)
        x0 = -snap(length // 2, pdk.grid_nm)
        drawn = draw_row(pen, row, x0, 0)

        # source and drain buses, on the diffusion where they fit
        bus_h = bus_height(pdk)
        levels = bus_levels(pdk, row, 2)
        bus_y = {"S": drawn.diff.y0 + levels[0], "D": drawn.diff.y0 + levels[1]}
        for net, y in bus_y.items():
            left, right = contact_bus(pen, drawn, row, net, y)
            bus = Box(min(left, drawn.diff.x0), y - bus_h // 2, max(right, drawn.diff.x1),
                      y - bus_h // 2 + bus_h)
            pen.pin(net, "met1", bus)

        # gate contact
        net, li = drawn.gate_li[0]
        pad = mcon(pen, li.cx, li.cy)
        cell.pin(net, "met1", pad)

        inner = cell.bbox().grow(RING_CLEARANCE)
        sides = draw_tap_ring(pen, inner, self.polarity)
        cell.pin("B", "met1", sides[1])
        cell.place_origin()
        return cell


# ============================================================================
# diffpair_cc
# ============================================================================

@dataclass(frozen=True)
class DiffPairCC:
    """Input pair in common centroid, rows ABBA over BAAB, dummies at both ends.

    The upper half is drawn once and again turned 180 degrees with A and B
    exchanged, so the two devices see the same wiring.
    """

    pdk: Pdk
    finger_w: Length = field(default_factory=lambda: um(3))
    l: Length = field(default_factory=lambda: um(0.35))
    fingers: int = 8
    dummies: int = 1
    polarity: Polarity = Polarity.N
    name: str = "diffpair_cc"

    ports: ClassVar[tuple[str, ...]] = ("D1", "D2", "G1", "G2", "S", "B")
    ROW_GAP: ClassVar[int] = 600

    def __post_init__(self) -> None:
        check_fields(self, self.pdk, {"finger_w": "gate.width", "l": "poly.width"})
        check_count(type(self).__name__, "fingers", self.fingers, 8)
        check_count(type(self).__name__, "dummies", self.dummies, 1)
        if self.fingers % 8:
            raise UnitError(f"DiffPairCC.fingers = {self.fingers}: must be a multiple of 8 "
                            "(four units per device, each with a source at both ends)")
        if self.polarity is not Polarity.N:
            raise UnitError("DiffPairCC.polarity = P: only the NMOS pair is drawn")

    def directions(self) -> dict[str, str]:
        return {"G1": "INPUT", "G2": "INPUT", "D1": "OUTPUT", "D2": "OUTPUT"}

    def uses(self) -> dict[str, str]:
        return {"B": "GROUND"}

    def row(self, nets: dict[str, str]) -> MosRow:
        """The upper row ABBA with net roles DA, DB, GA, GB mapped by nets."""
        unit = self.fingers // 4
        columns = ["S"]
        gates: list[str] = []
        for _ in range(self.dummies):
            gates.append("B")
            columns.append("S")
        for side in "ABBA":
            for finger in range(unit):
                gates.append(nets["G" + side])
                columns.append(nets["D" + side] if finger % 2 == 0 else "S")
        for _ in range(self.dummies):
            gates.append("B")
            columns.append("S")
        return MosRow(self.polarity, self.finger_w.nm, self.l.nm, tuple(columns), tuple(gates))

    def halves(self) -> list[dict[str, str]]:
        return [{"DA": "D1", "DB": "D2", "GA": "G1", "GB": "G2"},
                {"DA": "D2", "DB": "D1", "GA": "G2", "GB": "G1"}]

    def circuit(self) -> Subckt:
        subckt = Subckt(self.name, self.ports)
        for index, nets in enumerate(self.halves()):
            for device in row_devices(self.pdk, self.row(nets), "B", f"M{index}_"):
                subckt.add(device)
        return subckt

    def layout(self) -> Cell:
        pdk = self.pdk
        cell = Cell(pdk, self.name)
        extent = Box(0, 0, 0, 0)
        drawn_rows = []
        for index, nets in enumerate(self.halves()):
            half, drawn = self._half(Pen(cell, turned=index == 1), nets)
            extent = extent.union(half)
            drawn_rows.append(drawn)
        # one implant over both rows, the gap between them being narrower than nsd.2
        upper = drawn_rows[0].diff.grow(pdk.nm("implant.diff"))
        cell.rect(self.polarity.implant, upper.union(upper.rotated()))

        inner = extent.grow(RING_CLEARANCE)
        sides = draw_tap_ring(Pen(cell), inner, self.polarity)

        # dummy gates reach the ring in li
        overlap = 100
        for index, drawn in enumerate(drawn_rows):
            pen = Pen(cell, turned=index == 1)
            for net, li in drawn.gate_li:
                if net != "B":
                    continue
                if li.cx < 0:
                    pen.rect("li", Box(inner.x0 - overlap, li.y0, li.x1, li.y1))
                else:
                    pen.rect("li", Box(li.x0, li.y0, inner.x1 + overlap, li.y1))
        cell.pin("B", "met1", sides[1])
        cell.place_origin()
        return cell

    # ------------------------------------------------------------------------

    def row_y0(self, levels: list[int]) -> int:
        """Lower edge of the upper row's diffusion: ROW_GAP / 2, or more where
        the lowest bus lies below the diffusion, so that its met1 (m1.2) and
        li (li.3) keep their space from the turned row's."""
        pdk = self.pdk
        lowest = levels[-1]
        need = max(self.ROW_GAP // 2,
                   pdk.nm("met1.space") // 2 + bus_height(pdk) // 2 - lowest,
                   pdk.nm("li.space") // 2 + pdk.nm("mcon.size") // 2 - lowest)
        return -(-need // pdk.grid_nm) * pdk.grid_nm

    def _half(self, pen: Pen, nets: dict[str, str]) -> tuple[Box, DrawnRow]:
        """Upper row, its buses and the left connectors; returns its extent."""
        pdk = self.pdk
        grid = pdk.grid_nm
        row = self.row(nets)
        length = row_length(pdk, row)
        x0 = -snap(length // 2, grid)
        levels = bus_levels(pdk, row, 3)
        drawn = draw_row(pen, row, x0, self.row_y0(levels))

        size = pdk.nm("mcon.size")
        via_pad = pdk.nm("via.size") + 2 * pdk.nm("met1.via.one")
        bus_h = bus_height(pdk)
        column_pitch = via_pad + ROUTE_SPACE

        # connector columns left of the row, right ones come from the other half
        x_drain = drawn.diff.x0 - CONNECTOR_GAP
        x_source = x_drain - column_pitch
        x_gate = x_source - column_pitch

        # source and drain buses, on the diffusion where they fit, else below it
        bus_y = {net: drawn.diff.y0 + level
                 for net, level in zip(("S", nets["DA"], nets["DB"]), levels)}
        via_reach = pdk.nm("via.size") // 2 + pdk.nm("met1.via.one")
        for net, y in bus_y.items():
            left, right = contact_bus(pen, drawn, row, net, y)
            if net == "S":
                left, right = x_source - via_reach, -x_source + via_reach
            elif net == nets["DA"]:
                left = x_drain - via_reach
            else:
                right = -x_drain + via_reach
            pen.rect("met1", Box(left, y - bus_h // 2, right, y - bus_h // 2 + bus_h))

        # drain and source connectors in met2
        lower_da = -bus_y[nets["DB"]]
        for x, top, bottom, net in ((x_drain, bus_y[nets["DA"]], lower_da, nets["DA"]),
                                    (x_source, bus_y["S"], -bus_y["S"], "S")):
            via1(pen, x, top, met2_along_x=False)
            via1(pen, x, bottom, met2_along_x=False)
            half = via_pad // 2
            pen.pin(net, "met2", Box(x - half, bottom - via_reach, x - half + via_pad,
                                     top + via_reach))

        # gate buses in met2 above the row, A outer and B inner
        bus2_h = pdk.nm("via.size") + 2 * pdk.nm("met2.via")
        inner_y = snap(drawn.strap_y + STRAP_TO_BUS + bus2_h // 2, grid)
        outer_y = inner_y + bus2_h + ROUTE_SPACE
        gate_y = {nets["GA"]: outer_y, nets["GB"]: inner_y}
        stubs: dict[str, list[int]] = {nets["GA"]: [], nets["GB"]: []}
        for net, li in drawn.gate_li:
            if net == "B":
                continue
            x = li.cx
            cut = Box.centred(x, li.cy, size, size)
            pen.rect("mcon", cut)
            # from the mcon's enclosure up, so that the bus rule of bus_levels holds
            pen.rect("met1", Box(x - via_pad // 2, cut.y0 - pdk.nm("met1.mcon"),
                                 x - via_pad // 2 + via_pad, gate_y[net]))
            via1(pen, x, gate_y[net], met1_along_x=False)
            stubs[net].append(x)
        ga_box = Box(x_gate - via_reach, outer_y - bus2_h // 2, max(stubs[nets["GA"]]) + via_reach,
                     outer_y - bus2_h // 2 + bus2_h)
        pen.pin(nets["GA"], "met2", ga_box)
        pen.rect("met2", Box(min(stubs[nets["GB"]]) - via_reach, inner_y - bus2_h // 2,
                             -x_gate + via_reach, inner_y - bus2_h // 2 + bus2_h))

        # gate connector in met1, upper A bus to the lower row's A bus
        via1(pen, x_gate, outer_y, met1_along_x=False)
        via1(pen, x_gate, -inner_y, met1_along_x=False)
        wire(pen, "met1", (x_gate, -inner_y), (x_gate, outer_y), via_pad)

        extent = Box(x_gate - via_pad // 2, -(outer_y + via_reach),
                     -(x_gate - via_pad // 2), outer_y + via_reach)
        return extent, drawn


# ============================================================================
# mirror_cascode
# ============================================================================

@dataclass(frozen=True)
class MirrorCascode:
    """Wide-swing cascode current mirror: one input stack and any number of outputs.

    The input stack's cascode takes the reference current at IN, which is also
    the gate of every bottom device, so the bottom devices sit at the Vds that
    CASC leaves them. Output k gives (output fingers / input fingers) of the
    input current at OUTk. Only the circuit is written so far.
    """

    pdk: Pdk
    polarity: Polarity = Polarity.N
    unit: MosUnit = field(default_factory=lambda: MosUnit(um(4), um(1)))
    cascode: MosUnit = field(default_factory=lambda: MosUnit(um(4), um(0.5)))
    input_fingers: int = 2
    output_fingers: tuple[int, ...] = ()
    name: str = "mirror_cascode"

    def __post_init__(self) -> None:
        owner = type(self).__name__
        self.unit.check(owner, "unit", self.pdk)
        self.cascode.check(owner, "cascode", self.pdk)
        check_count(owner, "input_fingers", self.input_fingers, 1)
        for index, count in enumerate(self.output_fingers):
            check_count(owner, f"output_fingers[{index}]", count, 1)

    @property
    def ports(self) -> tuple[str, ...]:
        outputs = tuple(f"OUT{index + 1}" for index in range(len(self.output_fingers)))
        return ("IN", "CASC", *outputs, "S", "B")

    def circuit(self) -> Subckt:
        subckt = Subckt(self.name, self.ports)
        stacks = [("IN", self.input_fingers)]
        stacks += [(f"OUT{index + 1}", count) for index, count in enumerate(self.output_fingers)]
        for index, (drain, count) in enumerate(stacks):
            middle = f"X{index}"
            subckt.add(mos(self.pdk, f"MB{index}", self.polarity, (middle, "IN", "S", "B"),
                           self.unit, count))
            subckt.add(mos(self.pdk, f"MC{index}", self.polarity, (drain, "CASC", middle, "B"),
                           self.cascode, count))
        return subckt


def default_cells(pdk: Pdk) -> list[Drawable]:
    """The primitives at the sizes the stage uses."""
    return [GuardRing(pdk), DiffPairCC(pdk)]


# ============================================================================
# Size set
# ============================================================================

# Finger widths (nm) at which a size sweep at review found the narrow fingers
# broken
REVIEW_WIDTHS = (420, 500, 600, 800, 1000, 1200)
LONG_LENGTH = 4000          # longest length of that sweep, nm


def contact_steps(pdk: Pdk, steps: int) -> list[int]:
    """The first `steps` finger widths (nm) at which a diffusion column takes one
    more licon, each with the width one grid step narrower: the points at
    which the drawing of the columns, and so of the buses on them, changes."""
    size, space = pdk.nm("licon.size"), pdk.nm("licon.space")
    margin = 2 * pdk.nm("licon.diff.one")
    widths = []
    for count in range(2, steps + 2):
        width = margin + count * size + (count - 1) * space
        width = -(-width // pdk.grid_nm) * pdk.grid_nm
        widths += [width - pdk.grid_nm, width]
    return widths


def size_widths(pdk: Pdk) -> list[int]:
    """Finger widths of the size set: the rule's least width, the review's
    widths, and the first three licon steps, at which the pair's three buses
    come to lie wholly on the diffusion."""
    least = pdk.nm("gate.width")
    return sorted({least, *REVIEW_WIDTHS, *contact_steps(pdk, 3)})


def size_name(kind: str, w: int, l: int, fingers: int, extra: str = "") -> str:
    return f"{kind}_w{w}_l{l}_f{fingers}{extra}"


def size_set(pdk: Pdk) -> list[Drawable]:
    """The spread of sizes that CI signs off beside the stage's own cells.

    Every width of size_widths at the least length, finger and dummy counts;
    then, at the least size, one field at a time: one grid step over the
    least length (a length whose half is off the grid), 1 um and LONG_LENGTH,
    the next finger count and the next dummy count. The guard ring is drawn
    at every size in both polarities. Names carry the sizes in nm.
    """
    least_w, least_l = pdk.nm("gate.width"), pdk.nm("poly.width")
    lengths = [least_l + pdk.grid_nm, 1000, LONG_LENGTH]
    cells: list[Drawable] = []
    for polarity in (Polarity.N, Polarity.P):
        kind = f"guard_ring_{polarity.value}"
        sizes = [(w, least_l, 2) for w in size_widths(pdk)]
        sizes += [(least_w, l, 2) for l in lengths] + [(least_w, least_l, 4)]
        for w, l, fingers in sizes:
            cells.append(GuardRing(pdk, polarity, nm(w), nm(l), fingers,
                                   name=size_name(kind, w, l, fingers)))
    pair_sizes = [(w, least_l, 8, 1) for w in size_widths(pdk)]
    pair_sizes += [(least_w, l, 8, 1) for l in lengths]
    pair_sizes += [(least_w, least_l, 16, 1), (least_w, least_l, 8, 2)]
    for w, l, fingers, dummies in pair_sizes:
        cells.append(DiffPairCC(pdk, nm(w), nm(l), fingers, dummies,
                                name=size_name("diffpair_cc", w, l, fingers, f"_d{dummies}")))
    return cells


def sweep_set(pdk: Pdk) -> list[Drawable]:
    """A wider spread for runs outside CI (make size-sweep).

    Widths from the rule's least in 25 nm steps to 1.5 um, those of
    size_widths and wider ones to 5 um, each at the least length, one grid
    step over it and 0.35 um; then three widths by three lengths with more
    fingers, dummies and ring fingers.
    """
    least_l = pdk.nm("poly.width")
    widths = sorted(set(range(pdk.nm("gate.width"), 1500, 25)) | set(size_widths(pdk))
                    | {1555, 1790, 2000, 2345, 2500, 3000, 3005, 4000, 5000})
    cells: list[Drawable] = []
    for w in widths:
        for l in (least_l, least_l + pdk.grid_nm, 350):
            cells.append(DiffPairCC(pdk, nm(w), nm(l),
                                    name=size_name("diffpair_cc", w, l, 8, "_d1")))
            for polarity in (Polarity.N, Polarity.P):
                cells.append(GuardRing(pdk, polarity, nm(w), nm(l),
                                       name=size_name(f"guard_ring_{polarity.value}", w, l, 2)))
    for w in (pdk.nm("gate.width"), 1000, 3000):
        for l in (least_l, 1000, LONG_LENGTH + pdk.grid_nm):
            for fingers, dummies in ((16, 1), (8, 2), (24, 3)):
                cells.append(DiffPairCC(pdk, nm(w), nm(l), fingers, dummies,
                                        name=size_name("diffpair_cc", w, l, fingers,
                                                       f"_d{dummies}")))
            for fingers in (4, 6):
                for polarity in (Polarity.N, Polarity.P):
                    cells.append(GuardRing(pdk, polarity, nm(w), nm(l), fingers,
                                           name=size_name(f"guard_ring_{polarity.value}", w, l,
                                                          fingers)))
    unique: dict[str, Drawable] = {}
    for cell in cells:
        unique.setdefault(cell.name, cell)
    return list(unique.values())


def size_set_toml(pdk: Pdk) -> str:
    """The [[cell]] entries of the size set for the kit's signoff configuration."""
    lines = [f"# Size set of the drawn primitives on {pdk.name}: every cell is signed off in DRC,",
             "# LVS, extraction and LEF beside the stage's cells. Generated by",
             f"# 'nonoverlap-forge size-set --pdk {pdk.name}' from primitives.size_set;",
             "# do not edit.",
             "# make views writes the same text to build/KIT/size_set.toml, and the rebuilt",
             "# check of signoff compares the two."]
    for cell in size_set(pdk):
        lines += ["", "[[cell]]", f'name = "{cell.name}"', f'ports = "{" ".join(cell.ports)}"']
    return "\n".join(lines) + "\n"
