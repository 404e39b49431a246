"""Sweep resolution: comparing two per-code tables."""

import pytest

from monodel.bench import resolution


def table(periods):
    return {(0, f): p for f, p in enumerate(periods)}


@pytest.mark.parametrize("diffs, worst", [((0.3, 0.1), (0, 1)), ((0.1, 0.3), (0, 2))])
def test_largest_period_difference_in_both_orders(diffs, worst):
    a = table([1000.0, 999.0, 998.0, 997.0])
    b = table([1000.0, 999.0 + diffs[0], 998.0 + diffs[1], 997.0])
    (period, at), _ = resolution.compare(a, b)
    print("largest period difference", period, "at", at)
    assert period == pytest.approx(0.3) and at == worst


@pytest.mark.parametrize("shift, to", [((0.0, 0.4, 0.0), (0, 2)), ((0.0, 0.0, 0.4), (0, 3))])
def test_largest_step_difference_in_both_orders(shift, to):
    a = table([1000.0, 999.0, 998.0, 997.0])
    b = table([1000.0, 999.0 + shift[0], 998.0 + shift[1], 997.0 + shift[2]])
    _, (step, end) = resolution.compare(a, b)
    print("largest step difference", step, "at the step to", end)
    assert step == pytest.approx(0.4) and end == to


def test_tables_of_other_codes_fail():
    with pytest.raises(resolution.ResolutionError, match="same codes"):
        resolution.compare(table([1.0, 2.0]), table([1.0, 2.0, 3.0]))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text("c,f,period_ps\n0,0,12x\n")
    with pytest.raises(resolution.ResolutionError):
        resolution.read_table(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text("c,f,period_ps\n")
    with pytest.raises(resolution.ResolutionError, match="no codes"):
        resolution.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(resolution.ResolutionError):
        resolution.read_table(tmp_path / "none.csv")


def test_run_folder_needs_exactly_one_match(tmp_path):
    (tmp_path / "ff_start_960.0_last_1023.0_step_ps_10.0").mkdir()
    (tmp_path / "ff_start_960.0_last_1023.0_step_ps_2.0").mkdir()
    found = resolution.run_folder(tmp_path, "ff", {"start": 960, "last": 1023, "step_ps": 2.0})
    assert found.name.endswith("step_ps_2.0")
    with pytest.raises(resolution.ResolutionError, match="found 0"):
        resolution.run_folder(tmp_path, "tt", {"start": 960})
