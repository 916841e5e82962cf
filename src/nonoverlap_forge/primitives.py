# ----------------------------------------------------------------------------
# primitives.py : guard_ring, diffpair_cc, mirror_cascode and the size set
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from .devices import (DrawnRow, MosRow, MosUnit, Pen, Polarity, bus_height, bus_levels,
                      column_widths, contact_bus, draw_row, draw_tap_ring, gate_bus, gates_to_ring,
                      gate_bus_half, gate_contacts, licon_column, mcon, mos, mos_dummy,
                      row_devices, row_length, snap, strap_cut_offset, via1)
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
        for index, drawn in enumerate(drawn_rows):
            gates_to_ring(cell, Pen(cell, turned=index == 1), drawn, "B", inner)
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
    input current at OUTk.

    The bottom devices lie in one row that shares the source S between stacks,
    the cascodes in a row above it with a diffusion of their own per stack.
    The input stack sits in the middle, OUT1 left of it, OUT2 right, and so
    on outwards, each cascode over its own bottom device. The rows' dummy
    fingers are written in the circuit too, shorted, with their gates on B.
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
        for index, (unit, net) in enumerate(self.dummies()):
            subckt.add(mos_dummy(self.pdk, f"MD{index}", self.polarity, net, unit))
        return subckt

    def dummies(self) -> list[tuple[MosUnit, str]]:
        """The dummy fingers of the drawn rows, each with the net it is shorted on;
        none on a kit that the library does not draw."""
        found: list[tuple[MosUnit, str]] = []
        if not self.pdk.drawable:
            return found
        bottom, top = self.rows()
        for unit, rows in ((self.unit, bottom), (self.cascode, top)):
            for row, _, _ in rows:
                found += [(unit, row.columns[index]) for index, gate in enumerate(row.gates)
                          if gate == "B"]
        return found

    def directions(self) -> dict[str, str]:
        outputs = {port: "OUTPUT" for port in self.ports if port.startswith("OUT")}
        return {"IN": "INPUT", "CASC": "INPUT", **outputs}

    def uses(self) -> dict[str, str]:
        supply = "GROUND" if self.polarity is Polarity.N else "POWER"
        return {"S": supply, "B": supply}

    def stacks(self) -> list[MirrorStack]:
        """Stacks left to right: odd outputs left of the input, even ones right."""
        counts = (self.input_fingers, *self.output_fingers)
        left = [index for index in range(1, len(counts)) if index % 2 == 1]
        right = [index for index in range(1, len(counts)) if index % 2 == 0]
        order = [(index, True) for index in reversed(left)] + [(0, False)]
        order += [(index, False) for index in right]
        stacks = []
        for index, flipped in order:
            drain = "IN" if index == 0 else f"OUT{index}"
            middle = f"X{index}"
            bottom = ["S" if column % 2 == 0 else middle for column in range(counts[index] + 1)]
            if flipped:
                bottom.reverse()
            top = [drain if net == "S" else net for net in bottom]
            stacks.append(MirrorStack(index, counts[index], drain, tuple(bottom), tuple(top)))
        return stacks

    def levels(self, row: MosRow) -> tuple[int, int, int]:
        """Heights above a row's diffusion of its outer bus (S or the drain), its
        X bus and its gate licons. The X bus takes the lowest licons, next to
        the other row, or lies below the diffusion where the finger is narrow."""
        pdk = self.pdk
        grid = pdk.grid_nm
        pitch = bus_height(pdk) + pdk.nm("met1.space")
        gate_y = strap_cut_offset(pdk, row) + pdk.nm("licon.size") // 2
        outer = min(bus_levels(pdk, row, 2)[0],
                    gate_y - gate_bus_half(pdk) - pdk.nm("met1.space") - bus_height(pdk) // 2)
        outer = snap(outer, grid)
        lowest = licon_column(pdk, 0, 0, row.finger_w, pdk.nm("licon.diff.one"))[0]
        return outer, snap(min(outer - pitch, lowest.cy), grid), gate_y

    def row_gap(self, rows: list[MosRow]) -> int:
        """Space between the two rows' diffusions: diffusion and poly endcap
        spacing, and room for X buses that lie below a narrow finger."""
        pdk = self.pdk
        half = bus_height(pdk) // 2
        metal, local = [], []
        for row in rows:
            _, x_level, _ = self.levels(row)
            lowest = licon_column(pdk, 0, 0, row.finger_w, pdk.nm("licon.diff.one"))[0]
            li_bottom = min(lowest.y0 - pdk.nm("li.licon.one"), x_level - pdk.nm("mcon.size") // 2)
            metal.append(max(0, half - x_level))
            local.append(max(0, -li_bottom))
        gap = max(pdk.nm("diff.space"), 2 * pdk.nm("poly.endcap") + pdk.nm("poly.space"),
                  sum(metal) + pdk.nm("met1.space"), sum(local) + pdk.nm("li.space"))
        step = 2 * pdk.grid_nm
        return -(-gap // step) * step

    def placement(self) -> list[tuple[MirrorStack, int, int, bool]]:
        """Each stack with the x of its first bottom column and first cascode
        column, and whether it shares its first bottom column with the stack
        on its left; the input stack is centred on x = 0."""
        pdk = self.pdk
        grid = pdk.grid_nm
        widths = column_widths(pdk, 3)
        reach = widths[0] - pdk.nm("licon.gate") - pdk.nm("licon.size") // 2
        bottom_pitch, cascode_pitch = widths[1] + self.unit.l.nm, widths[1] + self.cascode.l.nm
        apart = 2 * reach + pdk.nm("diff.space") + grid
        stacks = self.stacks()
        firsts = [0]
        joins = [False]
        for previous, stack in zip(stacks, stacks[1:]):
            end = firsts[-1] + previous.fingers * bottom_pitch
            # twice the shift of the cascodes' spacing against the bottom row's
            shift = (previous.fingers + stack.fingers) * (bottom_pitch - cascode_pitch)
            if previous.bottom[-1] == "S" and stack.bottom[0] == "S" and shift >= 2 * apart:
                firsts.append(end)
                joins.append(True)
                continue
            gap = max(apart, -(-(2 * apart - shift) // 2))
            firsts.append(end + -(-gap // grid) * grid)
            joins.append(False)
        middle = next(position for position, stack in enumerate(stacks) if stack.index == 0)
        centre = snap(firsts[middle] + stacks[middle].fingers * bottom_pitch // 2, grid)
        placed = []
        for stack, first, join in zip(stacks, firsts, joins):
            cascode = first + snap(stack.fingers * (bottom_pitch - cascode_pitch) // 2, grid)
            placed.append((stack, first - centre, cascode - centre, join))
        return placed

    def rows(self) -> tuple[list[MirrorRow], list[MirrorRow]]:
        """The bottom row, split where two stacks cannot share a source column,
        and the cascode row, one diffusion per stack, each piece with the x of
        its diffusion's left edge and its stacks. Each row ends in dummies,
        two where the end stack's single finger has a strap wider than its gate,
        so that the straps keep poly.2."""
        pdk = self.pdk
        widths = column_widths(pdk, 3)
        reach = widths[0] - pdk.nm("licon.gate") - pdk.nm("licon.size") // 2
        pad = pdk.nm("licon.size") + 2 * pdk.nm("licon.poly")
        placed = self.placement()

        def pieces(unit: MosUnit, groups: list[tuple[list[MirrorStack], list[str], int]],
                   gate: str) -> list[MirrorRow]:
            pitch = widths[1] + unit.l.nm
            rows = []
            for number, (members, columns, first) in enumerate(groups):
                gates = [gate] * (len(columns) - 1)
                single = len(gates) == 1 and unit.l.nm < pad
                count = 2 if single else 1
                if number == 0:
                    columns = [columns[0]] * count + columns
                    gates = ["B"] * count + gates
                    first -= count * pitch
                if number == len(groups) - 1:
                    columns = columns + [columns[-1]] * count
                    gates = gates + ["B"] * count
                row = MosRow(self.polarity, unit.w.nm, unit.l.nm, tuple(columns), tuple(gates))
                rows.append((row, first - reach, members))
            return rows

        segments: list[tuple[list[MirrorStack], list[str], int]] = []
        for stack, first, _, join in placed:
            if join:
                segments[-1][0].append(stack)
                segments[-1][1].extend(stack.bottom[1:])
            else:
                segments.append(([stack], list(stack.bottom), first))
        cascodes = [([stack], list(stack.top), first) for stack, _, first, _ in placed]
        return pieces(self.unit, segments, "IN"), pieces(self.cascode, cascodes, "CASC")

    def layout(self) -> Cell:
        pdk = self.pdk
        cell = Cell(pdk, self.name)
        bottom_pen, top_pen = Pen(cell, mirrored=True), Pen(cell)
        bottom_rows, top_rows = self.rows()

        # both rows facing each other across the gap, straps outside
        gap = self.row_gap([bottom_rows[0][0], top_rows[0][0]])
        y0 = gap // 2
        drawn_bottom = [(row, draw_row(bottom_pen, row, x0, y0), members)
                        for row, x0, members in bottom_rows]
        drawn_top = [(row, draw_row(top_pen, row, x0, y0), members)
                     for row, x0, members in top_rows]
        diffs = [bottom_pen.place(drawn.diff) for _, drawn, _ in drawn_bottom]
        diffs += [top_pen.place(drawn.diff) for _, drawn, _ in drawn_top]
        # one implant over both rows, so that no gap narrower than nsd.2 opens
        implant = diffs[0]
        for diff in diffs[1:]:
            implant = implant.union(diff)
        cell.rect(self.polarity.implant, implant.grow(pdk.nm("implant.diff")))

        outer_bottom, x_bottom, gate_bottom = (y0 + level
                                               for level in self.levels(bottom_rows[0][0]))
        outer_top, x_top, gate_top = (y0 + level for level in self.levels(top_rows[0][0]))
        bus_h = bus_height(pdk)

        def band(left: int, right: int, y: int) -> Box:
            return Box(left, y - bus_h // 2, right, y - bus_h // 2 + bus_h)

        # source bus over the whole bottom row
        spans = [contact_bus(bottom_pen, drawn, row, "S", outer_bottom)
                 for row, drawn, _ in drawn_bottom]
        bottom_pen.pin("S", "met1", band(min(left for left, _ in spans),
                                         max(right for _, right in spans), outer_bottom))

        # drain buses of the cascodes
        input_span = (0, 0)
        for row, drawn, (stack,) in drawn_top:
            left, right = contact_bus(top_pen, drawn, row, stack.drain, outer_top)
            if stack.index == 0:
                top_pen.rect("met1", band(left, right, outer_top))
                input_span = (left, right)
            else:
                top_pen.pin(stack.drain, "met1", band(left, right, outer_top))

        # X nodes, a bus on each row at the gap and a link across it
        for bottom_row, lower_drawn, members in drawn_bottom:
            for stack in members:
                middle = f"X{stack.index}"
                top_row, upper_drawn, _ = next(item for item in drawn_top if item[2][0] is stack)
                lower = contact_bus(bottom_pen, lower_drawn, bottom_row, middle, x_bottom)
                upper = contact_bus(top_pen, upper_drawn, top_row, middle, x_top)
                left, right = min(lower[0], upper[0]), max(lower[1], upper[1])
                bottom_pen.rect("met1", band(left, right, x_bottom))
                top_pen.rect("met1", band(left, right, x_top))
                x = snap((left + right) // 2, pdk.grid_nm)
                cell.label(middle, "met1",
                           Box(x - bus_h // 2, -x_bottom, x - bus_h // 2 + bus_h, x_top))

        # gate buses on the straps, the input's reaching the IN connector
        x_in = snap((input_span[0] + input_span[1]) // 2, pdk.grid_nm)
        contacts = [point for row, drawn, _ in drawn_bottom
                    for point in gate_contacts(drawn, row, "IN")]
        gate_bus(bottom_pen, contacts, gate_bottom, x_in)
        contacts = [point for row, drawn, _ in drawn_top
                    for point in gate_contacts(drawn, row, "CASC")]
        top_pen.pin("CASC", "met1", gate_bus(top_pen, contacts, gate_top))

        # IN connector in met2, from the input cascode's drain to the gate bus
        via_pad = pdk.nm("via.size") + 2 * pdk.nm("met2.via")
        via_reach = pdk.nm("via.size") // 2 + pdk.nm("met2.via.one")
        via1(bottom_pen, x_in, gate_bottom, met2_along_x=False)
        via1(top_pen, x_in, outer_top, met2_along_x=False)
        cell.pin("IN", "met2", Box(x_in - via_pad // 2, -gate_bottom - via_reach,
                                   x_in - via_pad // 2 + via_pad, outer_top + via_reach))

        inner = cell.bbox().grow(RING_CLEARANCE)
        sides = draw_tap_ring(Pen(cell), inner, self.polarity)

        # dummy gates reach the ring in li
        for pen, rows in ((bottom_pen, drawn_bottom), (top_pen, drawn_top)):
            for row, drawn, _ in rows:
                gates_to_ring(cell, pen, drawn, "B", inner)
        cell.pin("B", "met1", sides[1])
        cell.place_origin()
        return cell


@dataclass(frozen=True)
class MirrorStack:
    """One stack of a mirror: its bottom row's columns and its cascode's."""

    index: int
    fingers: int
    drain: str
    bottom: tuple[str, ...]
    top: tuple[str, ...]


# one piece of a mirror's row: the row, the x of its diffusion and its stacks
MirrorRow = tuple[MosRow, int, list["MirrorStack"]]


def default_cells(pdk: Pdk) -> list[Drawable]:
    """The primitives at the sizes the stage uses; mirror_cascode is the bias
    cell's PMOS mirror."""
    p_mirror = MirrorCascode(pdk, Polarity.P, MosUnit(um(8), um(1)), MosUnit(um(8), um(0.5)),
                             2, (2, 2))
    return [GuardRing(pdk), DiffPairCC(pdk), p_mirror]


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
