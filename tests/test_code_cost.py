"""Timed code of an extracted netlist: the deck, a wrong netlist or code, a missing or garbled figure."""

from pathlib import Path

import pytest

from monodel import design
from monodel.bench import code_cost

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "candidate_extracted.spice"


def hand():
    return design.load(ROOT / "designs" / "dco_conv.toml")


def test_the_deck_runs_one_code_for_seventy_nanoseconds():
    text = code_cost.deck(hand(), EXTRACTED, (4, 25))
    print(text.splitlines()[0])
    assert text.startswith("* code_cost: dco_conv extracted netlist at tt")
    assert "tran 10p 70n 0 10p" in text and ".options klu" in text
    # Code (4,25): C2 high, F4, F3 and F0 high, each complement the other way
    for line in ("vc2 C2 0 1.2", "vcb2 CB2 0 0", "vc0 C0 0 0", "vf4 F4 0 1.2", "vf0 F0 0 1.2", "vfb1 FB1 0 1.2"):
        assert line in text


def test_a_netlist_of_another_block_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(EXTRACTED.read_text().replace(".subckt dco_conv", ".subckt dco_other"))
    with pytest.raises(code_cost.CodeCostError, match="no single subcircuit"):
        code_cost.deck(hand(), other, (0, 0))


def test_a_code_past_the_bits_fails():
    with pytest.raises(code_cost.CodeCostError, match="outside"):
        code_cost.deck(hand(), EXTRACTED, (16, 0))


@pytest.mark.parametrize("log,words", [("no figure\n", "0 frequency"), ("f_mhz = 5x\n", "garbled"),
                                       ("f_mhz = 1\nf_mhz = 2\n", "2 frequency")])
def test_a_missing_or_garbled_figure_fails(tmp_path, monkeypatch, log, words):
    monkeypatch.setattr(code_cost.spice, "simulate", lambda folder: log)
    with pytest.raises(code_cost.CodeCostError, match=words):
        code_cost.time_code(hand(), EXTRACTED, (0, 0), tmp_path / "run")
