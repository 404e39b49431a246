"""Code sweep reader."""

import pytest

from monodel.bench import sweep
from tests.sweep_waves import VDD, plan_of, record

NC, NF = 1, 2


def periods_from_mhz(freqs):
    return [1e6 / f for f in freqs]


def read_text(tmp_path, text, start=0):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    rec = sweep.read(path)
    return sweep.keep(sweep.periods(rec, VDD), rec.nc, rec.nf, start)


def read_text_hold(tmp_path, text, hold):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    rec = sweep.read(path)
    return sweep.keep(sweep.periods(rec, VDD), rec.nc, rec.nf, 0, hold)


def kept_from(table):
    """Return Periods from {(c, f): period_ps}, each starting at 0."""
    return [sweep.Period(c, f, 0.0, ps * 1e-12, 100.0) for (c, f), ps in table.items()]


def codes(nc=NC, nf=NF):
    return [(c, f) for c in range(1 << nc) for f in range(1 << nf)]


# Reading and keeping one period a code
def test_every_code_kept_with_its_period(tmp_path):
    ps = [2100.0, 2090.0, 2080.5, 2071.25, 2000.0, 1990.0, 1980.0, 1970.0]
    kept = read_text(tmp_path, record(plan_of(ps)))
    print("kept:", [(p.c, p.f, round(p.period_ps, 4)) for p in kept])
    assert [(p.c, p.f) for p in kept] == codes()
    assert [p.period_ps for p in kept] == pytest.approx(ps, abs=1e-4)
    assert 190 < min(p.margin for p in kept) < 220


def test_first_code_keeps_its_last_held_period(tmp_path):
    plan = [((0, 0), 2500.0), ((0, 0), 2200.0)] + plan_of([2100.0, 2090, 2080, 2070, 2000, 1990, 1980, 1970], start_hold=0)
    kept = read_text(tmp_path, record(plan))
    assert kept[0].period_ps == pytest.approx(2100.0, abs=1e-4)


def test_period_after_a_code_change_is_not_kept(tmp_path):
    ps = [2100.0, 2090.0, 2080.0, 2070.0, 2000.0, 1990.0, 1980.0, 1970.0]
    kept = read_text(tmp_path, record(plan_of(ps, transient_ps=-40.0)))
    assert [p.period_ps for p in kept] == pytest.approx(ps, abs=1e-4)


def test_slice_starts_at_its_own_code(tmp_path):
    plan = [((1, 0), 2000.0)] * 3 + [((1, 1), 2020.0), ((1, 1), 1990.0), ((1, 2), 2010.0), ((1, 2), 1980.0),
                                     ((1, 3), 2000.0), ((1, 3), 1970.0)]
    kept = read_text(tmp_path, record(plan), start=4)
    assert [(p.c, p.f) for p in kept] == [(1, 0), (1, 1), (1, 2), (1, 3)]
    assert [p.period_ps for p in kept] == pytest.approx([2000.0, 1990.0, 1980.0, 1970.0], abs=1e-4)


# Failures of item 3
def test_missing_record_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="No such file"):
        sweep.read(tmp_path / "sweep.txt")


def test_empty_record_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("")
    with pytest.raises(sweep.SweepError, match="empty"):
        sweep.read(tmp_path / "sweep.txt")


@pytest.mark.parametrize("value, message", [("0.5?", "line 41: could not convert"),
                                            ("nan", "line 41 holds a value that is not a finite number")])
def test_garbled_value_fails(tmp_path, value, message):
    lines = record(plan_of([2000.0] * 8)).splitlines()
    words = lines[40].split()
    words[5] = value
    lines[40] = " ".join(words)
    with pytest.raises(sweep.SweepError, match=message):
        read_text(tmp_path, "\n".join(lines) + "\n")


@pytest.mark.parametrize("old, new, message", [
    ("v(OUT) v(xdut.s3)", "v(xdut.s3) v(OUT)", "is not time, OUT, clock, watch"),
    ("v(CB0)", "v(XB0)", "not a code pin"),
    ("v(CB0)", "v(C0)", "not C, CB, F and FB"),
])
def test_garbled_header_fails(tmp_path, old, new, message):
    head, rest = record(plan_of([2000.0] * 8)).split("\n", 1)
    with pytest.raises(sweep.SweepError, match=message):
        read_text(tmp_path, head.replace(old, new) + "\n" + rest)


def test_short_line_fails(tmp_path):
    lines = record(plan_of([2000.0] * 8)).splitlines()
    lines[20] = " ".join(lines[20].split()[:-1])
    with pytest.raises(sweep.SweepError, match="line 21 has"):
        read_text(tmp_path, "\n".join(lines) + "\n")


def test_time_going_back_fails(tmp_path):
    lines = record(plan_of([2000.0] * 8)).splitlines()
    lines[30], lines[31] = lines[31], lines[30]
    with pytest.raises(sweep.SweepError, match="time does not increase"):
        read_text(tmp_path, "\n".join(lines) + "\n")


# plan_of: two start-up periods, then two periods a code, so code (0,3) runs periods 8 and 9
def test_code_skipped_fails_as_out_of_order(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])
    del plan[8:10]
    with pytest.raises(sweep.SweepError, match="out of order: \\(1,0\\) follows \\(0,2\\)"):
        read_text(tmp_path, record(plan))


def test_codes_swapped_fail(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])
    plan[6:8], plan[8:10] = plan[8:10], plan[6:8]
    with pytest.raises(sweep.SweepError, match="out of order"):
        read_text(tmp_path, record(plan))


def test_code_held_three_periods_fails(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])
    plan.insert(9, plan[9])
    with pytest.raises(sweep.SweepError, match="holds for 3 periods, not 2"):
        read_text(tmp_path, record(plan))


def test_code_held_one_period_fails(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])
    del plan[9]
    with pytest.raises(sweep.SweepError, match="holds for 1 periods, not 2"):
        read_text(tmp_path, record(plan))


def test_record_ending_early_fails(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])[:-4]
    with pytest.raises(sweep.SweepError, match="codes after \\(1,1\\) have no settled period"):
        read_text(tmp_path, record(plan))


def test_record_ending_inside_the_last_code_fails(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])[:-1]
    with pytest.raises(sweep.SweepError, match="code \\(1,3\\) has no settled period: the record ends after 1 of 2"):
        read_text(tmp_path, record(plan))


def test_code_settling_after_the_next_stage_switches_fails(tmp_path):
    # F0 of code (0,3) lands 250 ps into the kept period, after the watched stage starts at 200 ps
    plan = plan_of([2000.0 - i for i in range(8)])
    period = plan[8][1] * 1e-12
    with pytest.raises(sweep.SweepError, match="code \\(0,3\\) has no settled period: code settles"):
        read_text(tmp_path, record(plan, late=(8, ("F0", "FB0"), period + 250e-12)))


def test_code_settling_inside_the_kept_period_fails(tmp_path):
    # before the watched stage switches, but a period after the code change: the settle period reads (0,2)
    plan = plan_of([2000.0 - i for i in range(8)])
    period = plan[8][1] * 1e-12
    with pytest.raises(sweep.SweepError, match="\\(0,2\\) holds for 3 periods"):
        read_text(tmp_path, record(plan, late=(8, ("F0", "FB0"), period + 150e-12)))


def test_pin_moving_before_the_switch_in_the_kept_period_fails(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])
    with pytest.raises(sweep.SweepError, match="code \\(0,3\\) has no settled period: code pins move inside the kept period"):
        read_text(tmp_path, record(plan, glitch=(9, "F1", 100)))


def test_one_period_a_code_keeps_a_code_settled_before_the_switch(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)], hold=1)
    kept = read_text_hold(tmp_path, record(plan, pin_delay={5: 150e-12}), hold=1)
    print("margin of (0,3):", kept[3].margin)
    assert 0 < kept[3].margin < 60


def test_one_period_a_code_fails_a_code_settling_after_the_switch(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)], hold=1)
    with pytest.raises(sweep.SweepError, match="code \\(0,3\\) has no settled period: code settles"):
        read_text_hold(tmp_path, record(plan, pin_delay={5: 250e-12}), hold=1)


def test_late_settle_in_the_first_period_of_a_code_passes(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])
    kept = read_text(tmp_path, record(plan, pin_delay={8: 400e-12}))
    assert [(p.c, p.f) for p in kept] == codes()


def test_settled_pin_moving_inside_the_period_fails(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])
    with pytest.raises(sweep.SweepError, match="pin F1 moves at .* inside the period"):
        read_text(tmp_path, record(plan, glitch=(9, "F1", 900)))


def test_pin_moving_in_the_first_period_of_a_code_passes(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])
    kept = read_text(tmp_path, record(plan, glitch=(8, "F1", 900)))
    assert len(kept) == 8


def test_runt_in_the_dropped_period_fails(tmp_path):
    # a runt on s3 would count as a second edge and leave the unsettled period kept
    plan = plan_of([2000.0 - i for i in range(8)])
    with pytest.raises(sweep.SweepError, match="code \\(0,3\\) has no settled period: .*a runt"):
        read_text(tmp_path, record(plan, runts={8}))


def test_runt_while_the_ring_starts_passes(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])
    kept = read_text(tmp_path, record(plan, runts={0}))
    assert len(kept) == 8


def test_second_period_kept_by_default_and_first_on_request(tmp_path):
    ps = [2100.0, 2090.0, 2080.0, 2070.0, 2000.0, 1990.0, 1980.0, 1970.0]
    path = tmp_path / "sweep.txt"
    path.write_text(record(plan_of(ps, transient_ps=-40.0)))
    rec = sweep.read(path)
    spans = sweep.periods(rec, VDD)
    second = sweep.keep(spans, NC, NF)
    first = sweep.keep(spans, NC, NF, keep_at=1)
    assert [p.period_ps for p in second] == pytest.approx(ps, abs=1e-4)
    assert [p.period_ps for p in first[1:]] == pytest.approx([x - 40.0 for x in ps[1:]], abs=1e-4)
    assert [p.transient_ps for p in second[1:]] == pytest.approx([-40.0] * 7, abs=1e-4)


def test_slice_ends_at_its_last_code(tmp_path):
    ps = [2100.0, 2090.0, 2080.0, 2070.0, 2000.0, 1990.0, 1980.0, 1970.0]
    plan = plan_of(ps)[:-6]
    path = tmp_path / "sweep.txt"
    path.write_text(record(plan))
    rec = sweep.read(path)
    kept = sweep.keep(sweep.periods(rec, VDD), NC, NF, last=4)
    assert [(p.c, p.f) for p in kept] == codes()[:5]


def test_five_coarse_bits_read_c4_as_coarse_16(tmp_path):
    # Slice (15,62) to (16,1) of a 5 + 6 ring, across the carry into C4
    order = [(15, 62), (15, 63), (16, 0), (16, 1)]
    ps = [1010.0, 1009.0, 1040.0, 1039.0]
    plan = [(order[0], ps[0] + 50.0)] * 2
    for code, period in zip(order, ps):
        plan += [(code, period + 30.0), (code, period)]
    path = tmp_path / "sweep.txt"
    path.write_text(record(plan, nc=5, nf=6))
    rec = sweep.read(path)
    assert (rec.nc, rec.nf) == (5, 6)
    assert sweep.code_at(rec, len(rec.time) - 1, VDD) == (16, 1)
    kept = sweep.keep(sweep.periods(rec, VDD), rec.nc, rec.nf, 15 * 64 + 62, last=16 * 64 + 1)
    print("kept:", [(p.c, p.f, round(p.period_ps, 4)) for p in kept])
    assert [(p.c, p.f) for p in kept] == order
    assert [p.period_ps for p in kept] == pytest.approx(ps, abs=1e-4)


def test_five_coarse_bits_name_their_codes_and_steps():
    assert sweep._name(16 * 64 + 1, 6) == "(16,1)"
    table = {(c, f): 2000.0 - 10 * c - 0.5 * f for c in range(32) for f in range(64)}
    table[(16, 0)] = table[(15, 0)] + 0.01
    values, reversing = sweep.figures(kept_from(table), 5, 6)
    print("reversing:", reversing)
    assert [(a, b) for a, b, _ in reversing] == [((15, 0), (16, 0))]
    assert values["min_step_ps"][1] == "from (15,0) to (16,0)"
    assert values["reversals"][1].startswith(f"of {32 * 63 + 31 * 64} steps")


def test_pin_off_its_rails_fails(tmp_path):
    plan = plan_of([2000.0 - i for i in range(8)])
    with pytest.raises(sweep.SweepError, match="code \\(0,3\\) has no settled period: code pins are off their rails"):
        read_text(tmp_path, record(plan, stuck=(8, "F0")))


# Figures
def test_step_of_minus_a_hundredth_is_a_reversal_and_plus_is_not():
    table = {code: 2000.0 - 10 * i for i, code in enumerate(codes())}
    table[(0, 2)] = table[(0, 1)] + 0.01
    _, reversing = sweep.figures(kept_from(table), NC, NF)
    print("reversing:", reversing)
    assert [(a, b) for a, b, _ in reversing] == [((0, 1), (0, 2))]
    table[(0, 2)] = table[(0, 1)] - 0.01
    values, reversing = sweep.figures(kept_from(table), NC, NF)
    assert reversing == []
    assert values["reversals"][0] == 0
    assert values["min_step_ps"][0] == pytest.approx(0.01, abs=1e-6)


def test_equal_periods_count_as_a_reversal():
    table = {code: 2000.0 - 10 * i for i, code in enumerate(codes())}
    table[(1, 1)] = table[(1, 0)]
    values, _ = sweep.figures(kept_from(table), NC, NF)
    assert values["reversals"][0] == 1


def test_coarse_step_reversal_is_counted():
    table = {code: 2000.0 - 10 * i for i, code in enumerate(codes())}
    table[(1, 3)] = table[(0, 3)] + 5
    values, reversing = sweep.figures(kept_from(table), NC, NF)
    print("reversing:", reversing)
    assert ((0, 3), (1, 3)) in [(a, b) for a, b, _ in reversing]


def test_step_within_the_resolution_counts_as_a_reversal():
    table = {code: 2000.0 - 10 * i for i, code in enumerate(codes())}
    table[(0, 2)] = table[(0, 1)] - 0.2
    assert sweep.figures(kept_from(table), NC, NF, resolution_ps=0.25)[0]["reversals"][0] == 1
    assert sweep.figures(kept_from(table), NC, NF, resolution_ps=0.15)[0]["reversals"][0] == 0


def fine_table(freqs):
    """Codes (0,0) to (0,3) at freqs; coarse code 1 far from the window."""
    table = dict(zip(codes()[:4], periods_from_mhz(freqs)))
    table.update(dict(zip(codes()[4:], periods_from_mhz([600.0, 610.0, 620.0, 630.0]))))
    return kept_from(table)


@pytest.mark.parametrize("end, inside", [(489.99, False), (490.01, True)])
def test_fine_step_window_at_490(end, inside):
    # only the 20 MHz step from 470 MHz ends at the window's edge
    values, _ = sweep.figures(fine_table([470.0, end, 491.0, 492.0]), NC, NF)
    step = values["fine_step_mhz"][0]
    print(f"end {end}: fine_step_mhz {step:.3f}")
    assert step == pytest.approx(end - 470.0 if inside else 491.0 - end, abs=1e-6)


@pytest.mark.parametrize("end, inside", [(510.01, False), (509.99, True)])
def test_fine_step_window_at_510(end, inside):
    values, _ = sweep.figures(fine_table([508.0, 509.0, end, 530.0]), NC, NF)
    step = values["fine_step_mhz"][0]
    print(f"end {end}: fine_step_mhz {step:.3f}")
    assert step == pytest.approx(530.0 - end if inside else end - 509.0, abs=1e-6)


def test_coarse_step_is_not_a_fine_step():
    table = dict(zip(codes(), periods_from_mhz([495.0, 496.0, 497.0, 498.0, 499.5, 520.0, 530.0, 540.0])))
    values, _ = sweep.figures(kept_from(table), NC, NF)
    assert values["fine_step_mhz"][0] == pytest.approx(20.5, abs=1e-6)


def test_no_fine_step_near_500_fails():
    table = dict(zip(codes(), periods_from_mhz([300.0, 301, 302, 303, 400, 401, 402, 403])))
    with pytest.raises(sweep.SweepError, match="no fine step"):
        sweep.figures(kept_from(table), NC, NF)


@pytest.mark.parametrize("low, high, expected", [(499.3, 500.9, 0.7), (499.1, 500.7, 0.7)])
def test_nearest_code_from_unequal_distances_in_both_orders(low, high, expected):
    table = dict(zip(codes(), periods_from_mhz([480.0, 490.0, low, high, 520.0, 530.0, 540.0, 550.0])))
    values, _ = sweep.figures(kept_from(table), NC, NF)
    print("nearest:", values["nearest_err_mhz"])
    assert values["nearest_err_mhz"][0] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_range_picks_least_and_greatest_in_both_orders(order):
    freqs = [480.0, 490.0, 499.0, 501.0, 520.0, 530.0, 540.0, 550.0][::order]
    values, _ = sweep.figures(kept_from(dict(zip(codes(), periods_from_mhz(freqs)))), NC, NF)
    assert values["fmin_mhz"][0] == pytest.approx(480.0)
    assert values["fmax_mhz"][0] == pytest.approx(550.0)


@pytest.mark.parametrize("where", [(0, 1), (1, 2)])
def test_least_step_found_wherever_it_lies(where):
    table = {code: 2000.0 - 10 * i for i, code in enumerate(codes())}
    for code in table:
        if code == where:
            table[code] = table[(code[0], code[1] - 1)] - 0.5
    values, _ = sweep.figures(kept_from(table), NC, NF)
    print("min step:", values["min_step_ps"])
    assert values["min_step_ps"][0] == pytest.approx(0.5, abs=1e-6)
    assert f"to ({where[0]},{where[1]})" in values["min_step_ps"][1]


# Command
def test_command_prints_the_figures_and_writes_the_table(tmp_path, capsys):
    freqs = [480.0, 485.0, 490.5, 495.0, 499.0, 503.0, 507.0, 511.0]
    (tmp_path / "sweep.txt").write_text(record(plan_of(periods_from_mhz(freqs))))
    assert sweep.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "fmin_mhz = 480.0000" in out
    assert "nearest_err_mhz = 1.0000" in out
    assert "reversals = 0" in out
    rows = (tmp_path / "sweep_table.csv").read_text().splitlines()
    assert rows[0].startswith("c,f,period_ps") and len(rows) == 9


def test_command_without_a_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (tmp_path / "sweep.txt").write_text(record(plan_of([2000.0 - i for i in range(8)])))
    assert sweep.main(["--dir", str(tmp_path)]) == 1


def test_command_with_a_missing_record_fails(tmp_path):
    assert sweep.main(["--dir", str(tmp_path), "--vdd", "1.2"]) == 1


# Per-code table
def test_table_reads_back_what_was_written(tmp_path):
    kept = kept_from({(0, 0): 2000.0, (0, 1): 1990.5})
    sweep.write_table(kept, tmp_path / "t.csv")
    assert sweep.read_table(tmp_path / "t.csv") == pytest.approx({(0, 0): 2000.0, (0, 1): 1990.5})


@pytest.mark.parametrize("text, message", [("c,f,period_ps\n0,0,2x\n", "could not convert"),
                                           ("c,f,period_ps\n", "no codes"), ("c,f\n0,0\n", "period_ps")])
def test_garbled_or_empty_table_fails(tmp_path, text, message):
    (tmp_path / "t.csv").write_text(text)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_table(tmp_path / "t.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_table(tmp_path / "none.csv")
