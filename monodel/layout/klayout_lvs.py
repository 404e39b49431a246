"""The kit's KLayout LVS deck on a block: its reference netlist and its verdict.

The deck extracts the taps as devices (ptap1 from the tie to the substrate, ntap1 from the tie to the
NWell), puts each transistor's body on the substrate or well net, and keeps the row-end dummies. The
reference is therefore the rendered schematic, flattened, with the NMOS bodies on a substrate net and the
PMOS bodies on a well net, plus the dummies from the layout's device report (every pin on its rail) and
one ptap1 and one ntap1 whose area and perimeter are measured from the GDS. The deck's script exits 0
on a mismatch too, so the verdict is read from its log. Exit 0 on a match, 1 on a mismatch, 2 where the
deck cannot run or its log gives no verdict."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from monodel.kits import ihp_sg13g2 as kit
from monodel.layout.gdsfile import Unreadable, Violation, outcome

MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
SUBSTRATE = "lvs_substrate"
WELL = "lvs_well"
TRANSISTORS = {kit.NMOS: "n", kit.PMOS: "p"}


@dataclass
class Transistor:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: list


def read_subckts(text):
    """Return {name: (pins, element lines)} of a SPICE text, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Unreadable(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise Unreadable(f"nested or nameless .subckt: {line!r}")
            current = words[1]
            subckts[current] = (words[2:], [])
        elif head == ".ends":
            if current is None:
                raise Unreadable(f".ends outside a .subckt: {line!r}")
            current = None
        elif current is not None:
            if not head.startswith("x"):
                raise Unreadable(f"{current}: only x elements are read, not {line!r}")
            subckts[current][1].append(line)
    if current is not None:
        raise Unreadable(f".subckt {current} has no .ends")
    return subckts


def flatten(subckts, top):
    """Return the top's pins and its transistors, flattened, inner nets named by instance path."""
    if top not in subckts:
        raise Unreadable(f"no .subckt {top}")
    out = []

    def walk(name, nets, path, depth):
        if depth > 20:
            raise Unreadable(f"{name}: instances nested over 20 deep")
        pins, lines = subckts[name]
        for line in lines:
            words = line.split()
            nodes = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            if len(nodes) < 2:
                raise Unreadable(f"{name}: element with no nodes or model: {line!r}")
            model, nodes = nodes[-1], nodes[:-1]
            here = [nets.get(n, f"{path}{n}") for n in nodes]
            inst = f"{path}{words[0]}"
            if model in TRANSISTORS:
                if len(here) != 4:
                    raise Unreadable(f"{name}: transistor {words[0]} has {len(here)} nodes, expected 4")
                out.append(Transistor(inst, *here, model, params))
            elif model in subckts:
                sub_pins = subckts[model][0]
                if len(sub_pins) != len(here):
                    raise Unreadable(f"{name}: {words[0]} gives {len(here)} nodes to {model} of {len(sub_pins)} pins")
                walk(model, dict(zip(sub_pins, here)), f"{inst}.", depth + 1)
            else:
                raise Unreadable(f"{name}: {words[0]} instantiates {model}, which is neither a .subckt nor a kit transistor")

    pins = subckts[top][0]
    walk(top, {p: p for p in pins}, "", 0)
    if not out:
        raise Unreadable(f"{top} holds no transistor")
    return pins, out


def tap_sizes(gds):
    """Return {"ptap1": (area um2, perimeter um), "ntap1": (...)} of the ties in a GDS, as the deck measures them."""
    from monodel.layout.gdsfile import read_top, region

    layout, top = read_top(gds)
    activ, psd, nwell = (region(layout, top, n) for n in ("activ", "psd", "nwell"))
    ties = {"ptap1": (activ & psd) - nwell, "ntap1": (activ - psd) & nwell}
    out = {}
    for model, tie in ties.items():
        if tie.is_empty():
            raise Unreadable(f"{gds}: no {model} tie")
        out[model] = (tie.area() * kit.DBU_UM ** 2, tie.perimeter() * kit.DBU_UM)
    return out


def reference(schematic_text, top, devices, taps):
    """Return the deck's reference netlist: the flattened schematic, the dummies and the taps."""
    pins, transistors = flatten(read_subckts(schematic_text), top)
    bodies = {kind: {t.b for t in transistors if TRANSISTORS[t.model] == kind} for kind in ("n", "p")}
    for kind, nets in bodies.items():
        if len(nets) != 1:
            raise Unreadable(f"{top}: {kind}mos bodies on {sorted(nets)}; the writer takes one body net for each kind")
    ground, supply = bodies["n"].pop(), bodies["p"].pop()
    used = {n for t in transistors for n in (t.d, t.g, t.s, t.b)}
    for net in (SUBSTRATE, WELL):
        if net in used:
            raise Unreadable(f"{top} already has a net {net}")
    body = {ground: SUBSTRATE, supply: WELL}
    rail = {"n": (ground, kit.NMOS, SUBSTRATE), "p": (supply, kit.PMOS, WELL)}

    lines = [f"* {top}: reference for the kit's KLayout LVS deck",
             "* Generated by monodel.layout.klayout_lvs from the rendered schematic, the device report and the GDS.",
             f".SUBCKT {top} {' '.join(pins)}"]
    for t in transistors:
        lines.append(f"M{t.name} {t.d} {t.g} {t.s} {body[t.b]} {t.model} {' '.join(t.params)}")
    dummies = [d for d in devices if d["name"].startswith("dummy")]
    for d in dummies:
        net, model, bulk = rail[d["kind"]]
        lines.append(f"M{d['name']} {net} {net} {net} {bulk} {model} w={d['w_um']:g}u l={d['l_um']:g}u")
    for model, (tie_net, well_net) in (("ptap1", (ground, SUBSTRATE)), ("ntap1", (supply, WELL))):
        area, perimeter = taps[model]
        lines.append(f"R{model} {tie_net} {well_net} {model} A={area:.6f}p P={perimeter:.6f}u")
    lines.append(f".ENDS {top}")
    print(f"klayout lvs: reference {top}: {len(transistors)} transistors, {len(dummies)} dummies, "
          f"ptap1 A={taps['ptap1'][0]:.3f} um2 P={taps['ptap1'][1]:.3f} um, "
          f"ntap1 A={taps['ntap1'][0]:.3f} um2 P={taps['ntap1'][1]:.3f} um")
    return "\n".join(lines) + "\n"


def read_devices(path):
    """Return the device report's entries; each needs name, kind, w_um and l_um."""
    try:
        data = json.loads(Path(path).read_text())
        devices = data["devices"]
        for d in devices:
            if d["kind"] not in ("n", "p") or not isinstance(d["name"], str) or float(d["w_um"]) <= 0 or float(d["l_um"]) <= 0:
                raise ValueError(f"entry {d!r}")
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise Unreadable(f"{path}: device report unreadable: {e}") from None
    return devices


def verdict(log_text):
    """Return True on the deck's match line, False on its mismatch line; raise where it gives neither or both."""
    match = any(MATCH in line for line in log_text.splitlines())
    mismatch = any(MISMATCH in line for line in log_text.splitlines())
    if match == mismatch:
        raise Unreadable("the deck's log gives " + ("both verdicts" if match else "no verdict"))
    return match


def summary(lvsdb, limit=10):
    """Print matched counts and the first unmatched nets and devices of the deck's database."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    for pair in xref.each_circuit_pair():
        a, b = pair.first(), pair.second()
        name = (a or b).name
        nets = list(xref.each_net_pair(pair))
        devices = list(xref.each_device_pair(pair))
        bad_nets = [n for n in nets if n.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)]
        bad_devices = [d for d in devices if d.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)]
        print(f"klayout lvs: circuit {name}: layout {a.name if a else None}, reference {b.name if b else None}, "
              f"{len(devices) - len(bad_devices)} of {len(devices)} devices and {len(nets) - len(bad_nets)} of "
              f"{len(nets)} nets paired")
        for n in bad_nets[:limit]:
            print(f"klayout lvs:   net layout {n.first().expanded_name() if n.first() else '-'}, "
                  f"reference {n.second().expanded_name() if n.second() else '-'}")
        for d in bad_devices[:limit]:
            print(f"klayout lvs:   device layout {d.first().expanded_name() if d.first() else '-'}, "
                  f"reference {d.second().expanded_name() if d.second() else '-'}")


def run(gds, schematic, top, out):
    """Write the reference, run the deck in out/run and raise Violation on a mismatch."""
    gds, out = Path(gds).resolve(), Path(out).resolve()
    deck = kit.klayout_path() / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise Unreadable(f"no LVS deck at {deck}")
    if shutil.which("klayout") is None:
        raise Unreadable("klayout is not on PATH")
    from monodel.layout.run import report_path

    try:
        text = Path(schematic).read_text()
    except OSError as e:
        raise Unreadable(f"{schematic}: {e}") from None
    cdl = out / f"{top}.cdl"
    out.mkdir(parents=True, exist_ok=True)
    cdl.write_text(reference(text, top, read_devices(report_path(gds)), tap_sizes(gds)))
    print(f"klayout lvs: wrote {cdl}")
    run_dir = out / "run"
    shutil.rmtree(run_dir, ignore_errors=True)
    cmd = [sys.executable, str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={run_dir}",
           f"--topcell={top}", "--run_mode=deep"]
    print("klayout lvs: " + " ".join(cmd))
    with tempfile.TemporaryDirectory(prefix="monodel-lvs-") as tmp:
        result = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, TMPDIR=tmp))
    (out / "deck.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Unreadable(f"the deck exited {result.returncode}; see {out / 'deck.txt'}")
    log = run_dir / f"{top}.log"
    if not log.is_file():
        raise Unreadable(f"the deck wrote no log {log}")
    match = verdict(log.read_text())
    lvsdb = run_dir / f"{top}.lvsdb"
    if not lvsdb.is_file():
        raise Unreadable(f"the deck wrote no database {lvsdb}")
    summary(lvsdb)
    if not match:
        raise Violation(f"the netlists do not match ({gds} against {schematic})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.layout.klayout_lvs", description=__doc__)
    parser.add_argument("gds", help="the drawn GDS; its device report NAME.devices.json sits beside it")
    parser.add_argument("--schematic", required=True, help="the rendered schematic netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True, help="folder for the reference and the deck's run")
    args = parser.parse_args(argv)
    return outcome("klayout lvs", lambda: run(args.gds, args.schematic, args.top, args.out),
                   f"{args.gds} matches {args.schematic}")


if __name__ == "__main__":
    sys.exit(main())
