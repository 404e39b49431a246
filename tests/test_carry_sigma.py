"""Sampled carry sigma: the hand estimate, the shared draw, the log reader and failed runs."""

import resource
import shutil

import pytest

from tests.conftest import CASES, ROOT
from monodel import design as design_mod
from monodel import mismatch
from monodel.bench import carry_sigma, precheck

DESIGN_5_6 = ROOT / "designs" / "dco_conv_5_6.toml"
CARRY = ((15, 0), (16, 0))
RUNS = [(15, 0), (16, 0), (15, 0)]
# Bounds of the sampled sigma over the hand estimate, narrow enough that a factor of 2 falls outside
RATIO = (0.6, 1.6)


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


@pytest.fixture(scope="module")
def design_5_6():
    return design_mod.load(DESIGN_5_6)


@pytest.fixture(scope="module")
def table():
    return mismatch.load(mismatch.DATA)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Compare the sampled sigma with the hand estimate
def test_sampled_sigma_at_the_weakest_carry_lies_near_the_root_sum(design_5_6, table, tmp_path):
    need_ngspice()
    before = children_cpu()
    found = carry_sigma.sampled(design_5_6, [CARRY], tmp_path, samples=30, workers=2)
    cpu = children_cpu() - before
    figures = found[CARRY]
    hand = carry_sigma.root_sum_ps(design_5_6, CARRY, table)
    ratio = figures["sigma_ps"] / hand
    print(f"carry_sigma: decrease_ps = {figures['decrease_ps']:.3f}, sigma_ps = {figures['sigma_ps']:.3f}, "
          f"root_sum_ps = {hand:.3f}, ratio = {ratio:.3f}, cpu_s = {cpu:.1f}")
    assert list(found) == [CARRY]
    assert figures["samples"] == 30 and len(figures["values"]) == 30
    assert len(set(figures["values"])) == 30
    assert figures["decrease_ps"] > 0
    assert RATIO[0] <= ratio <= RATIO[1]


def test_root_sum_is_the_same_in_both_orders_and_scales_with_the_table(design_5_6, table):
    forward = carry_sigma.root_sum_ps(design_5_6, CARRY, table)
    backward = carry_sigma.root_sum_ps(design_5_6, CARRY[::-1], table)
    doubled = [dict(row, sigma_rel_pct=2 * row["sigma_rel_pct"]) for row in table]
    print(f"carry_sigma: root_sum_ps = {forward:.3f}, reversed {backward:.3f}")
    assert forward > 0
    assert backward == pytest.approx(forward, rel=1e-12)
    assert carry_sigma.root_sum_ps(design_5_6, CARRY, doubled) == pytest.approx(2 * forward, rel=1e-9)


def test_root_sum_grows_with_the_bits_that_switch(design_5_6, table):
    one = carry_sigma.root_sum_ps(design_5_6, ((15, 0), (15, 1)), table)
    carry = carry_sigma.root_sum_ps(design_5_6, ((15, 31), (15, 32)), table)
    print(f"carry_sigma: fine step {one:.3f} ps, fine carry 31 to 32 {carry:.3f} ps")
    assert 0 < one < carry


def test_root_sum_without_the_input_rows_fails(design_5_6):
    small = mismatch.load(CASES / "mismatch_small.csv")
    with pytest.raises(mismatch.MismatchError, match="not swept"):
        carry_sigma.root_sum_ps(design_5_6, CARRY, small)


# Check the draw shared by a sample's codes
def test_one_sample_keeps_its_draw_across_its_codes(design_5_6, tmp_path):
    need_ngspice()
    periods = carry_sigma.run_sample(design_5_6, RUNS, tmp_path / "first", carry_sigma.SEED)
    again = carry_sigma.run_sample(design_5_6, [(15, 0)], tmp_path / "again", carry_sigma.SEED)
    other = carry_sigma.run_sample(design_5_6, [(15, 0)], tmp_path / "other", carry_sigma.SEED + 1)
    print(f"carry_sigma: periods_ps = {periods}, again_ps = {again[0]}, next_seed_ps = {other[0]}")
    assert periods[0] == periods[2]
    assert again[0] == periods[0]
    # Check that another seed moves the period, because a draw that moved nothing would pass the checks above
    assert abs(other[0] - periods[0]) > 1.0


def test_deck_reads_the_mismatch_section_with_its_seed(design_5_6):
    text = carry_sigma.deck(design_5_6, RUNS, 77)
    lines = text.splitlines()
    assert lines[0].startswith("* carry_sigma: dco_conv")
    assert lines[1].endswith("cornerMOSlv.lib mos_tt_mismatch") and lines[2] == ".option seed=77"
    assert not any(line.endswith(" mos_tt") for line in lines)
    assert text.count("\n* Code (15,0)\n") == 2 and text.count("\n* Code (16,0)\n") == 1


# Read logs
def test_log_gives_each_code_run_in_order():
    values = carry_sigma.read((CASES / "carry_sigma_log.txt").read_text(), "sample 0", RUNS)
    assert values == [533.078, 543.177, 533.078]


@pytest.mark.parametrize("case, match", [
    ("garbled", r"sample 0: code \(16,0\): garbled figure '543.1x7'"),
    ("missing", r"sample 0: code \(16,0\) printed no figure \(s3 rose 2 times"),
    ("stopped", r"sample 0: code \(16,0\) never started"),
    ("other", r"sample 0: code \(16,0\): the figure is of \(15,0\)"),
])
def test_bad_log_fails_naming_the_code(case, match):
    text = (CASES / f"carry_sigma_log_{case}.txt").read_text()
    with pytest.raises(carry_sigma.CarrySigmaError, match=match):
        carry_sigma.read(text, "sample 0", RUNS)


def test_log_with_more_runs_than_asked_fails():
    text = (CASES / "carry_sigma_log.txt").read_text()
    with pytest.raises(carry_sigma.CarrySigmaError, match="3 code runs started, not 2"):
        carry_sigma.read(text, "sample 0", RUNS[:2])


# Fail on runs that give no figure
def test_failed_run_fails_the_call_naming_sample_and_code(design_5_6, tmp_path, monkeypatch):
    need_ngspice()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(carry_sigma.CarrySigmaError, match=r"sample 0 \(seed 2801\): code \(15,0\): .*ngspice"):
        carry_sigma.sampled(design_5_6, [CARRY], tmp_path / "run", samples=2)


def test_sample_without_a_figure_fails_the_call(design_5_6, tmp_path, monkeypatch):
    need_ngspice()
    # Set a ceiling under five periods, so that no code reaches its timed rises
    monkeypatch.setattr(precheck, "CEILING_NS", 3)
    with pytest.raises(carry_sigma.CarrySigmaError, match=r"sample 1 \(seed 2802\): code \(15,0\) printed no figure"):
        carry_sigma.sampled(design_5_6, [CARRY], tmp_path, samples=2)


# Refuse inputs that can't run
@pytest.mark.parametrize("steps, match", [
    ([((31, 0), (32, 0))], r"code \(32,0\) is outside"),
    ([((15, 63), (15, 64))], r"code \(15,64\) is outside"),
    ([((15, 0), (15, 0))], "does not change the code"),
    ([((15, 0),)], "is not"),
    ([("15,0", "16,0")], "is not"),
    ([], "no steps"),
])
def test_step_that_cannot_run_fails(design_5_6, steps, match):
    with pytest.raises(carry_sigma.CarrySigmaError, match=match):
        carry_sigma.check_steps(design_5_6, steps)


def test_last_step_of_the_design_is_taken(design_5_6):
    assert carry_sigma.check_steps(design_5_6, [[[30, 63], [31, 63]]]) == [((30, 63), (31, 63))]


@pytest.mark.parametrize("samples", [1, 0, 2.0, True])
def test_fewer_than_two_samples_fail(design_5_6, tmp_path, samples):
    with pytest.raises(carry_sigma.CarrySigmaError, match="samples"):
        carry_sigma.sampled(design_5_6, [CARRY], tmp_path, samples=samples)


def test_statistics_of_two_values_and_of_one():
    assert carry_sigma.statistics([1.0, 3.0]) == pytest.approx((2.0, 2 ** 0.5))
    with pytest.raises(carry_sigma.CarrySigmaError, match="1 samples"):
        carry_sigma.statistics([1.0])


@pytest.mark.parametrize("args", [
    [str(DESIGN_5_6), "--step", "15,0-16,0"],
    [str(DESIGN_5_6), "--step", "15,0:32,0"],
    [str(DESIGN_5_6), "--step", "15,0:16,0", "--table", str(CASES / "mismatch_garbled.csv")],
    [str(CASES / "design_garbled.toml"), "--step", "15,0:16,0"],
    [str(CASES / "no_such_design.toml"), "--step", "15,0:16,0"],
])
def test_command_with_bad_input_fails(args, tmp_path):
    assert carry_sigma.main(args + ["--run", str(tmp_path), "--workers", "1"]) == 2
