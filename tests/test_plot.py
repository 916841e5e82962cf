# ----------------------------------------------------------------------------
# test_plot.py : layout images and their failures
# ----------------------------------------------------------------------------
import os
import struct
from pathlib import Path

import klayout.db as kdb
import pytest

from nonoverlap_forge.cli import main
from nonoverlap_forge.pdk import sky130
from nonoverlap_forge.plot import LONG_SIDE, MARGIN, PlotError, image_size
from nonoverlap_forge.primitives import DiffPairCC

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))


def png_size(path: Path) -> tuple[int, int]:
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    width, height = struct.unpack(">II", data[16:24])
    return width, height


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("gds")
    pair = DiffPairCC(sky130)
    pair.layout().write_gds(str(folder / f"{pair.name}.gds"))
    return folder


def run(gds: Path, out: Path, *extra: str) -> int:
    return main(["plot", "--pdk", "sky130", "--gds", str(gds), "--cells", "diffpair_cc",
                 "--out", str(out), *extra])


def test_image_of_a_drawn_cell(gds, tmp_path, capsys):
    assert run(gds, tmp_path) == 0
    image = tmp_path / "diffpair_cc.png"
    width, height = png_size(image)
    assert max(width, height) == LONG_SIDE
    assert 0.9 < width / height < 1.1
    assert 1000 < image.stat().st_size < 100_000
    assert [path.name for path in tmp_path.iterdir()] == ["diffpair_cc.png"]
    assert f"{width} x {height} px" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "images") == 1
    assert "no such layout" in capsys.readouterr().err
    assert not (tmp_path / "images").exists()


def test_missing_layer_properties_fail(gds, tmp_path, capsys):
    assert run(gds, tmp_path, "--lyp", str(tmp_path / "none.lyp")) == 1
    assert "no layer properties file" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_unset_kit_root_fails(gds, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run(gds, tmp_path) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_garbled_layer_properties_fail(gds, tmp_path, capsys):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><source>")
    assert run(gds, tmp_path / "images", "--lyp", str(garbled)) == 1
    assert "unreadable layer properties" in capsys.readouterr().err
    assert not (tmp_path / "images").exists()


def test_another_kits_colours_fail(gds, tmp_path, capsys):
    other = KIT_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    assert run(gds, tmp_path / "images", "--lyp", str(other)) == 1
    assert "shows no layer" in capsys.readouterr().err
    assert not (tmp_path / "images").exists()


@pytest.mark.parametrize("width, height", [(40.0, 10.0), (10.0, 40.0)])
def test_long_side_in_both_orders(width, height):
    across, up, _ = image_size(kdb.DBox(0, 0, width, height))
    assert max(across, up) == LONG_SIDE
    assert min(across, up) == 2 * MARGIN + round((LONG_SIDE - 2 * MARGIN) / 4)
    assert (across > up) == (width > height)


def test_flat_box_fails():
    with pytest.raises(PlotError, match="nothing to draw"):
        image_size(kdb.DBox(0, 0, 10.0, 0))


def test_garbled_layout_fails(tmp_path, capsys):
    (tmp_path / "diffpair_cc.gds").write_bytes(b"not a layout")
    assert run(tmp_path, tmp_path / "images") == 1
    assert "unreadable layout" in capsys.readouterr().err
    assert not (tmp_path / "images").exists()


def test_empty_cell_fails(tmp_path, capsys):
    layout = kdb.Layout()
    layout.create_cell("diffpair_cc")
    layout.write(str(tmp_path / "diffpair_cc.gds"))
    assert run(tmp_path, tmp_path / "images") == 1
    assert "empty cell diffpair_cc" in capsys.readouterr().err
    assert not (tmp_path / "images").exists()
