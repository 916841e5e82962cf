# ----------------------------------------------------------------------------
# test_lef.py : LEF abstract from a small layout
# ----------------------------------------------------------------------------
import klayout.db as kdb
import pytest

from nonoverlap_forge.pdk import sky130
from nonoverlap_forge.views import LefError, write_lef


def small_layout(path, label="A", label_at=(500, 300)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small")
    met1 = layout.layer(68, 20)
    pin = layout.layer(68, 16)
    text = layout.layer(68, 5)
    li = layout.layer(67, 20)
    top.shapes(met1).insert(kdb.Box(200, 100, 800, 500))
    top.shapes(pin).insert(kdb.Box(200, 100, 800, 500))
    if label:
        top.shapes(text).insert(kdb.Text(label, kdb.Trans(*label_at)))
    top.shapes(met1).insert(kdb.Box(1000, 100, 1300, 2000))
    top.shapes(li).insert(kdb.Box(0, 0, 1500, 2500))
    layout.write(str(path))
    return path


def test_size_pin_and_obstruction(tmp_path):
    lef = write_lef(small_layout(tmp_path / "small.gds"), sky130, {"A": "INPUT"})
    assert "MACRO small" in lef
    assert "SIZE 1.500 BY 2.500 ;" in lef
    pin = lef[lef.index("PIN A"):lef.index("END A")]
    assert "DIRECTION INPUT ;" in pin
    assert "LAYER met1 ;" in pin and "RECT 0.200 0.100 0.800 0.500 ;" in pin
    obstruction = lef[lef.index("  OBS"):]
    assert "LAYER li1 ;" in obstruction and "RECT 0.000 0.000 1.500 2.500 ;" in obstruction
    assert "RECT 1.000 0.100 1.300 2.000 ;" in obstruction
    assert "0.200 0.100 0.800 0.500" not in obstruction


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    with pytest.raises(LefError, match="unreadable layout"):
        write_lef(garbled, sky130)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LefError, match="no such layout"):
        write_lef(tmp_path / "absent.gds", sky130)


def test_unlabelled_pin_fails(tmp_path):
    with pytest.raises(LefError, match="labels \\[\\]"):
        write_lef(small_layout(tmp_path / "bare.gds", label=None), sky130)


def test_label_off_its_pin_fails(tmp_path):
    with pytest.raises(LefError, match="need exactly one"):
        write_lef(small_layout(tmp_path / "off.gds", label_at=(1100, 1000)), sky130)
