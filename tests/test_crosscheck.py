"""Sweep periods against the probe bench."""

import pytest

from monodel.bench import crosscheck, sweep

PROBE = "probe {corner} c={c}.0 f={f}.0: t_first=1e-09, t_last=2e-08, i_avg=-0.0002, f_mhz={mhz}, idd_ua=200.0\n"


def write(tmp_path, periods, probes):
    table = tmp_path / "sweep_table.csv"
    table.write_text("c,f,period_ps,f_mhz\n" + "".join(f"{c},{f},{p},{1e6 / p}\n" for (c, f), p in periods.items()))
    log = tmp_path / "probe.txt"
    log.write_text("".join(PROBE.format(corner="tt", c=c, f=f, mhz=m) for (c, f), m in probes.items()))
    return table, log


@pytest.mark.parametrize("codes", [((0, 0), (0, 1)), ((0, 1), (0, 0))])
def test_largest_difference_first_in_both_orders(tmp_path, codes):
    periods = {(0, 0): 2000.0, (0, 1): 1990.0}
    probes = {codes[0]: 1e6 / periods[codes[0]], codes[1]: 1e6 / (periods[codes[1]] * 1.005)}
    table, log = write(tmp_path, periods, probes)
    rows = crosscheck.compare({"tt": sweep.read_table(table)}, crosscheck.probe.parse(log.read_text()))
    print(rows)
    assert (rows[0][1], rows[0][2]) == codes[1]
    assert rows[0][5] == pytest.approx(-0.4975, abs=1e-3)


def test_within_tolerance_passes_and_past_it_fails(tmp_path):
    table, log = write(tmp_path, {(0, 0): 2000.0}, {(0, 0): 1e6 / 2019.0})
    assert crosscheck.main([str(log), "--sweep", f"tt={table}"]) == 0
    table, log = write(tmp_path, {(0, 0): 2000.0}, {(0, 0): 1e6 / 2021.0})
    assert crosscheck.main([str(log), "--sweep", f"tt={table}"]) == 1


def test_half_the_frequency_fails(tmp_path):
    table, log = write(tmp_path, {(0, 0): 2000.0}, {(0, 0): 1e6 / 4000.0})
    assert crosscheck.main([str(log), "--sweep", f"tt={table}"]) == 1


def test_code_missing_from_the_sweep_fails(tmp_path):
    table, log = write(tmp_path, {(0, 0): 2000.0}, {(0, 1): 500.0})
    assert crosscheck.main([str(log), "--sweep", f"tt={table}"]) == 1


def test_corner_without_a_sweep_fails(tmp_path):
    table, log = write(tmp_path, {(0, 0): 2000.0}, {(0, 0): 500.0})
    assert crosscheck.main([str(log), "--sweep", f"ss={table}"]) == 1


def test_garbled_table_fails(tmp_path):
    table, log = write(tmp_path, {(0, 0): 2000.0}, {(0, 0): 500.0})
    table.write_text("c,f,period_ps\n0,0,abc\n")
    assert crosscheck.main([str(log), "--sweep", f"tt={table}"]) == 1
