"""Reading SPICE netlists: values, flattening, wiring and failures."""

import pytest

from monodel import netlist
from tests.conftest import CASES

SCHEMATIC = (CASES / "lumped_schematic.spice").read_text()
EXTRACTED = (CASES / "lumped_extracted.spice").read_text()


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.3p", 0.3e-12),
                                          ("12.5", 12.5), ("1meg", 1e6), ("4.7fF", 4.7e-15)])
def test_values_read_with_their_suffix(text, farads):
    assert netlist.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["abc", "", "1.2.3f", "f1"])
def test_garbled_value_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.value(text)


def test_schematic_flattens_each_instance():
    ports, nets, devices = netlist.schematic(SCHEMATIC, "top")
    print("ports:", ports, "nets:", sorted(nets))
    assert ports == ["vdd", "vss", "a", "y"]
    assert nets == {"vdd", "vss", "a", "y", "s0", "x1.nm", "x1.en", "x2.nm", "x2.en"}
    assert len(devices) == 6
    assert ("sg13_lv_nmos", pytest.approx(0.5e-6), pytest.approx(1e-6), "x2.en", ["vss", "x2.nm"]) in devices


def test_post_layout_marks_kit_devices_only():
    text = netlist.post_layout(SCHEMATIC.replace("w=1u l=0.13u ng=1", "w=1u l=0.13u ng=1 pre_layout=1"))
    print(text)
    devices = [l for l in text.splitlines() if l.startswith("x") and "sg13_lv" in l]
    assert len(devices) == 3 and all(l.endswith(" pre_layout=0") and l.count("pre_layout") == 1 for l in devices)
    assert "x1 A s0 VDD VSS stack" in text.splitlines()


def test_netlist_without_wiring_fails():
    bare = "\n".join(l for l in EXTRACTED.splitlines() if not l.startswith(("R", "C")))
    with pytest.raises(netlist.NetlistError, match="no wiring"):
        netlist.extracted(bare)


def test_unread_line_fails():
    with pytest.raises(netlist.NetlistError, match="unread line"):
        netlist.extracted(EXTRACTED.replace("R2 VDD", "L2 VDD"))


def test_missing_top_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.schematic(SCHEMATIC, "other")


def test_continued_instance_line_fails():
    with pytest.raises(netlist.NetlistError, match="continued instance line"):
        netlist.post_layout(SCHEMATIC.replace("w=1u l=0.13u ng=1", "w=1u\n+ l=0.13u ng=1"))


def test_blank_line_before_a_continuation_is_read():
    text = netlist.post_layout("* title\n\n+ stray continuation\n")
    assert "+ stray continuation" in text
