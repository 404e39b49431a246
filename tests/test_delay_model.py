"""The per-branch delay model against hand calculations."""

import pytest

from monodel.model import delay, ring
from tests import model_cases


def inverter(wp=1.2, wn=0.6, l=0.13):
    return [{"role": "fixed", "wp": wp, "wn": wn, "l": l}]


def test_one_stage_agrees_with_a_hand_calculation():
    model = model_cases.known()
    f = model["families"]["inverter_0.13"]["rise"]
    print(f"model: i = {f['i']} uA/um, cp = {f['cp']}, cn = {f['cn']} fF/um, t0 = {f['t0']} ps, k = {f['k']}")

    # Hand calculation of the rise of a 1.2/0.6 inverter into 10 fF, its input swinging in 20 ps:
    # C = 1.4 * 1.2 + 1.6 * 0.6 + 10 = 12.64 fF, I = 250 * 1.2 = 300 uA, swing = 12.64 * 0.6 / 300 ns = 25.28 ps,
    # slew coefficient = 0.8 + 0.3 * ln(480 * 0.6 / 300) = 0.78775, slew term = 0.78775 * 20 * 25.28 / 45.28
    hand = 3.0 + 25.28 + 0.78775 * 20.0 * 25.28 / 45.28
    got = delay.stage_delay(model, inverter(), "inverter", "rise", 10.0, 20.0)
    print(f"model: hand {hand:.3f} ps, model {got:.3f} ps")
    assert got == pytest.approx(hand, rel=1e-4)
    assert delay.swing_ps(model, inverter(), "inverter", "rise", 10.0) == pytest.approx(25.28, rel=1e-9)

def test_a_factor_of_two_in_current_or_load_shows():
    model = model_cases.known()
    base = delay.swing_ps(model, inverter(), "inverter", "fall", 10.0)
    assert delay.swing_ps(model, inverter(wn=1.2), "inverter", "fall", 10.0) < 0.75 * base
    assert delay.swing_ps(model, inverter(), "inverter", "fall", 20.0 + 1.4 * 1.2 + 1.6 * 0.6) > 1.9 * base


def test_a_branch_adds_current_only_when_on():
    model = model_cases.known()
    branch = {"role": "branch", "wp": 0.6, "wn": 0.3, "l": 0.13, "lsw": 1.0, "order": "switch_rail"}
    on = inverter() + [dict(branch, state="on")]
    off = inverter() + [dict(branch, state="off")]
    _, _, c_on, i_on = delay.stage_terms(model, on, "dsc", "fall")
    _, _, c_off, i_off = delay.stage_terms(model, off, "dsc", "fall")
    assert i_on - i_off == pytest.approx(100.0 * 0.3)
    assert c_on - c_off == pytest.approx((2.0 - 1.0) * 0.6 + (1.5 - 3.0) * 0.3)


def test_a_stage_with_no_drive_or_no_family_fails():
    model = model_cases.known()
    with pytest.raises(delay.ModelError, match="no drive"):
        delay.delay_ps(0.0, 1.0, 0.0, 1.2)
    with pytest.raises(delay.ModelError, match="inverter_0.6"):
        delay.stage_delay(model, inverter(l=0.6), "inverter", "rise", 1.0, 1.0)


def test_a_loop_is_the_sum_of_its_stage_delays():
    model = model_cases.known()
    stages = [("a", inverter(), "inverter", []), ("b", inverter(2.4, 1.2), "inverter", []),
              ("c", inverter(l=0.45), "inverter", [])]
    wire = {"a": 3.0, "b": 0.0, "c": 5.0}
    hand = 0.0
    for k, (net, parts, kind, _) in enumerate(stages):
        nxt = stages[(k + 1) % 3][1]
        for edge in delay.EDGES:
            load = delay.stage_input(model, nxt, "inverter", edge) + wire[net]
            prev_net, prev = stages[k - 1][0], stages[k - 1][1]
            prev_load = delay.stage_input(model, parts, "inverter", delay.input_edge(kind, edge)) + wire[prev_net]
            swing_in = delay.swing_ps(model, prev, "inverter", delay.input_edge(kind, edge), prev_load)
            hand += delay.stage_delay(model, parts, kind, edge, load, swing_in)
    assert ring.loop_period(model, stages, wire) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("periods, found", [
    ([100.0, 99.0, 97.5, 97.6, 96.0], [(3, pytest.approx(0.1))]),
    ([100.0, 99.0, 97.5, 97.4, 96.0], []),
    ([96.0, 97.6, 97.5, 99.0, 100.0], [(2, pytest.approx(-0.1))]),
    ([96.0, 97.4, 97.5, 99.0, 100.0], []),
    ([100.0, 99.0, 99.3, 98.0, 98.2, 97.0], [(2, pytest.approx(0.3)), (4, pytest.approx(0.2))]),
])
def test_a_turn_against_the_table_sense_is_a_reversal(periods, found):
    assert ring.reversals(periods) == found


def test_a_turn_within_the_resolution_is_not_a_reversal():
    assert ring.reversals([100.0, 99.0, 99.05, 98.0], resolution_ps=0.06) == []
    assert ring.reversals([100.0, 99.0, 99.07, 98.0], resolution_ps=0.06) == [(2, pytest.approx(0.07))]


def test_a_table_too_short_to_judge_fails():
    with pytest.raises(delay.ModelError):
        ring.reversals([1.0, 2.0])
