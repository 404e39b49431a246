"""Characterisation decks, their reader and the tables."""

import pytest

from monodel import char

POINT = char.Point("tt", 27.0, 1.2)


def stage(kind="inverter", slow=False):
    part = {"role": "gate" if kind in ("nand2", "and2") else "fixed", "wp": 1.2, "wn": 0.6, "l": 0.13}
    return char.Config(f"{kind}_0.13", "1.2/0.6@heavy", kind, [part], "heavy", slow=slow)


def log(chosen):
    """Return a log as ngspice prints it for the given stages."""
    lines = []
    for k, c in enumerate(chosen):
        figures = {"tr": 20e-12, "tf": 30e-12, "qa": 3.0e-15, "qb": -3.6e-15, "la": -24e-15, "lb": 24e-15,
                   "ya": 0.01, "yb": 1.19, "wa": 12e-15, "wb": -12e-15}
        if not char.inverting(c.kind):
            figures["qa"], figures["qb"] = -3.0e-15, 3.6e-15
        if c.slow:
            figures["qa"] += figures["wa"]
            figures["qb"] += figures["wb"]
        else:
            del figures["wa"], figures["wb"]
        lines += [f"{name}{k}                =  {value:e}" for name, value in figures.items()]
    return "\n".join(lines + ["characterise: done"]) + "\n"


def test_every_family_has_fitted_and_held_back_stages():
    chosen = char.configs()
    families = char.families(chosen)
    print(f"char: {len(chosen)} stages in {len(families)} families")
    for name, group in families.items():
        assert any(c.held_back for c in group), name
        assert sum(not c.held_back for c in group) >= 8, name
        assert any(c.slow for c in group), name
    names = [(c.family, c.name) for c in chosen]
    assert len(names) == len(set(names))


def test_the_menus_cover_dco_conv_and_the_reference():
    families = set(char.families(char.configs()))
    for name in ("inverter_0.13", "inverter_0.45", "branch_0.13_1_switch_rail", "and2_0.13",
                 "inverter_0.35", "branch_0.35_0.35_switch_out", "nand2_0.35", "and2_0.35"):
        assert name in families


def test_a_deck_measures_every_stage_and_its_slow_input():
    chosen = [stage(), stage(slow=True), stage("and2")]
    text = char.deck(POINT, chosen)
    assert text.startswith("* characterise: inverter_0.13")
    assert "mos_tt" in text and ".temp 27" in text and "klu" in text
    assert "xw1 dw1 ew1 vdd vss load_heavy" in text and "xw0 " not in text
    assert "meas tran tr2 trig v(d2) val=0.6 rise=2 targ v(y2) val=0.6 rise=2" in text
    assert "meas tran tr0 trig v(d0) val=0.6 fall=2 targ v(y0) val=0.6 rise=2" in text
    assert " m=" not in text


def test_the_reader_turns_charges_into_capacitance_by_sense():
    chosen = [stage(), stage("and2"), stage(slow=True)]
    rows = char.parse(log(chosen), POINT, chosen)
    inverting, gate, slow = (dict(zip(char.COLUMNS, r)) for r in rows)
    assert float(inverting["t_rise_ps"]) == pytest.approx(20.0)
    assert float(inverting["cin_rise_ff"]) == pytest.approx(2.5) and float(inverting["cin_fall_ff"]) == pytest.approx(3.0)
    assert float(gate["cin_rise_ff"]) == pytest.approx(3.0) and float(gate["cin_fall_ff"]) == pytest.approx(2.5)
    assert float(inverting["cload_rise_ff"]) == pytest.approx(20.0)
    assert float(slow["cwire_rise_ff"]) == pytest.approx(10.0)
    assert float(slow["cin_rise_ff"]) == pytest.approx(2.5) and float(slow["cin_fall_ff"]) == pytest.approx(3.0)


@pytest.mark.parametrize("change, message", [
    ({("tr", 0): -1e-12}, "measured"),
    ({("ya", 0): 0.07}, "not settled"),
    ({("yb", 0): 1.13}, "not settled"),
    ({("qa", 0): -3.0e-15}, "measured"),
])
def test_the_reader_fails_on_a_bad_figure(change, message):
    chosen = [stage()]
    with pytest.raises(char.CharError, match=message):
        char.parse(_changed(chosen, change), POINT, chosen)


def _changed(chosen, change):
    text = log(chosen)
    for (name, k), value in change.items():
        text = "\n".join(f"{name}{k}                =  {value:e}" if line.startswith(f"{name}{k} ") else line
                         for line in text.splitlines()) + "\n"
    return text


def test_the_reader_fails_on_a_missing_figure_or_an_unfinished_run():
    chosen = [stage(), stage(slow=True)]
    text = log(chosen)
    with pytest.raises(char.CharError, match="no figure lb"):
        char.parse("\n".join(l for l in text.splitlines() if not l.startswith("lb1")), POINT, chosen)
    with pytest.raises(char.CharError, match="no figure wb"):
        char.parse("\n".join(l for l in text.splitlines() if not l.startswith("wb1")), POINT, chosen)
    with pytest.raises(char.CharError, match="did not finish"):
        char.parse(text.replace("characterise: done", ""), POINT, chosen)
    with pytest.raises(char.CharError, match="unread figure"):
        char.parse(text.replace("tr0                =  2.000000e-11", "tr0                =  2.0e-1x1"), POINT, chosen)


def test_a_table_round_trips_and_garbled_tables_fail(tmp_path):
    chosen = [stage(), stage(slow=True)]
    rows = char.parse(log(chosen), POINT, chosen)
    path = tmp_path / "mos_tt.csv"
    char.write_table(path, rows, POINT.name)
    assert path.read_text().startswith("# Characterised stages, written by `monodel characterise`")
    back = char.read_table(path)
    assert back[1]["cwire_rise_ff"] == pytest.approx(10.0) and back[0]["cwire_rise_ff"] == 0.0
    assert back[0]["parts"][0] == {"role": "fixed", "wp": 1.2, "wn": 0.6, "l": 0.13}

    text = path.read_text()
    cases = {
        "missing": None,
        "header": text.replace("t_rise_ps", "t_rise"),
        "short": text.rstrip("\n").rsplit(",", 1)[0] + "\n",
        "figure": text.replace("20.0000", "2O.0000", 1),
        "zero_delay": text.replace("20.0000", "0.0000", 1),
        "part": text.replace("fixed:1.2:0.6:0.13", "fixed:1.2:0.6", 1),
        "empty": text.split("process,")[0] + "process," + text.split("process,")[1].splitlines()[0] + "\n",
    }
    for name, body in cases.items():
        bad = tmp_path / f"{name}.csv"
        if body is not None:
            bad.write_text(body)
        with pytest.raises(char.CharError):
            char.read_table(bad)
        print(f"char: {name} table fails")


def test_parts_round_trip_and_garbled_parts_fail():
    c = char.configs()
    for config in c[:200:7]:
        assert char.parse_parts(config.parts_text()) == config.parts
    for word in ("branch:0.3:0.3:0.13:1:sideways:on", "branch:0.3:0.3:0.13:1:switch_rail:maybe", "pole:1:1:1", "", "fixed:x:1:1"):
        with pytest.raises(char.CharError):
            char.parse_parts(word)


def test_an_unknown_process_is_refused(capsys):
    assert char.main(["--process", "nokit"]) == 2
    assert "unknown process nokit" in capsys.readouterr().err


def test_an_unsettled_deck_runs_again_at_twice_the_half_period(monkeypatch, tmp_path):
    halves = []

    def fake(folder, point, chosen, half_ns):
        halves.append(half_ns)
        if len(halves) < 3:
            raise char.Unsettled("not settled")
        return [["row"]]

    monkeypatch.setattr(char, "_simulate", fake)
    chosen = [stage()]
    assert char.simulate(tmp_path, POINT, chosen, cache=tmp_path / "done") == [["row"]]
    assert halves == [char.HALF_NS, 2 * char.HALF_NS, 4 * char.HALF_NS]

    # A finished deck is kept and not run again; a third failure is a failure
    assert char.simulate(tmp_path, POINT, chosen, cache=tmp_path / "done") == [["row"]]
    assert len(halves) == 3
    halves.clear()
    monkeypatch.setattr(char, "_simulate", lambda *a: (_ for _ in ()).throw(char.Unsettled("still")))
    with pytest.raises(char.Unsettled):
        char.simulate(tmp_path, POINT, [stage(slow=True)], cache=tmp_path / "done")
