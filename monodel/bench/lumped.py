"""Schematic with the extracted wiring as lumped capacitors."""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from monodel import spice
from monodel.bench import sweep_run
from monodel.netlist import NetlistError, extracted, post_layout, schematic

ROOT = Path(__file__).resolve().parent.parent.parent
SUPPLIES = ("vdd", "vss", "0")


class LumpedError(NetlistError):
    """A wiring net that has no place in the schematic."""


def _base(node):
    """Return a node's schematic name as the extractor writes it: x1/n becomes x1_n, pieces carry __."""
    return None if node.startswith("net_") else node.split("__")[0]


def _flat_name(name, nets):
    """Match an extractor's name (x1_pm0_0) to a flat schematic net (x1.pm0_0); None when none matches."""
    if name in nets:
        return name
    for net in nets:
        if net.replace(".", "_") == name:
            return net
    return None


def _signature(net, devices, names):
    """Return the devices on a net's drain or source side as (model, w, l, gate), sorted."""
    out = []
    for model, w, l, gate, ends in devices:
        for end in ends:
            if end == net:
                out.append((model, round(w * 1e9), round(l * 1e9), names.get(gate)))
    return tuple(sorted(out))


def match(nets, sch_devices, groups, ext_devices):
    """Return {extracted net: flat schematic net}: by name, then unnamed nets by the devices on them."""
    members = defaultdict(list)
    for node, group in groups.items():
        members[group].append(node)
    names, unnamed = {}, []
    for group, nodes in members.items():
        found = {_flat_name(b, nets) for b in map(_base, nodes) if b}
        found.discard(None)
        if len(found) > 1:
            raise LumpedError(f"one extracted net carries the schematic nets {sorted(found)}")
        if found:
            names[group] = found.pop()
        elif any(_base(n) for n in nodes):
            raise LumpedError(f"extracted net {sorted(nodes)[0]} has no schematic net of its name")
        else:
            unnamed.append(group)

    # Unnamed nets: the schematic's unclaimed nets with the same devices on them, taken in order
    identity = {n: n for n in nets}
    free = defaultdict(list)
    claimed = set(names.values())
    for net in sorted(nets):
        if net not in claimed:
            free[_signature(net, sch_devices, identity)].append(net)
    for group in sorted(unnamed):
        sig = _signature(group, ext_devices, names)
        if not free.get(sig):
            raise LumpedError(f"extracted net {group} matches no schematic net by its devices {sig}")
        names[group] = free[sig].pop(0)
    return names


def lump(caps, names):
    """Return {flat net: farads}: each capacitor to ground on both of its nets, supplies left out."""
    total = defaultdict(float)
    for a, b, farads in caps:
        for net in (a, b):
            flat = names.get(net, net if net in SUPPLIES else None)
            if flat is None:
                raise LumpedError(f"capacitor on net {net}, which has no schematic net")
            if flat in SUPPLIES:
                continue
            total[flat] += farads
    return dict(total)


def lines(totals, ports, instance="xdut"):
    """Return capacitor lines for the deck, one a net: a port on the bench's node, an inner net under the instance."""
    out = []
    for k, (flat, farads) in enumerate(sorted(totals.items())):
        where = flat if flat in ports else f"{instance}.{flat}"
        out.append(f"clump{k} {where} 0 {farads * 1e15:.4f}f")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.lumped", description=__doc__)
    parser.add_argument("--bench", default="benches/probe.sp", help="deck to run on the lumped schematic")
    parser.add_argument("--cell", default="dco_conv", help="the block")
    parser.add_argument("--schematic", default=None, help="schematic netlist (default: cells/CELL.spice)")
    args = parser.parse_args(argv)

    try:
        cell = args.cell
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        wiring = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        source = Path(args.schematic or ROOT / "cells" / f"{cell}.spice").read_text()
        body = (ROOT / args.bench).read_text()
        params = {k: os.environ[f"SIGNOFF_{k.upper()}"] for k in ("c", "f") if f"SIGNOFF_{k.upper()}" in os.environ}

        ports, nets, sch_devices = schematic(source, cell)
        groups, ext_devices, caps = extracted(wiring)
        names = match(nets, sch_devices, groups, ext_devices)
        totals = lump(caps, names)
        netlist = run_dir / "lumped.spice"
        netlist.write_text(post_layout(source).rstrip() + "\n\n* Extracted wiring, lumped to ground\n"
                           + "\n".join(lines(totals, ports)) + "\n")
        print(f"lumped: {len(caps)} capacitors, {sum(totals.values()) * 1e15:.1f} fF on {len(totals)} nets of "
              f"{len(nets)}, {sum(1 for g in names if _base(g) is None)} of them matched by their devices", flush=True)

        (run_dir / "run.sp").write_text(sweep_run.deck(body, header, netlist, params))
        (run_dir / ".spiceinit").write_text(spice.spiceinit())
        log = spice.simulate(run_dir)
    except (KeyError, OSError, NetlistError, spice.RunError) as err:
        print(f"lumped: failed: {err}", file=sys.stderr)
        return 1
    figures = re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)
    if not figures:
        print("lumped: failed: the bench printed no figure", file=sys.stderr)
        return 1
    for name, text in figures:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
