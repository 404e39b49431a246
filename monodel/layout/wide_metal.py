"""Wide-metal spacing: the space beside a wide line meets the kit's wide-line rules.

For each rule of the kit module's WIDE_METAL table and each of its layers, the wide part of the drawn
metal (datatype 0) is what survives shrinking by half the width threshold and growing back, so a line
exactly at the threshold is not wide. Every edge of the layer that faces an edge of a wide part, with a
facing run above the rule's run, must be at least the rule's space away. The metric is projection, as
in the kit's deck, but without shielding, so a notch between a wide line and a finger of the same shape
counts. Exit 0 on a pass, 1 on a violation, 2 on input the check cannot read."""

import sys

import klayout.db as db

from monodel.kits import ihp_sg13g2 as kit
from monodel.layout.gdsfile import Unreadable, Violation, command, read_top, region, um, where

# Report the smallest space up to this far beside a wide line, in um
WINDOW_UM = 2.0


def dbu(value_um):
    """Return a length in um as integer database units."""
    return round(value_um / kit.DBU_UM)


def beside(metal, width_um, run_um, reach):
    """Return the edge pairs closer than reach between the layer and its parts wider than width_um."""
    half = dbu(width_um) // 2
    wide = metal.sized(-half).sized(half) & metal
    low = None if run_um is None else dbu(run_um) + 1
    pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection, None, low, None, False)
    return wide, pairs


def check(gds):
    """Check every wide-metal rule on a GDS; print each rule's smallest space and return them in database
    units as {(rule, layer): space or None}."""
    layout, top = read_top(gds)
    print(f"wide metal: {gds}, top cell {top.name}")
    metals = {name: region(layout, top, name) for rule in kit.WIDE_METAL for name in rule[1]}
    if all(m.is_empty() for m in metals.values()):
        raise Unreadable(f"{gds}: no metal drawn in {top.name}")
    found, bad = {}, []
    for rule, layers, width_um, run_um, space_um in kit.WIDE_METAL:
        limit = dbu(space_um)
        run = "any run" if run_um is None else f"run above {run_um:g} um"
        for name in layers:
            metal = metals[name]
            if metal.is_empty():
                found[(rule, name)] = None
                continue
            wide, pairs = beside(metal, width_um, run_um, limit + dbu(WINDOW_UM))
            spaces = sorted(pairs.each(), key=lambda p: p.distance())
            nearest = spaces[0].distance() if spaces else None
            found[(rule, name)] = nearest
            if wide.is_empty():
                print(f"wide metal: {rule} {name}: no line wider than {width_um:g} um")
                continue
            if nearest is None:
                print(f"wide metal: {rule} {name}: {wide.count()} wide shapes, nothing within "
                      f"{WINDOW_UM:g} um of the limit beside them ({run})")
                continue
            short = [p for p in spaces if p.distance() < limit]
            print(f"wide metal: {rule} {name}: {wide.count()} wide shapes (over {width_um:g} um), smallest space "
                  f"beside them {um(nearest)} at {where(spaces[0].bbox())} ({run}), limit {um(limit)} "
                  f"{'ok' if not short else 'TOO CLOSE'}")
            for p in short[:5]:
                bad.append(f"{rule} {name}: space {um(p.distance())} under {um(limit)} at {where(p.bbox())}")
            if len(short) > 5:
                bad.append(f"{rule} {name}: {len(short) - 5} more")
    if bad:
        raise Violation("; ".join(bad))
    return found


def main(argv=None):
    return command("wide metal", check, "python -m monodel.layout.wide_metal", __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
