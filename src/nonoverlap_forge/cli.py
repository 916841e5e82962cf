# ----------------------------------------------------------------------------
# cli.py : nonoverlap-forge command line
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import pdk as pdks
from .primitives import default_cells
from .views import build


def views(args: argparse.Namespace) -> int:
    pdk = pdks.get(args.pdk)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if not pdk.drawable:
        print(f"{pdk.name}: no cells drawn yet, {out} left empty")
        return 0
    summary = build(default_cells(pdk), out)
    print(f"{pdk.name}: {len(summary)} cells in {out}")
    print(f"  {'cell':<14} {'width um':>9} {'height um':>10}  ports")
    for name, width, height, ports in summary:
        print(f"  {name:<14} {width:>9.3f} {height:>10.3f}  {' '.join(ports)}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="nonoverlap-forge")
    commands = parser.add_subparsers(dest="command", required=True)
    view = commands.add_parser("views", help="write GDS, SPICE and LEF of every drawn cell")
    view.add_argument("--pdk", required=True, help="sky130 or sg13g2")
    view.add_argument("--out", required=True, help="output folder, e.g. build/sky130")
    view.set_defaults(run=views)
    args = parser.parse_args(argv)
    try:
        return int(args.run(args))
    except (pdks.PdkError, ValueError) as error:
        print(f"nonoverlap-forge: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
