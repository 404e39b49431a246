"""Code sweep in slices: splitting, decks, joining and failures."""

import pytest

from monodel.bench import sweep, sweep_run
from tests.conftest import ROOT

BODY = """* sweep: test bench
.param vdd = {vdd}
.param start = 0
.param last = 1023
.param hold = 2
.param step_ps = 10
vcode1 CODE1 0 0
vcode0 CODE0 0 0
.model register d_cosim(simulation = "$ROOT/build/cosim/dco_ctrl.so" delay = 10p)
.end
"""
HEADER = "* tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n.param start=960.0\n"
PARAMS = {"start": 4, "last": 7, "hold": 2, "step_ps": 10}


@pytest.mark.parametrize("first, last, count", [(0, 1023, 8), (960, 1023, 8), (28, 36, 8), (5, 7, 8), (0, 0, 8)])
def test_slices_cover_every_code_once_in_order(first, last, count):
    parts = sweep_run.slices(first, last, count)
    print(parts)
    codes = [c for a, b in parts for c in range(a, b + 1)]
    assert codes == list(range(first, last + 1))
    assert len(parts) == min(count, last - first + 1)
    sizes = [b - a + 1 for a, b in parts]
    assert max(sizes) - min(sizes) <= 1


def test_no_codes_fail():
    with pytest.raises(sweep_run.RunError):
        sweep_run.slices(10, 9)


def test_deck_sets_the_slice_and_keeps_the_header():
    text = sweep_run.deck(BODY, HEADER, "/run/cells.spice", PARAMS)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* sweep: test bench"
    assert ".param vdd=1.2" in lines and ".param vdd = {vdd}" not in lines
    assert ".param start=960.0" not in lines
    assert ".param start = 4" in lines and ".param last = 7" in lines
    assert lines.index(".include /run/cells.spice") < lines.index(".param start = 4")
    assert "$ROOT" not in text and str(sweep_run.ROOT / "build/cosim/dco_ctrl.so") in text


def test_deck_without_a_parameter_fails():
    with pytest.raises(sweep_run.RunError, match="no .param hold"):
        sweep_run.deck(BODY.replace(".param hold = 2\n", ""), HEADER, "n", PARAMS)


def test_deck_without_a_title_fails():
    with pytest.raises(sweep_run.RunError, match="title"):
        sweep_run.deck(BODY.split("\n", 1)[1], HEADER, "n", PARAMS)


def periods(codes, nf=2):
    return [sweep.Period(c >> nf, c & ((1 << nf) - 1), 0.0, 1e-9, 100.0) for c in codes]


def test_slices_join_in_order():
    kept = sweep_run.merge([periods([0, 1, 2]), periods([3, 4]), periods([5, 6, 7])], 2)
    assert [(p.c, p.f) for p in kept] == [(c >> 2, c & 3) for c in range(8)]


@pytest.mark.parametrize("parts", [([0, 1, 2], [4, 5]), ([0, 1, 2], [2, 3]), ([0, 1, 2], [1, 2, 3])])
def test_gap_or_overlap_between_slices_fails(parts):
    with pytest.raises(sweep_run.RunError, match="does not follow"):
        sweep_run.merge([periods(p) for p in parts], 2)


ARGS = ["--design", str(ROOT / "designs" / "dco_conv.toml"), "--predicted", str(ROOT / "views" / "predicted")]


def test_command_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert sweep_run.main(ARGS) == 1


def test_command_with_a_missing_netlist_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert sweep_run.main(ARGS) == 1


def test_parameter_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_START", "960.0")
    monkeypatch.delenv("SIGNOFF_HOLD", raising=False)
    assert sweep_run.parameter("start", 0) == 960
    assert sweep_run.parameter("hold", 2) == 2
