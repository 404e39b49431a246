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

# Starting values and bounds: current in uA/um, capacitance in fF/um, offset in ps, slew coefficient
GATE_KEYS = ("i", "cp", "cn", "t0", "k")
GATE_START = (200.0, 1.0, 1.0, 0.0, 0.3)
GATE_BOUNDS = ([1.0, 0.0, 0.0, -500.0, 0.0], [1e4, 50.0, 50.0, 500.0, 5.0])
INVERTER_START = (200.0, 400.0, 1.0, 1.0, 0.0, 0.0, 0.3, 0.3)
INVERTER_BOUNDS = ([1.0, 1.0, 0.0, 0.0, -500.0, -500.0, 0.0, 0.0], [1e4, 1e4, 50.0, 50.0, 500.0, 500.0, 5.0, 5.0])
RATIO_START = (0.1, 0.1)
RATIO_BOUNDS = ([0.0, 0.0], [2.0, 2.0])
BRANCH_KEYS = ("i", "con_p", "con_n", "coff_p", "coff_n")
BRANCH_START = (200.0, 1.0, 1.0, 1.0, 1.0)
BRANCH_BOUNDS = ([1.0, -50.0, -50.0, -50.0, -50.0], [1e4, 50.0, 50.0, 50.0, 50.0])


class FitError(ValueError):
    """A table or model that can't be fitted or read."""


def _delay_figure(edge):
    return f"t_{edge}_ps"


def _cin_figure(edge):
    return f"cin_{edge}_ff"


def _load_figure(edge):
    return f"cload_{edge}_ff"


def predicted_delays(model_point, row):
    """Return the model's (t_rise, t_fall) of a characterised stage, driven by its twin into its measured load.

    The twin has the stage's own parts and drives the stage's measured input capacitance, so its swing
    is the input swing of the stage.
    """
    parts, kind = row["parts"], row["kind"]
    out = []
    for edge in delay.EDGES:
        edge_in = delay.input_edge(kind, edge)
        swing_in = delay.swing_ps(model_point, parts, kind, edge_in,
                                  row[_cin_figure(edge_in)] + row[f"cwire_{edge_in}_ff"])
        out.append(delay.stage_delay(model_point, parts, kind, edge, row[_load_figure(edge)], swing_in))
    return out


def _unpack(x, keys):
    n = len(keys)
    return {edge: dict(zip(keys, x[k * n:(k + 1) * n])) for k, edge in enumerate(delay.EDGES)}


def _residuals(rows, point, name, make):
    """Return a residual function of x: each stage's delays against the measured ones, relative."""
    def residual(x):
        families = dict(point["families"])
        families[name] = make(x)
        trial = {"vdd": point["vdd"], "families": families}
        out = []
        for r in rows:
            t_rise, t_fall = predicted_delays(trial, r)
            out += [t_rise / r["t_rise_ps"] - 1, t_fall / r["t_fall_ps"] - 1]
        return out
    return residual


def fit_gate(rows, vdd):
    """Fit a gate family: per edge current, output capacitance, offset and slew coefficient.

    A gate's inner stage sets its trip point, so it takes no ratio term.
    """
    name = rows[0]["family"]
    train = [r for r in rows if not r["held_back"]]
    if 2 * len(train) < 2 * len(GATE_KEYS):
        raise FitError(f"{name}: {len(train)} stages to fit {2 * len(GATE_KEYS)} coefficients")
    family = {"kind": rows[0]["kind"], "cin": {}}
    for edge in delay.EDGES:
        family["cin"][edge] = _linear_input(
            train, edge, lambda r: {"gp": r["parts"][0]["wp"], "gn": r["parts"][0]["wn"]}, name)
    point = {"vdd": vdd, "families": {}}

    def make(x):
        out = {**family, **_unpack(x, GATE_KEYS)}
        for edge in delay.EDGES:
            out[edge]["m"] = 0.0
        return out

    residual = _residuals(train, point, name, make)
    return make(_solve(residual, list(GATE_START) * 2, (GATE_BOUNDS[0] * 2, GATE_BOUNDS[1] * 2), name))


def fit_inverters(groups, vdd):
    """Fit every fixed inverter family at once.

    Each family has a current, an offset and a slew coefficient per edge, and an output capacitance per
    um that both edges share. One ratio term per edge is shared by every inverter.
    """
    names = list(groups)
    train = {n: [r for r in groups[n] if not r["held_back"]] for n in names}
    cins = {}
    for n in names:
        if 2 * len(train[n]) < len(INVERTER_START):
            raise FitError(f"{n}: {len(train[n])} stages to fit {len(INVERTER_START)} coefficients")
        cins[n] = {edge: _linear_input(train[n], edge, lambda r: {"gp": r["parts"][0]["wp"], "gn": r["parts"][0]["wn"]}, n)
                   for edge in delay.EDGES}
    per = len(INVERTER_START)

    def make(x):
        ratio = x[-2:]
        out = {}
        for j, n in enumerate(names):
            i_rise, i_fall, cp, cn, t0_rise, t0_fall, k_rise, k_fall = x[j * per:(j + 1) * per]
            fam = {"rise": {"i": i_rise, "cp": cp, "cn": cn, "t0": t0_rise, "k": k_rise, "m": ratio[0]},
                   "fall": {"i": i_fall, "cp": cp, "cn": cn, "t0": t0_fall, "k": k_fall, "m": ratio[1]}}
            out[n] = {"kind": "inverter", "cin": cins[n], **fam}
        return out

    def residual(x):
        trial = {"vdd": vdd, "families": make(x)}
        out = []
        for n in names:
            for r in train[n]:
                t_rise, t_fall = predicted_delays(trial, r)
                out += [t_rise / r["t_rise_ps"] - 1, t_fall / r["t_fall_ps"] - 1]
        return out

    start = list(INVERTER_START) * len(names) + list(RATIO_START)
    low = INVERTER_BOUNDS[0] * len(names) + RATIO_BOUNDS[0]
    high = INVERTER_BOUNDS[1] * len(names) + RATIO_BOUNDS[1]
    if not names:
        raise FitError("no fixed inverter family")
    return make(_solve(residual, start, (low, high), "inverters"))


def fit_branch(rows, vdd, families, own):
    """Fit a branch family beside its reference inverters, whose fitted families are held.

    A branch takes its offset and slew coefficient from the inverter of its input device's length (own).
    """
    name = rows[0]["family"]
    train = [r for r in rows if not r["held_back"]]
    reference = {(char._part_text(r["parts"][0]), r["load"]): r for r in train if len(r["parts"]) == 1}
    if not reference:
        raise FitError(f"{name}: no reference stage")
    singles = [r for r in train if len(r["parts"]) > 1]
    if 2 * len(singles) < 2 * len(BRANCH_KEYS):
        raise FitError(f"{name}: {len(singles)} stages to fit {2 * len(BRANCH_KEYS)} coefficients")
    held = {}
    for r in rows:
        fixed_name = delay.family_name(r["parts"][0], "inverter")
        if fixed_name not in families:
            raise FitError(f"{name}: its reference inverter family {fixed_name} is not characterised")
        held[fixed_name] = families[fixed_name]
    family = {"kind": "branch", "cin": {}}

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

    for edge in delay.EDGES:
        family["cin"][edge] = _linear_input(singles, edge, columns, name, base=base)

    def make(x):
        out = {**family, **_unpack(x, BRANCH_KEYS)}
        for edge in delay.EDGES:
            out[edge].update(t0=own[edge]["t0"], k=own[edge]["k"], m=own[edge]["m"])
        return out

    point = {"vdd": vdd, "families": held}
    residual = _residuals(singles, point, name, make)
    x = _solve(residual, list(BRANCH_START) * 2, (BRANCH_BOUNDS[0] * 2, BRANCH_BOUNDS[1] * 2), name)
    return make(x)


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
    """Return the model's (t_rise, t_fall, cin_rise, cin_fall) of one characterised stage."""
    parts, kind = row["parts"], row["kind"]
    return [*predicted_delays(model_point, row), *(delay.stage_input(model_point, parts, kind, e) for e in delay.EDGES)]


def twin_rows(rows):
    """Return the rows driven by their twin; this form of the model has no term for a set ramp."""
    return [r for r in rows if r["drive"] == "twin"]


def fit_point(rows, vdd):
    """Fit every family of one corner point; inverters first, because branches sit beside one."""
    by_family = {}
    for r in twin_rows(rows):
        by_family.setdefault(r["family"], []).append(r)
    families = fit_inverters({n: g for n, g in by_family.items() if g[0]["kind"] == "inverter"}, vdd)
    for name, group in by_family.items():
        if group[0]["kind"] in ("nand2", "and2"):
            families[name] = fit_gate(group, vdd)
    for name, group in by_family.items():
        if group[0]["kind"] == "dsc":
            own_name = delay.family_name({"role": "fixed", "l": group[-1]["parts"][-1]["l"]}, "inverter")
            if own_name not in families:
                raise FitError(f"{name}: the inverter family {own_name} of its input length is not characterised")
            families[name] = fit_branch(group, vdd, families, families[own_name])
    return families


def errors(model_point, rows):
    """Return the largest relative errors in % of delay and input capacitance, fitted and held back."""
    out = {"fit_delay_pct": 0.0, "held_back_delay_pct": 0.0, "fit_cin_pct": 0.0, "held_back_cin_pct": 0.0,
           "held_back": 0, "worst_held_back": ""}
    squares = []
    for r in twin_rows(rows):
        t_r, t_f, c_r, c_f = predicted(model_point, r)
        d = max(abs(t_r / r["t_rise_ps"] - 1), abs(t_f / r["t_fall_ps"] - 1)) * 100
        c = max(abs(c_r / r["cin_rise_ff"] - 1), abs(c_f / r["cin_fall_ff"] - 1)) * 100
        tag = "held_back" if r["held_back"] else "fit"
        if tag == "held_back":
            out["held_back"] += 1
            if d > out["held_back_delay_pct"]:
                out["worst_held_back"] = f"{r['family']} {r['config']}"
        out[f"{tag}_delay_pct"] = max(out[f"{tag}_delay_pct"], d)
        out[f"{tag}_cin_pct"] = max(out[f"{tag}_cin_pct"], c)
        if tag == "fit":
            squares += [(t_r / r["t_rise_ps"] - 1) ** 2, (t_f / r["t_fall_ps"] - 1) ** 2]
    out["fit_rms_pct"] = 100 * (sum(squares) / len(squares)) ** 0.5 if squares else 0.0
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
           "process": process, "units": "i uA/um, c and g fF/um, t0 ps, vdd V", "points": points}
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
                      f"held_back_delay_pct = {e['held_back_delay_pct']:.2f}, "
                      f"held_back_cin_pct = {e['held_back_cin_pct']:.2f}")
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
