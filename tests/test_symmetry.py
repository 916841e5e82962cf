# ----------------------------------------------------------------------------
# test_symmetry.py : coupling parts of a cell's two halves
# ----------------------------------------------------------------------------
import pytest

from nonoverlap_forge.cli import main
from nonoverlap_forge.devices import mim_wl_ff
from nonoverlap_forge.measure import (SYMMETRY_LIMIT, Extracted, MeasureError, read_extracted,
                                      symmetry_figures)
from nonoverlap_forge.ota import Ota
from nonoverlap_forge.pdk import sky130

MIM = sky130.mim
MIRROR = Ota.mirror_nets
PARTS = Ota.coupling_parts

# wiring of each part of side 1 in fF
WIRING = {("VOUTN", "VINP"): 0.42, ("VOUTN", "VINN"): 0.08, ("VOUTN", "F1"): 1.3,
          ("VOUTN", "F2"): 0.02, ("VINP", "CMFB"): 0.11, ("VINP", "P1"): 0.03,
          ("VINP", "P1B"): 0.02, ("VINP", "P2"): 0.01, ("VINP", "P2B"): 0.01}


def spelled(net):
    return net.lower() if net in ("F1", "F2", "CMFB") else net


def model(w, l):
    return mim_wl_ff(sky130, w, l)


def netlist(offsets=None, extra=""):
    """The OTA's parts on both sides, side 2 moved by offsets (fF) per part of
    side 1, inner nets in lower case as Magic writes them."""
    offsets = offsets or {}
    lines = ["* ota symmetry case, written by hand",
             ".subckt ota VINP VINN VOUTP VOUTN SENSEP SENSEN VSS",
             f"X0 cmfb SENSEP {MIM} w=5 l=5",
             f"X1 cmfb SENSEN {MIM} w=5 l=5",
             "X2 f1 VINP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
             "X3 f2 VINN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    for number, ((a, b), value) in enumerate(WIRING.items()):
        mirror_a, mirror_b = MIRROR[a], MIRROR[b]
        lines.append(f"C{2 * number} {spelled(a)} {spelled(b)} {value}f")
        lines.append(f"C{2 * number + 1} {spelled(mirror_a)} {spelled(mirror_b)} "
                     f"{value + offsets.get((a, b), 0.0):.6f}f")
    lines += ["C90 f1 VSS 3.1f", "C91 f2 VSS 3.1f", extra, ".ends ota", ""]
    return "\n".join(lines)


def figures(offsets=None, extra=""):
    return symmetry_figures(read_extracted(netlist(offsets, extra), MIM), MIRROR, PARTS, model)


# ============================================================================
# Parts of the OTA
# ============================================================================

def test_mirror_is_an_involution_over_every_part():
    for net, image in MIRROR.items():
        assert MIRROR[image] == net
    assert MIRROR["CMFB"] == "CMFB"
    for a, b in PARTS:
        assert a in MIRROR and b in MIRROR
        assert {a, b} != {MIRROR[a], MIRROR[b]}
    assert all(MIRROR[clock] == clock and ("VINP", clock) in PARTS for clock in Ota.clocks)


# ============================================================================
# Figures
# ============================================================================

def test_balanced_halves_by_hand():
    found = figures()
    assert found["voutn_vinp_ff"] == pytest.approx(0.42)
    assert found["voutp_vinn_ff"] == pytest.approx(0.42)
    assert found["voutp_f1_ff"] == pytest.approx(0.02)
    assert found["vinn_cmfb_ff"] == pytest.approx(0.11)
    assert found["voutn_f1_diff_ff"] == 0
    assert found["worst_ff"] == 0
    assert len(found) == 3 * len(PARTS) + 1


@pytest.mark.parametrize("offset", [0.049, -0.049, 0.051, -0.051])
def test_worst_just_inside_and_past_the_limit(offset):
    found = figures({("VOUTN", "F2"): offset})
    assert found["voutn_f2_diff_ff"] == pytest.approx(-offset, abs=1e-9)
    assert found["worst_ff"] == pytest.approx(abs(offset), abs=1e-9)
    assert (found["worst_ff"] <= SYMMETRY_LIMIT) == (abs(offset) < SYMMETRY_LIMIT)


@pytest.mark.parametrize("first, last", [(-0.045, 0.03), (0.03, -0.045)])
def test_worst_is_taken_in_either_order(first, last):
    found = figures({PARTS[0]: first, PARTS[-1]: last})
    assert found["worst_ff"] == pytest.approx(0.045, abs=1e-9)


def test_mim_device_counts_in_its_part():
    found = figures(extra=f"X9 VINP cmfb {MIM} w=2 l=2")
    assert found["vinp_cmfb_ff"] == pytest.approx(0.11 + model(2, 2))
    assert found["worst_ff"] == pytest.approx(model(2, 2), abs=1e-6)


def test_nets_without_a_capacitor_between_them_couple_by_zero():
    text = "\n".join(line for line in netlist().splitlines() if "VOUTP f1 " not in line)
    found = symmetry_figures(read_extracted(text, MIM), MIRROR, PARTS, model)
    assert found["voutp_f1_ff"] == 0
    assert found["worst_ff"] == pytest.approx(0.02)


# ============================================================================
# Failures
# ============================================================================

def test_missing_net_fails():
    text = "\n".join(line for line in netlist().splitlines() if " f2 " not in f" {line.lower()} ")
    with pytest.raises(MeasureError, match="no net F2"):
        symmetry_figures(read_extracted(text, MIM), MIRROR, PARTS, model)


def test_garbled_netlist_fails():
    with pytest.raises(MeasureError, match="unreadable number"):
        figures(extra="C12 VOUTN VINP 0.4x")
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        read_extracted(netlist().replace(".ends ota", ""), MIM)


@pytest.mark.parametrize("mirror, parts, message", [
    ({"A": "B", "B": "A"}, [("A", "C")], "no mirror net for C"),
    ({"A": "B", "B": "C", "C": "A"}, [("A", "C")], "does not mirror back"),
    ({"A": "B", "B": "A"}, [("A", "B")], "its own mirror"),
    ({"A": "A"}, [("A", "A")], "to itself"),
    ({"A": "B", "B": "A", "C": "C"}, [("A", "C"), ("B", "C")], "a second time"),
    ({"A": "B", "B": "A"}, [], "no coupling parts"),
])
def test_ill_formed_halves_fail(mirror, parts, message):
    extracted = Extracted((), {frozenset(pair): 1.0 for pair in (("A", "C"), ("B", "C"))})
    with pytest.raises(MeasureError, match=message):
        symmetry_figures(extracted, mirror, parts, model)


# ============================================================================
# Command
# ============================================================================

def test_command_prints_figures_from_a_netlist_or_signoff(tmp_path, capsys, monkeypatch):
    path = tmp_path / "ota.pex.spice"
    path.write_text(netlist({("VOUTN", "VINN"): 0.051}))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["symmetry", "ota", "--pdk", "sky130", "--netlist", str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "voutp_vinp_ff = 0.131" in printed and "worst_ff = 0.051" in printed
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert main(["symmetry", "ota", "--pdk", "sky130"]) == 0
    assert "worst_ff = 0.051" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("first, last", [(0.03, 0.06), (0.06, 0.03)])
def test_command_prints_the_inputs_clock_budget(tmp_path, capsys, first, last):
    path = tmp_path / "ota.pex.spice"
    text = netlist({("VINP", "P1"): last - 0.03})
    path.write_text(text.replace("VINP P1 0.03f", f"VINP P1 {first}f"))
    assert main(["symmetry", "ota", "--pdk", "sky130", "--netlist", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vinp_clocks_ff"]) == pytest.approx(first + 0.04)
    assert float(printed["vinn_clocks_ff"]) == pytest.approx(last + 0.04)
    assert float(printed["clocks_worst_ff"]) == pytest.approx(0.1)
    assert float(printed["vinp_p1_net_ff"]) == pytest.approx(first - 0.02)
    assert float(printed["pair_net_worst_ff"]) == pytest.approx(0.04)
    assert float(printed["vinp_own_output_ff"]) == pytest.approx(0.42)
    assert float(printed["worst_ff"]) == pytest.approx(abs(first - last))


def test_command_without_a_clock_net_fails(tmp_path, capsys):
    path = tmp_path / "ota.pex.spice"
    path.write_text("\n".join(line for line in netlist().splitlines() if " P2B " not in line))
    assert main(["symmetry", "ota", "--pdk", "sky130", "--netlist", str(path)]) == 1
    captured = capsys.readouterr()
    assert "no net P2B" in captured.err and "worst_ff" not in captured.out


@pytest.mark.parametrize("value", [None, ""])
def test_command_without_a_netlist_fails(tmp_path, capsys, monkeypatch, value):
    monkeypatch.chdir(tmp_path)
    if value is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", value)
    assert main(["symmetry", "ota", "--pdk", "sky130"]) == 1
    captured = capsys.readouterr()
    assert "no extracted netlist" in captured.err and "worst_ff" not in captured.out


def test_command_on_an_unknown_cell_or_garbled_netlist_fails(tmp_path, capsys):
    path = tmp_path / "ota.pex.spice"
    path.write_text(netlist())
    assert main(["symmetry", "caparray", "--pdk", "sky130", "--netlist", str(path)]) == 1
    assert "no coupling parts for cell 'caparray'" in capsys.readouterr().err
    path.write_text(netlist(extra="C12 VOUTN VINP"))
    assert main(["symmetry", "ota", "--pdk", "sky130", "--netlist", str(path)]) == 1
    captured = capsys.readouterr()
    assert "two nets and a value" in captured.err and "worst_ff" not in captured.out
    assert main(["symmetry", "ota", "--pdk", "sky130", "--netlist",
                 str(tmp_path / "nowhere.spice")]) == 1
    assert "no extracted netlist at" in capsys.readouterr().err


# ============================================================================
# Sampler
# ============================================================================

from nonoverlap_forge.measure import summing_budget_figures  # noqa: E402
from nonoverlap_forge.sampler import Sampler  # noqa: E402

HALVES = (("SUMN", "OUTN", "OUTP"), ("SUMP", "OUTP", "OUTN"))
CLOCKS = Sampler.CLOCKS


def sampler_netlist(own=(0.03, 0.03), clock=(0.02, 0.02), extra=""):
    """Both summing nodes with their arrays' units, a coupling to their own
    outputs and to P1 (fF per half, N first), and P1E on both at 0.2 fF."""
    lines = ["* sampler budget case, written by hand",
             ".subckt sampler SUMN SUMP OUTN OUTP B1N B1P " + " ".join(CLOCKS) + " VSS",
             f"X0 SUMN B1N {MIM} w=5 l=5", f"X1 SUMP B1P {MIM} w=5 l=5",
             f"C0 SUMN OUTN {own[0]}f", f"C1 SUMP OUTP {own[1]}f",
             f"C2 SUMN P1 {clock[0]}f", f"C3 SUMP P1 {clock[1]}f",
             "C4 SUMN P1E 0.2f", "C5 SUMP P1E 0.2f", "C6 SUMN OUTP 0.01f",
             *[f"C{7 + index} {net} VSS 1f" for index, net in enumerate(CLOCKS)],
             "C30 OUTN VSS 1f", "C31 OUTP VSS 1f", extra, ".ends sampler", ""]
    return "\n".join(lines)


def budget(**keys):
    extracted = read_extracted(sampler_netlist(**keys), MIM)
    return summing_budget_figures(extracted, model, HALVES, CLOCKS, ("P1E", "P1EB"))


def test_sampler_mirror_covers_every_part():
    mirror = Sampler.mirror_nets
    for net, image in mirror.items():
        assert mirror[image] == net
    assert all(mirror[clock] == clock for clock in CLOCKS)
    for a, b in Sampler.coupling_parts:
        assert {a, b} != {mirror[a], mirror[b]}
    assert ("SUMN", "OUTN") in Sampler.coupling_parts and ("SUMN", "OUTP") in Sampler.coupling_parts
    assert all(("SUMN", clock) in Sampler.coupling_parts for clock in CLOCKS)


def test_budget_by_hand():
    found = budget()
    assert found["sumn_own_output_ff"] == pytest.approx(0.03)
    assert found["sumn_other_output_ff"] == pytest.approx(0.01)
    assert found["sump_other_output_ff"] == 0
    assert found["sumn_clocks_ff"] == pytest.approx(0.22)
    assert found["sumn_other_clocks_ff"] == pytest.approx(0.02)


@pytest.mark.parametrize("first, last", [(0.03, 0.251), (0.251, 0.03)])
def test_budget_worst_half_in_either_order(first, last):
    found = budget(own=(first, last), clock=(last / 10, first / 10))
    assert found["own_output_worst_ff"] == pytest.approx(0.251)
    assert found["other_clocks_worst_ff"] == pytest.approx(0.0251)
    assert found["clocks_worst_ff"] == pytest.approx(0.2251)


def test_budget_fails_on_a_missing_net_or_nothing_to_sum():
    extracted = read_extracted(sampler_netlist(), MIM)
    with pytest.raises(MeasureError, match="no net OUTX"):
        summing_budget_figures(extracted, model, (("SUMN", "OUTX", "OUTP"),), CLOCKS, ())
    with pytest.raises(MeasureError, match="no halves or no clocks"):
        summing_budget_figures(extracted, model, (), CLOCKS, ())
    with pytest.raises(MeasureError, match="no halves or no clocks"):
        summing_budget_figures(extracted, model, HALVES, (), ())


def test_sampler_command_needs_every_part_net(tmp_path, capsys):
    path = tmp_path / "sampler.spice"
    path.write_text(sampler_netlist())
    assert main(["symmetry", "sampler", "--pdk", "sky130", "--netlist", str(path)]) == 1
    captured = capsys.readouterr()
    assert "no net" in captured.err and "worst_ff" not in captured.out


def test_sampler_command_prints_parts_and_budget(tmp_path, capsys):
    path = tmp_path / "sampler.spice"
    extra = "\n".join([f"X2 SUMN B2N {MIM} w=5 l=5", f"X3 SUMP B2P {MIM} w=5 l=5",
                       "C40 VINN VSS 3f", "C41 VINP VSS 3.06f",
                       *[f"C{42 + index} XS{switch}{side}_{node} VSS 1f"
                         for index, (switch, side, node) in enumerate(
                             (s, d, n) for s in "FM" for d in "NP" for n in ("B", "GATE"))]])
    path.write_text(sampler_netlist(own=(0.03, 0.02), extra=extra))
    assert main(["symmetry", "sampler", "--pdk", "sky130", "--netlist", str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "sumn_outn_diff_ff = 0.01" in printed
    assert "vinn_vss_diff_ff = -0.06" in printed and "worst_ff = 0.06" in printed
    assert "own_output_worst_ff = 0.03" in printed


PAIRS = (("P1", "P1B"), ("P1E", "P1EB"))


@pytest.mark.parametrize("first, last", [(0.02, 0.07), (0.07, 0.02)])
def test_pair_net_in_either_order(first, last):
    extracted = read_extracted(sampler_netlist(clock=(first, last),
                                               extra="C50 SUMN P1B 0.05f\nC51 SUMP P1B 0.05f"),
                               MIM)
    found = summing_budget_figures(extracted, model, HALVES, CLOCKS, ("P1E", "P1EB"), PAIRS)
    assert found["sumn_p1_net_ff"] == pytest.approx(first - 0.05)
    assert found["sump_p1_net_ff"] == pytest.approx(last - 0.05)
    # P1E against a P1EB of nothing: 0.2 fF on both halves
    assert found["sumn_p1e_net_ff"] == pytest.approx(0.2)
    assert found["pair_net_worst_ff"] == pytest.approx(0.2)


def test_pair_outside_the_clocks_fails():
    extracted = read_extracted(sampler_netlist(), MIM)
    with pytest.raises(MeasureError, match="not among the clocks"):
        summing_budget_figures(extracted, model, HALVES, ("P1",), (), (("P1", "P1B"),))
