# ----------------------------------------------------------------------------
# clock.py : logic gates and the non-overlapping clock generator
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from .devices import (MosUnit, Pen, Polarity, column_widths, draw_tap_ring, fill_line,
                      licon_column, licon_row, mos, snap, tap_ring_width, via1, via2)
from .geometry import Box, Cell, GeometryError, Pin
from .netlist import Instance, Subckt
from .route import track_pitch
from .pdk import Pdk
from .units import UnitError, check_count, um

N, P = Polarity.N, Polarity.P

# Gate drawing, in nm
RAIL_HEIGHT   = 480     # met1 supply rails, shared by abutting gates
SIDE          = 180     # diffusion to the cell side, the nwell's enclosure of P+
RAIL_TO_N     = 150     # VSS rail to the N diffusion
TAP_GAP       = 300     # P diffusion to the N+ tap under VDD
NOR_MIDDLE    = 560     # NOR's middle column, room for the output between the two gate pads
PAD_TO_OUTPUT = 410     # single gate pad to the output column, centre to centre
PIN_LONG      = 370     # met1 pin pads, long side: 230 nm short side meets m1.6 at this length
N_ROOM        = 420     # row heights that every gate keeps, so that gates abut on their rails
P_ROOM        = 1680

# clockgen drawing, in nm
GROUP_GAP     = 1000    # between gate groups of unlike height: implant space and the VDD strap
Y_RAISE       = 300     # output vias above their pins, clear of the input vias beside them
FIRST_TRACK   = 4400    # lowest met3 track, above every pin via
SPAN_SPACE    = 320     # met3 between two nets that share a track
RING_SIDE     = 600     # gates to the guard ring, left and right
RING_BELOW    = 500     # VSS rails to the guard ring
RING_ABOVE    = 500     # highest track or nwell to the guard ring


# ============================================================================
# Gates
# ============================================================================

@dataclass(frozen=True)
class GateDrawing:
    """One logic gate as drawn: an N row over the VSS rail, a P row under the
    VDD rail with its N+ tap, and the poly fingers running through both.
    Column nets are listed left to right, one more than the gates."""

    n_w: int
    p_w: int
    l: int
    n_columns: tuple[str, ...]
    p_columns: tuple[str, ...]
    gates: tuple[str, ...]
    middle: int                 # width of the inner columns
    output: str = "Y"


def draw_gate(pdk: Pdk, name: str, plan: GateDrawing) -> Cell:
    """A gate with its rails: VSS along y = 0, VDD on top, pins on met1.

    The gate pads sit between the rows; the output joins its N and P columns
    in li one level above the pads, where its pin lies.
    """
    cell = Cell(pdk, name)
    grid = pdk.grid_nm
    size = pdk.nm("licon.size")
    half = size // 2
    li_one = pdk.nm("li.licon.one")
    mcon = pdk.nm("mcon.size")
    implant = pdk.nm("implant.diff")
    end = column_widths(pdk, 3)[0]
    widths = [end] + [plan.middle] * (len(plan.gates) - 1) + [end]

    # columns and fingers along x
    edges = [SIDE]
    for index, width in enumerate(widths):
        edges.append(edges[-1] + width)
        if index < len(plan.gates):
            edges.append(edges[-1] + plan.l)
    width = edges[-1] + SIDE
    last = len(widths) - 1
    column_x = []
    for index in range(len(widths)):
        left, right = edges[2 * index], edges[2 * index + 1]
        if index == 0:
            column_x.append(right - pdk.nm("licon.gate") - half)
        elif index == last:
            column_x.append(left + pdk.nm("licon.gate") + half)
        else:
            column_x.append(snap_centre(left, right, grid))
    finger_x = [edges[2 * index + 1] for index in range(len(plan.gates))]

    # heights
    rail_cy = RAIL_HEIGHT // 2
    n1 = RAIL_HEIGHT + RAIL_TO_N + max(plan.n_w, N_ROOM)
    n0 = n1 - plan.n_w
    pad_y0 = n1 + li_one + pdk.nm("li.space") + li_one - pdk.nm("licon.diff.one")
    pad_y0 = max(pad_y0, n1 + pdk.nm("licon.poly.diff"))
    pad_cy = pad_y0 + half
    pad_li = Box(0, pad_y0 - li_one, 0, pad_y0 + size + li_one)
    jog = Box(0, pad_li.y1 + pdk.nm("li.space"), 0, pad_li.y1 + pdk.nm("li.space") + size)
    p0 = jog.y1 + pdk.nm("li.space") + li_one - pdk.nm("licon.diff.one")
    p0 = max(p0, pad_y0 + size + pdk.nm("licon.poly.pdiff"), n1 + pdk.nm("nwell.ndiff")
             + pdk.nm("nwell.pdiff"))
    p1 = p0 + plan.p_w
    top = p0 + max(plan.p_w, P_ROOM)
    tap = Box(SIDE, top + TAP_GAP, width - SIDE, top + TAP_GAP + size + 2 * pdk.nm("licon.tap.one"))
    vdd_rail = Box(0, tap.cy - RAIL_HEIGHT // 2, width, tap.cy - RAIL_HEIGHT // 2 + RAIL_HEIGHT)
    vss_rail = Box(0, 0, width, RAIL_HEIGHT)

    # rows
    column_li: dict[tuple[str, int], Box] = {}
    for row, y0, y1, nets, polarity in (("n", n0, n1, plan.n_columns, N),
                                        ("p", p0, p1, plan.p_columns, P)):
        cell.rect("diff", Box(edges[0], y0, edges[-1], y1))
        cell.rect(polarity.implant, Box(0, y0 - implant, width, y1 + implant))
        for index, x in enumerate(column_x):
            cuts = licon_column(pdk, x, y0, y1, pdk.nm("licon.diff.one"))
            for cut in cuts:
                cell.rect("licon", cut)
            column_li[(row, index)] = cell.rect(
                "li", Box(x - half, cuts[0].y0 - li_one, x + half, cuts[-1].y1 + li_one))
    endcap = pdk.nm("poly.endcap")
    for x in finger_x:
        cell.rect("poly", Box(x, n0 - endcap, x + plan.l, p1 + endcap))

    # N+ tap and nwell
    cell.rect("tap", tap)
    cell.rect("nsdm", Box(0, tap.y0 - implant, width, tap.y1 + implant))
    for cut in licon_row(pdk, tap.cy, tap.x0, tap.x1, pdk.nm("licon.tap.one")):
        cell.rect("licon", cut)
    cell.rect("li", tap)
    cell.rect("nwell", Box(0, p0 - pdk.nm("nwell.pdiff"), width,
                           tap.y1 + pdk.nm("nwell.ntap")))

    # rails, with the supply columns reaching them in li
    for x in fill_line(0, width, mcon, pdk.nm("mcon.space"), grid):
        if tap.x0 + half <= x <= tap.x1 - half:
            cell.rect("mcon", Box.centred(x, tap.cy, mcon, mcon))
    for index, net in enumerate(plan.n_columns):
        if net == "VSS":
            x, stripe = column_x[index], column_li[("n", index)]
            cell.rect("li", Box(x - half, rail_cy - half, x + half, stripe.y0))
            cell.rect("mcon", Box.centred(x, rail_cy, mcon, mcon))
    for index, net in enumerate(plan.p_columns):
        if net == "VDD":
            stripe = column_li[("p", index)]
            cell.rect("li", Box(stripe.x0, stripe.y1, stripe.x1, tap.y0 + size))
    cell.pin("VSS", "met1", vss_rail)
    cell.pin("VDD", "met1", vdd_rail)

    # output: its columns joined in li at the jog, the pin on the N column
    outputs = [("n", index) for index, net in enumerate(plan.n_columns) if net == plan.output]
    outputs += [("p", index) for index, net in enumerate(plan.p_columns) if net == plan.output]
    xs = [column_x[index] for _, index in outputs]
    cell.rect("li", Box(min(xs) - half, jog.y0, max(xs) + half, jog.y1))
    for row, index in outputs:
        stripe = column_li[(row, index)]
        if row == "n":
            cell.rect("li", Box(stripe.x0, stripe.y1, stripe.x1, jog.y1))
        else:
            cell.rect("li", Box(stripe.x0, jog.y0, stripe.x1, stripe.y0))
    pin_x = column_x[outputs[0][1]]
    cell.rect("mcon", Box.centred(pin_x, jog.cy, mcon, mcon))
    cell.pin(plan.output, "met1", Box.centred(pin_x, jog.cy, PIN_LONG, mcon + 2 * pdk.nm("met1.mcon")))

    # gate pads between the rows, drawn left of a single finger to clear the output
    output_x = column_x[outputs[-1][1]]
    for net, x in zip(plan.gates, finger_x):
        centre = x + plan.l // 2
        if len(plan.gates) == 1:
            centre = min(centre, output_x - PAD_TO_OUTPUT)
            centre = max(centre, x - half - pdk.nm("licon.poly") + grid)
        centre = (centre // grid) * grid
        cut = Box.centred(centre, pad_cy, size, size)
        cell.rect("licon", cut)
        cell.rect("poly", cut.grow(pdk.nm("licon.poly"), pdk.nm("licon.poly.one")))
        cell.rect("npc", cut.grow(pdk.nm("npc.licon")))
        cell.rect("li", cut.grow(0, li_one))
        cell.rect("mcon", Box.centred(centre, pad_cy, mcon, mcon))
        cell.pin(net, "met1", Box.centred(centre, pad_cy, PIN_LONG, mcon + 2 * pdk.nm("met1.mcon")))
    return cell


def snap_centre(left: int, right: int, grid: int) -> int:
    return ((left + right) // 2 // grid) * grid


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

    def directions(self) -> dict[str, str]:
        return {"A": "INPUT", "Y": "OUTPUT"}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    def circuit(self) -> Subckt:
        subckt = Subckt(self.name, self.ports)
        subckt.add(mos(self.pdk, "MN", N, ("Y", "A", "VSS", "VSS"), self.n))
        subckt.add(mos(self.pdk, "MP", P, ("Y", "A", "VDD", "VDD"), self.p))
        return subckt

    def layout(self) -> Cell:
        if self.n.l != self.p.l:
            raise GeometryError(f"{self.name}: N and P of one length only are drawn")
        end = column_widths(self.pdk, 3)[0]
        return draw_gate(self.pdk, self.name, GateDrawing(
            self.n.w.nm, self.p.w.nm, self.n.l.nm, ("VSS", "Y"), ("VDD", "Y"), ("A",), end))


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

    def directions(self) -> dict[str, str]:
        return {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    def layout(self) -> Cell:
        if self.n.l != self.p.l:
            raise GeometryError(f"{self.name}: N and P of one length only are drawn")
        return draw_gate(self.pdk, self.name, GateDrawing(
            self.n.w.nm, self.p.w.nm, self.n.l.nm, ("VSS", "Y", "VSS"), ("VDD", "X", "Y"),
            ("A", "B"), NOR_MIDDLE))


# ============================================================================
# clockgen
# ============================================================================

@dataclass
class GateRow:
    """Gates placed in one row by groups: each group's extent and one of its
    gates, each instance's placed pins, the via point of every signal pin by
    net, each output's via point, the VDD vias in the gaps and the row's end."""

    spans: list[tuple[int, int, Cell]]
    placed: dict[str, list[Pin]]
    points: dict[str, list[tuple[int, int]]]
    outputs: dict[str, tuple[int, int]]
    vdd_points: list[tuple[int, int]]
    row_x1: int


def draw_gate_row(cell: Cell, groups: list[list[str]], instances: dict[str, Instance],
                  drawn: dict[str, Cell], ports: dict[str, tuple[str, ...]]) -> GateRow:
    """The instances of groups in one row from x = 0 on shared VSS rails, each
    group on rails of one height and GROUP_GAP apart, the rails joined across
    each gap, VDD by a strap from the low rail to the high one with a via for
    its track, and a via1 on every signal pin, outputs raised by Y_RAISE."""
    pdk = cell.pdk
    grid = pdk.grid_nm
    pen = Pen(cell)
    via_reach = pdk.nm("via.size") // 2 + pdk.nm("met1.via.one")

    # gates, each group on rails of one height
    x = 0
    spans: list[tuple[int, int, Cell]] = []
    placed: dict[str, list[Pin]] = {}
    for group in groups:
        children = [drawn[instances[name].subckt] for name in group]
        heights = {(pin.box.y0, pin.box.y1) for child in children for pin in child.pins
                   if pin.net == "VDD"}
        if len(heights) != 1:
            raise GeometryError(f"{cell.name}: gates of one group on unlike VDD rails")
        x0 = x
        for name, child in zip(group, children):
            placed[name] = cell.place(child, x, 0)
            x += child.bbox().width
        spans.append((x0, x, children[0]))
        x += GROUP_GAP
    row_x1 = x - GROUP_GAP

    # pin points of every net; outputs via above their pins
    points: dict[str, list[tuple[int, int]]] = {}
    outputs: dict[str, tuple[int, int]] = {}
    for name, pins in placed.items():
        instance = instances[name]
        for pin in pins:
            net = instance.nets[ports[instance.subckt].index(pin.net)]
            if net in ("VDD", "VSS"):
                continue
            box = pin.box
            y = box.cy
            if pin.net == "Y":
                y = snap(box.cy + Y_RAISE, grid)
                cell.rect("met1", Box(box.cx - via_reach, box.cy, box.cx + via_reach,
                                      y + via_reach))
                outputs[net] = (box.cx, y)
            via1(pen, box.cx, y, met1_along_x=False, met2_along_x=False)
            points.setdefault(net, []).append((box.cx, y))

    # rails joined across the gaps, VDD by a strap from the low rail to the high one
    vdd_points = []
    for (_, left_x1, left), (right_x0, _, right) in zip(spans, spans[1:]):
        cell.rect("met1", Box(left_x1, 0, right_x0, RAIL_HEIGHT))
        rails = [next(pin.box for pin in child.pins if pin.net == "VDD")
                 for child in (left, right)]
        cell.rect("met1", Box(left_x1, min(rail.y0 for rail in rails), right_x0,
                              max(rail.y1 for rail in rails)))
        centre = snap((left_x1 + right_x0) // 2, grid)
        low_rail = min(rails, key=lambda rail: rail.y0)
        via1(pen, centre, low_rail.cy, met1_along_x=False, met2_along_x=False)
        vdd_points.append((centre, low_rail.cy))
        wells = [child.region("nwell").bbox() for child in (left, right)]
        well_y0, well_y1 = max(well.bottom for well in wells), min(well.top for well in wells)
        if well_y1 <= well_y0:
            raise GeometryError(f"{cell.name}: nwells of neighbouring groups do not meet")
        cell.rect("nwell", Box(left_x1, well_y0, right_x0, well_y1))
    return GateRow(spans, placed, points, outputs, vdd_points, row_x1)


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

    def directions(self) -> dict[str, str]:
        return {"CLK": "INPUT",
                **{net: "OUTPUT" for net in ("P1", "P1B", "P1E", "P1EB", "P2", "P2B")}}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    def groups(self) -> list[list[str]]:
        """Instances left to right in three groups: the NOR pair with P2's own
        path up to its drivers, the six drivers, and the feedback chains."""
        p2_path = [f"DP2_{index}" for index in range(self.p2_slow)]
        feedback = ([f"DL1_{index}" for index in range(self.p1_stages)]
                    + [f"DL2_{index}" for index in range(self.p2_stages)])
        return [["ICLK", "N1", "N2", *p2_path, "I2A", "I2B"],
                ["I2C", "I2D", "I1A", "I1B", "I1C", "I1D"],
                feedback]

    def layout(self) -> Cell:
        """One row of gates on common rails, its groups of unlike height
        joined at the gaps, met3 tracks over the row and a P+ ring round it.

        Every pin reaches its net's track by a met2 drop. The phases leave
        by met2 on the top edge, each beside its complement, and CLK by its
        track on the left edge.
        """
        pdk = self.pdk
        grid = pdk.grid_nm
        cell = Cell(pdk, self.name)
        pen = Pen(cell)
        circuit = self.circuit()
        instances = {instance.name: instance for instance in circuit.instances}
        drawn = {gate.name: gate.layout() for gate in (self.gate, self.nor, self.slow, self.driver)}
        ports = {gate.name: gate.ports for gate in (self.gate, self.nor, self.slow, self.driver)}
        drop = pdk.nm("met2.width")

        row = draw_gate_row(cell, self.groups(), instances, drawn, ports)
        spans, points, outputs, vdd_points, row_x1 = (row.spans, row.points, row.outputs,
                                                      row.vdd_points, row.row_x1)

        # guard ring box: the row, the tracks and their margins
        ring = tap_ring_width(pdk)
        inner_x0, inner_x1 = -RING_SIDE, row_x1 + RING_SIDE
        outer_x0 = inner_x0 - ring

        # tracks: nets sharing one where their spans leave room, VDD on top
        half = (pdk.nm("via2.size") + 2 * pdk.nm("met3.via2")) // 2
        shortest = -(-pdk.nm("met3.area") // (2 * half))
        segments: dict[str, tuple[int, int]] = {}
        for net, xy in points.items():
            low = outer_x0 if net == "CLK" else min(px for px, _ in xy) - half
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
        segments["VDD"] = (vdd_points[0][0] - half, vdd_points[-1][0] + half)
        points["VDD"] = vdd_points
        track_y = {net: FIRST_TRACK + index * pitch for net, index in level.items()}
        top = max(track_y.values()) + half
        top = max(top, max(child.bbox().height for _, _, child in spans))
        inner = Box(inner_x0, -RING_BELOW, inner_x1, snap(top + RING_ABOVE + grid - 1, grid))
        outer_y1 = inner.y1 + ring

        # drops to the tracks, phases on to the top edge
        for net, xy in points.items():
            y_track = track_y[net]
            for px, py in xy:
                if py >= y_track:
                    raise GeometryError(f"{self.name}: pin of {net} above its track")
                if (px, py) == outputs.get(net) and net in self.ports:
                    cell.pin(net, "met2", Box(px - drop // 2, py, px + drop // 2, outer_y1))
                else:
                    cell.rect("met2", Box(px - drop // 2, py, px + drop // 2, y_track))
                via2(pen, px, y_track, met2_along_x=False)
            low, high = segments[net]
            box = Box(low, y_track - half, high, y_track - half + 2 * half)
            if net in ("CLK", "VDD"):
                cell.pin(net, "met3", box)
            else:
                cell.rect("met3", box)

        # ring round the block, tied to the VSS rails along the bottom, VSS pin over the rails
        draw_tap_ring(pen, inner, N)
        cell.rect("met1", Box(0, inner.y0, row_x1, RAIL_HEIGHT))
        cell.pin("VSS", "met2", Box(0, 0, row_x1, RAIL_HEIGHT))
        for centre in fill_line(0, row_x1, pdk.nm("via.size"), 2000, grid):
            via1(pen, centre, RAIL_HEIGHT // 2)
        cell.place_origin()
        return cell


def clock_cells(pdk: Pdk) -> Clockgen:
    """The clock generator at the sizes the stage uses."""
    gate = Inverter(pdk)
    slow = Inverter(pdk, MosUnit(um(0.42), um(0.5)), MosUnit(um(0.84), um(0.5)), name="inv_slow")
    driver = Inverter(pdk, MosUnit(um(2), um(0.15)), MosUnit(um(4), um(0.15)), name="inv_drive")
    return Clockgen(pdk, gate, Nor2(pdk), slow, driver)
