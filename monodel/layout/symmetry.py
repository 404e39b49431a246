"""Weight centroids and row-end dummies."""

import argparse
import json
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from monodel.kits import ihp_sg13g2 as kit
from monodel.layout.gdsfile import Unreadable, Violation, outcome, read_top
from monodel.layout.run import report_path

ACTIV = kit.LAYERS["activ"]
METAL1 = kit.LAYERS["metal1"]
DBU_UM = kit.DBU_UM
GRID = round(kit.GRID_UM / kit.DBU_UM)
DELAY_CELLS = ("x1", "x2", "x3")
BRANCH = re.compile(r"^(x\d+)_x[pn][is](\d+)_(\d+)$")


@dataclass
class Instance:
    """A transistor PCell instance in the top cell, boxes in nm as (left, bottom, right, top)."""

    cell: str
    kind: str
    x: int
    y: int
    activ: tuple
    stripes: list


def _is_box(value):
    return (isinstance(value, list) and len(value) == 4 and all(type(v) is int for v in value)
            and value[0] < value[2] and value[1] < value[3])


def read_report(path):
    """Return the report's devices, each with name, kind, x, y, activ and stripes."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise Unreadable(f"{path}: no device report; draw the layout first") from None
    except (OSError, ValueError) as e:
        raise Unreadable(f"{path}: {e}") from None
    if not isinstance(data, dict) or data.get("dbu_um") != DBU_UM:
        raise Unreadable(f"{path}: no dbu_um of {DBU_UM}")
    devices = data.get("devices")
    if not isinstance(devices, list) or not devices:
        raise Unreadable(f"{path}: no device list")
    names = set()
    for i, d in enumerate(devices):
        ok = (isinstance(d, dict) and isinstance(d.get("name"), str) and d.get("kind") in ("p", "n")
              and type(d.get("x")) is int and type(d.get("y")) is int and _is_box(d.get("activ"))
              and isinstance(d.get("stripes"), list) and len(d["stripes"]) >= 2 and all(map(_is_box, d["stripes"])))
        if not ok:
            raise Unreadable(f"{path}: device entry {i} is garbled: {d!r}")
        if d["name"] in names:
            raise Unreadable(f"{path}: device {d['name']} is listed twice")
        names.add(d["name"])
    return devices


def _edges(b):
    return (b.left, b.bottom, b.right, b.top)


def read_instances(gds):
    """Return the nmos and pmos PCell instances of the GDS's top cell with their Activ box and Metal1 stripes."""
    layout, top = read_top(gds)
    activ, metal1 = layout.find_layer(*ACTIV), layout.find_layer(*METAL1)
    if activ is None or metal1 is None:
        raise Unreadable(f"{gds}: no Activ or no Metal1 layer")
    out = []
    for inst in top.each_inst():
        name = inst.cell.name
        if not name.startswith(("nmos", "pmos")):
            continue
        if inst.is_regular_array():
            raise Unreadable(f"{gds}: {name} is placed as an array")
        trans = inst.cplx_trans
        boxes = {_edges(s.shape().bbox().transformed(trans * s.trans())) for s in inst.cell.begin_shapes_rec(metal1)}
        box = inst.cell.bbox_per_layer(activ)
        if box.empty() or len(boxes) < 2:
            raise Unreadable(f"{gds}: {name} at {trans.disp} has no Activ or fewer than two Metal1 stripes")
        out.append(Instance(name, name[0], trans.disp.x, trans.disp.y, _edges(box.transformed(trans)),
                            sorted(boxes)))
    if not out:
        raise Unreadable(f"{gds}: no nmos or pmos instances")
    return out


def match(devices, instances):
    """Pair each report entry with the instance of its kind at its origin; return {name: Instance}."""
    free = {(i.kind, i.x, i.y): i for i in instances}
    if len(free) != len(instances):
        raise Unreadable("two transistor instances share one origin")
    out = {}
    for d in devices:
        inst = free.pop((d["kind"], d["x"], d["y"]), None)
        if inst is None:
            raise Unreadable(f"report entry {d['name']} has no {d['kind']}mos instance at ({d['x']}, {d['y']})")
        if list(inst.activ) != d["activ"]:
            raise Unreadable(f"report entry {d['name']} gives Activ {d['activ']}, the GDS has {list(inst.activ)}")
        out[d["name"]] = inst
    if free:
        extra = ", ".join(f"{i.cell} at ({i.x}, {i.y})" for i in free.values())
        raise Unreadable(f"instances missing from the report: {extra}")
    return out


def _nm(dbu):
    return f"{dbu:.1f} nm"


def _centre(box):
    return (box[0] + box[2]) / 2


def check_centroids(devices):
    """Check that each weight's centroid, the mean x-centre of its devices' Activ boxes, lies within one
    finger pitch of its delay cell's centre line; return {cell: (line, pitch, {bit: offset})} in nm.

    The pitch is the median distance between the Activ span midpoints of neighbouring fingers. A weight of
    two fingers must sit on the line itself, as its fingers mirror each other; otherwise two split weights
    could trade fingers and still pass."""
    out, bad = {}, []
    for cell in DELAY_CELLS:
        fingers = {}
        for d in devices:
            m = BRANCH.match(d["name"])
            if m and m.group(1) == cell:
                fingers.setdefault((int(m.group(2)), int(m.group(3))), []).append(d["activ"])
        if len(fingers) < 2:
            raise Violation(f"{cell}: {len(fingers)} branch fingers in the report; need two or more for a pitch")
        bits = sorted({bit for bit, _ in fingers})
        if bits != list(range(len(bits))):
            raise Violation(f"{cell}: branch bits {bits} are not 0 to {len(bits) - 1}")

        # Find centre line and pitch
        boxes = [b for f in fingers.values() for b in f]
        line = (min(b[0] for b in boxes) + max(b[2] for b in boxes)) / 2
        spans = sorted((min(b[0] for b in f) + max(b[2] for b in f)) / 2 for f in fingers.values())
        steps = [b - a for a, b in zip(spans, spans[1:])]
        pitch = statistics.median(steps)
        print(f"centroids: {cell} centre line at {_nm(line)}, finger pitch {_nm(pitch)} "
              f"(median of {len(steps)} neighbour distances, {_nm(min(steps))} to {_nm(max(steps))})")

        # Measure each weight
        offsets = {}
        for bit in bits:
            count = sum(1 for b, _ in fingers if b == bit)
            activ = [box for (b, _), f in fingers.items() if b == bit for box in f]
            offset = offsets[bit] = sum(map(_centre, activ)) / len(activ) - line
            limit = (pitch if count == 1 else 0) + GRID
            ok = abs(offset) <= limit
            print(f"centroids: {cell} b{bit} ({count} finger{'s' if count > 1 else ''}) offset {_nm(offset)}, "
                  f"{abs(offset) / pitch:.2f} pitch, limit {_nm(limit)} {'ok' if ok else 'TOO FAR'}")
            if not ok:
                bad.append(f"{cell} b{bit} sits {_nm(offset)} from the centre line, limit {_nm(limit)}")
        far = max(offsets, key=lambda b: abs(offsets[b]))
        print(f"centroids: {cell} largest offset {_nm(abs(offsets[far]))} (b{far}) against pitch {_nm(pitch)}")
        out[cell] = (line, pitch, offsets)
    if bad:
        raise Violation("; ".join(bad))
    return out


def _overlap(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])


def check_row_ends(named):
    """Check that each row ends in a dummy sharing its inner stripe and diffusion with the end device.

    named maps report names to GDS instances; names starting with 'dummy' are dummies.
    Return {(kind, side): (dummy, device, shared stripe)}."""
    out, bad = {}, []
    for kind in ("p", "n"):
        row = sorted(((i, name) for name, i in named.items() if i.kind == kind), key=lambda t: _centre(t[0].activ))
        if len(row) < 3:
            raise Violation(f"{kind} row has {len(row)} instances; need a device between two dummies")
        for side, (dummy, dname), (device, name) in (("left", row[0], row[1]), ("right", row[-1], row[-2])):
            if not dname.startswith("dummy") or name.startswith("dummy"):
                bad.append(f"{kind} row {side} end: {dname} then {name}, expected a dummy then a device")
                continue
            inner, outer = (dummy.stripes[-1], device.stripes[0]) if side == "left" else (dummy.stripes[0], device.stripes[-1])
            dx, dy = _overlap(dummy.activ, device.activ)
            shared = inner[0] == outer[0] and inner[2] == outer[2]
            ok = shared and dx > 0 and dy > 0
            print(f"row ends: {kind} {side}: {dname} inner Metal1 x {_nm(inner[0])} to {_nm(inner[2])}, "
                  f"{name} outer x {_nm(outer[0])} to {_nm(outer[2])}, Activ overlap {_nm(max(dx, 0))} "
                  f"{'shared' if ok else 'NOT SHARED'}")
            if not shared:
                bad.append(f"{dname} stripe x {inner[0]} to {inner[2]} nm is not {name}'s stripe x {outer[0]} to {outer[2]} nm")
            elif not ok:
                bad.append(f"{dname} Activ does not overlap {name}'s")
            out[(kind, side)] = (dname, name, inner)
    if bad:
        raise Violation("; ".join(bad))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.layout.symmetry", description=__doc__)
    parser.add_argument("gds", help="the drawn GDS; its device report NAME.devices.json sits beside it")
    parser.add_argument("--check", choices=("centroids", "row-ends", "both"), default="both")
    args = parser.parse_args(argv)

    def work():
        instances = read_instances(args.gds)
        devices = read_report(report_path(args.gds))
        named = match(devices, instances)
        if args.check in ("centroids", "both"):
            check_centroids(devices)
        if args.check in ("row-ends", "both"):
            check_row_ends(named)

    return outcome("symmetry", work, args.gds)


if __name__ == "__main__":
    sys.exit(main())
