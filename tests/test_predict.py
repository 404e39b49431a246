"""The predicted period of dco_conv against the sweep."""

import pytest

from monodel.model import predict, ring, wiring
from tests import model_cases
from tests.conftest import CASES


def test_the_worst_code_is_picked_in_either_order():
    simulated = {(0, 0): 100.0, (0, 1): 100.0, (0, 2): 100.0}
    for first, second in ((110.5, 89.0), (89.0, 110.5)):
        predicted = {(0, 0): 100.0, (0, 1): first, (0, 2): second}
        e = predict.compare(predicted, simulated)
        assert e["worst_err_pct"] == pytest.approx(-11.0 if first == 110.5 else -11.0)
        assert e["worst_code"] == ((0, 2) if first == 110.5 else (0, 1))
        assert e["misses"] == [(0, 1), (0, 2)]


@pytest.mark.parametrize("period, within", [(109.99, 100.0), (110.01, 50.0), (90.01, 100.0), (89.99, 50.0)])
def test_the_band_is_ten_percent(period, within):
    e = predict.compare({(0, 0): 100.0, (0, 1): period}, {(0, 0): 100.0, (0, 1): 100.0})
    assert e["within_pct"] == pytest.approx(within)


def test_a_code_without_a_prediction_fails():
    with pytest.raises(predict.PredictError, match=r"\(0, 1\)"):
        predict.compare({(0, 0): 100.0}, {(0, 0): 100.0, (0, 1): 100.0})


def test_missing_and_garbled_sweep_tables_fail(tmp_path):
    with pytest.raises(predict.PredictError):
        predict.read_sweep(tmp_path / "none.csv")
    (tmp_path / "t.csv").write_text("c,f,period_ps\n0,0,2000.0\n0,1,x\n")
    with pytest.raises(predict.PredictError, match="row 3"):
        predict.read_sweep(tmp_path / "t.csv")
    (tmp_path / "t.csv").write_text("c,f,period_ps\n")
    with pytest.raises(predict.PredictError, match="no codes"):
        predict.read_sweep(tmp_path / "t.csv")
    (tmp_path / "t.csv").write_text("c,f,period_ps\n0,0,2000.0\n1,0,1900.0\n")
    assert predict.read_sweep(tmp_path / "t.csv") == {(0, 0): 2000.0, (1, 0): 1900.0}


def test_every_code_of_dco_conv_is_predicted_and_the_top_code_is_fastest(design):
    model = model_cases.known()
    model["families"]["and2_0.13"] = dict(model["families"]["inverter_0.13"], kind="and2")
    table = ring.table(model, design, wiring.estimated(design))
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
        r["t_rise_ps"], r["t_fall_ps"] = 100.0, 100.0
        rows.append(r)
    got = cells.compare(model, rows)
    assert [g[0] for g in got] == [c.name for c in chosen]
    # The coarse cell at code 15 is faster than at code 0 in the model
    rise = {g[0]: g[2] for g in got}
    assert rise["coarse15@small"] < rise["coarse0@small"]
