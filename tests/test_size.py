"""Sizer: target file, search, margins and the design it writes."""

import copy
import json
import math
import tomllib
from pathlib import Path

import pytest

from monodel import design, limits, mismatch, size
from monodel.model import fit, predict, ring

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "specs" / "dco_conv.toml"
CASES = ROOT / "tests" / "cases"


def target():
    return size.load_target(TARGET)


def narrow(t, free):
    """Hold every choice at one value except the named ranges, so a search of few trials can settle."""
    t = copy.deepcopy(t)
    for bank in size.BANKS:
        c = t["choices"][bank]
        c["order"], c["fixed_l"], c["unit_l"] = c["order"][:1], c["fixed_l"][:1], c["unit_l"][2:3]
        c["two_fingers_from"] = [3]
        for key in ("fixed_wn", "unit_wn", "fixed_ratio", "unit_ratio"):
            if f"{bank}.{key}" not in free:
                c[key] = [c[key][0], c[key][0]]
    t["choices"]["fine"]["trim"] = [1.0, 1.0]
    return t


def fake_margins(data, overlap=1.0):
    """Return margins that meet every constraint but the overlap's sign, with an objective of two widths."""
    fine_wn = data["fine"]["fixed"]["wn"]
    m = {name: (1.0, "fake") for name in size.SCALES}
    m["overlap"] = (overlap, "fake")
    # Fine width must reach 1 um
    m["fine_step"] = (fine_wn - 1.0, "fake")
    return m


def fake_evaluate(overlap=1.0):
    def evaluate(data):
        value = data["fine"]["fixed"]["wn"] + data["coarse"]["fixed"]["wn"]
        return value, fake_margins(data, overlap), None
    return evaluate


def quiet(line):
    print(line)


# Target file

def test_the_committed_target_loads():
    t = target()
    assert t["target"]["trials"] > 0 and t["target"]["seed"] == 16
    print(f"target: {t['target']['trials']} trials, seed {t['target']['seed']}")


def test_a_missing_target_file_fails(tmp_path):
    with pytest.raises(size.SizeError, match="No such file"):
        size.load_target(tmp_path / "none.toml")


def test_a_garbled_target_file_fails():
    with pytest.raises(size.SizeError):
        size.load_target(CASES / "size_garbled.toml")


def test_a_target_without_margins_fails(tmp_path):
    text = TARGET.read_text().replace("overlap_mhz = 2.5", "")
    path = tmp_path / "target.toml"
    path.write_text(text)
    with pytest.raises(size.SizeError, match="overlap_mhz"):
        size.load_target(path)


def test_the_command_refuses_a_garbled_target():
    assert size.main([str(CASES / "size_garbled.toml")]) == 2


# Search

def test_a_synthetic_model_gives_back_its_known_best_design():
    # Least fine plus coarse width with the fine width at least 1 um: fine 1.0, coarse 0.3
    t = narrow(target(), {"fine.fixed_wn", "coarse.fixed_wn"})
    study, chosen = size.search(t, fake_evaluate(), trials=120, seed=3, log=quiet)
    assert chosen is not None
    tables = chosen.user_attrs["tables"]
    print(f"search: chose fine {tables['fine']['fixed']['wn']} um, coarse {tables['coarse']['fixed']['wn']} um")
    assert tables["fine"]["fixed"]["wn"] == pytest.approx(1.0, abs=0.15)
    assert tables["coarse"]["fixed"]["wn"] == pytest.approx(0.3, abs=0.15)


def test_the_same_seed_gives_the_same_design():
    t = narrow(target(), {"fine.fixed_wn", "coarse.fixed_wn"})
    first = size.search(t, fake_evaluate(), trials=30, seed=5, log=quiet)[1].user_attrs["tables"]
    second = size.search(t, fake_evaluate(), trials=30, seed=5, log=quiet)[1].user_attrs["tables"]
    assert first == second


def test_a_target_that_no_trial_meets_names_its_constraint():
    t = narrow(target(), {"fine.fixed_wn"})
    study, chosen = size.search(t, fake_evaluate(overlap=-0.5), trials=15, seed=1, log=quiet)
    assert chosen is None
    best, missed = size.unmet(study)
    print(f"search: unmet {missed}")
    assert missed == ["overlap"]
    assert best["overlap"][0] == pytest.approx(-0.5)


def test_a_design_that_can_not_be_built_is_infeasible():
    assert size.violations({}, "design: too wide") == [100.0] * len(size.SCALES)


# Margins

def point(fmin=400.0, fmax=600.0, overlaps=None, step=(1.0, (3, 5)), idd=200.0):
    return {"fmin": fmin, "fmax": fmax, "overlaps": overlaps or {0: 10.0}, "fine_step": step, "idd": idd}


def carries(decrease=4.0, sigma=0.2):
    return [{"step": ((0, 31), (0, 32)), "decrease_ps": decrease, "sigma_ps": sigma}]


def hand_design():
    return design.load(ROOT / "tests" / "cases" / "size_design.toml")


def test_each_margin_is_worked_by_hand_at_one_point():
    t, rows, d = target(), limits.load(), hand_design()
    m = size.margins({"p": point()}, carries(), d, t, rows)
    # fmin: 500 (1 - 0.096) - 400 = 52 MHz; fmax: 600 - 500 (1 + 0.013) = 93.5 MHz
    assert m["fmin"][0] == pytest.approx(52.0)
    assert m["fmax"][0] == pytest.approx(93.5)
    # overlap 10 - 2.5; fine step 2 (1 - 0.23) - 1 = 0.54 MHz
    assert m["overlap"][0] == pytest.approx(7.5)
    assert m["fine_step"][0] == pytest.approx(0.54)
    # carry: 4 / 1.35 - 4.5 * 1.8 * 0.2 - 4 * 0.073 = 1.0511 ps
    assert m["carries"][0] == pytest.approx(4 / 1.35 - 1.62 - 0.292)
    # supply current: 400 (1 - 0.245) - 200 = 102 uA
    assert m["supply_current"][0] == pytest.approx(102.0)
    print("margins: " + ", ".join(f"{k} {v[0]:+.3f}" for k, v in m.items()))


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_the_worst_point_is_picked_in_both_orders(names):
    t, rows, d = target(), limits.load(), hand_design()
    values = {"a": point(fmin=440.0, fmax=560.0, idd=150.0, overlaps={0: 3.0, 1: 9.0}),
              "b": point(fmin=420.0, fmax=580.0, idd=250.0, overlaps={0: 8.0, 1: 2.9})}
    figures = {name: values[name] for name in names}
    m = size.margins(figures, carries(), d, t, rows)
    assert m["fmin"][1] == "a"
    assert m["fmax"][1] == "a"
    assert m["supply_current"][1] == "b"
    assert m["overlap"][1] == "b, coarse step 1"
    assert m["overlap"][0] == pytest.approx(2.9 - 2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_carry_margin_is_picked_in_both_orders(order):
    t, rows, d = target(), limits.load(), hand_design()
    steps = [{"step": ((0, 15), (0, 16)), "decrease_ps": 5.0, "sigma_ps": 0.3},
             {"step": ((0, 31), (0, 32)), "decrease_ps": 5.0, "sigma_ps": 0.5}][::order]
    m = size.margins({"p": point()}, steps, d, t, rows)
    assert m["carries"][1].startswith("(0, 31) to (0, 32)")


@pytest.mark.parametrize("overlap, met", [(2.49, False), (2.51, True)])
def test_an_overlap_just_inside_its_margin_fails(overlap, met):
    t, rows, d = target(), limits.load(), hand_design()
    m = size.margins({"p": point(overlaps={0: overlap})}, carries(), d, t, rows)
    assert (m["overlap"][0] >= 0) == met


def test_no_fine_step_near_the_target_fails_the_constraint():
    t, rows, d = target(), limits.load(), hand_design()
    m = size.margins({"p": point(step=None)}, carries(), d, t, rows)
    assert m["fine_step"][0] == -math.inf


def test_worst_of_nothing_fails():
    with pytest.raises(size.SizeError):
        size.worst({}, lambda v: v)


# Figures from the model

@pytest.fixture(scope="module")
def tt():
    return fit.point(predict.load_models(ROOT / "models", ("tt",)), "tt", 27.0, 1.2)


def test_the_supply_current_is_c_v_f_of_the_switched_nodes(tt):
    d = hand_design()
    wire = {"s0": 15.0, "s1": 22.0, "s2": 30.0, "s3": 21.0}
    edges = ring.loop_edges(tt, ring.conv_stages(d, 5, 20), wire)
    c_ring = sum(size.node_capacitance(edges).values())
    idd = size.supply_current_ua(tt, d, (5, 20), wire, 500.0)
    # The ring's nodes alone give the least of it; the buffer and OUT's 10 fF add between 10 and 30 fF
    assert 500.0 * 1.2 * (c_ring + 10.0) * 1e-3 < idd < 500.0 * 1.2 * (c_ring + 30.0) * 1e-3
    print(f"idd: ring {c_ring:.1f} fF, {idd:.1f} uA at 500 MHz")


def test_a_branch_sensitivity_matches_the_period_change_of_removing_it(tt):
    # Weight 1 of the fine bank is a small share of the stage's drive, so the derivative over both edges
    # is close to the change that switching it off makes
    d = hand_design()
    wire = {"s0": 15.0, "s1": 22.0, "s2": 30.0, "s3": 21.0}
    on = ring.period_ps(tt, d, 5, 1, wire)
    off = ring.period_ps(tt, d, 5, 0, wire)
    derivative = sum(size.sensitivity_ps(tt, d, (5, 1), wire, 2, 0, e, on) for e in ("rise", "fall"))
    print(f"sensitivity: {-derivative:.3f} ps per unit drive, removal {off - on:.3f} ps")
    assert -derivative == pytest.approx(off - on, rel=0.25)


def test_a_carry_sigma_is_the_root_sum_of_its_branches(tt, monkeypatch):
    d = hand_design()
    wire = {"s0": 15.0, "s1": 22.0, "s2": 30.0, "s3": 21.0}
    monkeypatch.setattr(mismatch, "branch_sigma_rel", lambda table, stack, *rest: 0.02 if stack == "p" else 0.01)
    figures = {c["step"]: c for c in size.carry_figures(tt, d, wire, {})}
    step = figures[((5, 1), (5, 2))]
    base = {code: ring.period_ps(tt, d, *code, wire) for code in ((5, 1), (5, 2))}
    parts = [(size.sensitivity_ps(tt, d, (5, 1), wire, 2, 0, "rise", base[(5, 1)]) * 0.02),
             (size.sensitivity_ps(tt, d, (5, 1), wire, 2, 0, "fall", base[(5, 1)]) * 0.01),
             (size.sensitivity_ps(tt, d, (5, 2), wire, 2, 1, "rise", base[(5, 2)]) * 0.02),
             (size.sensitivity_ps(tt, d, (5, 2), wire, 2, 1, "fall", base[(5, 2)]) * 0.01)]
    assert step["sigma_ps"] == pytest.approx(math.sqrt(sum(x * x for x in parts)))
    assert step["decrease_ps"] == pytest.approx(base[(5, 1)] - base[(5, 2)])


# Design file

def test_the_written_design_reads_back_with_its_sizes(tmp_path):
    t = target()
    data = tomllib.loads((ROOT / "tests" / "cases" / "size_design.toml").read_text())
    data.pop("notes", None)
    margin = {name: (1.0, "p") for name in size.SCALES}
    path = tmp_path / "d.toml"
    path.write_text(size.design_text(data, t, 7, "monodel size specs/dco_conv.toml", margin, "abc1234"))
    d = design.load(path)
    back = tomllib.loads(path.read_text())
    assert back["coarse"]["fixed"] == data["coarse"]["fixed"] and back["fine"]["unit"] == data["fine"]["unit"]
    assert "# Generated by `monodel size` (monodel/size.py) from target" in path.read_text()
    assert d.transistors > 0


def test_an_overlap_window_keeps_only_the_steps_near_the_target(tt):
    d = hand_design()
    wire = {"s0": 15.0, "s1": 22.0, "s2": 30.0, "s3": 21.0}
    every = size.point_figures(tt, d, wire)
    near = size.point_figures(tt, d, wire, overlap_pct=10)
    kept = set(near["overlaps"])
    print(f"overlap: steps {sorted(kept)} of {len(every['overlaps'])} have an end within 450 to 550 MHz")
    assert kept and kept < set(every["overlaps"])
    for c in every["overlaps"]:
        ends = (1e6 / ring.period_ps(tt, d, c, 63, wire), 1e6 / ring.period_ps(tt, d, c + 1, 0, wire))
        assert (c in kept) == any(450 <= f <= 550 for f in ends)


class Replay:
    """Answers a search's questions from fixed choices."""

    def __init__(self, params):
        self.params = params

    def suggest_categorical(self, name, values):
        return self.params[name]

    def suggest_float(self, name, low, high, step=None):
        return self.params[name]


def test_a_design_file_on_the_choices_is_its_own_first_trial():
    t = target()
    data = tomllib.loads((ROOT / "tests" / "cases" / "size_design.toml").read_text())
    params = size.params_of(data, t)
    back = size.tables(size.suggest(Replay(params), t), t)
    for bank in size.BANKS:
        assert back[bank]["fixed"] == data[bank]["fixed"]
        assert back[bank]["unit"] == data[bank]["unit"]
    assert back["fine"]["trim"] == data["fine"]["trim"]


def test_a_design_file_off_the_choices_has_no_first_trial():
    t = target()
    data = tomllib.loads((ROOT / "tests" / "cases" / "size_design.toml").read_text())
    data["coarse"]["fixed"]["l"] = 0.2
    assert size.params_of(data, t) is None


# Pre-layout check

def test_a_point_name_reads_back():
    assert size.point_of("ff -40 C 1.26 V") == ("ff", -40.0, 1.26)
    with pytest.raises(size.SizeError):
        size.point_of("ff -40 1.26")


def fake_freqs(d, point, base=480.0, coarse=20.0, fine=0.5):
    return {(point, (c, f)): base + coarse * c + fine * f for c in range(1 << d.nc) for f in range(1 << d.nf)}


def test_simulated_margins_are_worked_by_hand():
    t, d = target(), hand_design()
    point = "tt 27 C 1.2 V"
    jobs = {"fmin": (point, [(0, 0)]), "fmax": (point, [(15, 63)]),
            "overlap": (point, [code for c in range(15) for code in ((c, 63), (c + 1, 0))]),
            "fine_step": (point, [(c, f) for c in range(16) for f in range(64)]),
            "carries": (point, [(0, 31), (0, 32)])}
    freqs = fake_freqs(d, point)
    steps = [{"step": ((0, 31), (0, 32)), "decrease_ps": 2.0, "sigma_ps": 0.1}]
    m = size.simulated_margins(d, jobs, freqs, steps, t)
    # fmin 500 - 480; fmax 480 + 300 + 31.5 - 500; overlap 31.5 - 20; fine step 2 - 0.5
    assert m["fmin"] == pytest.approx(20.0)
    assert m["fmax"] == pytest.approx(311.5)
    assert m["overlap"] == pytest.approx(11.5)
    assert m["fine_step"] == pytest.approx(1.5)
    # carry: 1e6/495.5 - 1e6/496 ps less 4.5 * 1.8 * 0.1 and 4 * 0.073
    assert m["carries"] == pytest.approx(1e6 / 495.5 - 1e6 / 496 - 0.81 - 0.292)


def test_a_simulated_gap_is_a_negative_overlap():
    t, d = target(), hand_design()
    point = "ff -40 C 1.26 V"
    freqs = fake_freqs(d, point, coarse=40.0)
    jobs = {"fmin": (point, [(0, 0)]), "fmax": (point, [(15, 63)]),
            "overlap": (point, [code for c in range(15) for code in ((c, 63), (c + 1, 0))])}
    m = size.simulated_margins(d, jobs, freqs, [], t)
    assert m["overlap"] == pytest.approx(31.5 - 40.0)


def test_the_overlap_window_follows_the_target_frequency(tt):
    d = hand_design()
    wire = {"s0": 15.0, "s1": 22.0, "s2": 30.0, "s3": 21.0}
    at_500 = set(size.point_figures(tt, d, wire, 500.0, overlap_pct=10)["overlaps"])
    at_400 = set(size.point_figures(tt, d, wire, 400.0, overlap_pct=10)["overlaps"])
    print(f"overlap: steps near 500 MHz {sorted(at_500)}, near 400 MHz {sorted(at_400)}")
    assert at_400 and min(at_400) < min(at_500)
