"""Guard ring check on rings drawn in code: closed, open by one grid step, missing, doubled, crossed."""

import subprocess
import sys

import pytest

from monodel.layout import guard_ring
from monodel.layout.gdsfile import Unreadable, Violation
from tests.drawn import contacts, merge, ring, transistor, write

GRID = 5
BOX = (0, 0, 20000, 10000)


def taps(boxes, contacted=True):
    """Return tap boxes as Activ under pSD, with a contact on each box unless told not to."""
    return {"activ": list(boxes), "psd": list(boxes), "cont": contacts(boxes) if contacted else []}


def layout(tmp_path, *parts, name="ring.gds"):
    return write(tmp_path / name, merge(*parts))


def test_closed_ring_passes(tmp_path):
    gds = layout(tmp_path, taps(ring(*BOX)), transistor(5000, 4000), transistor(12000, 4000))
    found = guard_ring.check(gds)
    assert found["taps"] == 1 and found["gates"] == 2 and found["contacts"] == 4
    assert found["width"] == 780
    # Nearest transistor: Activ bottom at 4000 nm, ring inner edge at 780 nm
    assert found["nearest"] == 4000 - 780


def test_pmos_in_nwell_inside_ring_passes(tmp_path):
    pmos = transistor(8000, 5000)
    pmos["psd"] = list(pmos["activ"])
    gds = layout(tmp_path, taps(ring(*BOX)), pmos, {"nwell": [(6000, 3500, 11000, 8000)]})
    assert guard_ring.check(gds)["gates"] == 1


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_gap_of_one_grid_step_fails(tmp_path, side):
    gds = layout(tmp_path, taps(ring(*BOX, gap=(side, GRID))), transistor(5000, 4000))
    with pytest.raises(Violation, match="no hole"):
        guard_ring.check(gds)


def test_missing_ring_fails(tmp_path):
    gds = layout(tmp_path, transistor(5000, 4000))
    with pytest.raises(Violation, match="no substrate tap"):
        guard_ring.check(gds)


def test_ring_without_psd_is_no_ring(tmp_path):
    gds = layout(tmp_path, {"activ": ring(*BOX)}, transistor(5000, 4000))
    with pytest.raises(Violation, match="no substrate tap"):
        guard_ring.check(gds)


def test_ring_inside_nwell_is_no_ring(tmp_path):
    gds = layout(tmp_path, taps(ring(*BOX)), transistor(5000, 4000), {"nwell": [(-1000, -1000, 21000, 11000)]})
    with pytest.raises(Violation, match="no substrate tap"):
        guard_ring.check(gds)


def test_transistor_outside_ring_fails(tmp_path):
    gds = layout(tmp_path, taps(ring(*BOX)), transistor(5000, 4000), transistor(25000, 4000))
    with pytest.raises(Violation, match="1 transistor Activ shape not inside"):
        guard_ring.check(gds)


def test_transistor_across_ring_fails(tmp_path):
    gds = layout(tmp_path, taps(ring(*BOX)), transistor(5000, 4000), transistor(19500, 4000))
    with pytest.raises(Violation, match="not inside"):
        guard_ring.check(gds)


@pytest.mark.parametrize("open_one", ["inner", "outer"])
def test_two_rings_one_open_fails(tmp_path, open_one):
    inner = ring(*BOX, gap=("left", GRID) if open_one == "inner" else None)
    outer = ring(-3000, -3000, 23000, 13000, gap=("right", GRID) if open_one == "outer" else None)
    gds = layout(tmp_path, taps(inner + outer), transistor(5000, 4000))
    with pytest.raises(Violation, match="separate substrate tap shapes"):
        guard_ring.check(gds)


def test_ring_with_crossbar_fails(tmp_path):
    bar = [(9000, 780, 9780, 9220)]
    gds = layout(tmp_path, taps(ring(*BOX) + bar), transistor(5000, 4000), transistor(14000, 4000))
    with pytest.raises(Violation, match="2 holes"):
        guard_ring.check(gds)


def test_unreadable_file_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"this is not a GDS stream\n")
    with pytest.raises(Unreadable):
        guard_ring.check(bad)
    with pytest.raises(Unreadable, match="no such GDS"):
        guard_ring.check(tmp_path / "missing.gds")


def test_no_transistor_cannot_be_checked(tmp_path):
    gds = layout(tmp_path, taps(ring(*BOX)))
    with pytest.raises(Unreadable, match="no transistor"):
        guard_ring.check(gds)


def test_wrong_database_unit_fails(tmp_path):
    gds = write(tmp_path / "dbu.gds", merge(taps(ring(*BOX)), transistor(5000, 4000)), dbu=0.005)
    with pytest.raises(Unreadable, match="database unit"):
        guard_ring.check(gds)


def run(gds):
    print(f"running the guard ring command on {gds.name}")
    return subprocess.run([sys.executable, "-m", "monodel.layout.guard_ring", str(gds)], capture_output=True, text=True)


def test_command_exit_codes(tmp_path):
    good = layout(tmp_path, taps(ring(*BOX)), transistor(5000, 4000), name="good.gds")
    gap = layout(tmp_path, taps(ring(*BOX, gap=("top", GRID))), transistor(5000, 4000), name="gap.gds")
    bad = tmp_path / "garbled.gds"
    bad.write_text("garbled\n")
    result = run(good)
    assert result.returncode == 0 and "guard ring: PASS" in result.stdout and "1 hole" in result.stdout
    result = run(gap)
    assert result.returncode == 1 and "FAIL" in result.stderr
    result = run(bad)
    assert result.returncode == 2 and "cannot read" in result.stderr


# Listed misses: cases a designer would expect to go the other way; strict, so a fix turns them into failures
# that ask for the mark to be removed.

@pytest.mark.xfail(strict=True, reason="listed miss: a tie strip inside the ring counts as a second tap shape")
def test_extra_tie_strip_inside_the_ring_passes(tmp_path):
    strip = [(2000, 8000, 18000, 8780)]
    gds = layout(tmp_path, taps(ring(*BOX) + strip), transistor(5000, 4000))
    guard_ring.check(gds)


def test_ring_without_contacts_fails(tmp_path):
    gds = layout(tmp_path, taps(ring(*BOX), contacted=False), transistor(5000, 4000))
    with pytest.raises(Violation, match="carries no contact"):
        guard_ring.check(gds)
