"""Second methods: figures read from a run, the nearest code, and each limit just inside and past."""

import pytest

from monodel.bench import methods


def table(*pairs):
    """Return a per-code period table from (code, f_mhz) pairs."""
    return {code: 1e6 / f for code, f in pairs}


def row(corner="tt", sweep_mhz=500.0, probe_mhz=500.0, idd_ua=200.0, lumped_ua=200.0, code=(4, 25), codes=None):
    codes = codes or table(((4, 25), sweep_mhz), ((4, 26), sweep_mhz + 1.5))
    return {"corner": corner, "code": code, "table": codes, "sweep_ps": codes[code], "probe_mhz": probe_mhz,
            "idd_ua": idd_ua, "lumped_ua": lumped_ua, "lumped_mhz": 520.0}


def test_figures_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("run500: trial 512 at 586.7 MHz\ncode = 281\nf_mhz = 499.65\nidd_ua = 198.547\n")
    found = methods.figures(log, ("code", "f_mhz", "idd_ua"))
    print(found)
    assert found == {"code": 281.0, "f_mhz": 499.65, "idd_ua": 198.547}


@pytest.mark.parametrize("text, says", [
    ("code = 281\nf_mhz = 499.65\n", "no idd_ua"),
    ("code = 281\nf_mhz = 499.65\nidd_ua = nan-ish\n", "not a number"),
    ("code = 281\nf_mhz = 499.65\nidd_ua = 1\nidd_ua = 2\n", "twice"),
    ("", "no code"),
])
def test_missing_or_garbled_figures_fail(tmp_path, text, says):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(methods.MethodsError, match=says):
        methods.figures(log, ("code", "f_mhz", "idd_ua"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(methods.MethodsError):
        methods.figures(tmp_path / "absent.log", ("code",))


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(methods.MethodsError):
        methods.corner_rows(tmp_path, "tt")
    assert methods.main(["--run", str(tmp_path), "--out", str(tmp_path / "out")]) == 1


def test_missing_sweep_table_fails(tmp_path):
    log = tmp_path / "spec" / "run500" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("code = 281\nf_mhz = 499.65\nidd_ua = 198.5\n")
    with pytest.raises(methods.sweep.SweepError):
        methods.corner_rows(tmp_path, "tt")


def test_codes_split_into_coarse_and_fine():
    assert methods.split(281.0, 6) == (4, 25)
    assert methods.split(792, 6) == (12, 24)
    with pytest.raises(methods.MethodsError):
        methods.split(281.5, 6)


@pytest.mark.parametrize("low, high, expect", [(499.7, 500.2, (0, 2)), (499.8, 500.3, (0, 1))])
def test_nearest_code_in_both_orders(low, high, expect):
    codes = table(((0, 1), low), ((0, 2), high), ((0, 0), 498.0))
    assert methods.nearest(codes) == expect
    assert methods.nearest(dict(reversed(list(codes.items())))) == expect


@pytest.mark.parametrize("other_mhz, met", [(500.89, True), (500.91, False)])
def test_another_code_is_met_only_as_a_near_tie(other_mhz, met):
    # The sweep's nearest lies 0.4 MHz off; the other code 0.89 or 0.91 MHz, a tie band of 0.5 MHz
    codes = table(((4, 25), 499.6), ((4, 26), other_mhz))
    best, least, distance, ok = methods.compare_code(codes, (4, 26), 0.5)
    print(best, least, distance, ok)
    assert best == (4, 25) and ok is met


def test_code_missing_from_the_sweep_fails():
    with pytest.raises(methods.MethodsError):
        methods.compare_code(table(((4, 25), 499.6)), (9, 9), 0.5)


@pytest.mark.parametrize("probe_mhz, met", [(500 / 1.00099, True), (500 / 1.00101, False),
                                            (500 / 0.99901, True), (500 / 0.99899, False)])
def test_period_difference_just_inside_and_past_its_limit(probe_mhz, met):
    rows = [row(probe_mhz=probe_mhz)]
    methods.judge(rows)
    print(rows[0]["period_pct"])
    assert rows[0]["period_met"] is met


# run500 draws 200 uA: 25 % above the lumped figure at 160 uA, 25 % below it at 266.67 uA
@pytest.mark.parametrize("lumped_ua, met", [(160.1, True), (159.9, False), (266.6, True), (266.8, False)])
def test_idd_difference_just_inside_and_past_its_limit(lumped_ua, met):
    rows = [row(lumped_ua=lumped_ua)]
    methods.judge(rows)
    print(rows[0]["idd_pct"])
    assert rows[0]["idd_met"] is met


def test_worst_differences_picked_in_both_orders():
    a = row("tt", probe_mhz=500.1, lumped_ua=170.0)
    b = row("ff", probe_mhz=499.7, lumped_ua=210.0)
    for rows in ([a, b], [b, a]):
        worst_period, worst_idd = methods.judge([dict(r) for r in rows])
        print(worst_period["corner"], worst_idd["corner"])
        assert worst_period["corner"] == "ff" and worst_idd["corner"] == "tt"


def test_report_names_its_run():
    rows = [row()]
    methods.judge(rows)
    text = methods.report(rows, "make methods at commit abc1234")
    print(text)
    assert "commit abc1234" in text and "| tt | (4,25) | (4,25) |" in text


def test_jitter_from_white_phase_noise_by_hand():
    # L(1 MHz) = -100 dBc/Hz = 1e-10 at f0 = 500 MHz: sigma_T^2 = 1e-10 * 1e12 / 1.25e26 = 8e-25 s^2, 0.894427 ps
    sigma = methods.white_fm_jitter_ps(-100.0, 500.0)
    print(sigma)
    assert sigma == pytest.approx(0.894427, rel=1e-6)
    with pytest.raises(methods.MethodsError):
        methods.white_fm_jitter_ps(-100.0, 0.0)


# 0.894427 ps from phase noise lies 30 % above a jitter bench figure of 0.688021 ps, 30 % below 1.277753 ps
@pytest.mark.parametrize("period_jitter_ps, met", [(0.6890, True), (0.6870, False), (1.2770, True), (1.2785, False)])
def test_jitter_difference_just_inside_and_past_its_limit(period_jitter_ps, met):
    row = methods.judge_jitter({"pn_jitter_ps": methods.white_fm_jitter_ps(-100.0, 500.0),
                                "period_jitter_ps": period_jitter_ps})
    print(row["jitter_pct"])
    assert row["jitter_met"] is met


def test_jitter_row_read_from_the_run(tmp_path):
    for bench, text in (("pnoise", "pnoise: code 281\nf_mhz = 500\npn_white_1mhz_dbc = -100\n"),
                        ("jitter", "jitter: code 281\nperiod_jitter_ps = 0.8\n")):
        log = tmp_path / "spec" / bench / "tt" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    row = methods.judge_jitter(methods.jitter_row(tmp_path))
    print(row)
    assert row["pn_jitter_ps"] == pytest.approx(0.894427, rel=1e-6)
    assert row["jitter_pct"] == pytest.approx(11.8034, rel=1e-4)
    text = methods.report([], "a test run", row)
    assert "| tt | 500.00 | -100.00 | 0.8944 | 0.8000 | +11.8 % |" in text


def test_missing_jitter_log_fails(tmp_path):
    log = tmp_path / "spec" / "pnoise" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("f_mhz = 500\npn_white_1mhz_dbc = -100\n")
    with pytest.raises(methods.MethodsError):
        methods.jitter_row(tmp_path)
