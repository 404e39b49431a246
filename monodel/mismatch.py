"""Mismatch of unit branch stacks."""

import argparse
import csv
import io
import math
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from monodel import design, spice
from monodel.char import BRANCH_L
from monodel.kits import ihp_sg13g2 as kit

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data" / "mismatch" / "unit_tt.csv"
GENERATOR = "python -m monodel.mismatch"

# Sweep at the typical point, with the kit's per-instance mismatch draws
SAMPLES = 200
WIDTHS_UM = (0.3, 0.6, 1.2, 2.4, 4.8)
STACKS = ("n", "p")
# "input" is the input device alone with its source at the rail: during an edge the branch's inner node
# holds its charge at the rail, so the input device sets the pull and the switch barely shares in it
INPUT = "input"
ORDERS = (*design.ORDERS, INPUT)
INPUT_L = tuple(sorted({l for l, _ in BRANCH_L}))
PROCESS = "tt"
SECTION = "mos_tt_mismatch"
NOMINAL_SECTION = "mos_tt"
TEMP_C = 27.0
VDD = 1.2
# Seeds go in each deck as .option seed, because ngspice 45 draws agauss afresh on every run with rndseed
# set in .spiceinit. Deck k of the grid (stack, order, then l/lsw pair) takes SEED + k
SEED = 101

# Declared ranges of a row; the reader refuses a row outside them
RANGES = {"w_um": (0.15, 80.0), "l_um": (0.13, 2.0), "lsw_um": (0.0, 2.0), "samples": (2, 100000),
          "nominal_ua": (0.01, 10000.0), "mean_ua": (0.01, 10000.0), "sigma_ua": (0.0001, 5000.0),
          "sigma_rel_pct": (0.001, 50.0)}
COLUMNS = ("stack", "order", "w_um", "l_um", "lsw_um", "samples", "nominal_ua", "mean_ua", "sigma_ua",
           "sigma_rel_pct")
# Agreement of sigma_rel_pct with sigma_ua over mean_ua: relative, and absolute in points
REL_TOLERANCE = 0.01
REL_FLOOR_PCT = 0.0001

# Pelgrom hand check: the narrowest input device at the 1 um switch at the rail, within a factor of 2
CHECK_GEOMETRY = {"order": "switch_rail", "w": 0.3, "l": 0.13, "lsw": 1.0}
CHECK_FACTOR = 2.0
MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"

FIGURE = re.compile(r"^id_ua_w(\d+)_s(\d+)\s*=\s*(\S+)\s*$", re.M)
# Operating point of each device of a probed stack, in uA and uA/V
ROLES = ("in", "sw")
OP_FIGURES = ("ids_ua", "gm_ua_per_v", "gmb_ua_per_v", "gds_ua_per_v")
PROBE = re.compile(r"^((?:ids_ua|gm_ua_per_v|gmb_ua_per_v|gds_ua_per_v)_(?:in|sw))\s*=\s*(\S+)\s*$", re.M)
DONE = "mismatch: done"


class MismatchError(ValueError):
    """A mismatch run, table or lookup that can't be used."""


def _n(x):
    return f"{x:g}"


def seeds():
    """Return the seed of every deck of the grid by its key (stack, order, l, lsw)."""
    keys = [(stack, order, l, lsw) for stack in STACKS for order in design.ORDERS for l, lsw in BRANCH_L]
    keys += [(stack, INPUT, l, 0.0) for stack in STACKS for l in INPUT_L]
    return {key: SEED + k for k, key in enumerate(keys)}


def stack_lines(stack, order, w, l, lsw, tag):
    """Return the device lines of one branch finger's stack, its output on o{tag}, as the delay cell draws it."""
    branch = design.Branch(bit=0, weight=1, on="sw", off="sw", fingers=1, wp=w, wn=w, l=l, lsw=lsw)
    nets = {"out": f"o{tag}", "pm0_0": f"m{tag}", "nm0_0": f"m{tag}"}
    body = "vdd" if stack == "p" else "vss"
    model = kit.PMOS if stack == "p" else kit.NMOS
    lines = []
    if order == INPUT:
        rail = "vdd" if stack == "p" else "vss"
        return [f"xi{stack}{tag} o{tag} in {rail} {body} {model} w={_n(w)}u l={_n(l)}u ng=1 pre_layout=0"]
    for dev in design.branch_devices(branch, order):
        if dev.kind != stack:
            continue
        d, g, s = (nets.get(net, net) for net in (dev.d, dev.g, dev.s))
        lines.append(f"x{dev.name[1:3]}{tag} {d} {g} {s} {body} {model} w={_n(dev.w)}u l={_n(dev.l)}u ng=1 "
                     "pre_layout=0")
    return lines


def deck(stack, order, l, lsw, widths=WIDTHS_UM, samples=SAMPLES, section=SECTION, seed=None, probe=False):
    """Return a deck of samples copies of one finger at each width, every copy at full drive into half supply.

    With probe, the deck also prints the small-signal figures of the first copy's input device and switch.
    """
    if stack not in STACKS or order not in ORDERS:
        raise MismatchError(f"no stack {stack!r} in order {order!r}")
    gate = "{vdd}" if stack == "n" else "0"
    sign = "-" if stack == "n" else ""
    copies = f"{samples} sample{'' if samples == 1 else 's'}"
    out = [f"* mismatch: {stack} stack {order}, l {_n(l)} um, lsw {_n(lsw)} um, {copies} a width at "
           f"{PROCESS} {_n(TEMP_C)} C {VDD:.2f} V ({section})",
           f".lib {kit.model_dir() / kit.CORNER_FILE} {section}",
           f".temp {_n(TEMP_C)}",
           f".param vdd = {VDD}"]
    if seed is not None:
        out.append(f".option seed={seed}")
    out += ["", "vdd vdd 0 {vdd}", "vss vss 0 0", f"vin in 0 {gate}", f"vsw sw 0 {gate}"]
    for j, w in enumerate(widths):
        out += ["", f"* {_n(w)} um"]
        for k in range(samples):
            out += [f"vw{j}s{k} o{j}_{k} 0 {{vdd / 2}}", *stack_lines(stack, order, w, l, lsw, f"{j}_{k}")]

    # Drain current of every copy, into the stack from its output source
    out += ["", ".control", "op"]
    for j in range(len(widths)):
        names = [f"id_ua_w{j}_s{k}" for k in range(samples)]
        out += [f"let {name} = {sign}1e6 * i(vw{j}s{k})" for k, name in enumerate(names)]
        out += [f"print {' '.join(names[k:k + 20])}" for k in range(0, samples, 20)]
    if probe:
        for role in ROLES:
            device = f"@n.x{stack}{role[0]}0_0.nsg13_lv_{stack}mos"
            names = [f"{name}_{role}" for name in OP_FIGURES]
            out += [f"let {name} = 1e6 * abs({device}[{name.split('_')[0]}])" for name in names]
            out.append(f"print {' '.join(names)}")
    out += [f'echo "{DONE}"', ".endc", ".end"]
    return "\n".join(out) + "\n"


def parse(log, widths, samples, where="deck"):
    """Return the currents of a deck's log as a list a width; fail on a missing, extra or bad figure."""
    if DONE not in log:
        raise MismatchError(f"{where}: the run did not finish")
    found = {}
    for m in FIGURE.finditer(log):
        key = (int(m.group(1)), int(m.group(2)))
        try:
            value = float(m.group(3))
        except ValueError as err:
            raise MismatchError(f"{where}: unread figure {m.group(0)!r}") from err
        if key in found:
            raise MismatchError(f"{where}: figure {m.group(0)!r} printed twice")
        found[key] = value
    out = []
    for j, w in enumerate(widths):
        currents = []
        for k in range(samples):
            if (j, k) not in found:
                raise MismatchError(f"{where}: no current of sample {k} at {_n(w)} um")
            value = found.pop((j, k))
            if not (math.isfinite(value) and value > 0):
                raise MismatchError(f"{where}: sample {k} at {_n(w)} um drew {value:g} uA")
            currents.append(value)
        out.append(currents)
    if found:
        raise MismatchError(f"{where}: {len(found)} figures beyond the deck's samples")
    return out


def probe(log, where="deck"):
    """Return the probed figures of each device by role; fail where one is missing or not positive."""
    found = {}
    for m in PROBE.finditer(log):
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError as err:
            raise MismatchError(f"{where}: unread figure {m.group(0)!r}") from err
    out = {}
    for role in ROLES:
        out[role] = {}
        for name in OP_FIGURES:
            value = found.get(f"{name}_{role}")
            if value is None or not (math.isfinite(value) and value > 0):
                raise MismatchError(f"{where}: no {name}_{role}")
            out[role][name.split("_")[0]] = value
    return out


def simulate(folder, text):
    """Run one deck in a worker's folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "run.sp").write_text(text)
    (folder / "run.log").unlink(missing_ok=True)
    try:
        return spice.simulate(folder)
    except spice.RunError as err:
        raise MismatchError(str(err)) from err


def statistics(currents):
    """Return the mean and sample sigma of a list of currents."""
    if len(currents) < 2:
        raise MismatchError(f"{len(currents)} samples can't give a sigma")
    mean = sum(currents) / len(currents)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in currents) / (len(currents) - 1))
    return mean, sigma


def rows_of(key, widths, nominal, sampled):
    """Return the table rows of one deck from its nominal and sampled currents."""
    stack, order, l, lsw = key
    rows = []
    for w, (nom,), currents in zip(widths, nominal, sampled):
        mean, sigma = statistics(currents)
        rows.append([stack, order, _n(w), _n(l), _n(lsw), str(len(currents)), f"{nom:.4f}", f"{mean:.4f}",
                     f"{sigma:.4f}", f"{100 * sigma / mean:.4f}"])
    return rows


def header(command, seed_of, samples):
    """Return the comment lines that open the table."""
    seed_text = ", ".join(f"{s}/{o}/{_n(l)}/{_n(lsw)} {seed}" for (s, o, l, lsw), seed in seed_of.items())
    lines = [f"# Mismatch of unit branch stacks, written by `{command}` (monodel/mismatch.py); do not edit.",
             f"# Section {SECTION} of {kit.CORNER_FILE} at {_n(TEMP_C)} C and {VDD:.2f} V, {samples} samples a "
             f"geometry; nominal_ua from {NOMINAL_SECTION}.",
             "# One finger of a branch, both devices of its stack at width w_um, switch on, input at full drive,",
             "# output held at half supply and bulk at its rail. Rows of order input hold the input device alone,",
             "# its source at the rail (lsw_um 0). Currents in uA; sigma_ua is the sample sigma",
             "# and sigma_rel_pct is sigma_ua over mean_ua.",
             "# Seeds (.option seed) by deck stack/order/l/lsw:"]
    words = seed_text.split(", ")
    for k in range(0, len(words), 6):
        lines.append("#   " + ", ".join(words[k:k + 6]))
    return lines


def write_table(path, rows, command, seed_of, samples):
    text = io.StringIO()
    for line in header(command, seed_of, samples):
        text.write(line + "\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    writer.writerows(rows)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.getvalue())


# Reader
def typed(record):
    """Return one row as a dict with numbers; fail on a short row, a bad figure or one outside its range."""
    if len(record) != len(COLUMNS):
        raise MismatchError(f"{len(record)} fields, not {len(COLUMNS)}")
    row = dict(zip(COLUMNS, record))
    if row["stack"] not in STACKS:
        raise MismatchError(f"stack {row['stack']!r} is not one of {', '.join(STACKS)}")
    if row["order"] not in ORDERS:
        raise MismatchError(f"order {row['order']!r} is not one of {', '.join(ORDERS)}")
    for name in COLUMNS[2:]:
        try:
            row[name] = int(row[name]) if name == "samples" else float(row[name])
        except ValueError as err:
            raise MismatchError(f"{name} {row[name]!r} is not a number") from err
        lo, hi = RANGES[name]
        if not (math.isfinite(row[name]) and lo <= row[name] <= hi):
            raise MismatchError(f"{name} {row[name]:g} lies outside {lo:g} to {hi:g}")
    if not math.isclose(100 * row["sigma_ua"] / row["mean_ua"], row["sigma_rel_pct"], rel_tol=REL_TOLERANCE,
                        abs_tol=REL_FLOOR_PCT):
        raise MismatchError(f"sigma_rel_pct {row['sigma_rel_pct']:g} is not sigma_ua over mean_ua")
    return row


def load(path):
    """Read a table back as a list of dicts; fail on a missing file, a missing column or a garbled row."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise MismatchError(f"{path}: {err.strerror}") from err
    body = [line for line in lines if not line.startswith("#")]
    if not body or tuple(body[0].split(",")) != COLUMNS:
        raise MismatchError(f"{path}: the header row is not {','.join(COLUMNS)}")
    rows, seen = [], set()
    for n, record in enumerate(csv.reader(body[1:]), start=2):
        try:
            row = typed(record)
        except MismatchError as err:
            raise MismatchError(f"{path}: row {n}: {err}") from err
        key = (row["stack"], row["order"], row["w_um"], row["l_um"], row["lsw_um"])
        if key in seen:
            raise MismatchError(f"{path}: row {n}: a second row of {key}")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise MismatchError(f"{path}: no rows")
    return rows


# Lookup
def _same(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


def sigma_rel(table, stack, order, w, l, lsw):
    """Return the relative sigma (a fraction) of one finger of width w um.

    Between swept widths sigma * sqrt(w) is taken as linear in log(w), so a Pelgrom law is kept exactly.
    """
    here = [r for r in table if r["stack"] == stack]
    if not here:
        raise MismatchError(f"stack {stack!r} not swept")
    here = [r for r in here if r["order"] == order]
    if not here:
        raise MismatchError(f"order {order!r} not swept for the {stack} stack")
    here = sorted((r for r in here if _same(r["l_um"], l) and _same(r["lsw_um"], lsw)), key=lambda r: r["w_um"])
    if not here:
        raise MismatchError(f"l, lsw ({_n(l)}, {_n(lsw)}) um not swept for the {stack} stack {order}")
    for r in here:
        if _same(r["w_um"], w):
            return r["sigma_rel_pct"] / 100
    low, high = here[0]["w_um"], here[-1]["w_um"]
    if not low < w < high:
        raise MismatchError(f"width {_n(w)} um outside the swept {_n(low)} to {_n(high)} um "
                            f"({stack} stack {order}, l {_n(l)}, lsw {_n(lsw)})")
    below = max((r for r in here if r["w_um"] < w), key=lambda r: r["w_um"])
    above = min((r for r in here if r["w_um"] > w), key=lambda r: r["w_um"])
    x0, x1 = math.log(below["w_um"]), math.log(above["w_um"])
    y0 = below["sigma_rel_pct"] * math.sqrt(below["w_um"])
    y1 = above["sigma_rel_pct"] * math.sqrt(above["w_um"])
    y = y0 + (y1 - y0) * (math.log(w) - x0) / (x1 - x0)
    return y / math.sqrt(w) / 100


def branch_sigma_rel(table, stack, order, finger_w, fingers, l, lsw):
    """Return the relative sigma of a branch of equal fingers, whose draws are independent."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise MismatchError(f"fingers {fingers!r} is not a positive count")
    return sigma_rel(table, stack, order, finger_w, l, lsw) / math.sqrt(fingers)


# Pelgrom hand check
def kit_mismatch(path=None):
    """Return the kit's mismatch parameters by stack and name, with dw_mm and dl_mm in um."""
    path = Path(path) if path else kit.model_dir() / MISMATCH_LIB
    try:
        text = path.read_text()
    except OSError as err:
        raise MismatchError(f"{path}: {err.strerror}") from err
    out = {}
    for stack in STACKS:
        for name, scale in (("delvto_mm", 1.0), ("factuo_mm", 1.0), ("dw_mm", 1e6), ("dl_mm", 1e6)):
            m = re.search(rf"^\.param\s+sg13g2_lv_{stack}mos_{name}\s*=\s*(\S+)", text, re.M)
            try:
                out[(stack, name)] = float(m.group(1)) * scale
            except (AttributeError, ValueError) as err:
                raise MismatchError(f"{path}: no {stack}mos {name}") from err
    return out


def pelgrom(delvto_mm, factuo_mm, w, l, gm_over_id):
    """Return the Pelgrom estimate of one device's relative current sigma, its two draws root-summed."""
    area = math.sqrt(w * l)
    return math.hypot(delvto_mm / area * gm_over_id, factuo_mm / area)


def shares(order, op):
    """Return each device's share of the stack's current sensitivity, by role, from the operating point.

    With the output held, a change of either device's own current moves the stack's current by that change
    times its share. The output-side device takes gds_rail / (gds_rail + gm_out + gmb_out + gds_out) and the
    rail-side device the rest, so a long switch at the rail takes most of it.
    """
    rail, out = ("sw", "in") if order == "switch_rail" else ("in", "sw")
    total = op[rail]["gds"] + op[out]["gm"] + op[out]["gmb"] + op[out]["gds"]
    return {out: op[rail]["gds"] / total, rail: 1 - op[rail]["gds"] / total}


def estimates(params, stack, order, w, l, lsw, op):
    """Return three estimates of a stack's relative sigma from the kit's parameters.

    They are the input device alone, both devices by their shares, and both devices with their width and
    length draws added at unit sensitivity.
    """
    lengths = {"in": l, "sw": lsw}
    share = shares(order, op)
    alone, sized = {}, {}
    for role in ROLES:
        alone[role] = pelgrom(params[(stack, "delvto_mm")], params[(stack, "factuo_mm")], w, lengths[role],
                              op[role]["gm"] / op[role]["ids"])
        sized[role] = math.hypot(alone[role], params[(stack, "dw_mm")] / w, params[(stack, "dl_mm")] / lengths[role])
    stack_alone = math.hypot(*(alone[role] * share[role] for role in ROLES))
    stack_sized = math.hypot(*(sized[role] * share[role] for role in ROLES))
    return alone["in"], stack_alone, stack_sized


def check(table, folder):
    """Print the measured sigma of the check geometry beside its Pelgrom estimates; return the failures.

    The input device alone overstates a stack whose switch is long, so the verdict is taken on the estimate
    of both devices by their shares, and the others are printed beside it.
    """
    params = kit_mismatch()
    g = CHECK_GEOMETRY
    failures = []
    for stack in STACKS:
        where = f"{stack} stack {_n(g['w'])} x {_n(g['l'])} um {g['order']} lsw {_n(g['lsw'])}"
        print(f"check: {where}, nominal operating point")
        log = simulate(Path(folder) / f"check_{stack}",
                       deck(stack, g["order"], g["l"], g["lsw"], widths=(g["w"],), samples=1,
                            section=NOMINAL_SECTION, probe=True))
        op = probe(log, where)
        share = shares(g["order"], op)
        input_only, estimate, sized = estimates(params, stack, g["order"], g["w"], g["l"], g["lsw"], op)
        measured = sigma_rel(table, stack, g["order"], g["w"], g["l"], g["lsw"])
        ratio = measured / estimate
        print(f"check: {where}: ids_ua = {op['in']['ids']:.3f}, "
              f"gm_over_id_in_per_v = {op['in']['gm'] / op['in']['ids']:.3f}, "
              f"gm_over_id_sw_per_v = {op['sw']['gm'] / op['sw']['ids']:.3f}, share_in = {share['in']:.3f}")
        print(f"check: {where}: input_only_pct = {100 * input_only:.3f}, stack_pct = {100 * estimate:.3f}, "
              f"stack_with_sizes_pct = {100 * sized:.3f}, measured_pct = {100 * measured:.3f}, "
              f"ratio = {ratio:.3f}")
        if not 1 / CHECK_FACTOR <= ratio <= CHECK_FACTOR:
            failures.append(f"{where}: measured {100 * measured:.3f} % against {100 * estimate:.3f} %")
    if not failures:
        print(f"check: measured within a factor of {CHECK_FACTOR:g} of the stack estimate")
    return failures


# Sweep
def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep(run, workers, samples=SAMPLES):
    """Run every deck of the grid, sampled and nominal, on the workers; return the rows and the seeds."""
    seed_of = seeds()
    jobs = [(key, kind) for key in seed_of for kind in ("sampled", "nominal")]
    print(f"mismatch: {len(seed_of)} geometries of {len(WIDTHS_UM)} widths, {samples} samples each, "
          f"{len(jobs)} decks on {workers} workers")
    free = list(range(workers))
    lock = threading.Lock()
    done = [0]

    def work(job):
        (stack, order, l, lsw), kind = job
        where = f"{stack}/{order}/{_n(l)}/{_n(lsw)} {kind}"
        with lock:
            worker = free.pop()
        try:
            if kind == "sampled":
                text = deck(stack, order, l, lsw, samples=samples, seed=seed_of[job[0]])
            else:
                text = deck(stack, order, l, lsw, samples=1, section=NOMINAL_SECTION)
            log = simulate(Path(run) / f"worker{worker}", text)
            return parse(log, WIDTHS_UM, samples if kind == "sampled" else 1, where)
        except MismatchError as err:
            return err
        finally:
            with lock:
                free.append(worker)
                done[0] += 1
                print(f"mismatch: {done[0]} of {len(jobs)} decks done ({where})", flush=True)

    start = time.time()
    cpu_before = _children_cpu()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(work, jobs)))
    cpu = _children_cpu() - cpu_before
    print(f"mismatch: cpu_minutes = {cpu / 60:.2f}, wall_minutes = {(time.time() - start) / 60:.2f}")
    failed = [r for r in results.values() if isinstance(r, MismatchError)]
    if failed:
        raise MismatchError("; ".join(str(e) for e in failed))
    rows = []
    for key in seed_of:
        rows += rows_of(key, WIDTHS_UM, results[(key, "nominal")], results[(key, "sampled")])
    return rows, seed_of


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Mismatch sweep of unit branch stacks at tt")
    parser.add_argument("--run", default="build/mismatch", help="folder of the workers' run folders")
    parser.add_argument("--out", default=os.path.relpath(DATA), help="the table to write, or to check")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs side by side")
    parser.add_argument("--check", action="store_true",
                        help="compare the table's check geometry with a Pelgrom estimate, and sweep nothing")
    args = parser.parse_args(argv)

    try:
        if args.check:
            failures = check(load(args.out), args.run)
            for line in failures:
                print(f"check: failed: {line}", file=sys.stderr)
            return 1 if failures else 0

        # Sweep, then read every row back as the reader will before the table is written
        rows, seed_of = sweep(args.run, args.workers)
        for record in rows:
            typed(record)
        command = f"{GENERATOR} --run {args.run} --out {args.out}"
        write_table(args.out, rows, command, seed_of, SAMPLES)
        load(args.out)
        print(f"mismatch: wrote {args.out} ({len(rows)} rows)")
    except MismatchError as err:
        print(f"mismatch: failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
