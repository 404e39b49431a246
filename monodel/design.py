"""Design files and their device lists."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from monodel import kits

ORDERS = ("switch_out", "switch_rail")
# Code bits a design may have, coarse and fine together (1024 or 2048 codes)
BIT_COUNTS = (10, 11)


class DesignError(ValueError):
    """A design file that can't be built."""


@dataclass
class Device:
    """One transistor finger: kind 'p' or 'n', nets as (drain, gate, source)."""

    name: str
    kind: str
    w: float
    l: float
    d: str
    g: str
    s: str


@dataclass
class Branch:
    """One binary-weighted branch of a delay cell."""

    bit: int
    weight: int
    on: str
    off: str
    fingers: int
    wp: float
    wn: float
    l: float
    lsw: float


@dataclass
class DelayCell:
    """A delay cell: a fixed inverter in parallel with switched branches."""

    name: str
    code: str
    code_bar: str
    bits: int
    order: str
    fixed: dict
    branches: list = field(default_factory=list)

    @property
    def ports(self):
        on = [b.on for b in reversed(self.branches)]
        off = [b.off for b in reversed(self.branches)]
        return ["in", "out", *on, *off, "vdd", "vss"]

    def devices(self):
        """Return the devices in drawing order: the fixed inverter, then each branch finger."""
        devs = [
            Device("xp0", "p", self.fixed["wp"], self.fixed["l"], "out", "in", "vdd"),
            Device("xn0", "n", self.fixed["wn"], self.fixed["l"], "out", "in", "vss"),
        ]
        for b in self.branches:
            devs.extend(branch_devices(b, self.order))
        return devs


@dataclass
class Gate:
    """The enable gate or an inverter of the buffer."""

    name: str
    wp: float
    wn: float
    l: float


@dataclass
class Design:
    """A sized ring and everything drawn from it."""

    name: str
    ring: str
    kit: object
    nc: int
    nf: int
    coarse: DelayCell
    fine: DelayCell
    and2: Gate
    buffer: list
    notes: str
    source: str
    max_finger: float

    @property
    def ports(self):
        c = [f"C{i}" for i in reversed(range(self.nc))]
        cb = [f"CB{i}" for i in reversed(range(self.nc))]
        f = [f"F{i}" for i in reversed(range(self.nf))]
        fb = [f"FB{i}" for i in reversed(range(self.nf))]
        return ["VDD", "VSS", "EN", *c, *cb, *f, *fb, "OUT"]

    @property
    def transistors(self):
        """Count the schematic's transistors: two coarse cells, the fine cell, the enable gate (6) and the buffer."""
        return 2 * len(self.coarse.devices()) + len(self.fine.devices()) + 6 + 2 * len(self.buffer)

    @property
    def probed_nets(self):
        """Inner nets that the benches probe, labelled in the top cell."""
        return ["s0", "s1", "s2", "s3"]

    @property
    def code_pins(self):
        """Code pins in port order: C, CB, F, FB, each most significant bit first."""
        return [p for p in self.ports if p.startswith(("C", "F"))]

    @property
    def sweep_nets(self):
        """Return the sweep's clocking net (the fine stage's output) and the next controlled stage's output."""
        return "s3", "s1"

    def cell_name(self, part):
        return f"{self.name}_{part}"


def branch_devices(b, order):
    """Return the series stacks of one branch, finger by finger, rail side first."""
    devs = []
    for f in range(b.fingers):
        tag = f"{b.bit}_{f}"
        wp = round(b.wp / b.fingers, 6)
        wn = round(b.wn / b.fingers, 6)
        pm, nm = f"pm{tag}", f"nm{tag}"
        if order == "switch_out":
            devs += [
                Device(f"xpi{tag}", "p", wp, b.l, pm, "in", "vdd"),
                Device(f"xps{tag}", "p", wp, b.lsw, "out", b.off, pm),
                Device(f"xni{tag}", "n", wn, b.l, nm, "in", "vss"),
                Device(f"xns{tag}", "n", wn, b.lsw, "out", b.on, nm),
            ]
        else:
            devs += [
                Device(f"xps{tag}", "p", wp, b.lsw, pm, b.off, "vdd"),
                Device(f"xpi{tag}", "p", wp, b.l, "out", "in", pm),
                Device(f"xns{tag}", "n", wn, b.lsw, nm, b.on, "vss"),
                Device(f"xni{tag}", "n", wn, b.l, "out", "in", nm),
            ]
    return devs


def _width(kit, w, trim, fingers):
    """Return a weight's width; a trimmed finger is rounded to 10 nm under the narrow limit, else to the grid."""
    if trim == 1.0:
        return round(w, 6)
    finger = w * trim / fingers
    if finger < kit.NARROW_FINGER_UM:
        step = kit.NARROW_FINGER_STEP_UM
        finger = round(finger / step) * step
    else:
        finger = kit.snap(finger)
    return round(fingers * finger, 6)


def _finger_width(kit, w):
    if w < kit.NARROW_FINGER_UM:
        step = kit.NARROW_FINGER_STEP_UM
        return abs(w / step - round(w / step)) < 1e-6
    return kit.on_grid(w)


def _delay_cell(kit, name, table, bits, code, code_bar, max_finger, where):
    for key in ("order", "fixed", "unit", "two_fingers_from"):
        if key not in table:
            raise DesignError(f"{where}: missing key {key!r}")
    order = table["order"]
    if order not in ORDERS:
        raise DesignError(f"{where}: order {order!r} is not one of {ORDERS}")
    fixed = {k: float(table["fixed"][k]) for k in ("wp", "wn", "l")}
    unit = {k: float(table["unit"][k]) for k in ("wp", "wn", "l", "lsw")}
    split = int(table["two_fingers_from"])
    if not 0 <= split <= bits:
        raise DesignError(f"{where}: two_fingers_from {split} is not a bit from 0 to {bits}")
    trim = [float(x) for x in table.get("trim", [1.0] * bits)]
    if len(trim) != bits or not all(0.5 <= x <= 1.5 for x in trim):
        raise DesignError(f"{where}: trim needs {bits} factors from 0.5 to 1.5, not {table.get('trim')}")
    cell = DelayCell(name, code, code_bar, bits, order, fixed)
    for bit in range(bits):
        weight = 1 << bit
        fingers = 2 if bit >= split else 1
        wp, wn = (_width(kit, unit[k] * weight, trim[bit], fingers) for k in ("wp", "wn"))
        if max(wp, wn) / fingers > max_finger + 1e-9:
            raise DesignError(f"{where}: bit {bit} has a finger wider than {max_finger} um")
        cell.branches.append(
            Branch(bit, weight, f"{code}{bit}", f"{code_bar}{bit}", fingers, wp, wn, unit["l"], unit["lsw"])
        )
    for dev in cell.devices():
        _check_device(kit, dev, where)
    return cell


def _check_device(kit, dev, where):
    if dev.w < kit.W_MIN_UM - 1e-9 or dev.l < kit.L_MIN_UM - 1e-9:
        raise DesignError(f"{where}: {dev.name} is {dev.w} by {dev.l} um, under the kit's minimum")
    if not _finger_width(kit, dev.w) or not kit.on_grid(dev.l):
        raise DesignError(f"{where}: {dev.name} is {dev.w} by {dev.l} um, off the kit's grid")


def _gate(kit, name, table, where):
    for key in ("wp", "wn", "l"):
        if key not in table:
            raise DesignError(f"{where}: missing key {key!r}")
    gate = Gate(name, float(table["wp"]), float(table["wn"]), float(table["l"]))
    _check_device(kit, Device(name + "p", "p", gate.wp, gate.l, "", "", ""), where)
    _check_device(kit, Device(name + "n", "n", gate.wn, gate.l, "", "", ""), where)
    return gate


def load(path):
    """Read a design file and return its Design; raise DesignError on a file that can't be built."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DesignError(f"{path}: {err}") from err
    return parse(data, path)


def parse(data, path):
    """Return the Design of a design file's tables; path names it in errors and in the netlists' headers."""
    try:
        head = data["design"]
        name, ring, nc, nf = head["name"], head["ring"], int(head["nc"]), int(head["nf"])
        kit_name = head["kit"]
        max_finger = float(head["max_finger_um"])
    except KeyError as err:
        raise DesignError(f"{path}: missing key {err}") from err
    try:
        kit = kits.get(kit_name)
    except KeyError as err:
        raise DesignError(f"{path}: {err.args[0]}") from err
    if ring != "conv":
        raise DesignError(f"{path}: ring {ring!r} is not built yet; only 'conv' is")
    if nc + nf not in BIT_COUNTS or nc < 1 or nf < 1:
        raise DesignError(f"{path}: {nc} + {nf} = {nc + nf} code bits; nc + nf must be 10 or 11")
    for key in ("coarse", "fine", "and2", "buffer"):
        if key not in data:
            raise DesignError(f"{path}: missing table [{key}]")
    coarse = _delay_cell(kit, f"{name}_dsc_coarse", data["coarse"], nc, "c", "cb", max_finger, f"{path} [coarse]")
    fine = _delay_cell(kit, f"{name}_dsc_fine", data["fine"], nf, "f", "fb", max_finger, f"{path} [fine]")
    and2 = _gate(kit, f"{name}_and2", data["and2"], f"{path} [and2]")
    if len(data["buffer"]) != 2:
        raise DesignError(f"{path}: the buffer has {len(data['buffer'])} inverters, not 2")
    buffer = [_gate(kit, f"{name}_buf{i}", t, f"{path} [[buffer]] {i}") for i, t in enumerate(data["buffer"])]
    notes = data.get("notes", {}).get("text", "")
    return Design(name, ring, kit, nc, nf, coarse, fine, and2, buffer, notes, str(path), max_finger)
