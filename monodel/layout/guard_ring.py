"""Guard ring: one closed loop of substrate taps around every transistor.

A substrate tap is Activ under pSD outside NWell. The taps must merge into one shape with one hole that
carries contacts, and the Activ of every transistor (GatPoly over Activ) must lie inside that hole. Exit 0
on a pass, 1 on a violation, 2 on input the check cannot read."""

import sys

import klayout.db as db

from monodel.layout.gdsfile import Unreadable, Violation, command, read_top, region, um, where


def taps(layout, top):
    """Return the merged substrate taps: Activ under pSD, outside NWell."""
    return (region(layout, top, "activ") & region(layout, top, "psd")) - region(layout, top, "nwell")


def transistors(layout, top):
    """Return the Activ shapes that carry a gate, one merged shape per chain of transistors."""
    activ = region(layout, top, "activ")
    gates = region(layout, top, "gatpoly") & activ
    return activ.interacting(gates), gates


def check(gds):
    """Check the ring of a GDS; print what was found and return a dict of figures, or raise Violation."""
    layout, top = read_top(gds)
    print(f"guard ring: {gds}, top cell {top.name}")
    devices, gates = transistors(layout, top)
    if gates.is_empty():
        raise Unreadable(f"{gds}: no transistor (GatPoly over Activ) in {top.name}")
    print(f"guard ring: {gates.count()} gates on {devices.count()} transistor Activ shapes")

    # Find the one loop
    shapes = list(taps(layout, top).each())
    print(f"guard ring: {len(shapes)} substrate tap shape{'s' if len(shapes) != 1 else ''}")
    for p in shapes:
        print(f"guard ring:   tap shape {where(p.bbox())} with {p.holes()} hole{'s' if p.holes() != 1 else ''}")
    if not shapes:
        raise Violation("no substrate tap: there is no ring")
    if len(shapes) > 1:
        raise Violation(f"{len(shapes)} separate substrate tap shapes; the ring must be one closed loop")
    ring = shapes[0]
    if ring.holes() == 0:
        raise Violation(f"the tap shape at {where(ring.bbox())} has no hole: the ring is open")
    if ring.holes() > 1:
        raise Violation(f"the tap shape at {where(ring.bbox())} has {ring.holes()} holes: it is not one loop")

    contacts = region(layout, top, "cont").inside(db.Region(ring)).count()
    print(f"guard ring: {contacts} contacts on the ring")
    if contacts == 0:
        raise Violation(f"the ring at {where(ring.bbox())} carries no contact")

    # Measure the ring and the transistors inside it
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    outer, inner = ring.bbox(), hole.bbox()
    width = min(inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)
    print(f"guard ring: loop {where(outer)}, hole {where(inner)}, narrowest side {um(width)} (of the bounding boxes)")
    outside = devices - hole
    if not outside.is_empty():
        stray = devices.interacting(outside)
        places = "; ".join(where(p.bbox()) for p in list(stray.each())[:5])
        raise Violation(f"{stray.count()} transistor Activ shape{'s' if stray.count() != 1 else ''} not inside "
                        f"the ring: {places}")
    pairs = db.Region(ring).separation_check(devices, 100000, False, db.Metrics.Euclidian)
    nearest = min((e.distance() for e in pairs.each()), default=None)
    if nearest is None:
        print("guard ring: no transistor within 100 um of the ring")
    else:
        print(f"guard ring: nearest transistor Activ {um(nearest)} from the ring")
    print(f"guard ring: all {devices.count()} transistor Activ shapes inside the loop")
    return {"taps": len(shapes), "gates": gates.count(), "contacts": contacts, "width": width, "nearest": nearest}


def main(argv=None):
    return command("guard ring", check, "python -m monodel.layout.guard_ring", __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
