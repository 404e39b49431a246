"""Pre-layout check: decks, chunks, the log reader, failures and a short run at tt."""

import re
import shutil

import pytest

from tests.conftest import CASES, DESIGN
from monodel.bench import precheck
from monodel.model import predict, wiring

CODES = [(0, 0), (15, 63)]
BAND_PCT = 15.0


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def blocks(text):
    """Return each code's block of control lines by its code."""
    control = text[text.index(".control"):]
    parts = re.split(r"^\* Code \((\d+),(\d+)\)$", control, flags=re.M)
    return {(int(c), int(f)): body for c, f, body in zip(parts[1::3], parts[2::3], parts[3::3])}


def test_deck_holds_the_point_the_wiring_and_one_block_per_code(design, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    codes = [(0, 0), (7, 31), (15, 63)]
    text = precheck.deck(design, "ss", -40, 1.14, codes)
    print(text[:600])
    lines = text.splitlines()
    assert lines[0].startswith("* precheck: dco_conv")
    assert ".lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in lines
    assert ".temp -40" in lines and ".options klu" in lines
    assert "vdd VDD 0 1.14" in lines and "ven EN 0 pwl 0 0 0.2n 0 0.3n 1.14" in lines
    assert f"xdut {' '.join(design.ports)} dco_conv" in lines
    assert lines[-2:] == [".endc", ".end"]

    # Wiring on nets that the ring's subcircuit has
    wire = wiring.estimated(design)
    ring = text[text.index(".subckt dco_conv "):text.index(".ends dco_conv\n")]
    for k, net in enumerate(wiring.RING_NETS):
        assert f"cw{k} xdut.{net} 0 {wire[net]:g}f" in lines
        assert re.search(rf"^x\d .*\b{net}\b", ring, re.M), net

    # Every code pin set in each code's block, and one figure
    found = blocks(text)
    assert list(found) == codes
    for (c, f), body in found.items():
        alters = dict(re.findall(r"^alter (v\w+) dc = (\S+)$", body, re.M))
        assert len(alters) == 2 * (design.nc + design.nf)
        for i in range(design.nc):
            bit = c >> i & 1
            assert (alters[f"vc{i}"], alters[f"vcb{i}"]) == (("1.14", "0") if bit else ("0", "1.14"))
        for i in range(design.nf):
            bit = f >> i & 1
            assert (alters[f"vf{i}"], alters[f"vfb{i}"]) == (("1.14", "0") if bit else ("0", "1.14"))
        assert body.count(f'echo "f_mhz_c{c}_f{f} = $&f_mhz"') == 1
        assert f"tran 10p {precheck.CEILING_NS}n 0 10p" in body
        assert "rise=3" in body and "rise=5" in body


def test_unset_kit_root_fails(design, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(precheck.PrecheckError, match="PDK_ROOT"):
        precheck.deck(design, "tt", 27, 1.2, CODES)


@pytest.mark.parametrize("job, match", [
    (("nokit", 27, 1.2, CODES), "process 'nokit'"),
    (("tt", 27, 1.2, [(16, 0)]), r"code \(16,0\) is outside"),
    (("tt", 27, 1.2, [(0, 64)]), r"code \(0,64\) is outside"),
    (("tt", 27, 1.2, []), "no codes"),
    (("tt", 27, 0, CODES), "not a temperature and supply"),
    (("tt", 27, CODES), "is not"),
    (("tt", "hot", 1.2, CODES), "is not"),
])
def test_job_that_cannot_run_fails(design, job, match):
    with pytest.raises(precheck.PrecheckError, match=match):
        precheck.frequencies(design, [job], "unused", 1)


def test_chunks_spread_codes_over_workers_in_order(design):
    many = [(c, f) for c in range(4) for f in range(0, 64, 5)]
    jobs = [precheck.check_job(design, ("tt", 27, 1.2, many)), precheck.check_job(design, ("ss", 125, 1.14, CODES))]
    decks = precheck.chunks(jobs, 2)
    for name, *_, codes in decks:
        print(name, len(codes))
    assert all(len(codes) <= precheck.CHUNK_CODES for *_, codes in decks)
    assert [code for *_, codes in decks[:-1] for code in codes] == many
    assert decks[-1][0] == "ss_125C_1.14V_0" and decks[-1][4] == CODES
    assert len({name for name, *_ in decks}) == len(decks)
    assert len(precheck.chunks([jobs[1]], 8)) == 2


def test_log_gives_every_code():
    table = precheck.read((CASES / "precheck_log.txt").read_text(), "deck", CODES)
    assert table == {(0, 0): 299.61, (15, 63): 756.779}


@pytest.mark.parametrize("case, match", [
    ("missing", r"deck: code \(15,63\) printed no figure \(s3 rose 2 times"),
    ("garbled", r"deck: code \(15,63\): garbled figure '756.7x9'"),
    ("empty", r"deck: code \(15,63\): garbled figure ''"),
    ("negative", r"deck: code \(15,63\): figure '-756.779' is not a positive frequency"),
    ("zero", r"deck: code \(15,63\): figure '0' is not a positive frequency"),
])
def test_bad_log_fails_naming_the_code(case, match):
    text = (CASES / f"precheck_log_{case}.txt").read_text()
    with pytest.raises(precheck.PrecheckError, match=match):
        precheck.read(text, "deck", CODES)


def test_log_with_a_code_not_run_fails():
    text = (CASES / "precheck_log.txt").read_text()
    with pytest.raises(precheck.PrecheckError, match=r"code \(15,63\) has a figure but is not run"):
        precheck.read(text, "deck", [(0, 0)])


def test_failed_simulation_fails_naming_deck_and_code(design, tmp_path, monkeypatch):
    need_ngspice()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(precheck.PrecheckError, match=r"tt_27C_1.20V_0: code \(0,0\): ngspice"):
        precheck.frequencies(design, [("tt", 27, 1.2, CODES)], tmp_path / "run", 1)


def test_ring_short_of_its_rises_fails(design, tmp_path, monkeypatch):
    need_ngspice()
    # A ceiling under five periods of every code, so the run ends before the timed rises
    monkeypatch.setattr(precheck, "CEILING_NS", 3)
    with pytest.raises(precheck.PrecheckError, match=r"code \(0,0\) printed no figure \(s3 rose 0 times"):
        precheck.frequencies(design, [("tt", 27, 1.2, [(0, 0)])], tmp_path, 1)


def test_run_at_tt_lies_near_the_prediction(design, tmp_path):
    need_ngspice()
    table = precheck.frequencies(design, [("tt", 27, 1.2, CODES)], tmp_path, 2)
    predicted = predict.read_table(predict.ROOT / "views" / "predicted" / "dco_conv.tt.csv", design, DESIGN)
    assert set(table) == {("tt", 27.0, 1.2, code) for code in CODES}
    for code in CODES:
        simulated = table[("tt", 27.0, 1.2, code)]
        error = (simulated / predicted[code] - 1) * 100
        print(f"precheck: {code}: simulated {simulated:.3f} MHz, predicted {predicted[code]:.3f} MHz, {error:+.2f} %")
        assert abs(error) <= BAND_PCT
    assert table[("tt", 27.0, 1.2, (15, 63))] > table[("tt", 27.0, 1.2, (0, 0))]
    assert all((tmp_path / f"tt_27C_1.20V_{k}" / "run.log").exists() for k in range(2))


@pytest.mark.parametrize("args", [
    [str(DESIGN), "--point", "tt,27", "--codes", "0,0"],
    [str(DESIGN), "--point", "tt,27,1.2", "--codes", "0"],
    [str(DESIGN), "--point", "tt,27,1.2", "--codes", "16,0"],
    [str(CASES / "design_garbled.toml"), "--point", "tt,27,1.2", "--codes", "0,0"],
    [str(CASES / "design_wrong_kit.toml"), "--point", "tt,27,1.2", "--codes", "0,0"],
    [str(CASES / "no_such_design.toml"), "--point", "tt,27,1.2", "--codes", "0,0"],
])
def test_command_with_bad_input_fails(args, tmp_path, capsys):
    assert precheck.main(args + ["--run", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    print(err)
    assert err.startswith("precheck: ")
