"""Design files: loading, limits and device lists."""

import pytest

from monodel import design as design_mod
from tests.conftest import CASES, DESIGN


def test_loads_the_default_design(design):
    print(f"loaded {design.name}: nc {design.nc}, nf {design.nf}")
    assert design.name == "dco_conv"
    assert (design.nc, design.nf) == (4, 6)
    assert design.ports[:3] == ["VDD", "VSS", "EN"]
    assert design.ports[-1] == "OUT"


def test_ports_run_msb_first(design):
    ports = design.ports
    assert ports.index("C3") < ports.index("C0") < ports.index("CB3") < ports.index("CB0")
    assert ports.index("F5") < ports.index("F0") < ports.index("FB5") < ports.index("FB0")


def test_device_count_stays_near_the_budget(design):
    count = design.transistors
    print(f"schematic transistors: {count}")
    assert count <= 92


def test_every_weight_has_at_most_two_fingers(design):
    for cell in (design.coarse, design.fine):
        for b in cell.branches:
            assert b.fingers in (1, 2)
            assert max(b.wp, b.wn) / b.fingers <= design.max_finger + 1e-9


def test_branch_weights_are_binary_times_their_trim(design):
    for cell, table in ((design.coarse, None), (design.fine, [1.0, 1.0, 0.96, 0.96, 0.93, 0.90])):
        base = cell.branches[0]
        trim = table or [1.0] * cell.bits
        for b in cell.branches:
            print(f"{cell.name} bit {b.bit}: wn {b.wn} um, trim {trim[b.bit]}")
            assert b.weight == 1 << b.bit
            assert b.wn == pytest.approx(base.wn * b.weight * trim[b.bit], abs=0.011 * b.fingers)
            assert b.wp == pytest.approx(base.wp * b.weight * trim[b.bit], abs=0.011 * b.fingers)


def test_upper_weights_have_two_fingers(design):
    for cell in (design.coarse, design.fine):
        print(cell.name, [b.fingers for b in cell.branches])
        assert [b.fingers for b in cell.branches] == [1, 1, 1] + [2] * (cell.bits - 3)


def test_a_trimmed_finger_sits_on_its_grid(design):
    for b in design.fine.branches:
        finger = b.wn / b.fingers
        step = 0.01 if finger < 0.3 else 0.005
        assert abs(finger / step - round(finger / step)) < 1e-6, (b.bit, finger)


@pytest.mark.parametrize("order,rail_gate,out_gate", [("switch_out", "in", "cb0"), ("switch_rail", "cb0", "in")])
def test_stack_order_puts_the_switch_where_asked(design, order, rail_gate, out_gate):
    b = design.coarse.branches[0]
    p_rail, p_out, n_rail, n_out = design_mod.branch_devices(b, order)
    assert p_rail.s == "vdd" and n_rail.s == "vss"
    assert p_out.d == "out" and n_out.d == "out"
    assert p_rail.g == rail_gate and p_out.g == out_gate


def test_two_fingers_exactly_at_the_finger_limit_load():
    d = design_mod.load(CASES / "design_finger_at.toml")
    assert d.fine.branches[5].fingers == 2


def test_nine_bits_are_refused():
    """Nine code bits (4 + 5) loaded while the format took 9 or 10 bits; it now takes 10 or 11, so the case fails."""
    with pytest.raises(design_mod.DesignError) as err:
        design_mod.load(CASES / "design_bits_nine.toml")
    print(err.value)
    assert "4 + 5 = 9 code bits; nc + nf must be 10 or 11" in str(err.value)


@pytest.mark.parametrize("path,nc,nf", [
    (CASES / "design_bits_ten.toml", 5, 5),
    (DESIGN, 4, 6),
    (CASES / "design_bits_eleven.toml", 5, 6),
    (DESIGN.parent / "dco_conv_5_6.toml", 5, 6),
])
def test_ten_and_eleven_bits_load(path, nc, nf):
    d = design_mod.load(path)
    print(f"loaded {path.name}: {d.nc} + {d.nf} = {d.nc + d.nf} code bits")
    assert (d.nc, d.nf) == (nc, nf)
    assert d.nc + d.nf in design_mod.BIT_COUNTS
    assert [b.bit for b in d.coarse.branches] == list(range(nc))
    assert [b.bit for b in d.fine.branches] == list(range(nf))
    assert d.code_pins[0] == f"C{nc - 1}" and d.code_pins[nc] == f"CB{nc - 1}"
    assert len(d.code_pins) == 2 * (nc + nf)


@pytest.mark.parametrize("case,sizes", [
    ("design_bits_under.toml", "4 + 4 = 8"),
    ("design_bits_past.toml", "5 + 7 = 12"),
])
def test_counts_under_and_past_are_refused(case, sizes):
    print(f"loading {case}")
    with pytest.raises(design_mod.DesignError) as err:
        design_mod.load(CASES / case)
    assert f"{sizes} code bits; nc + nf must be 10 or 11" in str(err.value)


@pytest.mark.parametrize("case,words", [
    ("design_finger_past.toml", "finger wider than"),
    ("design_split_missing.toml", "missing key 'two_fingers_from'"),
    ("design_split_past.toml", "is not a bit from 0"),
    ("design_trim_short.toml", "trim needs 6 factors"),
    ("design_trim_past.toml", "trim needs 6 factors"),
    ("design_width_under.toml", "under the kit's minimum"),
    ("design_length_off_grid.toml", "off the kit's grid"),
    ("design_missing_order.toml", "missing key 'order'"),
    ("design_garbled.toml", ""),
    ("design_ring_unbuilt.toml", "not built yet"),
    ("design_wrong_kit.toml", "unknown kit"),
    ("no_such_design.toml", "No such file"),
])
def test_bad_design_files_fail(case, words):
    print(f"loading {case}")
    with pytest.raises(design_mod.DesignError) as err:
        design_mod.load(CASES / case)
    assert words in str(err.value)


def test_design_file_names_the_default():
    assert DESIGN.exists()
