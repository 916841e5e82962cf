# ----------------------------------------------------------------------------
# stage.py : the whole residue stage
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

import klayout.db as kdb

from .clock import Clockgen, clock_cells
from .devices import Pen, snap, via2, via3
from .geometry import Box, Cell, GeometryError
from .netlist import Instance, Subckt
from .ota import Bias, Ota, circuit_cells
from .pdk import Pdk
from .primitives import default_cells
from .route import track, track_pitch, track_width
from .sampler import SIDE_GAP, CapArray, Sampler, sampler_cells
from .subadc import Dac, SubAdc, subadc_cells
from .units import UnitError
from .views import Drawable

# Stage drawing, in nm
EDGE_GAP     = 6000     # boundary to the blocks, the pins' and decisions' columns in between
BLOCK_GAP    = 2000     # ring to ring between blocks side by side
CHANNEL_GAP  = 1200     # a block to the nearest level of a channel
STRIP_GAP    = 4500     # clock generator to the DAC, the DAC's input columns between
TURN_GAP     = 1200     # sub-ADC's edge to the first turn of its decisions
SENSE_GAP    = 1000     # OTA's ring to the sense lines
PIN_LENGTH   = 1000     # pin shape at a line's boundary end

# bottom channel: the digital strip's phases and level controls, and the
# analog rails from the supply pins
BOTTOM_NETS = ("HI", "HIB", "LO", "LOB", "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "UP", "UPB",
               "MID", "MIDB", "DN", "DNB", "VSS", "VDD")
# the sub-ADC's nets from the sampler's left channel
SUBADC_NETS = ("VSS", "VDD", "VREFP", "VREFN", "VCMI", "P2", "P1EB")
# top channel: the bias lines and VCM between the sampler and the OTA
TOP_NETS = ("VCM", "VSS", "VDD", "VBNC", "VBN", "VBPC", "VBP")


# ============================================================================
# stage
# ============================================================================

@dataclass(frozen=True)
class Stage:
    """The whole residue stage: clocks, bias, sampler, OTA, sub-ADC and DAC.

    The OTA takes SUMN on its VINP and SUMP on its VINN, so that each
    side's C2 flips onto the output that the other summing node drives, and
    VOUTP follows VINP. The OTA's CMFB senses the outputs where the sampler's
    flip switches join them.
    """

    pdk: Pdk
    bias: Bias
    ota: Ota
    clock: Clockgen
    sampler: Sampler
    subadc: SubAdc
    dac: Dac
    name: str = "stage"

    ports: ClassVar[tuple[str, ...]] = (
        "VINP", "VINN", "VOUTP", "VOUTN", "D1", "D0", "CLK", "IBIAS", "VREFP", "VREFN", "VCM",
        "VCMI", "VDD", "VSS")

    # the sampler's halves as the extracted stage names them: its outputs
    # are the stage's, its inner nets carry the instance's prefix
    @staticmethod
    def stage_net(net: str) -> str:
        if net in ("OUTP", "OUTN"):
            return "V" + net
        if net in Sampler.ports or net in ("SUMP", "SUMN"):
            return net
        return "XSMP_" + net

    def mirror_nets(self) -> dict[str, str]:
        mirror = {self.stage_net(net): self.stage_net(image)
                  for net, image in self.sampler.mirror_nets.items()}
        return {**mirror, **{net: net for net in ("P1", "P1B", "P2", "P2B", "VBN", "VBNC", "VBP",
                                                   "VBPC")}}

    def coupling_parts(self) -> tuple[tuple[str, str], ...]:
        """The sampler's parts, less each input's total to VSS: in the stage
        that total holds the sub-ADC's branch too, and the sampler's own is
        judged on the sampler alone."""
        return tuple((self.stage_net(a), self.stage_net(b))
                     for a, b in self.sampler.coupling_parts if (a, b) != ("VINN", "VSS"))

    def blocks(self) -> tuple[Bias, Ota, Clockgen, Sampler, SubAdc, Dac]:
        return self.bias, self.ota, self.clock, self.sampler, self.subadc, self.dac

    def next_stage_ff(self) -> float:
        """Load of each output that the next stage gives: its sampling capacitance
        and its sub-ADC's two networks, nominal, in fF."""
        return self.sampler.side_ff() + 2 * self.subadc.four_c_ff()

    def circuit(self) -> Subckt:
        subckt = Subckt(self.name, self.ports)
        subckt.children += [block.circuit() for block in self.blocks()]
        supply = ("VDD", "VSS")
        phases = ("P1", "P1B", "P1E", "P1EB", "P2", "P2B")
        levels = ("UP", "UPB", "MID", "MIDB", "DN", "DNB")
        decisions = ("HI", "HIB", "LO", "LOB")
        rows: list[tuple[str, Bias | Ota | Clockgen | Sampler | SubAdc | Dac,
                         tuple[str, ...]]] = [
            ("CLK", self.clock, ("CLK", *phases, *supply)),
            ("BIAS", self.bias, ("IBIAS", "VBN", "VBNC", "VBP", "VBPC", *supply)),
            ("SMP", self.sampler, ("VINP", "VINN", "SUMP", "SUMN", "VOUTP", "VOUTN", "VCMI",
                                   "VCM", "VREFP", "VREFN", *phases, *levels, *supply)),
            ("OTA", self.ota, ("SUMN", "SUMP", "VOUTP", "VOUTN", "VOUTP", "VOUTN", "VCM", "VBN",
                               "VBNC", "VBP", "VBPC", "P1", "P1B", "P2", "P2B", *supply)),
            ("ADC", self.subadc, ("VINP", "VINN", "VREFP", "VREFN", "VCMI", "P1EB", "P2",
                                  *decisions, *supply)),
            ("DAC", self.dac, (*decisions, "P2B", *levels, "D1", "D0", *supply)),
        ]
        for name, block, pins in rows:
            if len(pins) != len(block.ports):
                raise UnitError(f"{self.name}: {len(pins)} nets for the "
                                f"{len(block.ports)} ports of {block.name}")
            subckt.instances.append(Instance(name, block.name, pins))
        return subckt

    def directions(self) -> dict[str, str]:
        inputs = ("VINP", "VINN", "CLK", "IBIAS", "VREFP", "VREFN", "VCM", "VCMI")
        return {**{net: "INPUT" for net in inputs},
                **{net: "OUTPUT" for net in ("VOUTP", "VOUTN", "D1", "D0")}}

    def uses(self) -> dict[str, str]:
        return {"VDD": "POWER", "VSS": "GROUND"}

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------
    # The sampler and the OTA share one axis, the N half above it. The digital
    # strip lies along the bottom edge under a channel of met4 levels that
    # carries the phases, the level controls and the analog rails to the
    # blocks' met3 lines, which come down to it. The bias sits above the OTA
    # over a second channel. Every block keeps its own ring.

    def layout(self) -> Cell:
        pdk = self.pdk
        grid = pdk.grid_nm
        cell = Cell(pdk, self.name)
        pen = Pen(cell)
        pitch = track_pitch(pen)
        half = track_width(pen) // 2
        blocks = (self.sampler, self.ota, self.bias, self.clock, self.dac, self.subadc)
        drawn = {block.name: block.layout() for block in blocks}
        size = {name: child.bbox() for name, child in drawn.items()}
        sampler, ota, bias = self.sampler.name, self.ota.name, self.bias.name
        clock, dac, subadc = self.clock.name, self.dac.name, self.subadc.name

        def local(name: str, net: str, upper: bool = False) -> Box:
            boxes = [pin.box for pin in drawn[name].pins if pin.net == net]
            if not boxes:
                raise GeometryError(f"{self.name}: {name} has no pin {net}")
            return max(boxes, key=lambda box: box.y1) if upper else min(boxes,
                                                                        key=lambda box: box.y0)

        # placement
        s_axis = snap((local(sampler, "SUMP").cy + local(sampler, "SUMN").cy) // 2, grid)
        o_axis = snap((local(ota, "VINP").cy + local(ota, "VINN").cy) // 2, grid)
        x_sampler = EDGE_GAP
        x_ota = x_sampler + size[sampler].width + BLOCK_GAP
        x_clock = x_sampler
        x_dac = x_clock + size[clock].width + STRIP_GAP
        y_strip = EDGE_GAP
        strip_top = y_strip + max(size[clock].height, size[dac].height)
        first = snap(strip_top + CHANNEL_GAP + half, grid)
        bottom = {net: first + index * pitch for index, net in enumerate(BOTTOM_NETS)}
        axis = max(bottom.values()) + half + CHANNEL_GAP + max(s_axis, o_axis)
        y_sampler, y_ota = axis - s_axis, axis - o_axis
        block_top = max(y_sampler + size[sampler].height, y_ota + size[ota].height)
        first = snap(block_top + CHANNEL_GAP + half, grid)
        top = {net: first + index * pitch for index, net in enumerate(TOP_NETS)}
        y_bias = max(top.values()) + half + CHANNEL_GAP
        x_bias = x_ota + local(ota, "VDD", True).cx - pitch - local(bias, "VBP").cx
        y_top = y_bias + size[bias].height + CHANNEL_GAP
        x_subadc = x_sampler + local(sampler, "VINP").x1 + SIDE_GAP
        y_subadc = snap(axis - size[subadc].height // 2, grid)
        room = (self.sampler.subadc_room[0].nm, self.sampler.subadc_room[1].nm)
        if size[subadc].width > room[0] or size[subadc].height + 2 * (TURN_GAP + pitch) > room[1]:
            raise GeometryError(f"{self.name}: the sampler's room {room} does not hold the "
                                f"sub-ADC and its decisions' turns")
        origins = {sampler: (x_sampler, y_sampler), ota: (x_ota, y_ota),
                   bias: (x_bias, y_bias), clock: (x_clock, y_strip), dac: (x_dac, y_strip),
                   subadc: (x_subadc, y_subadc)}
        for name, (x, y) in origins.items():
            cell.place(drawn[name], x, y)

        def at(name: str, net: str, upper: bool = False) -> Box:
            x, y = origins[name]
            return local(name, net, upper).shifted(x, y)

        def mid(box: Box) -> int:
            return snap(box.cy, grid)

        def level(y: int, xs: list[int]) -> None:
            pen.rect("met4", Box(min(xs) - half, y - half, max(xs) + half, y + half))
            for x in xs:
                via3(pen, x, y)

        def rise(box: Box, y: int) -> None:
            """A block's met2 pin on up to a met3 line at y."""
            x = box.cx
            y_via = box.y1 - pdk.nm("met2.via2.one") - pdk.nm("via2.size") // 2
            via2(pen, x, y_via, met2_along_x=False)
            track(pen, x, y_via, y)

        # The decisions leave the sub-ADC at its top (HI) and bottom (LO)
        # edges, turn over the sampler's channel on met4 in the room's gaps
        # and come down a column each along the left edge.
        margin_x = {net: x_sampler - (3 + index) * pitch
                    for index, net in enumerate(("HI", "HIB", "LO", "LOB"))}
        margin_top: dict[str, int] = {}
        for upward, pair in ((True, ("HIB", "HI")), (False, ("LO", "LOB"))):
            for index, net in enumerate(pair):
                pin = at(subadc, net)
                edge = y_subadc + size[subadc].height if upward else y_subadc
                y = edge + (TURN_GAP + index * pitch) * (1 if upward else -1)
                track(pen, pin.cx, y, pin.y1 - half if upward else pin.y0 + half)
                via3(pen, pin.cx, y)
                pen.rect("met4", Box(margin_x[net] - half, y - half, pin.cx + half, y + half))
                via3(pen, margin_x[net], y)
                margin_top[net] = y

        # bottom channel: decisions, phases, level controls and the analog rails
        pins_x = {"VSS": x_sampler - 2 * pitch, "VDD": x_sampler - pitch}
        inputs = sorted(self.dac.inputs, key=lambda net: -at(dac, net).y0)
        for net, y in bottom.items():
            xs = []
            if net in margin_x:
                track(pen, margin_x[net], y, margin_top[net])
                xs.append(margin_x[net])
            else:
                line = at(sampler, net)
                xs.append(line.cx)
                track(pen, line.cx, y, line.y0 + half)
            if net in ("P1", "P1B", "P2", "P2B", "VDD", "VSS"):
                line = at(ota, net)
                xs.append(line.cx)
                track(pen, line.cx, y, line.y0 + half)
            if net in self.clock.ports[1:7]:
                box = at(clock, net)
                rise(box, y)
                xs.append(box.cx)
            if net in self.dac.levels:
                box = at(dac, net)
                rise(box, y)
                xs.append(box.cx)
            if net in pins_x:
                pen.rect("met3", Box(pins_x[net] - half, 0, pins_x[net] + half, y + half))
                cell.pin(net, "met3", Box(pins_x[net] - half, 0, pins_x[net] + half,
                                          PIN_LENGTH))
                xs.append(pins_x[net])
            if net in inputs:
                # the highest input turns nearest the DAC
                box = at(dac, net)
                x = x_dac - (1 + inputs.index(net)) * pitch
                pen.rect("met3", Box(x - half, box.y0, box.x0 + half, box.y1))
                track(pen, x, mid(box), y)
                xs.append(x)
            level(y, xs)

        # the digital strip's rails, apart from the analog ones up to the pins
        rail = at(clock, "VSS")
        x = pins_x["VSS"]
        via2(pen, x, mid(rail))
        far = at(dac, "VSS")
        pen.rect("met2", Box(x, rail.y0, far.x0 + half, rail.y1))
        vdd_clock, vdd_dac = at(clock, "VDD"), at(dac, "VDD")
        points = [(pins_x["VDD"], mid(vdd_clock)), (vdd_clock.x0 + half, mid(vdd_clock)),
                  (vdd_dac.x0 + half, mid(vdd_dac))]
        for x, y in points:
            via3(pen, x, y)
        pen.rect("met4", Box(pins_x["VDD"] - half, mid(vdd_clock) - half, vdd_dac.x0 + 2 * half,
                             mid(vdd_dac) + half))

        # top channel: bias lines and VCM; references and IBIAS on to the top edge
        for net, y in top.items():
            line = at(ota, net, upper=True)
            track(pen, line.cx, line.y1 - half, y)
            xs = [line.cx]
            if net == "VCM":
                xs.append(at(sampler, net, upper=True).cx)
            else:
                source = at(bias, net)
                track(pen, source.cx, y, source.y0 + half)
                xs.append(source.cx)
            level(y, xs)
        for name, net in ((sampler, "VREFP"), (sampler, "VREFN"), (sampler, "VCM"),
                          (sampler, "VCMI"), (bias, "IBIAS")):
            line = at(name, net, upper=True)
            pen.rect("met3", Box(line.x0, line.y1 - half, line.x1, y_top))
            cell.pin(net, "met3", Box(line.x0, y_top - PIN_LENGTH, line.x1, y_top))

        # sub-ADC: each input from the sampler's input line, the supplies,
        # references and clocks from the sampler's left channel, each on met4
        # where the sub-ADC has none between its edge and the pin
        used: list[int] = []
        metal = drawn[subadc].region("met4")
        metal.merge()
        cuts = drawn[subadc].region("via3")
        # The inputs are fed at their pins' outer ends, and every other feed
        # between them, so that no feed crosses an input line. The shortest
        # pins go first, as they have the fewest places.
        between = (0, size[subadc].height)
        others = sorted(SUBADC_NETS, key=lambda net: at(subadc, net).height)
        for net in ("VINP", *others):
            pin = at(subadc, net)
            low = max(pin.y0 + half - y_subadc, between[0])
            high = min(pin.y1 - half - y_subadc, between[1])
            own = cuts & kdb.Region(local(subadc, net).kdb())
            taken = [y - y_subadc for y in used]
            prefer = low if net == "VINP" else (low + high) // 2
            # a pin that has its own via3 takes the feed at one of them
            ends = sorted({snap(cut.bbox().center().y, grid) for cut in own.each()},
                          key=lambda y: abs(y - prefer))
            ends = [y for y in ends if low <= y <= high
                    and all(abs(y - other) >= pitch for other in taken)]
            if ends:
                y = ends[0] + y_subadc
                new_cut = False
            else:
                window = metal.not_interacting(own).sized(pdk.nm("met4.space") + half) & \
                    kdb.Region(Box(0, 0, pin.x1 - x_subadc + half, size[subadc].height).kdb())
                for other in taken:
                    window.insert(Box(0, other - pitch + 1, size[subadc].width,
                                      other + pitch - 1).kdb())
                y = _free(window, low, high, grid, prefer) + y_subadc
                new_cut = True
            if net == "VINP":
                between = (y - y_subadc + pitch, 2 * axis - y - y_subadc - pitch)
            nets = [(net, y)]
            if net == "VINP":
                nets.append(("VINN", 2 * axis - y))
            for name, y in nets:
                target, line = at(subadc, name), at(sampler, name)
                if not target.y0 + half <= y <= target.y1 - half:
                    raise GeometryError(f"{self.name}: {name} of the sub-ADC has no room "
                                        f"for its feed at {y}")
                if not line.y0 <= y <= line.y1:
                    track(pen, line.cx, y, line.y1 - half if y > line.y1 else line.y0 + half)
                via3(pen, line.cx, y)
                if new_cut:
                    via3(pen, target.cx, y)
                pen.rect("met4", Box(line.cx - half, y - half, target.cx + half, y + half))
                used.append(y)

        # summing nodes: met4 from the sampler's edge, a jog in the gap, on to
        # the OTA's input lines
        x_jog = snap((x_sampler + size[sampler].width + x_ota) // 2, grid)
        for summing, vin in (("SUMN", "VINP"), ("SUMP", "VINN")):
            start, end = at(sampler, summing), at(ota, vin)
            pen.rect("met4", Box(start.x0, start.y0, x_jog + half, start.y1))
            pen.rect("met4", Box(x_jog - half, min(mid(start), mid(end)) - half, x_jog + half,
                                 max(mid(start), mid(end)) + half))
            pen.rect("met4", Box(x_jog - half, mid(end) - half, end.x0 + 2 * half, mid(end) + half))
            cell.label(summing, "met4", Box(start.x0, start.y0, x_jog + half, start.y1))

        # Labels in this cell on the inner nets that the stage benches hold
        # or read, since an extraction under a planted fault keeps the top
        # cell's labels only. The OTA's CMFB net takes the name that the
        # extraction of the whole stage gives it.
        cell.label("VBN", "met4", Box(at(ota, "VBN", True).cx - half, top["VBN"] - half,
                                      at(ota, "VBN", True).cx + half, top["VBN"] + half))
        cell.label("P2", "met4", Box(at(sampler, "P2").cx - half, bottom["P2"] - half,
                                     at(sampler, "P2").cx + half, bottom["P2"] + half))
        x, y = _text_point(drawn[ota], "CMFB", "met3")
        cell.label("XOTA_CMFB", "met3", Box.centred(x + origins[ota][0], y + origins[ota][1],
                                                    2 * half, 2 * half))

        # outputs: met4 back to the sampler's output tracks, clear of the switch
        # banks' summing stubs, met3 out to the right edge, and each sense
        # line beside the OTA from the other half down or up to its output
        space = pdk.nm("met4.space")
        x_sense = x_ota + size[ota].width + SENSE_GAP
        x_right = x_sense + 2 * pitch + CHANNEL_GAP
        for index, (output, sampled, sense) in enumerate((("VOUTP", "OUTP", "SENSEP"),
                                                          ("VOUTN", "OUTN", "SENSEN"))):
            sign = -1 if index == 0 else 1
            line, pin = at(sampler, sampled), at(ota, output)
            x0, y0 = origins[sampler]
            beside = Box(line.x0 - x0, 0, size[sampler].width, s_axis) if sign < 0 else \
                Box(line.x0 - x0, s_axis, size[sampler].width, size[sampler].height)
            found = drawn[sampler].region("met4") & kdb.Region(beside.kdb())
            if found.is_empty():
                raise GeometryError(f"{self.name}: no summing stubs beside {sampled}")
            edge = found.bbox().bottom if sign < 0 else found.bbox().top
            clear = y0 + edge + sign * (space + half)
            inner = pin.y1 - half if sign < 0 else pin.y0 + half
            y = snap(min(clear, inner) if sign < 0 else max(clear, inner), grid)
            track(pen, line.cx, y, mid(line))
            via3(pen, line.cx, y)
            via3(pen, pin.cx, y)
            pen.rect("met4", Box(line.cx - half, y - half, x_right - PIN_LENGTH // 2 + half,
                                 y + half))
            via3(pen, x_right - PIN_LENGTH // 2, y)
            cell.pin(output, "met3", Box(x_right - PIN_LENGTH, y - half, x_right, y + half))

            # the OTA's right column of tracks lies between the sense pin and
            # the edge, so the tap leaves on met4 where that layer is free
            tap = at(ota, sense)
            x = x_sense + index * pitch
            blocked = drawn[ota].region("met4").sized(space + half) & kdb.Region(
                Box(tap.x0 - x_ota, 0, size[ota].width, size[ota].height).kdb())
            tap_y = _free(blocked, tap.y0 + half - y_ota, tap.y1 - half - y_ota, grid) + y_ota
            via3(pen, tap.cx, tap_y)
            pen.rect("met4", Box(tap.cx - half, tap_y - half, x + half, tap_y + half))
            via3(pen, x, tap_y)
            track(pen, x, tap_y, y)
            via3(pen, x, y)

        # inputs: met4 from the left edge over the sampler's channel
        for net in ("VINP", "VINN"):
            line = at(sampler, net)
            y = snap(mid(line), grid)
            cell.pin(net, "met3", Box(0, y - half, PIN_LENGTH, y + half))
            via3(pen, PIN_LENGTH // 2, y)
            via3(pen, line.cx, y)
            pen.rect("met4", Box(PIN_LENGTH // 2 - half, y - half, line.cx + half, y + half))

        # clock in and codes out along the bottom edge
        clk = at(clock, "CLK")
        x = clk.x0 + half
        pen.rect("met3", Box(x - half, 0, x + half, clk.y1))
        cell.pin("CLK", "met3", Box(x - half, 0, x + half, PIN_LENGTH))
        for net in self.dac.codes:
            code = at(dac, net)
            cell.pin(net, "met2", Box(code.x0, 0, code.x1, code.y0 + PIN_LENGTH))
        return cell


def _text_point(cell: Cell, text: str, layer: str) -> tuple[int, int]:
    """Where a drawn cell labels one of its inner nets."""
    texts = cell.layout.layer(*cell.pdk.layer(f"{layer}.label"))
    for shape in cell.cell.shapes(texts).each():
        if shape.is_text() and shape.text_string == text:
            return shape.text_pos.x, shape.text_pos.y
    raise GeometryError(f"{cell.name}: no {layer} label {text}")


def _free(blocked: kdb.Region, low: int, high: int, grid: int,
          prefer: int | None = None) -> int:
    """The y in low to high nearest prefer (its middle unless given) that no
    blocked shape covers."""
    middle = snap((low + high) // 2 if prefer is None else prefer, grid)
    spans = sorted((box.bottom, box.top) for box in (shape.bbox() for shape in blocked.each()))
    for y in sorted(range(snap(low, grid), high + 1, grid), key=lambda y: abs(y - middle)):
        if not any(bottom <= y <= top for bottom, top in spans):
            return y
    raise GeometryError(f"no free met4 between {low} and {high}")


def stage_cells(pdk: Pdk) -> Stage:
    """The stage from the cells at the sizes it uses."""
    bias, ota = circuit_cells(pdk)
    subadc, dac = subadc_cells(pdk)
    return Stage(pdk, bias, ota, clock_cells(pdk), sampler_cells(pdk), subadc, dac)


def drawn_cells(pdk: Pdk) -> list[Drawable]:
    """Every cell that the library draws for the kit, at the sizes the stage uses."""
    sampler = sampler_cells(pdk)
    cells: list[Drawable] = [*default_cells(pdk), CapArray(pdk, sampler.unit, sampler.units),
                             sampler.input_switch, subadc_cells(pdk)[0].comparator]
    if pdk.drawable:
        cells += [*circuit_cells(pdk), clock_cells(pdk), sampler, *subadc_cells(pdk),
                  stage_cells(pdk)]
    return cells
