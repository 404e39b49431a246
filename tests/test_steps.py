"""Step figures of a per-code table, the model's against the sweep's."""

import pytest

from monodel import steps, verify

NC, NF = 2, 3


def table(step_mhz=2.0, coarse_mhz=12.0, base=480.0):
    """Return a 2+3 bit table: each fine step adds step_mhz, each coarse step coarse_mhz."""
    return {(c, f): base + coarse_mhz * c + step_mhz * f for c in range(1 << NC) for f in range(1 << NF)}


def test_the_figures_of_a_regular_table_are_worked_by_hand():
    f = steps.figures(table(), NC, NF)
    # Fine range 7 * 2 = 14 MHz, overlap 14 - 12 = +2 MHz, every fine step 2 MHz, and 494 to 510 MHz holds steps
    assert f["fine_range"] == {c: pytest.approx(14.0) for c in range(4)}
    assert f["overlap"] == {c: pytest.approx(2.0) for c in range(3)}
    assert f["fine_step"][0] == pytest.approx(2.0)
    # The carry (0,3)-(0,4): 1e6 / 486 - 1e6 / 488 ps
    assert f["carries"][((0, 3), (0, 4))] == pytest.approx(1e6 / 486 - 1e6 / 488)
    assert len(f["carries"]) == 2 * 3 + 4 * 2
    assert len(f["decreases"]) == 4 * 7 + 3 * 8


def test_the_code_set_of_monotonic_mismatch_has_192_codes_at_4_and_6_bits():
    codes = {code for pair in steps.carry_steps(4, 6) for code in pair}
    assert len(codes) == 192


def test_the_code_set_at_5_and_6_bits_has_384_codes_and_the_carries_into_c4():
    pairs = steps.carry_steps(5, 6)
    codes = {code for pair in pairs for code in pair}
    print(f"carry steps at 5 + 6: {len(pairs)} steps over {len(codes)} codes")
    # 31 coarse steps at fine 0 and 63, and 5 fine carries at each of 32 coarse codes
    assert len(pairs) == 2 * 31 + 32 * 5
    assert len(codes) == 384
    assert ((15, 0), (16, 0)) in pairs and ((15, 63), (16, 63)) in pairs and ((30, 63), (31, 63)) in pairs
    assert ((31, 31), (31, 32)) in pairs
    assert max(code for code in codes) == (31, 63)


def test_a_table_at_5_and_6_bits_is_checked_and_compared():
    freqs = {(c, f): 300.0 + 12.0 * c + 2.0 * f for c in range(32) for f in range(64)}
    e = steps.compare(freqs, dict(freqs), 5, 6)
    print(steps.summary(e))
    assert all(e["met"].values())
    assert len(e["fine_range"]) == 32 and len(e["overlap"]) == 31
    assert e["steps"] == 32 * 63 + 31 * 64
    assert e["carries"][((15, 0), (16, 0))][1] == pytest.approx(1e6 / 480.0 - 1e6 / 492.0)
    with pytest.raises(steps.StepError, match="not a code of a 4\\+6 bit ring"):
        steps.check_table(freqs, 4, 6, "sweep")
    del freqs[(31, 63)]
    with pytest.raises(steps.StepError, match=r"no frequency at code \(31, 63\)"):
        steps.check_table(freqs, 5, 6, "sweep")


def test_a_model_equal_to_the_sweep_meets_every_target():
    e = steps.compare(table(), table(), NC, NF)
    assert all(e["met"].values())
    print(steps.summary(e))


@pytest.mark.parametrize("scale, met", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_a_fine_range_just_past_five_percent_misses(scale, met):
    model = table(step_mhz=2.0 * scale, coarse_mhz=12.0 * scale)
    e = steps.compare(model, table(), NC, NF)
    assert e["met"]["fine_range"] is met


@pytest.mark.parametrize("coarse, met", [(13.99, True), (14.01, False), (10.01, True), (9.99, False)])
def test_an_overlap_just_past_two_mhz_or_of_the_other_sign_misses(coarse, met):
    # The sweep overlaps by +2 MHz; the model by 14 - coarse
    e = steps.compare(table(coarse_mhz=coarse), table(), NC, NF)
    assert e["met"]["overlap"] is met


def test_the_worst_overlap_is_picked_in_both_orders_and_a_sign_change_comes_first():
    sweep = table()
    model = dict(sweep)
    model[(1, 0)] += 1.5   # overlap of step 0 falls to +0.5 MHz (same sign, 1.5 off)
    model[(2, 0)] += 2.5   # overlap of step 1 falls to -0.5 MHz (other sign, 2.5 off)
    assert steps.compare(model, sweep, NC, NF)["worst_overlap"] == 1
    model = dict(sweep)
    model[(1, 0)] += 2.5
    model[(2, 0)] += 1.5
    assert steps.compare(model, sweep, NC, NF)["worst_overlap"] == 0


def test_the_worst_fine_range_is_picked_in_both_orders():
    sweep = table()
    model = dict(sweep)
    model[(1, 7)] += 1.0
    model[(3, 7)] += 2.0
    assert steps.compare(model, sweep, NC, NF)["worst_range"] == 3
    model = dict(sweep)
    model[(1, 7)] += 2.0
    model[(3, 7)] += 1.0
    assert steps.compare(model, sweep, NC, NF)["worst_range"] == 1


def test_the_worst_carry_is_picked_in_both_orders():
    sweep = table()
    for first, second, want in (((0, 4), (2, 4), ((2, 3), (2, 4))), ((2, 4), (0, 4), ((0, 3), (0, 4)))):
        model = dict(sweep)
        model[first] += 0.05
        model[second] += 0.1
        assert steps.compare(model, sweep, NC, NF)["worst_carry"] == want


@pytest.mark.parametrize("shift_mhz, met", [(0.02, True), (0.2, False)])
def test_a_carry_within_half_a_ps_or_twenty_percent_meets_its_target(shift_mhz, met):
    sweep = table()
    model = dict(sweep)
    # A carry of about 8.4 ps: 20 % is 1.7 ps, about 0.4 MHz here
    model[(1, 4)] += shift_mhz * 10
    e = steps.compare(model, sweep, NC, NF)
    print(steps.summary(e))
    assert e["met"]["carries"] is met


@pytest.mark.parametrize("model, sweep, excess", [
    (8.0 + 1.6, 8.0, 1.0), (8.0 - 1.6, 8.0, 1.0), (8.0 + 1.61, 8.0, 1.61 / 1.6),
    (1.0 + 0.5, 1.0, 1.0), (1.0 - 0.51, 1.0, 0.51 / 0.5), (-1.0, 1.0, 4.0),
])
def test_a_carrys_excess_is_its_error_over_half_a_ps_or_twenty_percent(model, sweep, excess):
    assert steps.carry_excess(model, sweep) == pytest.approx(excess)


def test_a_step_of_the_other_sign_is_counted():
    sweep = table()
    model = dict(sweep)
    model[(3, 5)] = model[(3, 4)] - 0.1
    e = steps.compare(model, sweep, NC, NF)
    assert e["signs"] == [((3, 4), (3, 5))]
    assert not e["met"]["signs"]


@pytest.mark.parametrize("step, met", [(2.19, True), (2.21, False), (1.81, True), (1.79, False)])
def test_a_fine_step_figure_just_past_ten_percent_misses(step, met):
    sweep = table(step_mhz=2.0, coarse_mhz=12.0)
    e = steps.compare(table(step_mhz=step, coarse_mhz=12.0 + 7 * (step - 2.0)), sweep, NC, NF)
    assert e["met"]["fine_step"] is met


def test_a_short_table_fails():
    sweep = table()
    del sweep[(3, 7)]
    with pytest.raises(steps.StepError, match=r"no frequency at code \(3, 7\)"):
        steps.compare(table(), sweep, NC, NF)
    with pytest.raises(steps.StepError, match="model"):
        steps.compare(sweep, table(), NC, NF)


def test_a_table_with_a_foreign_code_or_a_bad_frequency_fails():
    sweep = {**table(), (4, 0): 600.0}
    with pytest.raises(steps.StepError, match="not a code"):
        steps.compare(table(), sweep, NC, NF)
    sweep = {**table(), (1, 1): 0.0}
    with pytest.raises(steps.StepError, match="frequency of 0"):
        steps.compare(table(), sweep, NC, NF)


def test_a_sweep_with_no_step_near_500_mhz_fails():
    with pytest.raises(steps.StepError, match="no fine step"):
        steps.compare(table(base=200.0), table(base=200.0), NC, NF)


def test_a_missing_or_garbled_sweep_table_fails(tmp_path):
    from monodel.model import predict

    with pytest.raises(predict.PredictError):
        verify.read_sweep(tmp_path / "none.csv")
    (tmp_path / "t.csv").write_text("c,f,period_ps\n0,0,abc\n")
    with pytest.raises(predict.PredictError):
        verify.read_sweep(tmp_path / "t.csv")


def test_the_fine_step_figure_is_the_largest_step_near_500_mhz_in_both_orders():
    sweep = table()
    for first, second, want in (((0, 6), (1, 2), ((1, 1), (1, 2))), ((1, 2), (0, 6), ((0, 5), (0, 6)))):
        freqs = dict(sweep)
        freqs[first] += 0.5
        freqs[second] += 1.0
        step = steps.figures(freqs, NC, NF)["fine_step"]
        print(f"steps: fine step {step}")
        assert (step[1], step[2]) == want


@pytest.mark.parametrize("error_pct, met", [(3.99, True), (4.01, False), (-3.99, True), (-4.01, False)])
def test_a_code_just_past_four_percent_misses_the_frequency_target(error_pct, met):
    sweep = table()
    model = dict(sweep)
    model[(2, 3)] *= 1 + error_pct / 100
    e = steps.compare(model, sweep, NC, NF)
    assert e["frequency"][0] == (2, 3)
    assert e["met"]["frequency"] is met


def test_the_worst_frequency_error_is_picked_in_both_orders():
    sweep = table()
    for first, second in (((0, 1), (3, 6)), ((3, 6), (0, 1))):
        model = dict(sweep)
        model[first] *= 1.01
        model[second] *= 0.98
        assert steps.compare(model, sweep, NC, NF)["frequency"][0] == second
