"""Characterisation decks, their reader and the tables."""

import shutil

import pytest

from monodel import char

POINT = char.Point("tt", 27.0, 1.2)


def stage(kind="inverter", slow=False, ramp_ps=0):
    part = {"role": "gate" if kind in ("nand2", "and2") else "fixed", "wp": 1.2, "wn": 0.6, "l": 0.13}
    name = f"1.2/0.6@heavy:ramp{ramp_ps}" if ramp_ps else "1.2/0.6@heavy"
    return char.Config(f"{kind}_0.13", name, kind, [part], "heavy", slow=slow, ramp_ps=ramp_ps)


def log(chosen):
    """Return a log as ngspice prints it for the given stages."""
    lines = []
    for k, c in enumerate(chosen):
        figures = {"tr": 20e-12, "tf": 30e-12, "ir": 40e-12, "if": 45e-12, "or": 60e-12, "of": 50e-12,
                   "qa": 3.0e-15, "qb": -3.6e-15, "la": -24e-15, "lb": 24e-15, "ya": 0.01, "yb": 1.19,
                   "wa": 12e-15, "wb": -12e-15}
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


def test_the_reader_takes_the_input_edge_that_makes_each_output_edge():
    chosen = [stage(), stage("and2"), stage(ramp_ps=400)]
    inverting, gate, ramp = (dict(zip(char.COLUMNS, r)) for r in char.parse(log(chosen), POINT, chosen))
    # An inverter's output rises on the input's fall (45 ps), an AND's on its rise (40 ps)
    assert (float(inverting["tin_rise_ps"]), float(inverting["tin_fall_ps"])) == (45.0, 40.0)
    assert (float(gate["tin_rise_ps"]), float(gate["tin_fall_ps"])) == (40.0, 45.0)
    assert (float(inverting["tout_rise_ps"]), float(inverting["tout_fall_ps"])) == (60.0, 50.0)
    assert (inverting["drive"], ramp["drive"]) == ("twin", "ramp")


def test_a_ramp_deck_drives_the_stage_from_an_ideal_ramp_in_the_twin_sense():
    text = char.deck(POINT, [stage(ramp_ps=900), stage("and2", ramp_ps=900)])
    # 900 ps from 20 to 80 % is 1.5 ns from 0 to 100 %; the half period grows by it
    assert char.half_period_ns([stage(ramp_ps=900)]) == pytest.approx(char.HALF_NS + 1.5)
    assert "vr0 a0 0 pulse(0 {vdd} 0.1n 1.5n 1.5n 2n 7n)" in text
    assert "vr1 a1 0 pulse({vdd} 0 0.1n 1.5n 1.5n 2n 7n)" in text
    assert "xs0 " not in text and "xa0 " not in text and "vin in" not in text
    assert "meas tran if0 trig v(d0) val=0.96 td=10.5n fall=1 targ v(d0) val=0.24 td=10.5n fall=1" in text
    assert "meas tran of1 trig v(y1) val=0.96 td=7n fall=1 targ v(y1) val=0.24 td=7n fall=1" in text


def test_the_ramp_rows_span_the_ring_in_every_family():
    chosen = char.configs()
    for name, group in char.families(chosen).items():
        ramps = {c.ramp_ps for c in group if c.drive == "ramp"}
        assert ramps == set(char.RAMPS_PS) | set(char.XHEAVY_RAMPS_PS), name
        assert {c.load for c in group if c.drive == "ramp"} == {"small", "heavy", char.XHEAVY}, name
    # The slowest ring edge of the stages bench (1422 ps at ss over its own swing, 1669 ps over the supply
    # in the model) lies inside the ramps
    assert min(char.RAMPS_PS) <= 57 and max(char.RAMPS_PS + char.XHEAVY_RAMPS_PS) >= 1669


@pytest.mark.parametrize("change, message", [
    ({("tr", 0): -40e-12}, "measured"),
    ({("of", 0): -1e-12}, "transitions"),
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


def test_a_delay_may_lead_its_input_by_less_than_half_the_input_ramp():
    # The input's 45 ps from 20 to 80 % takes 75 ps from 0 to 100 %; the output can't cross before 37.5 ps ahead
    chosen = [stage()]
    row = dict(zip(char.COLUMNS, char.parse(_changed(chosen, {("tr", 0): -37e-12}), POINT, chosen)[0]))
    assert float(row["t_rise_ps"]) == pytest.approx(-37.0)
    with pytest.raises(char.CharError, match="measured"):
        char.parse(_changed(chosen, {("tr", 0): -38e-12}), POINT, chosen)


def test_the_reader_fails_on_a_missing_figure_or_an_unfinished_run():
    chosen = [stage(), stage(slow=True)]
    text = log(chosen)
    with pytest.raises(char.CharError, match="no figure lb"):
        char.parse("\n".join(l for l in text.splitlines() if not l.startswith("lb1")), POINT, chosen)
    with pytest.raises(char.CharError, match="no figure wb"):
        char.parse("\n".join(l for l in text.splitlines() if not l.startswith("wb1")), POINT, chosen)
    with pytest.raises(char.CharError, match="no figure of"):
        char.parse("\n".join(l for l in text.splitlines() if not l.startswith("of0")), POINT, chosen)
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
        "early_delay": text.replace("20.0000", "-40.0000", 1),
        "part": text.replace("fixed:1.2:0.6:0.13", "fixed:1.2:0.6", 1),
        "empty": text.split("process,")[0] + "process," + text.split("process,")[1].splitlines()[0] + "\n",
        "no_transition_column": "\n".join(line.rsplit(",", 1)[0] for line in text.splitlines()) + "\n",
        "garbled_transition": text.replace("60.0000", "6O.0000", 1),
        "unknown_drive": text.replace(",twin,", ",shaped,", 1),
        "zero_transition": text.replace("60.0000", "0.0000", 1),
    }
    for name, body in cases.items():
        bad = tmp_path / f"{name}.csv"
        if body is not None:
            bad.write_text(body)
        with pytest.raises(char.CharError):
            char.read_table(bad)
        print(f"char: {name} table fails")


@pytest.mark.parametrize("field, inside, past, axis", [
    ("parts", "fixed:80:0.6:0.13", "fixed:80.5:0.6:0.13", "width_um"),
    ("parts", "fixed:1.2:0.3:0.13", "fixed:1.2:0.29:0.13", "width_um"),
    ("parts", "fixed:1.2:0.6:2", "fixed:1.2:0.6:2.05", "length_um"),
    ("parts", "fixed:1.2:0.6:0.13", "fixed:1.2:0.6:0.12", "length_um"),
    ("tin_rise_ps", "4800.0000", "4801.0000", "tin_ps"),
    ("tin_fall_ps", "5.0000", "4.9000", "tin_ps"),
    ("load", "heavy", "huge", "load"),
])
def test_the_reader_refuses_a_stage_outside_the_declared_ranges(field, inside, past, axis):
    chosen = [stage()]
    record = char.parse(log(chosen), POINT, chosen)[0]
    k = char.COLUMNS.index(field)
    assert char.typed(record[:k] + [inside] + record[k + 1:])
    with pytest.raises(char.CharError, match=axis):
        char.typed(record[:k] + [past] + record[k + 1:])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_a_ramp_is_the_transition_it_was_set_to_and_an_output_edge_is_charge_over_current(tmp_path):
    print("char: one ramp deck at tt 27 C 1.2 V")
    chosen = [stage(ramp_ps=400), stage(ramp_ps=50)]
    slow, fast = (char.typed(r) for r in char.simulate(tmp_path / "run", POINT, chosen))
    for edge in ("tin_rise_ps", "tin_fall_ps"):
        print(f"char: {edge} = {slow[edge]:.2f} against 400 set")
        assert slow[edge] == pytest.approx(400, rel=0.02)

    # By hand: the heavy load's charge and the stage's own drains (about 1 fF/um) swung 60 % of the supply by
    # the drain current at half drain voltage (make idsat at tt 27 C: 352 uA/um N, 173 uA/um P, L = 0.13 um)
    own_ff = 1.0 * (1.2 + 0.6)
    for edge, amps in (("fall", 352e-6 * 0.6), ("rise", 173e-6 * 1.2)):
        hand_ps = (fast[f"cload_{edge}_ff"] + own_ff) * 1e-15 * 0.6 * 1.2 / amps * 1e12
        print(f"char: tout_{edge}_ps = {fast[f'tout_{edge}_ps']:.1f} against {hand_ps:.1f} by hand")
        assert 0.7 < fast[f"tout_{edge}_ps"] / hand_ps < 1.4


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
        return char.parse(log(chosen), point, chosen)

    monkeypatch.setattr(char, "_simulate", fake)
    chosen = [stage()]
    rows = char.simulate(tmp_path, POINT, chosen, cache=tmp_path / "done")
    assert rows == char.parse(log(chosen), POINT, chosen)
    assert halves == [char.HALF_NS, 2 * char.HALF_NS, 4 * char.HALF_NS]

    # A finished deck is kept and not run again; a third failure is a failure
    assert char.simulate(tmp_path, POINT, chosen, cache=tmp_path / "done") == [[str(x) for x in r] for r in rows]
    assert len(halves) == 3
    halves.clear()
    monkeypatch.setattr(char, "_simulate", lambda *a: (_ for _ in ()).throw(char.Unsettled("still")))
    with pytest.raises(char.Unsettled):
        char.simulate(tmp_path, POINT, [stage(slow=True)], cache=tmp_path / "done")


def test_kept_rows_take_their_labels_from_the_stages_and_must_be_the_decks(monkeypatch, tmp_path):
    monkeypatch.setattr(char, "_simulate", lambda folder, point, chosen, half_ns: char.parse(log(chosen), point, chosen))
    chosen = [stage()]
    assert char.simulate(tmp_path, POINT, chosen, cache=tmp_path / "done")[0][6] == 0
    chosen[0].held_back = True
    assert char.simulate(tmp_path, POINT, chosen, cache=tmp_path / "done")[0][6] == "1"

    # A kept file whose stages differ from the deck's fails
    kept = next((tmp_path / "done").glob("*.csv"))
    kept.write_text(kept.read_text().replace("1.2/0.6@heavy", "1.2/0.6@small"))
    with pytest.raises(char.CharError, match="not the deck's stages"):
        char.simulate(tmp_path, POINT, chosen, cache=tmp_path / "done")


def test_the_specification_corners_are_characterised_at_0_and_60_c():
    everything = char.points()
    print(f"char: {len(everything)} corner points")
    assert len(everything) == 51
    names = {(p.process, p.temp_c, p.vdd) for p in everything}
    for process, vdd in (("tt", 1.2), ("ss", 1.14), ("ff", 1.26)):
        assert {(process, 0.0, vdd), (process, 60.0, vdd)} <= names
    assert not any(p.process in ("sf", "fs") and p.temp_c in (0, 60) for p in everything)
    tt = [(p.temp_c, p.vdd) for p in char.points(["tt"])]
    assert tt == sorted(tt) and len(tt) == 11
    assert len(char.points(["tt"], extra=())) == 9


def test_the_extra_load_covers_the_rings_heaviest_net():
    # s2 drives the fine stage: 91.4 fF on 0.75 um of NMOS at coarse code 0 (122 fF/um); the extra load on the
    # 0.3 um NMOS of the weak reference reaches past it, and the decks without it keep their text
    extra = char.xheavy_configs()
    print(f"char: {len(extra)} stages at the extra load")
    assert {c.load for c in extra} == {char.XHEAVY}
    assert {c.group for c in extra} == {char.XHEAVY, f"{char.XHEAVY}_ramp"}
    assert {c.family for c in extra} == set(char.families(char.configs()))
    assert any(c.ramp_ps for c in extra) and any(c.slow for c in extra)
    plain = char.deck(POINT, [stage()])
    assert "load_xheavy" not in plain
    heavy = char.Config("inverter_0.13", "0.6/0.3@xheavy", "inverter", [{"role": "fixed", "wp": 0.6, "wn": 0.3,
                                                                          "l": 0.13}], char.XHEAVY)
    text = char.deck(POINT, [heavy])
    assert ".subckt load_xheavy in out vdd vss" in text and "w=19.2u" in text


def test_rows_of_a_table_are_reused_only_for_a_deck_whose_stages_it_holds(monkeypatch, tmp_path):
    monkeypatch.setattr(char, "_simulate", lambda folder, point, chosen, half_ns: char.parse(log(chosen), point, chosen))
    slow = stage(slow=True)
    slow.name = "1.2/0.6@heavy:slow"
    held = [stage(), slow]
    rows = char.simulate(tmp_path / "w", POINT, held)
    (tmp_path / "tables").mkdir()
    char.write_table(char.table_path("tt", tmp_path / "tables"), rows, POINT.name)
    fresh = [stage("and2")]
    groups = {("a", "", 0): held, ("b", "", 0): fresh}
    assert char.reuse(tmp_path / "tables", tmp_path / "done", [POINT], groups) == 1
    kept = list((tmp_path / "done").glob("*.csv"))
    assert [k.name for k in kept] == [f"{char.deck_key(POINT, held)}.csv"]
    # The kept rows read back as the run wrote them, and the other deck runs
    assert char.simulate(tmp_path / "w", POINT, held, cache=tmp_path / "done") == [
        [str(x) for x in r] for r in rows]
    calls = []
    monkeypatch.setattr(char, "_simulate", lambda folder, point, chosen, half_ns: calls.append(chosen) or
                        char.parse(log(chosen), point, chosen))
    char.simulate(tmp_path / "w", POINT, fresh, cache=tmp_path / "done")
    assert calls == [fresh]
    # No table of the process: nothing kept
    assert char.reuse(tmp_path / "none", tmp_path / "done2", [POINT], groups) == 0
