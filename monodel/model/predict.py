"""Predicted period of every code of dco_conv, and its error against the sweep."""

import argparse
import csv
import sys
from pathlib import Path

from monodel import design as design_mod
from monodel.kits import ihp_sg13g2 as kit
from monodel.model import delay, fit, ring, wiring

ROOT = Path(__file__).resolve().parent.parent.parent
# Corners where the sweep runs: process, temperature and supply (the specification's corners)
SWEEP_CORNERS = {"tt": ("tt", 27.0, 1.2), "ss": ("ss", 125.0, 1.14), "ff": ("ff", -40.0, 1.26)}
BAND_PCT = 10.0


class PredictError(ValueError):
    """A model, design or sweep table that can't be compared."""


def read_sweep(path):
    """Read a sweep's per-code table: {(c, f): period in ps}; fail on a missing file or field."""
    path = Path(path)
    try:
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
    except OSError as err:
        raise PredictError(f"{path}: {err.strerror}") from err
    table = {}
    for n, row in enumerate(rows, start=2):
        try:
            table[(int(row["c"]), int(row["f"]))] = float(row["period_ps"])
        except (KeyError, TypeError, ValueError) as err:
            raise PredictError(f"{path}: row {n} is unread ({err})") from err
    if not table:
        raise PredictError(f"{path}: no codes")
    return table


def compare(predicted, simulated, band_pct=BAND_PCT):
    """Return the error figures of a predicted table against a simulated one, code by code."""
    missing = sorted(set(simulated) - set(predicted))
    if missing:
        raise PredictError(f"no prediction for code {missing[0]}")
    errors = {code: (predicted[code] / simulated[code] - 1) * 100 for code in simulated}
    worst = max(errors, key=lambda code: (abs(errors[code]), code))
    within = sum(1 for e in errors.values() if abs(e) <= band_pct)
    # Fine range of each coarse code (first fine code's period less the last's), model over simulation
    coarse = sorted({c for c, _ in simulated})
    last = max(f for _, f in simulated)
    ranges = [(predicted[(c, 0)] - predicted[(c, last)]) / (simulated[(c, 0)] - simulated[(c, last)])
              for c in coarse if (c, 0) in simulated and (c, last) in simulated
              and simulated[(c, 0)] != simulated[(c, last)]]
    return {
        "fine_range_ratio_min": min(ranges) if ranges else float("nan"),
        "fine_range_ratio_max": max(ranges) if ranges else float("nan"),
        "codes": len(errors),
        "mean_err_pct": sum(errors.values()) / len(errors),
        "min_err_pct": min(errors.values()),
        "max_err_pct": max(errors.values()),
        "worst_code": worst,
        "worst_err_pct": errors[worst],
        "within_pct": 100.0 * within / len(errors),
        "misses": sorted(code for code, e in errors.items() if abs(e) > band_pct),
    }


def load_models(folder, processes=tuple(kit.CORNER_SECTIONS)):
    return {p: fit.load(p, folder) for p in processes}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.model.predict", description=__doc__)
    parser.add_argument("--design", default=str(ROOT / "designs" / "dco_conv.toml"))
    parser.add_argument("--models", default=str(ROOT / "models"))
    parser.add_argument("--run", default=None, help="signoff run folder whose sweep tables are compared")
    parser.add_argument("--out", default="build/model", help="folder of the predicted tables")
    args = parser.parse_args(argv)

    try:
        d = design_mod.load(args.design)
        models = load_models(args.models)
        wire = wiring.load(d.name, args.models)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)

        # Every characterised point
        for process, doc in models.items():
            rows = []
            for p in doc["points"]:
                table = ring.table(p, d, wire["nets"])
                periods = list(table.values())
                rows += [[process, f"{p['temp_c']:g}", f"{p['vdd']:.2f}", c, f, f"{t:.2f}"] for (c, f), t in table.items()]
                print(f"predict: {process} {p['temp_c']:g} C {p['vdd']:.2f} V: "
                      f"fmin_mhz = {1e6 / max(periods):.1f}, fmax_mhz = {1e6 / min(periods):.1f}")
            path = out / f"predicted_{process}.csv"
            with path.open("w") as handle:
                w = csv.writer(handle, lineterminator="\n")
                w.writerow(["process", "temp_c", "vdd", "c", "f", "period_ps"])
                w.writerows(rows)
            print(f"predict: wrote {path}")

        # Against the sweep where it exists
        if args.run:
            for corner, (process, temp, vdd) in SWEEP_CORNERS.items():
                simulated = read_sweep(Path(args.run) / "spec" / "sweep" / corner / "sweep_table.csv")
                predicted = ring.table(fit.point(models, process, temp, vdd), d, wire["nets"])
                e = compare(predicted, simulated)
                print(f"predict: {corner}: mean_err_pct = {e['mean_err_pct']:.2f}, "
                      f"worst_err_pct = {e['worst_err_pct']:.2f} at {e['worst_code']}, "
                      f"within_10pct = {e['within_pct']:.1f}, fine_range_ratio = {e['fine_range_ratio_min']:.2f} "
                      f"to {e['fine_range_ratio_max']:.2f}")
    except (PredictError, fit.FitError, wiring.WiringError, delay.ModelError, design_mod.DesignError) as err:
        print(f"predict: failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
