"""LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.

N+ outside a well is Activ not under pSD and outside NWell, gates included, as in the kit's DRC deck. A
tie is Activ under pSD outside NWell that carries a contact; the kit's deck asks no contact. Distance is
Euclidean: each convex piece of a tie is grown by a 720-gon whose vertices lie on the circle, rounded to
1 nm, so the grown edge lies within 1 nm of the true one, and the largest distance is found by bisection
to 1 nm. Exit 0 on a pass, 1 on a violation, 2 on input the check cannot read."""

import math
import sys

import klayout.db as db

from monodel.kits import ihp_sg13g2 as kit
from monodel.layout.gdsfile import Unreadable, Violation, command, read_top, region, um, where

CIRCLE_POINTS = 720


def circle(radius):
    """Return CIRCLE_POINTS vertices on a circle of radius database units, centred on 0."""
    return [(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
             round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]


def hull(points):
    """Return the convex hull of integer points, counter-clockwise (monotone chain)."""
    points = sorted(set(points))

    def half(seq):
        out = []
        for p in seq:
            while len(out) >= 2 and ((out[-1][0] - out[-2][0]) * (p[1] - out[-2][1])
                                     - (out[-1][1] - out[-2][1]) * (p[0] - out[-2][0])) <= 0:
                out.pop()
            out.append(p)
        return out[:-1]

    return half(points) + half(reversed(points))


def reach(ties, radius):
    """Return the area within radius database units of the ties: each convex piece grown by the circle."""
    if radius <= 0:
        return ties.dup()
    ring = circle(radius)
    grown = db.Region()
    for piece in ties.decompose_convex_to_region().each():
        corners = [(p.x, p.y) for p in piece.each_point_hull()]
        grown.insert(db.Polygon([db.Point(x, y) for x, y in hull(
            [(x + dx, y + dy) for x, y in corners for dx, dy in ring])]))
    grown.merge()
    return grown


def farthest(nplus, ties, hi):
    """Return the largest distance, in database units to 1, from any point of nplus to the ties."""
    lo = 0
    if not (nplus - reach(ties, hi)).is_empty():
        raise Violation(f"N+ lies farther than {um(hi)} from every tie")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if (nplus - reach(ties, mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return hi


def check(gds, limit_um=kit.RULES["latchup_um"]):
    """Check LU.b on a GDS; print what was found and return the largest distance in database units."""
    layout, top = read_top(gds)
    print(f"LU.b: {gds}, top cell {top.name}, limit {limit_um:.3f} um")
    activ, psd, nwell = (region(layout, top, n) for n in ("activ", "psd", "nwell"))
    nplus = activ - psd - nwell
    taps = (activ & psd) - nwell
    ties = taps.interacting(region(layout, top, "cont"))
    if nplus.is_empty():
        raise Unreadable(f"{gds}: no N+ area outside a well in {top.name}; nothing to check")
    print(f"LU.b: {nplus.count()} N+ shapes outside a well, {ties.count()} substrate tie shapes"
          f" ({taps.count() - ties.count()} more without a contact, not counted)")
    if ties.is_empty():
        raise Violation("no substrate tie")

    # Find what the limit leaves uncovered
    limit = round(limit_um / kit.DBU_UM)
    far = nplus - reach(ties, limit)
    box = nplus.bbox() + ties.bbox()
    span = math.ceil(math.hypot(box.width(), box.height())) + 2
    worst = farthest(nplus, ties, span)
    spot = (nplus - reach(ties, worst - 1)).bbox()
    print(f"LU.b: largest distance from N+ to a tie {um(worst)} (to 1 nm), at {where(spot)}")
    if not far.is_empty():
        shapes = nplus.interacting(far)
        places = "; ".join(where(p.bbox()) for p in list(far.each())[:5])
        raise Violation(f"{shapes.count()} N+ shape{'s' if shapes.count() != 1 else ''} reach past "
                        f"{limit_um:.3f} um from every tie, farthest {um(worst)}: {places}")
    return worst


def main(argv=None):
    return command("LU.b", check, "python -m monodel.layout.latchup", __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
