"""The ring's predicted period, its wiring term and the cell check."""

import pytest

from monodel import accuracy
from monodel.model import ring, wiring
from tests import model_cases
from tests.conftest import CASES


def known_ring():
    model = model_cases.known()
    model["families"]["and2_0.13"] = dict(model["families"]["inverter_0.13"], kind="and2")
    return model


def test_every_code_of_dco_conv_is_predicted_and_the_top_code_is_fastest(design):
    model = known_ring()
    table = ring.table(model, design, wiring.estimated(design), check=False)
    assert len(table) == 1 << (design.nc + design.nf)
    assert min(table, key=table.get) == ((1 << design.nc) - 1, (1 << design.nf) - 1)
    assert max(table, key=table.get) == (0, 0)


def test_the_wiring_is_read_from_an_extracted_netlist():
    text = (CASES / "lumped_extracted.spice").read_text()
    # s0, s0__a and s0__b are one net: 2 fF and 1.5 fF to ground and 0.5 fF to Y
    assert wiring.extracted(text, nets=("s0", "y")) == {"s0": pytest.approx(4.0), "y": pytest.approx(1.5)}
    with pytest.raises(wiring.WiringError, match="net s9 is 0 nets"):
        wiring.extracted(text, nets=("s0", "s9"))
    with pytest.raises(wiring.WiringError, match="no wiring"):
        wiring.extracted("* schematic\nX0 a b c d sg13_lv_nmos w=1u l=1u\n", nets=("a",))


def test_the_wiring_estimate_counts_terminals(design):
    counts = wiring.terminals(design)
    print(f"wiring: terminals {counts}")
    assert counts == {"s0": 16, "s1": 24, "s2": 32, "s3": 22}
    assert wiring.estimated(design)["s2"] == pytest.approx(32 * wiring.FF_PER_TERMINAL)


def test_the_cell_check_covers_both_banks_and_agrees_with_its_own_model(design):
    from monodel.model import cells

    chosen = cells.configs(design)
    assert len(chosen) == 2 * (len(cells.CODES["coarse"]) + len(cells.CODES["fine"]))
    model = model_cases.known()
    rows = []
    for c in chosen:
        r = {"config": c.name, "kind": c.kind, "parts": c.parts, "load": c.load, "held_back": False,
             "cload_rise_ff": 20.0, "cload_fall_ff": 20.0, "cwire_rise_ff": 0.0, "cwire_fall_ff": 0.0}
        for edge in ("rise", "fall"):
            r[f"cin_{edge}_ff"] = 30.0
            r[f"tin_{edge}_ps"] = 100.0
        r["t_rise_ps"], r["t_fall_ps"] = 100.0, 100.0
        rows.append(r)
    got = cells.compare(model, rows)
    assert [g[0] for g in got] == [c.name for c in chosen]
    # The coarse cell at code 15 is faster than at code 0 in the model
    rise = {g[0]: g[2] for g in got}
    assert rise["coarse15@small"] < rise["coarse0@small"]


def test_the_edges_in_the_benchs_order_add_up_to_the_model_period(design):
    # The report's table pairs each edge with the bench's own, so a swapped edge shows here
    model = known_ring()
    wire = wiring.estimated(design)
    for code in ((0, 0), (7, 40), (15, 63)):
        rows = accuracy.edge_rows(model, design, code, wire, check=False)
        assert [(r["net"], r["edge"]) for r in rows] == [(n, e) for n, e, _, _ in accuracy.LOOP]
        assert sum(r["delay"] for r in rows) == pytest.approx(ring.period_ps(model, design, *code, wire, check=False),
                                                             rel=1e-12)


def test_each_edge_sees_the_transition_of_the_edge_before_it(design):
    model = known_ring()
    rows = {(r["net"], r["edge"]): r for r in accuracy.edge_rows(model, design, (0, 0), wiring.estimated(design), check=False)}
    for net, edge, before, before_edge in accuracy.LOOP:
        assert rows[(net, edge)]["tin"] == pytest.approx(rows[(before, before_edge)]["tout"], abs=2e-3)


def test_an_edge_meets_its_target_within_ten_percent_or_ten_ps():
    rows = [{"net": "s1", "edge": "fall", "delay": 109.9}, {"net": "s1", "edge": "rise", "delay": 45.0},
            {"net": "s2", "edge": "rise", "delay": 221.0}, {"net": "s2", "edge": "fall", "delay": 200.0}]
    bench = {"s1_fall_ps": 100.0, "s1_rise_ps": 55.1, "s2_rise_ps": 200.0, "s2_fall_ps": 200.0}
    edges, stages = accuracy.edge_errors(rows, bench)
    assert [e[4] for e in edges] == [True, False, False, True]
    # s1: 154.9 against 155.1 ps; s2: 421 against 400 ps (+5.25 %)
    assert [(s[0], s[4]) for s in stages] == [("s1", True), ("s2", False)]


def test_the_eight_codes_follow_the_coarse_code_nearest_500_mhz(design):
    simulated = {(c, f): 300.0 + 20 * c + 0.3 * f for c in range(16) for f in range(64)}
    # 500 MHz lies nearest (9, 67 / 3 = 22): 480 + 6.6 = 486.6 ... (10, 0) = 500 exactly
    assert accuracy.eight_codes(design, simulated) == [(0, 0), (0, 63), (15, 0), (15, 63), (10, 0), (10, 31),
                                                      (10, 32), (10, 63)]


def test_stages_output_is_read_and_a_garbled_line_fails():
    names = [f"{n}_{e}_ps" for n, e, _, _ in accuracy.LOOP]
    line = "stages tt c=15.0 f=63.0: t0=1e-08, " + ", ".join(f"{n}={100 + k}" for k, n in enumerate(names))
    table = accuracy.parse_stages(line + ", period_ps=828\nnoise\n")
    assert table[("tt", 15, 63)]["s0_rise_ps"] == 107
    with pytest.raises(accuracy.AccuracyError, match="lacks a delay"):
        accuracy.parse_stages(line + "\n")
    with pytest.raises(accuracy.AccuracyError, match="unread"):
        accuracy.parse_stages("stages tt garbled\n")
    with pytest.raises(accuracy.AccuracyError, match="no stages lines"):
        accuracy.parse_stages("")


def test_a_code_the_stages_bench_left_out_fails(monkeypatch, tmp_path):
    names = [f"{n}_{e}_ps" for n, e, _, _ in accuracy.LOOP] + ["period_ps"]
    line = "stages tt c=0.0 f=0.0: " + ", ".join(f"{n}=100" for n in names) + "\n"

    class Done:
        returncode, stdout, stderr = 0, line, ""

    monkeypatch.setattr(accuracy.subprocess, "run", lambda *a, **k: Done())
    assert accuracy.run_stages("c.toml", ["tt"], [(0, 0)], tmp_path / "log")[("tt", 0, 0)]["period_ps"] == 100
    with pytest.raises(accuracy.AccuracyError, match=r"nothing at \('tt', 15, 63\)"):
        accuracy.run_stages("c.toml", ["tt"], [(0, 0), (15, 63)], tmp_path / "log")


def test_the_slews_are_read_from_each_runs_log_and_a_missing_or_short_log_fails(tmp_path):
    folder = tmp_path / "spec" / "stages" / "tt_c_4.0_f_31.0"
    folder.mkdir(parents=True)
    names = [f"s{n}_{e}_slew_ps" for n in range(4) for e in ("rise", "fall")]
    names += [f"s{n}_{s}_mv" for n in range(4) for s in ("low", "high")]
    text = "\n".join(f"{name} = {k + 0.5}" for k, name in enumerate(names)) + "\n"
    (folder / "run.log").write_text("noise\n" + text)
    got = accuracy.read_slews(tmp_path, "tt", (4, 31))
    assert got["s0_rise_slew_ps"] == 0.5 and len(got) == 16
    with pytest.raises(accuracy.AccuracyError, match="run.log"):
        accuracy.read_slews(tmp_path, "tt", (4, 32))
    (folder / "run.log").write_text(text.replace("s3_high_mv = 15.5", "s3_high_mv = garbled"))
    with pytest.raises(accuracy.AccuracyError, match="15 of the 16"):
        accuracy.read_slews(tmp_path, "tt", (4, 31))


def test_the_eight_codes_are_six_where_500_mhz_lies_at_an_end_of_the_range(design):
    simulated = {(c, f): 500.0 + 20 * c + 0.3 * f for c in range(16) for f in range(64)}
    assert accuracy.eight_codes(design, simulated) == [(0, 0), (0, 63), (15, 0), (15, 63), (0, 31), (0, 32)]
