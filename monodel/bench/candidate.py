"""Drawn and extracted candidate for the sizer's check."""

import argparse
import os
import resource
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

from monodel import design as design_mod
from monodel import netlist, render, verify
from monodel.bench import precheck
from monodel.model import wiring

ROOT = render.ROOT
DIFFUSION = ("as", "ad", "ps", "pd")


class CandidateError(ValueError):
    """A candidate that can't be drawn or extracted, or an extraction that can't be read."""


def cpu_seconds():
    """Return the CPU seconds of every finished child process so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def _step(name, cmd, log):
    """Run one step of the layout generator; fail naming the step."""
    log(f"candidate: {name}: {' '.join(str(c) for c in cmd)}")
    before = cpu_seconds()
    result = subprocess.run([str(c) for c in cmd], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        said = (result.stdout + result.stderr).strip()[-800:]
        raise CandidateError(f"{name} failed ({result.returncode}): {said}")
    log(f"candidate: {name} done, cpu_s = {cpu_seconds() - before:.1f}")


def draw_and_extract(design_path, build_dir, log=print):
    """Render, lay out and extract a design under build_dir; return the extracted netlist's path."""
    d = design_mod.load(design_path)
    build = Path(build_dir).resolve()
    source = Path(design_path).resolve()
    _step("render", [sys.executable, "-m", "monodel", "render", source, "--build", build], log)
    _step("layout", [sys.executable, "-m", "monodel", "layout", source, "--build", build], log)

    # Extract as monodel verify does; a build outside the project's gets a configuration that reads its layout
    before = cpu_seconds()
    try:
        path = verify.extract(d, build, verify.CONFIG)
    except (verify.VerifyError, OSError) as err:
        raise CandidateError(f"extract failed: {err}") from err
    log(f"candidate: extract done, cpu_s = {cpu_seconds() - before:.1f}, wrote {path}")
    return path


def _nm(value):
    return round(value * 1e9)


def schematic_devices(text, top):
    """Flatten a rendered netlist; return its kit devices as dicts with the subcircuit, instance and flat nets.

    Flat nets are lower case: a top port or inner net by its name, an instance's inner net as x1.pm0_0.
    """
    cells, current = {}, None
    for line in netlist.logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "lines": []}
        elif head == ".ends":
            current = None
        elif current:
            cells[current]["lines"].append(words)
    if top.lower() not in cells:
        raise CandidateError(f"the schematic has no subcircuit {top}")

    out = []

    def expand(cell, nets, path):
        for words in cells[cell]["lines"]:
            name = words[0].lower()
            if not name.startswith("x"):
                raise CandidateError(f"{cell}: only subcircuit instances and kit devices are read, not {words[0]}")
            positional = [w.lower() for w in words[1:] if "=" not in w]
            model, pins = positional[-1], positional[:-1]
            flat = [nets.setdefault(pin, f"{path}.{pin}" if path else pin) for pin in pins]
            if model in cells:
                if len(flat) != len(cells[model]["ports"]):
                    raise CandidateError(f"{cell} {name}: {len(flat)} pins for {model}'s {len(cells[model]['ports'])}")
                expand(model, dict(zip(cells[model]["ports"], flat)), f"{path}.{name}" if path else name)
                continue
            p = netlist.params(words)
            if len(flat) != 4 or "w" not in p or "l" not in p:
                raise CandidateError(f"{cell} {name}: a kit device needs four pins, w and l")
            out.append({"cell": cell, "name": name, "flat": f"{path}.{name}" if path else name, "model": model,
                        "w": _nm(netlist.value(p["w"])), "l": _nm(netlist.value(p["l"])),
                        "d": flat[0], "g": flat[1], "s": flat[2]})

    ports = cells[top.lower()]["ports"]
    expand(top.lower(), {p: p for p in ports}, "")
    return out


def extracted_devices(d, text, known):
    """Return the devices of a flat extracted netlist of d with nets named as in the schematic where they can be.

    A net whose nodes carry a schematic net's name (x1/pm0_0 written x1_pm0_0, pieces after __) takes it;
    other nets are anonymous, written ?ROOT. known holds the schematic's flat nets.
    """
    try:
        groups, _, _ = netlist.extracted(text)
    except netlist.NetlistError as err:
        raise CandidateError(f"extracted netlist: {err}") from err
    lines = netlist.logical_lines(text)
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise CandidateError(f"extracted netlist: {len(heads)} subcircuits, not 1")
    ports = [w for w in heads[0][2:] if "=" not in w]
    if heads[0][1].lower() != d.name.lower() or [p.lower() for p in ports] != [p.lower() for p in d.ports]:
        raise CandidateError(f"extracted netlist: subcircuit {heads[0][1]} ({' '.join(ports)}) is not {d.name} "
                             f"({' '.join(d.ports)})")

    # Name each extracted net
    by_flat = {net.replace(".", "_"): net for net in known}
    members = defaultdict(set)
    for node, root in groups.items():
        base = None if node.startswith("net_") else node.split("__")[0]
        if base in by_flat:
            members[root].add(by_flat[base])
    names = {}
    for root in set(groups.values()):
        found = members.get(root, set())
        if len(found) > 1:
            raise CandidateError(f"extracted netlist: one net carries the schematic nets {', '.join(sorted(found))}")
        names[root] = found.pop() if found else f"?{root}"

    out = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        positional = [w.lower() for w in words[1:] if "=" not in w]
        p = netlist.params(words)
        try:
            pins = [names[groups[n]] for n in positional[:4]]
            out.append({"name": words[0], "model": positional[4], "w": _nm(netlist.value(p["w"])),
                        "l": _nm(netlist.value(p["l"])), "d": pins[0], "g": pins[1], "s": pins[2],
                        **{k: netlist.value(p[k]) for k in DIFFUSION}})
        except (IndexError, KeyError, netlist.NetlistError) as err:
            raise CandidateError(f"extracted netlist: {words[0]}: unread device line ({err!r})") from None
    return out


def classes(schematic, extracted):
    """Colour the nets of both sides alike until the partition holds; return each side's net and device colours.

    A named net keeps its own colour; an anonymous one is told apart by the devices on it and how they touch
    it, so two devices share a colour exactly when nothing but a permutation of symmetric parts tells them apart.
    """
    table = {}

    def intern(key):
        return table.setdefault(key, len(table))

    def devices(devs, color):
        return [intern((v["model"], v["w"], v["l"], color[v["g"]], tuple(sorted((color[v["d"]], color[v["s"]])))))
                for v in devs]

    sides = (schematic, extracted)
    colors = [{net: intern(("?",) if net.startswith("?") else ("net", net))
               for v in devs for net in (v["d"], v["g"], v["s"])} for devs in sides]
    counts = None
    while True:
        refined = []
        for devs, color in zip(sides, colors):
            touching = defaultdict(list)
            for v, k in zip(devs, devices(devs, color)):
                touching[v["g"]].append((k, "g"))
                touching[v["d"]].append((k, "sd"))
                touching[v["s"]].append((k, "sd"))
            refined.append({net: intern((c, tuple(sorted(touching[net])))) if net.startswith("?") else c
                            for net, c in color.items()})
        colors = refined
        now = tuple(len(set(c.values())) for c in colors)
        if now == counts:
            break
        counts = now
    return colors, [devices(devs, color) for devs, color in zip(sides, colors)]


def layout_terms(d, extracted_text):
    """Return the layout's terms of a design's schematic from its flat extracted netlist.

    {"wire": {ring net: fF}, "diffusion": {(subcircuit, instance): {"as", "ad", "ps", "pd"}} in m2 and m,
    "spread": (largest relative spread, subcircuit, instance, key), "devices": extracted devices matched}.

    Mapping: nets are coloured on both sides (see classes), seeded with the schematic names that the
    extraction carries. Every flat schematic device is matched with the extracted devices of its colour,
    which must be exactly as many as the schematic's. Within a colour the devices are symmetric, for
    example the two fingers of one bit, so each takes the colour's mean, per terminal: the drain takes the
    mean of the extracted terminals on the drain's net colour, the source likewise, and where both nets
    share one colour, both take the mean of both. A subcircuit device used more than once (the coarse cell
    as x1 and x2) takes the mean over its uses, and "spread" gives the largest difference between the uses
    of one subcircuit device, relative to their mean. Extracted devices with no schematic counterpart (row-end dummies on the rails) are
    left out.
    """
    schematic = schematic_devices(render.netlist(d), d.name)
    known = {net for v in schematic for net in (v["d"], v["g"], v["s"])}
    extracted = extracted_devices(d, extracted_text, known)

    # Leave anonymous the schematic nets that the extraction does not name
    named = {v[pin] for v in extracted for pin in ("d", "g", "s") if not v[pin].startswith("?")}
    schematic = [{**v, **{pin: v[pin] if v[pin] in named else f"?{v[pin]}" for pin in ("d", "g", "s")}}
                 for v in schematic]
    try:
        wire = wiring.extracted(extracted_text)
    except wiring.WiringError as err:
        raise CandidateError(f"extracted netlist: {err}") from err

    # Match devices by colour
    (s_nets, e_nets), (s_devs, e_devs) = classes(schematic, extracted)
    by_color = defaultdict(list)
    for v, k in zip(extracted, e_devs):
        by_color[k].append(v)
    wanted = defaultdict(list)
    for v, k in zip(schematic, s_devs):
        wanted[k].append(v)
    for k, devs in wanted.items():
        if len(by_color.get(k, [])) != len(devs):
            v = devs[0]
            found = len(by_color.get(k, []))
            what = "no extracted counterpart" if not found else f"{found} extracted counterparts for {len(devs)}"
            raise CandidateError(f"schematic device {v['flat']} ({v['cell']} {v['name']}, {v['model']} "
                                 f"w {v['w'] / 1000:g} l {v['l'] / 1000:g} um) has {what}")

    # Average each colour's terminals by net colour
    terminal = {}
    for k in wanted:
        sums = defaultdict(lambda: [0.0, 0.0, 0])
        for v in by_color[k]:
            for net, area, perimeter in ((v["d"], v["ad"], v["pd"]), (v["s"], v["as"], v["ps"])):
                entry = sums[e_nets[net]]
                entry[0] += area
                entry[1] += perimeter
                entry[2] += 1
        terminal[k] = {c: (a / n, p / n) for c, (a, p, n) in sums.items()}
    uses = defaultdict(list)
    for v, k in zip(schematic, s_devs):
        (ad, pd), (as_, ps) = terminal[k][s_nets[v["d"]]], terminal[k][s_nets[v["s"]]]
        uses[(v["cell"], v["name"])].append({"as": as_, "ad": ad, "ps": ps, "pd": pd})

    # Average each subcircuit device over its uses
    diffusion, spread = {}, (0.0, "", "", "")
    for key, values in uses.items():
        diffusion[key] = {name: sum(u[name] for u in values) / len(values) for name in DIFFUSION}
        for name in DIFFUSION:
            seen = [u[name] for u in values]
            if max(seen) > 0:
                share = (max(seen) - min(seen)) / (sum(seen) / len(seen))
                if share > spread[0]:
                    spread = (share, *key, name)
    return {"wire": wire, "diffusion": diffusion, "spread": spread, "devices": len(schematic)}


def extracted_frequencies(d, netlist_path, jobs, run_dir, workers=1, log=print):
    """Return {(process, temp, vdd, (c, f)): f_mhz} of a design's extracted netlist, as precheck.frequencies.

    The extracted subcircuit carries the design's name and port order, so it stands in for the schematic
    in the same decks, with no wiring added.
    """
    path = Path(netlist_path).resolve()
    try:
        text = path.read_text()
    except OSError as err:
        raise CandidateError(f"extracted netlist: {err}") from err
    heads = [line.split() for line in netlist.logical_lines(text) if line.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0][1] != d.name or [w for w in heads[0][2:] if "=" not in w] != d.ports:
        raise CandidateError(f"{path}: holds no single subcircuit {d.name} with the ports {' '.join(d.ports)}")
    what = f"extracted netlist {path.name}"

    def make(process, temp_c, vdd, codes):
        return precheck.bench(d, process, temp_c, vdd, codes, what, f".include {path}")

    return precheck.run_decks(d, jobs, run_dir, workers, log, make)


def ratio(a, b):
    return a / b if b else float("nan")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.candidate",
                                     description="Draw and extract a design, then compare its schematic with the "
                                                 "estimated wiring, with the layout's terms, and the extracted netlist")
    parser.add_argument("design", help="design file, e.g. designs/dco_conv_5_6.toml")
    parser.add_argument("--build", required=True, help="folder for the rendered netlist, layout and extraction")
    parser.add_argument("--point", action="append", required=True, help="process,temp_c,vdd, e.g. tt,27,1.2")
    parser.add_argument("--codes", nargs="+", required=True, help="codes as c,f, e.g. 0,0 15,63")
    parser.add_argument("--run", default=None, help="folder of the decks' run folders (default: BUILD/runs)")
    parser.add_argument("--workers", type=int, default=min(2, os.cpu_count() or 1), help="ngspice runs side by side")
    args = parser.parse_args(argv)
    try:
        d = design_mod.load(args.design)
        codes = [precheck.parse_code(text) for text in args.codes]
        jobs = [(*precheck.parse_point(text), codes) for text in args.point]
        for job in jobs:
            precheck.check_job(d, job)
    except (design_mod.DesignError, precheck.PrecheckError) as err:
        print(f"candidate: {err}", file=sys.stderr)
        return 2
    run = Path(args.run or Path(args.build) / "runs")

    try:
        # Draw, extract and read the layout's terms
        start = cpu_seconds()
        path = draw_and_extract(args.design, args.build)
        print(f"candidate: draw and extract cpu_s = {cpu_seconds() - start:.1f}")
        terms = layout_terms(d, path.read_text())
        estimate = wiring.estimated(d)
        share, cell, name, key = terms["spread"]
        print(f"candidate: {terms['devices']} schematic devices matched, {len(terms['diffusion'])} subcircuit devices "
              f"with diffusion; widest spread behind one device {100 * share:.1f} % ({cell} {name} {key})")
        for net in wiring.RING_NETS:
            print(f"candidate: wiring {net}: estimated {estimate[net]:.3f} fF, extracted {terms['wire'][net]:.3f} fF")

        # Simulate the three netlists
        tables = {}
        for label, run_of in (("estimated", lambda: precheck.frequencies(d, jobs, run / "estimated", args.workers)),
                              ("layout", lambda: precheck.frequencies(d, jobs, run / "layout", args.workers,
                                                                      layout=terms)),
                              ("extracted", lambda: extracted_frequencies(d, path, jobs, run / "extracted",
                                                                          args.workers))):
            before, wall = cpu_seconds(), time.time()
            tables[label] = run_of()
            used = cpu_seconds() - before
            print(f"candidate: {label}: cpu_s = {used:.1f}, cpu_s_per_code = {used / len(tables[label]):.2f}, "
                  f"wall_s = {time.time() - wall:.1f}")
    except (CandidateError, precheck.PrecheckError, design_mod.DesignError, OSError) as err:
        print(f"candidate: failed: {err}", file=sys.stderr)
        return 1

    # Print each code on the three netlists
    print("candidate: point, code, f_mhz on the schematic with estimated wiring, with the layout's terms, "
          "extracted; ratios layout/estimated, extracted/layout, extracted/estimated")
    for key in tables["estimated"]:
        process, temp_c, vdd, (c, f) = key
        est, lay, ext = (tables[label][key] for label in ("estimated", "layout", "extracted"))
        print(f"{process} {temp_c:g} C {vdd:.2f} V ({c},{f}): {est:.3f} {lay:.3f} {ext:.3f} MHz, "
              f"{ratio(lay, est):.4f} {ratio(ext, lay):.4f} {ratio(ext, est):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
