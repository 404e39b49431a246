"""The verify verb: predicted tables, their comparison with the sweep, and the sweep's prediction figure."""

from pathlib import Path

import pytest

from monodel import design as design_mod
from monodel import limits, verify
from monodel.bench import sweep, sweep_run
from monodel.model import predict
from tests.conftest import CASES, DESIGN

EXTRACTED = CASES / "verify_extracted.spice"


def flat(errors_pct):
    """Return (predicted, simulated) tables of 100 MHz codes whose predictions carry the given errors."""
    simulated = {(0, k): 100.0 for k in range(len(errors_pct))}
    predicted = {(0, k): 100.0 * (1 + e / 100) for k, e in enumerate(errors_pct)}
    return predicted, simulated


# Band and share

@pytest.mark.parametrize("error, within", [(9.99, 100.0), (10.01, 50.0), (-9.99, 100.0), (-10.01, 50.0)])
def test_the_band_is_ten_percent_of_frequency_either_way(error, within):
    e = predict.compare(*flat([0.0, error]))
    print(f"verify: error {error:+.2f} % gives within_pct = {e['within_pct']}")
    assert e["within_pct"] == pytest.approx(within)


def test_equal_errors_of_either_sign_count_alike():
    for size in (9.5, 10.5):
        plus = predict.compare(*flat([0.0, size]))
        minus = predict.compare(*flat([0.0, -size]))
        assert plus["within_pct"] == minus["within_pct"]
        assert plus["misses"] == minus["misses"]


def test_nine_codes_of_ten_is_exactly_ninety_percent_and_meets_the_row():
    e = predict.compare(*flat([1.0] * 9 + [12.0]))
    assert e["within_pct"] == 90.0
    assert e["misses"] == [(0, 9)]
    met, _ = limits.margin(limits.load()["prediction"], e["within_pct"])
    assert met
    met, _ = limits.margin(limits.load()["prediction"], predict.compare(*flat([1.0] * 8 + [12.0] * 2))["within_pct"])
    assert not met


def test_the_largest_error_is_picked_in_either_order():
    for errors, code in (([3.0, -7.5, 5.0], (0, 1)), ([-7.5, 3.0, 5.0], (0, 0)), ([5.0, 3.0, 7.5], (0, 2))):
        e = predict.compare(*flat(errors))
        assert e["worst_code"] == code
        assert abs(e["worst_err_pct"]) == pytest.approx(7.5)


def test_a_code_missing_from_either_table_fails():
    predicted, simulated = flat([0.0, 1.0])
    with pytest.raises(predict.PredictError, match=r"no prediction for code \(0, 1\)"):
        predict.compare({(0, 0): 100.0}, simulated)
    with pytest.raises(predict.PredictError, match=r"no simulated frequency for code \(0, 1\)"):
        predict.compare(predicted, {(0, 0): 100.0})


def test_the_median_and_90th_percentile_of_the_sizes():
    e = predict.compare(*flat([-1.0, 2.0, 3.0, -4.0, 5.0, 6.0, -7.0, 8.0, 9.0, -10.0]))
    assert e["median_abs_pct"] == pytest.approx(5.5)
    assert e["p90_abs_pct"] == pytest.approx(9.0)


# Sweep tables

def test_missing_and_garbled_sweep_tables_fail(tmp_path):
    with pytest.raises(predict.PredictError):
        verify.read_sweep(tmp_path / "none.csv")
    (tmp_path / "t.csv").write_text("c,f,period_ps\n0,0,2000.0\n0,1,x\n")
    with pytest.raises(predict.PredictError, match="could not convert"):
        verify.read_sweep(tmp_path / "t.csv")
    (tmp_path / "t.csv").write_text("c,f,period_ps\n0,0,2000.0\n0,1,0\n")
    with pytest.raises(predict.PredictError, match=r"code \(0, 1\) has a period of 0.0 ps"):
        verify.read_sweep(tmp_path / "t.csv")
    (tmp_path / "t.csv").write_text("c,f,period_ps\n")
    with pytest.raises(predict.PredictError, match="no codes"):
        verify.read_sweep(tmp_path / "t.csv")
    (tmp_path / "t.csv").write_text("c,f,period_ps\n0,0,2000.0\n1,0,1900.0\n")
    assert verify.read_sweep(tmp_path / "t.csv") == pytest.approx({(0, 0): 500.0, (1, 0): 1e6 / 1900})


# Predicted tables

@pytest.fixture
def written(tmp_path, capsys):
    """Run the verify verb on a small extracted netlist into tmp_path; return the tt table's path."""
    assert verify.main([str(DESIGN), "--build", str(tmp_path), "--extracted", str(EXTRACTED)]) == 0
    print(capsys.readouterr().out)
    return tmp_path / "predicted" / "dco_conv.tt.csv"


def test_verify_writes_a_table_a_corner_with_its_header(written, design):
    for corner in predict.corners():
        assert (written.parent / f"dco_conv.{corner}.csv").exists()
    text = written.read_text()
    assert "# Written by `monodel verify designs/dco_conv.toml`" in text
    assert "# model: models/mos_tt.json sha256=" in text
    assert "# wiring: read from tests/cases/verify_extracted.spice: " in text and "s2 30.000 fF" in text
    table = predict.read_table(written, design, DESIGN)
    assert len(table) == 1 << (design.nc + design.nf)
    assert max(table, key=table.get) == (15, 63) and min(table, key=table.get) == (0, 0)


def test_a_missing_garbled_or_short_table_fails(written, design, tmp_path):
    with pytest.raises(predict.PredictError, match="No such file"):
        predict.read_table(tmp_path / "none.csv", design, DESIGN)
    lines = written.read_text().splitlines()
    bad = tmp_path / "bad.csv"
    bad.write_text("\n".join(lines[:-1] + ["15,63,fast"]) + "\n")
    with pytest.raises(predict.PredictError, match="unread"):
        predict.read_table(bad, design, DESIGN)
    bad.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(predict.PredictError, match=r"no prediction for code \(15, 63\)"):
        predict.read_table(bad, design, DESIGN)
    bad.write_text("\n".join(line for line in lines if not line.startswith("c,f")) + "\n")
    with pytest.raises(predict.PredictError, match="no column line"):
        predict.read_table(bad, design, DESIGN)


def test_a_table_of_another_design_or_version_fails(written, design, tmp_path):
    text = written.read_text()
    other = tmp_path / "other.csv"
    other.write_text(text.replace("design: dco_conv ", "design: dco_reduced "))
    with pytest.raises(predict.PredictError, match="another design"):
        predict.read_table(other, design, DESIGN)
    edited = tmp_path / "dco_conv.toml"
    edited.write_text(DESIGN.read_text() + "\n# edited\n")
    with pytest.raises(predict.PredictError, match="another design"):
        predict.read_table(written, design, edited)
    other.write_text(text.replace("sha256=", "sha256=0", 2))
    with pytest.raises(predict.PredictError):
        predict.read_table(other, design, DESIGN)


def test_a_table_of_changed_models_fails(written, design, tmp_path):
    text = written.read_text()
    stale = tmp_path / "stale.csv"
    lines = text.splitlines()
    lines = [line if not line.startswith("# model: ") else line[:-4] + "0000" for line in lines]
    stale.write_text("\n".join(lines) + "\n")
    with pytest.raises(predict.PredictError, match="has changed"):
        predict.read_table(stale, design, DESIGN)


def test_the_committed_tables_are_read(design):
    for corner in predict.corners():
        table = predict.read_table(predict.ROOT / "views" / "predicted" / f"dco_conv.{corner}.csv", design, DESIGN)
        print(f"verify: committed {corner}: {min(table.values()):.1f} to {max(table.values()):.1f} MHz")


def test_verify_fails_when_signoff_extract_cannot_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "dco_conv.gds").write_bytes(b"")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "dco_conv.spice").write_text("* dco_conv\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert verify.main([str(DESIGN), "--build", str(tmp_path)]) == 1
    assert "verify: failed" in capsys.readouterr().err
    assert not (tmp_path / "predicted").exists()


def test_verify_fails_without_a_layout_or_a_schematic(tmp_path, capsys):
    assert verify.main([str(DESIGN), "--build", str(tmp_path)]) == 1
    assert "run make layout" in capsys.readouterr().err
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "dco_conv.gds").write_bytes(b"")
    assert verify.main([str(DESIGN), "--build", str(tmp_path)]) == 1
    assert "run make render" in capsys.readouterr().err


def test_verify_against_a_run_fails_on_a_missing_sweep(tmp_path, capsys):
    assert verify.main([str(DESIGN), "--build", str(tmp_path), "--extracted", str(EXTRACTED),
                        "--run", str(tmp_path / "run")]) == 1
    assert "sweep_table.csv" in capsys.readouterr().err


def test_verify_against_a_run_prints_every_miss(written, tmp_path, capsys):
    # A sweep 10.5 % slower than the prediction at (3,7) and equal elsewhere
    for corner in predict.corners():
        table = {code: f for code, f in predict.read_table(written.parent / f"dco_conv.{corner}.csv",
                                                            *_design_pair()).items()}
        folder = tmp_path / "run" / "spec" / "sweep" / corner
        folder.mkdir(parents=True)
        rows = [f"{c},{f},{1e6 / (mhz / (1.105 if (c, f) == (3, 7) else 1.0)):.6f}" for (c, f), mhz in sorted(table.items())]
        (folder / sweep.TABLE).write_text("c,f,period_ps\n" + "\n".join(rows) + "\n")
    assert verify.main([str(DESIGN), "--build", str(tmp_path), "--extracted", str(EXTRACTED),
                        "--run", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "tt: predict_within_10pct = 99.90" in out
    assert "tt: miss at (3,7)" in out and "+10.50 %" in out


def _design_pair():
    from monodel import design as design_mod

    return design_mod.load(DESIGN), DESIGN


# The sweep's figure

def kept(table, slower=None):
    return [sweep.Period(c, f, 0.0, 1e-6 / (mhz / (1.2 if (c, f) == slower else 1.0)), 0.0)
            for (c, f), mhz in sorted(table.items())]


def test_the_sweep_prints_the_share_and_every_miss(capsys):
    table = {(0, 0): 300.0, (0, 1): 310.0, (1, 0): 400.0, (1, 1): 410.0}
    assert sweep_run.prediction(kept(table, slower=(1, 0)), table) == 0
    out = capsys.readouterr().out
    print(out)
    assert "predict_within_10pct = 75.00" in out
    assert "prediction misses (1,0): predicted 400.000 MHz, simulated 333.333 MHz, error +20.00 %" in out


def test_the_sweep_fails_on_a_code_missing_from_the_prediction(capsys):
    table = {(0, 0): 300.0, (0, 1): 310.0}
    assert sweep_run.prediction(kept(table), {(0, 0): 300.0}) == 1
    assert "no prediction for code (0, 1)" in capsys.readouterr().err


def test_the_sweep_refuses_a_missing_prediction_before_simulating(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(EXTRACTED))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(EXTRACTED))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert sweep_run.main(["--design", str(DESIGN), "--predicted", str(tmp_path)]) == 1
    assert "dco_conv.tt.csv" in capsys.readouterr().err
    assert not list(tmp_path.glob("slice*"))


# Margins

def test_the_least_margin_is_picked_in_either_order():
    row = {"name": "fmin", "max": 500}
    for values in ([("tt", 400.0), ("ff", 480.0)], [("ff", 480.0), ("tt", 400.0)]):
        text, met = verify.worst(row, values)
        assert text.startswith("480 at ff") and met
    text, met = verify.worst({"name": "monotonic", "max": 0}, [("tt", 0.0), ("ss", 2.0)])
    assert text == "2 at ss, margin -2 NOT MET" and not met
    text, met = verify.worst({"name": "monotonic", "max": 0}, [("tt", 0.0)])
    assert text == "0 at tt, margin +0"


def test_the_sweep_figures_of_a_prediction(design):
    table = {(c, f): 300.0 + 20.0 * c + 0.5 * f for c in range(1 << design.nc) for f in range(1 << design.nf)}
    figures = verify.sweep_figures(design, table)
    assert figures["fmin_mhz"] == pytest.approx(300.0)
    assert figures["fmax_mhz"] == pytest.approx(300.0 + 20.0 * 15 + 0.5 * 63)
    assert figures["fine_step_mhz"] == pytest.approx(0.5)
    assert figures["reversals"] == 0


def test_a_garbled_values_table_of_the_run_fails(tmp_path):
    assert verify.run_values(tmp_path / "none") == {}
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfmin,tt,fast,MHz,layout\n")
    with pytest.raises(verify.VerifyError, match="unread"):
        verify.run_values(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfmin,tt,466.1,MHz,layout\n")
    assert verify.run_values(tmp_path) == {"fmin": [("tt", 466.1)]}


def test_a_build_outside_the_project_is_extracted_from_its_own_layout(tmp_path, monkeypatch):
    d = design_mod.load(verify.ROOT / "designs" / "dco_conv_5_6.toml")
    for sub, name in (("gds", f"{d.name}.gds"), ("cells", f"{d.name}.spice")):
        (tmp_path / sub).mkdir()
        (tmp_path / sub / name).write_text("stand-in\n")
    seen = []

    def run(cmd, **kwargs):
        seen.append(cmd)
        raise OSError("stopped after the command was seen")

    monkeypatch.setattr(verify.subprocess, "run", run)
    with pytest.raises(OSError):
        verify.extract(d, tmp_path, verify.CONFIG)
    config = Path(seen[0][2])
    print(f"extract: {' '.join(seen[0][:3])}")
    assert config == tmp_path.resolve() / "extract.toml"
    assert f'layout = "{tmp_path.resolve() / "gds"}/{{cell}}.gds"' in config.read_text()
