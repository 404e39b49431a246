"""Fit of the per-branch delay model to the characterised stages."""

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from monodel import char
from monodel.kits import ihp_sg13g2 as kit
from monodel.model import delay, wiring

ROOT = Path(__file__).resolve().parent.parent.parent
MODELS = ROOT / "models"
GENERATOR = "monodel fit"

# Starting values and bounds: current in uA/um, capacitance in fF/um, offset in ps, the others dimensionless
EDGE_KEYS = ("i", "t0", "b", "k", "m", "a", "c", "p", "q")
EDGE_START = (200.0, 5.0, 1.0, 0.0, 0.0, 2.0, 1.0, 0.0, 0.0)
EDGE_BOUNDS = ([1.0, 0.0, 0.0, -2.0, -2.0, 0.1, 0.0, -2.0, -2.0], [1e4, 500.0, 100.0, 2.0, 2.0, 10.0, 100.0, 2.0, 2.0])
SHARED_KEYS = ("cp", "cn")
SHARED_START = (1.0, 1.0)
SHARED_BOUNDS = ([0.0, 0.0], [50.0, 50.0])
BRANCH_KEYS = ("i", "e", "con_p", "con_n", "coff_p", "coff_n")
BRANCH_START = (200.0, 0.0, 1.0, 1.0, 1.0, 1.0)
BRANCH_BOUNDS = ([1.0, -0.15, -50.0, -50.0, -50.0, -50.0], [1e4, 0.15, 50.0, 50.0, 50.0, 50.0])
# A delay's residual is its error over its size plus a tenth of its input transition and 5 ps, so that a
# short or negative delay behind a slow ramp (a threshold below half the supply) weighs as its edge does
TIN_SHARE = 0.1
FLOOR_PS = 5.0


class FitError(ValueError):
    """A table or model that can't be fitted or read."""


def _cin_figure(edge):
    return f"cin_{edge}_ff"


def _load_figure(edge):
    return f"cload_{edge}_ff"


def predicted_edges(model_point, row):
    """Return the model's (t_rise, t_fall, tout_rise, tout_fall) of a characterised stage.

    The stage sees its measured input transition and its measured load, whatever drove it (its twin or
    a ramp).
    """
    parts, kind = row["parts"], row["kind"]
    delays, touts = [], []
    for edge in delay.EDGES:
        d, t = delay.stage_edge(model_point, parts, kind, edge, row[_load_figure(edge)], row[f"tin_{edge}_ps"])
        delays.append(d)
        touts.append(t)
    return [*delays, *touts]


def predicted_delays(model_point, row):
    """Return the model's (t_rise, t_fall) of a characterised stage."""
    return predicted_edges(model_point, row)[:2]


def scale(row, edge):
    return abs(row[f"t_{edge}_ps"]) + TIN_SHARE * row[f"tin_{edge}_ps"] + FLOOR_PS


def row_residuals(model_point, row):
    """Return a row's four residuals: each delay over its scale, each output transition relative."""
    t_rise, t_fall, o_rise, o_fall = predicted_edges(model_point, row)
    return [(t_rise - row["t_rise_ps"]) / scale(row, "rise"), (t_fall - row["t_fall_ps"]) / scale(row, "fall"),
            o_rise / row["tout_rise_ps"] - 1, o_fall / row["tout_fall_ps"] - 1]


def _residuals(rows, point, name, make):
    """Return a residual function of x: each stage's delays and transitions against the measured ones."""
    def residual(x):
        families = dict(point["families"])
        families[name] = make(x)
        trial = {"vdd": point["vdd"], "families": families}
        out = []
        for r in rows:
            try:
                out += row_residuals(trial, r)
            except delay.ModelError:
                # Steer the solver away from a trial that leaves a stage no load or no drive
                out += [10.0] * 4
        return out
    return residual


def _own_widths(r):
    return {"gp": r["parts"][0]["wp"], "gn": r["parts"][0]["wn"]}


def fit_fixed(rows, vdd, ratio=True):
    """Fit an inverter or gate family: per edge its current and coefficients, and a self capacitance per um.

    A gate's inner stage sets its trip point, so a gate takes no ratio terms (m and q).
    """
    name = rows[0]["family"]
    train = [r for r in rows if not r["held_back"]]
    n_coeff = 2 * len(EDGE_KEYS) + len(SHARED_KEYS)
    if 4 * len(train) < 2 * n_coeff:
        raise FitError(f"{name}: {len(train)} stages to fit {n_coeff} coefficients")
    family = {"kind": rows[0]["kind"], "cin": {}, "ranges": delay.ranges(rows)}
    for edge in delay.EDGES:
        family["cin"][edge] = _linear_input([r for r in train if r["drive"] == "twin"], edge, _own_widths, name)
    keys = [k for k in EDGE_KEYS if ratio or k not in ("m", "q")]
    per = len(keys)
    start = [EDGE_START[EDGE_KEYS.index(k)] for k in keys] * 2 + list(SHARED_START)
    low = [EDGE_BOUNDS[0][EDGE_KEYS.index(k)] for k in keys] * 2 + SHARED_BOUNDS[0]
    high = [EDGE_BOUNDS[1][EDGE_KEYS.index(k)] for k in keys] * 2 + SHARED_BOUNDS[1]

    def make(x):
        out = dict(family)
        shared = dict(zip(SHARED_KEYS, x[2 * per:]))
        for k, edge in enumerate(delay.EDGES):
            out[edge] = {"m": 0.0, "q": 0.0, **dict(zip(keys, x[k * per:(k + 1) * per])), **shared}
        return out

    residual = _residuals(train, {"vdd": vdd, "families": {}}, name, make)
    x = _solve(residual, start, (low, high), name)
    out = make(x)
    out["at_bound"] = _at_bound(x, (low, high), [f"{e}.{k}" for e in delay.EDGES for k in keys] + list(SHARED_KEYS))
    return out


def fit_branch(rows, vdd, families, own):
    """Fit a branch family beside its reference inverters, whose fitted families are held.

    A branch fits its current, the width e lost at each finger's edge, its on and off capacitance per um
    and its own coefficients, which start from those of the inverter of its input device's length (own).
    """
    name = rows[0]["family"]
    train = [r for r in rows if not r["held_back"]]
    reference = {(char._part_text(r["parts"][0]), r["load"]): r for r in train
                 if len(r["parts"]) == 1 and r["drive"] == "twin"}
    if not reference:
        raise FitError(f"{name}: no reference stage")
    singles = [r for r in train if len(r["parts"]) > 1]
    # The branch's coefficients start at its input inverter's (own) and are fitted beside its current
    keys = list(BRANCH_KEYS) + [k for k in EDGE_KEYS if k != "i"]
    if 4 * len(singles) < 2 * len(keys):
        raise FitError(f"{name}: {len(singles)} stages to fit {2 * len(keys)} coefficients")
    held = {}
    for r in rows:
        fixed_name = delay.family_name(r["parts"][0], "inverter")
        if fixed_name not in families:
            raise FitError(f"{name}: its reference inverter family {fixed_name} is not characterised")
        held[fixed_name] = families[fixed_name]
    family = {"kind": "branch", "cin": {}, "ranges": delay.ranges(rows)}

    # Input capacitance of the branches over the reference stage's own at the same load
    def columns(r):
        cols = {"gon_p": 0.0, "gon_n": 0.0, "goff_p": 0.0, "goff_n": 0.0}
        for part in r["parts"][1:]:
            key = "on" if part["state"] == "on" else "off"
            cols[f"g{key}_p"] += part["wp"]
            cols[f"g{key}_n"] += part["wn"]
        return cols

    def base(r, figure):
        try:
            return reference[(char._part_text(r["parts"][0]), r["load"])][figure]
        except KeyError as err:
            raise FitError(f"{name}: no reference stage for {r['config']}") from err

    twins = [r for r in singles if r["drive"] == "twin"]
    for edge in delay.EDGES:
        family["cin"][edge] = _linear_input(twins, edge, columns, name, base=base)

    start, low, high = [], [], []
    for edge in delay.EDGES:
        start += list(BRANCH_START) + [own[edge][k] for k in EDGE_KEYS if k != "i"]
        low += BRANCH_BOUNDS[0] + [EDGE_BOUNDS[0][EDGE_KEYS.index(k)] for k in EDGE_KEYS if k != "i"]
        high += BRANCH_BOUNDS[1] + [EDGE_BOUNDS[1][EDGE_KEYS.index(k)] for k in EDGE_KEYS if k != "i"]
    start = [min(max(s, lo + 1e-3 * (hi - lo)), hi - 1e-3 * (hi - lo)) for s, lo, hi in zip(start, low, high)]

    def make(x):
        return {**family, **_unpack(x, keys)}

    point = {"vdd": vdd, "families": held}
    residual = _residuals(singles, point, name, make)
    x = _solve(residual, start, (low, high), name)
    out = make(x)
    out["at_bound"] = _at_bound(x, (low, high), [f"{e}.{k}" for e in delay.EDGES for k in keys])
    return out


def _unpack(x, keys):
    n = len(keys)
    return {edge: dict(zip(keys, x[k * n:(k + 1) * n])) for k, edge in enumerate(delay.EDGES)}


def _at_bound(x, bounds, names):
    """Name each fitted coefficient that sits at a bound (within 1e-6 of the bounds' span)."""
    out = []
    for value, low, high, name in zip(x, bounds[0], bounds[1], names):
        tol = 1e-6 * (high - low)
        if value <= low + tol or value >= high - tol:
            out.append(name)
    return out


def _solve(residual, start, bounds, name):
    result = least_squares(residual, np.array(start, dtype=float), bounds=bounds, method="trf", x_scale="jac",
                           max_nfev=4000)
    if not result.success:
        raise FitError(f"{name}: least_squares did not converge ({result.message})")
    return [float(v) for v in result.x]


def _linear_input(rows, edge, columns, name, base=None):
    """Fit input capacitance per um over the width columns of each row, above a measured base."""
    keys = list(columns(rows[0]))
    matrix = np.array([[columns(r)[k] for k in keys] for r in rows])
    target = np.array([r[_cin_figure(edge)] - (base(r, _cin_figure(edge)) if base else 0.0) for r in rows])

    def residual(x):
        return (matrix @ x - target) / np.maximum(np.abs(target), 0.01)

    result = least_squares(residual, np.full(len(keys), 1.0), bounds=(0.0, 50.0), method="trf")
    if not result.success:
        raise FitError(f"{name}: input capacitance fit did not converge ({result.message})")
    return {k: float(v) for k, v in zip(keys, result.x)}


def predicted(model_point, row):
    """Return the model's delays, output transitions and input capacitances (rise, fall) of one characterised stage."""
    parts, kind = row["parts"], row["kind"]
    return [*predicted_edges(model_point, row), *(delay.stage_input(model_point, parts, kind, e) for e in delay.EDGES)]


def fit_point(rows, vdd):
    """Fit every family of one corner point; inverters first, because branches sit beside one."""
    by_family = {}
    for r in rows:
        by_family.setdefault(r["family"], []).append(r)
    families = {}
    for name, group in by_family.items():
        if group[0]["kind"] == "inverter":
            families[name] = fit_fixed(group, vdd)
    if not families:
        raise FitError("no fixed inverter family")
    for name, group in by_family.items():
        if group[0]["kind"] in ("nand2", "and2"):
            families[name] = fit_fixed(group, vdd, ratio=False)
    for name, group in by_family.items():
        if group[0]["kind"] == "dsc":
            own_name = delay.family_name({"role": "fixed", "l": group[-1]["parts"][-1]["l"]}, "inverter")
            if own_name not in families:
                raise FitError(f"{name}: the inverter family {own_name} of its input length is not characterised")
            families[name] = fit_branch(group, vdd, families, families[own_name])
    return families


def errors(model_point, rows):
    """Return the error figures in % of delay, output transition and input capacitance, fitted and held back.

    A delay's error is taken over its scale (its size, a tenth of its input transition and 5 ps), as
    the fit weighs it; an output transition's and an input capacitance's over their size.
    """
    out = {"fit_delay_pct": 0.0, "held_back_delay_pct": 0.0, "fit_tout_pct": 0.0, "held_back_tout_pct": 0.0,
           "fit_cin_pct": 0.0, "held_back_cin_pct": 0.0, "held_back": 0, "worst_fit": "", "worst_held_back": ""}
    squares = []
    for r in rows:
        res = row_residuals(model_point, r)
        c_r, c_f = (delay.stage_input(model_point, r["parts"], r["kind"], e) for e in delay.EDGES)
        d = max(abs(res[0]), abs(res[1])) * 100
        t = max(abs(res[2]), abs(res[3])) * 100
        c = max(abs(c_r / r["cin_rise_ff"] - 1), abs(c_f / r["cin_fall_ff"] - 1)) * 100 if r["drive"] == "twin" else 0.0
        tag = "held_back" if r["held_back"] else "fit"
        out["held_back"] += tag == "held_back"
        if d > out[f"{tag}_delay_pct"]:
            out[f"worst_{tag}"] = f"{r['family']} {r['config']}"
        out[f"{tag}_delay_pct"] = max(out[f"{tag}_delay_pct"], d)
        out[f"{tag}_tout_pct"] = max(out[f"{tag}_tout_pct"], t)
        out[f"{tag}_cin_pct"] = max(out[f"{tag}_cin_pct"], c)
        if tag == "fit":
            squares += [res[0] ** 2, res[1] ** 2]
    out["fit_rms_pct"] = 100 * (sum(squares) / len(squares)) ** 0.5 if squares else 0.0
    out["at_bound"] = sorted(f"{name}.{c}" for name, fam in model_point["families"].items()
                             for c in fam.get("at_bound", []))
    return out


def points_of(rows):
    """Group a table's rows by corner point, in order."""
    out = {}
    for r in rows:
        out.setdefault((r["process"], r["temp_c"], r["vdd"]), []).append(r)
    return out


def fit_table(rows, process, workers=1):
    """Fit one process's table; fail on a missing corner point or family."""
    grouped = points_of(rows)
    want = {(process, float(t), float(v)) for t in kit.CHARACTERISED_TEMPS_C for v in kit.CHARACTERISED_SUPPLIES}
    want |= {(process, float(t), float(v)) for q, t, v in kit.CHARACTERISED_EXTRA if q == process}
    missing = sorted(want - set(grouped))
    if missing:
        raise FitError(f"{process}: no characterised stages at {', '.join(f'{t:g} C {v:.2f} V' for _, t, v in missing)}")
    stray = sorted(set(grouped) - want)
    if stray:
        raise FitError(f"{process}: rows of another corner point {stray[0]}")
    expected = {c.family for c in char.configs()}
    for (proc, temp, vdd), group in grouped.items():
        absent = expected - {r["family"] for r in group}
        if absent:
            raise FitError(f"{process} {temp:g} C {vdd:.2f} V: no rows of {', '.join(sorted(absent))}")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_fit_one, grouped.items()))


def _fit_one(item):
    (proc, temp, vdd), group = item
    point = {"process": proc, "temp_c": temp, "vdd": vdd, "families": fit_point(group, vdd)}
    point["errors"] = errors(point, group)
    return point


def model_path(process, folder=MODELS):
    return Path(folder) / f"{kit.CORNER_SECTIONS[process]}.json"


def write_model(path, process, points, source):
    doc = {"generator": f"Written by `{GENERATOR}` (monodel/model/fit.py) from {source}; do not edit.",
           "process": process, "units": "i uA/um, e um, cp, cn, con, coff and cin fF/um, t0 ps, the other coefficients none, vdd V", "points": points}
    Path(path).write_text(json.dumps(doc, indent=1, sort_keys=False) + "\n")


def load(process, folder=MODELS):
    """Read one process's model; fail on a missing or garbled file."""
    path = model_path(process, folder)
    try:
        doc = json.loads(path.read_text())
        points = doc["points"]
        for p in points:
            p["families"], p["vdd"], p["temp_c"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise FitError(f"{path}: {err}") from err
    return doc


def point(models, process, temp_c, vdd):
    """Return the fitted corner point of a process at one temperature and supply."""
    for p in models[process]["points"]:
        if abs(p["temp_c"] - temp_c) < 1e-6 and abs(p["vdd"] - vdd) < 1e-6:
            return p
    raise FitError(f"{process}: no fitted point at {temp_c:g} C {vdd:.2f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="monodel fit", description="Fit the per-branch delay model")
    parser.add_argument("--process", default=",".join(kit.CORNER_SECTIONS))
    parser.add_argument("--data", default=str(char.DATA), help="folder of the characterised tables")
    parser.add_argument("--out", default=str(MODELS))
    parser.add_argument("--design", default=str(ROOT / "designs" / "dco_conv.toml"),
                        help="design whose wiring term is written beside the models")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted" / "dco_conv.spice"),
                        help="extracted netlist of the design; the wiring is estimated when it is absent")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="corner points fitted side by side")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for process in args.process.split(","):
            if process not in kit.CORNER_SECTIONS:
                raise FitError(f"unknown process {process}")
            table = char.table_path(process, args.data)
            print(f"fit: {process} from {table}")
            points = fit_table(char.read_table(table), process, args.workers)
            for p in points:
                e = p["errors"]
                print(f"fit: {process} {p['temp_c']:g} C {p['vdd']:.2f} V: fit_rms_pct = {e['fit_rms_pct']:.2f}, "
                      f"fit_delay_pct = {e['fit_delay_pct']:.2f}, "
                      f"fit_tout_pct = {e['fit_tout_pct']:.2f}, "
                      f"held_back_delay_pct = {e['held_back_delay_pct']:.2f}, "
                      f"held_back_cin_pct = {e['held_back_cin_pct']:.2f}, at_bound = {len(e['at_bound'])}"
                      + (f" ({', '.join(e['at_bound'][:6])})" if e["at_bound"] else ""))
            write_model(model_path(process, out), process, points, table.relative_to(ROOT) if table.is_relative_to(ROOT) else table)
            print(f"fit: wrote {model_path(process, out)}")
        wire = wiring.wiring(args.design, args.extracted)
        path = wiring.write(wire, out)
        print(f"fit: wrote {path} ({wire['source']})")
    except (FitError, char.CharError, wiring.WiringError, delay.ModelError) as err:
        print(f"fit: failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
