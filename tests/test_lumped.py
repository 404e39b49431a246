"""Schematic with the extracted wiring lumped: net matching, capacitor sums and failures."""

import pytest

from monodel.bench import lumped
from tests.conftest import CASES

SCHEMATIC = (CASES / "lumped_schematic.spice").read_text()
EXTRACTED = (CASES / "lumped_extracted.spice").read_text()


def totals(extracted=EXTRACTED, schematic=SCHEMATIC):
    ports, nets, devices = lumped.schematic(schematic, "top")
    groups, ext_devices, caps = lumped.extracted(extracted)
    names = lumped.match(nets, devices, groups, ext_devices)
    return ports, names, lumped.lump(caps, names)


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.3p", 0.3e-12),
                                          ("12.5", 12.5), ("1meg", 1e6), ("4.7fF", 4.7e-15)])
def test_values_read_with_their_suffix(text, farads):
    assert lumped.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["abc", "", "1.2.3f", "f1"])
def test_garbled_value_fails(text):
    with pytest.raises(lumped.LumpedError):
        lumped.value(text)


def test_schematic_flattens_each_instance():
    ports, nets, devices = lumped.schematic(SCHEMATIC, "top")
    print("ports:", ports, "nets:", sorted(nets))
    assert ports == ["vdd", "vss", "a", "y"]
    assert nets == {"vdd", "vss", "a", "y", "s0", "x1.nm", "x1.en", "x2.nm", "x2.en"}
    assert len(devices) == 6
    assert ("sg13_lv_nmos", pytest.approx(0.5e-6), pytest.approx(1e-6), "x2.en", ["vss", "x2.nm"]) in devices


def test_nets_match_by_name_and_the_unnamed_one_by_its_devices():
    _, names, _ = totals()
    print(names)
    assert names["net_1_2"] == "x1.nm"
    assert sorted(set(names.values())) == sorted({"vdd", "vss", "a", "y", "s0", "x1.nm", "x1.en", "x2.nm", "x2.en"})


def test_capacitors_sum_on_both_nets_and_skip_the_supplies():
    _, _, sums = totals()
    print({k: v * 1e15 for k, v in sums.items()})
    assert sums["s0"] == pytest.approx(4.0e-15)
    assert sums["y"] == pytest.approx(1.5e-15)
    assert sums["x1.nm"] == pytest.approx(0.25e-15)
    assert not {"vdd", "vss", "0"} & set(sums)


def test_deck_lines_put_ports_on_the_bench_and_inner_nets_under_the_instance():
    ports, _, sums = totals()
    text = "\n".join(lumped.lines(sums, ports))
    print(text)
    assert "y 0 1.5000f" in text
    assert "xdut.s0 0 4.0000f" in text and "xdut.x1.nm 0 0.2500f" in text


def test_post_layout_marks_kit_devices_only():
    text = lumped.post_layout(SCHEMATIC.replace("w=1u l=0.13u ng=1", "w=1u l=0.13u ng=1 pre_layout=1"))
    print(text)
    devices = [l for l in text.splitlines() if l.startswith("x") and "sg13_lv" in l]
    assert len(devices) == 3 and all(l.endswith(" pre_layout=0") and l.count("pre_layout") == 1 for l in devices)
    assert "x1 A s0 VDD VSS stack" in text.splitlines()


def test_netlist_without_wiring_fails():
    bare = "\n".join(l for l in EXTRACTED.splitlines() if not l.startswith(("R", "C")))
    with pytest.raises(lumped.LumpedError, match="no wiring"):
        lumped.extracted(bare)


def test_named_net_missing_from_the_schematic_fails():
    with pytest.raises(lumped.LumpedError, match="no schematic net"):
        totals(EXTRACTED.replace("C3 net_1_2 VSS", "C3 stray__a VSS"))


def test_unnamed_net_whose_devices_match_nothing_fails():
    # The unnamed net's switch grows to 0.6 um, which no schematic net holds
    with pytest.raises(lumped.LumpedError, match="matches no schematic net"):
        totals(EXTRACTED.replace("w=0.5u l=1u pre_layout=0\nX2", "w=0.6u l=1u pre_layout=0\nX2"))


def test_unread_line_fails():
    with pytest.raises(lumped.LumpedError, match="unread line"):
        lumped.extracted(EXTRACTED.replace("R2 VDD", "L2 VDD"))


def test_missing_top_fails():
    with pytest.raises(lumped.LumpedError, match="no subcircuit"):
        lumped.schematic(SCHEMATIC, "other")


def test_continued_instance_line_fails():
    with pytest.raises(lumped.LumpedError, match="continued instance line"):
        lumped.post_layout(SCHEMATIC.replace("w=1u l=0.13u ng=1", "w=1u\n+ l=0.13u ng=1"))


def test_blank_line_before_a_continuation_is_read():
    text = lumped.post_layout("* title\n\n+ stray continuation\n")
    assert "+ stray continuation" in text
