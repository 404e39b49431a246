"""Schematic with the extracted wiring lumped: net matching, capacitor sums and failures."""

import pytest

from monodel import netlist
from monodel.bench import lumped
from tests.conftest import CASES

SCHEMATIC = (CASES / "lumped_schematic.spice").read_text()
EXTRACTED = (CASES / "lumped_extracted.spice").read_text()


def totals(extracted=EXTRACTED, schematic=SCHEMATIC):
    ports, nets, devices = netlist.schematic(schematic, "top")
    groups, ext_devices, caps = netlist.extracted(extracted)
    names = lumped.match(nets, devices, groups, ext_devices)
    return ports, names, lumped.lump(caps, names)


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


def test_named_net_missing_from_the_schematic_fails():
    with pytest.raises(lumped.LumpedError, match="no schematic net"):
        totals(EXTRACTED.replace("C3 net_1_2 VSS", "C3 stray__a VSS"))


def test_unnamed_net_whose_devices_match_nothing_fails():
    # The unnamed net's switch grows to 0.6 um, which no schematic net holds
    with pytest.raises(lumped.LumpedError, match="matches no schematic net"):
        totals(EXTRACTED.replace("w=0.5u l=1u pre_layout=0\nX2", "w=0.6u l=1u pre_layout=0\nX2"))
