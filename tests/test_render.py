"""Netlists rendered from the templates."""

import re

from monodel import render


def test_netlist_has_every_cell_and_the_ring_last(design):
    text = render.netlist(design)
    subckts = re.findall(r"^\.subckt (\S+)", text, re.M)
    print("subcircuits:", subckts)
    assert subckts[-1] == "dco_conv"
    for part in ("dsc_coarse", "dsc_fine", "and2", "buf0", "buf1"):
        assert f"dco_conv_{part}" in subckts


def test_ring_pins_follow_the_pin_table(design):
    text = render.netlist(design)
    line = re.search(r"^\.subckt dco_conv (.*)$", text, re.M).group(1)
    assert line.split() == design.ports


def test_no_own_subcircuit_carries_m(design):
    text = render.netlist(design)
    own = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and any(w in own for w in words):
            assert not any(w.lower().startswith("m=") for w in words), line


def test_header_names_its_generator(design):
    head = render.netlist(design).splitlines()[:3]
    assert head[0].startswith("* dco_conv")
    assert "monodel render" in head[1]


def test_render_writes_under_the_build_folder(design, tmp_path):
    out = render.write(design, tmp_path)
    print(f"wrote {out}")
    assert out == tmp_path / "cells" / "dco_conv.spice"
    assert out.read_text() == render.netlist(design)


def test_lengths_print_in_um():
    assert render.um(0.13) == "0.13u"
    assert render.um(2.0) == "2u"
    assert render.um(0.155) == "0.155u"
