"""Mismatch sweep: its decks, its table, the lookup and the Pelgrom hand check."""

import math
import shutil

import pytest

from tests.conftest import CASES
from monodel import mismatch
from monodel.char import BRANCH_L

SMALL = CASES / "mismatch_small.csv"


@pytest.fixture
def small():
    return mismatch.load(SMALL)


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def write_rows(path, records):
    """Write a table of the given records under the case file's comment and header lines."""
    head = [line for line in SMALL.read_text().splitlines() if line.startswith("#") or line.startswith("stack,")]
    path.write_text("\n".join(head + [",".join(map(str, r)) for r in records]) + "\n")
    return path


def record(**figures):
    """Return one table record, its sigma_rel_pct from sigma_ua over mean_ua unless given."""
    row = {"stack": "n", "order": "switch_rail", "w_um": 1.2, "l_um": 0.13, "lsw_um": 1, "samples": 200,
           "nominal_ua": 100, "mean_ua": 100, "sigma_ua": 1}
    row.update(figures)
    row.setdefault("sigma_rel_pct", 100 * row["sigma_ua"] / row["mean_ua"])
    return [f"{row[name]:.10g}" if isinstance(row[name], float) else row[name] for name in mismatch.COLUMNS]


# Writer and reader
def test_rows_written_are_read_back(tmp_path):
    rows = mismatch.rows_of(("p", "switch_out", 0.45, 1.0), (0.3, 0.6), [[6.5], [12.0]],
                            [[6.4, 6.6, 6.5], [11.9, 12.1, 12.2]])
    path = tmp_path / "table.csv"
    mismatch.write_table(path, rows, "python -m monodel.mismatch --out table.csv", mismatch.seeds(), 3)
    print(path.read_text())
    back = mismatch.load(path)
    assert [r["w_um"] for r in back] == [0.3, 0.6] and back[0]["samples"] == 3
    assert back[0]["mean_ua"] == pytest.approx(6.5) and back[0]["sigma_ua"] == pytest.approx(0.1)
    assert back[1]["sigma_rel_pct"] == pytest.approx(100 * 0.152753 / 12.066667, rel=1e-4)


def test_the_case_table_loads(small):
    print(f"mismatch: {len(small)} rows in {SMALL.name}")
    assert len(small) == 10
    assert small[0]["samples"] == 200 and small[0]["sigma_rel_pct"] == pytest.approx(3.0)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="nothere.csv"):
        mismatch.load(tmp_path / "nothere.csv")


def test_a_garbled_row_fails():
    with pytest.raises(mismatch.MismatchError, match=r"row 3: sigma_ua '1.06O7' is not a number"):
        mismatch.load(CASES / "mismatch_garbled.csv")


def test_a_missing_column_fails():
    with pytest.raises(mismatch.MismatchError, match="header row"):
        mismatch.load(CASES / "mismatch_no_column.csv")


@pytest.mark.parametrize("figures, says", [
    ({"stack": "x"}, "stack 'x'"),
    ({"order": "switch_mid"}, "order 'switch_mid'"),
    ({"samples": "20O"}, "samples"),
    ({"sigma_rel_pct": 1.5}, "not sigma_ua over mean_ua"),
])
def test_a_bad_field_fails(tmp_path, figures, says):
    path = write_rows(tmp_path / "bad.csv", [record(), record(w_um=2.4, **figures)])
    with pytest.raises(mismatch.MismatchError, match=says):
        mismatch.load(path)


def test_a_short_row_and_a_repeated_row_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="9 fields"):
        mismatch.load(write_rows(tmp_path / "short.csv", [record()[:-1]]))
    with pytest.raises(mismatch.MismatchError, match="second row"):
        mismatch.load(write_rows(tmp_path / "twice.csv", [record(), record()]))


def test_a_table_without_rows_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no rows"):
        mismatch.load(write_rows(tmp_path / "empty.csv", []))


# Each declared limit: the value at it loads, the value just past it fails
LIMITS = [
    ("w_um", {"w_um": 0.15}, {"w_um": 0.1499}),
    ("w_um", {"w_um": 80.0}, {"w_um": 80.01}),
    ("l_um", {"l_um": 0.13}, {"l_um": 0.1299}),
    ("l_um", {"l_um": 2.0}, {"l_um": 2.001}),
    ("lsw_um", {"lsw_um": 0.0}, {"lsw_um": -0.0001}),
    ("lsw_um", {"lsw_um": 2.0}, {"lsw_um": 2.001}),
    ("samples", {"samples": 2}, {"samples": 1}),
    ("samples", {"samples": 100000}, {"samples": 100001}),
    ("nominal_ua", {"nominal_ua": 0.01}, {"nominal_ua": 0.0099}),
    ("nominal_ua", {"nominal_ua": 10000.0}, {"nominal_ua": 10000.1}),
    ("mean_ua", {"mean_ua": 0.01, "sigma_ua": 0.001}, {"mean_ua": 0.0099, "sigma_ua": 0.001}),
    ("mean_ua", {"mean_ua": 10000.0, "sigma_ua": 100.0}, {"mean_ua": 10000.1, "sigma_ua": 100.0}),
    ("sigma_ua", {"mean_ua": 0.01, "sigma_ua": 0.0001}, {"mean_ua": 0.01, "sigma_ua": 0.00009}),
    ("sigma_ua", {"mean_ua": 10000.0, "sigma_ua": 5000.0}, {"mean_ua": 10000.0, "sigma_ua": 5000.1}),
    ("sigma_rel_pct", {"mean_ua": 10000.0, "sigma_ua": 0.1}, {"mean_ua": 10000.0, "sigma_ua": 0.09}),
    ("sigma_rel_pct", {"mean_ua": 100.0, "sigma_ua": 50.0}, {"mean_ua": 100.0, "sigma_ua": 50.01}),
]


@pytest.mark.parametrize("column, at, past", LIMITS)
def test_each_limit_holds_at_and_fails_just_past(tmp_path, column, at, past):
    rows = mismatch.load(write_rows(tmp_path / "at.csv", [record(**at)]))
    print(f"mismatch: {column} at {rows[0][column]:g} loads")
    with pytest.raises(mismatch.MismatchError, match=f"{column} .* lies outside"):
        mismatch.load(write_rows(tmp_path / "past.csv", [record(**past)]))


# Lookup
def test_a_swept_width_returns_its_row(small):
    for w, pct in ((0.3, 3.0), (1.2, 1.4), (4.8, 0.7)):
        value = mismatch.sigma_rel(small, "n", "switch_rail", w, 0.13, 1.0)
        print(f"mismatch: n {w:g} um sigma_rel = {value:.5f}")
        assert value == pytest.approx(pct / 100, rel=1e-12)


def test_between_widths_lies_between_its_neighbours(small):
    for w, (low, high) in ((0.9, (1.4, 2.1213)), (3.0, (0.7, 1.0)), (0.5, (1.7388, 0.6879))):
        stack = "p" if w == 0.5 else "n"
        value = 100 * mismatch.sigma_rel(small, stack, "switch_rail", w, 0.13, 1.0)
        print(f"mismatch: {stack} {w:g} um sigma_rel_pct = {value:.4f} between {low} and {high}")
        assert min(low, high) < value < max(low, high)


def test_a_pelgrom_pair_interpolates_exactly(small):
    value = mismatch.sigma_rel(small, "n", "switch_rail", 0.45, 0.13, 1.0)
    assert value == pytest.approx(0.03 * math.sqrt(0.3 / 0.45), rel=1e-4)


def test_the_lookup_gives_the_same_in_either_row_order(tmp_path, small):
    lines = SMALL.read_text().splitlines()
    body = [line for line in lines if line[0] not in "#s"]
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join([line for line in lines if line not in body] + body[::-1]) + "\n")
    flipped = mismatch.load(path)
    for w in (0.3, 0.45, 0.9, 2.0, 4.8):
        assert mismatch.sigma_rel(flipped, "n", "switch_rail", w, 0.13, 1) == \
            mismatch.sigma_rel(small, "n", "switch_rail", w, 0.13, 1)


@pytest.mark.parametrize("w", [0.3, 4.8])
def test_the_range_ends_are_inside(small, w):
    assert mismatch.sigma_rel(small, "n", "switch_rail", w, 0.13, 1.0) > 0


@pytest.mark.parametrize("w", [0.2999, 4.8001, 0.15, 9.6])
def test_a_width_outside_the_range_fails(small, w):
    with pytest.raises(mismatch.MismatchError, match="width .* outside the swept 0.3 to 4.8 um"):
        mismatch.sigma_rel(small, "n", "switch_rail", w, 0.13, 1.0)


@pytest.mark.parametrize("stack, order, l, lsw, says", [
    ("n", "switch_rail", 0.13, 0.5, r"l, lsw \(0.13, 0.5\) um not swept"),
    ("n", "switch_rail", 0.45, 1.0, r"l, lsw \(0.45, 1\) um not swept"),
    ("p", "switch_out", 0.13, 1.0, "order 'switch_out' not swept"),
    ("x", "switch_rail", 0.13, 1.0, "stack 'x' not swept"),
])
def test_an_unswept_geometry_fails(small, stack, order, l, lsw, says):
    with pytest.raises(mismatch.MismatchError, match=says):
        mismatch.sigma_rel(small, stack, order, 1.2, l, lsw)


def test_a_branch_of_two_fingers_is_one_over_root_two(small):
    one = mismatch.branch_sigma_rel(small, "n", "switch_rail", 0.9, 1, 0.13, 1.0)
    two = mismatch.branch_sigma_rel(small, "n", "switch_rail", 0.9, 2, 0.13, 1.0)
    print(f"mismatch: one finger {one:.5f}, two fingers {two:.5f}")
    assert one == mismatch.sigma_rel(small, "n", "switch_rail", 0.9, 0.13, 1.0)
    assert two == pytest.approx(one / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True])
def test_a_bad_finger_count_fails(small, fingers):
    with pytest.raises(mismatch.MismatchError, match="fingers"):
        mismatch.branch_sigma_rel(small, "n", "switch_rail", 0.9, fingers, 0.13, 1.0)


# Deck and log
def test_a_deck_draws_each_stack_as_the_delay_cell_does():
    text = mismatch.deck("p", "switch_out", 0.13, 1.0, widths=(0.3, 4.8), samples=2, seed=7)
    print(text.splitlines()[0])
    assert text.startswith("* mismatch: p stack switch_out")
    assert "mos_tt_mismatch" in text and ".option seed=7" in text and ".temp 27" in text
    assert "vin in 0 0" in text and "vsw sw 0 0" in text
    assert "xpi1_1 m1_1 in vdd vdd sg13_lv_pmos w=4.8u l=0.13u" in text
    assert "xps1_1 o1_1 sw m1_1 vdd sg13_lv_pmos w=4.8u l=1u" in text
    assert "sg13_lv_nmos" not in text
    rail = mismatch.deck("n", "switch_rail", 0.35, 0.35, widths=(0.6,), samples=1, section="mos_tt")
    assert "xns0_0 m0_0 sw vss vss sg13_lv_nmos w=0.6u l=0.35u" in rail
    assert "xni0_0 o0_0 in m0_0 vss" in rail and "seed" not in rail and "vin in 0 {vdd}" in rail


def test_every_deck_has_its_own_fixed_seed():
    seeds = mismatch.seeds()
    assert len(seeds) == 2 * 2 * len(BRANCH_L) + 2 * len(mismatch.INPUT_L) == len(set(seeds.values()))
    assert seeds == mismatch.seeds()


def test_a_log_is_read_by_width_and_sample():
    currents = mismatch.parse((CASES / "mismatch_log.txt").read_text(), (0.3, 4.8), 2)
    assert currents == [[24.4372, 23.9885], [452.011, 453.927]]


@pytest.mark.parametrize("change, says", [
    (("id_ua_w1_s1 = 4.539270e+02\n", ""), "no current of sample 1 at 4.8 um"),
    (("2.398850e+01", "-2.398850e+01"), "drew -23.9885 uA"),
    (("2.398850e+01", "nan"), "drew nan uA"),
    (("2.398850e+01", "2.39885O+01"), "unread figure"),
    (("mismatch: done\n", ""), "did not finish"),
    (("mismatch: done", "id_ua_w0_s0 = 1\nmismatch: done"), "printed twice"),
    (("mismatch: done", "id_ua_w0_s2 = 1\nmismatch: done"), "beyond the deck's samples"),
])
def test_a_short_or_garbled_log_fails(change, says):
    log = (CASES / "mismatch_log.txt").read_text().replace(*change)
    with pytest.raises(mismatch.MismatchError, match=says):
        mismatch.parse(log, (0.3, 4.8), 2)


def test_a_sigma_needs_two_samples():
    assert mismatch.statistics([1.0, 3.0]) == (2.0, pytest.approx(math.sqrt(2)))
    with pytest.raises(mismatch.MismatchError, match="1 samples"):
        mismatch.statistics([1.0])


def test_a_small_deck_repeats_with_its_seed_and_draws_each_copy(tmp_path):
    need_ngspice()
    print("mismatch: one 0.3 um deck of 4 samples, twice, and its nominal")
    text = mismatch.deck("n", "switch_rail", 0.13, 1.0, widths=(0.3,), samples=4, seed=5)
    first = mismatch.parse(mismatch.simulate(tmp_path / "a", text), (0.3,), 4)[0]
    again = mismatch.parse(mismatch.simulate(tmp_path / "b", text), (0.3,), 4)[0]
    nominal = mismatch.deck("n", "switch_rail", 0.13, 1.0, widths=(0.3,), samples=2, section="mos_tt")
    flat = mismatch.parse(mismatch.simulate(tmp_path / "c", nominal), (0.3,), 2)[0]
    print(f"mismatch: samples {first}, nominal {flat}")
    assert first == again
    assert len(set(first)) == 4
    assert flat[0] == flat[1] and 20 < flat[0] < 30


# Pelgrom hand check
def test_the_kit_parameters_are_read_and_a_short_file_fails():
    params = mismatch.kit_mismatch()
    print(f"mismatch: kit parameters {params}")
    assert params[("n", "delvto_mm")] > 0 and params[("p", "dl_mm")] == pytest.approx(0.002)
    with pytest.raises(mismatch.MismatchError, match="no pmos factuo_mm"):
        mismatch.kit_mismatch(CASES / "mismatch_lib_short.lib")


def test_pelgrom_of_one_device():
    value = mismatch.pelgrom(0.0039, 0.005, 0.3, 0.13, 2.0)
    assert value == pytest.approx(math.hypot(0.0078, 0.005) / math.sqrt(0.039))


@pytest.mark.parametrize("order, low, high", [("switch_rail", "in", "sw"), ("switch_out", "sw", "in")])
def test_the_output_device_takes_the_smaller_share_behind_a_weak_rail_device(order, low, high):
    weak = {"ids": 10.0, "gm": 10.0, "gmb": 2.0, "gds": 20.0}
    strong = {"ids": 10.0, "gm": 60.0, "gmb": 10.0, "gds": 20.0}
    rail = "sw" if order == "switch_rail" else "in"
    op = {rail: weak, ({"in", "sw"} - {rail}).pop(): strong}
    share = mismatch.shares(order, op)
    print(f"mismatch: {order} shares {share}")
    assert share[low] == pytest.approx(20 / 110) and share[high] == pytest.approx(90 / 110)
    assert share[low] < share[high]


def test_the_committed_table_meets_the_pelgrom_hand_check(tmp_path, capsys):
    need_ngspice()
    status = mismatch.main(["--check", "--run", str(tmp_path), "--out", str(mismatch.DATA)])
    out = capsys.readouterr().out
    with capsys.disabled():
        print(out)
    assert status == 0
    assert out.count("stack_pct = ") == 2 and "within a factor of 2" in out


def test_the_hand_check_fails_far_off_and_where_it_has_no_row(tmp_path, capsys):
    need_ngspice()
    far = [record(stack="p", w_um=0.3, mean_ua=10.0, sigma_ua=0.9), record(w_um=0.3, mean_ua=10.0, sigma_ua=0.3)]
    status = mismatch.main(["--check", "--run", str(tmp_path), "--out", str(write_rows(tmp_path / "far.csv", far))])
    assert status == 1 and "p stack 0.3 x 0.13 um switch_rail lsw 1: measured 9.000 %" in capsys.readouterr().err
    only_n = [record(w_um=0.3, mean_ua=10.0, sigma_ua=0.3)]
    status = mismatch.main(["--check", "--run", str(tmp_path), "--out", str(write_rows(tmp_path / "n.csv", only_n))])
    assert status == 1 and "stack 'p' not swept" in capsys.readouterr().err


def test_an_input_device_deck_holds_the_device_alone_at_its_rail():
    text = mismatch.deck("n", mismatch.INPUT, 0.45, 0.0, widths=(0.3,), samples=2)
    lines = [line for line in text.splitlines() if line.startswith("x")]
    assert lines == ["xin0_0 o0_0 in vss vss sg13_lv_nmos w=0.3u l=0.45u ng=1 pre_layout=0",
                     "xin0_1 o0_1 in vss vss sg13_lv_nmos w=0.3u l=0.45u ng=1 pre_layout=0"]


def test_the_input_device_spreads_more_than_its_stack():
    # The switch shares the stack's pull at DC, so the input device alone spreads more
    rows = mismatch.load(mismatch.DATA)
    for stack in mismatch.STACKS:
        alone = mismatch.sigma_rel(rows, stack, mismatch.INPUT, 0.3, 0.13, 0.0)
        stacked = mismatch.sigma_rel(rows, stack, "switch_rail", 0.3, 0.13, 1.0)
        print(f"mismatch: {stack} 0.3 x 0.13 um: input alone {100 * alone:.2f} %, stack {100 * stacked:.2f} %")
        assert alone > stacked


# Committed data
def test_the_committed_table_holds_every_geometry_of_the_grid():
    rows = mismatch.load(mismatch.DATA)
    text = mismatch.DATA.read_text()
    print(f"mismatch: {len(rows)} rows in {mismatch.DATA.name}")
    assert "`python -m monodel.mismatch --run build/mismatch --out data/mismatch/unit_tt.csv`" in text
    assert "mos_tt_mismatch" in text and "27 C" in text and "1.20 V" in text and "200 samples" in text
    assert all(f"{seed}" in text for seed in mismatch.seeds().values())
    have = {(r["stack"], r["order"], r["w_um"], r["l_um"], r["lsw_um"]) for r in rows}
    grid = {(s, o, w, l, lsw) for s in mismatch.STACKS for o in mismatch.ORDERS[:2] for l, lsw in BRANCH_L
            for w in mismatch.WIDTHS_UM}
    grid |= {(s, mismatch.INPUT, w, l, 0.0) for s in mismatch.STACKS for l in mismatch.INPUT_L
             for w in mismatch.WIDTHS_UM}
    assert have == grid
    assert all(r["samples"] == mismatch.SAMPLES for r in rows)
    assert all(abs(r["mean_ua"] / r["nominal_ua"] - 1) < 0.02 for r in rows)
