"""CPU time of the sweep runs and of the other benches."""

import pytest

from monodel.bench import cost

LOG = "sweep: codes 0 to 1023 at tt\nsweep: slices simulated, {} CPU-seconds in all (999.0 s of ngspice analysis time)\n"


OVERLAP_LOG = "coarse_overlap_mhz = 3.2\nTotal analysis time (seconds) = {}\n"
TEMPS = (-40, 0, 27, 60, 125)


def write_run(root, times, fault_times=None, overlap=12.0):
    """Write the sweep command's log of each corner, in the run and in the msb_quarter fault, and the overlap
    bench's log at each temperature, in the run and in the coarse_gap fault."""
    for base, table in ((root / "spec", times), (root / "faults" / "msb_quarter" / "run" / "spec", fault_times or times)):
        for corner, value in table.items():
            log = base / "sweep" / corner / "command.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(LOG.format(value))
    for base in (root / "spec", root / "faults" / "coarse_gap" / "run" / "spec"):
        for corner in cost.CORNERS:
            for temp in TEMPS:
                log = base / "overlap" / f"{corner}_temp_{temp}" / "run.log"
                log.parent.mkdir(parents=True, exist_ok=True)
                log.write_text(OVERLAP_LOG.format(overlap))


def test_minutes_of_every_corner_and_the_fault(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900, "ff": 300}, {"tt": 660, "ss": 960, "ff": 330})
    figures = cost.measure(tmp_path)
    print(figures)
    assert figures["main"] == pytest.approx({"tt": 10.0, "ss": 15.0, "ff": 5.0})
    assert figures["msb_quarter"] == pytest.approx({"tt": 11.0, "ss": 16.0, "ff": 5.5})


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900})
    with pytest.raises(cost.CostError, match="no sweep run at ff"):
        cost.measure(tmp_path)


def test_log_without_a_time_fails(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900, "ff": 300})
    (tmp_path / "spec" / "sweep" / "ss" / "command.log").write_text("sweep: failed\n")
    with pytest.raises(cost.CostError, match="0 CPU times"):
        cost.measure(tmp_path)


def test_garbled_time_fails(tmp_path):
    write_run(tmp_path, {"tt": "6x0", "ss": 900, "ff": 300})
    with pytest.raises(cost.CostError):
        cost.measure(tmp_path)


def test_missing_fault_run_fails(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900, "ff": 300})
    import shutil
    shutil.rmtree(tmp_path / "faults")
    with pytest.raises(cost.CostError, match="no msb_quarter fault run"):
        cost.measure(tmp_path)


def test_command_writes_the_report(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900, "ff": 300})
    out = tmp_path / "cost.md"
    assert cost.main([str(tmp_path), "--report", str(out), "--ci-seconds", "1800", "--where", "a test run"]) == 0
    text = out.read_text()
    print(text)
    assert "| sweep | 10.0 | 15.0 | 5.0 | 30.0 |" in text
    assert "30.0 minutes of wall time" in text


def test_command_on_an_empty_folder_fails(tmp_path):
    assert cost.main([str(tmp_path)]) == 1


def test_bench_minutes_from_each_run_in_order():
    seen = []

    def run(config, bench, corner):
        seen.append((bench, corner))
        return {"tt": 30.0, "ss": 60.0, "ff": 15.0}[corner]

    figures = cost.bench_minutes(["run500", "enable"], run=run)
    print(figures)
    assert figures["run500"] == pytest.approx({"tt": 0.5, "ss": 1.0, "ff": 0.25})
    assert seen[:3] == [("run500", "tt"), ("run500", "ss"), ("run500", "ff")]


@pytest.mark.parametrize("seconds", [0.0, -1.0, float("nan")])
def test_bench_without_a_cpu_time_fails(seconds):
    with pytest.raises(cost.CostError):
        cost.bench_minutes(["run500"], run=lambda config, bench, corner: seconds)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(cost.CostError, match="failed"):
        cost.simulated_seconds(str(tmp_path / "absent.toml"), "run500", "tt")


def test_report_holds_the_other_benches(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900, "ff": 300})
    text = cost.report(cost.measure(tmp_path), None, "a test run",
                       {"run500": {"tt": 0.5, "ss": 1.0, "ff": 0.3}}, "a second test run")
    print(text)
    assert "| run500 | 0.5 | 1.0 | 0.3 | 1.8 |  |" in text
    assert "1.8 CPU-minutes in all" in text and "a second test run" in text


def test_overlap_minutes_sum_a_corners_temperatures(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900, "ff": 300}, overlap=24.0)
    figures = cost.measure(tmp_path)
    # Five runs of 24 s at each corner: 2 minutes
    assert figures["coarse_overlap"] == pytest.approx({c: 2.0 for c in cost.CORNERS})
    assert figures["coarse_gap"] == pytest.approx({c: 2.0 for c in cost.CORNERS})


def test_a_missing_overlap_temperature_fails(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900, "ff": 300})
    (tmp_path / "spec" / "overlap" / "ss_temp_60" / "run.log").unlink()
    with pytest.raises(cost.CostError, match="not 5 overlap runs at ss"):
        cost.measure(tmp_path)


def test_an_overlap_log_without_its_analysis_time_fails(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900, "ff": 300})
    (tmp_path / "spec" / "overlap" / "ff_temp_0" / "run.log").write_text("coarse_overlap_mhz = 3.2\n")
    with pytest.raises(cost.CostError, match="0 analysis times"):
        cost.measure(tmp_path)


def test_a_missing_coarse_gap_fault_run_fails(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900, "ff": 300})
    import shutil
    shutil.rmtree(tmp_path / "faults" / "coarse_gap")
    with pytest.raises(cost.CostError, match="no coarse_gap fault run"):
        cost.measure(tmp_path)


def test_a_bench_named_at_one_corner_runs_there_only():
    seen = []

    def run(config, bench, corner):
        seen.append((bench, corner))
        return 60.0

    figures = cost.bench_minutes(["supply@tt", "jitter"], run=run)
    print(figures)
    assert seen == [("supply", "tt"), ("jitter", "tt"), ("jitter", "ss"), ("jitter", "ff")]
    assert figures["supply"] == {"tt": 1.0}


@pytest.mark.parametrize("spec", ["pnoise@xx", "@tt", "supply@tt+sf"])
def test_a_garbled_bench_item_fails(spec):
    with pytest.raises(cost.CostError):
        cost.bench_corners(spec)


def test_report_sets_each_bench_against_its_budget_line(tmp_path):
    write_run(tmp_path, {"tt": 600, "ss": 900, "ff": 300})
    benches = {"run500": {"tt": 0.5, "ss": 1.0, "ff": 0.5}, "enable": {"tt": 0.5, "ss": 1.0, "ff": 0.5},
               "supply": {"tt": 1.1}, "jitter": {"tt": 2.5, "ss": 3.0, "ff": 2.0}, "pnoise": {"tt": 3.5}}
    text = cost.report(cost.measure(tmp_path), None, "a test run", benches, "a second test run",
                       (4500.0, "a two-core test run"))
    print(text)
    # run500, enable and supply: 2.0 + 2.0 + 1.1 = 5.1 against 3; jitter 7.5 against 6; pnoise 3.5 against 3
    assert "run500, enable, supply take 5.1 CPU-minutes against the plan's 3." in text
    assert "jitter takes 7.5 CPU-minutes against the plan's 6." in text
    assert "pnoise takes 3.5 CPU-minutes against the plan's 3." in text
    assert "| supply | 1.1 | not run | not run | 1.1 |  |" in text
    assert "| jitter | 2.5 | 3.0 | 2.0 | 7.5 | 6 |" in text
    assert "75.0 minutes of wall time on two cores, from a two-core test run" in text
