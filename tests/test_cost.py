"""CPU time of the sweep runs."""

import pytest

from monodel.bench import cost

LOG = "sweep: codes 0 to 1023 at tt\nsweep: slices simulated, {} CPU-seconds in all (999.0 s of ngspice analysis time)\n"


def write_run(root, times, fault_times=None):
    """Write the sweep command's log of each corner, in the run and in the msb_quarter fault."""
    for base, table in ((root / "spec", times), (root / "faults" / "msb_quarter" / "run" / "spec", fault_times or times)):
        for corner, value in table.items():
            log = base / "sweep" / corner / "command.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(LOG.format(value))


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
