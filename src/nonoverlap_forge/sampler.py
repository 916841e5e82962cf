# ----------------------------------------------------------------------------
# sampler.py : bootstrapped switch and bottom-plate sampler
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
from collections.abc import Callable, Mapping
from dataclasses import dataclass, field
from types import MappingProxyType
from typing import ClassVar

from .devices import (BANK_CLEAR, DrawnRow, MosRow, MosUnit, Pen, Polarity, bus_height,
                      bus_levels, column_widths, draw_bank, draw_row, draw_tap, draw_tap_ring,
                      fill_line, gate_ff, mcon, mim, mim_ff, mos, row_length, snap,
                      strap_cut_offset, striped, tap_ring_width, via1, via1_column, via2, via3)
from .geometry import Box, Cell, GeometryError, Pin
from .netlist import Device, Instance, Subckt
from .pdk import Pdk
from .primitives import RING_CLEARANCE
from .route import stub, track, track_pitch, track_width, via_stack
from .units import Length, UnitError, check_count, check_length, um

N, P = Polarity.N, Polarity.P

# the least ratio of the boost capacitor to the switch's gate capacitance
BOOST_OVER_GATE = 3

# width of the VOUT wire from the switch to its pin, nm
VOUT_RUN = 800

# sampler layout, nm
SIDE_GAP      = 1200      # a block to the next channel
SWITCH_GAP    = 2600      # stacked switches, room for four links
AXIS_ROOM     = 900       # axis to the inner input switch
RESET_ROOM    = 400       # axis to the reset switch's rings
LINK_PITCH    = 600       # met2 links side by side
LINK_HALF     = 140
SHIELD_REACH  = 800       # VSS shield beyond the summing line
STRIP_GAP     = 350       # summing line to the met4 VSS strip above it
STRIP_WIDTH   = 400
SHIELD_OVER   = 300       # shield beyond the feeds that pass under it
FEED_DROP     = 1500      # summing line to the highest turn of the feeds below it
SUM_STUB      = 400       # met4 from a bank's summing bus to the line
VIA_INSET     = 400       # a via on a ring, in from its end
BAND_GAP      = 1000      # highest block to the first line along the edge
RING_MARGIN   = 500       # outermost shape to the block's ring
BANK_GAP      = 1500      # ring to ring between banks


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

    def directions(self) -> dict[str, str]:
        return {"CK": "INPUT", "CKB": "INPUT"}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------
    # The switch lies along the bottom edge, with VIN to the left and VOUT to
    # the right. The six small NMOS share one row above it, turned so that
    # their gates face the switch's strap, and MNIN and MNXG take GATE from
    # that strap in li. MPB and MPG sit above in a well of their own on B with
    # its tap between them, MPB turned so that its gate meets the GATE track
    # below and MPG upright over the logic row's GATE column. MPX lies to their
    # right in a VDD well. The boost capacitor covers the devices, which are
    # wired in li, met1 and met2 only, and B reaches its top plate through a
    # met3 island above the capacitor.

    LOGIC_COLUMNS: ClassVar[tuple[str, ...]] = ("VIN", "A", "X", "A", "VSS", "GC", "GATE")
    LOGIC_GATES: ClassVar[tuple[str, ...]] = ("GATE", "GATE", "CK", "CKB", "CKB", "VDD")

    def layout(self) -> Cell:
        pdk = self.pdk
        cell = Cell(pdk, self.name)
        pen = Pen(cell)
        grid = pdk.grid_nm
        w, length = self.device.w.nm, self.device.l.nm
        size = pdk.nm("mcon.size")
        reach = size // 2 + pdk.nm("met1.mcon.one")
        track_pitch = bus_height(pdk) + pdk.nm("met1.space")
        via_reach = pdk.nm("via.size") // 2 + pdk.nm("met1.via.one")
        via_side = pdk.nm("via.size") // 2 + pdk.nm("met1.via")

        # switch and its buses
        fingers = self.switch_fingers
        columns = tuple("VOUT" if index % 2 else "VIN" for index in range(fingers + 1))
        switch_row = MosRow(N, self.switch.w.nm, self.switch.l.nm, columns, ("GATE",) * fingers)
        switch = draw_row(pen, switch_row, 0, 0)
        strips = [self._contact_strip(pen, x, li)
                  for x, li in zip(switch.column_x, switch.column_li)]
        middle = snap((strips[0].y0 + strips[0].y1) // 2, grid)
        half_space = pdk.nm("met2.space") // 2
        vin_bus = pen.rect("met2", Box(strips[0].x0, middle + half_space, switch.diff.x1,
                                       strips[0].y1))
        vout_bus = pen.rect("met2", Box(strips[1].x0, strips[0].y0, switch.diff.x1,
                                        middle - half_space))
        for net, x in zip(columns, switch.column_x):
            bus = vin_bus if net == "VIN" else vout_bus
            via1_column(pen, x, bus.y0, bus.y1)

        # logic row, gates towards the switch
        logic_row = MosRow(N, w, length, self.LOGIC_COLUMNS[::-1], self.LOGIC_GATES[::-1])
        strap_top = strap_cut_offset(pdk, logic_row) + size + pdk.nm("licon.poly.one")
        logic_y = switch.strap_y + pdk.nm("poly.space") + strap_top - w
        logic_pen = Pen(cell, turned=True, dx=switch.diff.x0 + row_length(pdk, logic_row),
                        dy=logic_y + w)
        logic = self._placed(logic_pen, draw_row(logic_pen, logic_row, 0, 0))
        at: dict[str, list[tuple[int, Box]]] = {}
        for net, x, li in sorted(zip(logic_row.columns, logic.column_x, logic.column_li),
                                 key=lambda item: item[1]):
            at.setdefault(net, []).append((x, li))
        logic_gates = dict(logic.gate_li)

        # GATE and VIN joined to the switch in li
        gate_li = logic_gates["GATE"]
        switch_gate = switch.gate_li[0][1]
        jumper = pen.rect("li", Box(switch_gate.cx - size // 2, switch_gate.y0,
                                    switch_gate.cx - size // 2 + size, gate_li.y1))
        vin_li = at["VIN"][0][1]
        pen.rect("li", Box(vin_li.x0, switch.column_li[0].y1, vin_li.x1, vin_li.y0))
        npc = pdk.nm("npc.licon")
        pen.rect("npc", Box(jumper.x0 - npc, switch_gate.y1, jumper.x1 + npc, gate_li.y0))

        # tracks over and above the logic row
        near, far = (logic.diff.y1 - level for level in bus_levels(pdk, logic_row, 2))
        vss_y = far + track_pitch
        gate_y = vss_y + track_pitch

        # PMOS on B and their tap
        mpb_row = MosRow(P, w, length, ("B", "VDD"), ("GATE",))
        mpg_row = MosRow(P, w, length, ("B", "GATE"), ("X",))
        end_column = column_widths(pdk, 2)[0]
        well_y = gate_y + strap_cut_offset(pdk, mpb_row) + size // 2 - w
        gate_x = at["GATE"][0][0]
        mpg_x0 = gate_x - (end_column + length + pdk.nm("licon.gate") + size // 2)
        tap_w = size + 2 * pdk.nm("licon.tap.one")
        b_tap = Box(mpg_x0 - pdk.nm("diff.space") - tap_w, well_y,
                    mpg_x0 - pdk.nm("diff.space"), well_y + w)
        mpb_pen = Pen(cell, turned=True, dx=b_tap.x0 - pdk.nm("diff.space"), dy=well_y + w)
        mpb = self._placed(mpb_pen, draw_row(mpb_pen, mpb_row, 0, 0))
        mpg = draw_row(pen, mpg_row, mpg_x0, well_y)
        b_li = draw_tap(pen, b_tap, P)
        bar_y = well_y + w // 2
        for li in (mpb.column_li[0], mpg.column_li[0]):
            pen.rect("li", Box(min(li.x0, b_li.x0), bar_y - size // 2, max(li.x1, b_li.x1),
                               bar_y - size // 2 + size))
        b_well = mpb.diff.union(mpg.diff).grow(pdk.nm("nwell.pdiff"))
        pen.rect("nwell", b_well)

        # MPX in a VDD well
        mpx_x0 = b_well.x1 + pdk.nm("nwell.space") + pdk.nm("nwell.pdiff")
        mpx_pen = Pen(cell, turned=True, dx=mpx_x0 + 2 * end_column + length, dy=well_y + w)
        mpx = self._placed(mpx_pen, draw_row(mpx_pen, MosRow(P, w, length, ("VDD", "X"),
                                                             ("CK",)), 0, 0))
        vdd_tap = Box(mpx.diff.x1 + pdk.nm("diff.space"), well_y,
                      mpx.diff.x1 + pdk.nm("diff.space") + tap_w, well_y + w)
        vdd_li = draw_tap(pen, vdd_tap, P)
        mpx_vdd = mpx.column_li[0]
        pen.rect("li", Box(mpx_vdd.x0, bar_y - size // 2, vdd_li.x1, bar_y - size // 2 + size))
        pen.rect("nwell", mpx.diff.union(vdd_tap).grow(pdk.nm("nwell.ntap")))

        # A to the bottom plate's tab
        capm_x0 = switch.diff.x0
        tab_x = capm_x0 - pdk.nm("capm.via2.space") - pdk.nm("via2.size") // 2 \
            - pdk.nm("met2.via2")
        for x, _ in at["A"]:
            pen.rect("mcon", Box.centred(x, far, size, size))
        pen.rect("met1", Box(tab_x - via_reach, far - reach, at["A"][-1][0] + reach, far + reach))
        via1(pen, tab_x, far)
        tab = via2(pen, tab_x, far)

        # X riser to MPG's gate and MPX
        x_column = at["X"][0][0]
        riser_x = snap((b_well.x1 + mpx.diff.x0) // 2, grid)
        pen.rect("mcon", Box.centred(x_column, near, size, size))
        pen.rect("met1", Box(x_column - reach, near - reach, riser_x + via_reach, near + reach))
        via1(pen, riser_x, near, met2_along_x=False)
        x_gate = mpg.gate_li[0][1]
        x_y = x_gate.cy
        x_pad = mcon(pen, x_gate.cx, x_y)
        mpx_x = mpx.column_li[1]
        pen.rect("li", Box(mpx_x.x0, mpx_x.y1, mpx_x.x1, x_y + size // 2))
        pen.rect("mcon", Box.centred(mpx_x.cx, x_y, size, size))
        pen.rect("met1", Box(x_pad.x0, x_y - reach, mpx_x.cx + reach, x_y + reach))
        via1(pen, riser_x, x_y)
        pen.rect("met2", Box(riser_x - via_side, near, riser_x + via_side, x_y))

        # VSS column up to its track
        vss_x, vss_li = at["VSS"][0]
        pen.rect("li", Box(vss_li.x0, vss_li.y1, vss_li.x1, vss_y + size // 2))
        pen.rect("mcon", Box.centred(vss_x, vss_y, size, size))

        # GATE spine and track
        spine_y = (switch_gate.y1 + gate_li.y0) // 2
        mcon(pen, jumper.cx, spine_y)
        via1(pen, jumper.cx, spine_y, met2_along_x=False)
        via1(pen, jumper.cx, gate_y)
        pen.rect("met2", Box(jumper.cx - via_side, spine_y, jumper.cx + via_side, gate_y))
        column_li = at["GATE"][0][1]
        pen.rect("li", Box(column_li.x0, column_li.y1, column_li.x1, mpg.column_li[1].y0))
        mpb_gate = mpb.gate_li[0][1]
        for x in (mpb_gate.cx, gate_x):
            pen.rect("mcon", Box.centred(x, gate_y, size, size))
        gate_track = Box(jumper.cx - via_reach, gate_y - reach, gate_x + reach, gate_y + reach)
        cell.label("GATE", "met1", gate_track)

        # VDD rail and MNGC's gate
        vdd_y = x_y + reach + pdk.nm("met1.space") + via_side
        vdd_y = -(-vdd_y // grid) * grid
        vdd_gate = logic_gates["VDD"]
        mcon(pen, vdd_gate.cx, vdd_gate.cy)
        via1(pen, vdd_gate.cx, vdd_gate.cy, met2_along_x=False)
        via1(pen, vdd_gate.cx, vdd_y)
        pen.rect("met2", Box(vdd_gate.cx - via_side, vdd_gate.cy, vdd_gate.cx + via_side, vdd_y))
        rail_x = []
        for li in (mpb.column_li[1], mpx.column_li[0]):
            pen.rect("li", Box(li.x0, li.y1, li.x1, vdd_y + size // 2))
            mcon(pen, li.cx, vdd_y)
            via1(pen, li.cx, vdd_y)
            rail_x.append(li.cx)
        vdd_rail = pen.rect("met2", Box(rail_x[0] - via_reach, vdd_y - via_side,
                                        rail_x[1] + via_reach, vdd_y + via_side))

        # CK and CKB to their pins
        ck_gate, ckb_gate = logic_gates["CK"], logic_gates["CKB"]
        ck_pad = mcon(pen, ck_gate.cx, ck_gate.cy)
        ckb_pad = mcon(pen, ckb_gate.cx, ckb_gate.cy)
        ck_run = min(ck_pad.y0 - pdk.nm("met1.space") - reach,
                     vdd_gate.cy - via_reach - pdk.nm("met2.space") - via_side)
        ck_x = ckb_gate.cx + track_pitch
        pin_y = snap(strips[0].y0 - pdk.nm("met2.space") - via_reach, grid)
        pen.rect("met1", Box(ck_pad.x0, ck_run - via_side, ck_pad.x1, ck_pad.y1))
        via1(pen, ck_gate.cx, ck_run)
        via1(pen, ck_x, ck_run, met1_along_x=False)
        pen.rect("met1", Box(ck_x - reach, pin_y, ck_x + reach, ck_run))
        pen.rect("met1", Box(ckb_gate.cx - reach, pin_y, ckb_gate.cx + reach, ckb_pad.y1))
        mpx_gate = mpx.gate_li[0][1]
        mcon(pen, mpx_gate.cx, mpx_gate.cy)
        via1(pen, mpx_gate.cx, mpx_gate.cy, met2_along_x=False)
        pen.rect("met2", Box(ck_gate.cx, ck_run - via_side, mpx_gate.cx + via_side,
                             ck_run + via_side))
        pen.rect("met2", Box(mpx_gate.cx - via_side, ck_run, mpx_gate.cx + via_side,
                             mpx_gate.cy))
        for x in (ck_x, ckb_gate.cx):
            via1(pen, x, pin_y, met1_along_x=False, met2_along_x=False)

        # B from the well's tap to the island
        b_x = b_li.cx
        b_mcon_y = b_li.y1 - pdk.nm("li.licon.one") - size // 2
        island_y = vdd_rail.y1 + pdk.nm("met2.space") + pdk.nm("via2.size") // 2 \
            + pdk.nm("met2.via2")
        island_y = -(-island_y // grid) * grid
        mcon(pen, b_x, b_mcon_y)
        pen.rect("met1", Box(b_x - reach, b_mcon_y, b_x + reach, island_y + via_reach))
        via1(pen, b_x, island_y)
        via2(pen, b_x, island_y)
        via3(pen, b_x, island_y)
        island_side = math.isqrt(pdk.nm("met3.area") - 1) + 1
        island_side = -(-island_side // grid) * grid
        island = pen.rect("met3", Box.centred(b_x, island_y, island_side, island_side))

        # boost capacitor
        # The top plate is taken up by one row of via3 along the edge that
        # faces the island, not by a met4 plate. Magic counts met4 over capm as
        # coupling to the bottom plate and the substrate (8.6 fF and 1.3 fF
        # under a full plate), which capm shields in silicon.
        side = self.boost.nm
        capm_y1 = island.y0 - pdk.nm("capm.met3.space")
        capm = pen.rect("capm", Box(capm_x0, capm_y1 - side, capm_x0 + side, capm_y1))
        pen.rect("met3", capm.grow(pdk.nm("capm.met3")).union(tab))
        cut = pdk.nm("via3.size")
        row_y = capm.y1 - pdk.nm("capm.via3") - cut // 2
        xs = fill_line(capm.x0 + pdk.nm("capm.via3"), capm.x1 - pdk.nm("capm.via3"), cut,
                       pdk.nm("via3.space"), grid)
        for x in xs:
            pen.rect("via3", Box.centred(x, row_y, cut, cut))
        strap = cut // 2 + pdk.nm("met4.via3")
        pen.rect("met4", Box(xs[0] - strap, row_y - strap, xs[-1] + strap, row_y + strap))
        pen.rect("met4", Box(b_x - strap, row_y - strap, b_x + strap, island_y + strap))

        # guard ring and pins
        inner = cell.bbox().grow(RING_CLEARANCE)
        sides = draw_tap_ring(pen, inner, N)
        pen.rect("met1", Box(inner.x0, vss_y - reach, vss_x + reach, vss_y + reach))
        outer = cell.bbox()
        cell.pin("VSS", "met1", sides[0])
        cell.pin("VIN", "met2", Box(outer.x0, vin_bus.y0, vin_bus.x0, vin_bus.y1))
        run_y0 = snap(vout_bus.cy - VOUT_RUN // 2, grid)
        cell.pin("VOUT", "met2", Box(vout_bus.x1, run_y0, outer.x1, run_y0 + VOUT_RUN))
        for net, x in (("CK", ck_x), ("CKB", ckb_gate.cx)):
            cell.pin(net, "met2", Box(x - via_side, outer.y0, x + via_side, pin_y))
        cell.pin("VDD", "met2", Box(rail_x[0] - via_side, vdd_y, rail_x[0] + via_side,
                                    outer.y1))
        cell.place_origin()
        return cell

    def _placed(self, pen: Pen, drawn: DrawnRow) -> DrawnRow:
        """A row drawn by pen, with its boxes and columns where they land."""
        columns = [pen.place(Box(x, 0, x, 0)).x0 for x in drawn.column_x]
        return DrawnRow(pen.place(drawn.diff), columns,
                        [pen.place(li) for li in drawn.column_li],
                        [(net, pen.place(li)) for net, li in drawn.gate_li], drawn.strap_y)

    def _contact_strip(self, pen: Pen, x: int, li: Box) -> Box:
        """mcons up a column's li and the met1 strip over them."""
        pdk = self.pdk
        size = pdk.nm("mcon.size")
        centres = fill_line(li.y0, li.y1, size, pdk.nm("mcon.space"), pdk.grid_nm)
        for y in centres:
            pen.rect("mcon", Box.centred(x, y, size, size))
        reach = size // 2 + pdk.nm("met1.mcon.one")
        return pen.rect("met1", Box(x - reach, centres[0] - reach, x + reach, centres[-1] + reach))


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

    subadc_room (width, height) is left empty on the axis between the two
    halves' input switches, where the stage places the sub-ADC.
    """

    pdk: Pdk
    input_switch: BootstrapSwitch
    unit: Length = field(default_factory=lambda: um(5))
    units: int = 4
    summing: GateSizes = field(default_factory=lambda: gates(2, 4, 1, 4))
    level: GateSizes = field(default_factory=lambda: gates(2, 6))
    reset: GateSizes = field(default_factory=lambda: gates(4, 4))
    boosted_summing: bool = False
    subadc_room: tuple[Length, Length] = (um(0), um(0))
    name: str = "sampler"

    ports: ClassVar[tuple[str, ...]] = (
        "VINP", "VINN", "SUMP", "SUMN", "OUTP", "OUTN", "VCMI", "VCM", "VREFP", "VREFN",
        "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "UP", "UPB", "MID", "MIDB", "DN", "DNB",
        "VDD", "VSS")

    CLOCKS: ClassVar[tuple[str, ...]] = ("P1", "P1B", "P1E", "P1EB", "P2", "P2B", "UP", "UPB",
                                         "MID", "MIDB", "DN", "DNB")

    # side N's net of each side P net, and nets that both halves share
    mirror_nets: ClassVar[Mapping[str, str]] = MappingProxyType({
        "SUMN": "SUMP", "SUMP": "SUMN", "OUTN": "OUTP", "OUTP": "OUTN",
        "VINN": "VINP", "VINP": "VINN", "B1N": "B1P", "B1P": "B1N", "B2N": "B2P", "B2P": "B2N",
        "VREFN": "VREFP", "VREFP": "VREFN",
        **{f"XS{switch}{side}_{node}": f"XS{switch}{other}_{node}"
           for switch in "FM" for node in ("B", "GATE") for side, other in ("NP", "PN")},
        **{net: net for net in (*CLOCKS, "VSS", "VDD", "VCM", "VCMI")}})

    # coupling parts of side N: the summing node to both outputs, its bottom
    # plates, every clock and the boosted nodes of the flip and middle-level
    # switches beside it (extracted names), and the input on its branch
    coupling_parts: ClassVar[tuple[tuple[str, str], ...]] = (
        ("SUMN", "OUTN"), ("SUMN", "OUTP"), ("SUMN", "B1N"), ("SUMN", "B2N"),
        *(("SUMN", net) for net in CLOCKS),
        ("SUMN", "XSFN_B"), ("SUMN", "XSFN_GATE"), ("SUMN", "XSMN_B"), ("SUMN", "XSMN_GATE"),
        ("VINN", "VSS"), ("VINN", "B1N"), ("VINN", "B2N"), ("VINN", "P1"), ("VINN", "P1B"))

    def __post_init__(self) -> None:
        owner = type(self).__name__
        check_length(owner, "unit", self.unit, self.pdk.rule("mim.width"), self.pdk.grid_nm)
        check_count(owner, "units", self.units, 1)
        for key in ("summing", "level", "reset"):
            getattr(self, key).check(owner, key, self.pdk)
        for index, length in enumerate(self.subadc_room):
            check_length(owner, f"subadc_room[{index}]", length, None, self.pdk.grid_nm)

    def directions(self) -> dict[str, str]:
        controls = ("P1", "P1B", "P1E", "P1EB", "P2", "P2B", "UP", "UPB", "MID", "MIDB", "DN",
                    "DNB")
        return {"VINP": "INPUT", "VINN": "INPUT", **{net: "INPUT" for net in controls}}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    def array(self) -> CapArray:
        """C1 and C2 of both sides as the array that the layout places."""
        return CapArray(self.pdk, self.unit, self.units)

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
        array = self.array()
        subckt.children += [self.input_switch.circuit(), array.circuit()]
        subckt.instances.append(Instance("CA", array.name, array.ports))
        # side P samples VINP onto SUMP and flips onto OUTP in P2, side N the reverse
        sides = (("P", "VINP", "SUMP", "OUTP", "VREFP", "VREFN"),
                 ("N", "VINN", "SUMN", "OUTN", "VREFN", "VREFP"))
        for side, vin, summing, out, up, down in sides:
            c1, c2 = f"B1{side}", f"B2{side}"
            for cap in (c1, c2):
                subckt.instances.append(Instance(f"S{cap}", self.input_switch.name,
                                                 (vin, cap, "P1", "P1B", "VDD", "VSS")))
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

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------
    # Side N is drawn above the axis and side P is its mirror image, so that
    # each half faces the OTA half that takes its summing node. From the left:
    # a channel of met3 tracks that joins both halves and holds the pins, the
    # input switches, the array, channel A, the flip and middle-level
    # switches, channel B and the banks of the summing and level switches.
    # Each half's clocks and references reach channels A and B along its
    # outer edge on met2 lines. The summing node leaves the array on met4 and
    # runs straight to the right edge, and nothing but a VSS shield lies
    # under it. The reset switch sits on the axis, and the output and clock
    # that feed it pass under the summing node on met2, below that shield.

    LEFT_NETS: ClassVar[tuple[str, ...]] = (
        "VSS", "VDD", "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "UP", "UPB", "DN", "DNB",
        "MID", "MIDB", "VCM", "VCMI", "VREFP", "VREFN")
    # the gaps keep wide-metal spacing to the shield, which VSS joins
    CHANNEL_A: ClassVar[tuple[str, ...]] = ("B1", "B2", "P2", "P2B", "MID", "MIDB", "VDD", "",
                                            "VSS")
    CHANNEL_B: ClassVar[tuple[str, ...]] = (
        "VSS", "OUT", "P1", "P1B", "", "VDD", "VCM", "B1", "VCMI", "VU", "VD", "P1E", "P1EB",
        "UP", "UPB", "DN", "DNB")
    BAND: ClassVar[tuple[str, ...]] = (
        "VSS", "VDD", "VCM", "VCMI", "VU", "VD", "P1E", "P1EB", "UP", "UPB", "DN", "DNB", "P2",
        "P2B", "MID", "MIDB", "P1", "P1B")
    # axis-band tracks of the reset switch, on channel B's places that end above
    RESET_TRACKS: ClassVar[dict[str, str]] = {"OUTN": "VCM", "OUTP": "B1", "P1": "VCMI",
                                              "P1B": "VU"}

    def half_nets(self, side: str) -> dict[str, str]:
        """Net of each role in a half: side N above the axis, side P below."""
        up, down = ("VREFN", "VREFP") if side == "N" else ("VREFP", "VREFN")
        return {"VIN": f"VIN{side}", "SUM": f"SUM{side}", "OUT": f"OUT{side}",
                "B1": f"B1{side}", "B2": f"B2{side}", "VU": up, "VD": down}

    def layout(self) -> Cell:
        if self.boosted_summing:
            raise GeometryError(f"{self.name}: the layout draws the summing switch as a "
                                "transmission gate only")
        pdk = self.pdk
        grid = pdk.grid_nm
        cell = Cell(pdk, self.name)
        switch = self.input_switch.layout()
        array = self.array().layout()
        width, height = switch.bbox().width, switch.bbox().height
        pitch = track_pitch(Pen(cell))
        half_track = track_width(Pen(cell)) // 2
        ring_half = tap_ring_width(pdk) // 2
        below = BANK_CLEAR + tap_ring_width(pdk)
        outside = below + BANK_CLEAR + pdk.nm("via.size") // 2 + pdk.nm("met1.via.one")

        # columns
        x_left = {net: index * pitch for index, net in enumerate(self.LEFT_NETS)}
        x_vin = len(self.LEFT_NETS) * pitch
        x_switch = x_vin + SIDE_GAP
        room_width, room_height = (length.nm for length in self.subadc_room)
        x_array = max(x_switch + width, x_vin + half_track + SIDE_GAP + room_width) + SIDE_GAP
        x_a0 = x_array + array.bbox().width + SIDE_GAP
        x_a = {role: x_a0 + index * pitch for index, role in enumerate(self.CHANNEL_A) if role}
        x_flip = x_a["VSS"] + SIDE_GAP
        x_b0 = x_flip + width + SIDE_GAP
        x_b = {role: x_b0 + index * pitch for index, role in enumerate(self.CHANNEL_B) if role}
        bank_x = max(x_b.values()) + half_track + SIDE_GAP + outside

        # the array, side N up
        axis = array.bbox().height // 2
        placed = cell.place(array, x_array, axis, mirrored=True)
        left_ys: dict[str, list[int]] = {}
        sum_lines = []
        tops = []
        reset_ends: dict[str, list[int]] = {}

        for side, pen in (("N", Pen(cell)), ("P", Pen(cell, mirrored=True))):
            nets = self.half_nets(side)
            role_of = {net: role for role, net in nets.items()}
            pins = self._half_pins(pen, placed)
            channel_a: dict[str, list[int]] = {}
            channel_b: dict[str, list[int]] = {}

            def left(net: str, y: int, pen: Pen = pen) -> int:
                left_ys.setdefault(net, []).append(-y if pen.mirrored else y)
                return x_left[net]

            def at_a(role: str, y: int, channel: dict[str, list[int]] = channel_a) -> int:
                channel.setdefault(role, []).append(y)
                return x_a[role]

            def at_b(role: str, y: int, channel: dict[str, list[int]] = channel_b) -> int:
                channel.setdefault(role, []).append(y)
                return x_b[role]

            # input switches, C2's next to the axis
            vin_ys = []
            lowest = AXIS_ROOM + room_height // 2
            for y0, cap in ((lowest, "B2"), (lowest + height + SWITCH_GAP, "B1")):
                found = self._put(cell, pen, switch, x_switch, y0, turned=False)
                top = y0 + height
                vin = found["VIN"][0]
                stub(pen, vin.x0, x_vin, snap(vin.cy, grid))
                vin_ys.append(snap(vin.cy, grid))
                vout = found["VOUT"][0]
                riser = pins[cap]["met3"]
                stub(pen, vout.x1, riser.cx, snap(vout.cy, grid))
                if snap(vout.cy, grid) + half_track > riser.y1:
                    pen.rect("met3", Box(riser.x0, riser.y1 - 1000, riser.x1,
                                         snap(vout.cy, grid) + half_track + 100))
                self._clock_links(pen, found, top, {"CK": "P1", "CKB": "P1B"},
                                  lambda net, y: left(net, y))
                ring = found["VSS"][0]
                x = ring.x0 + VIA_INSET
                via1(pen, x, snap(ring.cy, grid))
                stub(pen, x, left("VSS", snap(ring.cy, grid)), snap(ring.cy, grid))
                vdd = found["VDD"][0]
                y = y0 - LINK_PITCH // 2
                pen.rect("met2", Box(vdd.x0, y, vdd.x1, vdd.y1))
                stub(pen, vdd.cx, left("VDD", y), y)
                tops.append(top + 2 * LINK_PITCH)
            track(pen, x_vin, min(vin_ys), max(vin_ys))
            pen.pin(nets["VIN"], "met3", Box(x_vin - half_track, min(vin_ys) - half_track,
                                             x_vin + half_track, max(vin_ys) + half_track))

            # the array's right edge: bottom plates out, its ring to VSS
            for cap in ("B1", "B2"):
                pin = pins[cap]["met2"]
                stub(pen, pin.x0, at_a(cap, snap(pin.cy, grid)), snap(pin.cy, grid))
            vss = pins["VSS"]["met1"]
            x = vss.x1 - VIA_INSET
            via1(pen, x, snap(vss.cy, grid))
            stub(pen, x, at_a("VSS", snap(vss.cy, grid)), snap(vss.cy, grid))
            summing = pins["SUM"]["met4"]
            sum_lines.append((pen, nets["SUM"], summing))

            # flip and middle-level switches, turned: outputs left, inputs right
            shield_top = summing.y1 + SHIELD_REACH
            y_flip = shield_top + 2 * LINK_PITCH
            y_middle = y_flip + height + SWITCH_GAP
            for y0, cap, source, clocks in ((y_flip, "B2", "OUT", {"CK": "P2", "CKB": "P2B"}),
                                            (y_middle, "B1", "VCM",
                                             {"CK": "MID", "CKB": "MIDB"})):
                found = self._put(cell, pen, switch, x_flip, y0, turned=True)
                top = y0 + height
                vout = found["VOUT"][0]
                stub(pen, vout.x0, at_a(cap, snap(vout.cy, grid)), snap(vout.cy, grid))
                vin = found["VIN"][0]
                stub(pen, vin.x1, at_b(source, snap(vin.cy, grid)), snap(vin.cy, grid))
                ring = found["VSS"][0]
                x = ring.x0 + VIA_INSET
                via1(pen, x, snap(ring.cy, grid))
                stub(pen, x, at_a("VSS", snap(ring.cy, grid)), snap(ring.cy, grid))
                vdd = found["VDD"][0]
                y = y0 - LINK_PITCH // 2 - (LINK_PITCH if source == "OUT" else 0)
                pen.rect("met2", Box(vdd.x0, y, vdd.x1, vdd.y1))
                stub(pen, vdd.cx, at_a("VDD", y), y)
                last = self._clock_links(pen, found, top, clocks, at_a)
                if source == "OUT":
                    # C1's plates reach channel B between the switches
                    y = last + LINK_PITCH
                    via2(pen, at_a("B1", y), y)
                    stub(pen, x_a["B1"], at_b("B1", y), y)
                tops.append(top + 2 * LINK_PITCH)

            # summing and level switches above the summing node
            banks = []
            y = summing.y1 + SHIELD_REACH + below
            for polarity, rows in self._switch_rows(nets):
                drawn = draw_bank(pen, polarity, rows, bank_x, y, frozenset({nets["SUM"]}))
                banks.append((polarity, drawn))
                y = drawn.outer.y1 + BANK_GAP + below
            for polarity, drawn in banks:
                for net, y in drawn.left:
                    stub(pen, drawn.x_left, at_b(role_of.get(net, net), y), y)
                for net, y in drawn.right:
                    via_stack(pen, drawn.x_right, y, "met4")
                    pen.rect("met4", Box(drawn.x_right - SUM_STUB // 2, summing.y0,
                                         drawn.x_right + SUM_STUB // 2, y + SUM_STUB // 2))
                # the ring's upper left corner, clear of the reset feeds below
                x, y = drawn.outer.x0 + ring_half, drawn.outer.y1 - ring_half
                via1(pen, x, y)
                stub(pen, x, at_b("VSS" if polarity is N else "VDD", y), y)
                tops.append(drawn.outer.y1)

            # The reset switch's output and both clocks pass under the summing
            # node on met2, below a VSS shield that covers their turns too,
            # so that the halves see P1 and P1B alike.
            cross_top = snap(shield_top + pdk.nm("met3.wide.space") + half_track + grid, grid)
            first = snap(summing.y0 - FEED_DROP, grid)
            bundle = ("P1B", "P1", "OUT")
            for index, role in enumerate(bundle):
                x = at_b(role, cross_top)
                end = first - index * LINK_PITCH
                via2(pen, x, cross_top, met2_along_x=False)
                pen.rect("met2", Box(x - LINK_HALF, end, x + LINK_HALF, cross_top))
                net = nets.get(role, role)
                stub(pen, x, x_b[self.RESET_TRACKS[net]], end)
                reset_ends.setdefault(net, []).append(-end if pen.mirrored else end)
            shield = Box(x_a["VSS"], end - SHIELD_REACH,
                         x_b["P1B"] + half_track + SHIELD_OVER, shield_top)
            pen.rect("met3", shield)
            at_a("VSS", snap(shield.cy, grid))
            at_b("VSS", snap(shield.cy, grid))

            # A met4 VSS strip on the shield screens the summing line from
            # the flip switch above it, whose boost capacitor's top plate
            # follows the output through P2 (0.18 fF without it).
            strip = Box(shield.x0, summing.y1 + STRIP_GAP, shield.x1,
                        summing.y1 + STRIP_GAP + STRIP_WIDTH)
            pen.rect("met4", strip)
            cut = pdk.nm("via3.size")
            for x in fill_line(strip.x0 + 200, strip.x1 - 200, cut, 4 * cut, grid):
                pen.rect("via3", Box.centred(x, strip.cy, cut, cut))
            at_a("VSS", 0)
            at_b("VSS", 0)
            at_b("VDD", 0)

            # clocks and references along the half's outer edge
            band_y = max(tops) + BAND_GAP
            for index, role in enumerate(self.BAND):
                y = band_y + index * LINK_PITCH
                net = nets.get(role, role)
                xs = [left(net, y)]
                if role in self.CHANNEL_A:
                    xs.append(at_a(role, y))
                if role in x_b:
                    xs.append(at_b(role, y))
                pen.rect("met2", Box(min(xs), y - LINK_HALF, max(xs), y + LINK_HALF))
                for x in xs:
                    via2(pen, x, y)

            for x_of, channel in ((x_a, channel_a), (x_b, channel_b)):
                for role, spans in channel.items():
                    box = track(pen, x_of[role], min(spans), max(spans))
                    if role == "OUT":
                        cell.pin(nets["OUT"], "met3", box)

        self._reset(cell, bank_x, x_b, reset_ends)

        # the left channel joins the halves and holds the pins
        pen = Pen(cell)
        for net, spans in left_ys.items():
            box = track(pen, x_left[net], min(spans), max(spans))
            cell.pin(net, "met3", box)

        # ring round the block, to VSS at its left corners
        inner = cell.bbox().grow(RING_MARGIN).on_grid(grid)
        draw_tap_ring(pen, inner, N)
        x = inner.x0 - ring_half
        for y in (inner.y0 - ring_half, inner.y1 + ring_half):
            via1(pen, x, y)
            stub(pen, x, x_left["VSS"], y)
        track(pen, x_left["VSS"], inner.y0 - ring_half, inner.y1 + ring_half)

        # the summing nodes, straight out over the ring
        for pen, net, summing in sum_lines:
            line = Box(summing.x0, summing.y0, inner.x1 + 2 * ring_half, summing.y1)
            pen.rect("met4", line)
            pen.pin(net, "met4", Box(line.x1 - 1000, line.y0, line.x1, line.y1))
        cell.place_origin()
        return cell

    def _put(self, cell: Cell, pen: Pen, child: Cell, x: int, y: int,
             turned: bool) -> dict[str, list[Box]]:
        """A switch with its lower left corner at (x, y) of the half, clock
        pins up: mirrored, or turned so that its output faces left. Returns
        its pins in the half's coordinates."""
        box = child.bbox()
        dx = x + (box.width if turned else 0)
        dy = y + box.height
        mirrored = not turned
        if pen.mirrored:
            placed = cell.place(child, dx, -dy, turned, not mirrored)
        else:
            placed = cell.place(child, dx, dy, turned, mirrored)
        found: dict[str, list[Box]] = {}
        for pin in placed:
            found.setdefault(pin.net, []).append(pin.box.mirrored() if pen.mirrored
                                                  else pin.box)
        return found

    def _half_pins(self, pen: Pen, placed: list[Pin]) -> dict[str, dict[str, Box]]:
        """The array's pins on a half's side of the axis, by role and layer,
        in the half's coordinates; the outer of two met2 pins of a net."""
        found: dict[str, dict[str, Box]] = {}
        side = "P" if pen.mirrored else "N"
        for pin in placed:
            box = pin.box.mirrored() if pen.mirrored else pin.box
            if pin.net == "VSS":
                box = Box(box.x0, abs(box.cy) - box.height // 2, box.x1,
                          abs(box.cy) - box.height // 2 + box.height)
                found.setdefault("VSS", {})["met1"] = box
                continue
            if box.y0 < 0 or not pin.net.endswith(side):
                continue
            role = pin.net[:-1]
            known = found.setdefault(role, {})
            if pin.layer not in known or box.y0 > known[pin.layer].y0:
                known[pin.layer] = box
        return found

    def _clock_links(self, pen: Pen, found: dict[str, list[Box]], top: int,
                     clocks: dict[str, str], reach: Callable[[str, int], int]) -> int:
        """A switch's clock pins up over its top edge and left to their
        tracks, the right-hand pin's link higher. Returns the highest link."""
        pins = sorted(((found[pin][0], net) for pin, net in clocks.items()),
                      key=lambda item: item[0].cx)
        y = top
        for index, (box, net) in enumerate(pins):
            y = top + (index + 1) * LINK_PITCH
            pen.rect("met2", Box(box.x0, box.y1 - 100, box.x1, y + LINK_HALF))
            stub(pen, box.cx, reach(net, y), y)
        return y

    def _switch_rows(self, nets: dict[str, str]) -> list[tuple[Polarity, list[MosRow]]]:
        """Summing switch and the two level switches of a half, by polarity."""
        summing, level = self.summing, self.level
        sum_net, b1 = nets["SUM"], nets["B1"]
        banks = []
        for polarity, unit, fingers, level_unit, level_fingers, suffix in (
                (N, summing.n, summing.n_fingers, level.n, level.n_fingers, ""),
                (P, summing.p, summing.p_fingers, level.p, level.p_fingers, "B")):
            rows = [MosRow(polarity, unit.w.nm, unit.l.nm, striped(sum_net, "VCMI", fingers),
                           (f"P1E{suffix}",) * fingers)]
            for role, control in (("VU", "UP"), ("VD", "DN")):
                rows.append(MosRow(polarity, level_unit.w.nm, level_unit.l.nm,
                                   striped(b1, nets[role], level_fingers),
                                   (f"{control}{suffix}",) * level_fingers))
            banks.append((polarity, rows))
        return banks

    def _reset(self, cell: Cell, x0: int, x_b: dict[str, int],
               ends: dict[str, list[int]]) -> None:
        """The reset switch on the axis, its NMOS above and its PMOS below, each
        with its gate bus towards the axis, so that both summing nodes lie
        about as far from P1 as from P1B. The tracks that come under the
        summing nodes feed it."""
        pdk = self.pdk
        ring_half = tap_ring_width(pdk) // 2
        reset = self.reset
        found: dict[str, list[int]] = {net: list(spans) for net, spans in ends.items()}
        for mirrored, polarity, unit, fingers, gate, supply in (
                (True, N, reset.n, reset.n_fingers, "P1", "VSS"),
                (False, P, reset.p, reset.p_fingers, "P1B", "VDD")):
            first, second = ("OUTP", "OUTN") if polarity is N else ("OUTN", "OUTP")
            row = MosRow(polarity, unit.w.nm, unit.l.nm, striped(first, second, fingers),
                         (gate,) * fingers)
            probe = draw_bank(Pen(Cell(pdk, "probe")), polarity, [row], x0, 0)
            # drawn downward from the axis, then mirrored up for the NMOS
            y0 = -(RESET_ROOM + probe.outer.height) - probe.outer.y0
            pen = Pen(cell, mirrored=mirrored)
            drawn = draw_bank(pen, polarity, [row], x0, y0)
            for net, y in drawn.left:
                x = x_b[self.RESET_TRACKS[net]]
                stub(pen, drawn.x_left, x, y)
                found[net].append(-y if pen.mirrored else y)
            x, y = drawn.outer.x0 + ring_half, drawn.outer.y1 - ring_half
            via1(pen, x, y)
            stub(pen, x, x_b[supply], y)
        pen = Pen(cell)
        for net, ys in found.items():
            track(pen, x_b[self.RESET_TRACKS[net]], min(ys), max(ys))


def sampler_cells(pdk: Pdk) -> Sampler:
    """The sampler at the sizes the stage uses.

    On SG13G2 the unit is 5.8 um for about 50 fF of cap_cmim, the switches
    take the kit's 0.13 um length, the boost capacitor is larger for the
    thicker gate oxide's load, and the summing switch is bootstrapped. On
    SKY130 the level switches' PMOS and the reset switch are drawn in fingers
    of their widths, so that the reset switch fits between the summing nodes.
    """
    if pdk.name != "sg13g2":
        # the sub-ADC's room: the drawn sub-ADC (58.64 by 62.69 um) and a
        # channel of 3.2 um above and below it for its decisions
        return Sampler(pdk, BootstrapSwitch(pdk), level=gates(2, 3, 1, 2),
                       reset=gates(2, 2, 2, 2), subadc_room=(um(58.64), um(69.09)))
    switch = BootstrapSwitch(pdk, switch=MosUnit(um(5), um(0.13)),
                             device=MosUnit(um(1), um(0.13)), boost=um(14))
    return Sampler(pdk, switch, unit=um(5.8), boosted_summing=True)


# ============================================================================
# caparray
# ============================================================================

@dataclass(frozen=True)
class CapArray:
    """C1 and C2 of both sides, each half in common centroid, inside a ring of
    dummy units.

    Side P lies above the axis and side N is its mirror image. Each half has
    two rows of active units, C1 and C2 alternating as ABBA in the outer row
    and BAAB in the inner one, so that C1 and C2 share their centroid. Every
    unit's top plate is the summing node's: a met4 strap over the capm with a
    stub to a met4 spine between the two rows, which leaves at the right edge.
    Every bottom plate has a met3 tab on the row's outer side, with a via2 down
    to a met1 track under the row's own plates, so that the bottom-plate wiring
    lies under metal of its own kind and never beside a top plate. The tracks
    leave at the left edge to met3 risers, one per net and side, for the input
    switches, and at the right edge on met2, for the flip and level switches.

    The dummy units have their plates joined and tied to VSS through met4
    shields, which fill every gap that holds tabs and so lie between the top
    plates and any bottom-plate wiring. The shields join a met4 comb at the
    left, which is stacked down to the P+ ring at the top and bottom.
    """

    pdk: Pdk
    unit: Length = field(default_factory=lambda: um(5))
    units: int = 4                    # per capacitor and side
    name: str = "caparray"

    ports: ClassVar[tuple[str, ...]] = ("SUMP", "SUMN", "B1P", "B2P", "B1N", "B2N", "VSS")
    dummy_ring: ClassVar[bool] = True

    # gaps between top plates in nm: beside a row, between the rows of a half,
    # and across a gap that holds tabs (the tab's reach and capm.11)
    COLUMN_GAP: ClassVar[int] = 1500
    SPINE_GAP: ClassVar[int] = 1500
    TAB_GAP: ClassVar[int] = 1800
    TAB_WIDTH: ClassVar[int] = 900
    TAB_REACH: ClassVar[int] = 450    # beyond the top plate
    VIA_DEPTH: ClassVar[int] = 250    # tab's via centre beyond the top plate
    PATCH_INSET: ClassVar[int] = 450
    STRAP_WIDTH: ClassVar[int] = 1000
    STUB_WIDTH: ClassVar[int] = 1500
    SPINE_WIDTH: ClassVar[int] = 600
    TRACK_WIDTH: ClassVar[int] = 260
    TRACK_DEPTHS: ClassVar[tuple[int, int]] = (250, 700)   # near, far, under the row
    VIA3_PITCH: ClassVar[int] = 1000
    VIA3_COLUMNS: ClassVar[tuple[int, int]] = (-250, 250)
    COMB_WIDTH: ClassVar[int] = 600
    RISER_PITCH: ClassVar[int] = 800
    RISER_GAP: ClassVar[int] = 400    # from the ring to the inner riser
    STACK_PAD: ClassVar[int] = 600    # met3 of a VSS stack, for met3.6
    STACK_MARGIN: ClassVar[int] = 300

    def __post_init__(self) -> None:
        owner = type(self).__name__
        check_length(owner, "unit", self.unit, self.pdk.rule("mim.width"), self.pdk.grid_nm)
        check_count(owner, "units", self.units, 2)
        if self.units % 2:
            raise UnitError(f"{owner}.units = {self.units}: must be even, so that each row "
                            "holds as many C1 as C2 units")
        if not self.pdk.drawable:
            return
        if self.TAB_GAP < self.TAB_REACH + self.pdk.nm("capm.met3.space"):
            raise UnitError(f"{owner}: a tab leaves less than capm.11 to the next row")
        reach = self.VIA_DEPTH + self.pdk.nm("via3.size") // 2 + self.pdk.nm("met3.via3.one")
        if reach > self.TAB_REACH:
            raise UnitError(f"{owner}: a tab does not enclose its via3 by via3.5")

    def directions(self) -> dict[str, str]:
        return {}

    def uses(self) -> dict[str, str]:
        return {"VSS": "GROUND"}

    @property
    def pitch(self) -> int:
        return self.unit.nm + self.COLUMN_GAP

    def pattern(self, row: int) -> list[str]:
        """Capacitor of each active column: "1" or "2", ABBA in the outer row
        (1) and the complement in the inner row (0)."""
        outer = ["1" if column % 4 in (0, 3) else "2" for column in range(self.units)]
        if row == 1:
            return outer
        return ["2" if cap == "1" else "1" for cap in outer]

    def circuit(self) -> Subckt:
        pdk = self.pdk
        subckt = Subckt(self.name, self.ports)
        for side in "PN":
            for cap in "12":
                for index in range(self.units):
                    subckt.add(mim(pdk, f"C{cap}{side}_{index}", f"SUM{side}", f"B{cap}{side}",
                                   self.unit))
        for index in range(self.dummy_count()):
            subckt.add(mim(pdk, f"CD_{index}", "VSS", "VSS", self.unit))
        return subckt

    def dummy_count(self) -> int:
        """Each half has three rows of units + 2, of which 2 x units are active."""
        return 2 * (3 * (self.units + 2) - 2 * self.units)

    # ------------------------------------------------------------------------

    def rows(self) -> list[tuple[int, int]]:
        """Bottom edge and tab direction of the top plates of each row of side
        P, from the axis out: inner row, outer row, dummy row."""
        size = self.unit.nm
        inner = self.TAB_GAP // 2
        outer = inner + size + self.SPINE_GAP
        dummy = outer + size + self.TAB_GAP
        return [(inner, -1), (outer, 1), (dummy, 1)]

    def column_x(self, column: int) -> int:
        """Left edge of the top plate of a column, -1 and units being dummies."""
        return (2 * column - (self.units - 1)) * self.pitch // 2 - self.unit.nm // 2

    def layout(self) -> Cell:
        pdk = self.pdk
        cell = Cell(pdk, self.name)
        size = self.unit.nm
        left = self.column_x(-1)
        right = self.column_x(self.units) + size
        comb_x = left - self.COLUMN_GAP - self.COMB_WIDTH // 2
        top = self.rows()[2][0] + size

        # VSS stacks on the ring keep capm.11 from the dummy row
        stack_y = top + pdk.nm("capm.met3.space") + self.STACK_MARGIN
        ring_width = tap_ring_width(pdk)
        inner = Box(comb_x - self.COMB_WIDTH, -(stack_y - ring_width // 2),
                    right + self.COLUMN_GAP + self.COMB_WIDTH, stack_y - ring_width // 2)
        risers = [inner.x0 - ring_width - self.RISER_GAP - self.RISER_PITCH,
                  inner.x0 - ring_width - self.RISER_GAP]

        for side, mirrored in (("P", False), ("N", True)):
            pen = Pen(cell, mirrored=mirrored)
            self._half(pen, side, comb_x, risers, inner, stack_y)

        sides = draw_tap_ring(Pen(cell), inner, Polarity.N)
        cell.pin("VSS", "met1", sides[1])
        cell.place_origin()
        return cell

    def _half(self, pen: Pen, side: str, comb_x: int, risers: list[int], inner: Box,
              stack_y: int) -> None:
        pdk = self.pdk
        size = self.unit.nm
        right = self.column_x(self.units) + size
        tracks: dict[str, list[int]] = {"1": [], "2": []}
        spine_y = self.rows()[0][0] + size + self.SPINE_GAP // 2

        for row, (y0, direction) in enumerate(self.rows()):
            edge = y0 + size if direction > 0 else y0
            caps = self.pattern(row) if row < 2 else []
            if row < 2:
                # each net has one near and one far track per half
                near = "1" if row == 1 else "2"
                far = "2" if near == "1" else "1"
                depth = {near: self.TRACK_DEPTHS[0], far: self.TRACK_DEPTHS[1]}
                for cap in "12":
                    tracks[cap].append(edge - direction * depth[cap])
            for column in range(-1, self.units + 1):
                x0 = self.column_x(column)
                plate = Box(x0, y0, x0 + size, y0 + size)
                cx = plate.cx
                active = row < 2 and 0 <= column < self.units
                self._unit(pen, plate, direction)
                via_y = edge + direction * self.VIA_DEPTH
                if active:
                    cap = caps[column]
                    via2(pen, cx, via_y, met2_along_x=False)
                    track_y = edge - direction * depth[cap]
                    via1(pen, cx, track_y)
                    half = (pdk.nm("via2.size") + 2 * pdk.nm("met2.via2")) // 2
                    pen.rect("met2", Box(cx - half, min(via_y, track_y), cx + half,
                                         max(via_y, track_y)))
                    # stub to the spine, away from the tab
                    patch_edge = (y0 + self.PATCH_INSET if direction > 0
                                  else y0 + size - self.PATCH_INSET)
                    pen.rect("met4", Box(cx - self.STUB_WIDTH // 2, min(patch_edge, spine_y),
                                         cx + self.STUB_WIDTH // 2, max(patch_edge, spine_y)))
                else:
                    via3(pen, cx, via_y)
                    patch_edge = (y0 + size - self.PATCH_INSET if direction > 0
                                  else y0 + self.PATCH_INSET)
                    pen.rect("met4", Box(cx - self.STUB_WIDTH // 2, min(patch_edge, edge),
                                         cx + self.STUB_WIDTH // 2, max(patch_edge, edge)))

        # shields over the gaps that hold tabs, and the comb that joins them
        rows = self.rows()
        comb_left = comb_x - self.COMB_WIDTH // 2
        shield_gaps = [(0, rows[0][0]), (rows[1][0] + size, rows[2][0]),
                       (rows[2][0] + size, stack_y + tap_ring_width(pdk) // 2)]
        for y0, y1 in shield_gaps:
            pen.rect("met4", Box(comb_left, y0, right, y1))
        pen.rect("met4", Box(comb_left, 0, comb_left + self.COMB_WIDTH, stack_y))
        for column in range(-1, self.units + 1):
            x = self.column_x(column) + size // 2
            via3(pen, x, stack_y)
            via2(pen, x, stack_y)
            via1(pen, x, stack_y)
            pen.rect("met3", Box.centred(x, stack_y, self.STACK_PAD, self.STACK_PAD))

        # spine of the top plates, out over the ring at the right
        first = self.column_x(0) + size // 2 - self.STUB_WIDTH // 2
        outer_right = inner.x1 + tap_ring_width(pdk)
        spine = Box(first, spine_y - self.SPINE_WIDTH // 2, outer_right,
                    spine_y + self.SPINE_WIDTH // 2)
        pen.rect("met4", spine)
        pen.pin(f"SUM{side}", "met4", Box(outer_right - 1000, spine.y0, outer_right, spine.y1))

        # bottom-plate tracks, down to met2 at both ends, out over the ring to a
        # met3 riser per net at the left and to a met2 pin per track at the right
        hop = right + self.COLUMN_GAP
        width = self.TRACK_WIDTH
        for cap, riser in zip("12", risers):
            for y in tracks[cap]:
                pen.rect("met1", Box(comb_x, y - width // 2, hop, y - width // 2 + width))
                via1(pen, comb_x, y)
                pen.rect("met2", Box(riser, y - width // 2, comb_x, y - width // 2 + width))
                via2(pen, riser, y)
                via1(pen, hop, y)
                pen.rect("met2", Box(hop, y - width // 2, outer_right, y - width // 2 + width))
                pen.pin(f"B{cap}{side}", "met2", Box(outer_right - 1000, y - width // 2,
                                                     outer_right, y - width // 2 + width))
            low, high = min(tracks[cap]), max(tracks[cap])
            half = pdk.nm("met3.width") // 2 + 5
            pen.pin(f"B{cap}{side}", "met3", Box(riser - half, low - half, riser + half,
                                                 high + half))

    def _unit(self, pen: Pen, plate: Box, direction: int) -> None:
        """Top plate, bottom plate with its tab, and a met4 strap on two columns
        of via3. The strap is kept narrow because Magic counts met4 over the
        top plate as coupling to the bottom plate, which the top plate screens
        in silicon."""
        pdk = self.pdk
        pen.rect("capm", plate)
        pen.rect("met3", plate.grow(pdk.nm("capm.met3")))
        edge = plate.y1 if direction > 0 else plate.y0
        tab = Box(plate.cx - self.TAB_WIDTH // 2, min(edge, edge + direction * self.TAB_REACH),
                  plate.cx + self.TAB_WIDTH // 2, max(edge, edge + direction * self.TAB_REACH))
        pen.rect("met3", tab)
        count = (plate.height - 2 * pdk.nm("capm.via3")) // self.VIA3_PITCH
        size = pdk.nm("via3.size")
        for offset in self.VIA3_COLUMNS:
            for j in range(count):
                y = plate.cy + (2 * j - (count - 1)) * self.VIA3_PITCH // 2
                pen.rect("via3", Box.centred(plate.cx + offset, y, size, size))
        pen.rect("met4", Box(plate.cx - self.STRAP_WIDTH // 2, plate.y0 + self.PATCH_INSET,
                             plate.cx + self.STRAP_WIDTH // 2, plate.y1 - self.PATCH_INSET))
