"""Read a GDS for the layout checks, and run a check as a command."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from monodel.kits import ihp_sg13g2 as kit


class Unreadable(Exception):
    """Input a check cannot read."""


class Violation(Exception):
    """A layout that breaks a rule."""


def read_top(gds):
    """Return (layout, top cell) of a GDS with the kit's database unit and one top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise Unreadable(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise Unreadable(f"{gds}: {e}") from None
    if abs(layout.dbu - kit.DBU_UM) > 1e-12:
        raise Unreadable(f"{gds}: database unit {layout.dbu} um, expected {kit.DBU_UM}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{gds}: {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise Unreadable(f"{gds}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, top, name):
    """Return the merged shapes of a kit layer in the top cell and below, as a Region in database units."""
    layer = layout.find_layer(*kit.LAYERS[name])
    if layer is None:
        return db.Region()
    out = db.Region(top.begin_shapes_rec(layer))
    out.merge()
    return out


def um(value_dbu):
    """Format a length in database units as um."""
    return f"{value_dbu * kit.DBU_UM:.3f} um"


def where(box):
    """Format a box in database units as um corners."""
    return f"({box.left * kit.DBU_UM:.3f}, {box.bottom * kit.DBU_UM:.3f}) to ({box.right * kit.DBU_UM:.3f}, {box.top * kit.DBU_UM:.3f})"


def outcome(label, work, subject):
    """Run work(); print a pass and return 0, or print why and return 1 on a violation and 2 on input it
    cannot read."""
    try:
        work()
    except Unreadable as e:
        print(f"{label}: cannot read: {e}", file=sys.stderr)
        return 2
    except Violation as e:
        print(f"{label}: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"{label}: PASS {subject}")
    return 0


def command(label, check, prog, doc, argv=None):
    """Run check(gds) on the one GDS of the command line, as outcome does."""
    parser = argparse.ArgumentParser(prog=prog, description=doc)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    return outcome(label, lambda: check(args.gds), args.gds)
