"""Sizer of the conventional ring."""

import argparse
import json
import math
import os
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from monodel import design as design_mod
from monodel import limits, steps
from monodel.bench import precheck
from monodel.kits import ihp_sg13g2 as kit
from monodel.model import delay, fit, ring, wiring

ROOT = Path(__file__).resolve().parent.parent
GRID_UM = 0.05
WINDOW_MHZ = steps.WINDOW_MHZ
# Relative drive step of a branch for the period's sensitivity to its mismatch
DRIVE_STEP = 0.01
# Layout width of the hand-sized dco_conv less its device columns, and its height (draw at commit f7cff3a)
AREA_X0_UM = 63.30
AREA_HEIGHT_UM = 29.58
CONSTRAINTS = ("design", "ranges", "fmin", "fmax", "overlap", "fine_step", "carries", "supply_current", "area",
               "devices")
# An infeasible trial scores this much plus its violations, so the sampler first seeks feasibility
PENALTY = 1000.0
# Size of one unit of violation of each constraint, for the sampler
SCALES = {"fmin": 10.0, "fmax": 10.0, "overlap": 5.0, "fine_step": 0.5, "carries": 1.0, "supply_current": 50.0,
          "area": 500.0, "devices": 10.0}
UNITS = {"fmin": "MHz", "fmax": "MHz", "overlap": "MHz", "fine_step": "MHz", "carries": "ps", "supply_current": "uA",
         "area": "um2", "devices": "devices"}
BANKS = ("coarse", "fine")
# Trimmed weights start at bit 2 (weight 4); bits 0 and 1 are single narrow fingers
TRIM_FROM = 2
BANK_KEYS = ("order", "fixed_l", "fixed_wn", "fixed_ratio", "unit_l", "unit_wn", "unit_ratio", "two_fingers_from")
MARGIN_KEYS = ("fmin_pct", "fmax_pct", "overlap_mhz", "fine_step_pct", "carry_ratio", "sigma_ratio", "resolution_ps",
               "resolutions", "sigmas", "idd_pct", "area_pct")


class SizeError(ValueError):
    """A target, model or search that can't size a design."""


def load_target(path):
    """Read a target file; fail on a missing or garbled file or a missing key."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SizeError(f"{path}: {err}") from err
    need = {"target": ("name", "ring", "kit", "target_mhz", "trials", "seed", "design", "models", "mismatch",
                       "mismatch_point"),
            "choices": ("nc", "nf", "max_finger_um", *BANKS), "margins": MARGIN_KEYS, "budgets": ("devices",),
            "and2": ("wp", "wn", "l")}
    for table, keys in need.items():
        if table not in data:
            raise SizeError(f"{path}: missing table [{table}]")
        for key in keys:
            if key not in data[table]:
                raise SizeError(f"{path}: [{table}] has no key {key!r}")
    for bank in BANKS:
        for key in BANK_KEYS + (("trim",) if bank == "fine" else ()):
            if key not in data["choices"][bank]:
                raise SizeError(f"{path}: [choices.{bank}] has no key {key!r}")
    if "buffer" not in data:
        raise SizeError(f"{path}: missing [[buffer]]")
    target = data["target"]
    if not (isinstance(target["trials"], int) and target["trials"] > 0 and isinstance(target["seed"], int)):
        raise SizeError(f"{path}: trials must be a positive count and seed an integer")
    if target["ring"] != "conv":
        raise SizeError(f"{path}: ring {target['ring']!r} is not built yet; only 'conv' is")
    choices = data["choices"]
    for nc in choices["nc"]:
        for nf in choices["nf"]:
            if not (isinstance(nc, int) and isinstance(nf, int)) or nc + nf not in design_mod.BIT_COUNTS:
                raise SizeError(f"{path}: the bit split {nc} + {nf} gives {nc + nf} code bits; "
                                f"nc + nf must be 10 or 11")
    for bank in BANKS:
        trim = choices[bank].get("trim")
        if trim is not None and not (len(trim) == 2 and 0.5 <= trim[0] <= trim[1] <= 1.5):
            raise SizeError(f"{path}: [choices.{bank}] trim must be [low, high] within 0.5 to 1.5, not {trim}")
    data["path"] = str(path)
    return data


def snap(value, grid=GRID_UM):
    return round(round(value / grid) * grid, 6)


def suggest(trial, target):
    """Return one trial's choices: a list is a choice among its items, a pair [low, high] a range on the grid."""
    choices = target["choices"]
    params = {"nc": trial.suggest_categorical("nc", choices["nc"]), "nf": trial.suggest_categorical("nf", choices["nf"])}
    for bank in BANKS:
        table = choices[bank]
        for key in BANK_KEYS:
            name = f"{bank}.{key}"
            values = table[key]
            if key in ("order", "fixed_l", "two_fingers_from"):
                params[name] = trial.suggest_categorical(name, values)
            elif key == "unit_l":
                params[name] = values[trial.suggest_categorical(name, list(range(len(values))))]
            elif values[0] == values[1]:
                params[name] = values[0]
            else:
                params[name] = trial.suggest_float(name, values[0], values[1], step=GRID_UM)
    bits = {"coarse": params["nc"], "fine": params["nf"]}
    for bank in BANKS:
        if "trim" not in choices[bank]:
            continue
        low, high = choices[bank]["trim"]
        for bit in range(TRIM_FROM, bits[bank]):
            name = f"{bank}.trim{bit}"
            params[name] = trial.suggest_float(name, low, high, step=0.01) if low != high else low
    return params


def params_of(data, target):
    """Return the choices that give a design file's sizes, for a first trial; None where one lies off the choices."""
    params = {"nc": data["design"]["nc"], "nf": data["design"]["nf"]}
    for bank in BANKS:
        b, table = data[bank], target["choices"][bank]
        unit_l = [b["unit"]["l"], b["unit"]["lsw"]]
        if unit_l not in table["unit_l"] or b["fixed"]["l"] not in table["fixed_l"]:
            return None
        values = {"order": b["order"], "fixed_l": b["fixed"]["l"], "unit_l": table["unit_l"].index(unit_l),
                  "two_fingers_from": b["two_fingers_from"], "fixed_wn": b["fixed"]["wn"], "unit_wn": b["unit"]["wn"],
                  "fixed_ratio": b["fixed"]["wp"] / b["fixed"]["wn"], "unit_ratio": b["unit"]["wp"] / b["unit"]["wn"]}
        for key, value in values.items():
            if table[key][0] != table[key][-1] or key in ("order", "fixed_l", "unit_l", "two_fingers_from"):
                params[f"{bank}.{key}"] = value
    bits = {"coarse": data["design"]["nc"], "fine": data["design"]["nf"]}
    for bank in BANKS:
        if "trim" not in target["choices"][bank]:
            continue
        trim = data[bank].get("trim", [1.0] * bits[bank])
        low, high = target["choices"][bank]["trim"]
        if any(not low <= trim[bit] <= high for bit in range(TRIM_FROM, bits[bank])):
            return None
        for bit in range(TRIM_FROM, bits[bank]):
            params[f"{bank}.trim{bit}"] = trim[bit]
    return params


def tables(params, target):
    """Return the tables of a design file for one trial's choices."""
    out = {"design": {"name": target["target"]["name"], "ring": target["target"]["ring"],
                      "kit": target["target"]["kit"], "nc": params["nc"], "nf": params["nf"],
                      "max_finger_um": target["choices"]["max_finger_um"]}}
    for bank in BANKS:
        get = lambda key: params[f"{bank}.{key}"]
        fixed_wn = snap(get("fixed_wn"))
        unit_wn = snap(get("unit_wn"))
        l, lsw = get("unit_l")
        out[bank] = {
            "order": get("order"),
            "fixed": {"wp": snap(fixed_wn * get("fixed_ratio")), "wn": fixed_wn, "l": get("fixed_l")},
            "unit": {"wp": snap(unit_wn * get("unit_ratio")), "wn": unit_wn, "l": l, "lsw": lsw},
            "two_fingers_from": get("two_fingers_from"),
        }
    for bank, bits in (("coarse", params["nc"]), ("fine", params["nf"])):
        if any(f"{bank}.trim{b}" in params for b in range(TRIM_FROM, bits)):
            out[bank]["trim"] = [1.0] * TRIM_FROM + [round(params.get(f"{bank}.trim{b}", 1.0), 2)
                                                     for b in range(TRIM_FROM, bits)]
    out["and2"] = dict(target["and2"])
    out["buffer"] = [dict(b) for b in target["buffer"]]
    return out


def build(data, where="trial"):
    return design_mod.parse(data, where)


# Worker state: the models of every characterised point, set once a process
_POINTS = []


def _init(models_dir, processes):
    global _POINTS
    _POINTS = [p for process in processes for p in fit.load(process, models_dir)["points"]]


def points(models_dir, processes=tuple(kit.CORNER_SECTIONS)):
    """Return every characterised point of every process as (process, temp, vdd)."""
    return [(p["process"], p["temp_c"], p["vdd"]) for process in processes
            for p in fit.load(process, models_dir)["points"]]


def node_capacitance(edges):
    """Return the capacitance in fF that each ring net switches: its stage's own and its load, rise and fall averaged."""
    out = {}
    for e in edges:
        out.setdefault(e["net"], []).append(e["c_self"] + e["load"])
    return {net: sum(v) / len(v) for net, v in out.items()}


def supply_current_ua(model, d, code, wire, f_mhz):
    """Return the supply current at f_mhz of a code: every switched node's charge once a period (C V f)."""
    edges = ring.loop_edges(model, ring.conv_stages(d, *code), wire)
    c_ring = sum(node_capacitance(edges).values())
    first = [{"role": "fixed", "wp": d.buffer[0].wp, "wn": d.buffer[0].wn, "l": d.buffer[0].l}]
    second = [{"role": "fixed", "wp": d.buffer[1].wp, "wn": d.buffer[1].wn, "l": d.buffer[1].l}]
    own = lambda parts: sum(delay.stage_terms(model, parts, "inverter", e)["c_self"] for e in delay.EDGES) / 2
    c_buffer = own(first) + delay.stage_input(model, second, "inverter", "rise") + own(second) + precheck.OUT_LOAD_FF
    return f_mhz * model["vdd"] * (c_ring + c_buffer) * 1e-3


def point_figures(model, d, wire, target_mhz=500.0, window=WINDOW_MHZ, overlap_pct=None):
    """Return the figures of one characterised point: range, overlaps, fine step near the target, supply current.

    overlaps holds every coarse step's, or with overlap_pct only those of the steps with an end within that
    share of the target.

    fine_step is the largest change of one fine step among the coarse codes whose range reaches the window,
    or None where none does (500 MHz out of range or in a gap, which fmin, fmax and overlap judge).
    """
    top = (1 << d.nf) - 1
    coarse = range(1 << d.nc)
    freq = {}

    def f(c, fine):
        if (c, fine) not in freq:
            freq[(c, fine)] = 1e6 / ring.period_ps(model, d, c, fine, wire)
        return freq[(c, fine)]

    low = {c: f(c, 0) for c in coarse}
    high = {c: f(c, top) for c in coarse}
    overlaps = {c: high[c] - low[c + 1] for c in coarse if c + 1 in low}
    if overlap_pct is not None:
        band = (target_mhz * (1 - overlap_pct / 100), target_mhz * (1 + overlap_pct / 100))
        overlaps = {c: v for c, v in overlaps.items()
                    if any(band[0] <= x <= band[1] for x in (high[c], low[c + 1]))}
    near = [c for c in coarse if low[c] <= window[1] and high[c] >= window[0]]
    step = None
    for c in near:
        for k in range(top):
            a, b = f(c, k), f(c, k + 1)
            if window[0] <= a <= window[1] or window[0] <= b <= window[1]:
                size = abs(b - a)
                if step is None or size > step[0]:
                    step = (size, (c, k))
    ends = {code: freq[code] for code in freq if code[1] in (0, top)}
    nearest = min(ends, key=lambda code: (abs(ends[code] - target_mhz), code))
    return {"fmin": low[0], "fmax": high[max(coarse)], "overlaps": overlaps, "fine_step": step,
            "idd": supply_current_ua(model, d, nearest, wire, target_mhz)}


def switching_bits(a, b):
    return [bit for bit in range(max(a, b).bit_length()) if (a ^ b) >> bit & 1]


def branch_sigmas(table, cell):
    """Return each branch's relative drive sigma (p, n): its input devices' from the unit sweep.

    During an edge the inner node holds its charge at the rail, so the input device alone sets the pull;
    the stack's sigma at DC, which the switch shares, came out a third of the probe bench's at a carry.
    """
    from monodel import mismatch

    out = []
    for b in cell.branches:
        out.append(tuple(mismatch.branch_sigma_rel(table, stack, mismatch.INPUT, w / b.fingers, b.fingers, b.l, 0.0)
                         for stack, w in (("p", b.wp), ("n", b.wn))))
    return out


def sensitivity_ps(model, d, code, wire, stage, bit, edge, base_ps):
    """Return the period's change in ps a unit of relative drive of one branch brings on one edge."""
    stages = ring.conv_stages(d, *code)
    net, parts, kind, extra = stages[stage]
    parts = [dict(p) for p in parts]
    parts[1 + bit][f"drive_{edge}"] = 1 + DRIVE_STEP
    stages[stage] = (net, parts, kind, extra)
    return (ring.loop_period(model, stages, wire) - base_ps) / DRIVE_STEP


def carry_figures(model, d, wire, sigma_table):
    """Return every step of the monotonic_mismatch code set with its predicted decrease and mismatch sigma in ps.

    The sigma is the root sum of the switching branches': each branch's drive sigma, p for the rise and
    n for the fall, times the period's sensitivity to that drive, in each cell the branch sits in.
    """
    sigmas = {"coarse": branch_sigmas(sigma_table, d.coarse), "fine": branch_sigmas(sigma_table, d.fine)}
    period = {}

    def t(code):
        if code not in period:
            period[code] = ring.period_ps(model, d, *code, wire)
        return period[code]

    out = []
    for a, b in steps.carry_steps(d.nc, d.nf):
        bank, cells, index = ("coarse", (0, 1), 0) if a[0] != b[0] else ("fine", (2,), 1)
        variance = 0.0
        for bit in switching_bits(a[index], b[index]):
            on = a if a[index] >> bit & 1 else b
            for stage in cells:
                for edge, sigma in zip(delay.EDGES, sigmas[bank][bit]):
                    variance += (sensitivity_ps(model, d, on, wire, stage, bit, edge, t(on)) * sigma) ** 2
        out.append({"step": (a, b), "decrease_ps": t(a) - t(b), "sigma_ps": math.sqrt(variance)})
    return out


def estimated_area(d):
    """Return the layout's area in um2: device columns side by side, each as wide as its lengths."""
    def columns(cell):
        width = cell.fixed["l"] * math.ceil(max(cell.fixed["wp"], cell.fixed["wn"]) / d.max_finger - 1e-9)
        return width + sum(b.fingers * (b.l + b.lsw) for b in cell.branches)

    x = AREA_X0_UM + 2 * columns(d.coarse) + columns(d.fine)
    return x * AREA_HEIGHT_UM


def _figures_at(args):
    data, index, wire, target_mhz, overlap_pct = args
    d = build(data)
    model = _POINTS[index]
    try:
        return {"ok": True, **point_figures(model, d, wire, target_mhz, overlap_pct=overlap_pct)}
    except delay.ModelError as err:
        return {"ok": False, "error": f"{model['process']} {model['temp_c']:g} C {model['vdd']:g} V: {err}"}


def _carries_at(args):
    data, index, wire, sigma_path = args
    from monodel import mismatch

    d = build(data)
    try:
        return {"ok": True, "carries": carry_figures(_POINTS[index], d, wire, mismatch.load(sigma_path))}
    except delay.ModelError as err:
        return {"ok": False, "error": f"carries: {err}"}


def worst(values, key):
    """Return the item of least key; of equal keys, the first in sorted order of the items' names."""
    if not values:
        raise SizeError("no values to pick the worst of")
    return min(sorted(values), key=lambda name: key(values[name]))


def margins(figures, carries, d, target, rows):
    """Return each constraint's margin in its unit (met where at least 0) and where it is least.

    figures holds each point's figures by name, carries the steps at the mismatch point; each margin
    already takes off the model's measured error on its figure (the target's [margins]).
    """
    m = target["margins"]
    fmin_limit = rows["fmin"]["max"] * (1 - m["fmin_pct"] / 100)
    fmax_limit = rows["fmax"]["min"] * (1 + m["fmax_pct"] / 100)
    step_limit = rows["fine_step"]["max"] * (1 - m["fine_step_pct"] / 100)
    idd_limit = rows["supply_current"]["max"] * (1 - m["idd_pct"] / 100)
    area_limit = rows["area"]["max"] * (1 - m["area_pct"] / 100)
    out = {}
    at = worst(figures, lambda v: -v["fmin"])
    out["fmin"] = (fmin_limit - figures[at]["fmin"], at)
    at = worst(figures, lambda v: v["fmax"])
    out["fmax"] = (figures[at]["fmax"] - fmax_limit, at)
    overlaps = {(name, c): v for name, fig in figures.items() for c, v in fig["overlaps"].items()}
    if overlaps:
        at = worst(overlaps, lambda v: v)
        out["overlap"] = (overlaps[at] - m["overlap_mhz"], f"{at[0]}, coarse step {at[1]}")
    else:
        out["overlap"] = (-math.inf, "no coarse step to judge")
    judged = {name: fig["fine_step"] for name, fig in figures.items() if fig["fine_step"] is not None}
    if judged:
        at = worst(judged, lambda v: -v[0])
        out["fine_step"] = (step_limit - judged[at][0], f"{at}, code {judged[at][1]}")
    else:
        out["fine_step"] = (-math.inf, "no point has a fine step near the target")
    floor = m["resolutions"] * m["resolution_ps"]
    by_step = {c["step"]: c for c in carries}
    carry = lambda c: c["decrease_ps"] / m["carry_ratio"] - m["sigmas"] * m["sigma_ratio"] * c["sigma_ps"] - floor
    at = worst(by_step, carry)
    c = by_step[at]
    out["carries"] = (carry(c), f"{at[0]} to {at[1]}: {c['decrease_ps']:.2f} ps, sigma {c['sigma_ps']:.2f} ps")
    at = worst(figures, lambda v: -v["idd"])
    out["supply_current"] = (idd_limit - figures[at]["idd"], at)
    out["area"] = (area_limit - estimated_area(d), "estimate")
    out["devices"] = (target["budgets"]["devices"] - d.transistors, f"{d.transistors} transistors")
    return out


class Evaluator:
    """Evaluates one design at every characterised point, the points side by side on worker processes."""

    def __init__(self, target, workers=1):
        t = target["target"]
        self.target = target
        self.rows = limits.load()
        self.models = str(ROOT / t["models"]) if not Path(t["models"]).is_absolute() else t["models"]
        self.sigma_path = str(ROOT / t["mismatch"]) if not Path(t["mismatch"]).is_absolute() else t["mismatch"]
        processes = tuple(kit.CORNER_SECTIONS)
        self.names = [f"{p} {temp:g} C {vdd:g} V" for p, temp, vdd in points(self.models, processes)]
        mp = t["mismatch_point"]
        self.mismatch_index = self.names.index(f"{mp['process']} {float(mp['temp']):g} C {float(mp['vdd']):g} V")
        _init(self.models, processes)
        self.pool = ProcessPoolExecutor(workers, initializer=_init, initargs=(self.models, processes)) if workers > 1 else None

    def close(self):
        if self.pool:
            self.pool.shutdown()

    def _map(self, fn, jobs):
        return list(self.pool.map(fn, jobs)) if self.pool else [fn(j) for j in jobs]

    def __call__(self, data):
        """Return (objective, margins, error) of a design's tables; error names why it can't be judged."""
        try:
            d = build(data)
        except design_mod.DesignError as err:
            return math.inf, {}, f"design: {err}"
        wire = wiring.estimated(d)
        t = self.target["target"]
        jobs = [(data, i, wire, float(t["target_mhz"]), t.get("overlap_pct")) for i in range(len(self.names))]
        results = self._map(_figures_at, jobs)
        results += self._map(_carries_at, [(data, self.mismatch_index, wire, self.sigma_path)])
        failed = [r["error"] for r in results if not r["ok"]]
        if failed:
            return math.inf, {}, f"ranges: {failed[0]}"
        figures = {name: r for name, r in zip(self.names, results)}
        m = margins(figures, results[-1]["carries"], d, self.target, self.rows)
        return max(r["idd"] for r in results[:-1]), m, None


def violations(margin, error):
    """Return each constraint's violation in units of its scale, at most 0 where met; a design not judged scores 100 each."""
    if error:
        return [100.0] * len(SCALES)
    return [-margin[name][0] / SCALES[name] for name in SCALES]


def search(target, evaluate, trials=None, seed=None, log=print, start=None):
    """Run the TPE search; return (study, best trial or None)."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    trials = trials or target["target"]["trials"]
    seed = target["target"]["seed"] if seed is None else seed
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=min(40, max(1, trials // 5)), multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    if start:
        study.enqueue_trial(start, skip_if_exists=True)
    best = None
    begin = time.process_time()

    def objective(trial):
        nonlocal best
        data = tables(suggest(trial, target), target)
        value, margin, error = evaluate(data)
        excess = sum(min(max(0.0, v), 100.0) for v in violations(margin, error))
        trial.set_user_attr("margins", {k: [v[0], str(v[1])] for k, v in margin.items()})
        trial.set_user_attr("error", error)
        trial.set_user_attr("tables", data)
        feasible = error is None and all(v[0] >= 0 for v in margin.values())
        if feasible and (best is None or value < best[0]):
            best = (value, trial.number)
        if trial.number % 10 == 0 or trial.number == trials - 1:
            state = f"best feasible {best[0]:.1f} uA at trial {best[1]}" if best else "none feasible yet"
            log(f"size: trial {trial.number + 1} of {trials}: {state}")
        return value if feasible else PENALTY + excess

    study.optimize(objective, n_trials=trials)
    log(f"size: {trials} trials in {time.process_time() - begin:.0f} CPU-s of the search process")
    chosen = study.trials[best[1]] if best else None
    return study, chosen


def unmet(study):
    """Return each constraint's best margin over every trial, and the constraints that no trial met."""
    best = {}
    for t in study.trials:
        for name, (value, where) in t.user_attrs.get("margins", {}).items():
            if name not in best or value > best[name][0]:
                best[name] = (value, where)
    errors = [t.user_attrs["error"] for t in study.trials if t.user_attrs.get("error")]
    if not best:
        return {}, ["every trial: " + (errors[0] if errors else "no figures")]
    return best, sorted(name for name, (value, _) in best.items() if value < 0)


def write_trials(study, path):
    """Write one JSON line a trial: number, objective, error, margins and the design's tables."""
    with Path(path).open("w") as out:
        for t in study.trials:
            out.write(json.dumps({"trial": t.number, "value": t.value, "error": t.user_attrs.get("error"),
                                  "margins": t.user_attrs.get("margins"), "tables": t.user_attrs.get("tables")}) + "\n")


def point_of(name):
    """Return (process, temp, vdd) of a point named as the sizer names it ("tt 27 C 1.2 V")."""
    try:
        process, temp, unit_c, vdd, unit_v = name.split()
        if (unit_c, unit_v) != ("C", "V"):
            raise ValueError(name)
        return process, float(temp), float(vdd)
    except ValueError as err:
        raise SizeError(f"no point in {name!r}") from err


def check_jobs(d, margin, model_at, wire, window=WINDOW_MHZ):
    """Return {constraint: (point, codes)}: the codes each constraint binds at, where the model puts its least margin.

    The fine step takes every code of each coarse code whose predicted range meets the window, and of the
    coarse codes on either side, because the schematic may put 500 MHz one coarse code over.
    """
    top, last = (1 << d.nf) - 1, (1 << d.nc) - 1
    where = {name: margin[name][1].split(", ")[0] for name in ("fmin", "fmax", "overlap", "fine_step")}
    jobs = {"fmin": (where["fmin"], [(0, 0)]), "fmax": (where["fmax"], [(last, top)]),
            "overlap": (where["overlap"], [code for c in range(last) for code in ((c, top), (c + 1, 0))])}
    model = model_at(where["fine_step"])
    near = [c for c in range(last + 1)
            if 1e6 / ring.period_ps(model, d, c, 0, wire) <= window[1]
            and 1e6 / ring.period_ps(model, d, c, top, wire) >= window[0]]
    if near:
        coarse = range(max(0, min(near) - 1), min(last, max(near) + 1) + 1)
        jobs["fine_step"] = (where["fine_step"], [(c, f) for c in coarse for f in range(top + 1)])
    return jobs


def simulated_margins(d, jobs, freqs, carries, target, sigmas=None):
    """Return each checked constraint's margin in ngspice against its limit, with no model error taken off.

    freqs holds {(point, code): MHz}; carries the sizer's steps with their model sigma at the mismatch
    point. sigmas maps a step to its sampled sigma in ps; every other step takes the model's sigma times
    the largest ratio of sampled to model sigma, or the target's sigma_ratio where nothing was sampled.
    """
    rows, m = limits.load(), target["margins"]
    top = (1 << d.nf) - 1
    f = lambda point, code: freqs[(point, code)]
    out = {}
    point = jobs["fmin"][0]
    out["fmin"] = rows["fmin"]["max"] - f(point, (0, 0))
    point = jobs["fmax"][0]
    out["fmax"] = f(point, jobs["fmax"][1][0]) - rows["fmax"]["min"]
    point = jobs["overlap"][0]
    steps = range((1 << d.nc) - 1)
    overlaps = {c: f(point, (c, top)) - f(point, (c + 1, 0)) for c in steps}
    pct = target["target"].get("overlap_pct")
    if pct is not None:
        target_mhz = float(target["target"]["target_mhz"])
        low, high = target_mhz * (1 - pct / 100), target_mhz * (1 + pct / 100)
        overlaps = {c: v for c, v in overlaps.items()
                    if any(low <= f(point, x) <= high for x in ((c, top), (c + 1, 0)))}
    out["overlap"] = min(overlaps.values()) if overlaps else -math.inf
    if "fine_step" in jobs:
        point, codes = jobs["fine_step"]
        held = set(codes)
        sizes = [abs(f(point, (c, k + 1)) - f(point, (c, k))) for c, k in codes if (c, k + 1) in held
                 if any(WINDOW_MHZ[0] <= f(point, x) <= WINDOW_MHZ[1] for x in ((c, k), (c, k + 1)))]
        out["fine_step"] = rows["fine_step"]["max"] - max(sizes) if sizes else -math.inf
    if "carries" in jobs:
        point = jobs["carries"][0]
        floor = m["resolutions"] * m["resolution_ps"]
        sigma = carry_sigmas(carries, sigmas or {}, m["sigma_ratio"])
        out["carries"] = min(1e6 / f(point, c["step"][0]) - 1e6 / f(point, c["step"][1])
                             - m["sigmas"] * sigma[c["step"]] - floor for c in carries)
    return out


def carry_sigmas(carries, sampled, default_ratio):
    """Return each step's sigma in ps: sampled where it was, else the model's times the largest sampled ratio."""
    ratios = [sampled[c["step"]] / c["sigma_ps"] for c in carries if c["step"] in sampled and c["sigma_ps"] > 0]
    ratio = max(ratios) if ratios else default_ratio
    return {c["step"]: sampled.get(c["step"], c["sigma_ps"] * ratio) for c in carries}


def binding_carries(d, carries, target):
    """Return the steps whose sigma the check samples: the least coarse and fine carry in sigmas of the model.

    With five coarse bits the carries (15,0) to (16,0) and (15,top) to (16,top) join them, because the
    fifth bit's carry is the weakest under mismatch.
    """
    m = target["margins"]
    floor = m["resolutions"] * m["resolution_ps"]
    in_sigmas = lambda c: (c["decrease_ps"] / m["carry_ratio"] - floor) / max(c["sigma_ps"], 1e-9)
    chosen = []
    for coarse in (True, False):
        group = {c["step"]: c for c in carries if (c["step"][0][0] != c["step"][1][0]) == coarse}
        if group:
            chosen.append(worst(group, in_sigmas))
    if d.nc == 5:
        top = (1 << d.nf) - 1
        chosen += [((15, 0), (16, 0)), ((15, top), (16, top))]
    return list(dict.fromkeys(chosen))


# Shifts from the check's schematic to the candidate's extracted netlist are read at the specification's corners
SHIFT_CORNERS = (("tt", 27.0, 1.2), ("ss", 125.0, 1.14), ("ff", -40.0, 1.26))


def shift_codes(d, jobs, freqs, sampled_steps):
    """Return the codes where each figure binds in the check: the ends, the least overlap, the largest fine step
    and the sampled carries."""
    top, last = (1 << d.nf) - 1, (1 << d.nc) - 1
    f = lambda point, code: freqs[(point, code)]
    point = jobs["overlap"][0]
    step = min(range(last), key=lambda c: (f(point, (c, top)) - f(point, (c + 1, 0)), c))
    out = {"fmin": [(0, 0)], "fmax": [(last, top)], "overlap": [(step, top), (step + 1, 0)]}
    if "fine_step" in jobs:
        point, codes = jobs["fine_step"]
        held = set(codes)
        pairs = [(c, k) for c, k in codes if (c, k + 1) in held
                 and any(WINDOW_MHZ[0] <= f(point, x) <= WINDOW_MHZ[1] for x in ((c, k), (c, k + 1)))]
        if pairs:
            c, k = max(pairs, key=lambda ck: (abs(f(point, (ck[0], ck[1] + 1)) - f(point, ck)), ck))
            out["fine_step"] = [(c, k), (c, k + 1)]
    out["carries"] = sorted({code for step in sampled_steps for code in step})
    return out


def figure_of(name, codes, table):
    """Return a figure from one corner's frequencies: a frequency, an overlap or step in MHz, a least decrease in ps."""
    f = lambda code: table[code]
    if name in ("fmin", "fmax"):
        return f(codes[0])
    if name == "overlap":
        return f(codes[0]) - f(codes[1])
    if name == "fine_step":
        return abs(f(codes[1]) - f(codes[0]))
    if name == "carries":
        pairs = list(zip(codes[0::2], codes[1::2]))
        return min(1e6 / f(a) - 1e6 / f(b) for a, b in pairs)
    raise SizeError(f"no figure {name!r}")


# Sense of each margin against its figure: +1 where a larger figure is a larger margin
SENSE = {"fmin": -1, "fmax": 1, "overlap": 1, "fine_step": -1, "carries": 1}


def shifts(codes, schematic, extracted):
    """Return each figure's worst change of margin from the check's schematic to the extracted netlist.

    schematic and extracted map a corner's name to {(c, f): MHz}. fmin and fmax shift in % of the
    frequency, the others in their own unit; the worst is the corner where the margin falls most.
    """
    out = {}
    for name, group in codes.items():
        if not group:
            continue
        moves = {}
        for corner in schematic:
            a = figure_of(name, group, schematic[corner])
            b = figure_of(name, group, extracted[corner])
            moves[corner] = SENSE[name] * ((b / a - 1) * 100 if name in ("fmin", "fmax") else b - a)
        at = worst(moves, lambda v: v)
        out[name] = (moves[at], at)
    return out


def apply_shifts(schematic, shift, rows):
    """Return the check's margins with each figure's worst shift to the extracted netlist made part of them.

    A shift counts in either sense, at the corner where it is least; fmin and fmax move by their share of
    the schematic's frequency at the binding code.
    """
    out = dict(schematic)
    frequency = {"fmin": rows["fmin"]["max"] - schematic.get("fmin", 0.0),
                 "fmax": rows["fmax"]["min"] + schematic.get("fmax", 0.0)}
    for name, (move, _) in shift.items():
        if name in out:
            out[name] += move / 100 * frequency[name] if name in frequency else move
    return out


def check(target, design_path, run_dir, workers, log=print, layout=True, samples=None):
    """Check a design in ngspice where each constraint binds; return its record.

    The check draws and extracts the design, runs its schematic with the layout's diffusion and wiring at
    the binding codes, samples the sigma of the binding carries over mismatch, and reads each figure's
    shift from that schematic to the extracted netlist at tt, ss and ff. The record holds predicted,
    simulated (with the shifts taken off), schematic (without them), shifts, sigmas, cpu_minutes and codes.
    """
    from monodel import mismatch
    from monodel.bench import candidate, carry_sigma

    run_dir = Path(run_dir)
    data = tomllib.loads(Path(design_path).read_text())
    d = design_mod.load(design_path)
    evaluate = Evaluator(target, workers)
    try:
        _, margin, error = evaluate({k: data[k] for k in ("design", "coarse", "fine", "and2", "buffer")})
    finally:
        evaluate.close()
    if error:
        raise SizeError(f"{design_path}: the model can't judge it: {error}")
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.time()
    terms, netlist = None, None
    wire = wiring.estimated(d)
    if layout:
        netlist = candidate.draw_and_extract(design_path, run_dir / "layout", log=log)
        terms = candidate.layout_terms(d, Path(netlist).read_text())
        wire = terms["wire"]
    models = {process: fit.load(process, evaluate.models) for process in {p["process"] for p in _POINTS}}
    model_at = lambda name: fit.point(models, *point_of(name))
    jobs = check_jobs(d, margin, model_at, wire)
    mismatch_point = evaluate.names[evaluate.mismatch_index]
    carries = carry_figures(model_at(mismatch_point), d, wire, mismatch.load(evaluate.sigma_path))
    jobs["carries"] = (mismatch_point, sorted({code for c in carries for code in c["step"]}))
    merged = {}
    for point, codes in jobs.values():
        merged.setdefault(point, set()).update(codes)
    total = sum(len(codes) for codes in merged.values())
    log(f"check: {total} codes at {len(merged)} points on {workers} workers")
    found = precheck.frequencies(d, [(*point_of(p), sorted(codes)) for p, codes in merged.items()],
                                 run_dir / "schematic", workers, log=log, layout=terms)
    freqs = {(f"{process} {temp:g} C {vdd:g} V", code): mhz for (process, temp, vdd, code), mhz in found.items()}

    # Sample the binding carries over mismatch
    sampled_steps = binding_carries(d, carries, target)
    samples = samples or target["target"].get("carry_samples", carry_sigma.SAMPLES)
    sampled = carry_sigma.sampled(d, sampled_steps, run_dir / "sigma", samples=samples, workers=workers,
                                  wire=wire, layout=terms, log=log)
    sigmas = {step: v["sigma_ps"] for step, v in sampled.items()}
    schematic = simulated_margins(d, jobs, freqs, carries, target, sigmas)

    # Read each figure's shift to the extracted netlist at tt, ss and ff
    shift, codes = {}, shift_codes(d, jobs, freqs, sampled_steps)
    if layout:
        every = sorted({code for group in codes.values() for code in group})
        corner_jobs = [(process, temp, vdd, every) for process, temp, vdd in SHIFT_CORNERS]
        on_schematic = precheck.frequencies(d, corner_jobs, run_dir / "shift_schematic", workers, log=log,
                                            layout=terms)
        on_layout = candidate.extracted_frequencies(d, netlist, corner_jobs, run_dir / "shift_extracted", workers,
                                                    log=log)
        by_corner = lambda table: {process: {code: table[(process, temp, vdd, code)] for code in every}
                                   for process, temp, vdd in SHIFT_CORNERS}
        shift = shifts(codes, by_corner(on_schematic), by_corner(on_layout))
    simulated = apply_shifts(schematic, shift, limits.load())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    log(f"check: cpu_minutes = {cpu:.1f}, wall_minutes = {(time.time() - start) / 60:.1f}")
    model_sigma = {c["step"]: c["sigma_ps"] for c in carries}
    return {"predicted": margin, "schematic": schematic, "simulated": simulated, "shifts": shift,
            "sigmas": {step: (sampled[step]["sigma_ps"], model_sigma.get(step), sampled[step]["decrease_ps"])
                       for step in sampled},
            "jobs": jobs, "freqs": freqs, "cpu_minutes": cpu, "design": d, "netlist": netlist, "wire": wire,
            "layout": terms}


# Rounds of search and check before the sizer gives up
ROUNDS = 3
# Codes a checked point gives to the fit when a round falls short
CORRECTION_CODES = 12
# Times each ring stage enters the refit: at 1 the refit closed a third of the period error at tt on the
# hand-sized design, at 16 about two thirds, on codes held out of it too (monodel.bench.ring_rows)
RING_WEIGHT = 16
# Keys that a round after the first holds at the checked design's values
DISCRETE = ("nc", "nf", *(f"{bank}.{key}" for bank in BANKS for key in ("order", "fixed_l", "unit_l",
                                                                         "two_fingers_from")))


def models_dir(target):
    """Return a target's model folder as an absolute path."""
    path = Path(target["target"]["models"])
    return path if path.is_absolute() else ROOT / path


def short_rows(simulated):
    """Return the constraints whose simulated margin is under 0, in name order."""
    return sorted(name for name, value in simulated.items() if not value >= 0)


def run_rounds(search_round, check_round, correct, rounds=ROUNDS, log=print):
    """Search, check and correct until a checked design meets every row, at most `rounds` times.

    search_round(k) returns the chosen trial's record (with "tables") or None when no trial met the
    model; check_round(k, chosen) returns the check's record (with "simulated"); correct(k, chosen,
    checked) changes what the next search uses. Return (accepted or None, records, the rows still short).
    """
    records = []
    missed = []
    for k in range(1, rounds + 1):
        log(f"size: round {k} of {rounds}: search")
        chosen = search_round(k)
        if chosen is None:
            records.append({"round": k, "chosen": None, "check": None, "short": ["model"]})
            log(f"size: round {k}: no trial met every constraint on the model")
            return None, records, missed or ["model"]
        log(f"size: round {k}: check of trial {chosen.get('trial')}")
        checked = check_round(k, chosen)
        missed = short_rows(checked["simulated"])
        records.append({"round": k, "chosen": chosen, "check": checked, "short": missed})
        if not missed:
            log(f"size: round {k}: every simulated margin is met")
            return chosen, records, []
        log(f"size: round {k}: short in ngspice: {', '.join(missed)}")
        if k < rounds:
            correct(k, chosen, checked)
    return None, records, missed


def held_choices(target, params):
    """Return a copy of the target whose discrete choices are held at one trial's values."""
    import copy

    out = copy.deepcopy(target)
    choices = out["choices"]
    for key in DISCRETE:
        if key not in params:
            continue
        if "." in key:
            bank, name = key.split(".")
            value = params[key]
            choices[bank][name] = [choices[bank][name][value]] if name == "unit_l" else [value]
        else:
            choices[key] = [params[key]]
    return out


def rounds_lines(records, name, units=UNITS):
    """Return the Markdown table of every round's predicted, schematic and simulated margins."""
    lines = [f"| Round | Trial | Constraint | Predicted | Schematic | Shift | Simulated | Unit |",
             "|---|---|---|---|---|---|---|---|"]
    for r in records:
        if r["check"] is None:
            lines.append(f"| {r['round']} | none | every | no trial met the model | | | | |")
            continue
        c = r["check"]
        for row in c["simulated"]:
            move = c["shifts"].get(row)
            shift = f"{move[0]:+.3f}{' %' if row in ('fmin', 'fmax') else ''} ({move[1]})" if move else ""
            trial = f"{r['chosen'].get('trial')}{'' if r['chosen'].get('feasible', True) else ' (nearest)'}"
            lines.append(f"| {r['round']} | {trial} | {row} | {c['predicted'][row][0]:+.3f} | "
                         f"{c['schematic'][row]:+.3f} | {shift} | {c['simulated'][row]:+.3f} | {units[row]} |")
    lines += ["", "| Round | Carry | Sampled sigma (ps) | Model sigma (ps) | Mean decrease (ps) |", "|---|---|---|---|---|"]
    for r in records:
        for step, (sampled, model, decrease) in ((r["check"] or {}).get("sigmas") or {}).items():
            model_text = f"{model:.3f}" if model is not None else "n/a"
            lines.append(f"| {r['round']} | {step[0]} to {step[1]} | {sampled:.3f} | {model_text} | {decrease:.2f} |")
    return lines


def fmt(value):
    return f"{value:.6g}"


def commit_name(root=ROOT):
    """Return the commit the sizer ran at, marked where the working tree differs from it."""
    import subprocess

    def git(*args):
        return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise SizeError(f"no commit to name: {head.stderr.strip() or 'git rev-parse failed'}")
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + (" (working tree changed)" if dirty else "")


GENERATED = re.compile(r"^# Generated by `monodel size` \(monodel/size\.py\) from target (\S+), seed (-?\d+), "
                       r"(\d+) trials, at commit ([0-9a-f]+(?: \(working tree changed\))?)\.$", re.M)


def generated_by(path):
    """Return (target, seed, trials, commit) of a design file written by the sizer; fail on any other file."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SizeError(f"{path}: {err}") from err
    head = "\n".join(line for line in text.splitlines()[:6] if line.startswith("#"))
    if "hand-sized" in head.lower():
        raise SizeError(f"{path}: a hand-sized design, not written by monodel size")
    m = GENERATED.search(head)
    if not m:
        raise SizeError(f"{path}: no line naming monodel size, its target, seed, trials and commit")
    return m.group(1), int(m.group(2)), int(m.group(3)), m.group(4)


def design_text(data, target, trial, command, margin, commit, trials=None, round_number=1):
    """Return a design file for a chosen trial, with a header naming its generator, target, seed and commit."""
    t = target["target"]
    trials = trials or t["trials"]
    lines = [f"# {t['name']}: sized design; do not edit.",
             f"# Generated by `monodel size` (monodel/size.py) from target {target['path']}, seed {t['seed']}, "
             f"{trials} trials, at commit {commit}.",
             f"# Command `{command}`; trial {trial} of round {round_number}. reports/sizing.md gives each round's "
             "predicted and simulated margins.",
             "", "[design]"]
    for key in ("name", "ring", "kit"):
        lines.append(f'{key} = "{data["design"][key]}"')
    lines += [f"nc = {data['design']['nc']}", f"nf = {data['design']['nf']}",
              f"max_finger_um = {fmt(data['design']['max_finger_um'])}", ""]
    for bank, label in (("coarse", "Stages 1 and 2, coarse code C and CB"), ("fine", "Stage 3, fine code F and FB")):
        b = data[bank]
        lines += [f"# {label}", f"[{bank}]", f'order = "{b["order"]}"',
                  "fixed = { " + ", ".join(f"{k} = {fmt(b['fixed'][k])}" for k in ("wp", "wn", "l")) + " }",
                  "unit = { " + ", ".join(f"{k} = {fmt(b['unit'][k])}" for k in ("wp", "wn", "l", "lsw")) + " }",
                  f"two_fingers_from = {b['two_fingers_from']}"]
        if "trim" in b:
            lines.append("trim = [" + ", ".join(fmt(x) for x in b["trim"]) + "]")
        lines.append("")
    lines += ["# Enable gate, NAND2 and inverter", "[and2]"]
    lines += [f"{k} = {fmt(data['and2'][k])}" for k in ("wp", "wn", "l")]
    lines += ["", "# Output buffer, two inverters from the enable gate's output"]
    for b in data["buffer"]:
        lines += ["[[buffer]]"] + [f"{k} = {fmt(b[k])}" for k in ("wp", "wn", "l")] + [""]
    lines += ["[notes]", 'text = """', f"Predicted margins of trial {trial} (model less its measured error):"]
    lines += [f"- {name}: {margin[name][0]:+.3f} {UNITS[name]} at {margin[name][1]}" for name in SCALES]
    lines += ['"""', ""]
    return "\n".join(lines)


def margin_lines(margin):
    return [f"size: {name:15s} margin {value:+10.3f} {UNITS[name]:7s} at {where}"
            for name, (value, where) in ((n, margin[n]) for n in SCALES)]


def check_lines(checked):
    """Return the check's printed lines: each row's predicted, schematic and simulated margin, shifts and sigmas."""
    out = []
    for name, value in checked["simulated"].items():
        predicted = checked["predicted"][name]
        move = checked["shifts"].get(name)
        shift = f", shift {move[0]:+.3f}{' %' if name in ('fmin', 'fmax') else ''} at {move[1]}" if move else ""
        out.append(f"check: {name:15s} predicted margin {predicted[0]:+10.3f}, schematic {checked['schematic'][name]:+10.3f}"
                   f"{shift}, simulated {value:+10.3f} {UNITS[name]} at {predicted[1]}")
    for step, (sampled, model, decrease) in checked["sigmas"].items():
        model_text = f"{model:.3f} ps" if model is not None else "n/a"
        out.append(f"check: carry {step[0]} to {step[1]}: decrease {decrease:.2f} ps, sampled sigma {sampled:.3f} ps, "
                   f"model sigma {model_text}, margin {decrease - 4.5 * sampled:+.2f} ps before the resolution floor")
    return out


def correction_codes(checked, per_point=CORRECTION_CODES):
    """Return {point: codes} whose stages join the fit: each short row's binding codes first, then codes spread
    over what the check ran at that point, at most per_point a point."""
    jobs, freqs = checked["jobs"], checked["freqs"]
    out = {}
    for name in short_rows(checked["simulated"]) or list(jobs):
        if name not in jobs:
            continue
        point, codes = jobs[name]
        chosen = out.setdefault(point, [])
        ran = sorted(code for code in codes if (point, code) in freqs)
        spread = [ran[round(k * (len(ran) - 1) / max(1, per_point - 1))] for k in range(min(per_point, len(ran)))]
        for code in spread:
            if code not in chosen and len(chosen) < per_point:
                chosen.append(code)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="monodel size", description="Size a ring over every characterised point")
    parser.add_argument("target", help="target file, e.g. specs/dco_conv.toml")
    parser.add_argument("--trials", type=int, default=None, help="trials instead of the target's count")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="points evaluated side by side")
    parser.add_argument("--out", default=None, help="design file to write instead of the target's")
    parser.add_argument("--trials-log", default=None, help="JSON lines of every trial's choices and margins")
    parser.add_argument("--start", default=None, help="design file whose sizes are the first trial")
    parser.add_argument("--check", default=None, metavar="DESIGN",
                        help="check a design in ngspice where each constraint binds, and search nothing")
    parser.add_argument("--no-layout", action="store_true",
                        help="check the schematic with estimated wiring, without drawing the design")
    parser.add_argument("--rounds", type=int, default=ROUNDS, help="rounds of search and check, at most 3")
    parser.add_argument("--run", default="build/size/check", help="run folder of the check and the rounds")
    parser.add_argument("--report", default=None, help="Markdown file for the rounds' margins")
    args = parser.parse_args(argv)
    try:
        target = load_target(args.target)
        if not 1 <= args.rounds <= ROUNDS:
            raise SizeError(f"--rounds {args.rounds}: the sizer runs 1 to {ROUNDS} rounds")
    except SizeError as err:
        print(f"monodel size: {err}", file=sys.stderr)
        return 2
    failures = (SizeError, design_mod.DesignError, delay.ModelError, precheck.PrecheckError, ValueError, OSError,
                RuntimeError)
    if args.check:
        try:
            checked = check(target, args.check, args.run, args.workers, layout=not args.no_layout)
        except failures as err:
            print(f"monodel size: check failed: {err}", file=sys.stderr)
            return 1
        for line in check_lines(checked):
            print(line)
        short = short_rows(checked["simulated"])
        print(f"check: {'short: ' + ', '.join(short) if short else 'every simulated margin is met'}")
        return 1 if short else 0

    trials = args.trials or target["target"]["trials"]
    start = None
    if args.start:
        try:
            start = params_of(tomllib.loads(Path(args.start).read_text()), target)
        except (OSError, tomllib.TOMLDecodeError, KeyError) as err:
            print(f"monodel size: {args.start}: {err}", file=sys.stderr)
            return 2
        if start is None:
            print(f"monodel size: {args.start} lies off the target's choices", file=sys.stderr)
            return 2
    try:
        commit = commit_name()
    except SizeError as err:
        print(f"monodel size: {err}", file=sys.stderr)
        return 2
    command = f"monodel size {args.target}" + (f" --trials {trials}" if args.trials else "") + \
        (f" --start {args.start}" if args.start else "")
    out = Path(args.out or target["target"]["design"])
    run = Path(args.run)
    print(f"size: {target['target']['name']} from {args.target}: {trials} trials a round, seed "
          f"{target['target']['seed']}, up to {args.rounds} rounds, {args.workers} workers, at commit {commit}")
    state = {"target": target, "start": start}
    cpu = {}

    def children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def search_round(k):
        t = state["target"]
        begin = time.process_time() + children()
        evaluate = Evaluator(t, args.workers)
        try:
            study, chosen = search(t, evaluate, trials, start=state["start"])
        finally:
            evaluate.close()
        cpu[(k, "search")] = time.process_time() + children() - begin
        if args.trials_log:
            write_trials(study, f"{args.trials_log}.round{k}")
        feasible = chosen is not None
        if not feasible:
            best, missed = unmet(study)
            print(f"size: round {k}: no trial met every constraint on the model; the best margin of each over all trials:")
            for name, (value, where) in sorted(best.items()):
                print(f"size: {name:15s} best margin {value:+10.3f} at {where}")
            # Check the trial nearest to every constraint, because the model's margins can be wrong either way
            chosen = min((x for x in study.trials if x.user_attrs.get("margins") and not x.user_attrs.get("error")),
                         key=lambda x: x.value, default=None)
            if chosen is None:
                return None
            print(f"size: round {k}: checks trial {chosen.number}, the nearest to every constraint at once")
        margin = {key: tuple(v) for key, v in chosen.user_attrs["margins"].items()}
        if feasible:
            print(f"size: round {k}: chose trial {chosen.number}: worst supply current {chosen.value:.1f} uA at "
                  f"{t['target']['target_mhz']:g} MHz")
        for line in margin_lines(margin):
            print(line)
        path = run / f"round{k}" / "candidate.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(design_text(chosen.user_attrs["tables"], t, chosen.number, command, margin, commit, trials, k))
        return {"trial": chosen.number, "tables": chosen.user_attrs["tables"], "margin": margin, "path": path,
                "params": dict(chosen.params), "value": chosen.value, "feasible": feasible}

    def check_round(k, chosen):
        begin = children()
        checked = check(state["target"], chosen["path"], run / f"round{k}" / "check", args.workers)
        cpu[(k, "check")] = children() - begin
        for line in check_lines(checked):
            print(line)
        return checked

    def correct(k, chosen, checked):
        from monodel.bench import ring_rows

        begin = time.process_time() + children()
        t = state["target"]
        d = checked["design"]
        rows = []
        for point, codes in correction_codes(checked).items():
            print(f"size: round {k}: stages of {len(codes)} codes at {point} join the fit")
            rows += ring_rows.ring_rows(d, point_of(point), codes, run / f"round{k}" / "stages" / point.replace(" ", "_"),
                                        workers=args.workers, wire=checked["wire"], log=print,
                                        models_dir=models_dir(t), layout=checked["layout"])
        models = run / f"round{k}" / "models"
        ring_rows.refit(models_dir(t), ROOT / "data" / "char", rows, models, workers=args.workers, log=print,
                        weight=RING_WEIGHT)
        nxt = held_choices(t, chosen["params"])
        nxt["target"]["models"] = str(models.resolve())
        ratios = [sampled / model for sampled, model, _ in checked["sigmas"].values() if model]
        if ratios:
            nxt["margins"]["sigma_ratio"] = round(max(ratios), 3)
        start_params = dict(chosen["params"])
        for bank in BANKS:
            if f"{bank}.unit_l" in start_params:
                start_params[f"{bank}.unit_l"] = 0
        state["target"], state["start"] = nxt, start_params
        cpu[(k, "correct")] = time.process_time() + children() - begin
        print(f"size: round {k}: refitted {len({r['process'] for r in rows})} processes into {models}; "
              f"sigma ratio {nxt['margins']['sigma_ratio']:g}")

    try:
        accepted, records, missed = run_rounds(search_round, check_round, correct, args.rounds)
    except failures as err:
        print(f"monodel size: {err}", file=sys.stderr)
        return 1
    for (k, part), seconds in sorted(cpu.items()):
        print(f"size: round {k} {part}: cpu_minutes = {seconds / 60:.1f}")
    print(f"size: cpu_minutes = {sum(cpu.values()) / 60:.1f}")
    if args.report:
        Path(args.report).write_text("\n".join([f"<!-- Written by `{command}` (monodel/size.py) at commit {commit}. -->",
                                                "", *rounds_lines(records, target["target"]["name"]), ""]))
    row = f"size:{target['target']['name']}"
    if accepted is None:
        print(f"size: FAILED after {len(records)} rounds: {', '.join(missed)} short (pending row {row})")
        return 1
    out.write_text(design_text(accepted["tables"], state["target"], accepted["trial"], command, accepted["margin"],
                               commit, trials, len(records)))
    build(tomllib.loads(out.read_text()), out)
    print(f"size: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
