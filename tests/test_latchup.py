"""LU.b check on ties and N+ areas drawn in code: just inside and just past 20 um, straight and diagonal."""

import math
import subprocess
import sys

import pytest

from monodel.layout import latchup
from monodel.layout.gdsfile import Unreadable, Violation
from tests.drawn import contacts, merge, ring, write

TIE = (0, 0, 780, 1000)


def tie(*boxes):
    """Return tie boxes as Activ under pSD with a contact on each."""
    return {"activ": list(boxes), "psd": list(boxes), "cont": contacts(boxes)}


def nplus(*boxes):
    return {"activ": list(boxes)}


def straight(tmp_path, far, name="lub.gds"):
    """N+ to the right of the tie, its far edge far nm from the tie's right edge."""
    return write(tmp_path / name, merge(tie(TIE), nplus((10000, 200, 780 + far, 800))))


def test_point_at_19_995_um_passes(tmp_path):
    assert latchup.check(straight(tmp_path, 19995)) == 19995


def test_point_at_20_005_um_fails(tmp_path):
    with pytest.raises(Violation, match="20.005 um"):
        latchup.check(straight(tmp_path, 20005))


def test_point_at_20_um_passes(tmp_path):
    assert latchup.check(straight(tmp_path, 20000)) == 20000


def diagonal(tmp_path, dx, dy):
    """N+ up and to the right of the tie's top right corner, its far corner dx, dy from it."""
    x0, y0 = TIE[2], TIE[3]
    return write(tmp_path / "diag.gds", merge(tie(TIE), nplus((x0 + dx - 1000, y0 + dy - 1000, x0 + dx, y0 + dy))))


def test_diagonal_at_20_um_passes(tmp_path):
    # 12 and 16 um: a 3-4-5 triangle, exactly 20 um
    assert latchup.check(diagonal(tmp_path, 12000, 16000)) == 20000


def test_diagonal_past_20_um_fails(tmp_path):
    # 12.005 and 16.005 um: 20.008 um; a square grown tie would pass it
    assert math.hypot(12005, 16005) > 20005
    with pytest.raises(Violation):
        latchup.check(diagonal(tmp_path, 12005, 16005))


def test_nplus_in_the_hole_of_a_ring(tmp_path):
    # A 44 um square ring of 0.78 um width: its centre lies 21.22 um from the ring
    centre = nplus((21900, 21900, 22100, 22100))
    gds = write(tmp_path / "hole.gds", merge(tie(*ring(0, 0, 44000, 44000)), centre))
    with pytest.raises(Violation):
        latchup.check(gds)
    small = write(tmp_path / "small.gds", merge(tie(*ring(0, 0, 40000, 40000)), nplus((19900, 19900, 20100, 20100))))
    # The farthest point is the centre of the ring, 19.22 um from every inner edge
    assert latchup.check(small) == 20000 - 780


def test_nplus_in_nwell_is_not_checked(tmp_path):
    gds = write(tmp_path / "well.gds", merge(tie(TIE), nplus((10000, 200, 11000, 800), (40000, 200, 41000, 800)),
                                             {"nwell": [(39000, -1000, 42000, 2000)]}))
    assert latchup.check(gds) == 11000 - 780


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_largest_distance_in_either_order(tmp_path, order):
    near, far = (5000, 200, 10000, 800), (12000, 200, 15780, 800)
    boxes = [near, far] if order == "near first" else [far, near]
    gds = write(tmp_path / "two.gds", merge(tie(TIE), nplus(*boxes)))
    assert latchup.check(gds) == 15000


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_violation_in_either_order_names_the_farthest(tmp_path, order):
    near, far = (5000, 200, 10000, 800), (12000, 200, 25780, 800)
    boxes = [near, far] if order == "near first" else [far, near]
    gds = write(tmp_path / "two.gds", merge(tie(TIE), nplus(*boxes)))
    with pytest.raises(Violation, match="farthest 25.000 um"):
        latchup.check(gds)


def test_two_ties_take_the_nearer(tmp_path):
    gds = write(tmp_path / "ties.gds", merge(tie(TIE, (40000, 0, 40780, 1000)), nplus((10000, 200, 30000, 800))))
    # The farthest point lies midway between the ties, at x = 20.39 um, not at a corner of the N+ area
    assert latchup.check(gds) == (40000 - 780) // 2


def test_no_tie_fails(tmp_path):
    gds = write(tmp_path / "none.gds", nplus((10000, 200, 11000, 800)))
    with pytest.raises(Violation, match="no substrate tie"):
        latchup.check(gds)


def test_no_nplus_cannot_be_checked(tmp_path):
    gds = write(tmp_path / "tieonly.gds", tie(TIE))
    with pytest.raises(Unreadable, match="no N\\+ area"):
        latchup.check(gds)


def test_unreadable_file_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(Unreadable):
        latchup.check(bad)
    with pytest.raises(Unreadable, match="no such GDS"):
        latchup.check(tmp_path / "missing.gds")


def test_command_exit_codes(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_text("garbled\n")
    for gds, code, text in ((straight(tmp_path, 19995, "in.gds"), 0, "LU.b: PASS"),
                            (straight(tmp_path, 20005, "out.gds"), 1, "LU.b: FAIL"),
                            (bad, 2, "LU.b: cannot read")):
        print(f"running the LU.b command on {gds.name}")
        result = subprocess.run([sys.executable, "-m", "monodel.layout.latchup", str(gds)], capture_output=True, text=True)
        assert result.returncode == code and text in result.stdout + result.stderr


def test_tie_without_contact_is_no_tie(tmp_path):
    bare = {"activ": [TIE], "psd": [TIE]}
    gds = write(tmp_path / "bare.gds", merge(bare, nplus((10000, 200, 11000, 800))))
    with pytest.raises(Violation, match="no substrate tie"):
        latchup.check(gds)


def test_uncontacted_tie_does_not_count(tmp_path):
    # The contacted tie is 25 um away, the bare one next to the N+ area
    bare = {"activ": [(9000, 0, 9780, 1000)], "psd": [(9000, 0, 9780, 1000)]}
    gds = write(tmp_path / "two.gds", merge(tie((-14220, 0, -13440, 1000)), bare, nplus((10000, 200, 11560, 800))))
    with pytest.raises(Violation, match="farthest 25.000 um"):
        latchup.check(gds)
