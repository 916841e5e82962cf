# ----------------------------------------------------------------------------
# plot.py : PNG images of drawn layouts for the datasheets
# ----------------------------------------------------------------------------
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from .pdk import Pdk

# Labels are drawn at a fixed size in pixels and can reach past the cell's
# edge, so the margin is given in pixels rather than as a share of the cell.
LONG_SIDE = 640     # px, margins included
MARGIN    = 24      # px on each side

GRID_STYLES = ("grid-style0", "grid-style1", "grid-style2")


class PlotError(ValueError):
    """A layout or layer properties file that cannot give an image."""


def layer_properties(pdk: Pdk, given: str | None = None) -> Path:
    """The kit's KLayout layer properties, from $PDK_ROOT unless given."""
    if given is not None:
        path = Path(given)
    else:
        if not pdk.layer_properties:
            raise PlotError(f"{pdk.name}: no layer properties file known")
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            raise PlotError("PDK_ROOT is not set, so no layer properties (or give --lyp)")
        path = Path(root) / pdk.layer_properties
    if not path.is_file():
        raise PlotError(f"no layer properties file at '{path}'")
    return path


def image_size(box: kdb.DBox, long_side: int = LONG_SIDE) -> tuple[int, int, float]:
    """Width and height in px of a cell's image, and its scale in px/um."""
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"nothing to draw in a box of {box}")
    scale = (long_side - 2 * MARGIN) / max(box.width(), box.height())
    width = round(box.width() * scale) + 2 * MARGIN
    height = round(box.height() * scale) + 2 * MARGIN
    return width, height, scale


def _shown_layers(view: klay.LayoutView) -> set[int]:
    shown = set()
    entry = view.begin_layers()
    while not entry.at_end():
        layer = entry.current()
        if layer.layer_index() >= 0 and layer.visible and layer.valid:
            shown.add(layer.layer_index())
        entry.next()
    return shown


def plot(gds: Path, lyp: Path, out: Path, long_side: int = LONG_SIDE) -> tuple[int, int]:
    """Write out as a PNG of the one top cell in gds, in the colours of lyp."""
    if not gds.is_file():
        raise PlotError(f"{gds}: no such layout (run make views)")
    if not lyp.is_file():
        raise PlotError(f"no layer properties file at '{lyp}'")

    # view without a window
    view = klay.LayoutView()
    view.set_config("background-color", "#000000")
    for style in GRID_STYLES:
        view.set_config(style, "invisible")
    try:
        view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PlotError(f"{gds}: unreadable layout ({error})") from None
    try:
        view.load_layer_props(str(lyp))
    except RuntimeError as error:
        raise PlotError(f"{lyp}: unreadable layer properties ({error})") from None
    view.max_hier()

    # every drawn layer needs a visible entry
    layout = view.cellview(0).layout()
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise PlotError(f"{gds}: {len(tops)} top cells, need exactly one")
    top = tops[0]
    shown = _shown_layers(view)
    drawn = [index for index in layout.layer_indexes() if not top.bbox_per_layer(index).empty()]
    if not drawn:
        raise PlotError(f"{gds}: empty cell {top.name}")
    missing = sorted(str(layout.get_info(index)) for index in drawn if index not in shown)
    if missing:
        raise PlotError(f"{lyp} shows no layer {' '.join(missing)} of {gds}")

    # image
    box = top.dbbox()
    width, height, scale = image_size(box, long_side)
    margin = MARGIN / scale
    target = kdb.DBox(box.left - margin, box.bottom - margin,
                      box.left - margin + width / scale, box.bottom - margin + height / scale)
    # The image goes to a hidden name first, so a failed save leaves the
    # committed one in place.
    out.parent.mkdir(parents=True, exist_ok=True)
    written = out.with_name(f".{out.name}")
    written.unlink(missing_ok=True)
    view.save_image_with_options(str(written), width, height, 0, 1, 0, target, False)
    if not written.is_file() or written.stat().st_size == 0:
        raise PlotError(f"{out}: no image written")
    written.replace(out)
    return width, height
