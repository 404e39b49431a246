"""The per-branch delay model against hand calculations."""

import math

import pytest

from monodel import char
from monodel.model import delay, ring
from tests import model_cases


def inverter(wp=1.2, wn=0.6, l=0.13):
    return [{"role": "fixed", "wp": wp, "wn": wn, "l": l}]


def test_one_stage_agrees_with_a_hand_calculation():
    model = model_cases.known()
    f = model["families"]["inverter_0.13"]["rise"]
    print(f"model: {f}")

    # Hand calculation of the rise of a 1.2/0.6 inverter into 10 fF behind an input edge of 40 ps:
    # C = 1.4 * 1.2 + 1.6 * 0.6 + 10 = 12.64 fF, I = 250 * 1.2 = 300 uA, own = 12.64 * 0.6 / 300 ns = 25.28 ps,
    # ln r = ln(480 * 0.6 / 300) = ln 0.96; delay = 3 + sqrt(25.28^2 + 1.2 * 25.28 * 40) + (-0.08 + 0.05 ln 0.96) * 40
    x = math.log(0.96)
    hand = 3.0 + math.sqrt(25.28 ** 2 + 1.2 * 25.28 * 40) + (-0.08 + 0.05 * x) * 40
    tout = math.sqrt((1.8 * 25.28) ** 2 + 0.9 * 25.28 * 40) + (0.1 - 0.05 * x) * 40
    got = delay.stage_edge(model, inverter(), "inverter", "rise", 10.0, 40.0)
    print(f"model: hand {hand:.3f} / {tout:.3f} ps, model {got[0]:.3f} / {got[1]:.3f} ps")
    assert got[0] == pytest.approx(hand, rel=1e-9)
    assert got[1] == pytest.approx(tout, rel=1e-9)


def test_a_factor_of_two_in_current_or_load_shows():
    model = model_cases.known()
    base = delay.stage_edge(model, inverter(), "inverter", "fall", 10.0, 1.0)[0]
    assert delay.stage_edge(model, inverter(wn=1.2), "inverter", "fall", 10.0, 1.0)[0] < 0.75 * base
    assert delay.stage_edge(model, inverter(), "inverter", "fall", 20.0 + 1.4 * 1.2 + 1.6 * 0.6, 1.0)[0] > 1.8 * base


def test_a_slow_input_takes_a_strong_stage_past_the_old_forms_bound():
    # The old form's slew term s * tin * own / (tin + own) never passed s * own, with s at its bound of 5; a strong
    # stage behind a slow edge (the fine stage behind s2) takes far longer than that
    model = model_cases.known()
    model["families"]["inverter_0.13"]["fall"].update(k=0.2, m=0.0)
    strong = inverter(10.0, 5.0)
    terms = delay.stage_terms(model, strong, "inverter", "fall")
    own = delay.own_ps(terms["c_self"] + 5.0, terms["i"], model["vdd"])
    fast = delay.stage_edge(model, strong, "inverter", "fall", 5.0, 10.0)[0]
    slow = delay.stage_edge(model, strong, "inverter", "fall", 5.0, 1500.0)[0]
    print(f"model: own {own:.1f} ps, delay behind 10 ps {fast:.1f} ps, behind 1500 ps {slow:.1f} ps")
    assert slow - own > 5 * own
    assert slow > 3 * fast


def test_a_branch_adds_current_only_when_on():
    model = model_cases.known()
    branch = {"role": "branch", "wp": 0.6, "wn": 0.3, "l": 0.13, "lsw": 1.0, "order": "switch_rail"}
    on = inverter() + [dict(branch, state="on")]
    off = inverter() + [dict(branch, state="off")]
    t_on = delay.stage_terms(model, on, "dsc", "fall")
    t_off = delay.stage_terms(model, off, "dsc", "fall")
    # 100 uA/um over the width less e = -0.01 um on its one finger
    assert t_on["i"] - t_off["i"] == pytest.approx(100.0 * (0.3 + 0.01))
    assert t_on["c_self"] - t_off["c_self"] == pytest.approx((2.0 - 1.0) * 0.6 + (1.5 - 3.0) * 0.3)
    two = dict(branch, state="on", fingers=2)
    assert delay.stage_terms(model, inverter() + [two], "dsc", "fall")["i"] - t_off["i"] == pytest.approx(
        100.0 * (0.3 + 0.02))


def test_a_stage_with_no_drive_or_no_family_fails():
    model = model_cases.known()
    with pytest.raises(delay.ModelError, match="no drive"):
        delay.own_ps(1.0, 0.0, 1.2)
    with pytest.raises(delay.ModelError, match="inverter_0.6: its length is outside"):
        delay.stage_edge(model, inverter(l=0.6), "inverter", "rise", 1.0, 1.0)


def simple_model():
    """Return a model whose inverters have no square-root or ratio terms: delay t0 + own + k tin, tout a own + p tin."""
    fam = {"kind": "inverter", "cin": {e: {"gp": 1.0, "gn": 1.0} for e in delay.EDGES}}
    for edge in delay.EDGES:
        fam[edge] = {"i": 100.0, "cp": 0.0, "cn": 0.0, "t0": 2.0, "b": 0.0, "k": 0.1, "m": 0.0,
                     "a": 2.0, "c": 0.0, "p": 0.25, "q": 0.0}
    return {"vdd": 1.2, "families": {"inverter_0.13": fam}}


def test_a_two_stage_loops_transitions_worked_by_hand():
    model = simple_model()
    stages = [("a", inverter(1.0, 1.0), "inverter", []), ("b", inverter(2.0, 2.0), "inverter", [])]
    wire = {"a": 2.0, "b": 1.0}
    # Loads: a drives b's input (2 + 2 fF) and 2 fF of wiring, b drives a's (1 + 1 fF) and 1 fF: 6 and 3 fF.
    # own = C * 0.6 / I ns: a 6 * 0.6 / 100 = 36 ps, b 3 * 0.6 / 200 = 9 ps (both edges alike).
    # Each edge's tout = 2 own + 0.25 tin, and a's edge is driven by b's other edge and back, so at the fixed
    # point tout_a = 2 * 36 + 0.25 (2 * 9 + 0.25 tout_a), tout_a = (72 + 4.5) / (1 - 0.0625) = 81.6 ps,
    # tout_b = 18 + 0.25 * 81.6 = 38.4 ps. Delays: a 2 + 36 + 0.1 * 38.4 = 41.84, b 2 + 9 + 0.1 * 81.6 = 19.16.
    edges = ring.loop_edges(model, stages, wire, check=False)
    by = {(e["net"], e["edge"]): e for e in edges}
    for edge in delay.EDGES:
        assert by[("a", edge)]["tout"] == pytest.approx(81.6, abs=1e-3)
        assert by[("b", edge)]["tout"] == pytest.approx(38.4, abs=1e-3)
        assert by[("a", edge)]["tin"] == pytest.approx(38.4, abs=1e-3)
        assert by[("a", edge)]["delay"] == pytest.approx(41.84, abs=1e-3)
        assert by[("b", edge)]["delay"] == pytest.approx(19.16, abs=1e-3)
    assert ring.loop_period(model, stages, wire, check=False) == pytest.approx(2 * (41.84 + 19.16), abs=1e-3)


def test_a_loop_whose_transitions_grow_without_end_fails():
    model = simple_model()
    for edge in delay.EDGES:
        model["families"]["inverter_0.13"][edge]["p"] = 1.5
    stages = [("a", inverter(), "inverter", []), ("b", inverter(), "inverter", [])]
    with pytest.raises(delay.ModelError, match="did not settle"):
        ring.loop_edges(model, stages, {}, check=False)


def ranged_model():
    """Return the known model with each family's characterised ranges."""
    model = model_cases.known()
    rows = model_cases.rows()
    for name, fam in model["families"].items():
        fam["ranges"] = delay.ranges([r for r in rows if r["family"] == name])
    return model


def test_the_ranges_are_those_of_the_rows():
    model = ranged_model()
    inv = model["families"]["inverter_0.13"]["ranges"]
    print(f"model: inverter_0.13 ranges {inv}")
    assert inv["width_um"] == [0.3, 10.0]
    assert inv["fall"]["load_ff_per_um"] == pytest.approx([1.26 / 5.0, model_cases.LOAD_FF["xheavy"] / 0.3])
    branch = model["families"]["branch_0.13_1_switch_rail"]["ranges"]
    assert branch["width_um"] == [0.3, 19.2]


SLOWEST_PS = max(char.RAMPS_PS + char.XHEAVY_RAMPS_PS)


def branch_stage(state="on", wp=0.6, wn=0.3, fixed=(1.2, 0.6)):
    return inverter(*fixed) + [{"role": "branch", "wp": wp, "wn": wn, "l": 0.13, "lsw": 1.0, "order": "switch_rail",
                                "state": state}]


@pytest.mark.parametrize("parts, kind, load, tin, axis", [
    (inverter(0.29, 0.29), "inverter", 5.0, 50.0, "width_um"),
    (inverter(10.01, 5.0), "inverter", 5.0, 50.0, "width_um"),
    (inverter(), "inverter", 5.0, SLOWEST_PS * 1.1 * 1.001, "tin_ps"),
    (inverter(), "inverter", 5.0, 4.9, "tin_ps"),
    (inverter(0.6, 0.3), "inverter", 80.8 * 1.001, 50.0, "load_ff_per_um"),
    (inverter(10.0, 5.0), "inverter", 1.26 * 0.99, 50.0, "load_ff_per_um"),
    (inverter(0.6, 0.1), "inverter", 5.0, 50.0, "width_um"),
    (inverter(4.0, 0.5), "inverter", 5.0, 50.0, "pn_ratio"),
    (branch_stage(wp=19.3), "dsc", 5.0, 50.0, "width_um"),
    ([*inverter(), {"role": "branch", "wp": 0.3, "wn": 0.3, "l": 0.13, "lsw": 1.0, "order": "switch_rail",
                    "state": "on", "fingers": 2}], "dsc", 5.0, 50.0, "width_um"),
    (branch_stage(wp=0.3, wn=3.0), "dsc", 5.0, 50.0, "pn_ratio"),
    (branch_stage(wp=19.2, wn=19.2, fixed=(0.6, 0.3)), "dsc", 5.0, 50.0, "branch_drive"),
])
def test_a_stage_just_outside_what_was_characterised_is_refused_naming_stage_and_axis(parts, kind, load, tin, axis):
    model = ranged_model()
    with pytest.raises(delay.ModelError) as err:
        delay.check(model, parts, kind, "fall", load, tin, "s9")
    print(f"model: {err.value}")
    assert str(err.value).startswith("s9 fall: ")
    assert axis in str(err.value) and "characterised" in str(err.value)


@pytest.mark.parametrize("parts, kind, load, tin", [
    (inverter(0.3, 0.3), "inverter", 5.0, 50.0),
    (inverter(0.6, 0.3), "inverter", 80.8, SLOWEST_PS * 1.1),
    (inverter(10.0, 5.0), "inverter", 1.26, 20.0),
    (branch_stage(wp=19.2, wn=19.2), "dsc", 5.0, 50.0),
    (branch_stage("off", wp=0.3, wn=0.3), "dsc", 20.2, 900.0),
])
def test_a_stage_just_inside_what_was_characterised_is_accepted(parts, kind, load, tin):
    delay.check(ranged_model(), parts, kind, "fall", load, tin, "s9")


def test_a_family_without_ranges_is_refused():
    with pytest.raises(delay.ModelError, match="no characterised ranges"):
        delay.check(model_cases.known(), inverter(), "inverter", "fall", 5.0, 50.0, "s1")


@pytest.mark.parametrize("periods, found", [
    ([100.0, 99.0, 97.5, 97.6, 96.0], [(3, pytest.approx(0.1))]),
    ([100.0, 99.0, 97.5, 97.4, 96.0], []),
    ([96.0, 97.6, 97.5, 99.0, 100.0], [(2, pytest.approx(-0.1))]),
    ([96.0, 97.4, 97.5, 99.0, 100.0], []),
    ([100.0, 99.0, 99.3, 98.0, 98.2, 97.0], [(2, pytest.approx(0.3)), (4, pytest.approx(0.2))]),
])
def test_a_turn_against_the_table_sense_is_a_reversal(periods, found):
    assert ring.reversals(periods) == found
