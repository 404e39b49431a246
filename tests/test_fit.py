"""Fit of the per-branch delay model."""

import pytest

from monodel import char
from monodel.model import delay, fit
from tests import model_cases


def test_fit_recovers_known_coefficients():
    print("fit: a synthetic point from known coefficients")
    got = fit.fit_point(model_cases.rows(), model_cases.VDD)
    want = model_cases.known()["families"]
    for name in model_cases.FAMILIES:
        for edge in delay.EDGES:
            for key, value in want[name][edge].items():
                assert got[name][edge][key] == pytest.approx(value, rel=1e-3, abs=1e-3), (name, edge, key)
        for key, value in want[name]["cin"]["rise"].items():
            assert got[name]["cin"]["rise"][key] == pytest.approx(value, rel=1e-3), (name, key)


def test_held_back_points_are_not_fitted_and_are_reported():
    rows = model_cases.rows()
    point = {"vdd": model_cases.VDD, "families": fit.fit_point(rows, model_cases.VDD)}
    e = fit.errors(point, rows)
    assert e["held_back"] == sum(1 for r in rows if r["held_back"]) > 0
    assert e["held_back_delay_pct"] < 0.1

    # Spoil only the held-back stages: the fit does not move and their error shows
    spoilt = [dict(r, t_rise_ps=r["t_rise_ps"] * 1.2) if r["held_back"] else r for r in rows]
    point = {"vdd": model_cases.VDD, "families": fit.fit_point(spoilt, model_cases.VDD)}
    e = fit.errors(point, spoilt)
    assert e["fit_delay_pct"] < 0.1
    # A delay's error is taken over its size, a tenth of its input transition and 5 ps
    want = max(100 * 0.2 * r["t_rise_ps"] / (1.2 * r["t_rise_ps"] + 0.1 * r["tin_rise_ps"] + 5.0)
               for r in rows if r["held_back"])
    assert e["held_back_delay_pct"] == pytest.approx(want, rel=1e-2)


def test_a_missing_corner_point_fails():
    rows = [dict(r, temp_c=float(t), vdd=float(v)) for t in (-40, 27) for v in (1.14, 1.2, 1.26)
            for r in model_cases.rows()]
    with pytest.raises(fit.FitError, match="60 C 1.20 V, 125 C 1.14 V"):
        fit.fit_table(rows, "tt")


def test_a_point_of_another_process_fails():
    rows = [dict(r, process="ss") for r in model_cases.rows()]
    with pytest.raises(fit.FitError, match="no characterised stages"):
        fit.fit_table(rows, "tt")


def test_a_missing_extra_point_fails():
    rows = [dict(r, temp_c=float(t), vdd=float(v)) for t in (-40, 27, 125) for v in (1.14, 1.2, 1.26)
            for r in model_cases.rows()]
    with pytest.raises(fit.FitError, match="no characterised stages at 0 C 1.20 V, 60 C 1.20 V"):
        fit.fit_table(rows, "tt")


def test_a_missing_family_fails(monkeypatch):
    rows = [dict(r, temp_c=p.temp_c, vdd=p.vdd) for p in char.points(["tt"]) for r in model_cases.rows()]
    with pytest.raises(fit.FitError, match="no rows of"):
        fit.fit_table(rows, "tt")


def test_the_fit_reads_ramp_rows_and_output_transitions():
    rows = model_cases.rows()
    ramps = [r for r in rows if r["drive"] == "ramp"]
    print(f"fit: {len(ramps)} ramp rows of {len(rows)}")
    assert ramps
    twins = [r for r in rows if r["drive"] == "twin"]
    slow = twins + [dict(r, t_rise_ps=1.3 * r["t_rise_ps"]) for r in ramps]
    assert fit.fit_point(slow, model_cases.VDD) != fit.fit_point(rows, model_cases.VDD)
    late = [dict(r, tout_fall_ps=1.3 * r["tout_fall_ps"]) for r in rows]
    assert fit.fit_point(late, model_cases.VDD) != fit.fit_point(rows, model_cases.VDD)


def test_a_coefficient_at_a_bound_is_named():
    bounds = ([0.0, -1.0, 0.0], [10.0, 1.0, 5.0])
    assert fit._at_bound([0.0, 0.5, 5.0], bounds, ["a", "b", "c"]) == ["a", "c"]
    assert fit._at_bound([1e-4, -0.999, 4.999], bounds, ["a", "b", "c"]) == []


def test_a_recovered_model_has_no_coefficient_at_a_bound():
    rows = model_cases.rows()
    point = {"vdd": model_cases.VDD, "families": fit.fit_point(rows, model_cases.VDD)}
    assert fit.errors(point, rows)["at_bound"] == []


def test_a_branch_without_its_inverter_fails():
    rows = [r for r in model_cases.rows() if r["family"] != "inverter_0.45"]
    with pytest.raises(fit.FitError, match="inverter_0.45 is not characterised"):
        fit.fit_point(rows, model_cases.VDD)


def test_missing_and_garbled_models_fail(tmp_path):
    with pytest.raises(fit.FitError, match="mos_tt.json"):
        fit.load("tt", tmp_path)
    (tmp_path / "mos_tt.json").write_text("{\"points\": [{\"vdd\": 1.2}]}\n")
    with pytest.raises(fit.FitError, match="families"):
        fit.load("tt", tmp_path)
    (tmp_path / "mos_tt.json").write_text("not json\n")
    with pytest.raises(fit.FitError):
        fit.load("tt", tmp_path)


def test_a_point_not_fitted_fails():
    models = {"tt": {"points": [{"temp_c": 27.0, "vdd": 1.2, "families": {}}]}}
    assert fit.point(models, "tt", 27, 1.2)["vdd"] == 1.2
    with pytest.raises(fit.FitError, match="no fitted point at 27 C 1.26 V"):
        fit.point(models, "tt", 27, 1.26)


def test_the_committed_model_is_the_fit_of_the_committed_table():
    print("fit: refit one corner point of the committed tt table")
    table = char.read_table(char.table_path("tt"))
    rows = [r for r in table if r["temp_c"] == 27.0 and r["vdd"] == 1.2]
    refit = {"vdd": 1.2, "families": fit.fit_point(rows, 1.2)}
    committed = fit.point({"tt": fit.load("tt")}, "tt", 27.0, 1.2)

    # Compare what the coefficients predict: a flat direction of the fit (an offset against a capacitance)
    # can move with the floating-point order of the solver while every delay stays put
    worst = 0.0
    for r in rows:
        for a, b in zip(fit.predicted(refit, r), fit.predicted(committed, r)):
            worst = max(worst, abs(a / b - 1))
    print(f"fit: largest difference between the refit and the committed model {100 * worst:.4f} %")
    assert worst < 1e-3
