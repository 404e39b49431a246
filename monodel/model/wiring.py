"""Wiring capacitance of the ring's nets."""

import json
from pathlib import Path

from monodel import design as design_mod
from monodel import netlist

# Estimate before a layout exists: wiring per transistor terminal on a net. The first layout of dco_conv
# extracted 0.93 to 1.05 fF per terminal on s0 to s3 (signoff extract at commit 59c1adc).
FF_PER_TERMINAL = 0.95
RING_NETS = ("s0", "s1", "s2", "s3")


class WiringError(ValueError):
    """An extracted netlist or wiring file that can't be read."""


def terminals(d):
    """Count the transistor terminals on each ring net of a design's schematic."""
    def inputs(cell):
        return sum(1 for dev in cell.devices() if dev.g == "in")

    def outputs(cell):
        return sum(1 for dev in cell.devices() if "out" in (dev.d, dev.s))

    # The enable gate's output and the buffer's input sit on s0, the enable gate's input on s3
    return {
        "s0": 2 + inputs(d.coarse) + 2,
        "s1": outputs(d.coarse) + inputs(d.coarse),
        "s2": outputs(d.coarse) + inputs(d.fine),
        "s3": outputs(d.fine) + 2,
    }


def estimated(d):
    return {net: round(FF_PER_TERMINAL * n, 3) for net, n in terminals(d).items()}


def extracted(text, nets=RING_NETS):
    """Return the wiring capacitance in fF on each named net of a flat extracted netlist."""
    try:
        groups, _, caps = netlist.extracted(text)
    except netlist.NetlistError as err:
        raise WiringError(str(err)) from err
    out = {}
    for net in nets:
        roots = {root for node, root in groups.items() if node == net or node.startswith(net + "__")}
        if len(roots) != 1:
            raise WiringError(f"net {net} is {len(roots)} nets in the extracted netlist, not 1")
        root = roots.pop()
        out[net] = round(sum(f for a, b, f in caps if root in (a, b) and a != b) * 1e15, 3)
    return out


def wiring(design_path, extracted_path):
    """Return the wiring term of a design: from its extracted netlist when it exists, else estimated."""
    d = design_mod.load(design_path)
    path = Path(extracted_path)
    if path.exists():
        return {"design": d.name, "source": f"extracted ({path.name})", "nets": extracted(path.read_text())}
    return {"design": d.name, "source": f"estimated, {FF_PER_TERMINAL} fF per terminal", "nets": estimated(d)}


def write(wire, folder):
    path = Path(folder) / f"wiring_{wire['design']}.json"
    doc = {"generator": "Written by `monodel fit` (monodel/model/wiring.py); do not edit.", **wire}
    path.write_text(json.dumps(doc, indent=1) + "\n")
    return path


def load(name, folder):
    path = Path(folder) / f"wiring_{name}.json"
    try:
        doc = json.loads(path.read_text())
        nets = {k: float(doc["nets"][k]) for k in RING_NETS}
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise WiringError(f"{path}: {err}") from err
    return {**doc, "nets": nets}
