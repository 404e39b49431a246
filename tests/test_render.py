"""Netlists rendered from the templates."""

import re

import pytest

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


# Sweep bench
def test_sweep_bench_names_its_generator_and_title(design):
    head = render.bench(design, "sweep").splitlines()[:2]
    print(head)
    assert head[0].startswith("* sweep: ")
    assert "monodel render" in head[1] and "designs/dco_conv.toml" in head[1]


def test_sweep_bench_drives_the_block_in_port_order(design):
    text = render.bench(design, "sweep")
    line = re.search(r"^xdut (.*)$", text, re.M).group(1).split()
    assert line[:-1] == design.ports and line[-1] == design.name
    outputs = re.search(r"^\+ \[(.*)\] to_analog$", text, re.M).group(1).split()
    assert outputs == design.code_pins + ["DONE"]
    assert design.code_pins[:2] == ["C3", "C2"] and design.code_pins[-1] == "FB0"


def test_sweep_bench_records_the_clock_the_watched_stage_and_every_code_pin(design):
    text = render.bench(design, "sweep")
    vectors = re.search(r"^wrdata sweep\.txt (.*)$", text, re.M).group(1).split()
    print(vectors)
    assert vectors[:3] == ["v(OUT)", "v(xdut.s3)", "v(xdut.s1)"]
    assert vectors[3:] == [f"v({p})" for p in design.code_pins]
    assert set(design.sweep_nets) <= set(design.probed_nets)


def test_sweep_bench_bridges_switch_within_20_ps(design):
    text = render.bench(design, "sweep")
    delays = re.findall(r"(?:delay|t_rise|t_fall) = (\d+)p", text)
    print("bridge and register delays (ps):", delays)
    assert len(delays) == 5 and all(int(d) <= 20 for d in delays)



# run500 and enable benches
@pytest.mark.parametrize("name", ["run500", "enable"])
def test_search_bench_names_its_generator_and_title(design, name):
    head = render.bench(design, name).splitlines()[:2]
    print(head)
    assert head[0].startswith(f"* {name}: ")
    assert "monodel render" in head[1] and "designs/dco_conv.toml" in head[1]


@pytest.mark.parametrize("name", ["run500", "enable"])
def test_search_bench_drives_every_code_pin_from_its_bit(design, name):
    text = render.bench(design, name)
    line = re.search(r"^xdut (.*)$", text, re.M).group(1).split()
    assert line[:-1] == design.ports and line[-1] == design.name
    sources = re.findall(r"^v(\w+) ([CF]B?\d+) 0 0$", text, re.M)
    assert [pin for _, pin in sources] == design.code_pins
    # Each bit sets its pin to b and its complement to 1 - b, from the bit of the whole code
    weights = {}
    for weight, pin, bar in re.findall(
            r"let b = floor\(trial / (\d+)\) - 2 \* floor\(trial / \d+\)\n\s*alter v(\w+) dc = b \* vdd_v\n"
            r"\s*alter v(\w+) dc = \(1 - b\) \* vdd_v", text):
        weights.setdefault(pin, set()).add(int(weight))
        assert bar == pin[0] + "b" + pin[1:]
    print({p: sorted(w) for p, w in weights.items()})
    assert weights == {**{f"c{i}": {64 << i} for i in range(design.nc)}, **{f"f{i}": {1 << i} for i in range(design.nf)}}


def test_run500_times_twenty_periods_and_prints_its_figures(design):
    text = render.bench(design, "run500")
    printed = re.findall(r'^\s*echo "(\w+) = \$&\w+"$', text, re.M)
    print(printed)
    assert printed == ["code", "f_mhz", "err_mhz", "idd_ua", "duty_pct"]
    assert "let period = (t_last - t_first) / 20" in text
    assert re.search(r"meas tran i_avg avg i\(vdd\) from=\$&t_first to=\$&t_last", text)


def test_enable_counts_edges_from_5_to_25_ns_after_en_falls(design):
    text = render.bench(design, "enable")
    assert "t_edge >= t_off + 5e-9 & t_edge <= t_off + 25e-9" in text
    assert re.findall(r'^\s*echo "(\w+) = \$&\w+"$', text, re.M) == ["off_edges", "start_ns"]


def test_render_writes_every_bench(design, tmp_path):
    render.write(design, tmp_path)
    names = sorted(p.name for p in (tmp_path / "benches").iterdir())
    print(names)
    assert names == ["enable.sp", "overlap.sp", "run500.sp", "supply.sp", "sweep.sp"]
