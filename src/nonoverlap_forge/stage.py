# ----------------------------------------------------------------------------
# stage.py : the whole residue stage
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from .clock import Clockgen, clock_cells
from .netlist import Instance, Subckt
from .ota import Bias, Ota, circuit_cells
from .pdk import Pdk
from .primitives import default_cells
from .sampler import CapArray, Sampler, sampler_cells
from .subadc import Dac, SubAdc, subadc_cells
from .units import UnitError
from .views import Drawable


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
        cells += [*circuit_cells(pdk), clock_cells(pdk), sampler, *subadc_cells(pdk)]
    return cells
