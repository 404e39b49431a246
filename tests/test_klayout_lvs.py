"""Reference netlist for the kit's KLayout LVS deck, and the verdict read from the deck's log."""

import subprocess
import sys

import pytest

from monodel.layout import klayout_lvs as lvs
from tests.conftest import CASES
from tests.drawn import merge, ring, write

TAPS = {"ptap1": (266.0268, 682.12), "ntap1": (137.55, 277.1)}
DUMMIES = [{"name": "dummy_n_left", "kind": "n", "w_um": 0.75, "l_um": 0.13},
           {"name": "dummy_p_right", "kind": "p", "w_um": 1.15, "l_um": 0.13},
           {"name": "pair_x1_xn", "kind": "n", "w_um": 0.5, "l_um": 0.13}]


def text(name):
    return (CASES / name).read_text()


def test_flatten_maps_pins_through_each_level():
    pins, devices = lvs.flatten(lvs.read_subckts(text("lvs_two_level.spice")), "pair")
    assert pins == ["IN", "OUT", "VDD", "VSS"]
    found = {d.name: (d.d, d.g, d.s, d.b, d.model) for d in devices}
    print(found)
    # x1's output pin y is the pair's net mid, and x2's input; the continuation line joins xn's nodes
    assert found == {"x1.xp": ("mid", "IN", "VDD", "VDD", "sg13_lv_pmos"),
                     "x1.xn": ("mid", "IN", "VSS", "VSS", "sg13_lv_nmos"),
                     "x2.xp": ("OUT", "mid", "VDD", "VDD", "sg13_lv_pmos"),
                     "x2.xn": ("OUT", "mid", "VSS", "VSS", "sg13_lv_nmos")}


def test_flatten_names_inner_nets_by_path():
    subckts = lvs.read_subckts(".subckt top a y vdd vss\nx1 a y vdd vss buf\n.ends top\n"
                               ".subckt buf a y vdd vss\nxn1 m a vss vss sg13_lv_nmos w=1u l=0.13u\n"
                               "xn2 y m vss vss sg13_lv_nmos w=1u l=0.13u\n.ends buf\n")
    _, devices = lvs.flatten(subckts, "top")
    assert [(d.name, d.d, d.g) for d in devices] == [("x1.xn1", "x1.m", "a"), ("x1.xn2", "y", "x1.m")]


def test_reference_moves_bodies_and_adds_dummies_and_taps():
    cdl = lvs.reference(text("lvs_two_level.spice"), "pair", DUMMIES, TAPS)
    lines = cdl.splitlines()
    assert lines[0].startswith("* pair")
    assert f".SUBCKT pair IN OUT VDD VSS" in lines
    assert f"Mx1.xn mid IN VSS {lvs.SUBSTRATE} sg13_lv_nmos w=0.5u l=0.13u ng=1" in lines
    assert f"Mx2.xp OUT mid VDD {lvs.WELL} sg13_lv_pmos w=1.0u l=0.13u ng=1" in lines
    assert f"Mdummy_n_left VSS VSS VSS {lvs.SUBSTRATE} sg13_lv_nmos w=0.75u l=0.13u" in lines
    assert f"Mdummy_p_right VDD VDD VDD {lvs.WELL} sg13_lv_pmos w=1.15u l=0.13u" in lines
    # Only report entries named dummy are added
    assert not any(line.startswith("Mpair_x1_xn") for line in lines)
    assert f"Rptap1 VSS {lvs.SUBSTRATE} ptap1 A=266.026800p P=682.120000u" in lines
    assert f"Rntap1 VDD {lvs.WELL} ntap1 A=137.550000p P=277.100000u" in lines
    assert lines[-1] == ".ENDS pair"


@pytest.mark.parametrize("case,words", [
    ("lvs_unknown_model.spice", "neither a .subckt nor a kit transistor"),
    ("lvs_three_nodes.spice", "3 nodes, expected 4"),
    ("lvs_no_ends.spice", "has no .ends"),
    ("lvs_two_bodies.spice", "bodies on"),
])
def test_garbled_schematic_fails(case, words):
    with pytest.raises(lvs.Unreadable, match=words):
        lvs.reference(text(case), "top", DUMMIES, TAPS)


def test_missing_top_fails():
    with pytest.raises(lvs.Unreadable, match="no .subckt nokit_top"):
        lvs.reference(text("lvs_two_level.spice"), "nokit_top", DUMMIES, TAPS)


@pytest.mark.parametrize("case,expected", [("lvs_log_match.txt", True), ("lvs_log_mismatch.txt", False)])
def test_verdict(case, expected):
    assert lvs.verdict(text(case)) is expected


@pytest.mark.parametrize("case", ["lvs_log_none.txt", "lvs_log_both.txt"])
def test_no_verdict_fails(case):
    with pytest.raises(lvs.Unreadable, match="verdict"):
        lvs.verdict(text(case))


def test_garbled_device_report_fails(tmp_path):
    bad = tmp_path / "d.devices.json"
    bad.write_text('{"devices": [{"name": "dummy_n_left", "kind": "n", "w_um": 0.75}]}')
    with pytest.raises(lvs.Unreadable, match="device report"):
        lvs.read_devices(bad)
    with pytest.raises(lvs.Unreadable, match="device report"):
        lvs.read_devices(tmp_path / "missing.devices.json")


def test_tap_sizes_from_a_drawn_ring(tmp_path):
    # A 20 by 10 um ring 0.78 um wide and a 10 by 1 um tap strip in an NWell
    ties = ring(0, 0, 20000, 10000)
    strip = (5000, 6000, 15000, 7000)
    gds = write(tmp_path / "taps.gds", merge({"activ": ties + [strip], "psd": ties, "nwell": [(4000, 5000, 16000, 8000)]}))
    sizes = lvs.tap_sizes(gds)
    area = 20 * 10 - (20 - 1.56) * (10 - 1.56)
    assert sizes["ptap1"] == pytest.approx((area, 2 * (20 + 10) + 2 * (18.44 + 8.44)), abs=1e-6)
    assert sizes["ntap1"] == pytest.approx((10.0, 22.0), abs=1e-6)


def test_no_well_tie_fails(tmp_path):
    gds = write(tmp_path / "taps.gds", {"activ": ring(0, 0, 20000, 10000), "psd": ring(0, 0, 20000, 10000)})
    with pytest.raises(lvs.Unreadable, match="no ntap1 tie"):
        lvs.tap_sizes(gds)


def test_command_cannot_read_a_missing_layout(tmp_path):
    result = subprocess.run([sys.executable, "-m", "monodel.layout.klayout_lvs", str(tmp_path / "missing.gds"),
                             "--schematic", str(CASES / "lvs_two_level.spice"), "--top", "pair", "--out", str(tmp_path)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 2 and "klayout lvs: cannot read" in result.stderr
