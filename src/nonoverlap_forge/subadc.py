# ----------------------------------------------------------------------------
# subadc.py : comparator, sub-ADC with C onto 3C networks, and DAC
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import ClassVar

from .clock import (FIRST_TRACK, RAIL_HEIGHT, SPAN_SPACE, Inverter, Nor2, draw_gate_row,
                    clock_cells)
from .devices import (DrawnRow, MosRow, MosUnit, Pen, Polarity, bus_height,
                      bus_levels, column_widths, contact_bus, draw_bank, draw_row, draw_tap_ring,
                      fill_line, gate_ff, gates_to_ring,
                      licon_row, mim, mim_ff, mos, row_length, snap, strap_cut_offset,
                      tap_ring_width, via1, via2, via3)
from .geometry import Box, Cell, GeometryError, Pin
from .netlist import Instance, Subckt
from .pdk import Pdk
from .primitives import CONNECTOR_GAP, RING_CLEARANCE, ROUTE_SPACE, STRAP_TO_BUS
from .route import jumper, stub, track, track_pitch, track_width
from .sampler import CapArray, GateSizes, gate_pair, gates
from .units import Length, UnitError, check_count, check_length, um

N, P = Polarity.N, Polarity.P

# Comparator drawing, in nm
PAIR_GAP     = 480      # tail diffusion to each input pair row, their poly ends poly.2 apart
LATCH_X      = 720      # latch and reset drain columns, either side of the axis
ARM_X        = 250      # cross-coupling vias, either side of the axis
CROSS_PITCH  = 400      # between the two met2 crossings of the latch
TAP_GAP      = 300      # P diffusion to the N+ tap
SUPPLY_X     = 2300     # met1 joining the core's tap to the gates' VDD rail
TRACK_PITCH  = 680      # met3 tracks over the gates
PIN_DROP     = 250      # via of a gate output below its pin, clear of the input pins' vias
RING_GAP     = 300      # gates' VSS rail to the ring, bridged in met1
RING_SIDE    = 520      # gates' P+ implant to the ring's, nsd.1 apart

# 4C against the comparator's input capacitance Cp, at least (architecture,
# section 3.3, item 7: the offset is attenuated by 4C / (4C + Cp))
FOUR_C_OVER_CP = 5.7

# DAC drawing, in nm; rails, gaps and tracks as the clock generator's
DAC_RING_SIDE  = 600    # gates to the guard ring, left and right
DAC_RING_BELOW = 500    # VSS rails to the guard ring
DAC_RING_ABOVE = 500    # highest track or nwell to the guard ring
CODE_CLEAR     = 400    # VSS pin and its vias to a code's drop

# Sub-ADC drawing, in nm
UNIT_COLUMN_GAP = 1500    # threshold units side by side, their bottom plates capm.2b apart
UNIT_ROW_GAP    = 1800    # rows of units, a tab's reach and capm.11 across each gap
LINE_CLEAR      = 150     # a tab to the top-plate line beside it
TAB_SPAN        = (300, 1200)     # a unit's tab, from the unit's left edge
TAB_REACH       = 450     # tab beyond the top plate
TAB_VIA         = 250     # the tab's via2 beyond the top plate
STUB_SPAN       = (1600, 2200)    # met4 from a unit's strap to its line
STRAP_INSET     = 450     # met4 strap inside the top plate, ends
LINE_WIDTH      = 400     # met4 lines of the top plates in the gaps between rows
TRACK_DEPTH     = 500     # bottom-plate met1 under its row, in from the row's edge
FRAME_REACH     = 600     # dummy frame beyond the outer units' plates
TIE_DEPTH       = 300     # an outer dummy's via3 beyond its top plate
EXIT_GAP        = 1600    # outer top plate to the bottom-plate exits, capm.11 and a pad
LEVEL_PITCH     = 800     # met4 levels of the logic's jumpers
FIRST_LEVEL     = 2600    # lowest of them, from the axis
AXIS_LINE       = 500     # TRK below the axis and VDD above it, LAT on it
CROSS_LOW       = 1000    # VINP's met2 crossing and VINN's met4 crossing of the axis
CROSS_HIGH      = 1800
RAIL_TIE        = 600     # logic rails' vias left of the gates
LOGIC_GAP       = 1000    # logic to the N banks
OUTPUT_RISE     = 700     # comparator top to the first output level, and between levels
COMPARATOR_LIFT = 50      # axis to each comparator's lower edge, inputs landing clear of its vias
COMPARATOR_SUPPLY_DROP = 900      # the comparator's supply strap below its CK bus
CHANNEL_GAP     = 1200    # a block to the next channel
BANK_GAP        = 1500    # ring to ring between banks
RING_MARGIN     = 500     # outermost shape to the block's ring
LINK_WIDTH      = 200     # met1 from a gate's output onto the next gate's input
FRAME_TIE       = 600     # met3 from the dummy frame to the block's ring
RING_STRAP_Y    = 4000    # met1 from a comparator's ring to the block's, above its lower edge
RING_STRAP      = 500     # that strap's width
RING_STRAP_IN   = 400     # and its reach into the comparator's ring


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
        # dummy fingers at the ends of the drawn pair's rows, off, on the drains
        if pdk.drawable:
            for name, drain in (("MDP", "XP"), ("MDN", "XN")):
                subckt.add(mos(pdk, name, N, (drain, "VSS", drain, "VSS"), self.pair,
                               self.pair_fingers))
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

    def directions(self) -> dict[str, str]:
        return {"INP": "INPUT", "INN": "INPUT", "CK": "INPUT", "EN": "INPUT",
                "OUTP": "OUTPUT", "OUTN": "OUTPUT"}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def layout(self) -> Cell:
        """Tail between the two rows of the input pair, the latch and resets
        above, and the set-reset gates on top, all in one P+ ring.

        The pair rows hold XP, M1, M2, XN between dummies, the lower row turned
        so that each device has one finger in each row (common centroid). The
        rest of the core is drawn on its left and mirrored onto the right with
        the P and N nets exchanged.
        """
        if (self.pair_fingers, self.tail_fingers, self.latch_fingers) != (2, 1, 2):
            raise GeometryError(f"{self.name}: drawn with 2 pair, 1 tail and 2 latch fingers only")
        pdk = self.pdk
        cell = Cell(pdk, self.name)
        via_pad = pdk.nm("via.size") + 2 * pdk.nm("met1.via.one")
        via_reach = pdk.nm("via.size") // 2 + pdk.nm("met1.via.one")
        bus_h = bus_height(pdk)
        bus2_h = pdk.nm("via.size") + 2 * pdk.nm("met2.via")
        via2_reach = pdk.nm("via2.size") // 2 + pdk.nm("met2.via2.one")
        track_h = pdk.nm("via2.size") + 2 * pdk.nm("met3.via3.one")

        # tail, its T column on the axis
        tail_row = MosRow(N, self.tail.w.nm, self.tail.l.nm, ("VSS", "T"), ("EN",))
        end = column_widths(pdk, 3)[0]
        tail_x0 = -(end + tail_row.length + pdk.nm("licon.gate") + pdk.nm("licon.size") // 2)
        tail_top = (strap_cut_offset(pdk, tail_row) + pdk.nm("licon.size")
                    + pdk.nm("licon.poly.one"))
        tail_y0 = -snap(tail_top // 2, pdk.grid_nm)
        tail = draw_row(Pen(cell), tail_row, tail_x0, tail_y0)
        contact_bus(Pen(cell), tail, tail_row, "T", 0)
        cell.rect("met1", Box.centred(0, 0, via_pad, bus_h))
        via1(Pen(cell), 0, 0, met2_along_x=False)

        # input pair: upper row, then the lower one turned with its bus levels exchanged
        pair_y0 = tail_y0 + tail_top + PAIR_GAP
        upper = self._pair_half(Pen(cell), pair_y0, {"XP": 1, "XN": 2}, {"INP": 0, "INN": 1})
        lower = self._pair_half(Pen(cell, turned=True), pair_y0, {"XP": 2, "XN": 1},
                                {"INP": 1, "INN": 0})
        x_drain, x_gate = upper.x_drain, upper.x_gate
        cell.rect("nsdm", Box(-upper.row.diff.x1, -upper.row.diff.y1, upper.row.diff.x1,
                              upper.row.diff.y1).grow(pdk.nm("implant.diff")))

        # tail and pair sources on the axis
        cell.rect("met2", Box(-via_pad // 2 + 30, -upper.t_y - via_reach, via_pad // 2 - 30,
                              upper.t_y + via_reach))

        # gate connectors, the pins of the inputs, both over the full height of the buses
        reach = max(upper.gate_y.values()) + via_reach
        for net, x, top, bottom in (("INP", -x_gate, upper.gate_y["INP"], lower.gate_y["INP"]),
                                    ("INN", x_gate, upper.gate_y["INN"], lower.gate_y["INN"])):
            via1(Pen(cell), x, top, met1_along_x=False)
            via1(Pen(cell), x, -bottom, met1_along_x=False)
            cell.pin(net, "met1", Box(x - via_pad // 2, -reach, x + via_pad // 2, reach))

        # VSS shields in met2 beyond both rows' gate buses, so that the outer bus of each
        # row sees the same neighbour: without them INP's outer bus faces the ring and
        # INN's faces M4
        shield_y = upper.top + pdk.nm("met2.space") + bus2_h // 2
        for y in (-shield_y, shield_y):
            cell.rect("met2", Box(-x_gate - via_reach, y - bus2_h // 2, x_gate + via_reach, y + bus2_h // 2))

        # latch NMOS, M3 on the left under M5
        latch_n = MosRow(N, self.latch_n.w.nm, self.latch_n.l.nm, ("XP", "ON", "XP"),
                         ("OP", "OP"))
        latch_x0 = -LATCH_X - (end + latch_n.length + column_widths(pdk, 3)[1] // 2)
        n_y0 = shield_y + bus2_h // 2 + 200
        n_levels = bus_levels(pdk, latch_n, 2)
        n_strap = n_y0 + strap_cut_offset(pdk, latch_n)
        arm_y0 = n_strap
        cross_low = arm_y0 + pdk.nm("licon.size") // 2
        cross_high = cross_low + CROSS_PITCH
        arm_y1 = cross_high + pdk.nm("licon.size") // 2
        latch_p = MosRow(P, self.latch_p.w.nm, self.latch_p.l.nm, ("VDD", "ON", "VDD"),
                         ("OP", "OP"))
        p_top = arm_y1 + pdk.nm("li.space") + pdk.nm("li.licon.one") - pdk.nm("licon.diff.one")
        p_top += latch_p.finger_w
        p_top = max(p_top, n_y0 + latch_n.finger_w + pdk.nm("nwell.ndiff")
                    + pdk.nm("nwell.pdiff") + latch_p.finger_w)
        p_top = -(-p_top // pdk.grid_nm) * pdk.grid_nm
        tap = Box(-SUPPLY_X - 200, p_top + TAP_GAP, SUPPLY_X + 200,
                  p_top + TAP_GAP + pdk.nm("licon.size") + 2 * pdk.nm("licon.tap.one"))
        reset = MosRow(P, self.reset.w.nm, self.reset.l.nm, ("XP", "VDD", "ON"), ("CK", "CK"))
        reset_x0 = -LATCH_X - (end + column_widths(pdk, 3)[1] + 2 * reset.length
                               + pdk.nm("licon.gate") + pdk.nm("licon.size") // 2)
        reset_y0 = tap.y1 + TAP_GAP
        ck_y = reset_y0 + strap_cut_offset(pdk, reset) + pdk.nm("licon.size") // 2
        track_y = ck_y + bus2_h // 2 + pdk.nm("met2.space") + via2_reach + 50

        mirror = {"XP": "XN", "ON": "OP", "OP": "ON"}
        latch_rows = []
        for side, pen in enumerate((Pen(cell), Pen(cell, turned=True, mirrored=True))):
            def swap(net: str, side: int = side) -> str:
                return mirror.get(net, net) if side else net

            n_row = MosRow(N, latch_n.finger_w, latch_n.length,
                           tuple(swap(net) for net in latch_n.columns),
                           tuple(swap(net) for net in latch_n.gates))
            p_row = MosRow(P, latch_p.finger_w, latch_p.length,
                           tuple(swap(net) for net in latch_p.columns),
                           tuple(swap(net) for net in latch_p.gates))
            r_row = MosRow(P, reset.finger_w, reset.length,
                           tuple(swap(net) for net in reset.columns), reset.gates)
            drain, out, gate = swap("XP"), swap("ON"), swap("OP")
            down = Pen(cell, mirrored=True, dy=p_top) if side == 0 else \
                Pen(cell, turned=True, dy=p_top)
            n_drawn = draw_row(pen, n_row, latch_x0, n_y0)
            p_drawn = draw_row(down, p_row, latch_x0, 0)
            r_drawn = draw_row(pen, r_row, reset_x0, reset_y0)
            latch_rows.append((n_drawn, p_drawn, r_drawn))

            # drain buses of M3 and the reset, reaching the pair's drain connector
            contact_bus(pen, n_drawn, n_row, out, n_y0 + n_levels[0])
            left, right = contact_bus(pen, n_drawn, n_row, drain, n_y0 + n_levels[1])
            pen.rect("met1", Box(-x_drain - via_reach, n_y0 + n_levels[1] - bus_h // 2, right,
                                 n_y0 + n_levels[1] - bus_h // 2 + bus_h))
            r_levels = bus_levels(pdk, r_row, 2)
            left, right = contact_bus(pen, r_drawn, r_row, drain, reset_y0 + r_levels[1])
            pen.rect("met1", Box(-x_drain - via_reach, reset_y0 + r_levels[1] - bus_h // 2, right,
                                 reset_y0 + r_levels[1] - bus_h // 2 + bus_h))
            contact_bus(pen, r_drawn, r_row, out, reset_y0 + r_levels[0])
            contact_bus(down, p_drawn, p_row, out, latch_p.finger_w // 2)

            # pair drain up to the reset
            bottom = -(pair_y0 + max(upper.levels[1], upper.levels[2])) - bus_h // 2
            connector = pen.place(Box(-x_drain - via_pad // 2, bottom, -x_drain + via_pad // 2,
                                      reset_y0 + r_levels[1] + bus_h // 2))
            cell.label(drain, "met1", connector)

            # latch output from M3 to the gates, over M5 and the reset
            output = pen.place(Box(-LATCH_X - bus_h // 2, n_y0 + n_levels[0] - bus_h // 2,
                                   -LATCH_X + bus_h // 2, track_y + via_reach))
            cell.label(out, "met1", output)
            via1(pen, -LATCH_X, track_y)
            via2(pen, -LATCH_X, track_y)

            # latch gates joined in li, an arm towards the axis for the crossing
            _, n_gate = n_drawn.gate_li[0]
            p_gate = Pen(cell, mirrored=True, dy=p_top).place(p_drawn.gate_li[0][1])
            pen.rect("li", Box(n_gate.x0, n_gate.y0, n_gate.x1, p_gate.y1))
            pen.rect("li", Box(n_gate.x0, arm_y0, -ARM_X + pdk.nm("licon.size") // 2, arm_y1))
            strap = Pen(cell, mirrored=True, dy=p_top).place(
                Box(latch_x0, 0, latch_x0 + 1, p_drawn.strap_y))
            pen.rect("poly", Box(n_drawn.column_x[0] + pdk.nm("licon.gate") + pdk.nm("licon.size") // 2,
                                 n_drawn.strap_y,
                                 n_drawn.column_x[-1] - pdk.nm("licon.gate") - pdk.nm("licon.size") // 2,
                                 strap.y0))

            # supply columns of M5 and the reset into the tap's li
            for x, li, net in zip(p_drawn.column_x, p_drawn.column_li, p_row.columns):
                if net == "VDD":
                    pen.rect("li", Box(x - pdk.nm("licon.size") // 2, p_top,
                                       x + pdk.nm("licon.size") // 2, tap.y0 + 100))
            for x, li, net in zip(r_drawn.column_x, r_drawn.column_li, r_row.columns):
                if net == "VDD":
                    pen.rect("li", Box(x - pdk.nm("licon.size") // 2, tap.y1 - 100,
                                       x + pdk.nm("licon.size") // 2, li.y0 + 10))

            # reset gate contact
            _, ck_li = r_drawn.gate_li[0]
            size = pdk.nm("mcon.size")
            pen.rect("mcon", Box.centred(ck_li.cx, ck_y, size, size))
            pen.rect("met1", Box.centred(ck_li.cx, ck_y, via_pad - 60, via_pad))
            via1(pen, ck_li.cx, ck_y, met1_along_x=False)

        # latch crossing in met2, OP low and ON high
        size = pdk.nm("mcon.size")
        for net, x, y in (("OP", -ARM_X, cross_low), ("ON", ARM_X, cross_high)):
            cell.rect("mcon", Box.centred(x, y, size, size))
            cell.rect("met1", Box.centred(x, y, via_pad, bus_h))
            via1(Pen(cell), x, y)
            target = LATCH_X if x < 0 else -LATCH_X
            via1(Pen(cell), target, y)
            cell.rect("met2", Box(min(x, target) - via_reach, y - bus2_h // 2,
                                  max(x, target) + via_reach, y + bus2_h // 2))

        # implants over the mirrored latch rows, which lie closer than nsd.1
        n_diff, p_diff = latch_rows[0][0].diff, latch_rows[0][1].diff
        cell.rect("nsdm", Box(n_diff.x0, n_diff.y0, -n_diff.x0, n_diff.y1)
                  .grow(pdk.nm("implant.diff")))
        p_real = Pen(cell, mirrored=True, dy=p_top).place(p_diff)
        cell.rect("psdm", Box(p_real.x0, p_real.y0, -p_real.x0, p_real.y1)
                  .grow(pdk.nm("implant.diff")))

        # N+ tap between M5 and the resets, met1 on it between the crossing wires
        cell.rect("tap", tap)
        cell.rect("nsdm", tap.grow(pdk.nm("implant.diff")))
        cell.rect("li", tap)
        for cut in licon_row(pdk, tap.cy, tap.x0, tap.x1, pdk.nm("licon.tap.one")):
            cell.rect("licon", cut)
        crossings = sorted([-x_drain, -LATCH_X, LATCH_X, x_drain])
        halves = {x: (via_pad if abs(x) == x_drain else bus_h) // 2 for x in crossings}
        edges = [tap.x0 + 100]
        for x in crossings:
            edges += [x - halves[x] - pdk.nm("met1.space"), x + halves[x] + pdk.nm("met1.space")]
        edges.append(tap.x1 - 100)
        rail_h = pdk.nm("mcon.size") + 2 * pdk.nm("met1.mcon.one")
        for x0, x1 in zip(edges[::2], edges[1::2]):
            if x1 - x0 < pdk.nm("mcon.size") + 2 * pdk.nm("met1.mcon"):
                continue
            cell.rect("met1", Box(x0, tap.cy - rail_h // 2, x1, tap.cy - rail_h // 2 + rail_h))
            for x in fill_line(x0 + 30, x1 - 30, size, pdk.nm("mcon.space"), pdk.grid_nm):
                cell.rect("mcon", Box.centred(x, tap.cy, size, size))

        # clock of the resets
        ck_x = abs(latch_rows[0][2].gate_li[0][1].cx)
        ck_bus = Box(-ck_x - via_reach, ck_y - bus2_h // 2, ck_x + via_reach, ck_y + bus2_h // 2)
        cell.pin("CK", "met2", ck_bus)

        # gates, flipped so that their VDD rail faces the core
        inverter, nor = self.inverter.layout(), self.nor.layout()
        inv_w, nor_w = inverter.bbox().width, nor.bbox().width
        vdd_local = next(pin.box for pin in nor.pins if pin.net == "VDD")
        y_local = next(pin.box for pin in nor.pins if pin.net == "Y")
        gate_y = (track_y + 4 * TRACK_PITCH + y_local.cy + PIN_DROP + via_reach + via2_reach
                  + pdk.nm("met2.space"))
        gate_y = max(gate_y, track_y + via_pad // 2 + pdk.nm("met1.space") + vdd_local.y1)
        x0 = -(2 * nor_w + inv_w // 2)
        placed: dict[str, list[Pin]] = {}
        # the right-hand NORs are turned, which also mirrors them about the axis
        for name, child, dx, left in (("BN", nor, x0, True), ("LN", nor, x0 + nor_w, True),
                                      ("IC", inverter, -inv_w // 2, True),
                                      ("LP", nor, -x0 - nor_w, False),
                                      ("BP", nor, -x0, False)):
            placed[name] = cell.place(child, dx, gate_y, turned=not left, mirrored=left)

        def pin_of(name: str, net: str) -> Box:
            return next(pin.box for pin in placed[name] if pin.net == net)

        # routes over the gates: met2 drops to met3 tracks
        tracks = {"ON": 0, "OP": 0, "CKB": 1, "OUTP": 2, "OUTN": 3, "SP": 4, "SN": 4}
        routes = {"ON": [("BN", "A")], "OP": [("BP", "A")],
                  "CKB": [("IC", "Y"), ("BN", "B"), ("BP", "B")],
                  "OUTP": [("LP", "Y"), ("LN", "B")], "OUTN": [("LN", "Y"), ("LP", "B")],
                  "SP": [("BN", "Y"), ("LN", "A")], "SN": [("BP", "Y"), ("LP", "A")]}
        spans: dict[str, list[int]] = {"ON": [-LATCH_X], "OP": [LATCH_X]}
        pen = Pen(cell)
        drop = pdk.nm("met2.width")
        for net, pins in routes.items():
            y = track_y + tracks[net] * TRACK_PITCH
            for name, port in pins:
                box = pin_of(name, port)
                x, top = box.cx, box.cy
                if port == "Y":
                    top -= PIN_DROP
                    cell.rect("met1", Box(x - via_pad // 2 + 30, top - via_reach, x + via_pad // 2 - 30,
                                          box.cy))
                via1(pen, x, top, met1_along_x=False, met2_along_x=False)
                cell.rect("met2", Box(x - drop // 2, y, x + drop // 2, top))
                via2(pen, x, y, met2_along_x=False)
                spans.setdefault(net, []).append(x)
        half = track_h // 2
        for net, xs in spans.items():
            y = track_y + tracks[net] * TRACK_PITCH
            x_low, x_high = min(xs) - half, max(xs) + half
            if net == "OUTP":
                cell.pin(net, "met3", Box(x_low, y - half, -x0, y + half))
            elif net == "OUTN":
                cell.pin(net, "met3", Box(x0, y - half, x_high, y + half))
            else:
                cell.rect("met3", Box(x_low, y - half, x_high, y + half))

        # clock to the inverter
        ck_in = pin_of("IC", "A")
        via1(pen, ck_in.cx, ck_in.cy, met1_along_x=False, met2_along_x=False)
        cell.rect("met2", Box(ck_in.cx - drop // 2, ck_y, ck_in.cx + drop // 2, ck_in.cy))

        # supply: the core's tap up to the gates' VDD rail
        rail = pin_of("IC", "VDD")
        for x in (-SUPPLY_X, SUPPLY_X):
            cell.rect("met1", Box(x - bus_h // 2, tap.cy - rail_h // 2, x + bus_h // 2, rail.y1))
        cell.pin("VDD", "met1", Box(x0, rail.y0, -x0, rail.y1))

        # enable pins outside both input connectors, reached in li under the pair's wiring
        en_x = x_gate + via_pad // 2 + pdk.nm("met1.space") + 200
        _, en_li = tail.gate_li[0]
        cell.rect("li", Box(-en_x - pdk.nm("licon.size") // 2, en_li.y0,
                            en_x + pdk.nm("licon.size") // 2, en_li.y1))
        for x in (-en_x, en_x):
            cell.rect("mcon", Box.centred(x, en_li.cy, size, size))
            cell.pin("EN", "met1", Box.centred(x, en_li.cy, 230, 370))

        # nwell over M5, the resets and the tap up to the gates' own
        nwell_y0 = n_y0 + latch_n.finger_w + pdk.nm("nwell.ndiff")
        well_top = gate_y - vdd_local.y1 - 100
        cell.rect("nwell", Box(tap.x0 - pdk.nm("nwell.ntap"), nwell_y0,
                               tap.x1 + pdk.nm("nwell.ntap"), well_top))

        # guard ring, met1 from its upper side over the gates' VSS rail
        extent = cell.bbox()
        inner = Box(extent.x0 - RING_SIDE, extent.y0 - RING_CLEARANCE,
                    extent.x1 + RING_SIDE, gate_y + RING_GAP)
        sides = draw_tap_ring(Pen(cell), inner, N)
        cell.rect("met1", Box(x0, gate_y - 200, -x0, inner.y1 + 100))
        ring_x = inner.x1 + tap_ring_width(pdk) // 2
        for y in (-shield_y, shield_y):
            cell.rect("met2", Box(-ring_x - via_reach, y - bus2_h // 2, ring_x + via_reach,
                                  y + bus2_h // 2))
            for x in (-ring_x, ring_x):
                via1(Pen(cell), x, y)

        # tail source and dummy gates reach the ring in li
        overlap = 100
        # with its mirror image on the right, so that the pair's connectors see the same
        vss_li = tail.column_li[0]
        cell.rect("li", Box(inner.x0 - overlap, vss_li.y0 + 100, vss_li.x1, vss_li.y1 - 100))
        cell.rect("li", Box(-vss_li.x1, vss_li.y0 + 100, inner.x1 + overlap, vss_li.y1 - 100))
        for half_drawn in (upper, lower):
            gates_to_ring(cell, Pen(cell, turned=half_drawn is lower), half_drawn.row, "VSS",
                          inner, overlap)
        cell.pin("VSS", "met1", sides[0])
        cell.place_origin()
        return cell

    def _pair_half(self, pen: Pen, y0: int, drains: dict[str, int],
                   gates: dict[str, int]) -> PairHalf:
        """One row of the input pair with its buses: drains on the given bus
        levels out to their connectors (XP left, XN right in the drawing's own
        coordinates of the upper row), gates on the given met2 levels."""
        pdk = self.pdk
        row = MosRow(N, self.pair.w.nm, self.pair.l.nm, ("XP", "XP", "T", "XN", "XN"),
                     ("VSS", "INP", "INN", "VSS"))
        length = row_length(pdk, row)
        x0 = -snap(length // 2, pdk.grid_nm)
        levels = bus_levels(pdk, row, 3)
        drawn = draw_row(pen, row, x0, y0)
        via_pad = pdk.nm("via.size") + 2 * pdk.nm("met1.via.one")
        via_reach = pdk.nm("via.size") // 2 + pdk.nm("met1.via.one")
        bus_h = bus_height(pdk)
        x_drain = -x0 + CONNECTOR_GAP
        x_gate = x_drain + via_pad + ROUTE_SPACE
        turned = pen.turned

        # source pad on the axis, drains out to their connectors
        t_y = y0 + levels[0]
        contact_bus(pen, drawn, row, "T", t_y)
        pen.rect("met1", Box.centred(0, t_y, via_pad, bus_h))
        via1(pen, 0, t_y, met2_along_x=False)
        for net, level in drains.items():
            y = y0 + levels[level]
            left, right = contact_bus(pen, drawn, row, net, y)
            if (net == "XP") != turned:
                left = -x_drain - via_reach
            else:
                right = x_drain + via_reach
            pen.rect("met1", Box(left, y - bus_h // 2, right, y - bus_h // 2 + bus_h))

        # gate stubs up to their met2 buses, out to the connectors
        bus2_h = pdk.nm("via.size") + 2 * pdk.nm("met2.via")
        inner_y = snap(drawn.strap_y + STRAP_TO_BUS + bus2_h // 2, pdk.grid_nm)
        heights = [inner_y, inner_y + bus2_h + ROUTE_SPACE]
        gate_y = {net: heights[level] for net, level in gates.items()}
        size = pdk.nm("mcon.size")
        for net, li in drawn.gate_li:
            if net == "VSS":
                continue
            x, y = li.cx, gate_y[net]
            cut = Box.centred(x, li.cy, size, size)
            pen.rect("mcon", cut)
            pen.rect("met1", Box(x - via_pad // 2, cut.y0 - pdk.nm("met1.mcon"),
                                 x - via_pad // 2 + via_pad, y))
            via1(pen, x, y, met1_along_x=False)
            if (net == "INP") != turned:
                box = Box(-x_gate - via_reach, y - bus2_h // 2, x + via_reach, y + bus2_h // 2)
            else:
                box = Box(x - via_reach, y - bus2_h // 2, x_gate + via_reach, y + bus2_h // 2)
            pen.rect("met2", box)
        return PairHalf(drawn, levels, t_y, gate_y, heights[1] + bus2_h // 2, x_drain, x_gate)


@dataclass(frozen=True)
class PairHalf:
    """One drawn row of the comparator's input pair, in its pen's coordinates."""

    row: DrawnRow
    levels: list[int]
    t_y: int
    gate_y: dict[str, int]
    top: int
    x_drain: int
    x_gate: int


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
    dummy_ring: ClassVar[bool] = True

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
                for index in range(self.three_units()):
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

    def three_units(self) -> int:
        """Units of the larger capacitor, as the circuit and the layout build it."""
        return self.three

    def directions(self) -> dict[str, str]:
        return {**{net: "INPUT" for net in ("VINP", "VINN", "P1EB", "P2")},
                **{net: "OUTPUT" for net in ("HI", "HIB", "LO", "LOB")}}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------
    # The LO half is the HI half's mirror image with sides P and N exchanged,
    # so that VINP and VINN reach the two halves alike and each reference
    # lies at the same place in both.

    MAIN: ClassVar[tuple[str, ...]] = ("VINb", "VINa", "VSS", "VDD", "VREFP", "VREFN", "VCMI",
                                       "P2", "P1EB", "TRK", "TRKB", "REF", "REFB")
    OWN: ClassVar[tuple[str, ...]] = ("Ca", "3a", "3b", "Cb", "Xa", "Xb")
    # the own channel's tracks, the top plates between VSS shields
    OWN_SLOTS: ClassVar[tuple[str, ...]] = ("Ca", "3a", "3b", "Cb", "VSS", "Xa", "VSS2", "Xb",
                                            "VSS3")
    RIGHT: ClassVar[tuple[str, ...]] = ("VDD", "TRK", "LAT")

    def half_nets(self, half: str) -> dict[str, str]:
        """Net of each role in the HI (H) or LO (L) half of the layout. Side a
        is P in HI and N in LO, and takes VREFP; side b takes VREFN."""
        a, b = ("P", "N") if half == "H" else ("N", "P")
        nets = {}
        for role, side, ref in (("a", a, "VREFP"), ("b", b, "VREFN")):
            nets.update({f"X{role}": f"X{half}{side}", f"C{role}": f"BC{half}{side}",
                         f"3{role}": f"B3{half}{side}", f"VIN{role}": f"VIN{side}",
                         f"REF{role}": ref})
        return nets

    def slots(self) -> list[list[tuple[str, str, int]]]:
        """Units of a half from the axis out, two a row, as (side, capacitor,
        index), the capacitor C or 3. Both networks have their centroid in the
        middle of the half, the two C units lie next to it, and the half
        turned about its middle maps side a onto side b."""
        return [[("b", "3", 0), ("a", "3", 0)], [("a", "C", 0), ("b", "3", 1)],
                [("a", "3", 1), ("b", "C", 0)], [("b", "3", 2), ("a", "3", 2)]]

    def bank_rows(self, nets: dict[str, str], polarity: Polarity) -> list[MosRow]:
        """The switches of a half. Each NMOS row of a side runs from its
        reference through C, the input and 3C, and the reset switches of 3C
        share VCMI between the sides; a PMOS row holds all of a side.

        Each side's X reset has a row of its own at the foot of the NMOS bank,
        X at its right end. X of side a ran over the shared row's REF gate
        and X of side b beside the TRK gates of the row below; the thresholds
        moved outward by about 3 mV of the 5 mV that the layout added."""
        if polarity is N:
            unit = self.switch.n
            rows = [MosRow(N, unit.w.nm, unit.l.nm,
                           (nets[f"REF{s}"], nets[f"C{s}"], nets[f"VIN{s}"], nets[f"3{s}"],
                            nets[f"VIN{s}"], nets[f"C{s}"]), ("REF",) + ("TRK",) * 4)
                    for s in "ab"]
            resets = [MosRow(N, unit.w.nm, unit.l.nm, ("VCMI", nets[f"X{s}"]), ("REF",))
                      for s in "ab"]
            return resets + rows + [MosRow(N, unit.w.nm, unit.l.nm,
                                           (nets["3a"], "VCMI", nets["3b"]), ("REF", "REF"))]
        unit = self.switch.p
        return [MosRow(P, unit.w.nm, unit.l.nm,
                       (nets[f"REF{s}"], nets[f"C{s}"], nets[f"VIN{s}"], nets[f"C{s}"],
                        nets[f"VIN{s}"], nets[f"3{s}"], nets[f"VIN{s}"], nets[f"3{s}"], "VCMI",
                        nets[f"X{s}"]), ("REFB",) + ("TRKB",) * 6 + ("REFB", "REFB"))
                for s in "ab"]

    def _check_drawable(self) -> None:
        """The layout's array and rows hold exactly these counts and sizes."""
        switch, track_ = self.switch, self.track
        if self.three != 3:
            raise GeometryError(f"{self.name}: drawn with a larger capacitor of 3 units only")
        if (switch.n_fingers, switch.p_fingers, track_.n_fingers, track_.p_fingers) != (1, 1, 2, 3):
            raise GeometryError(f"{self.name}: drawn with single reset fingers, two NMOS and "
                                "three PMOS input fingers only")
        if track_.n != switch.n or track_.p != switch.p or switch.n.l != switch.p.l:
            raise GeometryError(f"{self.name}: drawn with input fingers of the reset switches' "
                                "sizes and one length only")

    def layout(self) -> Cell:
        self._check_drawable()
        pdk = self.pdk
        grid = pdk.grid_nm
        cell = Cell(pdk, self.name)
        pen = Pen(cell)
        pitch = track_pitch(pen)
        half_track = track_width(pen) // 2
        ring_half = tap_ring_width(pdk) // 2
        size = self.unit.nm
        enclosure = pdk.nm("capm.met3")
        comparator = self.comparator.layout()
        width, height = comparator.bbox().width, comparator.bbox().height
        halves = (("H", Pen(cell)), ("L", Pen(cell, mirrored=True)))

        # main channel, the bank column and its probes
        x_main = {role: index * pitch for index, role in enumerate(self.MAIN)}
        column_x0 = x_main[self.MAIN[-1]] + half_track + CHANNEL_GAP
        own = frozenset(role for role in self.OWN)
        probes = {}
        for polarity in (N, P):
            nets = self.half_nets("H")
            right = frozenset(nets[role] for role in own)
            probes[polarity] = draw_bank(Pen(Cell(pdk, "probe")), polarity,
                                         self.bank_rows(nets, polarity), 0, 0, right)
        bank_x = column_x0 - min(probe.outer.x0 for probe in probes.values())
        logic = self._logic_plan(column_x0 + RAIL_TIE + CHANNEL_GAP // 2)
        column_x1 = max(bank_x + max(probe.outer.x1 for probe in probes.values()),
                        logic.right + CHANNEL_GAP // 2)

        # own channel, the array and the comparators
        x_own = {role: column_x1 + CHANNEL_GAP + half_track + index * pitch
                 for index, role in enumerate(self.OWN_SLOTS)}
        x_exit = x_own[self.OWN_SLOTS[-1]] + half_track + pdk.nm("met3.space") + 250
        array_x = x_exit + EXIT_GAP
        column_pitch = size + UNIT_COLUMN_GAP
        columns = [array_x + index * column_pitch for index in range(4)]
        array_x1 = columns[-1] + size
        comparator_x = array_x1 + enclosure + FRAME_REACH + pdk.nm("met3.space")
        x_right = {role: comparator_x + width + CHANNEL_GAP // 2 + half_track + index * pitch
                   for index, role in enumerate(self.RIGHT)}

        # rows of the array in a half and the top-plate lines between them: side
        # a above its units and b below, both sides with a VSS line between
        # them in each inner gap
        reach = TAB_REACH + LINE_CLEAR + LINE_WIDTH // 2
        double = 2 * reach + 2 * LINE_WIDTH + 2 * pdk.nm("met4.space")
        gaps = [UNIT_ROW_GAP, double, double, double, UNIT_ROW_GAP]
        row_y = [size // 2 + sum(gaps[:index + 1]) + index * size for index in range(5)]
        lines: list[list[tuple[str, int]]] = []
        for gap in range(5):
            found = []
            if gap > 0:
                found.append(("Xa", row_y[gap - 1] + size + reach))
            if gap < 4:
                found.append(("Xb", row_y[gap] - reach))
            lines.append(found)

        main_ys: dict[str, list[int]] = {role: [] for role in self.MAIN}
        pieces: dict[tuple[str, str], list[int]] = {}
        names = {("VINb", "H"): "VINN", ("VINb", "L"): "VINP"}
        own_ys: dict[str, dict[str, list[int]]] = {}
        right_ys: dict[str, list[int]] = {role: [] for role in self.RIGHT}

        # comparators, HI as drawn and LO turned, so that each half sees its
        # own side a on the left input
        placed = {"H": cell.place(comparator, comparator_x, COMPARATOR_LIFT),
                  "L": cell.place(comparator, comparator_x + width, -COMPARATOR_LIFT,
                                  turned=True)}
        # their rings' implants, closer than nsd.2, joined across the axis
        implant = pdk.nm("implant.diff")
        pen.rect("psdm", Box(comparator_x, -COMPARATOR_LIFT - implant,
                             comparator_x + width, COMPARATOR_LIFT + implant))
        inputs = sorted(pin.box.cx for pin in placed["H"] if pin.net in ("INP", "INN"))
        x_land = {"Xa": inputs[0], "Xb": inputs[1]}

        self._frame(cell, columns, row_y)
        for half, half_pen in halves:
            nets = self.half_nets(half)
            own_ys[half] = {role: [] for role in self.OWN_SLOTS}
            self._array_half(half_pen, columns, row_y, lines, x_exit, x_own, x_land,
                             own_ys[half])
            pins = [Pin(pin.net, pin.layer, pin.box.mirrored() if half_pen.mirrored else pin.box)
                    for pin in placed[half]]
            top = max(COMPARATOR_LIFT + height, row_y[-1] + size + enclosure)
            names.update(self._comparator_wiring(half_pen, half, pins, top,
                                                 x_right, right_ys, x_main, pieces))

        # switches above and below the logic
        bank_y0 = logic.height + LOGIC_GAP - probes[N].outer.y0
        for half, half_pen in halves:
            nets = self.half_nets(half)
            slot = {nets["VINa"]: "VINa", nets["VINb"]: "VINb",
                    **{net: net for net in self.MAIN if net not in ("VINa", "VINb")}}
            role_of = {nets[role]: role for role in self.OWN}
            y0 = bank_y0
            for polarity in (N, P):
                drawn = draw_bank(half_pen, polarity, self.bank_rows(nets, polarity), bank_x, y0,
                                  frozenset(role_of))
                for net, y in drawn.left:
                    role = slot[net]
                    stub(half_pen, drawn.x_left, x_main[role], y)
                    if role.startswith("VIN"):
                        pieces.setdefault((role, half), []).append(y)
                    else:
                        main_ys[role].append(-y if half_pen.mirrored else y)
                x, y = drawn.outer.x0 + ring_half, drawn.outer.y0 + ring_half
                via1(half_pen, x, y)
                supply = "VSS" if polarity is N else "VDD"
                stub(half_pen, x, x_main[supply], y)
                main_ys[supply].append(-y if half_pen.mirrored else y)
                for net, y in drawn.right:
                    role = role_of[net]
                    stub(half_pen, drawn.x_right, x_own[role], y)
                    own_ys[half][role].append(y)
                if polarity is N:
                    # the shields from the ring's lower right corner
                    x, y = drawn.outer.x1 - ring_half, drawn.outer.y0 + ring_half
                    via1(half_pen, x, y)
                    for role in ("VSS", "VSS2"):
                        via2(half_pen, x_own[role], y)
                    stub(half_pen, x, x_own["VSS3"], y)
                    for role in ("VSS", "VSS2", "VSS3"):
                        own_ys[half][role].append(y)
                y0 = drawn.outer.y1 + BANK_GAP - probes[P].outer.y0

        # logic on the axis, LAT, TRK and VDD along it to the right channel
        starts = self._logic(cell, logic, x_main, main_ys)
        for role, y, x_from in (("LAT", 0, starts["LAT"]), ("TRK", -AXIS_LINE, starts["TRK"]),
                                ("VDD", AXIS_LINE, x_main["VDD"])):
            if role == "VDD":
                via2(pen, x_from, y)
                main_ys["VDD"].append(y)
            stub(pen, x_from, x_right[role], y)
            right_ys[role].append(y)

        # VINN crosses the axis on met4 and VINP on met2
        jump = pdk.nm("via3.size") + 2 * pdk.nm("met4.via3")
        low, high = x_main["VINb"], x_main["VINa"]
        via3(pen, low, CROSS_HIGH)
        via3(pen, high, -CROSS_HIGH)
        pen.rect("met4", Box(low - jump // 2, CROSS_HIGH - jump // 2, high + jump // 2,
                             CROSS_HIGH + jump // 2))
        pen.rect("met4", Box(high - jump // 2, -CROSS_HIGH - jump // 2, high + jump // 2,
                             CROSS_HIGH + jump // 2))
        strip = pdk.nm("via2.size") + 2 * pdk.nm("met2.via2")
        via2(pen, high, CROSS_LOW)
        via2(pen, low, -CROSS_LOW)
        pen.rect("met2", Box(low - strip // 2, CROSS_LOW - strip // 2, high, CROSS_LOW + strip // 2))
        pen.rect("met2", Box(low - strip // 2, -CROSS_LOW, low + strip // 2, CROSS_LOW))
        pieces.setdefault(("VINb", "H"), []).append(CROSS_HIGH)
        pieces.setdefault(("VINa", "H"), []).append(CROSS_LOW)
        pieces.setdefault(("VINb", "L"), []).append(CROSS_LOW)
        pieces.setdefault(("VINa", "L"), []).append(CROSS_HIGH)

        # tracks of the halves' own nets and of the right channel
        for half, half_pen in halves:
            channel = own_ys[half]
            for role in ("VSS", "VSS2", "VSS3"):
                channel[role] += channel["Xa"] + channel["Xb"]
            for role, spans in channel.items():
                track(half_pen, x_own[role], min(spans), max(spans))
        for role, ys in right_ys.items():
            box = track(pen, x_right[role], min(ys), max(ys))
            if role in ("TRK", "LAT"):
                cell.label(role, "met3", box)

        # main channel and its pins
        for (role, half), ys in pieces.items():
            half_pen = halves[0][1] if half == "H" else halves[1][1]
            box = track(half_pen, x_main[role], min(ys), max(ys))
            if (role, half) in names:
                cell.pin(names[(role, half)], "met3", box)
        for role in self.MAIN:
            if not main_ys[role] or role == "VSS":
                continue
            box = track(pen, x_main[role], min(main_ys[role]), max(main_ys[role]))
            if role in self.ports:
                cell.pin(role, "met3", box)
            else:
                cell.label(role, "met3", box)

        # ring round the block, to VSS at its left corners
        inner = cell.bbox().grow(RING_MARGIN).on_grid(grid)
        draw_tap_ring(pen, inner, N)
        x = inner.x0 - ring_half
        for y in (inner.y0 - ring_half, inner.y1 + ring_half):
            via1(pen, x, y)
            stub(pen, x, x_main["VSS"], y)
            main_ys["VSS"].append(y)
        cell.pin("VSS", "met3", track(pen, x_main["VSS"], min(main_ys["VSS"]),
                                      max(main_ys["VSS"])))

        # the dummy frame and the comparators' rings to the block's ring
        frame_x = (columns[0] + array_x1) // 2
        frame_top = row_y[-1] + size + enclosure
        for _, half_pen in halves:
            y = inner.y1 + ring_half if not half_pen.mirrored else ring_half - inner.y0
            tie = FRAME_TIE // 2
            half_pen.rect("met3", Box(frame_x - tie, frame_top - tie, frame_x + tie, y))
            via2(half_pen, frame_x, y)
            via1(half_pen, frame_x, y)
            strap_y = COMPARATOR_LIFT + RING_STRAP_Y
            half_pen.rect("met1", Box(comparator_x + width - RING_STRAP_IN, strap_y,
                                      inner.x1 + ring_half, strap_y + RING_STRAP))
        cell.place_origin()
        return cell

    # ------------------------------------------------------------------------

    def _frame(self, cell: Cell, columns: list[int], row_y: list[int]) -> None:
        """Bottom plates of the dummy units as one met3 frame: the end
        columns over both halves, the row on the axis and the outer rows."""
        pdk = self.pdk
        size = self.unit.nm
        enclosure = pdk.nm("capm.met3")
        x0 = columns[0] - enclosure - FRAME_REACH
        x1 = columns[-1] + size + enclosure + FRAME_REACH
        top = row_y[-1] + size + enclosure
        cell.rect("met3", Box(x0, -top, columns[0] + size + enclosure, top))
        cell.rect("met3", Box(columns[-1] - enclosure, -top, x1, top))
        cell.rect("met3", Box(x0, -(size // 2 + enclosure), x1, size // 2 + enclosure))
        for sign in (1, -1):
            y0, y1 = row_y[-1] - enclosure, top
            cell.rect("met3", Box(x0, min(sign * y0, sign * y1), x1, max(sign * y0, sign * y1)))
        # the row on the axis, drawn once
        pen = Pen(cell)
        for index, x in enumerate(columns):
            self._dummy(pen, x, -size // 2, self._tie_x(columns, index), 0)

    def _tie_x(self, columns: list[int], index: int) -> int:
        """Where a dummy of an outer row ties its plates: in the column gap
        on its right, or beyond the last column."""
        size = self.unit.nm
        if index < len(columns) - 1:
            return columns[index] + size + UNIT_COLUMN_GAP // 2
        return columns[index] + size + self.pdk.nm("capm.met3") + TIE_DEPTH

    def _unit(self, pen: Pen, x0: int, y0: int) -> Box:
        """Top plate, its bottom plate's met3 and a met4 strap on two columns
        of via3; returns the top plate."""
        pdk = self.pdk
        size = self.unit.nm
        plate = Box(x0, y0, x0 + size, y0 + size)
        pen.rect("capm", plate)
        pen.rect("met3", plate.grow(pdk.nm("capm.met3")))
        count = (size - 2 * pdk.nm("capm.via3")) // CapArray.VIA3_PITCH
        cut = pdk.nm("via3.size")
        for offset in CapArray.VIA3_COLUMNS:
            for index in range(count):
                y = plate.cy + (2 * index - (count - 1)) * CapArray.VIA3_PITCH // 2
                pen.rect("via3", Box.centred(plate.cx + offset, y, cut, cut))
        pen.rect("met4", Box(plate.cx - CapArray.STRAP_WIDTH // 2, y0 + STRAP_INSET,
                             plate.cx + CapArray.STRAP_WIDTH // 2, y0 + size - STRAP_INSET))
        return plate

    def _dummy(self, pen: Pen, x0: int, y0: int, tie_x: int, tie_y: int) -> None:
        """A dummy unit whose top plate reaches its bottom plate through a
        via3 at (tie_x, tie_y) on met3 beside it."""
        plate = self._unit(pen, x0, y0)
        via3(pen, tie_x, tie_y)
        half = LINE_WIDTH // 2
        pen.rect("met4", Box(min(plate.cx, tie_x - half), tie_y - half,
                             max(plate.cx, tie_x + half), tie_y + half))

    def _array_half(self, pen: Pen, columns: list[int], row_y: list[int],
                    lines: list[list[tuple[str, int]]], x_exit: int, x_own: dict[str, int],
                    x_land: dict[str, int], own_ys: dict[str, list[int]]) -> None:
        """One half of the threshold array: four rows of two active units between
        dummy columns, the outer dummy row, the top-plate lines and the exits.

        Side a's units reach the line above them and side b's the line below,
        each through a stub and with its tab on the same side, so that the half
        turned about its middle maps one side's wiring onto the other's.
        """
        pdk = self.pdk
        size = self.unit.nm
        enclosure = pdk.nm("capm.met3")

        # outer dummy row and the end columns
        for index, x in enumerate(columns):
            self._dummy(pen, x, row_y[-1], self._tie_x(columns, index), row_y[-1] + size // 2)
        for y0 in row_y[:-1]:
            self._dummy(pen, columns[0], y0, columns[0] - enclosure - TIE_DEPTH, y0 + size // 2)
            self._dummy(pen, columns[-1], y0, columns[-1] + size + enclosure + TIE_DEPTH,
                        y0 + size // 2)

        # active units, the bottom plates on a met1 track under their row
        for row, (y0, units) in enumerate(zip(row_y, self.slots())):
            for column, (side, cap, index) in zip(columns[1:3], units):
                up = side == "a"
                line_y = dict(lines[row + 1 if up else row])[f"X{side}"]
                direction = 1 if up else -1
                edge = y0 + size if up else y0
                tab_x0, tab_x1 = TAB_SPAN if up else (size - TAB_SPAN[1], size - TAB_SPAN[0])
                stub_x0, stub_x1 = STUB_SPAN if up else (size - STUB_SPAN[1],
                                                         size - STUB_SPAN[0])
                self._unit(pen, column, y0)
                pen.rect("met3", Box(column + tab_x0, min(edge, edge + direction * TAB_REACH),
                                     column + tab_x1, max(edge, edge + direction * TAB_REACH)))
                strap_end = edge - direction * STRAP_INSET
                pen.rect("met4", Box(column + stub_x0, min(strap_end, line_y),
                                     column + stub_x1, max(strap_end, line_y)))
                via_y = edge + direction * TAB_VIA
                x = column + (tab_x0 + tab_x1) // 2
                if cap == "3" and index >= self.three_units():
                    # a unit left out of the larger capacitor keeps both plates on X
                    via3(pen, x, via_y)
                    reach = pdk.nm("via3.size") // 2 + pdk.nm("met4.via3")
                    pen.rect("met4", Box(min(x - reach, column + stub_x0),
                                         min(via_y - reach, line_y),
                                         max(x + reach, column + stub_x1),
                                         max(via_y + reach, line_y)))
                    continue
                track_y = edge - direction * TRACK_DEPTH
                via2(pen, x, via_y, met2_along_x=False)
                strip = pdk.nm("via2.size") + 2 * pdk.nm("met2.via2")
                pen.rect("met2", Box(x - strip // 2, min(via_y, track_y), x + strip // 2,
                                     max(via_y, track_y)))
                via1(pen, x, track_y)
                bus = bus_height(pdk)
                pen.rect("met1", Box(x_exit, track_y - bus // 2, x, track_y - bus // 2 + bus))
                via1(pen, x_exit, track_y)
                role = f"{cap}{side}"
                jumper(pen, x_exit, x_own[role], track_y)
                own_ys[role].append(track_y)

        # top-plate lines, out to the own channel; b's next to the axis and a's
        # above it land on the comparator, both running on to its far input
        pad = self._pad_side()
        half = LINE_WIDTH // 2
        for gap, found in enumerate(lines):
            if len(found) == 2:
                y = (found[0][1] + found[1][1]) // 2
                shield_x = columns[-1] + size // 2
                pen.rect("met4", Box(x_own["VSS2"] - half, y - half, shield_x + half, y + half))
                via3(pen, x_own["VSS2"], y)
                via3(pen, shield_x, y)
                own_ys["VSS2"].append(y)
            for role, y in found:
                landing = gap == (0 if role == "Xb" else 1)
                end = x_land["Xb"] if landing else columns[2] + size
                pen.rect("met4", Box(x_own[role] - half, y - half, end + half, y + half))
                via3(pen, x_own[role], y)
                own_ys[role].append(y)
                if landing:
                    x = x_land[role]
                    via3(pen, x, y)
                    pen.rect("met3", Box.centred(x, y, pad, pad))
                    via2(pen, x, y)
                    via1(pen, x, y)

    def _comparator_wiring(self, pen: Pen, half: str, pins: list[Pin], top: int,
                           x_right: dict[str, int], right_ys: dict[str, list[int]],
                           x_main: dict[str, int], pieces: dict[tuple[str, str], list[int]]
                           ) -> dict[tuple[str, str], str]:
        """A comparator's enable, clock and supply to the right channel, and
        its decisions over its outer edge, top, to the main channel; returns
        the decisions' pins by main-channel place. pins are in the half's own
        coordinates."""
        pdk = self.pdk
        found: dict[str, list[Box]] = {}
        for pin in pins:
            found.setdefault(pin.net, []).append(pin.box)
        sign = -1 if pen.mirrored else 1
        enable = max(found["EN"], key=lambda box: box.cx)
        via1(pen, enable.cx, enable.cy)
        stub(pen, enable.cx, x_right["TRK"], enable.cy)
        right_ys["TRK"].append(sign * enable.cy)
        clock = found["CK"][0]
        stub(pen, clock.x1 - 200, x_right["LAT"], clock.cy)
        right_ys["LAT"].append(sign * clock.cy)
        middle = sum(box.cx for net in ("INP", "INN") for box in found[net]) // 2
        supply_y = clock.y0 - COMPARATOR_SUPPLY_DROP
        via1(pen, middle + SUPPLY_X, supply_y, met1_along_x=False)
        stub(pen, middle + SUPPLY_X, x_right["VDD"], supply_y)
        right_ys["VDD"].append(sign * supply_y)

        # decisions: the one reaching left to the P2 slot, the other to P1EB's
        outputs = sorted(((found[net][0], net) for net in ("OUTP", "OUTN")),
                         key=lambda item: item[0].x0)
        names = {"OUTP": "HI" if half == "H" else "LO", "OUTN": "HIB" if half == "H" else "LOB"}
        placed = {}
        riser = pdk.nm("met3.width")
        for index, ((box, net), role) in enumerate(zip(outputs, ("P2", "P1EB"))):
            x0 = box.x0 if index == 0 else box.x1 - riser
            level = top + (index + 1) * OUTPUT_RISE
            pen.rect("met3", Box(x0, box.y0, x0 + riser, level))
            jumper_x = x0 + riser // 2
            via3(pen, jumper_x, level)
            jump = pdk.nm("via3.size") + 2 * pdk.nm("met4.via3")
            pen.rect("met4", Box(x_main[role] - jump // 2, level - jump // 2,
                                 jumper_x + jump // 2, level + jump // 2))
            via3(pen, x_main[role], level)
            pieces.setdefault((role, half), []).append(level)
            placed[(role, half)] = names[net]
        return placed

    def _logic_plan(self, x0: int) -> LogicPlan:
        """The REF path in a row above the axis and the TRK and LAT paths in a
        mirrored row below it, shifted so that NT's second input lies under
        IR4's output."""
        instances = {instance.name: instance for instance in self.circuit().instances}
        drawn = {gate.name: gate.layout() for gate in (self.gate, self.slow, self.nor)}

        def child(name: str) -> Cell:
            return drawn[instances[name].subckt]

        def pin_x(name: str, port: str) -> int:
            return next(pin.box.cx for pin in child(name).pins if pin.net == port)

        rows = (("IR1", "IR2", "IR3", "IR4"), ("IL1", "IL2", "NT", "IT"))
        widths = {name: child(name).bbox().width for row in rows for name in row}
        offset = (sum(widths[name] for name in rows[0][:3]) + pin_x("IR4", "Y")
                  - sum(widths[name] for name in rows[1][:2]) - pin_x("NT", "B"))
        places: dict[str, tuple[Cell, int, bool]] = {}
        right = x0
        for row, shift, mirrored in ((rows[0], max(0, -offset), False),
                                     (rows[1], max(0, offset), True)):
            x = x0 + shift
            for name in row:
                places[name] = (child(name), x, mirrored)
                x += widths[name]
            right = max(right, x)
        pad = self._pad_side() // 2
        height = max(max(cell.bbox().height for cell in drawn.values()),
                     FIRST_LEVEL + 3 * LEVEL_PITCH + pad)
        return LogicPlan(places, right, height)

    def _pad_side(self) -> int:
        """Side of a square met3 pad that meets the area rule."""
        pdk = self.pdk
        side = math.isqrt(pdk.nm("met3.area") - 1) + 1
        return -(-side // (2 * pdk.grid_nm)) * 2 * pdk.grid_nm

    def _jump(self, pen: Pen, x: int, x_to: int, y: int) -> None:
        """met4 from a met2 drop at x to a met3 track at x_to; the drop's via2
        pad is long along y, clear of drops beside it."""
        pdk = self.pdk
        via2(pen, x, y, met2_along_x=False)
        via3(pen, x, y)
        pen.rect("met3", Box.centred(x, y, self._pad_side(), self._pad_side()))
        via3(pen, x_to, y)
        width = pdk.nm("via3.size") + 2 * pdk.nm("met4.via3")
        pen.rect("met4", Box(min(x, x_to) - width // 2, y - width // 2,
                             max(x, x_to) - width // 2 + width, y - width // 2 + width))

    def _logic(self, cell: Cell, plan: LogicPlan, x_main: dict[str, int],
               main_ys: dict[str, list[int]]) -> dict[str, int]:
        """The gates on the axis, joined in met1 along their rows, and their
        nets to the main channel on met4 levels beyond the pins; returns where
        LAT and TRK start along the axis."""
        pdk = self.pdk
        pen = Pen(cell)
        pins: dict[tuple[str, str], Box] = {}
        for name, (child, x, mirrored) in plan.places.items():
            for pin in cell.place(child, x, 0, mirrored=mirrored):
                pins[(name, pin.net)] = pin.box

        # each output to the next gate's input along the row
        for first, second in (("IR1", "IR2"), ("IR2", "IR3"), ("IR3", "IR4"), ("IL1", "IL2"),
                              ("NT", "IT")):
            out, into = pins[(first, "Y")], pins[(second, "A")]
            reach = into.x0 + LINK_WIDTH
            pen.rect("met1", Box(out.x0, out.y0, reach, out.y1))
            pen.rect("met1", Box(into.x0, min(into.y0, out.y0), reach, max(into.y1, out.y1)))

        # rails: VSS on the axis, VDD at both ends, tied left of the gates
        left = min(x for _, x, _ in plan.places.values())
        tie = left - RAIL_TIE
        firsts = {mirrored: min(x for _, x, flag in plan.places.values() if flag == mirrored)
                  for mirrored in (False, True)}
        rail = pins[("IR1", "VSS")]
        pen.rect("met1", Box(tie - LINK_WIDTH, -rail.y1, left, rail.y1))
        via1(pen, tie, 0)
        stub(pen, tie, x_main["VSS"], 0)
        main_ys["VSS"].append(0)
        vdd = pins[("IR1", "VDD")]
        for sign, mirrored in ((1, False), (-1, True)):
            y0, y1 = sorted((sign * vdd.y0, sign * vdd.y1))
            pen.rect("met1", Box(tie - LINK_WIDTH, y0, firsts[mirrored], y1))
            via1(pen, tie, sign * vdd.cy)
            stub(pen, tie, x_main["VDD"], sign * vdd.cy)
            main_ys["VDD"].append(sign * vdd.cy)

        # nets to the main channel, one met4 level each, nearest pins first
        drop = pdk.nm("met2.width")
        taps = ((1, (("P2", "IR1", "A"), ("REFB", "IR1", "Y"), ("REF", "IR2", "Y"))),
                (-1, (("P1EB", "IL1", "A"), ("P2", "NT", "A"), ("TRK", "IT", "A"),
                      ("TRKB", "IT", "Y"))))
        for sign, row in taps:
            for index, (role, name, port) in enumerate(
                    sorted(row, key=lambda tap: pins[(tap[1], tap[2])].cx)):
                box = pins[(name, port)]
                level = sign * (FIRST_LEVEL + index * LEVEL_PITCH)
                via1(pen, box.cx, box.cy, met1_along_x=False, met2_along_x=False)
                pen.rect("met2", Box(box.cx - drop // 2, min(box.cy, level), box.cx + drop // 2,
                                     max(box.cy, level)))
                self._jump(pen, box.cx, x_main[role], level)
                main_ys[role].append(level)

        # REFDD from IR4 down to NT in met3, over the axis lines
        out, into = pins[("IR4", "Y")], pins[("NT", "B")]
        if out.cx != into.cx:
            raise GeometryError(f"{self.name}: NT's second input is not under IR4's output")
        via1(pen, out.cx, out.cy, met1_along_x=False, met2_along_x=False)
        via1(pen, into.cx, into.cy, met2_along_x=False)
        for y in (out.cy, into.cy):
            via2(pen, out.cx, y, met2_along_x=False)
        riser = pdk.nm("met3.width")
        pen.rect("met3", Box(out.cx - riser // 2, into.cy, out.cx + riser // 2, out.cy))

        # LAT and TRK up to their lines along the axis
        lat, trk = pins[("IL2", "Y")], pins[("IT", "A")]
        via1(pen, lat.cx, lat.cy, met1_along_x=False, met2_along_x=False)
        for box, y in ((lat, 0), (trk, -AXIS_LINE)):
            pen.rect("met2", Box(box.cx - drop // 2, box.cy, box.cx + drop // 2, y))
        return {"LAT": lat.cx, "TRK": trk.cx}


@dataclass(frozen=True)
class LogicPlan:
    """The sub-ADC's gates as placed: each instance's cell, its origin's x
    and whether it is mirrored below the axis, the rows' right end and the
    height of the logic on each side of the axis."""

    places: dict[str, tuple[Cell, int, bool]]
    right: int
    height: int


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
    inputs: ClassVar[tuple[str, ...]] = ("HI", "HIB", "LO", "LOB", "P2B")
    levels: ClassVar[tuple[str, ...]] = ("UP", "UPB", "MID", "MIDB", "DN", "DNB")
    codes: ClassVar[tuple[str, ...]] = ("D1", "D0")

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

    def directions(self) -> dict[str, str]:
        return {**{net: "INPUT" for net in self.inputs},
                **{net: "OUTPUT" for net in self.levels + self.codes}}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    def groups(self) -> list[list[str]]:
        """Instances left to right in two groups: the decoding gates, those on
        the inputs first, and the drivers, each level's pair together and the
        code's last. NDN comes before NMID, which saves a track."""
        return [["NM", "NL", "ID1A", "IM", "IL", "NUP", "NDN", "NMID"],
                ["IUPA", "IUPB", "IMIDA", "IMIDB", "IDNA", "IDNB", "ID1B", "ID0B"]]

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def layout(self) -> Cell:
        """One row of gates on common rails, the drivers' group joined to the
        decoding gates' at the gap, met3 tracks over the row and a P+ ring
        round it, as the clock generator is drawn.

        The inputs enter on their tracks at the left edge. The level controls
        leave by met2 on the top edge from their drivers, each beside its
        complement, and D1 and D0 by met2 on the bottom edge. A net that only
        leaves the cell has no track.
        """
        pdk = self.pdk
        grid = pdk.grid_nm
        cell = Cell(pdk, self.name)
        pen = Pen(cell)
        circuit = self.circuit()
        instances = {instance.name: instance for instance in circuit.instances}
        kinds = (self.gate, self.nor, self.driver)
        drawn = {gate.name: gate.layout() for gate in kinds}
        ports = {gate.name: gate.ports for gate in kinds}
        placed_names = [name for group in self.groups() for name in group]
        if sorted(placed_names) != sorted(instances):
            raise GeometryError(f"{self.name}: groups do not hold every gate once")
        drop = pdk.nm("met2.width")

        row = draw_gate_row(cell, self.groups(), instances, drawn, ports)
        spans, points, outputs, vdd_x, row_x1 = (row.spans, row.points, row.outputs,
                                                 row.vdd_points, row.row_x1)

        # guard ring box: the row, the tracks and their margins
        ring = tap_ring_width(pdk)
        inner_x0, inner_x1 = -DAC_RING_SIDE, row_x1 + DAC_RING_SIDE
        outer_x0 = inner_x0 - ring

        # tracks: inputs and nets with a load inside, sharing one where their spans
        # leave room, VDD on top over the whole row
        half = (pdk.nm("via2.size") + 2 * pdk.nm("met3.via2")) // 2
        shortest = -(-pdk.nm("met3.area") // (2 * half))
        segments: dict[str, tuple[int, int]] = {}
        for net, xy in points.items():
            if net not in self.inputs and len(xy) < 2:
                continue
            low = outer_x0 if net in self.inputs else min(px for px, _ in xy) - half
            high = max(px for px, _ in xy) + half
            if high - low < shortest:
                grow = -(-(shortest - (high - low)) // (2 * grid)) * grid
                low, high = low - grow, high + grow
            segments[net] = (low, high)
        level: dict[str, int] = {}
        ends: list[int] = []
        for net, (low, high) in sorted(segments.items(), key=lambda item: item[1]):
            for index, end in enumerate(ends):
                if end + SPAN_SPACE <= low:
                    level[net], ends[index] = index, high
                    break
            else:
                level[net] = len(ends)
                ends.append(high)
        pitch = track_pitch(pen)
        level["VDD"] = len(ends)
        segments["VDD"] = (0, row_x1)
        points["VDD"] = vdd_x
        track_y = {net: FIRST_TRACK + index * pitch for net, index in level.items()}
        top = max(track_y.values()) + half
        top = max(top, max(child.bbox().height for _, _, child in spans))
        inner = Box(inner_x0, -DAC_RING_BELOW, inner_x1,
                    snap(top + DAC_RING_ABOVE + grid - 1, grid))
        outer_y0, outer_y1 = inner.y0 - ring, inner.y1 + ring

        # drops to the tracks, levels on to the top edge, codes down to the bottom
        for net, xy in points.items():
            if net not in track_y:
                px, py = xy[0]
                if net in self.levels:
                    cell.pin(net, "met2", Box(px - drop // 2, py, px + drop // 2, outer_y1))
                elif net in self.codes:
                    cell.pin(net, "met2", Box(px - drop // 2, outer_y0, px + drop // 2, py))
                else:
                    raise GeometryError(f"{self.name}: {net} has no load and leaves no edge")
                continue
            y_track = track_y[net]
            for px, py in xy:
                if py >= y_track:
                    raise GeometryError(f"{self.name}: pin of {net} above its track")
                if (px, py) == outputs.get(net) and net in self.levels:
                    cell.pin(net, "met2", Box(px - drop // 2, py, px + drop // 2, outer_y1))
                else:
                    cell.rect("met2", Box(px - drop // 2, py, px + drop // 2, y_track))
                via2(pen, px, y_track, met2_along_x=False)
            low, high = segments[net]
            box = Box(low, y_track - half, high, y_track - half + 2 * half)
            if net in self.inputs or net == "VDD":
                cell.pin(net, "met3", box)
            else:
                cell.rect("met3", box)

        # ring round the block, tied to the VSS rails along the bottom; the VSS pin over
        # the rails stops short of the codes' drops
        draw_tap_ring(pen, inner, N)
        cell.rect("met1", Box(0, inner.y0, row_x1, RAIL_HEIGHT))
        vss_x1 = snap(min(outputs[net][0] for net in self.codes) - drop // 2 - CODE_CLEAR, grid)
        cell.pin("VSS", "met2", Box(0, 0, vss_x1, RAIL_HEIGHT))
        for centre in fill_line(CODE_CLEAR, vss_x1 - CODE_CLEAR, pdk.nm("via.size"), 2000, grid):
            via1(pen, centre, RAIL_HEIGHT // 2)
        cell.place_origin()
        return cell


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
    FOUR_C_OVER_CP times the comparator's input (2.8 um on SKY130). Where
    the library draws the kit, the input switches are fingers of the reset
    switches' sizes, so that a side's switches share one row of each kind."""
    clock = clock_cells(pdk)
    driver = Inverter(pdk, MosUnit(um(2), um(0.15)), MosUnit(um(4), um(0.15)), name="inv_dac")
    comparator = Comparator(pdk, buffer=clock.gate, hold=clock.nor)
    track = gates(1, 2, 2, 3) if pdk.drawable else gates(2, 6)
    return (SubAdc(pdk, comparator, clock.gate, clock.slow, clock.nor,
                   unit=least_unit(pdk, comparator), track=track),
            Dac(pdk, clock.gate, clock.nor, driver))
