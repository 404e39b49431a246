"""Predicted frequency of every code against the sweep."""

import argparse
import csv
import subprocess
import sys
import time
from pathlib import Path

from monodel import design as design_mod
from monodel import limits, steps
from monodel.bench import sweep
from monodel.model import delay, fit, predict, wiring

ROOT = predict.ROOT


class VerifyError(RuntimeError):
    """An extraction, prediction or run that can't be read."""


CONFIG = ROOT / "signoff" / "dco.toml"
LIMITS = ROOT / "signoff" / "dco.limits.toml"


def extract_config(d, build):
    """Write the sign-off configuration that extracts the layout under build; return its path.

    signoff/dco.toml reads the layout from build/gds under the project, so a layout drawn elsewhere
    gets a configuration of its own, with the same cells, schematics and parasitics.
    """
    build = Path(build).resolve()
    path = build / "extract.toml"
    path.write_text("\n".join([
        f"# Extraction of {d.name} as drawn under {build}",
        f'include = "{LIMITS}"',
        'name = "dco-$variant"',
        "",
        "[vars]",
        f'variant = "{d.ring}"',
        f'top = "{d.name}"',
        f'schematics = "{build / "cells"}"',
        "",
        "[library]",
        'cells = ["$top"]',
        f'layout = "{build / "gds"}/{{cell}}.gds"',
        'schematic = "$schematics/{cell}.spice"',
        f'lef = ["{build / "lef"}/{{cell}}.lef"]',
        'parasitics = "rc"',
        "",
        "[spice]",
        'options = "klu"',
        ""]))
    return path


def extract(d, build, config):
    """Extract the layout just built with signoff extract; return the netlist's path.

    The sign-off configuration reads the project's build/gds, so a build elsewhere is extracted with a
    configuration of its own (extract_config) rather than the layout under build/.
    """
    if Path(config).resolve() == CONFIG and Path(build).resolve() != ROOT / "build":
        config = extract_config(d, build)
    gds = Path(build) / "gds" / f"{d.name}.gds"
    schematic = Path(build) / "cells" / f"{d.name}.spice"
    for path, step in ((gds, "layout"), (schematic, "render")):
        if not path.exists():
            raise VerifyError(f"{path} does not exist (run make {step})")
    to = Path(build) / "extracted"
    log = Path(build) / "verify" / "extract"
    # Compare the layout with the schematic rendered beside it, not the committed one, which a new design outdates
    cmd = ["signoff", "extract", str(config), "-D", f"variant={d.ring}", "-D", f"top={d.name}",
           "-D", f"schematics={schematic.parent}", "--out", str(log), "--to", str(to), d.name]
    print("verify: " + " ".join(cmd), flush=True)
    started = time.time()
    result = subprocess.run(cmd, capture_output=True, text=True)
    if result.returncode != 0:
        said = (result.stdout + result.stderr).strip()[-800:]
        raise VerifyError(f"signoff extract exited with {result.returncode}: {said}")
    netlist = to / f"{d.name}.spice"
    if not netlist.exists() or netlist.stat().st_mtime < started - 1:
        raise VerifyError(f"signoff extract did not write {netlist}")
    return netlist


def read_sweep(path):
    """Read a sweep's per-code table as {(c, f): frequency in MHz}; fail on a missing, garbled or empty one."""
    try:
        periods = sweep.read_table(path)
    except sweep.SweepError as err:
        raise predict.PredictError(str(err)) from err
    bad = [code for code, t in periods.items() if t <= 0]
    if bad:
        raise predict.PredictError(f"{path}: code {bad[0]} has a period of {periods[bad[0]]} ps")
    return {code: 1e6 / t for code, t in periods.items()}


def predicted_path(folder, name, corner):
    return Path(folder) / f"{name}.{corner}.csv"


def predict_corners(d, design_path, models_dir, netlist, out, source):
    """Write the predicted table of every corner of the specification; return {corner: {(c, f): MHz}}."""
    wire = wiring.extracted(Path(netlist).read_text())
    tables = {}
    for corner, point in predict.corners().items():
        process, temp, vdd = point
        models = {process: fit.load(process, models_dir)}
        table = predict.frequencies(fit.point(models, process, temp, vdd), d, wire)
        lines = predict.header(d, design_path, corner, point, [fit.model_path(process, models_dir)], source, wire)
        path = predict.write_table(predicted_path(out, d.name, corner), lines, table)
        tables[corner] = table
        print(f"verify: {corner}: fmin_mhz = {min(table.values()):.1f}, fmax_mhz = {max(table.values()):.1f}, "
              f"wrote {path}")
    return tables


def print_points(d, models_dir, netlist):
    """Print the predicted range at every characterised point."""
    wire = wiring.extracted(Path(netlist).read_text())
    for process, doc in predict.load_models(models_dir).items():
        for p in doc["points"]:
            f = predict.frequencies(p, d, wire).values()
            print(f"verify: {process} {p['temp_c']:g} C {p['vdd']:.2f} V: fmin_mhz = {min(f):.1f}, "
                  f"fmax_mhz = {max(f):.1f}")


def against_run(d, tables, run, out):
    """Compare each corner's prediction with the run's sweep; print the figure and every code that misses."""
    results = {}
    for corner, predicted in tables.items():
        simulated = read_sweep(Path(run) / "spec" / "sweep" / corner / sweep.TABLE)
        e = predict.compare(predicted, simulated)
        results[corner] = (e, simulated)
        path = Path(out) / f"{d.name}.{corner}.compare.csv"
        with path.open("w") as handle:
            w = csv.writer(handle, lineterminator="\n")
            w.writerow(["c", "f", "predicted_mhz", "simulated_mhz", "err_pct"])
            for code in sorted(simulated):
                w.writerow([*code, f"{predicted[code]:.3f}", f"{simulated[code]:.3f}", f"{e['errors'][code]:.3f}"])
        c, f = e["worst_code"]
        print(f"verify: {corner}: predict_within_10pct = {e['within_pct']:.2f}, median_abs_err_pct = "
              f"{e['median_abs_pct']:.2f}, p90_abs_err_pct = {e['p90_abs_pct']:.2f}, worst_err_pct = "
              f"{e['worst_err_pct']:+.2f} at ({c},{f}); table in {path}")
        for code in e["misses"]:
            print(f"verify: {corner}: miss at ({code[0]},{code[1]}): predicted {predicted[code]:.3f} MHz, "
                  f"simulated {simulated[code]:.3f} MHz, {e['errors'][code]:+.2f} %")
    return results


def step_figures(d, tables, compared, out):
    """Print the model's step figures against the sweep's at each corner, and each figure's table; return them."""
    results = {}
    for corner, predicted in tables.items():
        e = steps.compare(predicted, compared[corner][1], d.nc, d.nf)
        results[corner] = e
        path = Path(out) / f"{d.name}.{corner}.steps.txt"
        path.write_text("\n".join(steps.lines(e)) + "\n")
        print(f"verify: {corner}: steps: {steps.summary(e)}")
        for line in steps.lines(e):
            print(f"verify: {corner}:   {line}")
        missed = [name for name, met in e["met"].items() if not met]
        print(f"verify: {corner}: step targets missed: {', '.join(missed) if missed else 'none'}")
    return results


def sweep_figures(d, table):
    """Return the sweep's figures of a predicted table, as the sweep reader would print them."""
    kept = [sweep.Period(c, f, 0.0, 1e-6 / f_mhz, 0.0) for (c, f), f_mhz in sorted(table.items())]
    values, _ = sweep.figures(kept, d.nc, d.nf)
    return {name: value for name, (value, _) in values.items()}


def run_values(run):
    """Return {row: [(corner, value)]} from a signoff run's spec/values.csv; {} when there is no run."""
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        return {}
    out = {}
    try:
        with path.open() as handle:
            for r in csv.DictReader(handle):
                out.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    except (KeyError, TypeError, ValueError) as err:
        raise VerifyError(f"{path}: unread ({err})") from err
    return out


def worst(row, values):
    """Return (text, met) of the least margin among (corner, value) pairs of a row."""
    scored = [(limits.margin(row, v), corner, v) for corner, v in values]
    (met, share), corner, value = min(scored, key=lambda s: (s[0][1], s[1]))
    # A bound of 0 has no relative margin, so the margin is the figure's own distance from it
    zero = any(row.get(key) == 0 for key in ("min", "max"))
    share += 0.0
    text = f"{share:+.4g}" if zero else f"{100 * share:+.1f} %"
    return f"{value:.4g} at {corner}, margin {text}{'' if met else ' NOT MET'}", met


def bound(row):
    parts = ([f"min {row['min']:g}"] if "min" in row else []) + ([f"max {row['max']:g}"] if "max" in row else [])
    return " ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def print_margins(d, tables, run, compared):
    """Print every row's margin: from the prediction where the model gives the figure, and from the last run."""
    rows = limits.load()
    model = {corner: sweep_figures(d, t) for corner, t in tables.items()}
    values = run_values(run)
    print(f"verify: row margins, from this prediction and from the signoff run in {run}"
          f"{'' if values else ' (none there yet)'}")
    print(f"verify:   {'row':<30} {'limit':<20} {'model':<40} run")
    for name, row in rows.items():
        bench, _, figure = row["figure"].partition(".")
        predicted = "-"
        if bench == "sweep" and figure in next(iter(model.values())):
            predicted, _ = worst(row, [(corner, model[corner][figure]) for corner in model])
        measured = "not measured"
        if name == "prediction" and compared:
            measured, _ = worst(row, [(corner, e["within_pct"]) for corner, (e, _) in compared.items()])
            measured += " (this prediction against the run's sweep)"
        elif name in values:
            measured, _ = worst(row, values[name])
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"verify:   {name + stretch:<30} {bound(row):<20} {predicted:<40} {measured}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="monodel verify", description=__doc__)
    parser.add_argument("design")
    parser.add_argument("--build", default="build")
    parser.add_argument("--config", default="signoff/dco.toml", help="sign-off configuration that signoff extract reads")
    parser.add_argument("--models", default=str(ROOT / "models"))
    parser.add_argument("--extracted", default=None, help="an extracted netlist to use instead of running signoff extract")
    parser.add_argument("--run", default=None, help="signoff run folder whose sweep tables are compared")
    parser.add_argument("--margins", default=None, metavar="RUN",
                        help="print every row's margin, from the prediction and from this signoff run folder")
    parser.add_argument("--points", action="store_true", help="print the predicted range at every characterised point")
    args = parser.parse_args(argv)

    try:
        d = design_mod.load(args.design)
        if args.extracted:
            netlist = Path(args.extracted)
            source = f"read from {predict.shown(netlist)}"
        else:
            netlist = extract(d, args.build, args.config)
            source = f"extracted by signoff extract from the layout ({predict.shown(netlist)})"
        tables = predict_corners(d, args.design, args.models, netlist, Path(args.build) / "predicted", source)
        if args.points:
            print_points(d, args.models, netlist)
        compared = {}
        out = Path(args.build) / "verify"
        out.mkdir(parents=True, exist_ok=True)
        if args.run:
            compared = against_run(d, tables, args.run, out)
            step_figures(d, tables, compared, out)
        elif args.margins and (Path(args.margins) / "spec" / "sweep").exists():
            # The last run may be of an earlier design, which the margins name rather than fail on
            try:
                compared = against_run(d, tables, args.margins, out)
            except predict.PredictError as err:
                print(f"verify: the run in {args.margins} does not compare with this design: {err}")
        if args.margins:
            print_margins(d, tables, args.margins, compared)
    except (VerifyError, predict.PredictError, fit.FitError, wiring.WiringError, delay.ModelError,
            limits.LimitsError, sweep.SweepError, steps.StepError, design_mod.DesignError, OSError) as err:
        print(f"verify: failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
