# ----------------------------------------------------------------------------
# test_netlist.py : SPICE writer
# ----------------------------------------------------------------------------
import pytest

from nonoverlap_forge.devices import MosUnit, Polarity, mim, mos
from nonoverlap_forge.netlist import Device, NetlistError, Subckt, to_spice
from nonoverlap_forge.pdk import get, sg13g2
from nonoverlap_forge.units import um


def test_two_devices_match_expected(cases):
    inverter = Subckt("inv", ("A", "Y", "VDD", "VSS"))
    inverter.add(Device("MN", "sky130_fd_pr__nfet_01v8", ("Y", "A", "VSS", "VSS"),
                        (("w", 0.42), ("l", 0.15))))
    inverter.add(Device("MP", "sky130_fd_pr__pfet_01v8", ("Y", "A", "VDD", "VDD"),
                        (("w", 1.0), ("l", 0.15))))
    assert to_spice(inverter) == (cases / "two_devices.spice").read_text()


def test_sg13g2_devices_match_expected(cases):
    block = Subckt("inv_cap", ("A", "Y", "VDD", "VSS"))
    block.add(mos(sg13g2, "MN", Polarity.N, ("Y", "A", "VSS", "VSS"), MosUnit(um(0.3), um(0.13))))
    block.add(mos(sg13g2, "MP", Polarity.P, ("Y", "A", "VDD", "VDD"), MosUnit(um(0.6), um(0.13)),
                  2))
    block.add(mim(sg13g2, "CL", "Y", "VSS", um(5.8)))
    assert to_spice(block) == (cases / "sg13g2_devices.spice").read_text()


def test_kit_not_on_this_machine_is_refused():
    with pytest.raises(LookupError, match="unknown PDK 'nokit'"):
        get("nokit")


def test_refuses_repeated_names_and_ports():
    block = Subckt("block", ("A",))
    block.add(Device("M1", "model", ("A", "A", "A", "A")))
    with pytest.raises(NetlistError, match="two devices named M1"):
        block.add(Device("M1", "model", ("A", "A", "A", "A")))
    with pytest.raises(NetlistError, match="repeated port"):
        Subckt("bad", ("A", "A"))


def test_refuses_names_spice_cannot_read():
    with pytest.raises(NetlistError, match="net name 'a b'"):
        Device("M1", "model", ("a b", "g", "s", "b"))
