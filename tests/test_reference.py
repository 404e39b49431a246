"""Table 2 at this node: the reference rings and the reversal of single-bit codes."""

import re

import pytest

from monodel import reference


def devices(text):
    return [line for line in text.splitlines() if line.startswith("x") and "sg13_lv_" in line]


@pytest.mark.parametrize("which, gates, uses", [("conv", 6, 1), ("reduced", 4, 2)])
def test_the_reference_rings_carry_table_one_widths(which, gates, uses):
    text = reference.netlist(which)
    assert text.startswith("* reference_")
    assert " m=" not in text
    width = {}
    for line in devices(text):
        name = line.split()[0]
        m = re.match(r"x(p|n)[is](\d)_\d", name)
        if m:
            w = float(re.search(r"w=([0-9.]+)u", line).group(1))
            width[(m.group(1), int(m.group(2)))] = width.get((m.group(1), int(m.group(2))), 0.0) + w / 2
    for bit, w in enumerate(reference.SIZES["bits"]):
        assert width[("p", bit)] == pytest.approx(w) and width[("n", bit)] == pytest.approx(w), bit
    assert all("l=0.35u" in line for line in devices(text))
    assert len([l for l in devices(text) if l.split()[0] in ("xpa", "xpb", "xna", "xnb", "xpy", "xny")]) == gates
    assert len(re.findall(r"^x\d .* ref_gate$", text, re.M)) == uses
    assert len(re.findall(r"^x\d .* ref_dsc$", text, re.M)) == (3 if which == "conv" else 1)


def test_the_delay_cell_places_the_switch_at_the_output():
    text = reference.netlist("reduced")
    assert re.search(r"^xns0_0 out D0 nm0_0 vss ", text, re.M)
    assert re.search(r"^xni0_0 nm0_0 in vss vss ", text, re.M)


def test_the_loops_of_the_model():
    assert [s[2] for s in reference.stages("conv", 1)] == ["dsc", "dsc", "dsc", "and2"]
    assert [s[2] for s in reference.stages("reduced", 1)] == ["dsc", "nand2", "nand2"]
    on = [p["state"] for p in reference.stages("reduced", 8)[0][1][1:]]
    assert on == ["off", "off", "off", "on", "off", "off"]


def test_the_bench_times_the_delay_cell_output():
    text = reference.bench("reduced", 4, "1p", 120.0)
    assert text.startswith("* table2:")
    assert "tran 1p 120.0n 0 1p" in text
    assert "when v(xdut.s1)=0.6 rise=2" in text and "rise=5" in text
    assert "vd2 D2 0 {vdd * bit(code, 2)}" in text


def test_table_two_shows_the_reversal_of_the_reduced_ring_and_none_for_the_conventional():
    assert reference.reversal_text(reference.TABLE2["conv"]) == "none"
    assert reference.reversal_text(reference.TABLE2["reduced"]) == "D<2> to D<3> by +0.900 MHz"


def test_the_report_puts_model_ngspice_and_the_reference_side_by_side():
    periods, model = {}, {}
    for label in reference.SIZE_SETS:
        for which in ("conv", "reduced"):
            base = [1000.0, 990.0, 995.0, 980.0, 970.0, 960.0, 950.0]
            model[(label, which)] = [p * 1.05 for p in base]
            for k, code in enumerate(reference.CODES):
                periods[(label, which, code, reference.STEP)] = base[k]
                periods[(label, which, code, reference.CHECK_STEP)] = base[k] + 0.01
    reasons = {k: [""] * len(reference.CODES) for k in model}
    text = reference.report(periods, model, reasons, "commit abc1234")
    print(text[:400])
    assert text.startswith("# Table 2 at this node")
    assert "Table 2 shows no reversal for the conventional ring" in text
    assert "at commit abc1234" in text
    assert text.count("| Reference | none |") == 1
    assert "| Reference | D<2> to D<3> by +0.900 MHz |" in text
    assert "| ngspice, 1 ps | D<0> to D<1> by -5.076 MHz |" in text
    assert "differ by at most 0.010 ps" in text
    assert "| 000000 | 32.444 | 952.381 | 1000.000 |" in text


def test_a_code_the_model_refuses_is_named_and_its_reversals_are_not_judged():
    periods, model, reasons = {}, {}, {}
    for label in reference.SIZE_SETS:
        for which in ("conv", "reduced"):
            base = [1000.0, 990.0, 995.0, 980.0, 970.0, 960.0, 950.0]
            model[(label, which)] = [p * 1.05 for p in base]
            reasons[(label, which)] = [""] * len(base)
            for k, code in enumerate(reference.CODES):
                periods[(label, which, code, reference.STEP)] = base[k]
                periods[(label, which, code, reference.CHECK_STEP)] = base[k] + 0.01
    model[("reference", "conv")][0] = None
    reasons[("reference", "conv")][0] = "s1 rise: tin_ps = 3976 lies outside inverter_0.35's characterised 27.88 to 2400"
    text = reference.report(periods, model, reasons, "commit abc1234")
    assert "| 000000 | 32.444 | refused | 1000.000 |" in text
    assert "| Model | not judged: the model refuses 000000 |" in text
    assert "The model refuses 000000 (s1 rise: tin_ps = 3976" in text
    assert "At the reference's sizes the model refuses 1 of 14 codes, and 13 of the 13 it accepts" in text
    assert "it refuses 1 of 42 codes" in text
