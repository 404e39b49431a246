"""Schematic with the extracted wiring as lumped capacitors."""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from monodel.bench import sweep_run

ROOT = Path(__file__).resolve().parent.parent.parent
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnum]?)[a-z]*$", re.I)
SUPPLIES = ("vdd", "vss", "0")


class LumpedError(ValueError):
    """A netlist that can't be read or a wiring net that has no place in the schematic."""


def value(text):
    """Return a SPICE number (1.5f, 2e-15, 0.3p) in SI units."""
    m = VALUE.match(text.strip())
    if not m:
        raise LumpedError(f"unread value {text!r}")
    scale = 1e6 if m.group(2).lower() == "meg" else SUFFIX[m.group(2).lower()]
    return float(m.group(1)) * scale


def _lines(text):
    """Return the logical lines of a netlist: continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _params(words):
    return {k.lower(): v for k, _, v in (w.partition("=") for w in words if "=" in w)}


def schematic(text, top):
    """Flatten the top subcircuit of a schematic one level a time.

    Return (ports, nets, devices): the top's ports, every flat net (a port or inner net of the top, or
    inst.local for an instance's inner net) and the devices as (model, w, l, gate, [drain, source]).
    """
    subckts, current = {}, None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "lines": []}
        elif head == ".ends":
            current = None
        elif current:
            subckts[current]["lines"].append(words)
    if top.lower() not in subckts:
        raise LumpedError(f"the schematic has no subcircuit {top}")

    nets, devices = set(), []

    def expand(name, mapping, path):
        for words in subckts[name]["lines"]:
            if not words[0].lower().startswith("x"):
                raise LumpedError(f"{name}: only subcircuit instances and kit devices are read, not {words[0]}")
            positional = [w.lower() for w in words[1:] if "=" not in w]
            model, pins = positional[-1], positional[:-1]
            flat = []
            for pin in pins:
                if pin not in mapping:
                    mapping[pin] = f"{path}.{pin}" if path else pin
                    nets.add(mapping[pin])
                flat.append(mapping[pin])
            if model in subckts:
                inner = dict(zip(subckts[model]["ports"], flat))
                if len(inner) != len(subckts[model]["ports"]) or len(flat) != len(subckts[model]["ports"]):
                    raise LumpedError(f"{words[0]}: {len(flat)} pins for {model}'s {len(subckts[model]['ports'])} ports")
                expand(model, inner, f"{path}.{words[0].lower()}" if path else words[0].lower())
            else:
                if len(flat) != 4:
                    raise LumpedError(f"{words[0]}: a kit device needs four pins, not {len(flat)}")
                p = _params(words)
                try:
                    devices.append((model, value(p["w"]), value(p["l"]), flat[1], sorted((flat[0], flat[2]))))
                except KeyError as err:
                    raise LumpedError(f"{words[0]}: no {err.args[0]}") from err

    ports = subckts[top.lower()]["ports"]
    nets.update(ports)
    expand(top.lower(), {p: p for p in ports}, "")
    return ports, nets, devices


def extracted(text):
    """Read a flat extracted netlist: return (groups, devices, caps).

    groups maps each node to its net (nodes joined by wiring resistors share one), devices lists
    (model, w, l, gate net, [drain net, source net]), caps lists (net a, net b, farads).
    """
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    raw_devices, caps, resistors = [], [], 0
    for line in _lines(text):
        words = line.split()
        kind = words[0][0].lower()
        if words[0].startswith("."):
            continue
        if kind == "r":
            find(words[1].lower())
            parent[find(words[1].lower())] = find(words[2].lower())
            resistors += 1
        elif kind == "c":
            caps.append((words[1].lower(), words[2].lower(), value(words[3])))
        elif kind in "xm":
            positional = [w.lower() for w in words[1:] if "=" not in w]
            p = _params(words)
            try:
                raw_devices.append((positional[4], value(p["w"]), value(p["l"]), positional[:4]))
            except (IndexError, KeyError) as err:
                raise LumpedError(f"{words[0]}: unread device line") from err
            for n in positional[:4]:
                find(n)
        else:
            raise LumpedError(f"unread line {line[:60]!r}")
    if not caps and not resistors:
        raise LumpedError("the netlist holds no wiring: is it the extracted one?")
    groups = {n: find(n) for n in list(parent)}
    devices = [(m, w, l, groups[pins[1]], sorted((groups[pins[0]], groups[pins[2]]))) for m, w, l, pins in raw_devices]
    caps = [(groups.get(a, a), groups.get(b, b), f) for a, b, f in caps]
    return groups, devices, caps


def post_layout(text):
    """Return the schematic with pre_layout=0 on every kit device, as the extractor writes it.

    The kit's models add their own estimate of the layout's overlap capacitance when pre_layout is 1,
    its default, so the extracted wiring must not be added on top of it.
    """
    own = {w.split()[1].lower() for w in text.splitlines() if w.lower().startswith(".subckt ")}
    out = []
    for line in text.splitlines():
        words = line.split()
        if out and line.startswith("+") and out[-1].split()[:1] and out[-1].split()[0].lower().startswith("x"):
            raise LumpedError(f"continued instance line {out[-1][:40]!r} is not read")
        if words and words[0].lower().startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            if positional and positional[-1].lower() not in own:
                line = re.sub(r"\s+pre_layout=\S+", "", line) + " pre_layout=0"
        out.append(line)
    return "\n".join(out) + "\n"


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
        (run_dir / ".spiceinit").write_text(sweep_run.spiceinit())
        log = sweep_run.simulate(run_dir)
    except (KeyError, OSError, LumpedError, sweep_run.RunError) as err:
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
