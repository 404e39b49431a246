"""Ring stages as characterised rows, and the model refitted with them."""

import json
import math
import re
import shutil
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from monodel import char, render, spice
from monodel.accuracy import LOOP
from monodel.bench import precheck
from monodel.kits import ihp_sg13g2 as kit
from monodel.model import delay, fit, ring, wiring

GENERATOR = "monodel.bench.ring_rows"
DRIVE = "ring"
LOAD = "ring"
STEP = "10p"
# The walk round the loop starts at this rise of s0, once the ring has settled from EN's rise
SETTLE_RISES = 4
# Run length in periods of the model past START_NS. The walk and its transitions end about 5.3 periods
# in, so a schematic up to 1.4 times slower than the model still fits
RUN_PERIODS = 7.5
START_NS = 0.5
CHUNK_CODES = 8
# Each edge of the walk by its half-supply crossing t0 to t11 (t0 to t8 as LOOP, then s1, s2 and s3 once more),
# and the crossing of the same net's edge before it, between which its transition starts
WALK = (("s0", "rise"), *((net, edge) for net, edge, _, _ in LOOP), ("s1", "fall"), ("s2", "rise"), ("s3", "fall"))
TRANSITIONS = {("s0", "rise"): (8, 4), ("s0", "fall"): (4, 0), ("s1", "rise"): (5, 1), ("s1", "fall"): (9, 5),
               ("s2", "rise"): (10, 6), ("s2", "fall"): (6, 2), ("s3", "rise"): (7, 3), ("s3", "fall"): (11, 7)}
FIGURE = re.compile(r"^(s\d)_(rise|fall)_(delay|tran)_ps_c(\d+)_f(\d+)\s*=(.*)$", re.M)
PERIOD = re.compile(r"^period_ps_c(\d+)_f(\d+)\s*=(.*)$", re.M)
# The walk's delays add up to the period unless a stage crossed half supply before its input, which
# the walk can't time, so that it took the next period's edge
WALK_TOLERANCE_PS = 0.5
STARTED = re.compile(r"^ring_rows: code \((\d+),(\d+)\)\s*$", re.M)
DOUBLED = re.compile(r"^ring_rows: code \((\d+),(\d+)\): (s\d) (rise|fall) (?:turns|starts) at (\S+) V; its transition is twice",
                     re.M)


class RingRowsError(ValueError):
    """A ring run, log or row that can't be used, or a refit that can't place its rows."""


def _number(value):
    return f"{value:g}"


def figure_names(code):
    """Return the names of the figures that a code's run prints: its period and each edge's delay and transition."""
    c, f = code
    return [f"period_ps_c{c}_f{f}"] + [f"{net}_{edge}_{kind}_ps_c{c}_f{f}" for net in wiring.RING_NETS
                                       for edge in delay.EDGES for kind in ("delay", "tran")]


def _code_lines(d, code, vdd, period_ps):
    """Return the control lines of one code: its sources, a run of fixed length and its figures."""
    c, f = code
    tag = f"c{c}_f{f}"
    half, low, high = (_number(x * vdd) for x in (0.5, 0.2, 0.8))
    stop_ns = START_NS + RUN_PERIODS * period_ps / 1000
    levels = [(f"c{i}", f"cb{i}", c >> i & 1) for i in range(d.nc)]
    levels += [(f"f{i}", f"fb{i}", f >> i & 1) for i in range(d.nf)]
    out = ["", f"* Code ({c},{f})", f'echo "ring_rows: code ({c},{f})"']
    for pin, bar, bit in levels:
        out += [f"alter v{pin} dc = {_number(bit * vdd)}", f"alter v{bar} dc = {_number((1 - bit) * vdd)}"]
    out += ["destroy all", f"tran {STEP} {stop_ns:.4g}n 0 {STEP}"]

    # Walk the loop once and a half from a settled rise of s0
    out += [f"meas tran t0 when v(xdut.s0)={half} rise={SETTLE_RISES}",
            f"meas tran t_next when v(xdut.s0)={half} rise={SETTLE_RISES + 1}",
            "let period_ps = (t_next - t0) * 1e12",
            f'echo "period_ps_{tag} = $&period_ps"']
    for k, (net, edge) in enumerate(WALK[1:], start=1):
        out.append(f"meas tran t{k} when v(xdut.{net})={half} {edge}=1 td=$&t{k - 1}")
    for k, (net, edge, _, _) in enumerate(LOOP, start=1):
        out += [f"let {net}_{edge}_delay_ps = (t{k} - t{k - 1}) * 1e12",
                f'echo "{net}_{edge}_delay_ps_{tag} = $&{net}_{edge}_delay_ps"']

    # Time each transition from 20 to 80 % of the supply, as characterisation does. The start is the last
    # crossing since the net's edge before, because the next stage can kick a net back across a threshold
    # just after its own edge; the end is the first crossing within half a period past the half-supply one
    for (net, edge), (k, before) in TRANSITIONS.items():
        out += _transition_lines(net, edge, k, before, code, vdd)
    return out


def _transition_lines(net, edge, k, before, code, vdd):
    """Return the lines of one edge's transition; where the net turns short of 20 or 80 %, the half it
    crosses is doubled, because a failed measurement would stop the run."""
    name = f"{net}_{edge}"
    figure = f"{name}_tran_ps"
    low, high = (_number(x * vdd) for x in (0.2, 0.8))
    first, last = (low, high) if edge == "rise" else (high, low)
    # Find the extremes before and after the edge; a threshold is crossed where the net got past it
    before_op, after_op, start_cmp, end_cmp = ("min", "max", "<", ">") if edge == "rise" else ("max", "min", ">", "<")
    tag = f"c{code[0]}_f{code[1]}"
    where = f"ring_rows: code ({code[0]},{code[1]}): {net} {edge}"
    return [f"let w_{name} = 2 * t{k} - t{before}",
            f"meas tran x_{name} {before_op} v(xdut.{net}) from=$&t{before} to=$&t{k}",
            f"meas tran y_{name} {after_op} v(xdut.{net}) from=$&t{k} to=$&w_{name}",
            f"if x_{name} {start_cmp} {first}",
            f"  meas tran a_{name} when v(xdut.{net})={first} {edge}=last from=$&t{before} to=$&t{k}",
            "end",
            f"if y_{name} {end_cmp} {last}",
            f"  meas tran b_{name} when v(xdut.{net})={last} {edge}=1 from=$&t{k} to=$&w_{name}",
            "end",
            f"if x_{name} {start_cmp} {first}",
            f"  if y_{name} {end_cmp} {last}",
            f"    let {figure} = (b_{name} - a_{name}) * 1e12",
            "  else",
            f"    let {figure} = 2 * (t{k} - a_{name}) * 1e12",
            f"    let v_{name} = y_{name}",
            f'    echo "{where} turns at $&v_{name} V; its transition is twice the first half"',
            "  end",
            f'  echo "{figure}_{tag} = $&{figure}"',
            "else",
            f"  if y_{name} {end_cmp} {last}",
            f"    let {figure} = 2 * (b_{name} - t{k}) * 1e12",
            f"    let v_{name} = x_{name}",
            f'    echo "{where} starts at $&v_{name} V; its transition is twice the second half"',
            f'    echo "{figure}_{tag} = $&{figure}"',
            "  else",
            f'    echo "{where} swings within 20 to 80 % of the supply"',
            "  end",
            "end"]


def deck(d, point, codes, periods, wire, layout=None):
    """Return the deck of one corner point and its codes: precheck's schematic, wiring and output load.

    With layout terms (candidate.layout_terms) every device carries the layout's diffusion.
    """
    process, temp_c, vdd = point
    circuit = render.netlist(d) if layout is None else _with_layout(d, layout)
    try:
        return precheck.bench(d, process, temp_c, vdd, codes, "schematic with wiring", circuit, wire,
                              code_lines=lambda code: _code_lines(d, code, vdd, periods[code]), title="ring_rows")
    except precheck.PrecheckError as err:
        raise RingRowsError(str(err)) from err


def read(log, name, codes):
    """Return {(c, f): {(net, edge): (delay_ps, transition_ps)}} of a deck's log.

    Fails naming the deck and the code on a figure missing, garbled, given twice, out of range or of a
    code the deck does not run.
    """
    found = {}
    for m in FIGURE.finditer(log):
        net, edge, kind, c, f, text = m.groups()
        code = (int(c), int(f))
        where = f"{name}: code ({c},{f})"
        if code not in codes:
            raise RingRowsError(f"{where} has a figure but is not run by the deck")
        key = (code, net, edge, kind)
        if key in found:
            raise RingRowsError(f"{where}: {net}_{edge}_{kind}_ps given twice")
        try:
            value = float(text.strip())
        except ValueError:
            raise RingRowsError(f"{where}: garbled figure {net}_{edge}_{kind}_ps = {text.strip()!r}") from None
        if not (math.isfinite(value) and 0 < value < 5000):
            raise RingRowsError(f"{where}: {net}_{edge}_{kind}_ps = {text.strip()} is not a time from 0 to 5000 ps")
        found[key] = value
    periods = {}
    for m in PERIOD.finditer(log):
        c, f, text = m.groups()
        try:
            periods[(int(c), int(f))] = float(text.strip())
        except ValueError:
            raise RingRowsError(f"{name}: code ({c},{f}): garbled figure period_ps = {text.strip()!r}") from None
    out = {}
    for code in codes:
        if code not in periods:
            raise RingRowsError(f"{name}: code ({code[0]},{code[1]}) printed no period_ps")
        edges = {}
        for net in wiring.RING_NETS:
            for edge in delay.EDGES:
                missing = [kind for kind in ("delay", "tran") if (code, net, edge, kind) not in found]
                if missing:
                    raise RingRowsError(f"{name}: code ({code[0]},{code[1]}) printed no {net}_{edge}_{missing[0]}_ps")
                edges[(net, edge)] = (found[(code, net, edge, "delay")], found[(code, net, edge, "tran")])
        walk = sum(t for t, _ in edges.values())
        if abs(walk - periods[code]) > WALK_TOLERANCE_PS:
            raise RingRowsError(f"{name}: code ({code[0]},{code[1]}): the delays add up to {walk:.2f} ps against a "
                                f"period of {periods[code]:.2f} ps, so a stage crossed half supply before its input")
        out[code] = edges
    return out


def doubled(log):
    """Return the edges whose transition a log doubles from one half, as (code, net, edge, volts at the turn)."""
    out = []
    for c, f, net, edge, volts in DOUBLED.findall(log):
        try:
            out.append(((int(c), int(f)), net, edge, float(volts)))
        except ValueError:
            raise RingRowsError(f"code ({c},{f}): {net} {edge}: garbled turning voltage {volts!r}") from None
    return out


def _split_fingers(parts):
    """Return a stage's parts with each branch of several fingers as that many one-finger branches.

    The table's parts hold no finger count, and every model term is a sum over fingers, so the split
    stage predicts exactly what the whole one does.
    """
    out = []
    for p in parts:
        n = p.get("fingers", 1)
        one = {k: v for k, v in p.items() if k != "fingers"}
        if n > 1:
            one.update(wp=round(p["wp"] / n, 6), wn=round(p["wn"] / n, 6))
        out += [dict(one) for _ in range(n)]
    return out


def stage_rows(d, point, code, edges, model, wire):
    """Return the table rows of a code's four stages from its measured edges {(net, edge): (delay, transition)}.

    Each row's load is the one the model puts on the stage (ring.loop_edges): the next stage's input
    capacitance from the model plus the net's wiring, and on s0 the buffer's input too. Its input
    capacitance is the model's as well, because the ring run draws no input charge; drive "ring" keeps
    it out of the fit of input capacitance. A dsc stage goes into its branch family, s0 into its gate
    family.
    """
    process, temp_c, vdd = point
    model_edges = {(e["net"], e["edge"]): e for e in ring.loop_edges(model, ring.conv_stages(d, *code), wire, check=False)}
    stages = ring.conv_stages(d, *code)
    rows = []
    for k, (net, parts, kind, _) in enumerate(stages):
        before = stages[k - 1][0]
        parts = _split_fingers(parts)
        family = delay.family_name(parts[-1], kind)
        text = " ".join(char._part_text(p) for p in parts)
        row = {"process": process, "temp_c": float(temp_c), "vdd": round(float(vdd), 2), "family": family,
               "config": f"{d.name}:{net}@c{code[0]}_f{code[1]}", "kind": kind, "held_back": False,
               "parts": char.parse_parts(text), "load": LOAD, "drive": DRIVE}
        for edge in delay.EDGES:
            t, tout = edges[(net, edge)]
            row[f"t_{edge}_ps"] = round(t, 4)
            row[f"tout_{edge}_ps"] = round(tout, 4)
            row[f"tin_{edge}_ps"] = round(edges[(before, delay.input_edge(kind, edge))][1], 4)
            row[f"cload_{edge}_ff"] = round(model_edges[(net, edge)]["load"], 4)
            row[f"cin_{edge}_ff"] = round(delay.stage_input(model, parts, kind, edge), 4)
            row[f"cwire_{edge}_ff"] = 0.0
        check_row(row)
        rows.append(row)
    return rows


def check_row(row):
    """Fail on a ring row with a figure that characterisation's reader would refuse, naming the stage."""
    where = f"{row.get('family')} {row.get('config')}"
    missing = [c for c in char.COLUMNS if c not in row]
    if missing:
        raise RingRowsError(f"{where}: no {missing[0]}")
    if row["drive"] != DRIVE:
        raise RingRowsError(f"{where}: drive {row['drive']!r} is not {DRIVE!r}")
    for edge in delay.EDGES:
        tin = row[f"tin_{edge}_ps"]
        if not (0 < tin < 5000 and 0 < row[f"tout_{edge}_ps"] < 5000):
            raise RingRowsError(f"{where}: {edge} transitions {tin}, {row[f'tout_{edge}_ps']} ps")
        if not char._delay_ok(row[f"t_{edge}_ps"], tin):
            raise RingRowsError(f"{where}: {edge} delay {row[f't_{edge}_ps']} ps behind a {tin} ps input")
        if not (0 < row[f"cload_{edge}_ff"] < 5000 and 0 < row[f"cin_{edge}_ff"] < 5000):
            raise RingRowsError(f"{where}: {edge} load {row[f'cload_{edge}_ff']} fF, input {row[f'cin_{edge}_ff']} fF")
    try:
        char.outside({**row, "load": "small"})
    except char.CharError as err:
        raise RingRowsError(str(err)) from err


def _run(folder, text, name, codes):
    """Write and simulate one deck in its own folder and read its figures."""
    log = precheck.simulate_deck(folder, text, name, codes, RingRowsError, STARTED)
    return read(log, name, codes), doubled(log)


def _with_layout(d, layout):
    try:
        return precheck.with_layout(render.netlist(d), layout)
    except precheck.PrecheckError as err:
        raise RingRowsError(str(err)) from err


def ring_rows(d, point, codes, run_dir, workers=1, wire=None, log=print, models_dir=None, layout=None):
    """Return the table rows of a design's ring stages at a corner point, one row a stage a code.

    point is (process, temp_c, vdd) and codes a list of (c, f). The schematic runs with wiring on the
    ring nets (estimated unless wire is given) and precheck's output load, codes in decks of up to
    CHUNK_CODES, at most workers side by side under run_dir. Each row holds the stage's delays from
    its input's half-supply crossing to its output's, its input and output transitions (20 to 80 % of
    the supply) and the load the model puts on it (see stage_rows), in the order of ring.conv_stages.
    The model (committed, or models_dir) gives the loads and sets each code's run length. With layout
    terms (candidate.layout_terms) the devices carry the layout's diffusion and the ring nets its wiring.
    """
    process, temp_c, vdd = point
    try:
        process, temp_c, vdd, codes = precheck.check_job(d, (process, temp_c, vdd, codes))
    except precheck.PrecheckError as err:
        raise RingRowsError(str(err)) from err
    point = (process, temp_c, round(vdd, 2))
    if layout is not None:
        try:
            wire = precheck.layout_wire(layout, wire)
        except precheck.PrecheckError as err:
            raise RingRowsError(str(err)) from err
    wire = wiring.estimated(d) if wire is None else wire
    try:
        model = fit.point({process: fit.load(process, models_dir or fit.MODELS)}, *point)
        periods = {code: ring.period_ps(model, d, *code, wire, check=False) for code in codes}
    except (fit.FitError, delay.ModelError) as err:
        raise RingRowsError(f"{process} {temp_c:g} C {vdd:.2f} V: {err}") from err

    # Spread the codes over decks of up to CHUNK_CODES
    size = max(1, min(CHUNK_CODES, math.ceil(len(codes) / max(1, workers))))
    chunks = [codes[k:k + size] for k in range(0, len(codes), size)]
    names = [f"{precheck.deck_name(process, temp_c, vdd, k)}" for k in range(len(chunks))]
    run_dir = Path(run_dir).resolve()
    log(f"ring_rows: {d.name}, {len(codes)} codes at {process} {temp_c:g} C {vdd:.2f} V in {len(chunks)} decks "
        f"on {workers} workers")

    def work(item):
        name, chosen = item
        try:
            found = _run(run_dir / name, deck(d, point, chosen, periods, wire, layout), name, chosen)
        except RingRowsError as err:
            log(f"ring_rows: {name} failed")
            return err
        log(f"ring_rows: {name} done, {len(chosen)} codes")
        return found

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(work, zip(names, chunks)))
    failed = [str(r) for r in results if isinstance(r, RingRowsError)]
    if failed:
        raise RingRowsError("; ".join(failed))
    measured = {code: edges for r, _ in results for code, edges in r.items()}
    halves = [f"({c},{f}) {net} {edge}" for _, notes in results for (c, f), net, edge, _ in notes]
    if halves:
        log(f"ring_rows: {len(halves)} transitions doubled from one half, the net turning short of 20 or 80 %: "
            + ", ".join(halves))
    return [row for code in codes for row in stage_rows(d, point, code, measured[code], model, wire)]


def point_key(row):
    return row["process"], float(row["temp_c"]), round(float(row["vdd"]), 2)


def _fit_point(item):
    (process, temp_c, vdd), rows, weight = item
    ring_stages = [r for r in rows if r["drive"] == DRIVE]
    point = {"process": process, "temp_c": temp_c, "vdd": vdd,
             "families": fit.fit_point(rows + ring_stages * (weight - 1), vdd)}
    point["errors"] = fit.errors(point, [r for r in rows if r["drive"] != DRIVE])
    point["ring_errors"] = fit.errors(point, ring_stages)
    return point


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(fit.ROOT) if path.is_relative_to(fit.ROOT) else path


def _codes_text(rows):
    codes = dict.fromkeys(r["config"].rsplit("@", 1)[-1] for r in rows)
    return ", ".join(codes)


def refit(models_dir, char_dir, rows, out_dir, workers=1, log=print, weight=1):
    """Refit the model at every point the ring rows belong to, with that point's characterised rows.

    Each ring row enters the fit weight times. A refitted point's errors are those of its characterised
    rows, as fit.py gives them, and its ring_errors those of its ring rows.

    Writes every process's model into out_dir: a refitted point replaces its own, and a process
    without ring rows is copied unchanged, as are the wiring files. Fails on a row whose point or
    family is not in the models or the tables. Returns the paths written.
    """
    models_dir, out_dir = Path(models_dir), Path(out_dir)
    if not (isinstance(weight, int) and weight >= 1):
        raise RingRowsError(f"weight {weight!r} is not a whole count of at least 1")
    if out_dir.resolve() in (models_dir.resolve(), fit.MODELS.resolve()):
        raise RingRowsError(f"{out_dir}: refitted models go to a folder of their own, not over {out_dir}")
    by_point = {}
    for r in rows:
        check_row(r)
        by_point.setdefault(point_key(r), []).append(r)
    processes = tuple(kit.CORNER_SECTIONS)
    unknown = sorted({p for p, _, _ in by_point} - set(processes))
    if unknown:
        raise RingRowsError(f"ring rows of process {unknown[0]!r}, which is not one of {', '.join(processes)}")
    docs = {p: fit.load(p, models_dir) for p in {p for p, _, _ in by_point}}

    # Check every row's point and family against the models and tables
    jobs = []
    for process in sorted(docs):
        try:
            table = fit.points_of(char.read_table(char.table_path(process, char_dir)))
        except char.CharError as err:
            raise RingRowsError(str(err)) from err
        for key, ring_group in by_point.items():
            if key[0] != process:
                continue
            where = f"{process} {key[1]:g} C {key[2]:.2f} V"
            try:
                model = fit.point(docs, *key)
            except fit.FitError as err:
                raise RingRowsError(f"ring rows at {where}: {err}") from err
            if key not in table:
                raise RingRowsError(f"ring rows at {where}: no characterised stages there in {char_dir}")
            known = {r["family"] for r in table[key]}
            for r in ring_group:
                if r["family"] not in model["families"] or r["family"] not in known:
                    raise RingRowsError(f"ring row {r['config']} at {where}: family {r['family']} is not in the "
                                        "models and tables")
            jobs.append((key, table[key] + ring_group, weight))

    log(f"ring_rows: refitting {len(jobs)} points with {len(rows)} ring stages on {workers} workers")
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        fitted = dict(zip((key for key, _, _ in jobs), pool.map(_fit_point, jobs)))

    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for process in processes:
        source, target = fit.model_path(process, models_dir), fit.model_path(process, out_dir)
        if process not in docs:
            shutil.copyfile(source, target)
            written.append(target)
            continue
        doc = docs[process]
        notes = []
        for k, p in enumerate(doc["points"]):
            key = (process, float(p["temp_c"]), round(float(p["vdd"]), 2))
            if key in fitted:
                doc["points"][k] = {**fitted[key], "ring_stages": [r["config"] for r in by_point[key]]}
                notes.append(f"{process} {key[1]:g} C {key[2]:.2f} V refitted with {len(by_point[key])} ring stages "
                             f"(each weighing {weight}) "
                             f"of {by_point[key][0]['config'].split(':')[0]} at {_codes_text(by_point[key])} "
                             f"and the rows of {_shown(char.table_path(process, char_dir))}")
        doc["generator"] = (f"Written by `{GENERATOR}.refit` (monodel/bench/ring_rows.py) from {_shown(source)}; "
                            + "; ".join(notes) + "; the other points unchanged; do not edit.")
        target.write_text(json.dumps(doc, indent=1, sort_keys=False) + "\n")
        written.append(target)
        for p in doc["points"]:
            if "ring_stages" in p and (process, float(p["temp_c"]), round(float(p["vdd"]), 2)) in fitted:
                e, r = p["errors"], p["ring_errors"]
                log(f"ring_rows: {process} {p['temp_c']:g} C {p['vdd']:.2f} V: fit_rms_pct = {e['fit_rms_pct']:.2f}, "
                    f"fit_delay_pct = {e['fit_delay_pct']:.2f}, ring_rms_pct = {r['fit_rms_pct']:.2f}, "
                    f"ring_delay_pct = {r['fit_delay_pct']:.2f} ({r['worst_fit']})")
    for path in sorted(models_dir.glob("wiring_*.json")):
        shutil.copyfile(path, out_dir / path.name)
        written.append(out_dir / path.name)
    log(f"ring_rows: wrote {len(written)} files to {out_dir}")
    return written
