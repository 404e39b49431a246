"""CI estimate of a candidate block: calibration, the 45-minute bar and bad input."""

import math

import pytest

from monodel.bench import ci_estimate


def test_the_signed_block_without_carries_gives_the_measured_run():
    result = ci_estimate.estimate(1.0, 4, 6, carries=False)
    print(f"4 + 6 at 1.0: {result['total_min']:.2f} min")
    measured = ci_estimate.ROWS_PHASE_MIN + ci_estimate.COARSE_GAP_MIN + ci_estimate.REST_MIN
    assert result["total_min"] == pytest.approx(measured)


def test_the_eleventh_bit_doubles_the_code_items_and_the_carry_set():
    ten = ci_estimate.estimate(1.0, 4, 6)
    eleven = ci_estimate.estimate(1.0, 5, 6)
    print(f"sweep {ten['cpu']['sweep']:.1f} -> {eleven['cpu']['sweep']:.1f}, carries {ten['cpu']['carries']:.1f} -> "
          f"{eleven['cpu']['carries']:.1f}")
    assert eleven["cpu"]["sweep"] == pytest.approx(2 * ten["cpu"]["sweep"])
    assert eleven["cpu"]["jitter"] == pytest.approx(ten["cpu"]["jitter"])
    assert ci_estimate.carry_codes(4, 6) == 192 and ci_estimate.carry_codes(5, 6) == 384


def test_a_ratio_just_past_the_bar_fails_and_just_under_passes():
    # Find the ratio at the bar by bisection, then step either side of it
    low, high = 0.1, 2.0
    for _ in range(60):
        mid = (low + high) / 2
        low, high = (mid, high) if ci_estimate.estimate(mid, 5, 6)["fits"] else (low, mid)
    print(f"bar at ratio {low:.6f}")
    assert ci_estimate.estimate(low * 0.999, 5, 6)["fits"]
    assert not ci_estimate.estimate(low * 1.001, 5, 6)["fits"]


def test_the_faults_phase_takes_the_longer_of_coarse_gap_and_msb_quarter():
    result = ci_estimate.estimate(1.0, 5, 6)
    serial = ci_estimate.COARSE_GAP_MIN * 2
    packed = result["cpu"]["msb_quarter"] / (ci_estimate.CORES - 1)
    print(f"coarse_gap {serial:.1f} min, msb_quarter {packed:.1f} min")
    assert result["faults_min"] == pytest.approx(max(serial, packed))


@pytest.mark.parametrize("ratio", [0, -1.0, math.nan, math.inf, "1.2"])
def test_a_bad_ratio_fails(ratio):
    with pytest.raises(ci_estimate.EstimateError):
        ci_estimate.estimate(ratio, 4, 6)


@pytest.mark.parametrize("nc,nf", [(4, 5), (6, 6), (0, 10)])
def test_a_bit_count_outside_ten_or_eleven_fails(nc, nf):
    with pytest.raises(ci_estimate.EstimateError, match="code bits"):
        ci_estimate.estimate(1.0, nc, nf)


def test_the_command_exits_one_past_the_bar_and_two_on_bad_input():
    assert ci_estimate.main(["--ratio", "1.0", "--nc", "4", "--nf", "6"]) == 0
    assert ci_estimate.main(["--ratio", "1.0", "--nc", "5", "--nf", "6"]) == 1
    assert ci_estimate.main(["--ratio", "-1", "--nc", "5", "--nf", "6"]) == 2
