# ----------------------------------------------------------------------------
# test_cli.py : the views command
# ----------------------------------------------------------------------------
from pathlib import Path

from nonoverlap_forge.cli import main
from nonoverlap_forge.pdk import sky130
from nonoverlap_forge.primitives import size_set, size_set_toml
from nonoverlap_forge.stage import drawn_cells

ROOT = Path(__file__).resolve().parent.parent


def test_views_of_both_kits(tmp_path, capsys):
    assert main(["views", "--pdk", "sky130", "--out", str(tmp_path / "sky130")]) == 0
    drawn = sorted([cell.name for cell in drawn_cells(sky130) + size_set(sky130)])
    for folder, suffix in (("gds", "gds"), ("lef", "lef")):
        names = sorted(path.stem for path in (tmp_path / "sky130" / folder).glob(f"*.{suffix}"))
        assert names == drawn
    names = sorted(path.stem for path in (tmp_path / "sky130" / "spice").glob("*.spice"))
    assert names == sorted(set(drawn) | {"bias", "ota", "clockgen", "bootstrap_switch", "sampler",
                                         "comparator", "subadc", "dac", "stage"})
    assert (tmp_path / "sky130" / "size_set.toml").read_text() == size_set_toml(sky130)
    assert main(["views", "--pdk", "sg13g2", "--out", str(tmp_path / "sg13g2")]) == 0
    assert sorted(path.name for path in (tmp_path / "sg13g2").iterdir()) == ["spice"]
    names = sorted(path.stem for path in (tmp_path / "sg13g2" / "spice").glob("*.spice"))
    assert names == ["bias", "bootstrap_switch", "clockgen", "comparator", "dac", "ota",
                     "sampler", "stage", "subadc"]
    printed = capsys.readouterr().out
    assert "diffpair_cc" in printed and "D1 D2 G1 G2 S B" in printed


def test_unknown_kit_fails(tmp_path, capsys):
    assert main(["views", "--pdk", "nokit", "--out", str(tmp_path)]) == 1
    assert "unknown PDK 'nokit'" in capsys.readouterr().err


def test_pair_at_another_size(tmp_path):
    out = tmp_path / "pair.spice"
    assert main(["pair", "--pdk", "sky130", "--finger-w", "0.75", "--l", "0.35",
                 "--out", str(out)]) == 0
    lines = [line for line in out.read_text().splitlines() if line.startswith("X")]
    assert len(lines) == 20 and all("w=0.75 l=0.35" in line for line in lines)


def test_pair_below_rule_fails(tmp_path, capsys):
    assert main(["pair", "--pdk", "sky130", "--finger-w", "0.4", "--l", "0.35",
                 "--out", str(tmp_path / "pair.spice")]) == 1
    assert "below difftap.2" in capsys.readouterr().err


def test_size_set_entries_are_the_committed_ones(tmp_path):
    out = tmp_path / "sizes.toml"
    assert main(["size-set", "--pdk", "sky130", "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "signoff" / "size-set-sky130.toml").read_text()


def test_size_set_of_a_kit_without_drawing_fails(capsys):
    assert main(["size-set", "--pdk", "sg13g2"]) == 1
    assert "no cells drawn yet" in capsys.readouterr().err


def test_sweep_of_an_unknown_kit_fails(tmp_path, capsys):
    assert main(["sweep", "--pdk", "nokit", "--out", str(tmp_path)]) == 1
    assert "unknown PDK 'nokit'" in capsys.readouterr().err
