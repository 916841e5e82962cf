# ----------------------------------------------------------------------------
# cli.py : nonoverlap-forge command line
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import sys
from collections.abc import Callable
from pathlib import Path

from . import pdk as pdks
from .benches import BenchError, render
from .checks import RingError, check_cell
from .devices import mim_wl_ff
from .measure import (MeasureError, boost_figures, capgain_figures, caparray_figures,
                      clock_figures, comparator_figures, dac_figures, gain_figures,
                      headroom_figures, hold_figures, kickback_figures, ktc_figures, loop_figures,
                      ota_dc_figures, read_extracted, read_raw, sampler_figures, settling_figures,
                      startup_figures, subadc_figures, summing_budget_figures, supply_figures,
                      symmetry_figures, table_figures)
from .netlist import to_spice
from .ota import circuit_cells
from .plot import PlotError, layer_properties, plot
from .primitives import DiffPairCC, size_set, size_set_toml, sweep_set
from .sampler import BootstrapSwitch, CapArray, sampler_cells
from .stage import drawn_cells, stage_cells
from .subadc import SubAdc
from .units import um
from .views import build, write_circuits


def views(args: argparse.Namespace) -> int:
    pdk = pdks.get(args.pdk)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    drawn: set[str] = set()
    if pdk.drawable:
        cells = drawn_cells(pdk)
        drawn = {cell.name for cell in cells}
        summary = build(cells, out)
        print(f"{pdk.name}: {len(summary)} cells in {out}")
        print(f"  {'cell':<14} {'width um':>9} {'height um':>10}  ports")
        for name, width, height, ports in summary:
            print(f"  {name:<14} {width:>9.3f} {height:>10.3f}  {' '.join(ports)}")
        sizes = build(size_set(pdk), out)
        (out / "size_set.toml").write_text(size_set_toml(pdk))
        print(f"  {len(sizes)} cells of the size set, listed in {out / 'size_set.toml'}")
    else:
        print(f"{pdk.name}: no cells drawn yet")
    if not pdk.circuits:
        return 0
    stage = stage_cells(pdk)
    bias, ota, clock, sampler, subadc, dac = stage.blocks()
    blocks = [block for block in (bias, ota, clock, sampler.input_switch, sampler,
                                  subadc.comparator, subadc, dac, stage)
              if block.name not in drawn]
    write_circuits(blocks, out)
    for block in blocks:
        print(f"  {block.name:<16} {'schematic only':>18}  {' '.join(block.ports)}")
    if args.benches:
        written = render(pdk, ota, bias, Path(args.benches), out / "benches")
        print(f"  {len(written)} benches in {out / 'benches'}")
    return 0


def pair_schematic(args: argparse.Namespace) -> int:
    pair = DiffPairCC(pdks.get(args.pdk), finger_w=um(args.finger_w), l=um(args.l),
                      fingers=args.fingers)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(to_spice(pair.circuit(), f"diffpair_cc, {args.fingers} fingers "
                                       f"of {args.finger_w} um by {args.l} um per side"))
    return 0


def size_set_entries(args: argparse.Namespace) -> int:
    pdk = pdks.get(args.pdk)
    if not pdk.drawable:
        raise pdks.PdkError(f"{pdk.name}: no cells drawn yet, so no size set")
    text = size_set_toml(pdk)
    if args.out:
        Path(args.out).write_text(text)
    else:
        print(text, end="")
    return 0


def sweep(args: argparse.Namespace) -> int:
    """Views of the wider sweep and a signoff configuration that lists them."""
    pdk = pdks.get(args.pdk)
    if not pdk.drawable:
        raise pdks.PdkError(f"{pdk.name}: no cells drawn yet, so no sweep")
    out = Path(args.out)
    cells = sweep_set(pdk)
    build(cells, out)
    lines = [f"# Sweep of the drawn primitives on {pdk.name}, outside CI; written by",
             f"# 'nonoverlap-forge sweep --pdk {pdk.name} --out {out}'.",
             f'include = "signoff/stage-{pdk.name}.limits.toml"', "", "[library]",
             "cells = []", f'layout = "{out}/gds/{{cell}}.gds"',
             f'schematic = "{out}/spice/{{cell}}.spice"', f'lef = ["{out}/lef/{{cell}}.lef"]']
    for cell in cells:
        lines += ["", "[[cell]]", f'name = "{cell.name}"', f'ports = "{" ".join(cell.ports)}"']
    (out / "sweep.toml").write_text("\n".join(lines) + "\n")
    print(f"{pdk.name}: {len(cells)} cells of the sweep in {out}, listed in {out / 'sweep.toml'}")
    return 0


# the post command's benches whose figures come from the run log's raw lines
# alone, and those that read the run folder's files
FROM_RAW: dict[str, Callable[[dict[str, list[list[float | str]]]], dict[str, float]]] = {
    "ota_dc": ota_dc_figures, "ktc": ktc_figures, "comparator": comparator_figures,
    "dac": dac_figures, "gain": gain_figures, "settling": settling_figures,
    "supply": supply_figures, "table": table_figures, "startup": startup_figures}
FROM_FOLDER: dict[str, Callable[[Path], dict[str, float]]] = {
    "clockgen": clock_figures, "sampler": sampler_figures, "kickback": kickback_figures}


def post(args: argparse.Namespace) -> int:
    # the raw value, before Path("") becomes the current folder
    given = args.dir or os.environ.get("SIGNOFF_DIR", "")
    if not given:
        raise MeasureError("no run folder: set SIGNOFF_DIR or --dir")
    folder = Path(given)
    if not (folder / "run.log").is_file():
        raise MeasureError(f"no run.log in '{folder}' (set SIGNOFF_DIR or --dir)")
    raw = read_raw((folder / "run.log").read_text(errors="replace"))
    notes: list[str] = []
    if args.bench in FROM_RAW:
        figures = FROM_RAW[args.bench](raw)
    elif args.bench in FROM_FOLDER:
        figures = FROM_FOLDER[args.bench](folder)
    elif args.bench == "capgain":
        # the run's cells.spice holds the extracted stage that signoff simulated
        if not args.pdk:
            raise MeasureError("capgain needs --pdk for the MIM model")
        pdk = pdks.get(args.pdk)
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise MeasureError(f"no cells.spice in '{folder}'")
        extracted = read_extracted(cells.read_text(errors="replace"), pdk.mim)
        figures = capgain_figures(raw, extracted, lambda w, l: mim_wl_ff(pdk, w, l))
    elif args.bench == "loop":
        figures = loop_figures(folder)
        figures.update(hold_figures(raw))
    else:
        figures, notes = headroom_figures(raw)
        figures.update(hold_figures(raw))
    for note in notes:
        print(f"least margin, {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def extracted_netlist(args: argparse.Namespace) -> Path:
    """The --netlist file, or else $SIGNOFF_NETLIST, through which signoff
    hands a bench the cell's extracted netlist."""
    source = args.netlist if args.netlist is not None else os.environ.get("SIGNOFF_NETLIST")
    if not source:
        raise MeasureError("no extracted netlist (set SIGNOFF_NETLIST or --netlist)")
    path = Path(source)
    if not path.is_file():
        raise MeasureError(f"no extracted netlist at '{path}'")
    return path


def caps(args: argparse.Namespace) -> int:
    """Figures of a drawn cell's capacitors from its extracted netlist."""
    pdk = pdks.get(args.pdk)
    path = extracted_netlist(args)
    cells = {cell.name: cell for cell in drawn_cells(pdk)}
    cell = cells.get(args.cell)
    extracted = read_extracted(path.read_text(errors="replace"), pdk.mim)

    def model(w: float, l: float) -> float:
        return mim_wl_ff(pdk, w, l)

    if isinstance(cell, CapArray):
        hand = cell.units * cell.unit.um ** 2 * pdk.mim_ff_um2
        figures = caparray_figures(extracted, model, hand, drawn_ratio=1.0)
    elif isinstance(cell, BootstrapSwitch):
        hand = cell.boost.um ** 2 * pdk.mim_ff_um2
        figures = boost_figures(extracted, model, hand, cell.switch_gate_ff())
    elif isinstance(cell, SubAdc):
        hand = cell.unit.um ** 2 * pdk.mim_ff_um2
        figures = subadc_figures(extracted, model, hand, float(cell.three_units()),
                                 (float(pdk.vrefp), float(pdk.vrefn), float(pdk.vcmi)))
    else:
        raise MeasureError(f"no capacitor figures for cell '{args.cell}'")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def symmetry(args: argparse.Namespace) -> int:
    """Coupling parts of a cell's two halves from its extracted netlist."""
    pdk = pdks.get(args.pdk)
    path = extracted_netlist(args)
    _, ota = circuit_cells(pdk)
    sampler = sampler_cells(pdk)
    stage = stage_cells(pdk)
    halves = {ota.name: (ota.mirror_nets, ota.coupling_parts),
              sampler.name: (sampler.mirror_nets, sampler.coupling_parts),
              stage.name: (stage.mirror_nets(), stage.coupling_parts())}
    if args.cell not in halves:
        raise MeasureError(f"no coupling parts for cell '{args.cell}'")
    mirror, parts = halves[args.cell]
    extracted = read_extracted(path.read_text(errors="replace"), pdk.mim)

    def model(w: float, l: float) -> float:
        return mim_wl_ff(pdk, w, l)

    figures = symmetry_figures(extracted, mirror, parts, model)
    if args.cell == ota.name:
        # each input's own output is the one its C2 returns from in the stage
        figures.update(summing_budget_figures(
            extracted, model, (("VINP", "VOUTN", "VOUTP"), ("VINN", "VOUTP", "VOUTN")),
            ota.clocks, (), tuple(zip(ota.clocks[::2], ota.clocks[1::2]))))
    if args.cell in (sampler.name, stage.name):
        # the summing switch's own gates are part of the switch, not of the wiring
        out = "V" if args.cell == stage.name else ""
        clocks = tuple(stage.stage_net(net) for net in sampler.CLOCKS)
        figures.update(summing_budget_figures(
            extracted, model, (("SUMN", f"{out}OUTN", f"{out}OUTP"),
                               ("SUMP", f"{out}OUTP", f"{out}OUTN")),
            clocks, ("P1E", "P1EB"), tuple(zip(clocks[::2], clocks[1::2]))))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def rings(args: argparse.Namespace) -> int:
    """Guard rings of every drawn cell and the dummy rings of the arrays."""
    pdk = pdks.get(args.pdk)
    cells = drawn_cells(pdk)
    if not cells:
        raise RingError(f"{pdk.name}: no cells drawn, so no ring to check")
    broken = 0
    for cell in cells:
        report = check_cell(Path(args.gds) / f"{cell.name}.gds", pdk,
                            bool(getattr(cell, "dummy_ring", False)))
        for note in report.notes:
            print(f"{report.cell}: {note}")
        for problem in report.problems:
            print(f"{report.cell}: {problem}")
        broken += not report.passed
    print(f"rings: {len(cells) - broken} of {len(cells)} cells passed")
    return 1 if broken else 0


def plots(args: argparse.Namespace) -> int:
    """PNG images of drawn layouts for the datasheets."""
    pdk = pdks.get(args.pdk)
    lyp = layer_properties(pdk, args.lyp)
    for name in args.cells:
        out = Path(args.out) / f"{name}.png"
        width, height = plot(Path(args.gds) / f"{name}.gds", lyp, out)
        print(f"{out}: {width} x {height} px, {out.stat().st_size / 1000:.1f} kB")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="nonoverlap-forge")
    commands = parser.add_subparsers(dest="command", required=True)
    view = commands.add_parser("views", help="write GDS, SPICE and LEF of every drawn cell")
    view.add_argument("--pdk", required=True, help="sky130 or sg13g2")
    view.add_argument("--out", required=True, help="output folder, e.g. build/sky130")
    view.add_argument("--benches", help="folder of the bench templates, e.g. benches")
    view.set_defaults(run=views)
    pair = commands.add_parser("pair", help="write the schematic of diffpair_cc at another size")
    pair.add_argument("--pdk", required=True)
    pair.add_argument("--finger-w", type=float, required=True, help="finger width in um")
    pair.add_argument("--l", type=float, required=True, help="gate length in um")
    pair.add_argument("--fingers", type=int, default=8, help="fingers per side")
    pair.add_argument("--out", required=True)
    pair.set_defaults(run=pair_schematic)
    sizes = commands.add_parser("size-set", help="the [[cell]] entries of the size set")
    sizes.add_argument("--pdk", required=True)
    sizes.add_argument("--out", help="file to write, instead of standard output")
    sizes.set_defaults(run=size_set_entries)
    wide = commands.add_parser("sweep", help="views of the wider size sweep, outside CI")
    wide.add_argument("--pdk", required=True)
    wide.add_argument("--out", required=True, help="output folder, e.g. build/sweep/sky130")
    wide.set_defaults(run=sweep)
    figures = commands.add_parser("post", help="figures of a bench run from $SIGNOFF_DIR")
    figures.add_argument("bench", choices=(*FROM_RAW, *FROM_FOLDER, "capgain", "loop",
                                           "headroom"))
    figures.add_argument("--dir", help="run folder, instead of $SIGNOFF_DIR")
    figures.add_argument("--pdk", help="kit of the run, for capgain")
    figures.set_defaults(run=post)
    capacitors = commands.add_parser("caps", help="capacitor figures of a drawn cell's "
                                     "extracted netlist")
    capacitors.add_argument("cell", help="caparray, bootstrap_switch or subadc")
    capacitors.add_argument("--pdk", required=True)
    capacitors.add_argument("--netlist", help="extracted netlist, instead of $SIGNOFF_NETLIST")
    capacitors.set_defaults(run=caps)
    halves = commands.add_parser("symmetry", help="coupling parts of a cell's two halves "
                                 "in its extracted netlist")
    halves.add_argument("cell", help="ota")
    halves.add_argument("--pdk", required=True)
    halves.add_argument("--netlist", help="extracted netlist, instead of $SIGNOFF_NETLIST")
    halves.set_defaults(run=symmetry)
    ring = commands.add_parser("rings", help="guard rings and dummy rings of the drawn cells")
    ring.add_argument("--pdk", required=True)
    ring.add_argument("--gds", required=True, help="folder of the layouts, e.g. build/sky130/gds")
    ring.set_defaults(run=rings)
    image = commands.add_parser("plot", help="PNG images of drawn layouts for the datasheets")
    image.add_argument("--pdk", required=True)
    image.add_argument("--gds", required=True, help="folder of the layouts, e.g. build/sky130/gds")
    image.add_argument("--cells", nargs="+", required=True, help="cells to draw")
    image.add_argument("--out", required=True, help="folder of the images, e.g. doc/images")
    image.add_argument("--lyp", help="layer properties, instead of the kit's under $PDK_ROOT")
    image.set_defaults(run=plots)
    args = parser.parse_args(argv)
    try:
        return int(args.run(args))
    except (pdks.PdkError, BenchError, MeasureError, RingError, PlotError, ValueError) as error:
        print(f"nonoverlap-forge: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
