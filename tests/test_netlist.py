# ----------------------------------------------------------------------------
# test_netlist.py : SPICE writer
# ----------------------------------------------------------------------------
import pytest

from nonoverlap_forge.netlist import Device, NetlistError, Subckt, to_spice


def test_two_devices_match_expected(cases):
    inverter = Subckt("inv", ("A", "Y", "VDD", "VSS"))
    inverter.add(Device("MN", "sky130_fd_pr__nfet_01v8", ("Y", "A", "VSS", "VSS"),
                        (("w", 0.42), ("l", 0.15))))
    inverter.add(Device("MP", "sky130_fd_pr__pfet_01v8", ("Y", "A", "VDD", "VDD"),
                        (("w", 1.0), ("l", 0.15))))
    assert to_spice(inverter) == (cases / "two_devices.spice").read_text()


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
