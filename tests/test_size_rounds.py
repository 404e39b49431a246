"""Sizer rounds: search, check and correction on stand-in figures, shifts, carry sigmas and the header."""

import copy
import math
import tomllib
from pathlib import Path

import pytest

from monodel import design, size

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "specs" / "dco_conv.toml"
CASES = ROOT / "tests" / "cases"
ROWS = ("fmin", "fmax", "overlap", "fine_step", "carries")


def stand_in(short=()):
    """Return a check record whose named rows are short by 1 and the rest met by 1."""
    return {"simulated": {row: (-1.0 if row in short else 1.0) for row in ROWS}}


def rounds_of(checks, chosen=True):
    """Run the rounds loop on a list of stand-in check records; return its result and the calls made."""
    calls = []

    def search_round(k):
        calls.append(("search", k))
        return {"trial": 10 * k} if chosen else None

    def check_round(k, picked):
        calls.append(("check", k, picked["trial"]))
        return checks[k - 1]

    def correct(k, picked, checked):
        calls.append(("correct", k))

    return size.run_rounds(search_round, check_round, correct, log=print), calls


# Rounds

def test_a_round_accepts_a_design_after_one_correction():
    print("rounds: short overlap in round 1, every row met in round 2")
    (accepted, records, missed), calls = rounds_of([stand_in(["overlap"]), stand_in()])
    assert accepted == {"trial": 20} and missed == []
    assert calls == [("search", 1), ("check", 1, 10), ("correct", 1), ("search", 2), ("check", 2, 20)]
    assert [r["short"] for r in records] == [["overlap"], []]


def test_the_rounds_stop_at_three_and_name_the_row():
    print("rounds: carries short in every round")
    checks = [stand_in(["carries"]), stand_in(["carries", "fmin"]), stand_in(["carries"])]
    (accepted, records, missed), calls = rounds_of(checks)
    assert accepted is None and missed == ["carries"] and len(records) == 3
    assert [c for c in calls if c[0] == "correct"] == [("correct", 1), ("correct", 2)]
    assert calls[-1] == ("check", 3, 30)


def test_a_round_whose_search_meets_nothing_stops_without_a_check():
    print("rounds: the model meets no trial")
    (accepted, records, missed), calls = rounds_of([stand_in()], chosen=False)
    assert accepted is None and missed == ["model"] and calls == [("search", 1)]


def test_a_margin_that_is_not_a_number_is_short():
    print("rounds: a NaN margin counts as short")
    assert size.short_rows({"fmin": math.nan, "fmax": 0.0, "overlap": -0.001}) == ["fmin", "overlap"]


def test_a_later_round_holds_the_discrete_choices():
    t = size.load_target(TARGET)
    params = {"nc": 5, "nf": 6, "coarse.unit_l": 4, "coarse.order": "switch_out", "fine.fixed_l": 0.25,
              "coarse.fixed_wn": 1.5}
    held = size.held_choices(t, params)
    print(f"held: nc {held['choices']['nc']}, coarse unit_l {held['choices']['coarse']['unit_l']}")
    assert held["choices"]["nc"] == [5] and held["choices"]["coarse"]["unit_l"] == [[0.35, 0.35]]
    assert held["choices"]["coarse"]["order"] == ["switch_out"] and held["choices"]["fine"]["fixed_l"] == [0.25]
    assert held["choices"]["coarse"]["fixed_wn"] == t["choices"]["coarse"]["fixed_wn"]
    assert t["choices"]["nc"] == [4, 5]


# Target file at 10 and 11 bits

@pytest.mark.parametrize("nc,nf,ok", [(3, 6, False), (4, 6, True), (5, 6, True), (6, 6, False)])
def test_the_target_takes_ten_or_eleven_bits(tmp_path, nc, nf, ok):
    text = TARGET.read_text().replace("nc = [4, 5]", f"nc = [{nc}]")
    path = tmp_path / "t.toml"
    path.write_text(text)
    print(f"target: {nc} + {nf} bits")
    if ok:
        assert size.load_target(path)["choices"]["nc"] == [nc]
    else:
        with pytest.raises(size.SizeError, match=f"{nc + nf} code bits"):
            size.load_target(path)


def test_the_five_six_variant_is_on_the_target_choices():
    t = size.load_target(TARGET)
    data = tomllib.loads((ROOT / "designs" / "dco_conv_5_6.toml").read_text())
    params = size.params_of(data, t)
    print(f"variant: {params}")
    assert params is not None and params["nc"] == 5
    import optuna

    tables = size.tables(size.suggest(optuna.trial.FixedTrial(params), t), t)
    assert tables["coarse"]["fixed"] == data["coarse"]["fixed"] and tables["coarse"]["unit"] == data["coarse"]["unit"]


# Carry sigmas

def test_unsampled_carries_take_the_largest_sampled_ratio():
    carries = [{"step": "a", "sigma_ps": 1.0}, {"step": "b", "sigma_ps": 2.0}, {"step": "c", "sigma_ps": 4.0}]
    for sampled in ({"a": 1.5, "b": 2.6}, {"b": 2.6, "a": 1.5}):
        sigma = size.carry_sigmas(carries, sampled, 1.8)
        print(f"sigmas: {sigma}")
        assert sigma == {"a": 1.5, "b": 2.6, "c": pytest.approx(6.0)}
    assert size.carry_sigmas(carries, {}, 1.8)["c"] == pytest.approx(7.2)


def test_the_binding_carries_are_the_least_in_sigmas_in_either_order():
    t = size.load_target(TARGET)
    d = design.load(ROOT / "designs" / "dco_conv_5_6.toml")
    coarse_weak = {"step": ((7, 63), (8, 0)), "decrease_ps": 20.0, "sigma_ps": 4.0}
    coarse_strong = {"step": ((3, 63), (4, 0)), "decrease_ps": 40.0, "sigma_ps": 4.0}
    fine_weak = {"step": ((2, 31), (2, 32)), "decrease_ps": 2.0, "sigma_ps": 0.4}
    fine_strong = {"step": ((2, 15), (2, 16)), "decrease_ps": 3.0, "sigma_ps": 0.4}
    for order in ([coarse_weak, coarse_strong, fine_weak, fine_strong], [fine_strong, fine_weak, coarse_strong, coarse_weak]):
        chosen = size.binding_carries(d, order, t)
        print(f"binding: {chosen}")
        assert chosen == [((7, 63), (8, 0)), ((2, 31), (2, 32)), ((15, 0), (16, 0)), ((15, 63), (16, 63))]


# Shifts from the check's schematic to the extracted netlist

def corner_tables(values):
    return {corner: dict(table) for corner, table in values.items()}


def test_a_shift_takes_the_corner_where_the_margin_falls_most_in_either_order():
    codes = {"overlap": [(0, 63), (1, 0)], "fmin": [(0, 0)]}
    schematic = {"tt": {(0, 63): 520.0, (1, 0): 510.0, (0, 0): 400.0},
                 "ff": {(0, 63): 620.0, (1, 0): 600.0, (0, 0): 480.0}}
    extracted = {"tt": {(0, 63): 519.0, (1, 0): 511.0, (0, 0): 404.0},
                 "ff": {(0, 63): 621.0, (1, 0): 600.5, (0, 0): 490.0}}
    for names in (("tt", "ff"), ("ff", "tt")):
        shift = size.shifts(codes, {n: schematic[n] for n in names}, {n: extracted[n] for n in names})
        print(f"shift: {shift}")
        assert shift["overlap"] == (pytest.approx(-2.0), "tt")
        assert shift["fmin"] == (pytest.approx(-100 * 10 / 480), "ff")


def test_the_worst_shift_is_part_of_the_margin_in_either_sense():
    rows = {"fmin": {"max": 500.0}, "fmax": {"min": 500.0}}
    schematic = {"fmin": -40.0, "fmax": 60.0, "overlap": 3.0, "fine_step": -0.2}
    shift = {"fmin": (7.0, "ss"), "fmax": (-10.0, "ff"), "overlap": (-1.0, "tt"), "fine_step": (0.3, "ss")}
    out = size.apply_shifts(schematic, shift, rows)
    print(f"shifted: {out}")
    # fmin's schematic frequency is 540 MHz and fmax's 560 MHz
    assert out == {"fmin": pytest.approx(-40.0 + 37.8), "fmax": pytest.approx(60.0 - 56.0),
                   "overlap": pytest.approx(2.0), "fine_step": pytest.approx(0.1)}


def test_a_fine_step_that_grows_on_the_layout_is_a_loss():
    codes = {"fine_step": [(3, 10), (3, 11)]}
    shift = size.shifts(codes, {"tt": {(3, 10): 500.0, (3, 11): 501.0}}, {"tt": {(3, 10): 498.0, (3, 11): 499.4}})
    print(f"shift: {shift}")
    assert shift["fine_step"] == (pytest.approx(-0.4), "tt")


def test_a_missing_code_in_a_shift_table_fails():
    with pytest.raises(KeyError):
        size.shifts({"fmin": [(0, 0)]}, {"tt": {}}, {"tt": {(0, 0): 1.0}})


# Header of a sized design

def written(tmp_path, commit="abc1234"):
    t = size.load_target(TARGET)
    data = tomllib.loads((CASES / "size_design.toml").read_text())
    data.pop("notes", None)
    margin = {name: (1.0, "p") for name in size.SCALES}
    path = tmp_path / "sized.toml"
    path.write_text(size.design_text(data, t, 7, "monodel size specs/dco_conv.toml", margin, commit, 400, 2))
    return path


def test_the_sized_header_names_target_seed_trials_and_commit(tmp_path):
    path = written(tmp_path)
    found = size.generated_by(path)
    print(f"header: {found}")
    assert found == (str(TARGET), 16, 400, "abc1234")
    assert design.load(path).nc == 4


def test_a_hand_sized_design_is_refused():
    for name in ("dco_conv.toml", "dco_conv_5_6.toml"):
        print(f"header: {name}")
        with pytest.raises(size.SizeError, match="hand-sized"):
            size.generated_by(ROOT / "designs" / name)


def test_a_design_without_the_generated_line_is_refused(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text().replace("seed 16", "seed sixteen"))
    with pytest.raises(size.SizeError, match="no line naming monodel size"):
        size.generated_by(path)
    with pytest.raises(size.SizeError):
        size.generated_by(tmp_path / "none.toml")


def test_the_rounds_table_lists_every_round(tmp_path):
    checked = {"predicted": {r: (0.5, "p") for r in ROWS}, "schematic": {r: 1.0 for r in ROWS},
               "simulated": {r: 0.8 for r in ROWS}, "shifts": {"fmin": (-0.2, "ff")},
               "sigmas": {((15, 0), (16, 0)): (5.0, 4.0, 40.0)}}
    records = [{"round": 1, "chosen": {"trial": 3}, "check": checked, "short": []},
               {"round": 2, "chosen": None, "check": None, "short": ["model"]}]
    lines = size.rounds_lines(records, "dco_conv")
    print("\n".join(lines))
    assert sum(1 for line in lines if line.startswith("| 1 | 3 |")) == len(ROWS)
    assert any(line.startswith("| 2 | none |") for line in lines)
    assert any("(15, 0) to (16, 0) | 5.000 | 4.000" in line for line in lines)


# A check that can't run

def test_a_check_whose_run_fails_exits_one_and_writes_no_design(tmp_path, monkeypatch):
    from monodel.bench import precheck

    def fails(*args, **kwargs):
        raise precheck.PrecheckError("tt_27C_1.20V_0: code (0,0) printed no figure")

    monkeypatch.setattr(precheck, "frequencies", fails)
    out = tmp_path / "sized.toml"
    code = size.main([str(TARGET), "--check", str(ROOT / "designs" / "dco_conv_5_6.toml"), "--no-layout",
                      "--workers", "1", "--run", str(tmp_path / "check"), "--out", str(out)])
    print(f"check exit {code}")
    assert code == 1 and not out.exists()


def test_more_than_three_rounds_is_refused():
    assert size.main([str(TARGET), "--rounds", "4"]) == 2
