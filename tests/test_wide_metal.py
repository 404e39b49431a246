"""Wide-metal spacing check on line pairs drawn in code, one grid step either side of each limit."""

import subprocess
import sys

import pytest

from monodel.kits import ihp_sg13g2 as kit
from monodel.layout import wide_metal
from monodel.layout.gdsfile import Unreadable, Violation
from tests.drawn import write

GRID = 5
NARROW = 200


def nm(value_um):
    return round(value_um / kit.DBU_UM)


def pair(tmp_path, layer, width, space, run, name="pair.gds"):
    """A line of width nm and a narrow line beside it, space nm apart, facing over run nm."""
    long = max(run + 4000, 2 * width)
    wide = (0, 0, long, width)
    narrow = (2000, width + space, 2000 + run, width + space + NARROW)
    return write(tmp_path / name, {layer: [wide, narrow]})


CASES = [(rule, layer, width, run, space) for rule, layers, width, run, space in kit.WIDE_METAL for layer in layers]
IDS = [f"{rule}-{layer}" for rule, layer, *_ in CASES]


def run_over(run_um):
    """A facing run just past the rule's run, or a short one where the rule counts any run."""
    return 1000 if run_um is None else nm(run_um) + GRID


@pytest.mark.parametrize("rule,layer,width,run,space", CASES, ids=IDS)
def test_wide_line_one_step_under_the_space_fails(tmp_path, rule, layer, width, run, space):
    gds = pair(tmp_path, layer, nm(width) + GRID, nm(space) - GRID, run_over(run))
    with pytest.raises(Violation, match=f"{rule} {layer}: space {(nm(space) - GRID) / 1000:.3f} um"):
        wide_metal.check(gds)


@pytest.mark.parametrize("rule,layer,width,run,space", CASES, ids=IDS)
def test_wide_line_at_the_space_passes(tmp_path, rule, layer, width, run, space):
    gds = pair(tmp_path, layer, nm(width) + GRID, nm(space), run_over(run))
    assert wide_metal.check(gds)[(rule, layer)] == nm(space)


@pytest.mark.parametrize("under", [0, GRID], ids=["at", "one step under"])
@pytest.mark.parametrize("rule,layer,width,run,space", CASES, ids=IDS)
def test_line_not_wider_than_the_threshold_passes(tmp_path, rule, layer, width, run, space, under):
    gds = pair(tmp_path, layer, nm(width) - under, nm(space) - GRID, run_over(run))
    found = wide_metal.check(gds)
    assert found[(rule, layer)] is None


@pytest.mark.parametrize("rule,layer,width,run,space", [c for c in CASES if c[3] is not None],
                         ids=[i for i, c in zip(IDS, CASES) if c[3] is not None])
def test_run_not_past_the_threshold_passes(tmp_path, rule, layer, width, run, space):
    gds = pair(tmp_path, layer, nm(width) + GRID, nm(space) - GRID, nm(run))
    assert wide_metal.check(gds)[(rule, layer)] is None


def test_metal1_end_of_line_facing_a_wide_line(tmp_path):
    # A 0.16 um stripe whose end faces a wide Metal1 line: the plan's table asks no run on Metal1
    rail = (0, 0, 10000, 400)
    stripe = (3000, 400 + 215, 3160, 3000)
    with pytest.raises(Violation, match="M1.e metal1"):
        wide_metal.check(write(tmp_path / "eol.gds", {"metal1": [rail, stripe]}))
    stripe = (3000, 400 + 220, 3160, 3000)
    assert wide_metal.check(write(tmp_path / "eol2.gds", {"metal1": [rail, stripe]}))[("M1.e", "metal1")] == 220


def test_notch_in_one_wide_shape(tmp_path):
    # A wide line and a narrow finger joined to it at one end: the finger runs 0.2 um beside the line
    shapes = [(0, 0, 10000, 400), (0, 400, 200, 800), (0, 600, 6000, 800)]
    with pytest.raises(Violation, match="space 0.200 um"):
        wide_metal.check(write(tmp_path / "notch.gds", {"metal1": shapes}))


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_smallest_space_in_either_order(tmp_path, order):
    wide = (0, 0, 10000, 400)
    near, far = (1000, 400 + 230, 3000, 800), (5000, 400 + 260, 7000, 800)
    shapes = [wide, near, far] if order == "near first" else [far, wide, near]
    assert wide_metal.check(write(tmp_path / "two.gds", {"metal1": shapes}))[("M1.e", "metal1")] == 230


def test_pin_datatype_is_not_metal(tmp_path):
    # A pin shape (datatype 2) beside a wide line is no line of its own
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell("t")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10000, 400))
    top.shapes(layout.layer(8, 2)).insert(db.Box(1000, 500, 3000, 700))
    layout.write(str(tmp_path / "pin.gds"))
    assert wide_metal.check(tmp_path / "pin.gds")[("M1.e", "metal1")] is None


def test_no_metal_cannot_be_checked(tmp_path):
    gds = write(tmp_path / "activ.gds", {"activ": [(0, 0, 1000, 1000)]})
    with pytest.raises(Unreadable, match="no metal"):
        wide_metal.check(gds)


def test_unreadable_file_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_text("garbled\n")
    with pytest.raises(Unreadable):
        wide_metal.check(bad)
    with pytest.raises(Unreadable, match="no such GDS"):
        wide_metal.check(tmp_path / "missing.gds")


def test_command_exit_codes(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_text("garbled\n")
    for gds, code, text in ((pair(tmp_path, "metal2", 395, 240, 1005, "at.gds"), 0, "wide metal: PASS"),
                            (pair(tmp_path, "metal2", 395, 235, 1005, "under.gds"), 1, "wide metal: FAIL"),
                            (bad, 2, "wide metal: cannot read")):
        print(f"running the wide-metal command on {gds.name}")
        result = subprocess.run([sys.executable, "-m", "monodel.layout.wide_metal", str(gds)], capture_output=True, text=True)
        assert result.returncode == code and text in result.stdout + result.stderr
