"""Netlists rendered from the templates."""

import re

import pytest

from monodel import design as design_mod
from monodel import render
from tests.conftest import DESIGN, ROOT

ELEVEN = DESIGN.parent / "dco_conv_5_6.toml"


@pytest.fixture(scope="module")
def eleven():
    return design_mod.load(ELEVEN)


@pytest.fixture(params=["4+6", "5+6"])
def either(request, eleven):
    """Each design in turn: the default 4 + 6 and the 5 + 6."""
    return design_mod.load(DESIGN) if request.param == "4+6" else eleven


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


@pytest.mark.parametrize("name", ["run500", "enable", "supply", "overlap"])
def test_search_bench_drives_every_code_pin_from_its_bit(either, name):
    design = either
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
    assert weights == {**{f"c{i}": {1 << (design.nf + i)} for i in range(design.nc)},
                       **{f"f{i}": {1 << i} for i in range(design.nf)}}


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


# The default design against its committed copies
@pytest.mark.parametrize("committed", ["cells/dco_conv.spice", "benches/sweep.sp", "benches/run500.sp",
                                       "benches/enable.sp", "benches/supply.sp", "benches/overlap.sp"])
def test_default_design_renders_its_committed_copies(design, tmp_path, committed):
    render.write(design, tmp_path)
    print(f"comparing {committed}")
    assert (tmp_path / committed).read_text() == (ROOT / committed).read_text()


# 5 + 6 design
def test_eleven_bits_ring_and_coarse_cell_take_c4_first(eleven):
    text = render.netlist(eleven)
    pins = "C4 C3 C2 C1 C0 CB4 CB3 CB2 CB1 CB0".split()
    assert re.search(r"^\* Pins: (.*)$", text, re.M).group(1).split() == eleven.ports
    assert re.search(r"^\.subckt dco_conv (.*)$", text, re.M).group(1).split() == eleven.ports
    assert eleven.ports[3:13] == pins
    cell = re.search(r"^\.subckt dco_conv_dsc_coarse (.*)$", text, re.M).group(1).split()
    print("coarse cell pins:", cell)
    assert cell == ["in", "out", *(p.lower() for p in pins), "vdd", "vss"]
    for stage in ("x1", "x2"):
        line = re.search(rf"^{stage} (.*)$", text, re.M).group(1).split()
        assert line[2:12] == pins and line[-1] == "dco_conv_dsc_coarse"
    fine = re.search(r"^x3 (.*)$", text, re.M).group(1).split()
    assert fine[2:14] == [f"F{i}" for i in range(5, -1, -1)] + [f"FB{i}" for i in range(5, -1, -1)]


def test_eleven_bits_weight_16_branch_switches_on_c4(eleven):
    text = render.netlist(eleven)
    body = text.split(".subckt dco_conv_dsc_coarse", 1)[1].split(".ends", 1)[0]
    rows = {words[0]: words for words in (line.split() for line in body.splitlines()[1:]) if words}
    # Two fingers of the weight 16 branch, rail-side switches gated by c4 and cb4
    for finger in (0, 1):
        n_switch, p_switch = rows[f"xns4_{finger}"], rows[f"xps4_{finger}"]
        print(n_switch, p_switch)
        assert n_switch[2] == "c4" and p_switch[2] == "cb4"
        assert n_switch[6] == "w=2.4u" and p_switch[6] == "w=4.8u"
    assert not any(name.startswith(("xns5", "xps5")) for name in rows)


def test_eleven_bits_sweep_runs_2048_codes(eleven):
    text = render.bench(eleven, "sweep")
    assert ".param last = 2047" in text
    # 20 ns to start and 12 ns a code
    assert re.search(r"^tran \$&tstep 24596n 0 \$&tstep$", text, re.M)
    inputs = re.search(r"^ain \[xdut\.s3 LOAD STEP (.*)\]$", text, re.M).group(1).split()
    print("register inputs:", inputs)
    assert inputs == ([f"HOLD{i}" for i in range(3, -1, -1)] + [f"CODE{i}" for i in range(10, -1, -1)]
                      + [f"LAST{i}" for i in range(10, -1, -1)])
    outputs = re.search(r"^\+ \[(.*)\] to_analog$", text, re.M).group(1).split()
    assert outputs == eleven.code_pins + ["DONE"]
    assert outputs[:2] == ["C4", "C3"] and outputs[5] == "CB4"
    vectors = re.search(r"^wrdata sweep\.txt (.*)$", text, re.M).group(1).split()
    assert vectors[3:] == [f"v({p})" for p in eleven.code_pins]


def test_eleven_bits_overlap_and_search_span_32_coarse_codes(eleven):
    overlap = render.bench(eleven, "overlap")
    # 31 coarse steps, both ends of each
    assert "while k < 62 & failed = 0" in overlap
    assert "let trial = c * 64 + 63" in overlap and "let trial = (c + 1) * 64" in overlap
    for name in ("run500", "enable", "supply"):
        text = render.bench(eleven, name)
        width = re.search(r"^let width = (\d+)$", text, re.M).group(1)
        print(f"{name}: coarse search over {width} bits")
        assert "let width = 5\nlet top = 1984\n" in text
    assert "let coarse = floor(best / 64)" in render.bench(eleven, "run500")
