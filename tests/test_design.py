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
    assert count <= 80


def test_every_weight_has_at_most_two_fingers(design):
    for cell in (design.coarse, design.fine):
        for b in cell.branches:
            assert b.fingers in (1, 2)
            assert max(b.wp, b.wn) / b.fingers <= design.max_finger + 1e-9


def test_branch_weights_are_binary(design):
    for cell in (design.coarse, design.fine):
        base = cell.branches[0]
        for b in cell.branches:
            assert b.weight == 1 << b.bit
            assert b.wp == pytest.approx(base.wp * b.weight)
            assert b.wn == pytest.approx(base.wn * b.weight)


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


def test_nine_bits_load():
    d = design_mod.load(CASES / "design_bits_nine.toml")
    assert d.nc + d.nf == 9


@pytest.mark.parametrize("case,words", [
    ("design_finger_past.toml", "more than two fingers"),
    ("design_width_under.toml", "under the kit's minimum"),
    ("design_length_off_grid.toml", "off the kit's grid"),
    ("design_bits_past.toml", "must be 9 or 10"),
    ("design_bits_under.toml", "must be 9 or 10"),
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
