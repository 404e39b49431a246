"""Ring stages as characterised rows: the deck, the log reader, the rows and a refit with them."""

import filecmp
import json
import shutil

import pytest

from tests.conftest import CASES
from monodel import char
from monodel.bench import ring_rows
from monodel.model import delay, fit, ring, wiring

POINT = ("tt", 27.0, 1.2)
CODES = [(0, 0), (15, 63)]


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def committed_point():
    return fit.point({"tt": fit.load("tt")}, *POINT)


def stand_in_rows(design):
    """Return the rows of the two codes of the stand-in log, which a run of the schematic printed."""
    found = ring_rows.read((CASES / "ring_rows_log.txt").read_text(), "deck", CODES)
    model, wire = committed_point(), wiring.estimated(design)
    return [r for code in CODES for r in ring_rows.stage_rows(design, POINT, code, found[code], model, wire)]


@pytest.fixture(scope="module")
def refitted(tmp_path_factory):
    """Refit tt 27 C 1.2 V with the stand-in's rows, once for the module (about 20 CPU-s)."""
    from monodel import design as design_mod
    from tests.conftest import DESIGN

    d = design_mod.load(DESIGN)
    rows = stand_in_rows(d)
    out = tmp_path_factory.mktemp("models")
    print(f"test: refitting {POINT} with {len(rows)} stand-in rows into {out}")
    written = ring_rows.refit(fit.MODELS, char.DATA, rows, out, workers=1)
    return d, rows, out, written


def test_deck_holds_the_point_the_wiring_and_every_figure(design, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    wire = wiring.estimated(design)
    text = ring_rows.deck(design, ("ss", -40, 1.14), CODES, {code: 2000.0 for code in CODES}, wire)
    lines = text.splitlines()
    print("\n".join(lines[:6]))
    assert lines[0].startswith("* ring_rows: dco_conv schematic")
    assert ".lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in lines
    assert f"xdut {' '.join(design.ports)} dco_conv" in lines and "cload OUT 0 10f" in lines
    for k, net in enumerate(wiring.RING_NETS):
        assert f"cw{k} xdut.{net} 0 {wire[net]:g}f" in lines
    for code in CODES:
        for name in ring_rows.figure_names(code):
            assert f'echo "{name} = $&{name.rsplit("_c", 1)[0]}"' in text, name
    assert lines[-2:] == [".endc", ".end"]


def test_log_gives_every_edge_of_every_code():
    log = (CASES / "ring_rows_log.txt").read_text()
    found = ring_rows.read(log, "deck", CODES)
    assert found[(0, 0)][("s1", "fall")] == (319.56, 334.6)
    assert found[(15, 63)][("s3", "rise")] == (98.619, 87.546)
    assert all(len(edges) == 8 for edges in found.values())
    assert ring_rows.doubled(log) == [((0, 0), "s2", "rise", 0.937107), ((0, 0), "s2", "fall", 0.937117)]


@pytest.mark.parametrize("case, match", [
    ("missing", r"deck: code \(0,0\) printed no s3_rise_delay_ps"),
    ("garbled", r"deck: code \(15,63\): garbled figure s2_fall_tran_ps = '282.8x6'"),
    ("skipped", r"deck: code \(15,63\): the delays add up to 2642.76 ps against a period of 1321.38 ps"),
])
def test_bad_log_fails_naming_the_code(case, match):
    text = (CASES / f"ring_rows_log_{case}.txt").read_text()
    with pytest.raises(ring_rows.RingRowsError, match=match):
        ring_rows.read(text, "deck", CODES)


def test_log_with_a_code_not_run_or_a_time_out_of_range_fails():
    text = (CASES / "ring_rows_log.txt").read_text()
    with pytest.raises(ring_rows.RingRowsError, match=r"code \(15,63\) has a figure but is not run"):
        ring_rows.read(text, "deck", [(0, 0)])
    with pytest.raises(ring_rows.RingRowsError, match=r"s1_fall_delay_ps = -319.56 is not a time"):
        ring_rows.read(text.replace("= 319.56", "= -319.56"), "deck", CODES)


def test_rows_hold_the_columns_families_and_loads_of_the_model(design):
    rows = stand_in_rows(design)
    model, wire = committed_point(), wiring.estimated(design)
    assert [r["config"] for r in rows[:4]] == [f"dco_conv:{n}@c0_f0" for n in ("s1", "s2", "s3", "s0")]
    for r in rows:
        assert set(r) == set(char.COLUMNS) and r["drive"] == "ring" and not r["held_back"]
        assert r["family"] == ("and2_0.13" if r["kind"] == "and2" else "branch_0.13_1_switch_rail")
    # s3's rise follows s2's fall; s0 is not inverting, so its rise follows s3's rise
    s2, s3, s0 = rows[1], rows[2], rows[3]
    assert s3["tin_rise_ps"] == s2["tout_fall_ps"] and s0["tin_rise_ps"] == s3["tout_rise_ps"]
    edges = {(e["net"], e["edge"]): e for e in ring.loop_edges(model, ring.conv_stages(design, 0, 0), wire, check=False)}
    assert s0["cload_rise_ff"] == round(edges[("s0", "rise")]["load"], 4)


def test_fingers_split_into_parts_predict_as_the_whole_stage(design):
    model = committed_point()
    parts = ring.cell_parts(design.fine, 63)
    split = ring_rows._split_fingers(parts)
    assert len(split) == 1 + sum(b.fingers for b in design.fine.branches)
    for edge in delay.EDGES:
        whole = delay.stage_edge(model, parts, "dsc", edge, 30.0, 200.0)
        assert delay.stage_edge(model, split, "dsc", edge, 30.0, 200.0) == pytest.approx(whole, rel=1e-12)


def test_refit_writes_every_process_and_says_what_it_refitted(refitted):
    _, rows, out, written = refitted
    assert sorted(p.name for p in written) == sorted(
        [f"{char.kit.CORNER_SECTIONS[p]}.json" for p in char.kit.CORNER_SECTIONS] + ["wiring_dco_conv.json"])
    for process in char.kit.CORNER_SECTIONS:
        if process != "tt":
            assert filecmp.cmp(fit.model_path(process), fit.model_path(process, out), shallow=False), process
    doc = json.loads(fit.model_path("tt", out).read_text())
    print(doc["generator"])
    assert "tt 27 C 1.20 V refitted with 8 ring stages" in doc["generator"] and "c0_f0, c15_f63" in doc["generator"]
    old = json.loads(fit.model_path("tt").read_text())
    for before, after in zip(old["points"], doc["points"]):
        if (after["temp_c"], after["vdd"]) == (27.0, 1.2):
            assert after["ring_stages"] == [r["config"] for r in rows]
        else:
            assert before == after


def test_refit_moves_the_period_toward_the_schematic(refitted):
    d, rows, out, _ = refitted
    wire = wiring.estimated(d)
    new = fit.point({"tt": fit.load("tt", out)}, *POINT)
    for code in CODES:
        simulated = sum(r["t_rise_ps"] + r["t_fall_ps"] for r in rows if r["config"].endswith(f"@c{code[0]}_f{code[1]}"))
        before = ring.period_ps(committed_point(), d, *code, wire, check=False)
        after = ring.period_ps(new, d, *code, wire, check=False)
        print(f"test: {code}: schematic {simulated:.1f} ps, model {before:.1f} ps before and {after:.1f} ps after")
        assert abs(after - simulated) < abs(before - simulated)


@pytest.mark.parametrize("change, match", [
    ({"family": "branch_0.2_1_switch_rail"}, "family branch_0.2_1_switch_rail is not in the models"),
    ({"temp_c": 33.0}, "tt 33 C 1.20 V: .*no fitted point"),
    ({"process": "xx"}, "process 'xx'"),
    ({"drive": "twin"}, "drive 'twin' is not 'ring'"),
    ({"t_rise_ps": -900.0}, "rise delay -900.0 ps"),
])
def test_row_of_unknown_family_or_point_fails(design, tmp_path, change, match):
    rows = stand_in_rows(design)
    rows[0] = {**rows[0], **change}
    with pytest.raises(ring_rows.RingRowsError, match=match):
        ring_rows.refit(fit.MODELS, char.DATA, rows, tmp_path, workers=1)
    assert not list(tmp_path.iterdir())


def test_failed_simulation_fails_naming_the_code(design, tmp_path, monkeypatch):
    need_ngspice()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ring_rows.RingRowsError, match=r"tt_27C_1.20V_0: code \(15,63\): ngspice"):
        ring_rows.ring_rows(design, POINT, [(15, 63)], tmp_path / "run")


def test_run_at_tt_gives_the_rows_of_one_code(design, tmp_path):
    need_ngspice()
    rows = ring_rows.ring_rows(design, POINT, [(15, 63)], tmp_path, workers=1)
    period = sum(r["t_rise_ps"] + r["t_fall_ps"] for r in rows)
    model = ring.period_ps(committed_point(), design, 15, 63, wiring.estimated(design))
    print(f"test: (15,63): schematic {period:.1f} ps, model {model:.1f} ps")
    assert len(rows) == 4 and abs(period / model - 1) < 0.2
    assert (tmp_path / "tt_27C_1.20V_0" / "run.log").exists()


def test_refit_over_its_own_models_fails(design, tmp_path):
    with pytest.raises(ring_rows.RingRowsError, match="a folder of their own"):
        ring_rows.refit(fit.MODELS, char.DATA, stand_in_rows(design), fit.MODELS, workers=1)
