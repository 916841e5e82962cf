# ----------------------------------------------------------------------------
# devices.py : MOS rows, taps and contacts drawn by the library
# ----------------------------------------------------------------------------
from __future__ import annotations

import enum
from dataclasses import dataclass

from .geometry import Box, Cell, GeometryError
from .netlist import Device
from .pdk import Pdk, PdkError
from .units import Length, check_length


class Polarity(enum.Enum):
    N = "n"
    P = "p"

    @property
    def implant(self) -> str:
        return "nsdm" if self is Polarity.N else "psdm"

    @property
    def tap_implant(self) -> str:
        return "psdm" if self is Polarity.N else "nsdm"


def snap(value: int, grid: int) -> int:
    """Round down to the grid, towards minus infinity."""
    return (value // grid) * grid


@dataclass
class Pen:
    """Draws into a cell, optionally turned 180 degrees about the origin or
    mirrored about the x axis, and then shifted by (dx, dy)."""

    cell: Cell
    turned: bool = False
    mirrored: bool = False
    dx: int = 0
    dy: int = 0

    @property
    def pdk(self) -> Pdk:
        return self.cell.pdk

    def place(self, box: Box) -> Box:
        if self.turned:
            box = box.rotated()
        if self.mirrored:
            box = box.mirrored()
        return box.shifted(self.dx, self.dy)

    def shifted(self, dx: int, dy: int) -> Pen:
        """A pen that draws the same way, shifted by (dx, dy) in the drawing's
        own coordinates."""
        sign_x = -1 if self.turned else 1
        sign_y = (-1 if self.turned else 1) * (-1 if self.mirrored else 1)
        return Pen(self.cell, self.turned, self.mirrored, self.dx + sign_x * dx,
                   self.dy + sign_y * dy)

    def rect(self, layer: str, box: Box) -> Box:
        return self.cell.rect(layer, self.place(box))

    def pin(self, net: str, layer: str, box: Box) -> None:
        self.cell.pin(net, layer, self.place(box))


# ============================================================================
# Contacts and vias
# ============================================================================

def mcon(pen: Pen, x: int, y: int) -> Box:
    """mcon at (x, y) with a met1 pad that meets the area rule alone; the li
    underneath is the caller's."""
    pdk = pen.pdk
    size = pdk.nm("mcon.size")
    cut = Box.centred(x, y, size, size)
    pen.rect("mcon", cut)
    side = pdk.nm("met1.mcon.one")
    pad = cut.grow(side, pdk.nm("met1.mcon"))
    need = -(-pdk.nm("met1.area") // pad.height)
    extra = max(0, need - pad.width)
    half = -(-extra // (2 * pdk.grid_nm)) * pdk.grid_nm
    return pen.rect("met1", pad.grow(half, 0))


def via1(pen: Pen, x: int, y: int, met1_along_x: bool = True,
         met2_along_x: bool = True) -> Box:
    """via at (x, y) with met1 and met2 pads, each with its long enclosure
    along the wire that it joins."""
    pdk = pen.pdk
    size = pdk.nm("via.size")
    cut = Box.centred(x, y, size, size)
    pen.rect("via", cut)
    one, all_sides = pdk.nm("met1.via.one"), pdk.nm("met1.via")
    pen.rect("met1", cut.grow(one, all_sides) if met1_along_x else cut.grow(all_sides, one))
    one, all_sides = pdk.nm("met2.via.one"), pdk.nm("met2.via")
    return pen.rect("met2", cut.grow(one, all_sides) if met2_along_x
                    else cut.grow(all_sides, one))


def via2(pen: Pen, x: int, y: int, met2_along_x: bool = True) -> Box:
    """via2 at (x, y) with a met2 pad, long along x or y, and a square met3
    pad; returns the met3 pad."""
    pdk = pen.pdk
    size = pdk.nm("via2.size")
    cut = Box.centred(x, y, size, size)
    pen.rect("via2", cut)
    one, all_sides = pdk.nm("met2.via2.one"), pdk.nm("met2.via2")
    pen.rect("met2", cut.grow(one, all_sides) if met2_along_x else cut.grow(all_sides, one))
    return pen.rect("met3", cut.grow(pdk.nm("met3.via2")))


def via3(pen: Pen, x: int, y: int) -> Box:
    """via3 at (x, y) with square met3 and met4 pads; returns the met4 pad."""
    pdk = pen.pdk
    size = pdk.nm("via3.size")
    cut = Box.centred(x, y, size, size)
    pen.rect("via3", cut)
    pen.rect("met3", cut.grow(pdk.nm("met3.via3.one")))
    return pen.rect("met4", cut.grow(pdk.nm("met4.via3")))


def fill_line(start: int, stop: int, size: int, space: int, grid: int) -> list[int]:
    """Centres of as many cuts as fit between start and stop, centred as a group."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        raise GeometryError(f"no room for a {size} nm cut between {start} and {stop}")
    used = count * size + (count - 1) * space
    first = start + snap((stop - start - used) // 2, grid) + size // 2
    return [first + index * (size + space) for index in range(count)]


def licon_column(pdk: Pdk, x: int, y0: int, y1: int, margin: int) -> list[Box]:
    """Licons centred on x, filling [y0 + margin, y1 - margin] at the rule pitch."""
    size = pdk.nm("licon.size")
    centres = fill_line(y0 + margin, y1 - margin, size, pdk.nm("licon.space"), pdk.grid_nm)
    return [Box.centred(x, y, size, size) for y in centres]


def licon_row(pdk: Pdk, y: int, x0: int, x1: int, margin: int) -> list[Box]:
    size = pdk.nm("licon.size")
    centres = fill_line(x0 + margin, x1 - margin, size, pdk.nm("licon.space"), pdk.grid_nm)
    return [Box.centred(x, y, size, size) for x in centres]


# ============================================================================
# MOS row
# ============================================================================

@dataclass(frozen=True)
class MosRow:
    """Fingers side by side on one diffusion; finger i lies between columns i and i + 1."""

    polarity: Polarity
    finger_w: int
    length: int
    columns: tuple[str, ...]
    gates: tuple[str, ...]

    def __post_init__(self) -> None:
        if not self.gates:
            raise GeometryError("a row needs at least one finger")
        if len(self.columns) != len(self.gates) + 1:
            raise GeometryError("a row needs one more diffusion column than gates")

    def groups(self) -> list[tuple[str, int, int]]:
        """Runs of adjacent fingers with one gate net: (net, first, last)."""
        runs: list[tuple[str, int, int]] = []
        for index, net in enumerate(self.gates):
            if runs and runs[-1][0] == net:
                runs[-1] = (net, runs[-1][1], index)
            else:
                runs.append((net, index, index))
        return runs


@dataclass
class DrawnRow:
    diff: Box
    column_x: list[int]
    column_li: list[Box]
    gate_li: list[tuple[str, Box]]
    strap_y: int            # upper edge of the gate straps


def column_widths(pdk: Pdk, count: int) -> list[int]:
    inner = 2 * pdk.nm("licon.gate") + pdk.nm("licon.size")
    end = pdk.nm("licon.diff.one") + pdk.nm("licon.size") + pdk.nm("licon.gate")
    end = max(end, pdk.nm("poly.sd"))
    end = -(-end // pdk.grid_nm) * pdk.grid_nm
    return [end] + [inner] * (count - 2) + [end]


def row_length(pdk: Pdk, row: MosRow) -> int:
    return sum(column_widths(pdk, len(row.columns))) + len(row.gates) * row.length


def strap_cut_offset(pdk: Pdk, row: MosRow) -> int:
    """Height of the gate straps' licons above the lower edge of the diffusion:
    clear of the diffusion (licon.14 or licon.9) and of the column li (li.3)."""
    cuts = licon_column(pdk, 0, 0, row.finger_w, pdk.nm("licon.diff.one"))
    stripe_top = cuts[-1].y1 + pdk.nm("li.licon.one")
    space = pdk.nm("licon.poly.diff" if row.polarity is Polarity.N else "licon.poly.pdiff")
    offset = max(row.finger_w + space, stripe_top + pdk.nm("li.space"))
    return -(-offset // pdk.grid_nm) * pdk.grid_nm


def bus_levels(pdk: Pdk, row: MosRow, count: int) -> list[int]:
    """Heights above the lower edge of the diffusion of count met1 buses, the
    highest first, one bus pitch apart.

    The stack is centred on the diffusion where it fits under the gate pads
    (met1 and mcon spacing to a pad on the straps' licons); otherwise it starts
    under the pads and goes on below the diffusion, where each column's li
    reaches down to its bus (contact_bus). A narrow finger therefore takes its
    buses in the field below the row rather than over its gates.
    """
    grid = pdk.grid_nm
    half = bus_height(pdk) // 2
    pitch = bus_height(pdk) + pdk.nm("met1.space")
    strap = strap_cut_offset(pdk, row)
    top = min(strap - pdk.nm("met1.mcon") - pdk.nm("met1.space") - half,
              strap - pdk.nm("mcon.space") - pdk.nm("mcon.size") // 2,
              row.finger_w // 2 + (count - 1) * pitch // 2)
    top = snap(top, grid)
    return [top - index * pitch for index in range(count)]


# ============================================================================
# Schematic devices of blocks
# ============================================================================

@dataclass(frozen=True)
class MosUnit:
    """One finger of a device that a block repeats: width and length."""

    w: Length
    l: Length

    def check(self, owner: str, field: str, pdk: Pdk) -> None:
        check_length(owner, f"{field}.w", self.w, pdk.rule("gate.width"), pdk.grid_nm)
        check_length(owner, f"{field}.l", self.l, pdk.rule("poly.width"), pdk.grid_nm)


def lengths(pdk: Pdk) -> tuple[tuple[str, str], ...]:
    """Suffixes of the w and l of a device written in um."""
    return (("w", pdk.um_suffix), ("l", pdk.um_suffix)) if pdk.um_suffix else ()


def junctions(pdk: Pdk, finger_w: int, drain: tuple[int, bool],
              source: tuple[int, bool]) -> list[tuple[str, float]]:
    """ad, as, pd and ps in um2 and um of a finger, each of its diffusion
    columns given as (width in nm, shared with the next finger). A shared
    column's area and outline are split in half between its two fingers, as
    Magic's extraction splits them. Empty where the library draws no rows for
    the kit, whose model then computes its own."""
    if not pdk.drawable:
        return []
    w = finger_w / 1000
    values = []
    for width, shared in (drain, source):
        column = width / 1000
        share = 0.5 if shared else 1.0
        values.append((round(w * column * share, 6), round(2 * (w + column) * share, 6)))
    (ad, pd), (as_, ps) = values
    return [("ad", ad), ("as", as_), ("pd", pd), ("ps", ps)]


def mos(pdk: Pdk, name: str, polarity: Polarity, nets: tuple[str, str, str, str],
        unit: MosUnit, count: int = 1) -> Device:
    """count fingers of unit in parallel, as one kit device with its multipliers.

    A single finger owns both end columns of its row; parallel fingers are
    taken as drawn in one row, each owning half of the inner columns beside it.
    """
    model = pdk.nmos if polarity is Polarity.N else pdk.pmos
    params: list[tuple[str, float]] = [("w", unit.w.um), ("l", unit.l.um)]
    if pdk.drawable:
        ends, inner = column_widths(pdk, 3)[0], column_widths(pdk, 3)[1]
        column = (ends, False) if count == 1 else (inner, True)
        params += junctions(pdk, unit.w.nm, column, column)
    if count > 1:
        params += [(key, count) for key in pdk.multipliers]
    return Device(name, model, nets, tuple(params), lengths(pdk))


def mim(pdk: Pdk, name: str, top: str, bottom: str, side: Length) -> Device:
    """A square MIM capacitor, top plate first."""
    return Device(name, pdk.mim, (top, bottom), (("w", side.um), ("l", side.um)), lengths(pdk))


def mim_ff(pdk: Pdk, side: Length) -> float:
    """Nominal capacitance in fF of a square MIM capacitor of the given side."""
    return mim_wl_ff(pdk, side.um, side.um)


def mim_wl_ff(pdk: Pdk, w_um: float, l_um: float) -> float:
    """Nominal capacitance in fF of a MIM capacitor of w by l um, as the kit's
    model computes it."""
    if not pdk.mim_ff_um2:
        raise PdkError(f"{pdk.name}: no MIM density")
    w, l = w_um + pdk.mim_grow_um, l_um + pdk.mim_grow_um
    return pdk.mim_ff_um2 * w * l + pdk.mim_ff_um * 2 * (w + l)


def gate_ff(pdk: Pdk, unit: MosUnit, fingers: int = 1) -> float:
    """Gate capacitance in fF of a device in its linear region: the channel's
    oxide and both overlaps."""
    if not pdk.cox_ff_um2:
        raise PdkError(f"{pdk.name}: no gate oxide capacitance")
    w, l = unit.w.um * fingers, unit.l.um
    return pdk.cox_ff_um2 * w * l + 2 * pdk.overlap_ff_um * w


def row_devices(pdk: Pdk, row: MosRow, body: str, prefix: str) -> list[Device]:
    """One device per finger, drain on the left column."""
    model = pdk.nmos if row.polarity is Polarity.N else pdk.pmos
    widths = column_widths(pdk, len(row.columns)) if pdk.drawable else []
    last = len(row.columns) - 1

    def share(column: int) -> tuple[int, bool]:
        return widths[column], column not in (0, last)

    devices = []
    for index, gate in enumerate(row.gates):
        drain, source = row.columns[index], row.columns[index + 1]
        params = [("w", row.finger_w / 1000), ("l", row.length / 1000)]
        if widths:
            params += junctions(pdk, row.finger_w, share(index), share(index + 1))
        devices.append(Device(f"{prefix}{index}", model, (drain, gate, source, body),
                              tuple(params), lengths(pdk)))
    return devices


def draw_row(pen: Pen, row: MosRow, x0: int, y0: int) -> DrawnRow:
    """Diffusion from (x0, y0), gates strapped above it, li on every column."""
    pdk = pen.pdk
    width, length = row.finger_w, row.length
    widths = column_widths(pdk, len(row.columns))

    # columns and fingers
    edges = [x0]
    for index, column in enumerate(widths):
        edges.append(edges[-1] + column)
        if index < len(row.gates):
            edges.append(edges[-1] + length)
    diff = Box(x0, y0, edges[-1], y0 + width)
    pen.rect("diff", diff)
    implant = diff.grow(pdk.nm("implant.diff"))
    pen.rect(row.polarity.implant, implant)

    column_x: list[int] = []
    column_li: list[Box] = []
    margin = pdk.nm("licon.diff.one")
    li_one = pdk.nm("li.licon.one")
    for index in range(len(row.columns)):
        left, right = edges[2 * index], edges[2 * index + 1]
        if index == 0:
            centre = right - pdk.nm("licon.gate") - pdk.nm("licon.size") // 2
        elif index == len(row.columns) - 1:
            centre = left + pdk.nm("licon.gate") + pdk.nm("licon.size") // 2
        else:
            centre = (left + right) // 2
        cuts = licon_column(pdk, centre, diff.y0, diff.y1, margin)
        for cut in cuts:
            pen.rect("licon", cut)
        stripe = Box(cuts[0].x0, cuts[0].y0 - li_one, cuts[0].x1, cuts[-1].y1 + li_one)
        pen.rect("li", stripe)
        column_x.append(centre)
        column_li.append(stripe)

    # gate straps, one per run of fingers with the same gate net
    size = pdk.nm("licon.size")
    strap_licon_y0 = diff.y0 + strap_cut_offset(pdk, row)
    strap = Box(0, strap_licon_y0 - pdk.nm("licon.poly.one"),
                0, strap_licon_y0 + size + pdk.nm("licon.poly.one"))
    if strap.y0 - diff.y1 < pdk.nm("poly.diff"):
        raise GeometryError("gate strap too close to the diffusion")
    endcap = pdk.nm("poly.endcap")
    gate_li: list[tuple[str, Box]] = []
    previous_right: int | None = None
    npc_x0: int | None = None
    npc_x1 = 0
    for net, first, last in row.groups():
        finger_left = edges[2 * first + 1]
        finger_right = edges[2 * last + 2]
        for finger in range(first, last + 1):
            left = edges[2 * finger + 1]
            pen.rect("poly", Box(left, diff.y0 - endcap, left + length, strap.y0))
        if first == last:
            centres = [snap((finger_left + finger_right) // 2, pdk.grid_nm)]
            half = max(length, size + 2 * pdk.nm("licon.poly")) // 2
            half = -(-half // pdk.grid_nm) * pdk.grid_nm
            strap_x0, strap_x1 = centres[0] - half, centres[0] + half
        else:
            centres = column_x[first + 1:last + 1]
            strap_x0, strap_x1 = finger_left, finger_right
        if previous_right is not None and strap_x0 - previous_right < pdk.nm("poly.space"):
            raise GeometryError(f"gate straps of {net} closer than {pdk.rule('poly.space').name}")
        previous_right = strap_x1
        pen.rect("poly", Box(strap_x0, strap.y0, strap_x1, strap.y1))
        cuts = [Box(x - size // 2, strap_licon_y0, x - size // 2 + size, strap_licon_y0 + size)
                for x in centres]
        for cut in cuts:
            pen.rect("licon", cut)
        npc_x0 = cuts[0].x0 if npc_x0 is None else npc_x0
        npc_x1 = cuts[-1].x1
        li = Box(cuts[0].x0 - li_one, cuts[0].y0, cuts[-1].x1 + li_one, cuts[0].y1)
        pen.rect("li", li)
        gate_li.append((net, li))

    # one npc strip over every poly licon of the row
    assert npc_x0 is not None
    npc = pdk.nm("npc.licon")
    pen.rect("npc", Box(npc_x0 - npc, strap_licon_y0 - npc, npc_x1 + npc,
                        strap_licon_y0 + size + npc))

    return DrawnRow(diff, column_x, column_li, gate_li, strap.y1)


def contact_bus(pen: Pen, drawn: DrawnRow, row: MosRow, net: str, y: int) -> tuple[int, int]:
    """mcons at height y on every column of net, each column's li stretched to
    reach its mcon; returns the x span a met1 bus needs to cover them."""
    pdk = pen.pdk
    size = pdk.nm("mcon.size")
    columns = [(x, li) for x, li, name in zip(drawn.column_x, drawn.column_li, row.columns)
               if name == net]
    if not columns:
        raise GeometryError(f"no diffusion column on net {net}")
    xs = [x for x, _ in columns]
    for x, li in columns:
        cut = Box.centred(x, y, size, size)
        pen.rect("mcon", cut)
        if cut.y0 < li.y0 or cut.y1 > li.y1:
            # the bus lies beyond the licons: the column's li reaches it (ct.4)
            pen.rect("li", Box(li.x0, min(li.y0, cut.y0), li.x1, max(li.y1, cut.y1)))
    reach = size // 2 + pdk.nm("met1.mcon.one")
    return min(xs) - reach, max(xs) + reach


def bus_height(pdk: Pdk) -> int:
    return pdk.nm("mcon.size") + 2 * pdk.nm("met1.mcon.one")


# ============================================================================
# Tap ring
# ============================================================================

def tap_ring_width(pdk: Pdk) -> int:
    return pdk.nm("licon.size") + 2 * pdk.nm("licon.tap.one")


def gates_to_ring(cell: Cell, pen: Pen, drawn: DrawnRow, net: str, inner: Box,
                  overlap: int = 100) -> None:
    """The li of every gate strap of net stretched to the ring on its own side
    of the y axis, inner being the ring's inside in the cell's coordinates."""
    for name, li in drawn.gate_li:
        if name != net:
            continue
        placed = pen.place(li)
        if placed.cx < 0:
            cell.rect("li", Box(inner.x0 - overlap, placed.y0, placed.x1, placed.y1))
        else:
            cell.rect("li", Box(placed.x0, placed.y0, inner.x1 + overlap, placed.y1))


def draw_tap_ring(pen: Pen, inner: Box, polarity: Polarity) -> list[Box]:
    """Closed tap ring outside `inner`, contacted to li and met1 all round.

    polarity is that of the transistors inside: a P+ ring for N, an N+ ring
    in nwell for P. Returns the four met1 sides.
    """
    pdk = pen.pdk
    ring = tap_ring_width(pdk)
    outer = inner.grow(ring)
    sides = [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),          # bottom
        Box(outer.x0, inner.y1, outer.x1, outer.y1),          # top
        Box(outer.x0, inner.y0, inner.x0, inner.y1),          # left
        Box(inner.x1, inner.y0, outer.x1, inner.y1),          # right
    ]
    for side in sides:
        pen.rect("tap", side)
        pen.rect("li", side)
    implant = polarity.tap_implant
    enclosure = pdk.nm("implant.diff")
    for side in sides[:2]:
        pen.rect(implant, side.grow(enclosure))
    for side in sides[2:]:
        pen.rect(implant, Box(side.x0 - enclosure, side.y0, side.x1 + enclosure, side.y1))

    # licons and mcons along each side; the long sides own the corners
    size, grid = pdk.nm("mcon.size"), pdk.grid_nm
    tap_margin = pdk.nm("licon.tap.one")
    corner_clear = 100
    for index, side in enumerate(sides):
        if index < 2:
            cuts = licon_row(pdk, side.cy, side.x0, side.x1, tap_margin)
            centres = fill_line(side.x0 + tap_margin, side.x1 - tap_margin, size,
                                pdk.nm("mcon.space"), grid)
            contacts = [Box.centred(x, side.cy, size, size) for x in centres]
        else:
            cuts = licon_column(pdk, side.cx, side.y0, side.y1, corner_clear)
            centres = fill_line(side.y0 + corner_clear, side.y1 - corner_clear, size,
                                pdk.nm("mcon.space"), grid)
            contacts = [Box.centred(side.cx, y, size, size) for y in centres]
        for cut in cuts:
            pen.rect("licon", cut)
        for cut in contacts:
            pen.rect("mcon", cut)
    met1 = []
    for side in sides:
        met1.append(pen.rect("met1", side))

    if polarity is Polarity.P:
        pen.rect("nwell", outer.grow(pdk.nm("nwell.ntap")))
    return met1


# ============================================================================
# Gate contacts and dummies
# ============================================================================

def gate_contacts(drawn: DrawnRow, row: MosRow, net: str) -> list[tuple[int, int]]:
    """Centres of the poly licons on the straps of net, left to right, in the
    row's own coordinates."""
    centres: list[tuple[int, int]] = []
    for (name, first, last), (_, li) in zip(row.groups(), drawn.gate_li):
        if name != net:
            continue
        if first == last:
            centres.append((li.cx, li.cy))
        else:
            centres += [(x, li.cy) for x in drawn.column_x[first + 1:last + 1]]
    return centres


def mos_dummy(pdk: Pdk, name: str, polarity: Polarity, net: str, unit: MosUnit) -> Device:
    """A dummy finger at a row's end, shorted on net, with its gate on B; its
    outer column is its own, its inner one shared with the row's first finger."""
    model = pdk.nmos if polarity is Polarity.N else pdk.pmos
    params: list[tuple[str, float]] = [("w", unit.w.um), ("l", unit.l.um)]
    if pdk.drawable:
        ends, inner = column_widths(pdk, 3)[:2]
        params += junctions(pdk, unit.w.nm, (ends, False), (inner, True))
    return Device(name, model, (net, "B", net, "B"), tuple(params), lengths(pdk))


def gate_bus_half(pdk: Pdk) -> int:
    """Half height of a met1 bus on gate licons, which also takes a via's pad."""
    return max(pdk.nm("mcon.size") // 2 + pdk.nm("met1.mcon"),
               pdk.nm("via.size") // 2 + pdk.nm("met1.via"))


def gate_bus(pen: Pen, contacts: list[tuple[int, int]], y: int, reach_x: int | None = None) -> Box:
    """mcons on the given gate licons and one met1 bus along them at height y,
    long enough for the area rule and to reach reach_x."""
    pdk = pen.pdk
    size = pdk.nm("mcon.size")
    for x, _ in contacts:
        pen.rect("mcon", Box.centred(x, y, size, size))
    xs = [x for x, _ in contacts] + ([] if reach_x is None else [reach_x])
    end = size // 2 + pdk.nm("met1.mcon.one")
    half = gate_bus_half(pdk)
    left, right = min(xs) - end, max(xs) + end
    need = -(-pdk.nm("met1.area") // (2 * half))
    extra = max(0, need - (right - left))
    grow = -(-extra // (2 * pdk.grid_nm)) * pdk.grid_nm
    return pen.rect("met1", Box(left - grow, y - half, right + grow, y + half))


# ============================================================================
# Well taps
# ============================================================================

def draw_tap(pen: Pen, box: Box, polarity: Polarity) -> Box:
    """A tap for the body of `polarity` transistors over box, with licons in a
    line along its longer side under li. Returns the li. The well around an N+
    tap is the caller's, because it usually holds the devices too."""
    pdk = pen.pdk
    pen.rect("tap", box)
    pen.rect(polarity.tap_implant, box.grow(pdk.nm("implant.diff")))
    margin = pdk.nm("licon.tap.one")
    li_one = pdk.nm("li.licon.one")
    if box.height >= box.width:
        cuts = licon_column(pdk, box.cx, box.y0, box.y1, margin)
        li = Box(cuts[0].x0, cuts[0].y0 - li_one, cuts[-1].x1, cuts[-1].y1 + li_one)
    else:
        cuts = licon_row(pdk, box.cy, box.x0, box.x1, margin)
        li = Box(cuts[0].x0 - li_one, cuts[0].y0, cuts[-1].x1 + li_one, cuts[-1].y1)
    for cut in cuts:
        pen.rect("licon", cut)
    return pen.rect("li", li)


def via1_column(pen: Pen, x: int, y0: int, y1: int) -> list[int]:
    """As many vias centred on x as fit between y0 and y1, with the long met1
    and met2 enclosures along y. Returns their centres. The metal around them
    is the caller's."""
    pdk = pen.pdk
    size, one = pdk.nm("via.size"), pdk.nm("met1.via.one")
    centres = fill_line(y0 + one, y1 - one, size, pdk.nm("via.space"), pdk.grid_nm)
    for y in centres:
        pen.rect("via", Box.centred(x, y, size, size))
    return centres


# ============================================================================
# Banks: rows of one polarity in one tap ring
# ============================================================================

BANK_ROW_GAP = 600          # top metal of a row to the lowest shape of the next
BANK_CLEAR   = 400          # rows to their via columns, and every shape to the ring


def striped(first: str, second: str, fingers: int) -> tuple[str, ...]:
    """Diffusion columns of fingers in parallel: first, second, first, ..."""
    return tuple(first if index % 2 == 0 else second for index in range(fingers + 1))


def row_nets(row: MosRow) -> tuple[list[str], list[str]]:
    """The row's diffusion nets and gate nets, each in order of first appearance."""
    columns = list(dict.fromkeys(row.columns))
    gates = list(dict.fromkeys(net for net, _, _ in row.groups()))
    return columns, gates


@dataclass
class DrawnBank:
    """Where a bank's nets can be reached: (net, y) at the left or right via
    column, in the pen's coordinates, and the ring's met1 sides."""

    left: list[tuple[str, int]]
    right: list[tuple[str, int]]
    x_left: int
    x_right: int
    ring: list[Box]
    outer: Box


def draw_bank(pen: Pen, polarity: Polarity, rows: list[MosRow], x0: int, y0: int,
              right_nets: frozenset[str] = frozenset()) -> DrawnBank:
    """Rows stacked upward from y0, left edges at x0 inside the ring, each
    diffusion and gate net on a met1 bus that runs to a via column left of
    the rows, or right of them for right_nets. Gate nets after a row's first
    rise in li above the straps to a bus of their own."""
    pdk = pen.pdk
    grid = pdk.grid_nm
    half = bus_height(pdk) // 2
    pitch = bus_height(pdk) + pdk.nm("met1.space") + 2 * grid
    via_reach = pdk.nm("via.size") // 2 + pdk.nm("met1.via.one")
    x_left = x0 - BANK_CLEAR
    width = max(row_length(pdk, row) for row in rows)
    x_right = x0 + width + BANK_CLEAR
    size = pdk.nm("mcon.size")

    left: list[tuple[str, int]] = []
    right: list[tuple[str, int]] = []
    diffusions: list[Box] = []
    y = y0
    for row in rows:
        columns, gates = row_nets(row)
        levels = bus_levels(pdk, row, len(columns))
        lowest = min(levels[-1] - half, -pdk.nm("poly.endcap"))
        y -= lowest
        drawn = draw_row(pen, row, x0, y)
        diffusions.append(drawn.diff)

        # diffusion buses
        for net, level in zip(columns, levels):
            span = contact_bus(pen, drawn, row, net, y + level)
            reach = (x_right + via_reach) if net in right_nets else span[1]
            start = span[0] if net in right_nets else x_left - via_reach
            pen.rect("met1", Box(start, y + level - half, reach, y + level - half + bus_height(pdk)))
            (right if net in right_nets else left).append((net, y + level))

        # gate buses on the straps, or on li risers above them where a via
        # pad would come too near the highest diffusion bus or another gate bus
        gate_y = y + strap_cut_offset(pdk, row) + pdk.nm("licon.size") // 2
        first = max(gate_y, y + max(levels) + pitch)
        top = gate_y + gate_bus_half(pdk)
        for index, net in enumerate(gates):
            contacts = gate_contacts(drawn, row, net)
            level = first + index * pitch
            if level != gate_y:
                for x, cy in contacts:
                    pen.rect("li", Box(x - size // 2, cy, x + size // 2, level + size // 2))
            reach = x_right if net in right_nets else x_left
            placed = [(x, level) for x, _ in contacts]
            gate_bus(pen, placed, level, reach)
            (right if net in right_nets else left).append((net, level))
            top = max(top, level + gate_bus_half(pdk))
        y = top + BANK_ROW_GAP

    # one implant over the rows, so that no gap narrower than the implant spacing opens
    implant = diffusions[0]
    for diff in diffusions[1:]:
        implant = implant.union(diff)
    pen.rect(polarity.implant, implant.grow(pdk.nm("implant.diff")))

    # vias at the via columns, met2 pads long along x
    for x, found in ((x_left, left), (x_right, right)):
        for _, level in found:
            via1(pen, x, level)
    inner = Box(x_left - via_reach, y0, x_right + via_reach, y - BANK_ROW_GAP).grow(BANK_CLEAR)
    inner = inner.on_grid(grid)
    ring = draw_tap_ring(pen, inner, polarity)
    return DrawnBank(left, right, x_left, x_right, ring, inner.grow(tap_ring_width(pdk)))
