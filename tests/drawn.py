"""Draw small test layouts in code: boxes on kit layers, in nm, written as GDS."""

import klayout.db as db

from monodel.kits import ihp_sg13g2 as kit


def write(path, shapes, top="t", dbu=kit.DBU_UM):
    """Write a GDS whose one top cell holds shapes, a dict of kit layer name to boxes (x1, y1, x2, y2) in nm."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    for name, boxes in shapes.items():
        layer = layout.layer(*kit.LAYERS[name])
        for b in boxes:
            cell.shapes(layer).insert(db.Box(*b))
    layout.write(str(path))
    return path


def ring(x1, y1, x2, y2, width=780, gap=None):
    """Return the tap strips of a closed ring; gap=(side, size) cuts that side across its middle by size nm."""
    strips = {"bottom": (x1, y1, x2, y1 + width), "top": (x1, y2 - width, x2, y2),
              "left": (x1, y1 + width, x1 + width, y2 - width), "right": (x2 - width, y1 + width, x2, y2 - width)}
    if not gap:
        return list(strips.values())
    side, size = gap
    a, b, c, d = strips.pop(side)
    if side in ("left", "right"):
        mid = (b + d) // 2
        halves = [(a, b, c, mid), (a, mid + size, c, d)]
    else:
        mid = (a + c) // 2
        halves = [(a, b, mid, d), (mid + size, b, c, d)]
    return list(strips.values()) + halves


def contacts(boxes, size=160):
    """Return one contact square at the centre of each box."""
    return [((a + c) // 2 - size // 2, (b + d) // 2 - size // 2, (a + c) // 2 + size // 2, (b + d) // 2 + size // 2)
            for a, b, c, d in boxes]


def transistor(x, y, w=1000, l=130):
    """Return Activ and GatPoly boxes of one transistor with its gate at (x, y), in nm."""
    return {"activ": [(x - 400, y, x + 400 + l, y + w)], "gatpoly": [(x, y - 180, x + l, y + w + 180)]}


def merge(*parts):
    """Join dicts of layer to boxes."""
    out = {}
    for part in parts:
        for name, boxes in part.items():
            out.setdefault(name, []).extend(boxes)
    return out
