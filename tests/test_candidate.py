"""Candidate check: layout terms from an extraction, the deck with them, and a drawn and extracted 5 + 6."""

import re
import shutil

import pytest

from tests.conftest import CASES, DESIGN
from monodel import design as design_mod
from monodel.bench import candidate, precheck
from monodel.model import wiring

EXTRACTED = CASES / "candidate_extracted.spice"
GARBLED = CASES / "candidate_garbled.spice"
WIDER = DESIGN.parent / "dco_conv_5_6.toml"


@pytest.fixture(scope="module")
def terms():
    d = design_mod.load(DESIGN)
    return candidate.layout_terms(d, EXTRACTED.read_text())


def test_terms_give_every_device_its_diffusion_and_the_ring_wiring(design, terms):
    print(f"candidate: {terms['devices']} devices, spread {terms['spread']}, wiring {terms['wire']}")
    assert terms["devices"] == design.transistors
    assert terms["wire"] == {"s0": 14.902, "s1": 22.378, "s2": 30.439, "s3": 23.114}

    # One entry a subcircuit device, the coarse cell's once for x1 and x2
    cells = {"dco_conv_dsc_coarse": design.coarse, "dco_conv_dsc_fine": design.fine}
    for cell, delay in cells.items():
        names = {name for c, name in terms["diffusion"] if c == cell}
        assert names == {dev.name for dev in delay.devices()}
    assert len(terms["diffusion"]) == len(design.coarse.devices()) + len(design.fine.devices()) + 6 + 4

    # Rail side outward and the stack's inner node shared: a switch's source is wider than its drain
    switch = terms["diffusion"][("dco_conv_dsc_fine", "xps5_0")]
    print(f"candidate: fine xps5_0 {switch}")
    assert switch["as"] == pytest.approx(1.4688e-12) and switch["ad"] == pytest.approx(0.8208e-12)
    assert switch["ps"] == pytest.approx(9.32e-6) and switch["pd"] == pytest.approx(4.7e-6)

    # The coarse fixed inverter is drawn twice with different ends, so it takes their mean
    fixed = terms["diffusion"][("dco_conv_dsc_coarse", "xp0")]
    assert 0 < fixed["as"] < fixed["ad"]


def test_deck_with_layout_terms_carries_each_device_diffusion(design, terms, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    text = precheck.deck(design, "tt", 27, 1.2, [(0, 0)], layout=terms)
    lines = text.splitlines()
    print(lines[0])
    assert lines[0].startswith("* precheck: dco_conv schematic with the layout's diffusion and wiring at tt")
    for k, net in enumerate(wiring.RING_NETS):
        assert f"cw{k} xdut.{net} 0 {terms['wire'][net]:g}f" in lines

    # Every kit device line of every subcircuit has its four terms and pre_layout=0
    cell, seen = None, 0
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            cell = None
        elif cell and words[0].startswith("x") and words[-1] != words[0] and "sg13_lv" in line:
            found = dict(re.findall(r"\b(as|ad|ps|pd)=(\S+)", line))
            want = terms["diffusion"][(cell, words[0])]
            assert set(found) == {"as", "ad", "ps", "pd"}, line
            for key, value in found.items():
                scale = 1e12 if key in ("as", "ad") else 1e6
                assert float(value[:-1]) == pytest.approx(want[key] * scale, rel=1e-5), line
            assert line.endswith(" pre_layout=0")
            seen += 1
    assert seen == len(terms["diffusion"])


def test_deck_without_terms_is_unchanged(design, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    text = precheck.deck(design, "tt", 27, 1.2, [(0, 0)])
    assert "pre_layout" not in text and not re.search(r"\bas=", text)
    assert "schematic with estimated wiring" in text.splitlines()[0]


def test_terms_short_of_a_device_fail(design, terms, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    short = {**terms, "diffusion": {k: v for k, v in terms["diffusion"].items() if k != ("dco_conv_buf1", "xn")}}
    with pytest.raises(precheck.PrecheckError, match="device xn of dco_conv_buf1 has no diffusion"):
        precheck.deck(design, "tt", 27, 1.2, [(0, 0)], layout=short)
    other = {**terms, "wire": {**terms["wire"], "s2": 1.0}}
    with pytest.raises(precheck.PrecheckError, match="another"):
        precheck.deck(design, "tt", 27, 1.2, [(0, 0)], wiring.estimated(design), layout=other)


def test_schematic_device_with_no_counterpart_fails(design):
    # Drop the output buffer's NMOS (gate b1, drain OUT), the only device of its kind
    lines = EXTRACTED.read_text().splitlines()
    dropped = [line for line in lines if not re.match(r"^X\d+ OUT\S* b1 VSS", line)]
    assert len(dropped) == len(lines) - 1
    with pytest.raises(candidate.CandidateError, match=r"x6\.xn .* has no extracted counterpart"):
        candidate.layout_terms(design, "\n".join(dropped) + "\n")


def test_one_finger_short_fails(design):
    # Drop one of the two fingers of the fine bank's bit 5 switch
    lines = EXTRACTED.read_text().splitlines()
    finger = next(k for k, line in enumerate(lines) if " FB5" in line and "l=1u" in line)
    with pytest.raises(candidate.CandidateError, match=r"x3\.xps5_\d .* has 1 extracted counterparts for 2"):
        candidate.layout_terms(design, "\n".join(lines[:finger] + lines[finger + 1:]) + "\n")


@pytest.mark.parametrize("text, match", [
    (GARBLED.read_text(), "unread device line"),
    (EXTRACTED.read_text().replace("as=", "area="), r"unread device line \(KeyError\('as'\)\)"),
    (EXTRACTED.read_text().replace(".subckt dco_conv ", ".subckt dco_other "), "is not dco_conv"),
    ("", "no wiring"),
    (precheck.render.netlist(design_mod.load(DESIGN)), "x1: unread device line"),
])
def test_garbled_netlist_fails(design, text, match):
    with pytest.raises(candidate.CandidateError, match=match):
        candidate.layout_terms(design, text)


def test_extracted_frequencies_refuse_another_netlist(design, tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(EXTRACTED.read_text().replace(" FB0 OUT", " OUT FB0"))
    with pytest.raises(candidate.CandidateError, match="no single subcircuit dco_conv"):
        candidate.extracted_frequencies(design, path, [("tt", 27, 1.2, [(0, 0)])], tmp_path / "run")
    with pytest.raises(candidate.CandidateError, match="No such file"):
        candidate.extracted_frequencies(design, tmp_path / "none.spice", [("tt", 27, 1.2, [(0, 0)])], tmp_path)


def test_failed_step_is_named(tmp_path):
    with pytest.raises(design_mod.DesignError):
        candidate.draw_and_extract(CASES / "design_garbled.toml", tmp_path)
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    # A build folder that is a file stops the render
    build = tmp_path / "file"
    build.write_text("")
    with pytest.raises(candidate.CandidateError, match="render failed"):
        candidate.draw_and_extract(WIDER, build)


def test_failed_extraction_is_named(tmp_path, monkeypatch):
    # Skip the drawing, so signoff extract has no layout to read
    monkeypatch.setattr(candidate, "_step", lambda name, cmd, log: log(f"candidate: {name} skipped"))
    with pytest.raises(candidate.CandidateError, match=r"extract failed: .*dco_conv.gds does not exist"):
        candidate.draw_and_extract(WIDER, tmp_path)


def test_five_coarse_bits_draw_extract_and_match(tmp_path):
    for tool in ("klayout", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    d = design_mod.load(WIDER)
    path = candidate.draw_and_extract(WIDER, tmp_path, log=print)
    text = path.read_text()
    assert text.splitlines()[1].split() == [".subckt", "dco_conv", *d.ports]
    terms = candidate.layout_terms(d, text)
    print(f"candidate: {terms['devices']} devices, wiring {terms['wire']}")
    assert terms["devices"] == d.transistors == 108
    assert {name for cell, name in terms["diffusion"] if cell == "dco_conv_dsc_coarse"} >= {"xps4_0", "xps4_1"}
    assert all(terms["wire"][net] > 5 for net in wiring.RING_NETS)


def test_extracted_netlist_stands_in_for_the_schematic(design, tmp_path, monkeypatch):
    # Catch each deck instead of simulating it; the trimmed case is no netlist to simulate
    decks = []

    def caught(folder, text, name, codes):
        decks.append(text)
        return {code: 500.0 for code in codes}

    monkeypatch.setenv("PDK_ROOT", "/kits")
    monkeypatch.setattr(precheck, "_run", caught)
    table = candidate.extracted_frequencies(design, EXTRACTED, [("tt", 27, 1.2, [(0, 0), (15, 63)])], tmp_path, 2)
    print(decks[0].splitlines()[0])
    assert table == {("tt", 27.0, 1.2, (0, 0)): 500.0, ("tt", 27.0, 1.2, (15, 63)): 500.0}
    for text in decks:
        lines = text.splitlines()
        assert lines[0].startswith("* precheck: dco_conv extracted netlist candidate_extracted.spice at tt")
        assert f".include {EXTRACTED.resolve()}" in lines and f"xdut {' '.join(design.ports)} dco_conv" in lines
        assert not any(line.startswith(("cw", ".subckt")) for line in lines)
